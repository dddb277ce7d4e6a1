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
* write pass gates: no read goes through them (8T), so they need no beta ratio
* against PD and are sized only for the write with WWL at VDDP = VDD - 50 mV
XPG1 WBL  WWL Q  VSS sg13_lv_nmos w=0.30u l=0.13u  $ 2x PU width: pulls Q below the trip at sf_cold, 0.65 V WWL
XPG2 WBLB WWL QB VSS sg13_lv_nmos w=0.30u l=0.13u  $ as XPG1, other side
* read stack: RD to VSS (gate QB), RA to RBL (gate RWL)
XRD nrd  QB  VSS VSS sg13_lv_nmos w=0.30u l=0.13u  $ read driver: minimum L for read current (>= 2 uA stack at ss, 0 C)
* RA: channel-length biasing, L_RA set by the length sweep (make lsweep, results/lsweep.csv).
* This kit's lv nmos shows a reverse short-channel effect: a longer RA leaks more, not less, and
* carries more read current up to about 0.5 um. The sweep's rule takes the shortest length (least
* leakage, largest read-1 margin) whose slow_cold access keeps 10 % of the 30 ns limit in hand
* (<= 27 ns): 0.18 um, with 26.19 ns against 27.41 ns at 0.15 um.
XRA RBL  RWL nrd VSS sg13_lv_nmos w=0.30u l=0.18u  $ read access, L_RA = 0.18 um (make lsweep)
.ends ankerbit_bitcell
