ankerbit modes bench
.include $ROOT/spice/ankerbit_column.spice
.include $ROOT/spice/ankerbit_dff.spice
.include $ROOT/spice/ankerbit_decoder.spice
.include $ROOT/spice/ankerbit_wldrv.spice
.include $ROOT/spice/ankerbit_ctrl.spice
.include $ROOT/spice/ankerbit_wdrv.spice
.include $ROOT/spice/ankerbit_latch.spice
.include $ROOT/bench/pins.sp

* Loads of the missing fifteen bits
* The multiplier sits on the kit's own devices, never on a project subcircuit.

* Fifteen more cells a row
* The wordline metal is estimated at 2.83 um a cell and 0.2 fF/um.
.subckt modes_rowload WWL RWL VDD VDDP VSS
XPGQ  VDDP WWL VSS VSS sg13_lv_nmos w=0.46u l=0.13u m=15
XPGQB VDDP WWL VDD VSS sg13_lv_nmos w=0.46u l=0.13u m=15
XRA   VDDP RWL VSS VSS sg13_lv_nmos w=0.30u l=0.18u m=15
CWW WWL VSS 8.5f
CWR RWL VSS 8.5f
.ends modes_rowload

* Clock pins of fifteen registers
* CCKB stands for the local inverter's own load, about 3.0 um of gate a register.
.subckt modes_clkload CK VDDP VSS
XCBN ckb CK VSS  VSS  sg13_lv_nmos w=0.45u l=0.13u m=15
XCBP ckb CK VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u m=15
XS2N VSS CK VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u m=15
CCKB ckb VSS 64f
.ends modes_clkload

* LE pins of fifteen latches
.subckt modes_leload LE VDDP VSS
XLEN leb LE VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u m=15
XLEP leb LE VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u m=15
XI2N VSS LE VSS  VSS  sg13_lv_nmos w=1.50u l=0.13u m=15
XK2P VDDP LE VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u m=15
CLEB leb VSS 20f  $ leb gates and drains of fifteen latches
.ends modes_leload

* WREN pins of fifteen write drivers
.subckt modes_wrenload WREN VDDP VSS
XWP VDDP WREN VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u m=30
XWN VSS  WREN VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u m=30
.ends modes_wrenload

* Reset gates on CLAMP
.subckt modes_clampload CLAMP VSS
XR VSS CLAMP VSS VSS sg13_lv_nmos w=0.15u l=0.13u m=30
.ends modes_clampload

* Precharge gates of fifteen columns
.subckt modes_pcbload PCB VDDP
XPC VDDP PCB VDDP VDDP sg13_lv_pmos w=0.50u l=0.13u m=15
.ends modes_pcbload

* Header gates
.subckt modes_sleepload SLEEP_T SLEEP_M VDD
XMT VDD SLEEP_T VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMM VDD SLEEP_M VDD VDD sg13_lv_pmos w=40u l=0.13u ng=20
CWSM SLEEP_M VDD 20f
.ends modes_sleepload

* Supplies
* VDDP is a source at the header's drop, so the header is only a gate load here.
VVDD  vdd  0 {vdd}
VVDDP vddp 0 {vdd-0.05}
VVSS  vss  0 0
VPIN  vpin 0 {vdd}

* Pin sources
* CLK rises at 50 + 100k ns, and every pin but PD changes at the CLK fall before its cycle:
*   k       CE WE  A   D  PD                                READY
*   0, 1     1  1  5   0  falls at 20 ns                     0, writes refused (DR-8)
*                  6   1
*   2        1  1  3   1                                     1, first edge after the wake
*   3        1  0  3      read 1
*   4        1  0  0      read 0
*   5        1  1 12   1  Q and LE must stay low (DR-2)
*   6        0  0  9   0  idle, Q must stay low (DR-2)
*   7        1  1 15   1  rises 1 ns before the CLK rise    1, the write must land (case 1)
*   8, 9     1  1 10   1  falls at 820 ns                    0, writes refused
*                  7   0
*   10       1  0 15      rises 0.3 ns before the CLK rise  1, Q valid at the CLK fall (case 2)
*   11, 12   1  1  2   1  falls at 1120 ns                   0, writes refused
*                 13   0
*   13       1  1  0   1  rises 5 ns after the CLK rise     1, the write must land (DR-6)
*   14, 15   1  1 11   0  falls at 1420 ns                   0, writes refused
*                  8   1
*   16       1  0  0      read 1, the DR-6 write
* Every write aims at a cell that holds the complement of D, so a write that lands shows.
VCLK clk_s 0 pulse(0 {vdd} 49.5n 1n 1n 49n 100n)
VPD pd_s 0 pwl(0 {vdd} 19.5n {vdd} 20.5n 0 748.5n 0 749.5n {vdd} 819.5n {vdd} 820.5n 0
+ 1049.2n 0 1050.2n {vdd} 1119.5n {vdd} 1120.5n 0 1354.5n 0 1355.5n {vdd} 1419.5n {vdd} 1420.5n 0)
VCE ce_s 0 pwl(0n {vdd} 599.5n {vdd} 600.5n 0 699.5n 0 700.5n {vdd})
VWE we_s 0 pwl(0n {vdd} 299.5n {vdd} 300.5n 0 499.5n 0 500.5n {vdd} 599.5n {vdd} 600.5n 0
+ 699.5n 0 700.5n {vdd} 999.5n {vdd} 1000.5n 0 1099.5n 0 1100.5n {vdd} 1599.5n {vdd} 1600.5n 0)
VA0 a0_s 0 pwl(0n {vdd} 99.5n {vdd} 100.5n 0 199.5n 0 200.5n {vdd} 399.5n {vdd} 400.5n 0
+ 599.5n 0 600.5n {vdd} 799.5n {vdd} 800.5n 0 899.5n 0 900.5n {vdd} 1099.5n {vdd} 1100.5n 0
+ 1199.5n 0 1200.5n {vdd} 1299.5n {vdd} 1300.5n 0 1399.5n 0 1400.5n {vdd} 1499.5n {vdd} 1500.5n 0)
VA1 a1_s 0 pwl(0n 0 99.5n 0 100.5n {vdd} 399.5n {vdd} 400.5n 0 699.5n 0 700.5n {vdd}
+ 1199.5n {vdd} 1200.5n 0 1399.5n 0 1400.5n {vdd} 1499.5n {vdd} 1500.5n 0)
VA2 a2_s 0 pwl(0n {vdd} 199.5n {vdd} 200.5n 0 499.5n 0 500.5n {vdd} 599.5n {vdd} 600.5n 0
+ 699.5n 0 700.5n {vdd} 799.5n {vdd} 800.5n 0 899.5n 0 900.5n {vdd} 1099.5n {vdd} 1100.5n 0
+ 1199.5n 0 1200.5n {vdd} 1299.5n {vdd} 1300.5n 0)
VA3 a3_s 0 pwl(0n 0 499.5n 0 500.5n {vdd} 899.5n {vdd} 900.5n 0 999.5n 0 1000.5n {vdd}
+ 1099.5n {vdd} 1100.5n 0 1199.5n 0 1200.5n {vdd} 1299.5n {vdd} 1300.5n 0 1399.5n 0 1400.5n {vdd}
+ 1599.5n {vdd} 1600.5n 0)
VD d_s 0 pwl(0n 0 99.5n 0 100.5n {vdd} 299.5n {vdd} 300.5n 0 399.5n 0 400.5n {vdd} 599.5n {vdd}
+ 600.5n 0 699.5n 0 700.5n {vdd} 899.5n {vdd} 900.5n 0 1099.5n 0 1100.5n {vdd} 1199.5n {vdd}
+ 1200.5n 0 1299.5n 0 1300.5n {vdd} 1399.5n {vdd} 1400.5n 0 1499.5n 0 1500.5n {vdd} 1599.5n {vdd}
+ 1600.5n 0)

* Pin drivers and wires
XPCK clk_s clk vpin vss ankerbit_pin
XPPD pd_s  pd  vpin vss ankerbit_pin
XPCE ce_s  ce  vpin vss ankerbit_pin
XPWE we_s  we  vpin vss ankerbit_pin
XPA0 a0_s  a0  vpin vss ankerbit_pin
XPA1 a1_s  a1  vpin vss ankerbit_pin
XPA2 a2_s  a2  vpin vss ankerbit_pin
XPA3 a3_s  a3  vpin vss ankerbit_pin
XPD  d_s   d   vpin vss ankerbit_pin
CWCLK clk vss 4f
CWPD  pd  vss 4f
CWCE  ce  vss 2f
CWWE  we  vss 2f
CWA0  a0  vss 2f
CWA1  a1  vss 2f
CWA2  a2  vss 2f
CWA3  a3  vss 2f
CWD   d   vss 2f

* Sequencer, other QC inputs at 0
XSEQ clk pd qc 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pclk sleep_t sleep_m clamp ready
+ q q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss ankerbit_seq
XSLP sleep_t sleep_m vdd modes_sleepload
* CLAMP wire, ~100 um
XCLL clamp vss modes_clampload
CWCLAMP clamp vss 20f
CQ q vss 5f
CREADY ready vss 5f

* Input registers
XRCE ce pclk ceq clamp vddp vss ankerbit_dff
XRWE we pclk weq clamp vddp vss ankerbit_dff
XRA0 a0 pclk aq0 clamp vddp vss ankerbit_dff wck=0.90u wsn=1.20u
XRA1 a1 pclk aq1 clamp vddp vss ankerbit_dff wck=0.90u wsn=1.20u
XRA2 a2 pclk aq2 clamp vddp vss ankerbit_dff wck=0.90u wsn=1.20u
XRA3 a3 pclk aq3 clamp vddp vss ankerbit_dff wck=0.90u wsn=1.20u
XRD  d  pclk dq clamp vddp vss ankerbit_dff
XCKL pclk vddp vss modes_clkload
CWPCLK pclk vss 22f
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

* Control and enable wires
XCTL pclk ceq weq pcb rden wren lat_en vddp vss ankerbit_ctrl
CWRDEN rden vss 9f
CWWREN wren vss 9f
XWNL wren vddp vss modes_wrenload
CWWREND wren vss 12f

* Column, write driver, latch
XCOL rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wbl wblb rbl pcb so vdd vddp vss ankerbit_column
XWD dq wren wbl wblb vddp vss ankerbit_wdrv
XPCL pcb vddp modes_pcbload
CWPCB pcb vss 14f
XLA so lat_en qc clamp vddp vss ankerbit_latch
XLEL lat_en vddp vss modes_leload
CWLE lat_en vss 14f
CWQC qc vss 10f

* Row loads
XLD0 wwl0 rwl0 vdd vddp vss modes_rowload
XLD1 wwl1 rwl1 vdd vddp vss modes_rowload
XLD2 wwl2 rwl2 vdd vddp vss modes_rowload
XLD3 wwl3 rwl3 vdd vddp vss modes_rowload
XLD4 wwl4 rwl4 vdd vddp vss modes_rowload
XLD5 wwl5 rwl5 vdd vddp vss modes_rowload
XLD6 wwl6 rwl6 vdd vddp vss modes_rowload
XLD7 wwl7 rwl7 vdd vddp vss modes_rowload
XLD8 wwl8 rwl8 vdd vddp vss modes_rowload
XLD9 wwl9 rwl9 vdd vddp vss modes_rowload
XLD10 wwl10 rwl10 vdd vddp vss modes_rowload
XLD11 wwl11 rwl11 vdd vddp vss modes_rowload
XLD12 wwl12 rwl12 vdd vddp vss modes_rowload
XLD13 wwl13 rwl13 vdd vddp vss modes_rowload
XLD14 wwl14 rwl14 vdd vddp vss modes_rowload
XLD15 wwl15 rwl15 vdd vddp vss modes_rowload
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

* Set supplies and pins at t = 0
.ic v(vdd)={vdd} v(vddp)={vdd-0.05} v(vpin)={vdd} v(clk)=0 v(pd)={vdd} v(ce)={vdd} v(we)={vdd}
.ic v(a0)={vdd} v(a1)=0 v(a2)={vdd} v(a3)=0 v(d)=0

* Start the sequencer powered down
.ic v(sleep_t)={vdd} v(xseq.asleep_n)=0 v(sleep_m)={vdd} v(clamp)={vdd} v(ready)=0 v(pclk)=0 v(q)=0

* Load the cells, row r holding r mod 2 and rows 3 and 15 holding 0
.ic v(xcol.q0)=0 v(xcol.qb0)={vdd} v(xcol.q1)={vdd} v(xcol.qb1)=0 v(xcol.q2)=0 v(xcol.qb2)={vdd} v(xcol.q3)=0 v(xcol.qb3)={vdd}
.ic v(xcol.q4)=0 v(xcol.qb4)={vdd} v(xcol.q5)={vdd} v(xcol.qb5)=0 v(xcol.q6)=0 v(xcol.qb6)={vdd} v(xcol.q7)={vdd} v(xcol.qb7)=0
.ic v(xcol.q8)=0 v(xcol.qb8)={vdd} v(xcol.q9)={vdd} v(xcol.qb9)=0 v(xcol.q10)=0 v(xcol.qb10)={vdd} v(xcol.q11)={vdd} v(xcol.qb11)=0
.ic v(xcol.q12)=0 v(xcol.qb12)={vdd} v(xcol.q13)={vdd} v(xcol.qb13)=0 v(xcol.q14)=0 v(xcol.qb14)={vdd} v(xcol.q15)=0 v(xcol.qb15)={vdd}

* Set the periphery as CLAMP holds it
* The masters already hold the first inputs.
.ic v(xrce.m)=0 v(xrce.mb)={vdd-0.05} v(xrce.s)={vdd-0.05} v(xrce.sb)=0 v(ceq)=0
.ic v(xrwe.m)=0 v(xrwe.mb)={vdd-0.05} v(xrwe.s)={vdd-0.05} v(xrwe.sb)=0 v(weq)=0
.ic v(xra0.m)=0 v(xra0.mb)={vdd-0.05} v(xra0.s)={vdd-0.05} v(xra0.sb)=0 v(aq0)=0
.ic v(xra1.m)={vdd-0.05} v(xra1.mb)=0 v(xra1.s)={vdd-0.05} v(xra1.sb)=0 v(aq1)=0
.ic v(xra2.m)=0 v(xra2.mb)={vdd-0.05} v(xra2.s)={vdd-0.05} v(xra2.sb)=0 v(aq2)=0
.ic v(xra3.m)={vdd-0.05} v(xra3.mb)=0 v(xra3.s)={vdd-0.05} v(xra3.sb)=0 v(aq3)=0
.ic v(xrd.m)={vdd-0.05} v(xrd.mb)=0 v(xrd.s)={vdd-0.05} v(xrd.sb)=0 v(dq)=0
.ic v(xwl0.rwlb)={vdd-0.05} v(xwl0.wwlb)={vdd-0.05} v(xwl1.rwlb)={vdd-0.05} v(xwl1.wwlb)={vdd-0.05} v(xwl2.rwlb)={vdd-0.05} v(xwl2.wwlb)={vdd-0.05} v(xwl3.rwlb)={vdd-0.05} v(xwl3.wwlb)={vdd-0.05}
.ic v(xwl4.rwlb)={vdd-0.05} v(xwl4.wwlb)={vdd-0.05} v(xwl5.rwlb)={vdd-0.05} v(xwl5.wwlb)={vdd-0.05} v(xwl6.rwlb)={vdd-0.05} v(xwl6.wwlb)={vdd-0.05} v(xwl7.rwlb)={vdd-0.05} v(xwl7.wwlb)={vdd-0.05}
.ic v(xwl8.rwlb)={vdd-0.05} v(xwl8.wwlb)={vdd-0.05} v(xwl9.rwlb)={vdd-0.05} v(xwl9.wwlb)={vdd-0.05} v(xwl10.rwlb)={vdd-0.05} v(xwl10.wwlb)={vdd-0.05} v(xwl11.rwlb)={vdd-0.05} v(xwl11.wwlb)={vdd-0.05}
.ic v(xwl12.rwlb)={vdd-0.05} v(xwl12.wwlb)={vdd-0.05} v(xwl13.rwlb)={vdd-0.05} v(xwl13.wwlb)={vdd-0.05} v(xwl14.rwlb)={vdd-0.05} v(xwl14.wwlb)={vdd-0.05} v(xwl15.rwlb)={vdd-0.05} v(xwl15.wwlb)={vdd-0.05}
.ic v(xla.x)=0 v(xla.y)={vdd-0.05} v(qc)=0

* Options
* Use gear, since trap rang at the registers' inner clock after a CLK fall and stopped at
* sf_cold (design notes: modes bench under trap). KLU was no faster here.
.option method=gear cshunt=1e-16
.control
save vdd vddp clk pd ready clamp pclk sleep_t sleep_m q lat_en rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6
+ rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8
+ wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 xcol.q0 xcol.q1 xcol.q2 xcol.q3 xcol.q4 xcol.q5 xcol.q6
+ xcol.q7 xcol.q8 xcol.q9 xcol.q10 xcol.q11 xcol.q12 xcol.q13 xcol.q14 xcol.q15 xcol.qb0 xcol.qb1
+ xcol.qb2 xcol.qb3 xcol.qb4 xcol.qb5 xcol.qb6 xcol.qb7 xcol.qb8 xcol.qb9 xcol.qb10 xcol.qb11
+ xcol.qb12 xcol.qb13 xcol.qb14 xcol.qb15
tran 0.1n 1750n 0 1n uic
set wr_singlescale
set wr_vecnames
wrdata modes.txt v(vdd) v(vddp) v(clk) v(pd) v(ready) v(clamp) v(pclk) v(sleep_t) v(sleep_m) v(q)
+ v(lat_en) v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl9) v(rwl10)
+ v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)
+ v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7) v(wwl8) v(wwl9) v(wwl10)
+ v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15)
+ v(xcol.q0) v(xcol.q1) v(xcol.q2) v(xcol.q3) v(xcol.q4) v(xcol.q5) v(xcol.q6) v(xcol.q7)
+ v(xcol.q8) v(xcol.q9) v(xcol.q10) v(xcol.q11) v(xcol.q12) v(xcol.q13) v(xcol.q14) v(xcol.q15)
+ v(xcol.qb0) v(xcol.qb1) v(xcol.qb2) v(xcol.qb3) v(xcol.qb4) v(xcol.qb5) v(xcol.qb6) v(xcol.qb7)
+ v(xcol.qb8) v(xcol.qb9) v(xcol.qb10) v(xcol.qb11) v(xcol.qb12) v(xcol.qb13) v(xcol.qb14) v(xcol.qb15)
rusage time
.endc
.end
