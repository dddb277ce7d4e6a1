ankerbit column bench: one column with its periphery slice, loaded as in the macro; writes, worst-leakage read-1, read-0, trips
* The column (16 cells, precharge, sense) with the schematic periphery of one bit: input
* registers (CE, WE, A3..A0, D), decoder, 16 wordline drivers, control, write driver, output
* latch and the always-on isolation AND; each wordline carries the load of fifteen more cells.
* Supplies: cells and AND on VDD = {vdd}; periphery on VDDP = {vdd} - 50 mV (header drop, DR-11).
* Pins (R2): every input pin, CLK included, is driven by the kit's buf_1 (bench/pins.sp) on its
* own always-on supply VPIN = {vdd}, fed by an ideal PWL with 1 ns edges (0-100 %) centred on
* the nominal edge time. Clock 10 MHz, high phase = access: the CLK pin rises at 50 + 100k ns and
* falls (sensing edge) at 100 + 100k ns; inputs change only at CLK fall (DR-4). The post script
* takes every edge time from the CLK pin itself, after the buffer.
* Sequence (cycle k), R3, R12 and the architecture's worst-leakage pattern:
*   k = 0, 1    write row 14 with D = 0 and row 15 with D = 1: with rows 0..13 preset to 0,
*               rows 0..14 hold 0 (QB = 1) and row 15 holds 1
*   k = 2       read row 15: read-1 under worst leakage; the D pin toggles (DR-5)
*   k = 3       write row 15 with D = 0
*   k = 4..18   write row r = k - 4 (0..14) with D = 1 for even r and 0 for odd r: every write's
*               data differs from what the row addressed before it holds, and the address
*               makes its all-bit changes 15 to 0 (k = 4) and 7 to 8 (k = 12)
*   k = 19      read row 15: read-0 (rows 0, 2, .., 14 hold 1, rows 1, 3, .., 13 hold 0)
*   k = 20      read row 15 with the clock held high (LE and RWL stay up): trip ramps, below
* The cells start (.ic) with rows 0..13 at 0 (the read-1 pattern is preset rather than written
* fourteen times over: run time), row 14 at 1 and row 15 at 0. The writes of 0 into the odd
* rows leave their cell as it was; every other write flips its cell.
* After each write the post script checks Q and QB of all sixteen cells once WWL has fallen,
* before the next CLK rise, against the expected array (R3), and in every cycle it counts any
* wordline of a row other than the addressed one that rises above 10 % of VDDP (R12).
* The periphery starts from .ic in the state of its first cycle's inputs, so no idle cycle is
* spent settling it.
* The output latch starts at QC = 0, so the read-1 must move Q up and the read-0 down.
* Loads (R1, R13, R14): each block carries the next stage that it drives in the macro, and each
* long net its estimated wire (metal at 0.2 fF/um, cell pitch about 2.2 um along the column and
* 3.6 um along the row, where no extraction gives it). The loads of the fifteen other columns
* (cells on each wordline, register clock pins, precharge gates, latch enables, write driver
* enables) are the kit's own devices with a multiplier m, in the state those columns hold, in
* the load subcircuits below. The fifteen copies of a load share one mismatch draw.
* Figures come from bench/column_post.py, which reads col_tran.txt.
.include $ROOT/spice/ankerbit_column.spice
.include $ROOT/spice/ankerbit_dff.spice
.include $ROOT/spice/ankerbit_decoder.spice
.include $ROOT/spice/ankerbit_wldrv.spice
.include $ROOT/spice/ankerbit_ctrl.spice
.include $ROOT/spice/ankerbit_wdrv.spice
.include $ROOT/spice/ankerbit_latch.spice
.include $ROOT/bench/pins.sp

* fifteen more cells on one row's wordlines, the other bits of the word, holding 0 (QB = 1) as
* in the worst-leakage word: RA's source sits on a conducting RD, and PG1 opens onto Q = 0 held
* by PD1. PG2 joins WBLB to QB = VDD, so it never conducts. Their bitlines are at VDDP
* (precharged, write drivers idle high).
* Wordline metal of fifteen drawn cells, from the bitcell's Magic extraction in signoff's run
* folder (netlists/ankerbit_bitcell.spice): WWL 0.659 fF a cell to the cell's other nets,
* RWL 0.522 fF, and 0.632 fF between the two lines.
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

* CK pins of fifteen registers holding D = 0 (ankerbit_dff): the first local clock inverter,
* the second one behind it, every clock device gated by ckb and ckd, and the slave's device on
* CK. With D = 0 every channel of those clock devices ends on a node at VDDP (m, s and their
* stack nodes), so they sit between VDDP and their gate.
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

* LE pins of n output latches (ankerbit_latch) reading one SO level: the local enable inverter
* and the four clock devices of the input stage and keeper. Their channels end on X and its
* stack nodes, which sit at XL (VDDP for SO = 0, VSS for SO = 1).
.subckt column_bench_leload LE XL VDDP VSS n=1
XLEN leb LE  VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u m={n}
XLEP leb LE  VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u m={n}
XI2N XL  LE  XL   VSS  sg13_lv_nmos w=1.50u l=0.13u m={n}
XK2P XL  LE  XL   VDDP sg13_lv_pmos w=0.15u l=0.13u m={n}
XI2P XL  leb XL   VDDP sg13_lv_pmos w=0.90u l=0.13u m={n}
XK2N XL  leb XL   VSS  sg13_lv_nmos w=0.15u l=0.13u m={n}
.ends column_bench_leload

* WREN pins of fifteen write drivers holding D = 0 (ankerbit_wdrv): the WBL side's NAND
* switches with WREN and drives its buffer's input stage; the WBLB side's NAND stays high.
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

VVDD  vdd  0 {vdd}
VVDDP vddp 0 {vdd-0.05}
VVSS  vss  0 0
VPIN  vpin 0 {vdd}
VCLAMP clamp 0 0  $ the registers' and latches' reset (R8) stays low: no power-down here

* ---- pin drivers (R2) ----
* CLK: 1 ns edges centred on 50 + 100k (rise) and 100 + 100k ns (fall); from 2099.5 ns VCKH adds
* the complement of the pulse, so the clock stays high through the trip ramps of cycle 20
VCLK clk_s 0 pulse(0 {vdd} 49.5n 1n 1n 49n 100n)
VCKH clk_h clk_s pulse(0 {vdd} 2099.5n 1n 1n 49n 100n)
* CE, WE, A3..A0, D: 1 ns edges centred on the CLK fall before their cycle (100k ns)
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
* pin wires: CLK runs from its pad to the sequencer's PCLK gate, the others to their registers
CWCLK clk vss 4f  $ ~20 um
CWCE  ce  vss 2f  $ ~10 um
CWWE  we  vss 2f
CWA0  a0  vss 2f
CWA1  a1  vss 2f
CWA2  a2  vss 2f
CWA3  a3  vss 2f
CWD   d   vss 2f

* ---- periphery ----
* periphery clock: the sequencer's PCLK = CLK & EN gate (kit and2_1 on VDD), EN = 1
XPCLK pclk clk vdd vdd vss sg13g2_and2_1
* input registers of this slice
XRCE ce pclk ceq clamp vddp vss ankerbit_dff
XRWE we pclk weq clamp vddp vss ankerbit_dff
XRA0 a0 pclk aq0 clamp vddp vss ankerbit_dff wck=0.90u wsn=1.20u
XRA1 a1 pclk aq1 clamp vddp vss ankerbit_dff wck=0.90u wsn=1.20u
XRA2 a2 pclk aq2 clamp vddp vss ankerbit_dff wck=0.90u wsn=1.20u
XRA3 a3 pclk aq3 clamp vddp vss ankerbit_dff wck=0.90u wsn=1.20u
XRD  d  pclk dq clamp vddp vss ankerbit_dff
* R1: the CK pins of the fifteen other data registers on PCLK (22 in all, as in the macro)
XRDUM pclk vddp vss column_bench_ckload
* PCLK wire: along the 16 data registers under the columns (~58 um), past the six address and
* control registers beside the decoder (~30 um), and from the sequencer (~20 um): ~110 um
CWPCLK pclk vss 22f
* register outputs to the decoder and control: ~20 um each
CWAQ0 aq0 vss 4f
CWAQ1 aq1 vss 4f
CWAQ2 aq2 vss 4f
CWAQ3 aq3 vss 4f
CWCEQ ceq vss 2f
CWWEQ weq vss 2f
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
* SEL: decoder gate to its wordline driver, ~10 um each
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
* RDEN: along the sixteen wordline drivers (~35 um) from the control (~10 um): ~45 um
CWRDEN rden vss 9f
* WREN: the same run, and on along the sixteen write drivers under the columns (~58 um): ~105 um
CWWREN wren vss 21f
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
* wordline wires: the metal across the sixteen columns is in the extracted column and in the
* row loads' capacitors; what is left is the run from the driver to the array's edge, ~5 um,
* 1 fF a line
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
XWD dq wren wbl wblb vddp vss ankerbit_wdrv
* R14: the fifteen other write drivers on WREN
XWDDUM wren vddp vss column_bench_wrenload
* R1: the fifteen other precharge pmos (ankerbit_precharge) on PCB, their RBL precharged
XPREDUM vddp pcb vddp vddp sg13_lv_pmos w=0.50u l=0.13u m=15
* PCB wire: along the sixteen precharge devices (~58 um) from the control: ~70 um
CWPCB pcb vss 14f
XLA so lat_en qc clamp vddp vss ankerbit_latch
* R1: the fifteen other output latches on LE, eight reading SO = 0 and seven SO = 1
XLADUM0 lat_en vddp vddp vss column_bench_leload n=8
XLADUM1 lat_en vss  vddp vss column_bench_leload n=7
* LE wire: along the sixteen latches (~58 um) from the control: ~70 um
CWLE lat_en vss 14f
* QC wire to the sequencer's isolation AND, ~50 um
CWQC qc vss 10f
* isolation AND of the sequencer (kit and2_1 on VDD), READY = 1
XISO q qc vdd vdd vss sg13g2_and2_1
CQ q vss 5f  $ output pin load

* ---- trip of this very sense inverter and of the latch behind it (R4) ----
* In the last cycle (k = 20, a read of row 15) the clock stays high, so precharge stays off and
* LE stays high (the latch is transparent). A switch closes at 2075 ns and VTS ramps RBL from 0
* to VDD over 150 ns (2080-2230 ns) and back over 150 ns (to 2380 ns); the switch's 1 ohm
* swamps the read stack's few uA. On the same ramps the post script takes:
*   trip: the sense inverter's Vin = Vout (SO = RBL), the mean of the up- and down-ramp
*         crossings, so the inverter's lag, which raises one and lowers the other, cancels to
*         first order;
*   the latch's own input trip: its input stage's Vin = Vout (X = SO), as SO and as the RBL
*         level at which it happens, to set beside the sense trip.
VTS ts 0 pwl(0 0 2080n 0 2230n {vdd} 2380n 0)
VTC tc 0 pwl(0 0 2075n 0 2076n 1)
STRIP ts rbl tc 0 swtrip
.model swtrip sw vt=0.5 vh=0.1 ron=1 roff=1e13

* ---- initial state: .ic with uic ----
* column cells: rows 0..13 hold 0 (read-1 pattern), row 14 holds 1, row 15 holds 0
.ic v(xcol.q0)=0 v(xcol.qb0)={vdd} v(xcol.q1)=0 v(xcol.qb1)={vdd} v(xcol.q2)=0 v(xcol.qb2)={vdd} v(xcol.q3)=0 v(xcol.qb3)={vdd}
.ic v(xcol.q4)=0 v(xcol.qb4)={vdd} v(xcol.q5)=0 v(xcol.qb5)={vdd} v(xcol.q6)=0 v(xcol.qb6)={vdd} v(xcol.q7)=0 v(xcol.qb7)={vdd}
.ic v(xcol.q8)=0 v(xcol.qb8)={vdd} v(xcol.q9)=0 v(xcol.qb9)={vdd} v(xcol.q10)=0 v(xcol.qb10)={vdd} v(xcol.q11)=0 v(xcol.qb11)={vdd}
.ic v(xcol.q12)=0 v(xcol.qb12)={vdd} v(xcol.q13)=0 v(xcol.qb13)={vdd} v(xcol.q14)={vdd} v(xcol.qb14)=0 v(xcol.q15)=0 v(xcol.qb15)={vdd}
* registers: Q = 0, CK = 0 and the master already holding the first cycle's input D (write row
* 14, D = 0): m = NOT D, mb = D; slave s = 1, sb = 0. The wordline drivers' NAND outputs start
* high, so no wordline pulses while the periphery settles (architecture amendment: periphery
* state defined before the first PCLK edge).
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
* supplies at their values from t = 0: without it the first step kicks every wordline to
* 0.21-0.26 V through the devices' overlap capacitance
.ic v(vdd)={vdd} v(vddp)={vdd-0.05} v(vpin)={vdd}
* wordlines start low, as the drivers hold them
.ic v(rwl0)=0 v(wwl0)=0 v(rwl1)=0 v(wwl1)=0 v(rwl2)=0 v(wwl2)=0 v(rwl3)=0 v(wwl3)=0 v(rwl4)=0 v(wwl4)=0 v(rwl5)=0 v(wwl5)=0 v(rwl6)=0 v(wwl6)=0 v(rwl7)=0 v(wwl7)=0
.ic v(rwl8)=0 v(wwl8)=0 v(rwl9)=0 v(wwl9)=0 v(rwl10)=0 v(wwl10)=0 v(rwl11)=0 v(wwl11)=0 v(rwl12)=0 v(wwl12)=0 v(rwl13)=0 v(wwl13)=0 v(rwl14)=0 v(wwl14)=0 v(rwl15)=0 v(wwl15)=0
* output latches hold QC = 0: loop nodes X = 0, Y = 1 (uic sets nodes, not states)
.ic v(xla.x)=0 v(xla.y)={vdd-0.05} v(qc)=0

* cshunt: 0.1 fF from every node to ground; without it 6 of 20 mismatch samples of the first cut
* stopped on 'timestep too small' at a clock or address node (design notes: convergence)
* Time steps from measured failures (design notes: convergence at the pin ramps; column
* integration method): largest step 0.25 ns, print step 0.1 ns (it sizes the first step after
* each PWL corner). Larger steps stopped now and then on 'timestep too small' at a node of the
* CLK pin's buffer or of the kit and2 behind it (xpck.net1, xpck.ain, xpclk.net4, xpd.net1), most
* often in a write cycle 5.5-6 ns after the CLK rise (in the one waveform read, fast_hot sample 13,
* as WREN rises, with trap ringing on CLK and the clock gate's inner nodes after the edge): at
* 5 ns fs_hot and typ at 0.6 V; at
* 3 ns fast_hot sample 2 and slow_cold samples 3, 4, 5 and 9; at 1 ns the length sweep's 0.13 um
* run; at 0.5 ns fast_hot samples 4, 6 and 10 with gear and 10 of make mc's fast_hot samples 11-50
* with trap. At 0.25 ns those thirteen samples all ran through, with trap and with gear (scratch
* runs, design notes), at about 1.5 times the time of 0.5 ns; access moved by 0.34 ns or less.
* Integration: trap (gear gave the same figures at 0.25 ns within 0.07 ns). With this round's
* loads, 0.5 ns stopped fast_hot samples 8 and 9 with trap, and with gear it passed all of CI's
* runs but read the slow_cold access 1.07 ns late, so 0.25 ns stays.
* Truncation tolerance trtol=1 (default 7): at 0.25 ns and the default, CKd - PCLK at fast_hot
* read 2.75 ns with trap and 2.54 ns with gear against 2.43 ns at a 0.02 ns largest step with
* either; trtol=1 reads 2.48-2.50 ns and SEL within 0.03 ns, for about 1.5 times the time
* (design notes: column step error at fast_hot).
* Solver: KLU, which gave the same time points and figures as Sparse 1.3 in 2 % (typ) and 9 %
* (slow_cold) less time (design notes: column bench to the bench rules).
.option method=trap trtol=1 cshunt=1e-16 klu
.control
* save only what the post script reads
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
