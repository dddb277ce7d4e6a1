* ankerbit 8T bitcell
.subckt ankerbit_bitcell WWL RWL WBL WBLB RBL Q QB VDD VSS

* storage inverters
XPU1 Q  QB VDD VDD sg13_lv_pmos w=0.15u l=0.20u   $ weak pull-up: the pass gate must win a write at sf_cold; L 0.20 also leaks less
XPD1 Q  QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u   $ 2x pull-up: holds 0 against pass-gate leakage
XPU2 QB Q  VDD VDD sg13_lv_pmos w=0.15u l=0.20u   $ as XPU1
XPD2 QB Q  VSS VSS sg13_lv_nmos w=0.30u l=0.13u   $ as XPD1

* write pass gates
* Size them for the write alone with WWL at VDDP, 50 mV below VDD. No read passes through them,
* and a write drives the whole row, so no cell is half-selected.
XPG1 WBL  WWL Q  VSS sg13_lv_nmos w=0.46u l=0.13u  $ 0.46u: widest the N strip takes without a taller cell (NW.d)
XPG2 WBLB WWL QB VSS sg13_lv_nmos w=0.46u l=0.13u  $ as XPG1

* read stack
XRD nrd  QB  VSS VSS sg13_lv_nmos w=0.30u l=0.13u  $ minimum L: >= 2 uA stack current at ss, 0 C
* This kit's lv nmos has a reverse short-channel effect, so a longer RA leaks more, not less.
* L is the shortest that keeps slow_cold access 10 % under its limit (design notes, read-access length).
XRA RBL  RWL nrd VSS sg13_lv_nmos w=0.30u l=0.18u  $ L 0.18u from make lsweep
.ends ankerbit_bitcell
