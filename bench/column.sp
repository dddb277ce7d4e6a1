ankerbit column bench: one column with its periphery slice, worst-leakage read-1 and read-0
* The column (16 cells, precharge, sense) with the schematic periphery of one bit: input
* registers (CE, WE, A3..A0, D), decoder, 16 wordline drivers each loaded by 15 more cells,
* control, write driver, output latch and the always-on isolation AND.
* Supplies: cells and AND on VDD = {vdd}; periphery on VDDP = {vdd} - 50 mV (header drop, DR-11).
* Clock 10 MHz, high phase = access: rising edges at 50 + 100k ns, falling (sensing) edges at
* 100 + 100k ns. Inputs change only at the falling edge (DR-4).
* Sequence (cycle k, 36 cycles):
*   k = 0       idle (CE = 0)
*   k = 1..15   write rows 0..14 with D = 0 (QB = 1: fifteen leaking rows)
*   k = 16      write row 15 with D = 1
*   k = 17      read row 15: read-1 under worst leakage; D pin toggles (DR-5)
*   k = 18..32  write rows 0..14 with D = 1
*   k = 33      write row 15 with D = 0
*   k = 34      read row 15: read-0; D pin toggles
*   k = 35      idle
* Every cell starts holding the complement of its first write, so every write flips a cell.
* The output latch starts at QC = 0, so the read-1 must move Q up and the read-0 down.
* Figures come from bench/column_post.py, which reads col_tran.txt.
.include $ROOT/spice/ankerbit_column.spice
.include $ROOT/spice/ankerbit_dff.spice
.include $ROOT/spice/ankerbit_decoder.spice
.include $ROOT/spice/ankerbit_wldrv.spice
.include $ROOT/spice/ankerbit_ctrl.spice
.include $ROOT/spice/ankerbit_wdrv.spice
.include $ROOT/spice/ankerbit_latch.spice

* fifteen more cells on one row's wordlines: the load of the other fifteen columns.
* Their bitlines sit at VDDP (precharged, write drivers idle high); their data alternate.
.subckt column_bench_rowload WWL RWL VDD VDDP VSS
XL0 WWL RWL VDDP VDDP VDDP q0 qb0 VDD VSS ankerbit_bitcell
XL1 WWL RWL VDDP VDDP VDDP q1 qb1 VDD VSS ankerbit_bitcell
XL2 WWL RWL VDDP VDDP VDDP q2 qb2 VDD VSS ankerbit_bitcell
XL3 WWL RWL VDDP VDDP VDDP q3 qb3 VDD VSS ankerbit_bitcell
XL4 WWL RWL VDDP VDDP VDDP q4 qb4 VDD VSS ankerbit_bitcell
XL5 WWL RWL VDDP VDDP VDDP q5 qb5 VDD VSS ankerbit_bitcell
XL6 WWL RWL VDDP VDDP VDDP q6 qb6 VDD VSS ankerbit_bitcell
XL7 WWL RWL VDDP VDDP VDDP q7 qb7 VDD VSS ankerbit_bitcell
XL8 WWL RWL VDDP VDDP VDDP q8 qb8 VDD VSS ankerbit_bitcell
XL9 WWL RWL VDDP VDDP VDDP q9 qb9 VDD VSS ankerbit_bitcell
XL10 WWL RWL VDDP VDDP VDDP q10 qb10 VDD VSS ankerbit_bitcell
XL11 WWL RWL VDDP VDDP VDDP q11 qb11 VDD VSS ankerbit_bitcell
XL12 WWL RWL VDDP VDDP VDDP q12 qb12 VDD VSS ankerbit_bitcell
XL13 WWL RWL VDDP VDDP VDDP q13 qb13 VDD VSS ankerbit_bitcell
XL14 WWL RWL VDDP VDDP VDDP q14 qb14 VDD VSS ankerbit_bitcell
.ic v(q0)={vdd*0} v(qb0)={vdd*1} v(q1)={vdd*1} v(qb1)={vdd*0} v(q2)={vdd*0} v(qb2)={vdd*1} v(q3)={vdd*1} v(qb3)={vdd*0} v(q4)={vdd*0} v(qb4)={vdd*1} v(q5)={vdd*1} v(qb5)={vdd*0} v(q6)={vdd*0} v(qb6)={vdd*1} v(q7)={vdd*1} v(qb7)={vdd*0} v(q8)={vdd*0} v(qb8)={vdd*1} v(q9)={vdd*1} v(qb9)={vdd*0} v(q10)={vdd*0} v(qb10)={vdd*1} v(q11)={vdd*1} v(qb11)={vdd*0} v(q12)={vdd*0} v(qb12)={vdd*1} v(q13)={vdd*1} v(qb13)={vdd*0} v(q14)={vdd*0} v(qb14)={vdd*1}
.ends column_bench_rowload

VVDD  vdd  0 {vdd}
VVDDP vddp 0 {vdd-0.05}
VVSS  vss  0 0
VCLK clk0 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
VCLKSTOP clk clk0 pulse(0 {-vdd} 3650n 0.2n 0.2n 49.8n 100n)  $ stops the clock after the last cycle
VCE ce 0 pwl(0n 0 100n 0 100.5n {vdd} 3500n {vdd} 3500.5n 0)
VWE we 0 pwl(0n 0 100n 0 100.5n {vdd} 1700n {vdd} 1700.5n 0 1800n 0 1800.5n {vdd} 3400n {vdd}
+ 3400.5n 0)
VA0 a0 0 pwl(0n 0 200n 0 200.5n {vdd} 300n {vdd} 300.5n 0 400n 0 400.5n {vdd} 500n {vdd} 500.5n 0
+ 600n 0 600.5n {vdd} 700n {vdd} 700.5n 0 800n 0 800.5n {vdd} 900n {vdd} 900.5n 0 1000n 0 1000.5n
+ {vdd} 1100n {vdd} 1100.5n 0 1200n 0 1200.5n {vdd} 1300n {vdd} 1300.5n 0 1400n 0 1400.5n {vdd} 1500n
+ {vdd} 1500.5n 0 1600n 0 1600.5n {vdd} 1800n {vdd} 1800.5n 0 1900n 0 1900.5n {vdd} 2000n {vdd}
+ 2000.5n 0 2100n 0 2100.5n {vdd} 2200n {vdd} 2200.5n 0 2300n 0 2300.5n {vdd} 2400n {vdd} 2400.5n 0
+ 2500n 0 2500.5n {vdd} 2600n {vdd} 2600.5n 0 2700n 0 2700.5n {vdd} 2800n {vdd} 2800.5n 0 2900n 0
+ 2900.5n {vdd} 3000n {vdd} 3000.5n 0 3100n 0 3100.5n {vdd} 3200n {vdd} 3200.5n 0 3300n 0 3300.5n
+ {vdd})
VA1 a1 0 pwl(0n 0 300n 0 300.5n {vdd} 500n {vdd} 500.5n 0 700n 0 700.5n {vdd} 900n {vdd} 900.5n 0
+ 1100n 0 1100.5n {vdd} 1300n {vdd} 1300.5n 0 1500n 0 1500.5n {vdd} 1800n {vdd} 1800.5n 0 2000n 0
+ 2000.5n {vdd} 2200n {vdd} 2200.5n 0 2400n 0 2400.5n {vdd} 2600n {vdd} 2600.5n 0 2800n 0 2800.5n
+ {vdd} 3000n {vdd} 3000.5n 0 3200n 0 3200.5n {vdd})
VA2 a2 0 pwl(0n 0 500n 0 500.5n {vdd} 900n {vdd} 900.5n 0 1300n 0 1300.5n {vdd} 1800n {vdd} 1800.5n
+ 0 2200n 0 2200.5n {vdd} 2600n {vdd} 2600.5n 0 3000n 0 3000.5n {vdd})
VA3 a3 0 pwl(0n 0 900n 0 900.5n {vdd} 1800n {vdd} 1800.5n 0 2600n 0 2600.5n {vdd})
VD d 0 pwl(0n 0 1600n 0 1600.5n {vdd} 1700n {vdd} 1700.5n 0 1800n 0 1800.5n {vdd} 3300n {vdd}
+ 3300.5n 0 3400n 0 3400.5n {vdd})

* periphery clock: the sequencer's PCLK = CLK & EN gate (kit and2_1 on VDD), EN = 1
XPCLK pclk clk vdd vdd vss sg13g2_and2_1
* input registers
XRCE ce pclk ceq clamp vddp vss ankerbit_dff
XRWE we pclk weq clamp vddp vss ankerbit_dff
XRA0 a0 pclk aq0 clamp vddp vss ankerbit_dff
XRA1 a1 pclk aq1 clamp vddp vss ankerbit_dff
XRA2 a2 pclk aq2 clamp vddp vss ankerbit_dff
XRA3 a3 pclk aq3 clamp vddp vss ankerbit_dff
XRD  d  pclk dq clamp vddp vss ankerbit_dff
XDEC aq3 aq2 aq1 aq0 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 vddp vss ankerbit_decoder
XWL0 selb0 rden wren clamp rwl0 wwl0 vddp vss ankerbit_wldrv
XWL1 selb1 rden wren clamp rwl1 wwl1 vddp vss ankerbit_wldrv
XWL2 selb2 rden wren clamp rwl2 wwl2 vddp vss ankerbit_wldrv
XWL3 selb3 rden wren clamp rwl3 wwl3 vddp vss ankerbit_wldrv
XWL4 selb4 rden wren clamp rwl4 wwl4 vddp vss ankerbit_wldrv
XWL5 selb5 rden wren clamp rwl5 wwl5 vddp vss ankerbit_wldrv
XWL6 selb6 rden wren clamp rwl6 wwl6 vddp vss ankerbit_wldrv
XWL7 selb7 rden wren clamp rwl7 wwl7 vddp vss ankerbit_wldrv
XWL8 selb8 rden wren clamp rwl8 wwl8 vddp vss ankerbit_wldrv
XWL9 selb9 rden wren clamp rwl9 wwl9 vddp vss ankerbit_wldrv
XWL10 selb10 rden wren clamp rwl10 wwl10 vddp vss ankerbit_wldrv
XWL11 selb11 rden wren clamp rwl11 wwl11 vddp vss ankerbit_wldrv
XWL12 selb12 rden wren clamp rwl12 wwl12 vddp vss ankerbit_wldrv
XWL13 selb13 rden wren clamp rwl13 wwl13 vddp vss ankerbit_wldrv
XWL14 selb14 rden wren clamp rwl14 wwl14 vddp vss ankerbit_wldrv
XWL15 selb15 rden wren clamp rwl15 wwl15 vddp vss ankerbit_wldrv
VCLAMP clamp 0 0
XCTL pclk ceq weq pcb rden wren lat_en vddp vss ankerbit_ctrl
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
XWD dq wren wbl wblb vddp vss ankerbit_wdrv
* bitline wire loads, schematic only, until the extracted column stands in: 16 cells of about
* 2.2 um pitch, ~35 um of metal at ~0.15 fF/um
CWRBL  rbl  vss 5f
CWWBL  wbl  vss 5f
CWWBLB wblb vss 5f
XLA so lat_en qc clamp vddp vss ankerbit_latch
* isolation AND of the sequencer (kit and2_1 on VDD), READY = 1
XISO q qc vdd vdd vss sg13g2_and2_1
CQ q vss 5f  $ output pin load

* trip of this very sense inverter (Vin = Vout), measured in the same run and sample: after
* the last cycle the clock stops (a second pulse source cancels it from 3650 ns), a switch
* closes (3560 ns) and VTS ramps RBL from 0 to VDD over 500 ns and back over 500 ns. The
* post script averages the SO = RBL crossings of the two ramps, so the inverter's lag,
* which raises one and lowers the other, cancels to first order. CE = 0: no wordline rises.
VTS ts 0 pwl(0 0 3600n 0 4100n {vdd} 4600n 0)
VTC tc 0 pwl(0 0 3560n 0 3561n 1)
STRIP ts rbl tc 0 swtrip
.model swtrip sw vt=0.5 vh=0.1 ron=1 roff=1e13

* column cells: every cell holds the complement of its first write
.ic v(xcol.q0)={vdd*1} v(xcol.qb0)=0 v(xcol.q1)={vdd*1} v(xcol.qb1)=0 v(xcol.q2)={vdd*1} v(xcol.qb2)=0 v(xcol.q3)={vdd*1} v(xcol.qb3)=0 v(xcol.q4)={vdd*1} v(xcol.qb4)=0 v(xcol.q5)={vdd*1} v(xcol.qb5)=0 v(xcol.q6)={vdd*1} v(xcol.qb6)=0 v(xcol.q7)={vdd*1} v(xcol.qb7)=0 v(xcol.q8)={vdd*1} v(xcol.qb8)=0 v(xcol.q9)={vdd*1} v(xcol.qb9)=0 v(xcol.q10)={vdd*1} v(xcol.qb10)=0 v(xcol.q11)={vdd*1} v(xcol.qb11)=0 v(xcol.q12)={vdd*1} v(xcol.qb12)=0 v(xcol.q13)={vdd*1} v(xcol.qb13)=0 v(xcol.q14)={vdd*1} v(xcol.qb14)=0
.ic v(xcol.q15)=0 v(xcol.qb15)={vdd} v(qc)=0
* output latch holding QC = 0: its loop nodes X = 0, Y = 1 (uic sets nodes, not states)
.ic v(xla.x)=0 v(xla.y)={vdd-0.05}

* initial state by .ic with uic: the operating point of 2,900 devices costs a minute and the
* storage nodes are set anyway; the other nodes settle in the idle first 50 ns
* cshunt: 0.1 fF from every node to ground; without it 6 of 20 mismatch samples stopped on
* 'timestep too small' at a clock or address node (design notes: convergence)
.option method=gear cshunt=1e-16
.control
tran 1n 4600n 0 5n uic
set wr_singlescale
set wr_vecnames
wrdata col_tran.txt v(clk) v(vdd) v(vddp) v(q) v(qc) v(so) v(rbl) v(lat_en) v(rden) v(wren) v(pcb) v(rwl15) v(wwl15) v(xcol.q0) v(xcol.q1) v(xcol.q2) v(xcol.q3) v(xcol.q4) v(xcol.q5) v(xcol.q6) v(xcol.q7) v(xcol.q8) v(xcol.q9) v(xcol.q10) v(xcol.q11) v(xcol.q12) v(xcol.q13) v(xcol.q14) v(xcol.q15)
rusage time
.endc
.end
