* ankerbit model bench loads

* Fifteen more cells a row
* The cells hold 0, the heavier RWL load. The bench script reads c_rwl_row and c_wwl_row from
* the extracted bitcell.
.subckt model_rowload WWL RWL VDD VDDP VSS
XRA  VDDP RWL nrd VSS sg13_lv_nmos w=0.30u l=0.18u m=15  $ read access, bitline precharged
XRD  nrd  VDD VSS VSS sg13_lv_nmos w=0.30u l=0.13u m=15  $ read driver, QB = 1
XPG1 VDDP WWL VSS VSS sg13_lv_nmos w=0.46u l=0.13u m=15  $ pass gate to Q = 0
XPG2 VDDP WWL VDD VSS sg13_lv_nmos w=0.46u l=0.13u m=15  $ pass gate to QB = 1
CRWL RWL VSS {c_rwl_row}
CWWL WWL VSS {c_wwl_row}
.ends model_rowload

* Fifteen precharge gates
.subckt model_pcbload PCB VDDP
XMP VDDP PCB VDDP VDDP sg13_lv_pmos w=0.50u l=0.13u m=15
.ends model_pcbload
