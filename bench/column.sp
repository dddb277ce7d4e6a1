ankerbit column bench
.include $ROOT/spice/ankerbit_column.spice
.include $ROOT/spice/ankerbit_dff.spice
.include $ROOT/spice/ankerbit_decoder.spice
.include $ROOT/spice/ankerbit_wldrv.spice
.include $ROOT/spice/ankerbit_ctrl.spice
.include $ROOT/spice/ankerbit_wdrv.spice
.include $ROOT/spice/ankerbit_latch.spice
.include $ROOT/bench/pins.sp

* Fifteen more cells a row
* The other bits of the word hold 0 (QB = 1), the worst-leakage word. The wordline metal is
* that of fifteen extracted cells (WWL 0.659 fF and RWL 0.522 fF a cell, 0.632 fF between).
* The fifteen copies of a load share one mismatch draw.
.subckt column_bench_rowload WWL RWL VDD VDDP VSS
XRA VDDP RWL nrd VSS sg13_lv_nmos w=0.30u l=0.18u m=15
XRD nrd  VDD VSS VSS sg13_lv_nmos w=0.30u l=0.13u m=15
XPG1 VDDP WWL q VSS sg13_lv_nmos w=0.46u l=0.13u m=15
XPD1 q   VDD VSS VSS sg13_lv_nmos w=0.30u l=0.13u m=15
XPG2 VDDP WWL VDD VSS sg13_lv_nmos w=0.46u l=0.13u m=15
CWWL WWL VSS 9.88f
CRWL RWL VSS 7.83f
CWR WWL RWL 9.47f
.ends column_bench_rowload

* CK pins of fifteen registers
* Every channel of these clock devices ends on a node at VDDP, since the registers hold D = 0.
.subckt column_bench_ckload CK VDDP VSS
XCB1N ckb CK  VSS  VSS  sg13_lv_nmos w=0.45u l=0.13u m=15
XCB1P ckb CK  VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u m=15
XCB2N ckd ckb VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u m=15
XCB2P ckd ckb VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u m=15
XM2N  VDDP ckb VDDP VSS  sg13_lv_nmos w=0.30u l=0.13u m=15
XMK2P VDDP ckb VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u m=15
XS2P  VDDP ckb VDDP VDDP sg13_lv_pmos w=1.80u l=0.13u m=15
XSK2N VDDP ckb VDDP VSS  sg13_lv_nmos w=0.15u l=0.13u m=15
XM2P  VDDP ckd VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u m=15
XMK2N VDDP ckd VDDP VSS  sg13_lv_nmos w=0.15u l=0.13u m=15
XSK2P VDDP ckd VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u m=15
XS2N  VDDP CK  VDDP VSS  sg13_lv_nmos w=0.60u l=0.13u m=15
.ends column_bench_ckload

* LE pins of n latches
* The channels end on X and its stack nodes, at XL (VDDP for SO = 0, VSS for SO = 1).
.subckt column_bench_leload LE XL VDDP VSS n=1
XLEN leb LE  VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u m={n}
XLEP leb LE  VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u m={n}
XI2N XL  LE  XL   VSS  sg13_lv_nmos w=1.50u l=0.13u m={n}
XK2P XL  LE  XL   VDDP sg13_lv_pmos w=0.15u l=0.13u m={n}
XI2P XL  leb XL   VDDP sg13_lv_pmos w=0.90u l=0.13u m={n}
XK2N XL  leb XL   VSS  sg13_lv_nmos w=0.15u l=0.13u m={n}
.ends column_bench_leload

* WREN pins of fifteen write drivers
* Only the WBL side's NAND switches, since the drivers hold D = 0.
.subckt column_bench_wrenload WREN VDDP VSS
XAP1 na  WREN VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u m=15
XAP2 na  VDDP VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u m=15
XAN2 na  WREN an1  VSS  sg13_lv_nmos w=0.60u l=0.13u m=15
XAN1 an1 VDDP VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u m=15
XAIN nab na   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u m=15
XAIP nab na   VDDP VDDP sg13_lv_pmos w=0.90u l=0.13u m=15
XBP1 VDDP WREN VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u m=15
XBN2 VDDP WREN VDDP VSS  sg13_lv_nmos w=0.60u l=0.13u m=15
.ends column_bench_wrenload

* Supplies
VVDD  vdd  0 {vdd}
VVDDP vddp 0 {vdd-0.05}  $ header drop
VVSS  vss  0 0
VPIN  vpin 0 {vdd}
VCLAMP clamp 0 0  $ reset held low, no power-down

* Pin drivers
* Cycle k rises at 50 + 100k ns, and every input changes at the CLK fall before its cycle:
*   0, 1    write row 14 with 0 and row 15 with 1
*   2       read row 15, a 1 under worst leakage
*   3       write row 15 with 0
*   4..18   write row k - 4, 1 on even rows and 0 on odd rows
*   19      read row 15, a 0
*   20      read row 15 with CLK held high for the trip ramps
* Hold CLK high from 2099.5 ns by adding the pulse's complement.
VCLK clk_s 0 pulse(0 {vdd} 49.5n 1n 1n 49n 100n)
VCKH clk_h clk_s pulse(0 {vdd} 2099.5n 1n 1n 49n 100n)
* CE, WE, A3..A0, D
VCE ce_s 0 {vdd}  $ every cycle is an access
VWE we_s 0 pwl(0n {vdd} 199.5n {vdd} 200.5n 0 299.5n 0 300.5n {vdd} 1899.5n {vdd} 1900.5n 0)
VA0 a0_s 0 pwl(0n 0 99.5n 0 100.5n {vdd} 399.5n {vdd} 400.5n 0 499.5n 0 500.5n {vdd}
+ 599.5n {vdd} 600.5n 0 699.5n 0 700.5n {vdd} 799.5n {vdd} 800.5n 0 899.5n 0 900.5n {vdd}
+ 999.5n {vdd} 1000.5n 0 1099.5n 0 1100.5n {vdd} 1199.5n {vdd} 1200.5n 0 1299.5n 0 1300.5n {vdd}
+ 1399.5n {vdd} 1400.5n 0 1499.5n 0 1500.5n {vdd} 1599.5n {vdd} 1600.5n 0 1699.5n 0 1700.5n {vdd}
+ 1799.5n {vdd} 1800.5n 0 1899.5n 0 1900.5n {vdd})
VA1 a1_s 0 pwl(0n {vdd} 399.5n {vdd} 400.5n 0 599.5n 0 600.5n {vdd} 799.5n {vdd} 800.5n 0
+ 999.5n 0 1000.5n {vdd} 1199.5n {vdd} 1200.5n 0 1399.5n 0 1400.5n {vdd} 1599.5n {vdd} 1600.5n 0
+ 1799.5n 0 1800.5n {vdd})
VA2 a2_s 0 pwl(0n {vdd} 399.5n {vdd} 400.5n 0 799.5n 0 800.5n {vdd} 1199.5n {vdd} 1200.5n 0
+ 1599.5n 0 1600.5n {vdd})
VA3 a3_s 0 pwl(0n {vdd} 399.5n {vdd} 400.5n 0 1199.5n 0 1200.5n {vdd})
VD d_s 0 pwl(0n 0 99.5n 0 100.5n {vdd} 199.5n {vdd} 200.5n 0 399.5n 0 400.5n {vdd}
+ 499.5n {vdd} 500.5n 0 599.5n 0 600.5n {vdd} 699.5n {vdd} 700.5n 0 799.5n 0 800.5n {vdd}
+ 899.5n {vdd} 900.5n 0 999.5n 0 1000.5n {vdd} 1099.5n {vdd} 1100.5n 0 1199.5n 0 1200.5n {vdd}
+ 1299.5n {vdd} 1300.5n 0 1399.5n 0 1400.5n {vdd} 1499.5n {vdd} 1500.5n 0 1599.5n 0 1600.5n {vdd}
+ 1699.5n {vdd} 1700.5n 0 1799.5n 0 1800.5n {vdd} 1899.5n {vdd} 1900.5n 0 1999.5n 0 2000.5n {vdd})
XPCK clk_h clk vpin vss ankerbit_pin
XPCE ce_s  ce  vpin vss ankerbit_pin
XPWE we_s  we  vpin vss ankerbit_pin
XPA0 a0_s  a0  vpin vss ankerbit_pin
XPA1 a1_s  a1  vpin vss ankerbit_pin
XPA2 a2_s  a2  vpin vss ankerbit_pin
XPA3 a3_s  a3  vpin vss ankerbit_pin
XPD  d_s   d   vpin vss ankerbit_pin
* Pin wires
* Wires are estimated at 0.2 fF/um where no extraction gives them.
CWCLK clk vss 4f  $ ~20 um
CWCE  ce  vss 2f  $ ~10 um
CWWE  we  vss 2f
CWA0  a0  vss 2f
CWA1  a1  vss 2f
CWA2  a2  vss 2f
CWA3  a3  vss 2f
CWD   d   vss 2f

* Periphery clock gate, EN = 1
XPCLK pclk clk vdd vdd vss sg13g2_and2_1
* Input registers
XRCE ce pclk ceq clamp vddp vss ankerbit_dff
XRWE we pclk weq clamp vddp vss ankerbit_dff
XRA0 a0 pclk aq0 clamp vddp vss ankerbit_dff wck=0.90u wsn=1.20u
XRA1 a1 pclk aq1 clamp vddp vss ankerbit_dff wck=0.90u wsn=1.20u
XRA2 a2 pclk aq2 clamp vddp vss ankerbit_dff wck=0.90u wsn=1.20u
XRA3 a3 pclk aq3 clamp vddp vss ankerbit_dff wck=0.90u wsn=1.20u
XRD  d  pclk dq clamp vddp vss ankerbit_dff
* Other fifteen data registers on PCLK
XRDUM pclk vddp vss column_bench_ckload
* PCLK wire, ~110 um
CWPCLK pclk vss 22f
* Register outputs, ~20 um each
CWAQ0 aq0 vss 4f
CWAQ1 aq1 vss 4f
CWAQ2 aq2 vss 4f
CWAQ3 aq3 vss 4f
CWCEQ ceq vss 2f
CWWEQ weq vss 2f
* Decoder and wordline drivers
XDEC aq3 aq2 aq1 aq0 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vddp vss ankerbit_decoder
XWL0 sel0 rden wren clamp rwl0 wwl0 vddp vss ankerbit_wldrv
XWL1 sel1 rden wren clamp rwl1 wwl1 vddp vss ankerbit_wldrv
XWL2 sel2 rden wren clamp rwl2 wwl2 vddp vss ankerbit_wldrv
XWL3 sel3 rden wren clamp rwl3 wwl3 vddp vss ankerbit_wldrv
XWL4 sel4 rden wren clamp rwl4 wwl4 vddp vss ankerbit_wldrv
XWL5 sel5 rden wren clamp rwl5 wwl5 vddp vss ankerbit_wldrv
XWL6 sel6 rden wren clamp rwl6 wwl6 vddp vss ankerbit_wldrv
XWL7 sel7 rden wren clamp rwl7 wwl7 vddp vss ankerbit_wldrv
XWL8 sel8 rden wren clamp rwl8 wwl8 vddp vss ankerbit_wldrv
XWL9 sel9 rden wren clamp rwl9 wwl9 vddp vss ankerbit_wldrv
XWL10 sel10 rden wren clamp rwl10 wwl10 vddp vss ankerbit_wldrv
XWL11 sel11 rden wren clamp rwl11 wwl11 vddp vss ankerbit_wldrv
XWL12 sel12 rden wren clamp rwl12 wwl12 vddp vss ankerbit_wldrv
XWL13 sel13 rden wren clamp rwl13 wwl13 vddp vss ankerbit_wldrv
XWL14 sel14 rden wren clamp rwl14 wwl14 vddp vss ankerbit_wldrv
XWL15 sel15 rden wren clamp rwl15 wwl15 vddp vss ankerbit_wldrv
* SEL wires, ~10 um each
CWSL0 sel0 vss 2f
CWSL1 sel1 vss 2f
CWSL2 sel2 vss 2f
CWSL3 sel3 vss 2f
CWSL4 sel4 vss 2f
CWSL5 sel5 vss 2f
CWSL6 sel6 vss 2f
CWSL7 sel7 vss 2f
CWSL8 sel8 vss 2f
CWSL9 sel9 vss 2f
CWSL10 sel10 vss 2f
CWSL11 sel11 vss 2f
CWSL12 sel12 vss 2f
CWSL13 sel13 vss 2f
CWSL14 sel14 vss 2f
CWSL15 sel15 vss 2f
* RDEN wire, ~45 um
CWRDEN rden vss 9f
* WREN wire, ~105 um
CWWREN wren vss 21f
* Control
XCTL pclk ceq weq pcb rden wren lat_en vddp vss ankerbit_ctrl
* Column and row loads
XCOL rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wbl wblb rbl pcb so vdd vddp vss ankerbit_column
XLD0 wwl0 rwl0 vdd vddp vss column_bench_rowload
XLD1 wwl1 rwl1 vdd vddp vss column_bench_rowload
XLD2 wwl2 rwl2 vdd vddp vss column_bench_rowload
XLD3 wwl3 rwl3 vdd vddp vss column_bench_rowload
XLD4 wwl4 rwl4 vdd vddp vss column_bench_rowload
XLD5 wwl5 rwl5 vdd vddp vss column_bench_rowload
XLD6 wwl6 rwl6 vdd vddp vss column_bench_rowload
XLD7 wwl7 rwl7 vdd vddp vss column_bench_rowload
XLD8 wwl8 rwl8 vdd vddp vss column_bench_rowload
XLD9 wwl9 rwl9 vdd vddp vss column_bench_rowload
XLD10 wwl10 rwl10 vdd vddp vss column_bench_rowload
XLD11 wwl11 rwl11 vdd vddp vss column_bench_rowload
XLD12 wwl12 rwl12 vdd vddp vss column_bench_rowload
XLD13 wwl13 rwl13 vdd vddp vss column_bench_rowload
XLD14 wwl14 rwl14 vdd vddp vss column_bench_rowload
XLD15 wwl15 rwl15 vdd vddp vss column_bench_rowload
* Wordline wires
* Only the run from the driver to the array's edge is left (~5 um), since the extracted column
* and the row loads carry the metal across the columns.
CWRWL0 rwl0 vss 1f
CWRWL1 rwl1 vss 1f
CWRWL2 rwl2 vss 1f
CWRWL3 rwl3 vss 1f
CWRWL4 rwl4 vss 1f
CWRWL5 rwl5 vss 1f
CWRWL6 rwl6 vss 1f
CWRWL7 rwl7 vss 1f
CWRWL8 rwl8 vss 1f
CWRWL9 rwl9 vss 1f
CWRWL10 rwl10 vss 1f
CWRWL11 rwl11 vss 1f
CWRWL12 rwl12 vss 1f
CWRWL13 rwl13 vss 1f
CWRWL14 rwl14 vss 1f
CWRWL15 rwl15 vss 1f
CWWWL0 wwl0 vss 1f
CWWWL1 wwl1 vss 1f
CWWWL2 wwl2 vss 1f
CWWWL3 wwl3 vss 1f
CWWWL4 wwl4 vss 1f
CWWWL5 wwl5 vss 1f
CWWWL6 wwl6 vss 1f
CWWWL7 wwl7 vss 1f
CWWWL8 wwl8 vss 1f
CWWWL9 wwl9 vss 1f
CWWWL10 wwl10 vss 1f
CWWWL11 wwl11 vss 1f
CWWWL12 wwl12 vss 1f
CWWWL13 wwl13 vss 1f
CWWWL14 wwl14 vss 1f
CWWWL15 wwl15 vss 1f
* Write driver
XWD dq wren wbl wblb vddp vss ankerbit_wdrv
* Other fifteen write drivers on WREN
XWDDUM wren vddp vss column_bench_wrenload
* Other fifteen precharge devices on PCB
XPREDUM vddp pcb vddp vddp sg13_lv_pmos w=0.50u l=0.13u m=15
* PCB wire, ~70 um
CWPCB pcb vss 14f
* Output latch
XLA so lat_en qc clamp vddp vss ankerbit_latch
* Other fifteen latches on LE
* Eight read SO = 0 and seven SO = 1.
XLADUM0 lat_en vddp vddp vss column_bench_leload n=8
XLADUM1 lat_en vss  vddp vss column_bench_leload n=7
* LE wire, ~70 um
CWLE lat_en vss 14f
* QC wire, ~50 um
CWQC qc vss 10f
* Isolation AND, READY = 1
XISO q qc vdd vdd vss sg13g2_and2_1
CQ q vss 5f  $ output pin load

* Trip ramps
* Close the switch at 2075 ns and ramp RBL up and down over 150 ns each, while CLK stays high.
* Its 1 ohm swamps the read stack's few uA. The post script takes the mean of the two ramps'
* crossings, so the inverter's lag cancels to first order.
VTS ts 0 pwl(0 0 2080n 0 2230n {vdd} 2380n 0)
VTC tc 0 pwl(0 0 2075n 0 2076n 1)
STRIP ts rbl tc 0 swtrip
.model swtrip sw vt=0.5 vh=0.1 ron=1 roff=1e13

* Cells
* Preset rows 0..13 to 0 instead of writing them, to save run time.
.ic v(xcol.q0)=0 v(xcol.qb0)={vdd} v(xcol.q1)=0 v(xcol.qb1)={vdd} v(xcol.q2)=0 v(xcol.qb2)={vdd} v(xcol.q3)=0 v(xcol.qb3)={vdd}
.ic v(xcol.q4)=0 v(xcol.qb4)={vdd} v(xcol.q5)=0 v(xcol.qb5)={vdd} v(xcol.q6)=0 v(xcol.qb6)={vdd} v(xcol.q7)=0 v(xcol.qb7)={vdd}
.ic v(xcol.q8)=0 v(xcol.qb8)={vdd} v(xcol.q9)=0 v(xcol.qb9)={vdd} v(xcol.q10)=0 v(xcol.qb10)={vdd} v(xcol.q11)=0 v(xcol.qb11)={vdd}
.ic v(xcol.q12)=0 v(xcol.qb12)={vdd} v(xcol.q13)=0 v(xcol.qb13)={vdd} v(xcol.q14)={vdd} v(xcol.qb14)=0 v(xcol.q15)=0 v(xcol.qb15)={vdd}
* Registers on the first cycle's inputs
* Start the wordline drivers' NAND outputs high, so no wordline pulses while the periphery
* settles (architecture: amendments after the first cut).
.ic v(xrce.m)=0 v(xrce.mb)={vdd-0.05} v(xrce.s)={vdd-0.05} v(xrce.sb)=0 v(ceq)=0
.ic v(xrwe.m)=0 v(xrwe.mb)={vdd-0.05} v(xrwe.s)={vdd-0.05} v(xrwe.sb)=0 v(weq)=0
.ic v(xra0.m)={vdd-0.05} v(xra0.mb)=0 v(xra0.s)={vdd-0.05} v(xra0.sb)=0 v(aq0)=0
.ic v(xra1.m)=0 v(xra1.mb)={vdd-0.05} v(xra1.s)={vdd-0.05} v(xra1.sb)=0 v(aq1)=0
.ic v(xra2.m)=0 v(xra2.mb)={vdd-0.05} v(xra2.s)={vdd-0.05} v(xra2.sb)=0 v(aq2)=0
.ic v(xra3.m)=0 v(xra3.mb)={vdd-0.05} v(xra3.s)={vdd-0.05} v(xra3.sb)=0 v(aq3)=0
.ic v(xrd.m)={vdd-0.05} v(xrd.mb)=0 v(xrd.s)={vdd-0.05} v(xrd.sb)=0 v(dq)=0
.ic v(xwl0.rwlb)={vdd-0.05} v(xwl0.wwlb)={vdd-0.05} v(xwl1.rwlb)={vdd-0.05} v(xwl1.wwlb)={vdd-0.05} v(xwl2.rwlb)={vdd-0.05} v(xwl2.wwlb)={vdd-0.05} v(xwl3.rwlb)={vdd-0.05} v(xwl3.wwlb)={vdd-0.05}
.ic v(xwl4.rwlb)={vdd-0.05} v(xwl4.wwlb)={vdd-0.05} v(xwl5.rwlb)={vdd-0.05} v(xwl5.wwlb)={vdd-0.05} v(xwl6.rwlb)={vdd-0.05} v(xwl6.wwlb)={vdd-0.05} v(xwl7.rwlb)={vdd-0.05} v(xwl7.wwlb)={vdd-0.05}
.ic v(xwl8.rwlb)={vdd-0.05} v(xwl8.wwlb)={vdd-0.05} v(xwl9.rwlb)={vdd-0.05} v(xwl9.wwlb)={vdd-0.05} v(xwl10.rwlb)={vdd-0.05} v(xwl10.wwlb)={vdd-0.05} v(xwl11.rwlb)={vdd-0.05} v(xwl11.wwlb)={vdd-0.05}
.ic v(xwl12.rwlb)={vdd-0.05} v(xwl12.wwlb)={vdd-0.05} v(xwl13.rwlb)={vdd-0.05} v(xwl13.wwlb)={vdd-0.05} v(xwl14.rwlb)={vdd-0.05} v(xwl14.wwlb)={vdd-0.05} v(xwl15.rwlb)={vdd-0.05} v(xwl15.wwlb)={vdd-0.05}
* Supplies from t = 0
* Without them the first step kicks every wordline to 0.21-0.26 V through overlap capacitance.
.ic v(vdd)={vdd} v(vddp)={vdd-0.05} v(vpin)={vdd}
* Wordlines low
.ic v(rwl0)=0 v(wwl0)=0 v(rwl1)=0 v(wwl1)=0 v(rwl2)=0 v(wwl2)=0 v(rwl3)=0 v(wwl3)=0 v(rwl4)=0 v(wwl4)=0 v(rwl5)=0 v(wwl5)=0 v(rwl6)=0 v(wwl6)=0 v(rwl7)=0 v(wwl7)=0
.ic v(rwl8)=0 v(wwl8)=0 v(rwl9)=0 v(wwl9)=0 v(rwl10)=0 v(wwl10)=0 v(rwl11)=0 v(wwl11)=0 v(rwl12)=0 v(wwl12)=0 v(rwl13)=0 v(wwl13)=0 v(rwl14)=0 v(wwl14)=0 v(rwl15)=0 v(wwl15)=0
* Latch at QC = 0
* Set both loop nodes, since uic sets nodes and not states.
.ic v(xla.x)=0 v(xla.y)={vdd-0.05} v(qc)=0

* Options
* Add 0.1 fF on every node, against 'timestep too small' in mismatch samples (design notes:
* macro bench convergence). Keep trap at a 0.25 ns largest step, since longer steps stopped at
* the CLK buffer and clock gate (design notes: convergence at the pin ramps, column integration
* method). Set trtol=1, since the default read CKd - PCLK 0.3 ns late at fast_hot (design
* notes: column step error at fast_hot). KLU ran faster here than Sparse 1.3.
.option method=trap trtol=1 cshunt=1e-16 klu
.control
* Save what the post script reads
save clk vdd vddp q qc so rbl lat_en rden wren pcb xla.x rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7
+ rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9
+ wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 xcol.q0 xcol.q1 xcol.q2 xcol.q3 xcol.q4 xcol.q5 xcol.q6
+ xcol.q7 xcol.q8 xcol.q9 xcol.q10 xcol.q11 xcol.q12 xcol.q13 xcol.q14 xcol.q15 xcol.qb0 xcol.qb1
+ xcol.qb2 xcol.qb3 xcol.qb4 xcol.qb5 xcol.qb6 xcol.qb7 xcol.qb8 xcol.qb9 xcol.qb10 xcol.qb11
+ xcol.qb12 xcol.qb13 xcol.qb14 xcol.qb15 pclk xctl.ckd
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
tran 0.1n 2380n 0 0.25n uic
set wr_singlescale
set wr_vecnames
wrdata col_tran.txt v(clk) v(vdd) v(vddp) v(q) v(qc) v(so) v(rbl) v(lat_en) v(rden) v(wren)
+ v(pcb) v(xla.x) v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl9)
+ v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15) v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4)
+ v(wwl5) v(wwl6) v(wwl7) v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15)
+ v(xcol.q0) v(xcol.q1) v(xcol.q2) v(xcol.q3) v(xcol.q4) v(xcol.q5) v(xcol.q6) v(xcol.q7)
+ v(xcol.q8) v(xcol.q9) v(xcol.q10) v(xcol.q11) v(xcol.q12) v(xcol.q13) v(xcol.q14) v(xcol.q15)
+ v(xcol.qb0) v(xcol.qb1) v(xcol.qb2) v(xcol.qb3) v(xcol.qb4) v(xcol.qb5) v(xcol.qb6) v(xcol.qb7)
+ v(xcol.qb8) v(xcol.qb9) v(xcol.qb10) v(xcol.qb11) v(xcol.qb12) v(xcol.qb13) v(xcol.qb14)
+ v(xcol.qb15) v(pclk) v(xctl.ckd)
+ v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7) v(sel8) v(sel9) v(sel10) v(sel11) v(sel12) v(sel13) v(sel14) v(sel15)
rusage time
.endc
.end
