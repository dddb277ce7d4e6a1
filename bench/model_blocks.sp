* ankerbit model bench: blocks

* Supplies and edges
* Every block switches at 10 ns, and the leakages are averaged from 45 to 60 ns.
VVDD  vdd  0 {vdd}
VVDDP vddp 0 {vdd-0.05}
VVSS  vss  0 0
VPIN  vpin 0 {vdd}
VPINP vpinp 0 {vdd-0.05}
VCLAMP clamp_s 0 pwl(0 {vdd} 2.5n {vdd} 3.5n 0)
RCLAMP clamp_s clamp 1k
VEDGE edge_s 0 pwl(0 0 9.5n 0 10.5n {vdd})
VEDGEB edgeb_s 0 pwl(0 {vdd} 9.5n {vdd} 10.5n 0)

* Clock gate, registers, decoder, control
* CLAMP resets the registers to address 0, so all four address bits rise at the PCLK edge. CE
* and WE are held at a read.
XPCK1 edge_s clk1 vpin vss ankerbit_pin
CWCLK1 clk1 vss 4f
XPCLK1 pclk1 clk1 vdd vdd vss sg13g2_and2_1
CWPCLK1 pclk1 vss 22f
XRA0 vddp pclk1 aq0 clamp vddp vss ankerbit_dff wck=0.90u wsn=1.20u
CWAQ0 aq0 vss 4f
XRA1 vddp pclk1 aq1 clamp vddp vss ankerbit_dff wck=0.90u wsn=1.20u
CWAQ1 aq1 vss 4f
XRA2 vddp pclk1 aq2 clamp vddp vss ankerbit_dff wck=0.90u wsn=1.20u
CWAQ2 aq2 vss 4f
XRA3 vddp pclk1 aq3 clamp vddp vss ankerbit_dff wck=0.90u wsn=1.20u
CWAQ3 aq3 vss 4f
XRDUM0 vss pclk1 dqd0 clamp vddp vss ankerbit_dff
XRDUM1 vss pclk1 dqd1 clamp vddp vss ankerbit_dff
XRDUM2 vss pclk1 dqd2 clamp vddp vss ankerbit_dff
XRDUM3 vss pclk1 dqd3 clamp vddp vss ankerbit_dff
XRDUM4 vss pclk1 dqd4 clamp vddp vss ankerbit_dff
XRDUM5 vss pclk1 dqd5 clamp vddp vss ankerbit_dff
XRDUM6 vss pclk1 dqd6 clamp vddp vss ankerbit_dff
XRDUM7 vss pclk1 dqd7 clamp vddp vss ankerbit_dff
XRDUM8 vss pclk1 dqd8 clamp vddp vss ankerbit_dff
XRDUM9 vss pclk1 dqd9 clamp vddp vss ankerbit_dff
XRDUM10 vss pclk1 dqd10 clamp vddp vss ankerbit_dff
XRDUM11 vss pclk1 dqd11 clamp vddp vss ankerbit_dff
XRDUM12 vss pclk1 dqd12 clamp vddp vss ankerbit_dff
XRDUM13 vss pclk1 dqd13 clamp vddp vss ankerbit_dff
XRDUM14 vss pclk1 dqd14 clamp vddp vss ankerbit_dff
XRDUM15 vss pclk1 dqd15 clamp vddp vss ankerbit_dff
XRDUM16 vss pclk1 dqd16 clamp vddp vss ankerbit_dff
XRDUM17 vss pclk1 dqd17 clamp vddp vss ankerbit_dff
XDEC1 aq3 aq2 aq1 aq0 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vddp vss ankerbit_decoder
* Select loads, enables held low
XSL0 sel0 vss vss clamp srwl0 swwl0 vddp vss ankerbit_wldrv
CWSL0 sel0 vss 2f
XSL1 sel1 vss vss clamp srwl1 swwl1 vddp vss ankerbit_wldrv
CWSL1 sel1 vss 2f
XSL2 sel2 vss vss clamp srwl2 swwl2 vddp vss ankerbit_wldrv
CWSL2 sel2 vss 2f
XSL3 sel3 vss vss clamp srwl3 swwl3 vddp vss ankerbit_wldrv
CWSL3 sel3 vss 2f
XSL4 sel4 vss vss clamp srwl4 swwl4 vddp vss ankerbit_wldrv
CWSL4 sel4 vss 2f
XSL5 sel5 vss vss clamp srwl5 swwl5 vddp vss ankerbit_wldrv
CWSL5 sel5 vss 2f
XSL6 sel6 vss vss clamp srwl6 swwl6 vddp vss ankerbit_wldrv
CWSL6 sel6 vss 2f
XSL7 sel7 vss vss clamp srwl7 swwl7 vddp vss ankerbit_wldrv
CWSL7 sel7 vss 2f
XSL8 sel8 vss vss clamp srwl8 swwl8 vddp vss ankerbit_wldrv
CWSL8 sel8 vss 2f
XSL9 sel9 vss vss clamp srwl9 swwl9 vddp vss ankerbit_wldrv
CWSL9 sel9 vss 2f
XSL10 sel10 vss vss clamp srwl10 swwl10 vddp vss ankerbit_wldrv
CWSL10 sel10 vss 2f
XSL11 sel11 vss vss clamp srwl11 swwl11 vddp vss ankerbit_wldrv
CWSL11 sel11 vss 2f
XSL12 sel12 vss vss clamp srwl12 swwl12 vddp vss ankerbit_wldrv
CWSL12 sel12 vss 2f
XSL13 sel13 vss vss clamp srwl13 swwl13 vddp vss ankerbit_wldrv
CWSL13 sel13 vss 2f
XSL14 sel14 vss vss clamp srwl14 swwl14 vddp vss ankerbit_wldrv
CWSL14 sel14 vss 2f
XSL15 sel15 vss vss clamp srwl15 swwl15 vddp vss ankerbit_wldrv
CWSL15 sel15 vss 2f
XCTL1 pclk1 vddp vss pcb1 rden1 wren1 le1 vddp vss ankerbit_ctrl
* Control loads
CWRDEN1 rden1 vss 9f
CWWREN1 wren1 vss 9f
CWLE1 le1 vss 14f
CWPCB1 pcb1 vss 14f
XPCL1 pcb1 vddp model_pcbload
XPCL2 pcb1 vddp vddp vddp sg13_lv_pmos w=0.50u l=0.13u
XEL0 vss rden1 wren1 clamp erwl0 ewwl0 vddp vss ankerbit_wldrv
XEL1 vss rden1 wren1 clamp erwl1 ewwl1 vddp vss ankerbit_wldrv
XEL2 vss rden1 wren1 clamp erwl2 ewwl2 vddp vss ankerbit_wldrv
XEL3 vss rden1 wren1 clamp erwl3 ewwl3 vddp vss ankerbit_wldrv
XEL4 vss rden1 wren1 clamp erwl4 ewwl4 vddp vss ankerbit_wldrv
XEL5 vss rden1 wren1 clamp erwl5 ewwl5 vddp vss ankerbit_wldrv
XEL6 vss rden1 wren1 clamp erwl6 ewwl6 vddp vss ankerbit_wldrv
XEL7 vss rden1 wren1 clamp erwl7 ewwl7 vddp vss ankerbit_wldrv
XEL8 vss rden1 wren1 clamp erwl8 ewwl8 vddp vss ankerbit_wldrv
XEL9 vss rden1 wren1 clamp erwl9 ewwl9 vddp vss ankerbit_wldrv
XEL10 vss rden1 wren1 clamp erwl10 ewwl10 vddp vss ankerbit_wldrv
XEL11 vss rden1 wren1 clamp erwl11 ewwl11 vddp vss ankerbit_wldrv
XEL12 vss rden1 wren1 clamp erwl12 ewwl12 vddp vss ankerbit_wldrv
XEL13 vss rden1 wren1 clamp erwl13 ewwl13 vddp vss ankerbit_wldrv
XEL14 vss rden1 wren1 clamp erwl14 ewwl14 vddp vss ankerbit_wldrv
XEL15 vss rden1 wren1 clamp erwl15 ewwl15 vddp vss ankerbit_wldrv
XLL0 vss le1 lqc0 clamp vddp vss ankerbit_latch
XLL1 vss le1 lqc1 clamp vddp vss ankerbit_latch
XLL2 vss le1 lqc2 clamp vddp vss ankerbit_latch
XLL3 vss le1 lqc3 clamp vddp vss ankerbit_latch
XLL4 vss le1 lqc4 clamp vddp vss ankerbit_latch
XLL5 vss le1 lqc5 clamp vddp vss ankerbit_latch
XLL6 vss le1 lqc6 clamp vddp vss ankerbit_latch
XLL7 vss le1 lqc7 clamp vddp vss ankerbit_latch
XLL8 vss le1 lqc8 clamp vddp vss ankerbit_latch
XLL9 vss le1 lqc9 clamp vddp vss ankerbit_latch
XLL10 vss le1 lqc10 clamp vddp vss ankerbit_latch
XLL11 vss le1 lqc11 clamp vddp vss ankerbit_latch
XLL12 vss le1 lqc12 clamp vddp vss ankerbit_latch
XLL13 vss le1 lqc13 clamp vddp vss ankerbit_latch
XLL14 vss le1 lqc14 clamp vddp vss ankerbit_latch
* Read-1 latch
* LE opens onto SO = 0 from the QC = 0 that CLAMP left.
XSNR1 vddp sor1 vddp vss ankerbit_sense
XLL15 sor1 le1 qcr1 clamp vddp vss ankerbit_latch
CWQCR1 qcr1 vss 10f
XISOR1 qr1 qcr1 vdd vdd vss sg13g2_and2_1
CQR1 qr1 vss 5f

* Wordline driver, row 15 selected
XPRD edgeb_s rdenb4 vpinp vss ankerbit_pin
XDRV4 rden4 rdenb4 vddp vss ankerbit_ctrl_drvwl
CWRDEN4 rden4 vss 9f
XWL0 vss rden4 wren4 clamp rwl0 wwl0 vddp vss ankerbit_wldrv
XWL1 vss rden4 wren4 clamp rwl1 wwl1 vddp vss ankerbit_wldrv
XWL2 vss rden4 wren4 clamp rwl2 wwl2 vddp vss ankerbit_wldrv
XWL3 vss rden4 wren4 clamp rwl3 wwl3 vddp vss ankerbit_wldrv
XWL4 vss rden4 wren4 clamp rwl4 wwl4 vddp vss ankerbit_wldrv
XWL5 vss rden4 wren4 clamp rwl5 wwl5 vddp vss ankerbit_wldrv
XWL6 vss rden4 wren4 clamp rwl6 wwl6 vddp vss ankerbit_wldrv
XWL7 vss rden4 wren4 clamp rwl7 wwl7 vddp vss ankerbit_wldrv
XWL8 vss rden4 wren4 clamp rwl8 wwl8 vddp vss ankerbit_wldrv
XWL9 vss rden4 wren4 clamp rwl9 wwl9 vddp vss ankerbit_wldrv
XWL10 vss rden4 wren4 clamp rwl10 wwl10 vddp vss ankerbit_wldrv
XWL11 vss rden4 wren4 clamp rwl11 wwl11 vddp vss ankerbit_wldrv
XWL12 vss rden4 wren4 clamp rwl12 wwl12 vddp vss ankerbit_wldrv
XWL13 vss rden4 wren4 clamp rwl13 wwl13 vddp vss ankerbit_wldrv
XWL14 vss rden4 wren4 clamp rwl14 wwl14 vddp vss ankerbit_wldrv
XWL15 vddp rden4 wren4 clamp rwl15 wwl15 vddp vss ankerbit_wldrv
XCOL4 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wbl4 wblb4 rbl4 vss so4 vdd vddp vss ankerbit_column
XLA4 so4 vss qc4 clamp vddp vss ankerbit_latch
XLD0 wwl0 rwl0 vdd vddp vss model_rowload
CWRWL0 rwl0 vss 1f
CWWWL0 wwl0 vss 1f
XLD1 wwl1 rwl1 vdd vddp vss model_rowload
CWRWL1 rwl1 vss 1f
CWWWL1 wwl1 vss 1f
XLD2 wwl2 rwl2 vdd vddp vss model_rowload
CWRWL2 rwl2 vss 1f
CWWWL2 wwl2 vss 1f
XLD3 wwl3 rwl3 vdd vddp vss model_rowload
CWRWL3 rwl3 vss 1f
CWWWL3 wwl3 vss 1f
XLD4 wwl4 rwl4 vdd vddp vss model_rowload
CWRWL4 rwl4 vss 1f
CWWWL4 wwl4 vss 1f
XLD5 wwl5 rwl5 vdd vddp vss model_rowload
CWRWL5 rwl5 vss 1f
CWWWL5 wwl5 vss 1f
XLD6 wwl6 rwl6 vdd vddp vss model_rowload
CWRWL6 rwl6 vss 1f
CWWWL6 wwl6 vss 1f
XLD7 wwl7 rwl7 vdd vddp vss model_rowload
CWRWL7 rwl7 vss 1f
CWWWL7 wwl7 vss 1f
XLD8 wwl8 rwl8 vdd vddp vss model_rowload
CWRWL8 rwl8 vss 1f
CWWWL8 wwl8 vss 1f
XLD9 wwl9 rwl9 vdd vddp vss model_rowload
CWRWL9 rwl9 vss 1f
CWWWL9 wwl9 vss 1f
XLD10 wwl10 rwl10 vdd vddp vss model_rowload
CWRWL10 rwl10 vss 1f
CWWWL10 wwl10 vss 1f
XLD11 wwl11 rwl11 vdd vddp vss model_rowload
CWRWL11 rwl11 vss 1f
CWWWL11 wwl11 vss 1f
XLD12 wwl12 rwl12 vdd vddp vss model_rowload
CWRWL12 rwl12 vss 1f
CWWWL12 wwl12 vss 1f
XLD13 wwl13 rwl13 vdd vddp vss model_rowload
CWRWL13 rwl13 vss 1f
CWWWL13 wwl13 vss 1f
XLD14 wwl14 rwl14 vdd vddp vss model_rowload
CWRWL14 rwl14 vss 1f
CWWWL14 wwl14 vss 1f
XLD15 wwl15 rwl15 vdd vddp vss model_rowload
CWRWL15 rwl15 vss 1f
CWWWL15 wwl15 vss 1f

* Write of row 15 from 0 to 1
* RWL15 is still high from the read, which does not disturb the cell. Load WREN with a
* capacitor for the other fifteen drivers, since as instances they sent the operating point
* into source stepping (100 s of the run at typ).
VEDGEW edgew_s 0 pwl(0 {vdd} 29.5n {vdd} 30.5n 0)
XPWR edgew_s wrenb4 vpinp vss ankerbit_pin
XDRVW wren4 wrenb4 vddp vss ankerbit_ctrl_drv
CWWREN4 wren4 vss 9f
CWDL wren4 vss 23f
XWD4 vddp wren4 wbl4 wblb4 vddp vss ankerbit_wdrv

* RBL capacitance, sense, latch, isolation
* Pull RBL down from VDDP with the read stack's current at the trip, so the sense sees the real
* slope there.
XCOL6 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vddp vddp rbl6 vddp so6 vdd vddp vss ankerbit_column
* Fade the current out within about 50 mV of VSS, so RBL is never driven below it.
BTEST rbl6 vss I={i_test}*min(max((time-9.95n)/0.1n, 0), 1)*tanh(max(v(rbl6), 0)/0.02)
XLA6 so6 vddp qc6 vss vddp vss ankerbit_latch
CWQC6 qc6 vss 10f
XISO6 q6 qc6 vdd vdd vss sg13g2_and2_1
CQ6 q6 vss 5f
CWLE6 vddp vss 1f

* Power-down leakage, each on its own VDD
* VDDP is collapsed, every wordline clamped, and CLK stops low after one pulse.
VVDDA vdda 0 {vdd}
XCOLL vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss rbll vss sol vdda vss vss ankerbit_column
VVDDH vddh 0 {vdd}
XHDRL vddh vddh vss vddh ankerbit_header
VCLL cll 0 {vdd}
XCLL0 vss vss vss cll lrwl0 lwwl0 vss vss ankerbit_wldrv
XCLL1 vss vss vss cll lrwl1 lwwl1 vss vss ankerbit_wldrv
XCLL2 vss vss vss cll lrwl2 lwwl2 vss vss ankerbit_wldrv
XCLL3 vss vss vss cll lrwl3 lwwl3 vss vss ankerbit_wldrv
XCLL4 vss vss vss cll lrwl4 lwwl4 vss vss ankerbit_wldrv
XCLL5 vss vss vss cll lrwl5 lwwl5 vss vss ankerbit_wldrv
XCLL6 vss vss vss cll lrwl6 lwwl6 vss vss ankerbit_wldrv
XCLL7 vss vss vss cll lrwl7 lwwl7 vss vss ankerbit_wldrv
XCLL8 vss vss vss cll lrwl8 lwwl8 vss vss ankerbit_wldrv
XCLL9 vss vss vss cll lrwl9 lwwl9 vss vss ankerbit_wldrv
XCLL10 vss vss vss cll lrwl10 lwwl10 vss vss ankerbit_wldrv
XCLL11 vss vss vss cll lrwl11 lwwl11 vss vss ankerbit_wldrv
XCLL12 vss vss vss cll lrwl12 lwwl12 vss vss ankerbit_wldrv
XCLL13 vss vss vss cll lrwl13 lwwl13 vss vss ankerbit_wldrv
XCLL14 vss vss vss cll lrwl14 lwwl14 vss vss ankerbit_wldrv
XCLL15 vss vss vss cll lrwl15 lwwl15 vss vss ankerbit_wldrv
VVDDS vdds 0 {vdd}
VCKL ckl_s 0 pwl(0 0 4.5n 0 5.5n {vdd} 14.5n {vdd} 15.5n 0)
XPCKL ckl_s ckl vpin vss ankerbit_pin
XSEQL ckl vdds vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss lpclk lst lsm lclamp lready lq0 lq1 lq2 lq3 lq4 lq5 lq6 lq7 lq8 lq9 lq10 lq11 lq12 lq13 lq14 lq15 vdds vss ankerbit_seq


* Cells
* Row 15 of the wordline driver's column holds 0, under the selected RA.
.ic v(xcol4.q0)={vdd} v(xcol4.qb0)=0 v(xcol4.q1)={vdd} v(xcol4.qb1)=0 v(xcol4.q2)={vdd} v(xcol4.qb2)=0 v(xcol4.q3)={vdd} v(xcol4.qb3)=0
.ic v(xcol4.q4)={vdd} v(xcol4.qb4)=0 v(xcol4.q5)={vdd} v(xcol4.qb5)=0 v(xcol4.q6)={vdd} v(xcol4.qb6)=0 v(xcol4.q7)={vdd} v(xcol4.qb7)=0
.ic v(xcol4.q8)={vdd} v(xcol4.qb8)=0 v(xcol4.q9)={vdd} v(xcol4.qb9)=0 v(xcol4.q10)={vdd} v(xcol4.qb10)=0 v(xcol4.q11)={vdd} v(xcol4.qb11)=0
.ic v(xcol4.q12)={vdd} v(xcol4.qb12)=0 v(xcol4.q13)={vdd} v(xcol4.qb13)=0 v(xcol4.q14)={vdd} v(xcol4.qb14)=0 v(xcol4.q15)=0 v(xcol4.qb15)={vdd}
.ic v(xcol6.q0)={vdd} v(xcol6.qb0)=0 v(xcol6.q1)={vdd} v(xcol6.qb1)=0 v(xcol6.q2)={vdd} v(xcol6.qb2)=0 v(xcol6.q3)={vdd} v(xcol6.qb3)=0
.ic v(xcol6.q4)={vdd} v(xcol6.qb4)=0 v(xcol6.q5)={vdd} v(xcol6.qb5)=0 v(xcol6.q6)={vdd} v(xcol6.qb6)=0 v(xcol6.q7)={vdd} v(xcol6.qb7)=0
.ic v(xcol6.q8)={vdd} v(xcol6.qb8)=0 v(xcol6.q9)={vdd} v(xcol6.qb9)=0 v(xcol6.q10)={vdd} v(xcol6.qb10)=0 v(xcol6.q11)={vdd} v(xcol6.qb11)=0
.ic v(xcol6.q12)={vdd} v(xcol6.qb12)=0 v(xcol6.q13)={vdd} v(xcol6.qb13)=0 v(xcol6.q14)={vdd} v(xcol6.qb14)=0 v(xcol6.q15)={vdd} v(xcol6.qb15)=0
.ic v(xcoll.q0)=0 v(xcoll.qb0)={vdd} v(xcoll.q1)=0 v(xcoll.qb1)={vdd} v(xcoll.q2)=0 v(xcoll.qb2)={vdd} v(xcoll.q3)=0 v(xcoll.qb3)={vdd}
.ic v(xcoll.q4)=0 v(xcoll.qb4)={vdd} v(xcoll.q5)=0 v(xcoll.qb5)={vdd} v(xcoll.q6)=0 v(xcoll.qb6)={vdd} v(xcoll.q7)=0 v(xcoll.qb7)={vdd}
.ic v(xcoll.q8)={vdd} v(xcoll.qb8)=0 v(xcoll.q9)={vdd} v(xcoll.qb9)=0 v(xcoll.q10)={vdd} v(xcoll.qb10)=0 v(xcoll.q11)={vdd} v(xcoll.qb11)=0
.ic v(xcoll.q12)={vdd} v(xcoll.qb12)=0 v(xcoll.q13)={vdd} v(xcoll.qb13)=0 v(xcoll.q14)={vdd} v(xcoll.qb14)=0 v(xcoll.q15)={vdd} v(xcoll.qb15)=0
.ic v(rbl6)={vdd-0.05} v(rbl4)={vdd-0.05}

* EN flop, CLK fall to READY
* The flop takes D = 1 at the CLK fall at 30 ns and D = 0 at 50 ns.
VCKE cke_s 0 pwl(0 0 19.5n 0 20.5n {vdd} 29.5n {vdd} 30.5n 0 39.5n 0 40.5n {vdd} 49.5n {vdd} 50.5n 0)
VDE  de 0 pwl(0 {vdd} 39n {vdd} 40n 0)
XPCKE cke_s cke vpin vss ankerbit_pin
XGE cks cke vdd vdd vss sg13g2_and2_1
XIE cksn cks vdd vss sg13g2_inv_1
XFE readye cksn de vdd vdd vss sg13g2_dfrbpq_1
XRDYL0 qe0 vss readye vdd vss sg13g2_and2_1
XRDYL1 qe1 vss readye vdd vss sg13g2_and2_1
XRDYL2 qe2 vss readye vdd vss sg13g2_and2_1
XRDYL3 qe3 vss readye vdd vss sg13g2_and2_1
XRDYL4 qe4 vss readye vdd vss sg13g2_and2_1
XRDYL5 qe5 vss readye vdd vss sg13g2_and2_1
XRDYL6 qe6 vss readye vdd vss sg13g2_and2_1
XRDYL7 qe7 vss readye vdd vss sg13g2_and2_1
XRDYL8 qe8 vss readye vdd vss sg13g2_and2_1
XRDYL9 qe9 vss readye vdd vss sg13g2_and2_1
XRDYL10 qe10 vss readye vdd vss sg13g2_and2_1
XRDYL11 qe11 vss readye vdd vss sg13g2_and2_1
XRDYL12 qe12 vss readye vdd vss sg13g2_and2_1
XRDYL13 qe13 vss readye vdd vss sg13g2_and2_1
XRDYL14 qe14 vss readye vdd vss sg13g2_and2_1
XRDYL15 qe15 vss readye vdd vss sg13g2_and2_1
CRDY readye vss 10f
