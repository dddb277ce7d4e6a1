# ankerbit: design-review findings and the tests that show them handled

The plan's design review (DR-1 to DR-15, in the project's design review of the plan) found
these faults; the architecture carries each fix. This table names, for each, the test or run
in this project that shows it handled, or the part of the work that will bring it (listed in
signoff/pending until then). A test named here is run by `make check` (`signoff run`).

| DR | fault in short | test or run that shows it handled | state |
|---|---|---|---|
| DR-1 | read data inverted (polarity chain) | macro bench: phase 2 reads data-dependent words (0x0001, 0x8000, 0x1234 ^ r*0x0F1D) and compares every Q pin with the written word; phase 1 reads a checkerboard (0x5555 / 0xAAAA); figure macro.errors | in this issue |
| DR-2 | Q overwritten in write and idle cycles | LE = CKd & RD in spice/ankerbit_ctrl.spice; the modes bench (read 0s, then a write and an idle cycle, no Q pin crossing) is not built yet | modes bench pending |
| DR-3 | CLK-fall edges by matched delays | column bench: at every read, LE falls (50 %) before RDEN, LE is below 10 % before the read wordline leaves 90 %, PCB falls only after LE and RDEN; figure column.order_faults, held at 0 by the project row edge_order at every corner and in the mismatch samples of the column bench | in this issue |
| DR-4 | no input window | every bench (column, macro, pdcur) drives CE, WE, A, D only at CLK fall; the setup/hold sweep of ankerbit_dff and macro errors with inputs at CLK fall + 20 ns are not built yet | benches at CLK fall: in this issue; sweep pending |
| DR-5 | write bitlines swing during a read | spice/ankerbit_wdrv.spice holds WBL = WBLB = 1 while WREN = 0; the column bench toggles the D pin at both reads, so read1_margin_mv includes any coupling; the macro bench toggles all D pins during reads | in this issue |
| DR-6 | PD rising mid-write clamps WWL | asleep changes only while CLK = 0 and only once EN = 0 (rtl/ankerbit_seq.sv); the modes bench that raises PD 5 ns after CLK rise of a write is not built yet | modes bench pending |
| DR-7 | PD falling while CLK is high | asleep clears only while CLK = 0; the macro bench wakes with PD falling 1 ns after a CLK rise (phase 1) and 1 ns before one (phase 2, inside the synchroniser's window: READY came at 300 ns at fast_hot and 400 ns elsewhere, and both were handled); figures macro.wake_ns, macro.errors | in this issue; slow_cold and sf_cold macro runs stop on convergence (pending) |
| DR-8 | EN and READY from different edges | READY = EN from one flop at CLK fall, PCLK = CLK & EN (rtl/ankerbit_seq.sv); the modes bench that drives writes before READY is not built yet | modes bench pending |
| DR-9 | clock gate toggling in power-down | explicit dont_touch sg13g2_and2_1 gates and NORs as the only CLK loads (rtl/ankerbit_seq.sv); pdcur prints q_clk_fc, the charge per CLK period above the quiet current; the routed-netlist check of CLK loads comes with the flow | pdcur figure: in this issue; routed check pending |
| DR-10 | Qc buffered by the flow | each QC lands only on its isolation AND in the synthesised netlist; DONT_BUFFER_PORTS and the routed-netlist check come with the flow; pdcur with QC at half supply is not built yet | pending |
| DR-11 | header drop not in the budgets | the column bench runs the periphery at VDD - 50 mV; the macro bench prints vddp_min_mv (least VDDP while a wordline enable is high) and inrush_ma | in this issue |
| DR-12 | sf_cold writes with mismatch never simulated | make mc with sf_cold samples is not built yet; the snm bench prints write_margin_mv at every corner | pending |
| DR-13 | wake from a charged VDDP, pdcur on a moving VDDP | macro bench phase 2 starts from VDDP at a power-down level with every periphery net at a seeded random level; pdcur takes ipd_na only if VDDP moves < 0.2 mV/us and prints vddp_mv and the slope | in this issue (the phase-2 VDDP level is a stand-in, see signoff/pending) |
| DR-14 | CI time did not add up | every bench prints cpu_s (ngspice analysis time); column 36 cycles, macro 75 cycles in two phases. The run-table times are missed: column 272-383 s a run against 3 minutes, macro 1899-2257 s against 12 minutes (design notes: run times) | figures printed; the time budget is open |
| DR-15 | wake took four cycles | header trickle at asleep clear, main at the first synchroniser edge, READY at the CLK fall after the second (rtl/ankerbit_seq.sv); macro.wake_ns at every corner: 252.95 ns worst where it ran | in this issue; the slow_cold figure the architecture binds (<= 300 ns) is not measured yet (convergence, pending) |
