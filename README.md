# ankerbit

ankerbit is a 256-bit 8T SRAM hard macro of 16 words of 16 bits on IHP SG13G2 sg13_lv devices.
It is the always-on frame-statistics buffer of a low-power image sensor. It reads its worst
pattern correctly at 0.7 V, keeps its data in power-down at no more than 100 nA, and wakes in
no more than 500 ns. It runs from 0.7 to 0.9 V (nominal 0.8 V) and 0 to 85 C on a 10 MHz clock.
Its read port uses the specification's channel-length biasing, with a read-access transistor
longer than the kit minimum (L_RA = 0.18 um).

The bitcell and one column are drawn and extracted, the rest of the periphery is hand-written
transistors, and the power-down sequencer is kit cells routed by the kit's stock OpenROAD flow.
A timed real-number SystemVerilog model (model/ankerbit.sv) stands for the macro in logic
simulation. The datasheet (doc/datasheet.md) gives the pins, the timing and every figure.

## Block diagram

```
  always-on, VDD                         gated periphery, VDDP                     array, VDD
 ┌──────────────────────────┐ SLEEP ┌───────────────────┐
 │ ankerbit_seq (kit cells) ├──────►│ ankerbit_header   ├─► VDDP to every P block
 │ asleep (static, CLK low),│ _T _M │ trickle + main    │
 │ reset synchroniser, EN,  │       └───────────────────┘
 │ clock gates, isolation   │ CLAMP ──────────────┬──────────────────┐ (also resets dff and latch)
 └─▲───▲─────▲───────┬──┬───┘                     ▼                  ▼
   PD  CLK   │       │  │ PCLK = CLK∧EN   ┌─────────┐  A  ┌──────────────────┐ RWL, WWL ┌───────────────────┐
             │       │  └────────────────►│ dff ×22 ├────►│ decoder, wldrv×16├─────────►│ column ×16 (drawn)│
             │       │  CE WE A D ───────►│         │     │ (+ clamps)       │          │  16 bitcells      │
             │       │                    └──┬───┬──┘     └──────────────────┘          │  precharge, sense │
             │       ▼                       │   └── D ─► wdrv ×16 ── WBL, WBLB ───────►│                   │
             │   READY, Q[15:0]              └─► ctrl ── PCB, RDEN, WREN, LE ──────────►│                   │
             └────── QC[15:0] ◄────── latch ×16 (inverting) ◄────── SO ◄───────────────┴───────────────────┘
```

The input registers and the output latches are forced to 0 while CLAMP is high (in power-down
and in the wake until VDDP has settled), so no periphery node rests near mid-rail when VDDP
comes up.

## Results

Every row of the specification and of the project is met in run [CI], and every planted fault
is caught. `signoff run` ended with `SIGNOFF PASS` on each configuration (ankerbit.toml,
bitcell.toml and column.toml), and only `SIGNOFF PASS` is signed off. The corners are typ (tt,
0.7 V, 27 C), slow_cold (ss, 0.7 V, 0 C), fast_hot (ff, 0.9 V, 85 C, and 0.7 V where a row says
so), sf_cold (sf, 0.7 V, 0 C) and fs_hot (fs, 0.7 V, 85 C). The bitcell and column are
simulated from their extracted layout, the rest of the periphery from its schematic, and the
sequencer from its routed kit-cell netlist. The run column names a key of the table of runs.

| row | limit | worst figure (corner) | view | run |
|---|---|---|---|---|
| function: words read wrong, every corner | 0 | 0 at all five | macro bench, whole macro | CI |
| function_typ | 0 | 0 | macro bench | CI |
| wakeup | <= 500 ns | 256.34 ns (slow_cold) | macro bench | CI |
| wakeup_data | 0 | 0 at all five | macro bench | CI |
| read1_margin (0.7 V) | >= 100 mV | 294.5 mV (fast_hot) | column bench, extracted column | CI |
| read_access (0.7 V) | <= 30 ns | 26.30 ns (slow_cold, read of 0), read of 1 24.52 ns | column bench, extracted column | CI |
| mc_read_access (project, R20, 10 samples at slow_cold) | <= 30 ns | 28.91 ns (sample 1) | column bench | CI |
| mc_misreads (10 samples at fast_hot and slow_cold) | 0 | 0 in 20 samples | column bench | CI |
| mc_write_fails | 0 | 0 in 20 samples | column bench | CI |
| mc_read1_margin | >= 30 mV | 266.1 mV (fast_hot sample 5) | column bench | CI |
| hold_snm (0.7 V) | >= 120 mV | 278.07 mV (fs_hot) | snm bench, extracted cell | CI |
| pd_current (typ, 0.8 V) | <= 100 nA | 5.46 nA (VDDP rests at 19.2 mV) | pdcur bench, whole macro | CI |
| model_agreement (the worse of the two data edges) | <= 15 % | 6.33 % (fast_hot, read of 1) | model bench, model against the transistor read | CI |
| logic_bench | 0 | 0 failures in 1,246 checks | Icarus, RTL and routed netlist around the model | CI |
| logic_reset | 0 | 0 unknown outputs in 38 checks | Icarus, RTL and routed netlist | CI |
| flow_routed | 0 | 0 violations | stock OpenROAD flow | CI |
| flow_setup_slow, flow_hold_slow | >= 0 ns | 0.7835 ns, 0.1350 ns | flow reports, slow Liberty, 5 % derate | CI |
| flow_setup_fast, flow_hold_fast | >= 0 ns | 0.9127 ns, 0.0558 ns | flow reports, fast Liberty, 5 % derate | CI |
| read_0v6 (stretch, typ 0.6 V) | 0 | 0 misreads (access 28.73 ns) | column bench | CI |
| vddp_start (project, R19) | <= 10 mV | 3.86 mV (sf_cold) | macro bench | CI |
| edge_order (project, DR-3) | 0 | 0 at all five | column bench | CI |
| column_writes (project, R12) | 0 | 0 at all five (stray wordline at most 23.2 mV, slow_cold, 1.1 ns into the run as the periphery leaves its initial state) | column bench | CI |
| select_cover (project, R11) | >= 1.5 | 1.737 (fast_hot) | column bench | CI |
| select_gap (project, R11) | >= 0.5 ns | 1.026 ns (fast_hot) | column bench | CI |
| mc_select_cover (project, R11, 10 samples at fast_hot and slow_cold) | >= 1.5 | 1.658 (fast_hot sample 9) | column bench | CI |
| mc_select_gap (project, R11) | >= 0.5 ns | 0.941 ns (fast_hot sample 6) | column bench | CI |
| write_margin (project, R15, mean - 3 sigma of 50 samples, every corner) | >= 43 mV | 56.4 mV (sf_cold) | snm bench, extracted cell | CI |
| pd_accepted_access (project, second review case 1) | 0 | 0 at all five | seqpd bench, routed sequencer | CI |
| modes (project, DR-2, DR-6, DR-8, second review) | 0 | 0 at all five | modes bench, routed sequencer with a column slice | CI |
| hold_snm (bitcell configuration) | >= 120 mV | 278.07 mV (fs_hot) | extracted cell, DRC 0, LVS match | CI |
| rbl_cap (column configuration, architecture budget) | <= 30 fF | 21.75 fF (slow_cold) | extracted column, DRC 0, LVS match | CI |

doc/results_table.md gives every row at each corner (scripts/datasheet.py, from run [CI]).

select_cover is CKd - PCLK, the self-timed delay, over PCLK to the new row's select at 90 % of
VDDP, the least over the column bench's address changes. select_gap is the time from the old
row's select falling through 10 % to the first of WREN or RDEN rising through 10 %. The limits
and their reasons are in signoff/ankerbit.toml and in the design notes (select race, and write
margin at sf_cold). The write_margin limit comes from make mc, where the dynamic write failed
near 16 mV of DC margin, and a 256-bit macro needs about 4.5 sigma a cell.

Each planted fault is a patch in tests/faults/ that signoff applies to a copy of the project.
All were caught in run [CI]:

| patch | slip | caught by | figure |
|---|---|---|---|
| en_at_clk_rise.patch | the enable flop clocked at the CLK rise | logic_bench | 35 failed checks |
| rwl_driver_narrow.patch | the read wordline pull-up drawn 0.30 um wide instead of 3.00 um | read_access | 35.01 ns at slow_cold |
| decoder_pullup_long.patch | the second pull-up of the decoder's final NOR2 drawn 1.3 um long instead of 0.13 um | select_cover | 0.647 at fast_hot, at most 1.102 at every corner |
| le_undelayed_clock.patch | the output latch's enable taken from the undelayed clock | modes | 3 failed checks at each of the five corners |
| pd_source_contact.patch | a contact dropped from the bitcell's pull-down sources | the column's LVS | mismatch |

Other figures of run [CI]:

| figure | value | source |
|---|---|---|
| macro access, CLK pin to the last Q change | 19.30 ns (slow_cold), 2.59 ns (fast_hot) | macro bench |
| Q hold after the CLK fall that clears Q | 0.74 ns at least (fast_hot), 5.81 ns (slow_cold) | seqpd bench |
| inrush current at wake, PD fall to READY | 2.016 mA (fast_hot), over the architecture's budget of 2 mA (signoff/pending, wake-inrush) | macro bench |
| least VDDP while READY = 1, at 0.7 V | 652.9 mV (fs_hot, VDD - 47.1 mV) | macro bench |
| least VDDP while READY = 1, at fast_hot, 0.9 V | 827.6 mV (VDD - 72.4 mV), over the header's 50 mV peak budget (signoff/pending, header-drop) | macro bench |
| VDDP at the PD release in phase 2 (power-down level of the deck's table) | 9.8 to 36.5 mV (10.8 to 40.4 mV) | macro bench |
| phase-1 wake from a collapsed VDDP, current peak and charge | 379.4 uA (fs_hot) and 2.16 pC (fast_hot) at most | macro bench |
| power-down charge per CLK period | 0.002 fC (typ, 0.8 V), budget 0.2 fC | pdcur bench |
| sense trip at 0.7 V | 295.4 mV (fs_hot) to 361.1 mV (sf_cold) | column bench |
| write of a cell | 1.86 ns (slow_cold), 1.08 ns (sf_cold) | column bench |
| cell write margin (DC), nominal | 100.0 mV (sf_cold) | snm bench |

### Model

The model bench times both data edges, the read of a 1 from a cleared latch and the read of 0,
in the model and in a transistor slice of the read path at the same corner, and
model_agreement holds the worse error. The figures below come from run [MO], each corner at its
own supply (0.9 V at fast_hot). Every model parameter comes from a block run at the corner,
except two. The register window is the pins' window of run [S], and the header's drop is the
50 mV budget that every deck takes (signoff/pending, model-vddp-drop).

| corner | read of 1, model / transistors | read of 0, model / transistors | worse error | model wake | model VDDP charge | model ipd |
|---|---|---|---|---|---|---|
| typ | 10.94 / 10.91 ns | 12.26 / 12.10 ns | 1.32 % | 251.0 ns | 67.9 ns | 5.84 nA |
| slow_cold | 24.35 / 24.30 ns | 26.57 / 26.19 ns | 1.45 % | 252.4 ns | 126.0 ns | 0.119 nA |
| fast_hot | 2.85 / 2.68 ns | 3.13 / 3.03 ns | 6.33 % | 249.6 ns | 24.6 ns | 605 nA |
| sf_cold | 11.92 / 11.92 ns | 14.49 / 14.15 ns | 2.42 % | 251.3 ns | 57.6 ns | 3.58 nA |
| fs_hot | 9.58 / 9.51 ns | 10.08 / 10.01 ns | 0.77 % | 250.7 ns | 75.6 ns | 117 nA |

The model's VDDP charge is the trickle finger's charge from the power-down level to
VDD - 50 mV into the periphery's fitted capacitance (2.17 to 2.30 pF). Its wake is set by the
sequencer's clock edges.

The specification holds pd_current at typ only. At the hot corners the leakage is far higher,
so you must take an always-on budget from this table.

### Mismatch

The mismatch rows of CI run 10 samples at fast_hot and slow_cold. make mc runs 50 fixed-seed
samples of the column bench at fast_hot, slow_cold and sf_cold outside CI (run [MC], every
sample measured):

| corner | misreads | write failures | worst read-1 margin | worst access | slowest write | least select cover | least select gap |
|---|---|---|---|---|---|---|---|
| fast_hot | 0 | 0 | 261.7 mV (sample 22) | 6.15 ns (sample 1) | 0.46 ns | 1.621 (sample 46) | 0.832 ns (sample 29) |
| slow_cold | 0 | 0 | 312.2 mV (sample 5) | 28.91 ns (sample 1) | 2.84 ns | 1.657 (sample 46) | 3.850 ns (sample 13) |
| sf_cold | 0 | 0 | 273.8 mV (sample 5) | 15.31 ns (sample 1) | 1.80 ns | 1.629 (sample 46) | 1.704 ns (sample 46) |

results/mc.md lists every sample. The slowest sf_cold write is far inside DR-12's 25 ns.

## Set-up and use

Two commands do all the set-up and the work on a fresh machine of the project's kind. That
machine has ngspice, Yosys, OpenROAD with the kit's stock flow under $FLOW_HOME, Icarus Verilog,
KLayout's Python module, the IHP SG13G2 kit under $PDK_ROOT, and the sign-off command `signoff`.

    make typ      # main job: routed sequencer, drawn core, whole-macro bench at typ
    make check    # tests: flow and drawn core from source, layout rule and post script
                  # tests, `signoff run` whole on each configuration, then the open items

`.ci/run` installs what the project's own scripts use and calls `make check`.

`signoff` is the project's sign-off command, a tool on this machine that the project needs and
does not contain. It runs the benches at the locked corners, runs DRC, LVS and extraction on the
drawn blocks, and holds each figure to the specification's limits. Only a last line of
`SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is
listed in signoff/pending, the list of what is not met or not built yet, which `make check`
prints.

The post scripts' tests (`make post-test`) run every bench post script and bench/benchwave.py
on 160 small synthetic waveform files with known figures, and on missing, short and garbled
files that must fail. If you change a post script or a deck's schedule, rerun
tests/cases/post/make_cases.py, which writes the cases. A case that shows a known fault is
listed in tests/cases/post/misses.txt and does not fail the run.

Each of the other targets writes its record with the command and commit that made it:

    make flow       # sequencer through the stock flow, routed-netlist check, SPICE netlist
    make model      # model bench at every corner             -> results/model.csv
    make logic      # sequencer testbench and reset test around the model (Icarus)
    make datasheet  # tables and plots of the last make check  -> doc/datasheet.md, doc/*.png
    make lsweep     # read-access length sweep                 -> results/lsweep.csv, doc/lsweep.png
    make dffsh      # register setup and hold                  -> results/dffsh.md
    make mc         # 50 mismatch samples at fast_hot, slow_cold, sf_cold -> results/mc.md
    make corners    # every bench at every corner              -> results/corners.md
    make crossings  # each block's shortest bench at slow/cold and fast/hot, 0.7 and 0.9 V,
                    # and against the passives' other extreme -> results/crossings.md
    make late       # the macro with inputs 20 ns after the CLK fall -> results/late_inputs.md
    make layout     # drawn bitcell and column (build/layout/*.gds, doc/column_layout.png)
    make pex        # DRC, LVS, extraction and the row of each drawn block

## Pins

| pin | direction | meaning |
|---|---|---|
| VDD, VSS | supply | Always-on supply, 0.7 to 0.9 V, and the only supply pin. |
| CLK | input | 10 MHz clock. The high phase (50 ns) is the access and the low phase the precharge. |
| CE | input | Access enable, sampled at the CLK rise. |
| WE | input | Write (1) or read (0), sampled at the CLK rise. |
| A[3:0], D[15:0] | input | Word address and write data, sampled at the CLK rise. |
| Q[15:0] | output | Read data, valid t_acc after the CLK rise of a read and held through later write and idle cycles. It is 0 while READY = 0. |
| PD | input | Power-down (1), asynchronous. Hold it at 1 while VDD comes up. |
| READY | output | High when the access sampled at this CLK rise is carried out. |

Drive CE, WE, A and D at the CLK fall. Their window at the pins is that of the worse of a data
and an address register, each under its load in the macro (run [S], slow_cold and fast_hot
only). The setup is 0 ns, measured -0.20 ns at fast_hot on an address register, whose clock
comes through the PCLK gate later than the pin. The hold is 2.7 ns, measured 2.66 ns at
slow_cold on a data register. The whole macro was also run with the inputs changing 20 ns after
the CLK fall, at slow_cold and fast_hot, and read every word correctly (run [LA]).

Before t_acc a bit can pulse high. The output latch opens while RBL is still precharged, so a 0
read after a 0 may rise and fall again. If PD rises during or after a read, Q is cleared a flop
delay after the next CLK fall, so you must capture Q by the read's own CLK fall. Q holds for at
least 0.74 ns after that fall (seqpd q_hold_ns at fast_hot, 5.81 ns at slow_cold, run [CI]).

## Read-access length

In this kit sg13_lv_nmos has a reverse short-channel effect, so a longer read-access device
leaks more, not less, and carries more read current up to about 0.5 um. The longer device
therefore buys read access time and costs read-1 margin, the opposite of the 65 nm paper's
trade. make lsweep takes the shortest length that keeps 10 % of the 30 ns access limit in hand
at slow_cold, which gives 0.18 um (design notes: read-access length on the current column deck,
and read path under mismatch). Run [L], all at 0.7 V:

| L_RA (um) | 0.13 | 0.15 | 0.18 | 0.25 | 0.50 |
|---|---|---|---|---|---|
| one unselected row's RBL leakage, fast_hot (nA) | 0.35 | 0.53 | 0.92 | 1.98 | 4.17 |
| read stack current, slow_cold (uA) | 1.86 | 2.24 | 2.66 | 3.12 | 3.32 |
| read-1 margin, fast_hot (mV) | 308.8 | 302.8 | 290.0 | 255.7 | 188.8 |
| read access, slow_cold (ns) | 29.31 | 27.73 | 26.50 | 25.55 | 25.34 |

## Area of the drawn core

| block | size | extracted capacitance |
|---|---|---|
| bitcell | pitch 2.83 x 2.97 um = 8.41 um2 | |
| column (sixteen cells, precharge and sense at the foot) | 3.12 x 50.74 um = 158.3 um2 | 104.0 fF in all (RBL 15.9 fF, WBL 19.8 fF, WBLB 21.0 fF) |

The figures come from `signoff run signoff/bitcell.toml` and `signoff/column.toml` (LVS, run
[CI]). signoff gives the bitcell's bounding box with the shared rails, ties and well overhang
as area_um2, 11.51 um2. The pitch misses the architecture's budget of 8 um2 by 5 %. The redrawn
cell (R15, pass gates 0.46 um wide) keeps that pitch, since its N strip grows at the pass gates
only.

scripts/layout_rules.py (make layout) measures two of the kit's rules on the drawn GDS that the
kit's deck does not cover this way. Every N+ area outside a well lies within 20 um of a
substrate tie (LU.b, largest distance 2.54 um), and the spacing beside wide Metal1 to TopMetal2
lines has 0 violations. Its tests (make layout-test) give 12 passed and 0 failed.
doc/column_layout.png shows the column.

## What is not checked

- No feedback amplifier or self-biased block exists, so there is no stability or start-up case.
- The periphery (registers, decoder, wordline drivers, control, write drivers, latches and
  header) is not drawn. Its wiring is estimated in the column bench and absent in the macro
  bench.
- The records of runs [MC], [CO], [X] and [LA] list three open cases. The column bench stops at
  slow_cold and sf_cold at 0.6 V, below the specification's range. pdcur has no trusted figure
  at slow_cold above 0.7 V. The select gap is 0.464 ns at fast_hot, 0.9 V, under the project's
  0.5 ns row, with every read and write correct (signoff/pending).
- The routed sequencer has no LVS. The stock flow's `make lvs` exited 0 after writing only
  "LVS not supported on this platform" into its lvsdb, and signoff's LVS is not asked of the
  logic. The benches simulate its routed netlist as kit-cell SPICE, and the flow's check
  confirms its CLK and QC loads (DR-9, DR-10).
- The kit's Liberty covers 1.08 to 1.32 V only. The flow's slack is taken there, and the
  sequencer's timing at 0.7 to 0.9 V comes from its transistor benches (seqpd, modes, macro).

## Run time

Run [CI] took 2,845 s of wall time (47.4 minutes) on 8 cores, on an otherwise idle machine, and
18,686 s of CPU time in all (user and system time of every process, as `/usr/bin/time -v`
measured it). That is over the specification's aim of 30 minutes (signoff/pending, ci-time).
Each bench's analysis time in run [CI], as it prints cpu_s:

| bench | runs | cpu_s a run | cpu_s in all |
|---|---|---|---|
| macro | 5 corners | 2,128 to 2,355 | 11,108 |
| column | 26 (5 corners, typ 0.6 V, 20 mismatch samples) | 140 to 186 | 4,052 |
| model | 5 | 84 to 240 | 817 |
| modes | 5 | 67 to 80 | 359 |
| pdcur | 1 | 172 | 172 |
| seqpd | 5 | 10 to 12 | 54 |
| snm | 255 (5 corners, 50 samples at each) | under 1 | 93 |
| logic, reset, flow | 3 | under 1 | 0 |
| bitcell and column configurations | 10 | under 5 | 20 |
| faults: column | 10 | 133 to 143 | 1,371 |
| faults: modes | 5 | 65 to 76 | 354 |
| all benches | | | 18,398 |

The spec check took 2,368 s, set by the five macro runs side by side, and the planted faults
419 s. A run's cpu_s moves with what runs beside it (the same pdcur deck printed 185 s in run
[C6], 156 s in run [C7] and 172 s in run [CI]). The levers measured so far are in the design
notes (run time, fourth round).

## Runs

| run | command | commit | wall time, CPU time |
|---|---|---|---|
| CI | `.ci/run` (`make check`), every row above | clean clone of commit 6e5a175, 2026-12-26 | 2,845 s, 18,686 s |
| C7 | `.ci/run`, every figure equal to run [CI], before the post scripts failed a transient operating point (R24) | clean clone of commit 7621cf5, 2026-12-26 | 2,863 s, 18,727 s |
| C6 | `.ci/run`, every figure equal to run [CI] | clean clone of commit 269d6f0, 2026-12-26 | 2,930 s, 19,483 s |
| C5 | `.ci/run`, before the style pass and the macro deck's new power-down levels | clean clone of commit 3cd52fa, 2026-12-26 | 2,848 s, 18,824 s |
| C4 | `.ci/run`, missed vddp_start at fast_hot (design notes: power-down level of VDDP after the read-path change) | clean clone of commit ca83851 | 3,002 s, 19,712 s |
| C3 | `.ci/run`, before the read path of R20 | clean clone of commit 68f3611 | 3,039 s, 19,968 s |
| C1 | `.ci/run` | clean clone of commit fab9b81 | 3,467 s, 22,109 s |
| MC | make mc's script, `scripts/mc.py --samples 50 --corners fast_hot,slow_cold,sf_cold -j 6` (results/mc.md) | clean clone of commit c5bdbf0, 2026-12-26, collected on 33265b7 | |
| CO | make corners (results/corners.md) | clean clone of commit 33265b7, 2026-12-26, alone on the machine | |
| X | make crossings, `JOBS=6 scripts/records.py crossings` (results/crossings.md) | clean clone of commit 33265b7, 2026-12-26, beside run [LA] | |
| LA | make late (results/late_inputs.md) | clean clone of commit 33265b7, 2026-12-26, beside run [X] | |
| MO | make model (results/model.csv) | clean clone of commit 69b3631, 2026-12-26 | |
| S | make dffsh (results/dffsh.md) | clean clone of commit 69b3631, 2026-12-26 | |
| L | make lsweep (`scripts/lsweep.py -j 8`), every length (results/lsweep.csv, doc/lsweep.png) | clean clone of commit 7db46bd, 2026-12-26, alone on the machine | 357 s, 2,525 s |
| M1 | `scripts/mc.py --samples 50 --corners sf_cold -j 5`, make mc's script at sf_cold (in the history of results/mc.md) | clean clone of commit bae041e, 2026-12-25 | |
| W | `scripts/mc.py --samples 50 --corners sf_cold -j 3` on the 0.46 um pass gates | working tree of commit 4325222, documents changed only | |
| M | make mc, 50 samples at fast_hot, slow_cold and sf_cold (in the history of results/mc.md) | clean clone of commit 08741e9 | |

## Files

| folder | contents |
|---|---|
| spice/ | one block a file and the top, ankerbit.spice |
| rtl/, flow/ | the sequencer and its synthesis, stock flow, routed-netlist check and SPICE writer |
| model/, tb/ | the timed model, its read testbench, the sequencer's testbench and reset test |
| bench/ | the ngspice decks, their post scripts and pins.sp, the pin driver of every bench (gen_macro.py writes macro.sp and pdcur.sp) |
| layout/ | the drawn bitcell and column (klayout.db) |
| signoff/ | the configurations, the locked limits (an equal copy) and pending |
| scripts/, results/ | the record scripts (lsweep, mc, records, layout_rules, datasheet) and their records |
| tests/ | the layout rule cases, the post scripts' tests and the planted faults |
| doc/ | the datasheet and its template, the design notes, the review table (design_review.rst) and the PNG plots |
