=====================================================
ankerbit: design review table
=====================================================

Every finding of the project's design reviews, with the test or run that shows it handled, or
the item of signoff/pending that keeps it open. "CI" means ``make check``, which runs
``signoff run`` on each configuration in signoff/. The other tests are make targets whose
results are recorded under results/. Run keys in brackets are those of the README's table of
runs.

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
       r*0x0F1D) and phase 1 a checkerboard, every Q pin compared (rows function and
       function_typ)
     - handled
   * - DR-2
     - Q overwritten in write and idle cycles
     - LE = CKd and RD. CI, modes bench at every corner: after a read of 0s, Q and LE stay low
       through a write and an idle cycle (LE at most 3.6 mV, row modes). The logic bench checks
       the same on the RTL and the routed netlist (row logic_bench)
     - handled
   * - DR-3
     - CLK-fall edges ordered by matched delays
     - CI, column bench at every corner and sample: LE falls before RDEN and is below 10 %
       before RWL leaves 90 %, and PCB falls only once LE, RDEN and WREN are low (row
       edge_order)
     - handled
   * - DR-4
     - no input window at the registers
     - every bench drives CE, WE, A and D at the CLK fall through a kit buffer (R2). make dffsh
       bisects a data and an address register under their macro loads at slow_cold and
       fast_hot (results/dffsh.md, R23). make late runs the macro with CE, WE, A and D at
       CLK fall + 20 ns at slow_cold and fast_hot: 0 errors and 0 wake errors at both, as with
       the inputs at the CLK fall in run [CO] (run [LA], results/late_inputs.md)
     - handled
   * - DR-5
     - write bitlines swing during a read
     - the write driver holds WBL = WBLB = 1 while WREN = 0. CI, column bench toggles D at both
       reads, so read1_margin_mv includes any coupling. The macro bench toggles every D pin in
       reads
     - handled
   * - DR-6
     - PD rising mid-write clamps the write wordline
     - asleep changes only while CLK = 0 and EN = 0. CI, seqpd counts accepted accesses cut
       short (row pd_accepted_access). CI, modes bench raises PD 5 ns into a write, and the
       read after the next wake returns the new data (row modes). The logic bench does the
       same (row logic_bench)
     - handled
   * - DR-7
     - PD falling while CLK is high
     - asleep clears only while CLK = 0. CI, macro bench wakes with PD falling 1 ns after a CLK
       rise (phase 1) and 1 ns before one (phase 2), rows wakeup and function
     - handled
   * - DR-8
     - EN and READY from different edges
     - READY = EN from one flop at the CLK fall. CI, modes bench drives eight writes before
       READY after three wakes, and none lands (row modes). The logic bench checks that no
       access before READY is carried out (row logic_bench)
     - handled
   * - DR-9
     - a clock gate toggling in power-down
     - dont_touch kit gates are CLK's only loads. make flow (also in CI) checks on the routed
       database that CLK reaches only u_cks_gate, u_pclk_gate and u_rst. CI, pdcur prints
       q_clk_fc, the charge per CLK period
     - handled
   * - DR-10
     - QC buffered by the flow
     - make flow (also in CI) checks that each QC has its isolation AND as its one load. A
       pdcur run at typ, 0.8 V with every QC at half the supply gave 5.11 nA against 5.11 nA
       (design notes: QC at half the supply)
     - handled
   * - DR-11
     - header drop not in the budgets
     - CI, column bench runs the periphery at VDD - 50 mV. The macro bench prints vddp_min_mv
       (R6) and inrush_ma
     - handled
   * - DR-12
     - sf_cold writes with mismatch never simulated
     - make mc runs sf_cold too. Run [M] found a failed write of 1 in 2 of 50 samples. With the
       0.46 um pass gates (R15) runs [W], [M1] and [MC] wrote every cell in 50 of 50 samples,
       the slowest in 1.80 ns in run [MC] (design notes: write margin at sf_cold)
     - handled
   * - DR-13
     - wake from a charged VDDP, and pdcur on a moving VDDP
     - CI, macro phase 2 starts from VDDP at its power-down level with the periphery at seeded
       random levels. pdcur takes ipd_na only while VDDP moves less than 0.2 mV/us
     - handled
   * - DR-14
     - CI time did not add up
     - every bench prints cpu_s. The README gives each bench's CPU time and the last whole CI
       run's wall time
     - see the README
   * - DR-15
     - the wake took four cycles
     - trickle finger at asleep clear, main fingers at the first synchroniser edge, READY at the
       CLK fall after the second. CI, macro bench (row wakeup)
     - handled

Second review of the plan
=========================

1. PD rising just before CLK rise cuts short a write that READY accepted
--------------------------------------------------------------------------

The case held for the plan. ``asleep`` could start to set a few ns before the CLK rise, leaving
a short PCLK pulse or a clamp that cuts the write wordline.

The sequencer now clears READY and EN only through their own flop at the CLK fall
(D = not PD), and sets ``asleep`` only when PD = 1, CLK = 0 and EN = 0. A PD rise before the
CLK rise therefore leaves the whole access.

Test (CI): the seqpd bench raises PD 3, 2, 1 and 0.3 ns before a CLK rise and 1 ns after one,
at every corner, and counts accepted accesses cut short (row pd_accepted_access). The modes
bench raises PD 1 ns before an accepted write, and the write completes before READY, CLAMP and
the header move (row modes). The logic bench raises PD around the CLK rise of accepted writes
and reads (row logic_bench).

2. Power-down clears the data of an accepted read before the next CLK rise
----------------------------------------------------------------------------

The case holds. Q is forced to 0 as READY falls, a flop delay after the CLK fall that follows a
PD rise, so Q taken at the next CLK rise reads 0.

The README's pin section and the datasheet tell you to capture Q by the read's own CLK fall.
Test (CI): the seqpd bench prints the hold after that fall as q_hold_ns at every corner, and
the README gives the least (R5). The modes bench raises PD 0.3 ns before an accepted read and
checks Q at that read's CLK fall (row modes). The logic bench captures Q there around the
model (row logic_bench).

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
     - column bench under-loads PCLK, LE, PCB and the wordlines, with no wire capacitance
     - CI, column bench: each block carries the next stage it drives in the macro and each long
       net its estimated wire (row read_access)
     - handled
   * - R2
     - ideal sources with 0.2-0.5 ns edges on CLK and the pins
     - every deck drives its pins through a kit buffer, fed by a 1 ns ramp through 10 kOhm
       into 40 fF (seqpd 20 fF, dffsh and pdcur a bare ramp). Design notes: convergence at the
       pin ramps, and the pin's rounding capacitance
     - handled
   * - R3
     - write check on one cell while WWL is high, so no wrong-row write is seen
     - CI, column bench checks all sixteen cells after every write, once WWL has fallen
       (column.write_fails), on R12's schedule. Write-0 flips a cell on rows 14 and 15 only
     - handled
   * - R4
     - read-1 margin taken at the CLK pin's fall, not at LE's fall
     - CI, column bench takes RBL at LE's fall less the sense trip, and prints the latch's own
       input trip beside it (design notes: column bench to the bench rules)
     - handled
   * - R5
     - Q hold after the CLK fall published from the slowest corners
     - CI, seqpd at every corner (q_hold_ns). The README gives the least
     - handled
   * - R6
     - pdcur's quiet window in the CLK high phase, and vddp_min_mv blind to a collapse
     - CI, pdcur_post.py takes the window in the CLK low phase, and macro_post.py counts every
       sample while READY = 1
     - handled
   * - R7
     - two documents folders and two review tables
     - doc/ only, and this table
     - handled
   * - R8
     - macro stops at slow_cold and sf_cold, periphery metastable after wake
     - registers and output latches reset while CLAMP is high. CI, macro bench at all five
       corners (design notes: periphery reset at wake)
     - handled
   * - R9
     - asleep's set term without CLK must not toggle in power-down
     - S = PD & ~EN, constant in power-down. CI, reset test in Icarus on the RTL and routed
       netlist, nothing preset (row logic_reset). seqpd at every corner (design notes:
       sequencer set term)
     - handled
   * - R10
     - a step bound from a rule of thumb cost run time
     - each deck's largest step set from measured failures (design notes: macro step bound,
       and convergence at the pin ramps). CI prints each bench's cpu_s
     - handled

Third review (R11 to R19)
=========================

R17 stays open while CI is over its aim, under the item of signoff/pending named beside it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 44 20

   * - R
     - failing case, in short
     - test or run that shows it handled
     - state
   * - R11
     - the self-timed delay covers only 0.85 times the select path at slow_cold
     - delay rebuilt from the decoder's NAND2 and NOR2 stages, decoder cut to three stages
       (design notes: select race). CI, column bench, rows select_cover (at least 1.5) and
       select_gap (at least 0.5 ns) at every corner, mc_select_cover and mc_select_gap in the
       mismatch samples. sf_cold mismatch fixed by wider address registers, run [M1] (design
       notes: under mismatch at sf_cold). Step error cut by trtol = 1 (design notes: column
       step error at fast_hot). Run [MC] holds both in 150 samples. Run [X] gives a select
       gap of 0.464 ns at fast_hot, 0.9 V, with every read and write correct (pending:
       select-gap-0v9)
     - handled at 0.7 V, open at fast_hot, 0.9 V
   * - R12
     - the column's write check cannot see a write into the previously addressed row
     - CI, column bench alternates data on consecutive rows and counts any other row's
       wordline above 10 % of VDDP as a failed write (row column_writes). The write check sees
       a held select only beyond about 5 ns (pending: column-write-reach), and select_gap and
       select_cover (R11) catch the rest
     - handled
   * - R13
     - m= on the project's own subcircuits in the column bench
     - the other columns' loads are kit devices with m, within 0.12 ns and 0.1 mV of fifteen
       repeated instances at typ and slow_cold (design notes: column bench to the bench rules)
     - handled
   * - R14
     - WREN in the column bench drives one write driver, not sixteen
     - fifteen more drivers' WREN gates and 21 fF of wire, compared with the macro deck at
       slow_cold and sf_cold (design notes: WREN's load)
     - handled
   * - R15
     - writes of a 1 fail at sf_cold under mismatch
     - pass gates 0.46/0.13 um in the same pitch. Runs [W] and [M1] gave 0 write failures in
       50 samples. CI, row write_margin (mean - 3 sigma of 50 samples >= 43 mV, every corner),
       56.4 mV at sf_cold (design notes: write margin at sf_cold)
     - handled
   * - R16
     - the post scripts and benchwave.py have no tests
     - make post-test (also in make check): 160 cases with known figures, worst-first and
       worst-last orders, and missing, short and garbled inputs that must fail. Faults found
       are fixed or listed in tests/cases/post/misses.txt
     - handled
   * - R17
     - CI far over its 30-minute aim
     - levers measured side by side (design notes: run time, fourth round). The README gives
       each bench's cpu_s and the wall time of runs [C1] to [C7] and [CI]. Run [CI] took 47.4
       minutes and 18,686 s of CPU time (pending: ci-time)
     - open
   * - R18
     - the length-sweep record holds one length of eight
     - make lsweep records all eight lengths (results/lsweep.csv, doc/lsweep.png). Its rule
       picks L_RA = 0.18 um, which the cell, layout and row loads carry (design notes:
       read-access length on the current column deck). Run [L] on the read path of R20 keeps
       it (26.50 ns)
     - handled
   * - R19
     - the macro deck's supplies have no initial condition under uic, so VDDP starts well above
       the state each phase claims
     - CI, macro bench starts both phases from an operating point that holds the .ic nodes,
       prints VDDP at each PD release, and holds it within 10 mV (row vddp_start, every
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
       read of a 1 is as slow
     - both data edges sized as access paths (design notes: read path under mismatch). CI,
       column bench prints access_read0_ns and access_read1_ns, and row mc_read_access holds
       each slow_cold sample at 30 ns or less (28.91 ns at worst in run [CI]). Run [L] keeps
       L_RA = 0.18 um
     - handled
   * - R21
     - the model's read of a 1 is 19 to 28 % early, and model_agreement times only the read of 0
     - CI, model bench times both edges from their own block runs, and model_agreement holds
       the worse. tests/cases/post/model_measure checks the worse edge in both orders and
       fails on a missing edge
     - handled
   * - R22
     - C_VDDP, t_write and the VDDP power-down level are typed into the model
     - CI, model bench fits t_write_ns, c_vddp_pf, vddp_pd_mv and i_trickle_ua from block
       decks, and takes the register window from make dffsh's record. Every parameter is a
       required plusarg
     - handled
   * - R23
     - the inrush window runs to READY + 50 ns and takes in the first access's edge
     - CI, macro bench ends inrush_ma, wake_peak_ua and wake_pc at READY.
       tests/cases/post/macro_post/spike_at_ready counts a spike 2 ns before READY and not one
       2 ns after. Phase 1 at fast_hot peaks at 0.334 mA against 0.550 mA in the old window
       (design notes: wake inrush window)
     - handled

Review of the records (R24)
===========================

.. list-table::
   :header-rows: 1
   :widths: 6 30 44 20

   * - R
     - failing case, in short
     - test or run that shows it handled
     - state
   * - R24
     - a bench whose operating point fell back to a transient one still prints its figures
       (pdcur at slow_cold, 0.8 V printed 1.36 nA in run [CO])
     - every transient bench's post script and the model bench fail on ngspice's
       "Transient op started". make post-test, tests/cases/post/\*/transient_op (seven
       cases, each must fail). Run [CI] holds no such line and gives every figure of run [C7]. The slow_cold pdcur figures above
       0.7 V stay open (pending: pdcur-cold-supply)
     - handled
