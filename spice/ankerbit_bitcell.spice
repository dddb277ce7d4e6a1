* ankerbit_bitcell: 8T SRAM cell, IHP SG13G2 sg13_lv devices, 0.7-0.9 V.
* A 6T storage core written through WWL/WBL/WBLB, and a decoupled two-device read
* stack (RD gated by QB, RA gated by RWL) that discharges RBL when QB = 1 (stored 0).
* Q and QB are ports so that the SNM bench can force them; in the array they are
* left unconnected at the level above.
* Ports: WWL RWL WBL WBLB RBL Q QB VDD VSS
.subckt ankerbit_bitcell WWL RWL WBL WBLB RBL Q QB VDD VSS
* storage inverters: a weak pull-up so that the pass gate wins a write at sf_cold with WWL at
* VDDP = VDD - 50 mV; hold SNM of the schematic cell 274-306 mV at 0.7 V over the five
* corners (snm bench, first cut)
XPU1 Q  QB VDD VDD sg13_lv_pmos w=0.15u l=0.20u   $ pull-up, minimum W, L 0.20: with L 0.13 the DC write margin at sf_cold was 39 mV; longer L also cuts its leakage
XPD1 Q  QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u   $ pull-down, 2x PU width: holds 0 against PG leakage, sets the hold trip
XPU2 QB Q  VDD VDD sg13_lv_pmos w=0.15u l=0.20u   $ pull-up (see XPU1)
XPD2 QB Q  VSS VSS sg13_lv_nmos w=0.30u l=0.13u   $ pull-down, 2x PU (see XPD1)
* write pass gates: no read goes through them (8T), and a write drives a whole row, so no cell
* sits half-selected on a raised WWL; they are sized for the write alone, WWL at VDDP = VDD - 50 mV.
* DC write margin at sf_cold over 50 mismatch samples (snm bench): 66.2 mV mean, 19.8 mV sigma at
* 0.30 um (schematic), 101.6 / 15.1 mV at 0.46 um (extracted); make mc's writes failed near 16 mV
XPG1 WBL  WWL Q  VSS sg13_lv_nmos w=0.46u l=0.13u  $ widest that the N strip takes without a taller cell (NW.d)
XPG2 WBLB WWL QB VSS sg13_lv_nmos w=0.46u l=0.13u  $ as XPG1, other side
* read stack: RD to VSS (gate QB), RA to RBL (gate RWL)
XRD nrd  QB  VSS VSS sg13_lv_nmos w=0.30u l=0.13u  $ read driver: minimum L for read current (>= 2 uA stack at ss, 0 C)
* RA: channel-length biasing, L_RA set by the length sweep (make lsweep, results/lsweep.csv).
* This kit's lv nmos shows a reverse short-channel effect: a longer RA leaks more, not less, and
* carries more read current up to about 0.5 um. The sweep's rule takes the shortest length (least
* leakage, largest read-1 margin) whose slow_cold access keeps 10 % of the 30 ns limit in hand
* (<= 27 ns): 0.18 um, with 26.19 ns against 27.41 ns at 0.15 um.
XRA RBL  RWL nrd VSS sg13_lv_nmos w=0.30u l=0.18u  $ read access, L_RA = 0.18 um (make lsweep)
.ends ankerbit_bitcell
