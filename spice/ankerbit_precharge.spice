* ankerbit_precharge: read-bitline precharge of one column, gated periphery (VDDP).
* PCB low = precharge on. RBL is pulled to VDDP in the low (precharge) phase of the clock.
* Ports: RBL PCB VDDP
.subckt ankerbit_precharge RBL PCB VDDP
* RBL is about 15-25 fF; 0.5 um gives > 2 uA even at 10 mV of Vds at ss, 0 C, so RBL is within
* 10 mV of VDDP tens of ns before the next CLK rise (budget: <= 40 ns after CLK fall).
* Not larger: its off current adds to the RBL droop of a read-1 only through VDDP (it helps there).
XMP RBL PCB VDDP VDDP sg13_lv_pmos w=0.50u l=0.13u  $ precharge pmos
.ends ankerbit_precharge
