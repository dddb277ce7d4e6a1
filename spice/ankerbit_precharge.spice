* ankerbit read-bitline precharge
.subckt ankerbit_precharge RBL PCB VDDP
XMP RBL PCB VDDP VDDP sg13_lv_pmos w=0.50u l=0.13u  $ 0.5u: RBL within 10 mV of VDDP well before the next CLK rise at ss, 0 C
.ends ankerbit_precharge
