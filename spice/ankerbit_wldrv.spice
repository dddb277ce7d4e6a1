* ankerbit wordline drivers, one row
.subckt ankerbit_wldrv SEL RDEN WREN CLAMP RWL WWL VDDP VSS

* RWL = SEL & RDEN, ~25 fF
XPR1 RWLB SEL  VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u
XPR2 RWLB RDEN VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u
XNR1 RWLB SEL  nr   VSS  sg13_lv_nmos w=1.20u l=0.13u  $ 1.2u: series pair, RWL rise is the access path
XNR2 nr   RDEN VSS  VSS  sg13_lv_nmos w=1.20u l=0.13u  $ as XNR1
XPR  RWL  RWLB VDDP VDDP sg13_lv_pmos w=3.00u l=0.13u  $ 3.0u: RWL rise into ~25 fF at ss, 0 C (R20)
XNR  RWL  RWLB VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u  $ fall ends the read before precharge

* WWL = SEL & WREN, 32 pass gates and wire
XPW1 WWLB SEL  VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u
XPW2 WWLB WREN VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u
XNW1 WWLB SEL  nw   VSS  sg13_lv_nmos w=0.60u l=0.13u
XNW2 nw   WREN VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u
XPW  WWL  WWLB VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u  $ 2.0u: WWL 10-90 % <= 2 ns at ss, 0 C
XNW  WWL  WWLB VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u

* power-down clamps
* Hold both wordlines at VSS while VDDP is down or ramping, whatever state the unpowered
* drivers are in. The clamp's gate is at VDD, so it beats a driver pmos with at most VDDP.
XCR RWL CLAMP VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XCW WWL CLAMP VSS VSS sg13_lv_nmos w=1.00u l=0.13u
.ends ankerbit_wldrv
