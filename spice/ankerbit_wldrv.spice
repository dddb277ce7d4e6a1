* ankerbit_wldrv: read and write wordline drivers of one row, with the power-down clamps.
* RWL = SEL & RDEN, WWL = SEL & WREN, each NAND2 + sized inverter on VDDP. SEL comes active high
* from the decoder's final NOR2.
* Two clamp nmos on the always-on CLAMP hold both wordlines at VSS in power-down and while
* VDDP ramps at wake, whatever state the unpowered periphery left in the drivers.
* Ports: SEL RDEN WREN CLAMP RWL WWL VDDP VSS
.subckt ankerbit_wldrv SEL RDEN WREN CLAMP RWL WWL VDDP VSS
* read wordline: 16 RA gates (0.30/0.18 um) plus ~45 um of metal across the 16 drawn cells,
* about 25 fF (the extracted bitcell carries its share of the wordline metal)
XPR1 RWLB SEL  VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u  $ NAND2 pull-ups
XPR2 RWLB RDEN VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u
XNR1 RWLB SEL  nr   VSS  sg13_lv_nmos w=1.20u l=0.13u  $ series pair, 4x: fast fall = fast RWL rise (the read's access path)
XNR2 nr   RDEN VSS  VSS  sg13_lv_nmos w=1.20u l=0.13u  $ as XNR1
XPR  RWL  RWLB VDDP VDDP sg13_lv_pmos w=3.00u l=0.13u  $ RWL rise into ~25 fF at ss, 0 C: 2.0 um with the 0.9 um NAND gave RDEN-to-RWL 2.7 ns; 3.0 um with 1.2 um cut CKd-to-RWL by 0.9 ns (R20)
XNR  RWL  RWLB VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u  $ fall: ends the read before precharge
* write wordline: 32 pass-gate gates (0.46/0.13 um) plus wire
XPW1 WWLB SEL  VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u
XPW2 WWLB WREN VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u
XNW1 WWLB SEL  nw   VSS  sg13_lv_nmos w=0.60u l=0.13u
XNW2 nw   WREN VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u
XPW  WWL  WWLB VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u  $ WWL 10-90 % <= 2 ns at ss, 0 C: with the 0.46 um pass gates 1.5 um gave 2.31 ns, 2.0 um 1.85 ns (column bench, slow_cold)
XNW  WWL  WWLB VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u
* clamps: gate on the always-on CLAMP, at full VDD in power-down and through the wake ramp.
* A driver pmos that an undefined input turns on has at most VDDP of gate drive and VDDP
* behind it, so while VDDP is low the clamp (VDD on its gate) wins by far; once VDDP is up,
* PCLK = 0 holds RDEN = WREN = 0 and the driver itself holds the wordline low.
XCR RWL CLAMP VSS VSS sg13_lv_nmos w=1.00u l=0.13u  $ read wordline clamp
XCW WWL CLAMP VSS VSS sg13_lv_nmos w=1.00u l=0.13u  $ write wordline clamp
.ends ankerbit_wldrv
