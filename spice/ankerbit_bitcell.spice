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
* carries more read current up to about 0.5 um. Figures at 0.7 V for L = 0.13 / 0.15 / 0.18 /
* 0.20 / 0.25 / 0.30 / 0.50 / 1.0 um (make lsweep: schematic cells, the drawn column's wiring as
* capacitors): stack on current at slow_cold 1.86 / 2.24 / 2.66 / 2.84 / 3.12 / 3.25 / 3.32 /
* 2.99 uA; one unselected row's RBL leakage at fast_hot 0.35 / 0.53 / 0.92 / 1.22 / 1.98 / 2.67 /
* 4.17 / 4.43 nA; column read-1 margin at fast_hot 308.5 / 302.5 / 289.8 / 280.1 / 255.6 / 234.3
* / 188.9 / 180.6 mV; read access at slow_cold 29.65 / 28.72 / 27.56 / 27.09 / 26.65 / 26.46 /
* 26.38 / 27.43 ns. Rule (design notes): the shortest length (least leakage, largest read-1
* margin) whose slow_cold access keeps 10 % of the 30 ns limit in hand (<= 27 ns): 0.25 um.
* Here the longer device buys read current, and so access time, and costs leakage.
XRA RBL  RWL nrd VSS sg13_lv_nmos w=0.30u l=0.25u  $ read access, L_RA = 0.25 um (make lsweep)
.ends ankerbit_bitcell
