=====================================================
ankerbit: design review table
=====================================================

Every finding of the project's design reviews, with the test or run that shows it handled, or
the item of signoff/pending that keeps it open. Tests named "CI" are run by ``make check``
(``signoff run`` on each configuration in signoff/); the others are make targets whose
results are recorded under results/. Figures name the run that made them (the README's
results table names the runs).

Sources: "ankerbit -- design review of the plan" (findings DR-1 to DR-15, in its section
"After the first cut" R1 to R10, in its section "Third review" R11 to R19, and in its section
"Fourth review" R20 to R23) and the second review of the plan (cases 1 and 2).

Review of the plan (DR-1 to DR-15)
==================================

.. list-table::
   :header-rows: 1
   :widths: 6 30 44 20

   * - DR
     - failing case, in short
     - test or run that shows it handled
     - state
   * - DR-1
     - read data inverted (polarity chain)
     - CI, macro bench: phase 2 reads data-dependent words (0x0001, 0x8000, 0x1234 xor
       r*0x0F1D) and compares every Q pin with the written word; phase 1 reads a
       checkerboard; figure macro.errors (rows function, function_typ, every corner)
     - handled
   * - DR-2
     - Q overwritten in write and idle cycles
     - LE = CKd and RD in the control block; CI, modes bench (routed sequencer with a column
       slice, every corner): after a read of 0s, Q and LE stay low through a write and an idle
       cycle (LE peaks at 2.3-3.6 mV); the logic bench checks Q held through later write and
       idle cycles on the RTL and the routed netlist (row logic_bench); project row modes
     - handled
   * - DR-3
     - CLK-fall edges ordered by matched delays
     - CI, column bench at every corner and in every mismatch sample: LE falls before RDEN,
       LE is below 10 % before the read wordline leaves 90 %, PCB falls only once LE, RDEN
       and WREN are low; figure column.order_faults, project row edge_order
     - handled
   * - DR-4
     - no input window at the registers
     - every bench drives CE, WE, A, D at the CLK fall, through a kit buffer (R2); make dffsh
       (bench/dffsh.sp) bisects the setup and hold of a data register and an address register,
       each under its load in the macro, at the macro's pins at slow_cold and fast_hot,
       results/dffsh.md, and the README's pin table states the window of the worse register
       (R23); macro errors with inputs at CLK fall + 20 ns are not run yet (pending:
       macro-late-inputs)
     - sweep done; second half open
   * - DR-5
     - write bitlines swing during a read
     - the write driver holds WBL = WBLB = 1 while WREN = 0; CI, column bench toggles the D
       pin at both reads, so read1_margin_mv includes any coupling; the macro bench toggles
       all D pins in reads
     - handled
   * - DR-6
     - PD rising mid-write clamps the write wordline
     - asleep changes only while CLK = 0 and only once EN = 0 (rtl/ankerbit_seq.sv); CI,
       seqpd bench counts accepted accesses cut short (project row pd_accepted_access, every
       corner); CI, modes bench: PD rises 5 ns after the CLK rise of a write, the write
       wordline completes and the read after the next wake returns the new data (project row
       modes, every corner); the logic bench raises PD 5 ns into a write (row logic_bench)
     - handled
   * - DR-7
     - PD falling while CLK is high
     - asleep clears only while CLK = 0; CI, macro bench wakes with PD falling 1 ns after a
       CLK rise (phase 1) and 1 ns before one (phase 2); figures macro.wake_ns, macro.errors
       at every corner
     - handled
   * - DR-8
     - EN and READY from different edges
     - READY = EN from one flop at CLK fall, PCLK = CLK and EN; CI, modes bench drives eight
       writes before READY after three wakes, none lands (PCLK, WWL and RWL stay low) and the
       first write after READY does (project row modes, every corner); the logic bench counts
       accesses before READY and checks that none is carried out (row logic_bench)
     - handled
   * - DR-9
     - a clock gate toggling in power-down
     - explicit dont_touch kit gates as the only CLK loads; make flow (also in CI, before
       ``signoff run``) checks on the routed database that CLK reaches only u_cks_gate,
       u_pclk_gate and u_rst (flow/check_routed.tcl), and the flow bench fails unless that
       check passed and the benches simulate the routed netlist; CI, pdcur prints q_clk_fc, the
       charge per CLK period above the quiet current
     - handled
   * - DR-10
     - QC buffered by the flow
     - each QC lands only on its isolation AND; make flow (also in CI) checks on the routed
       database that each QC has exactly that one load (flow/check_routed.tcl); a recorded
       pdcur run at typ, 0.8 V with every QC held at half the supply: ipd 5.11 against
       5.11 nA, 11.4 pA more in the quiet windows (design notes: QC at half the supply)
     - handled
   * - DR-11
     - header drop not in the budgets
     - CI, column bench runs the periphery at VDD - 50 mV; macro bench prints vddp_min_mv
       (least VDDP while a wordline enable is high, every sample counted, R6) and inrush_ma
     - handled
   * - DR-12
     - sf_cold writes with mismatch never simulated
     - make mc runs the column bench with mismatch at sf_cold too and writes results/mc.md;
       its run on commit 08741e9 (50 samples, README run [M]) found a write of 1 that leaves
       the cell at 0 in 2 of 50 of the sf_cold samples; with the 0.46 um pass gates (R15) its
       sf_cold run on commit 4325222 wrote every cell in 50 of 50 samples, the slowest write
       1.99 ns (design notes: write margin at sf_cold)
     - handled
   * - DR-13
     - wake from a charged VDDP; pdcur on a moving VDDP
     - CI, macro phase 2 starts from VDDP at its power-down level with every periphery net at
       a seeded random level; pdcur takes ipd_na only while VDDP moves less than 0.2 mV/us
     - handled
   * - DR-14
     - CI time did not add up
     - every bench prints cpu_s; the README gives each bench's CPU time and the wall time of
       the last whole CI run
     - see the README
   * - DR-15
     - the wake took four cycles
     - header trickle at asleep clear, main fingers at the first synchroniser edge, READY at
       the CLK fall after the second; CI, macro.wake_ns at every corner (row wakeup)
     - handled

Second review of the plan
=========================

1. PD rising just before CLK rise cuts short a write that READY accepted
--------------------------------------------------------------------------

The case held for the plan: ``asleep`` could start to set a few ns before the CLK rise, and
READY and EN would then fall after that edge through the reset chain, leaving a short PCLK
pulse, or a clamp cutting the write wordline mid-write.

Handled in the sequencer: PD clears READY and EN only through their own flop, clocked at the
CLK fall (D = not PD), and ``asleep`` is set only when PD = 1, CLK = 0 and EN = 0. A PD rise
before the CLK rise therefore leaves the whole access, and the power-down starts after the
following CLK fall.

Test (CI): the seqpd bench (sequencer gate netlist, CLK and PD through kit buffers, every
corner) raises PD 3, 2, 1 and 0.3 ns before a CLK rise and 1 ns after one, and counts
accepted accesses whose PCLK ends early or whose clamps or header switch before the CLK fall;
the project row pd_accepted_access holds that count at 0. The modes bench (CI, routed
sequencer with a column slice, every corner) raises PD 1 ns before the CLK rise of an accepted
write: PCLK gives its whole pulse, the write wordline rises and the cell flips, and READY,
CLAMP and the header move only after the CLK fall (project row modes). The logic bench raises
PD just before, at and just after the CLK rise of accepted writes and reads around the model
(row logic_bench).

2. Power-down clears the data of an accepted read before the next CLK rise
----------------------------------------------------------------------------

The case holds: Q is forced to 0 as READY falls, and READY falls a flop delay after the CLK
fall that follows a PD rise. A user that takes Q at the next CLK rise reads 0 if PD rose
during or just after the read.

Handled as the review suggested: the pin table (README) states that Q must be captured by the
read's own CLK fall, within the hold time that follows it; the seqpd bench prints that hold
time as q_hold_ns at every corner, and the README gives the least of them (R5). The modes bench
raises PD 0.3 ns before the CLK rise of an accepted read and checks Q at that read's CLK fall
(hold after it: 1.74 ns at fast_hot to 6.41 ns at slow_cold, project row modes); the logic bench
captures Q at the read's own CLK fall with the seqpd hold time around the model (row
logic_bench).

Review of the first cut (R1 to R10)
===================================

.. list-table::
   :header-rows: 1
   :widths: 6 30 44 20

   * - R
     - failing case, in short
     - test or run that shows it handled
     - state
   * - R1
     - column bench under-loads PCLK, LE, PCB and the wordlines; no wire capacitance
     - CI, column bench: each block carries the next stage it drives in the macro (the other
       register clock pins, latches and precharge gates) and each long net its estimated wire;
       figure column.access_ns at every corner
     - handled
   * - R2
     - ideal sources with 0.2-0.5 ns edges on CLK and the pins
     - every deck (column, macro, pdcur, seqpd, dffsh, colcore) drives its pins through a kit
       buffer on an always-on supply, fed by a 1 ns ramp through 10 kOhm into 40 fF (seqpd:
       20 fF; dffsh: a bare 1 ns ramp into the buffer, as pdcur; design notes: convergence at the
       pin ramps, the pin's rounding capacitance)
     - handled
   * - R3
     - write check on one cell while WWL is high; no wrong-row write seen
     - CI, column bench: Q and QB of all sixteen cells checked after WWL has fallen, before
       the next CLK rise, after every write; figure column.write_fails; the schedule is R12's
       (below), in which every write's data differs from the previously addressed row's;
       write-0 flips a cell on rows 14 and 15 only
     - handled
   * - R4
     - read-1 margin taken at the CLK pin's fall, not at LE's fall
     - CI, column bench: read1_margin_mv is RBL at LE's fall less the sense trip; the latch's
       own input trip is printed beside it (design notes)
     - handled
   * - R5
     - Q hold after the CLK fall published from the slowest corners
     - CI, seqpd bench at every corner (q_hold_ns); the README gives the least value
     - handled
   * - R6
     - pdcur's quiet window in the CLK high phase; macro's vddp_min_mv blind to a collapse
     - CI, pdcur_post.py takes the quiet window in the CLK low phase; macro_post.py counts every
       sample with a wordline enable high
     - handled
   * - R7
     - two documents folders and two review tables
     - doc/ only; this table
     - handled
   * - R8
     - macro stops at slow_cold and sf_cold: periphery metastable after wake
     - the input registers and output latches reset while CLAMP is high (spice/ankerbit_dff,
       spice/ankerbit_latch); CI, macro bench at all five corners; the wake current with and
       without the reset is in the design notes
     - handled
   * - R9
     - asleep's set term without CLK must not toggle in power-down
     - S = PD & ~EN (a NOR2 of ~PD and EN), constant in power-down; CI, reset test (Icarus,
       RTL and routed netlist, nothing preset or forced): 0 unknown outputs after the pin
       table's power-up (row logic_reset); seqpd after the change at every corner (design
       notes: sequencer set term)
     - handled
   * - R10
     - a step bound from a rule of thumb cost run time
     - each deck's largest step set from measured failures (tables in the design notes); CI
       prints each bench's cpu_s
     - handled

Third review (R11 to R19)
=========================

R12 to R14 are handled in the column bench (design notes: column bench to the bench rules), R16
by the post-script tests, R18 by the length sweep on the current deck, R19 by the macro deck's
starting state, R11 by the rebuilt select path and delay, and R15 by wider pass gates in the
redrawn cell. R17 stays open while CI is over its aim, and stays under the item of
signoff/pending named beside it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 44 20

   * - R
     - failing case, in short
     - test or run that is to show it handled
     - state
   * - R11
     - the self-timed delay covers only 0.85 times the select path at slow_cold
     - column bench, figures sel_cover and sel_gap_ns, held by the project rows select_cover
       (at least 1.5) and select_gap (at least 0.5 ns) at every corner and by mc_select_cover and
       mc_select_gap in the 10 mismatch samples at fast_hot and slow_cold; the delay rebuilt from
       the decoder's minimum-length NAND2 and NOR2 stages and the decoder cut to three stages
       (design notes: select race); make mc at sf_cold found sel_cover 1.493 in 2 of 50 samples,
       mended by wider address registers (1.626 at least in 50 samples, make mc at sf_cold on
       commit bae041e; design notes: under mismatch at sf_cold), and the column deck's step
       error at fast_hot was cut by trtol = 1 (design notes: column step error at fast_hot)
     - handled
   * - R12
     - the column's write check cannot see a write into the previously addressed row
     - CI, column bench: data alternating on consecutive rows, address changes 15 to 0 and 7
       to 8, and every cycle in which a wordline of another row than the addressed one rises
       above 10 % of VDDP counted in column.write_fails (row column_writes, every corner;
       stray_wl_mv printed); with the first cut's decoder, its final NAND2's pull-up drawn
       1.3 um long held the old row's select 5.5 ns longer at typ and raised write_fails at typ
       and slow_cold, while a hold of 1.3 to 3.4 ns raised no wordline (pending:
       column-write-reach); a held select is now caught by select_gap and select_cover (R11)
     - handled
   * - R13
     - m= on the project's own subcircuits in the column bench
     - the fifteen columns' loads are kit devices with m in bench load subcircuits; access,
       read-1 margin, write and CLK fall to PCB within 0.12 ns and 0.1 mV of fifteen repeated
       instances at typ and slow_cold (design notes)
     - handled
   * - R14
     - WREN in the column bench drives one write driver, not sixteen
     - the fifteen drivers' WREN gates and 21 fF of wire in the column bench; write_ns and CLK
       fall to PCB against the macro deck at slow_cold and sf_cold (design notes)
     - handled
   * - R15
     - writes of a 1 fail at sf_cold under mismatch
     - pass gates 0.46/0.13 um in the same pitch, chosen over a wordline on VDD and a longer
       pull-up by the DC write margin over 50 samples; make mc at sf_cold on commit 4325222 and
       again on commit bae041e (results/mc.md): 0 write failures in 50 samples; project row
       write_margin (snm bench, mean - 3 sigma of 50 samples >= 43 mV, every corner), 56.4 mV
       at sf_cold (design notes: write margin at sf_cold)
     - handled
   * - R16
     - the post scripts and benchwave.py have no tests
     - make post-test (tests/post_tests.py, also in make check): 127 cases on synthetic
       waveform files (tests/cases/post, written by make_cases.py) with known figures, the worst
       first and last, missing events, and missing, short and garbled inputs that must fail; the
       faults found are fixed or listed in tests/cases/post/misses.txt
     - handled
   * - R17
     - CI far over its 30-minute aim
     - the levers measured side by side (design notes: run time, fourth round), each bench's
       cpu_s and the wall time in the README; CI on a clean clone of commit 48cdd87 took
       39.4 minutes and 15,189 s of CPU time, against 58 minutes and 22,109 s before; after
       the select path's repair, the column's trtol = 1 and the pin driver's 40 fF, CI on a
       clean clone of commit 68f3611 took 50.7 minutes and 19,968 s, and after the read path's
       resizing (R20) CI on a clean clone of commit 3cd52fa took 47.5 minutes and 18,824 s
       (pending: ci-time)
     - open
   * - R18
     - the length-sweep record holds one length of eight
     - make lsweep on a clean clone of commit af20af2 (results/lsweep.csv and doc/lsweep.png,
       all eight lengths); its rule now picks L_RA = 0.18 um, which the cell, its layout and the
       benches' row loads carry (design notes: read-access length on the current column deck);
       the select path's repair (R11) then added 1.64 ns at slow_cold, and make lsweep on a
       clean clone of commit 216e605, the read path of R20, keeps 0.18 um (26.50 ns)
     - handled
   * - R19
     - the macro deck's supplies have no initial condition under uic, so VDDP starts well above
       the state each phase claims
     - CI, macro bench: both phases start from an operating point that holds the .ic nodes
       (no uic); VDDP at each PD release printed (vddp1_release_mv, vddp2_release_mv) and held
       by the project row vddp_start (at most 10 mV from the state the phase claims, every
       corner)
     - handled

Fourth review (R20 to R23)
==========================

.. list-table::
   :header-rows: 1
   :widths: 6 30 44 20

   * - R
     - failing case, in short
     - test or run that shows it handled
     - state
   * - R20
     - read access passes 30 ns in one of ten slow_cold mismatch samples (30.39 ns), and the
       read of a 1 is as slow, through latch devices sized as off the access path
     - both data edges sized as access paths: the latch's read-1 devices, its own LE driver, a
       stronger RDEN pull-down and driver, a wider read wordline NAND2 and pull-up (design notes:
       read path under mismatch, with the candidates weighed); CI, column bench prints
       access_read0_ns and access_read1_ns, and the project row mc_read_access holds
       column.access_ns at 30 ns or less in each of the ten slow_cold samples; make lsweep on
       a clean clone of commit 216e605 keeps L_RA = 0.18 um by the written rule (26.50 ns at
       slow_cold); signoff sim of the column on commit 6f05b04: 26.30 ns nominal and 28.91 ns
       in the worst of ten samples at slow_cold
     - handled
   * - R21
     - the model's read of a 1 is 19 to 28 % early, and model_agreement times only the read of 0
     - CI, model bench: a block run of its own for the read-1 edge (LE opening onto SO = 0 from
       a cleared latch), the reference times both reads, prints access_err_read1_pct and
       access_err_read0_pct, and model_agreement holds the worse of the two at every corner;
       tests/cases/post/model_measure (the worse edge in both orders, a missing edge fails)
     - handled
   * - R22
     - C_VDDP, t_write and the VDDP power-down level are typed into the model
     - CI, model bench: t_write_ns from a write in the block deck, c_vddp_pf, vddp_pd_mv and
       i_trickle_ua from a VDDP deck of one of each periphery block (bench/model_vddp.sp);
       the register window from make dffsh's record; every parameter is a required plusarg,
       so a missing figure stops the model; results/model.csv from make model
     - handled
   * - R23
     - the inrush window runs to READY + 50 ns and takes in the first access's edge
     - CI, macro bench: inrush_ma, wake_peak_ua and wake_pc end at READY;
       tests/cases/post/macro_post/spike_at_ready (a spike 2 ns before READY counts, one 2 ns
       after does not); at fast_hot phase 1 peaks at 0.334 mA against 0.550 mA in the old
       window (signoff sim, macro at fast_hot on commit ba9d99d)
     - handled

