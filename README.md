# ankerbit

ankerbit is a 256-bit 8T SRAM hard macro, 16 words of 16 bits, on IHP SG13G2 sg13_lv devices:
the always-on frame-statistics buffer of a low-power image sensor. It reads its worst pattern
correctly at 0.7 V, keeps its data in power-down at no more than 100 nA, and wakes in no more
than 500 ns. It runs from 0.7 to 0.9 V (nominal 0.8 V), 0 to 85 C, on a 10 MHz clock.

Its read port uses the specification's channel-length biasing: the read-access transistor RA is
longer than the kit minimum, L_RA = 0.25 um. What that does in this kit, plainly: sg13_lv_nmos has
a reverse short-channel effect, so a longer RA leaks more, not less (one unselected row's RBL
leakage at fast_hot, 0.7 V: 0.35 nA at 0.13 um, 1.98 nA at 0.25 um, 4.17 nA at 0.50 um), and
carries more read current up to about 0.5 um (1.86 uA at 0.13 um, 3.12 uA at 0.25 um at
slow_cold). The longer device therefore buys read access time and costs read-1 margin, the
opposite of the 65 nm paper's trade. make lsweep measured it (results/lsweep.csv,
doc/lsweep.png), and its rule, the shortest length that keeps 10 % of the 30 ns access limit in
hand at slow_cold, gives 0.25 um (design notes: read-access length).

The bitcell and one full column (sixteen cells, the RBL precharge and the sense) are drawn in a
short klayout.db script and pass the kit's DRC and LVS; every bench simulates their extracted
netlists. The periphery is hand-written transistors (schematic), the sequencer kit cells.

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

The input registers and the output latches are forced to 0 while CLAMP is high (power-down and
the wake until VDDP has settled), so no periphery node rests near mid-rail when VDDP comes up.

## Results

Runs on this machine on 2026-12-24, all at the locked corners (typ tt 0.7 V 27 C; slow_cold ss
0.7 V 0 C; fast_hot ff 0.9 V 85 C, rows marked 0.7 V run it at 0.7 V; sf_cold sf 0.7 V 0 C;
fs_hot fs 0.7 V 85 C), with the extracted bitcell and column and the schematic periphery:

- **[A]** `make check` (`signoff run` whole on signoff/ankerbit.toml, bitcell.toml and
  column.toml) on commit 0efda18: macro, seqpd, snm, bitcell and column configurations. Its
  column runs used a 3 ns largest step, since replaced (see [B]); its pdcur run stopped (see [C]).
- **[B]** `signoff sim signoff/ankerbit.toml column --corner typ,slow_cold,fast_hot,sf_cold,fs_hot
  --samples 0` and `... column --corner fast_hot,slow_cold --samples 10 --at vdd=0.7`, in a
  scratch copy of commit 0efda18 with the column deck's largest step at 0.5 ns (gear; since
  replaced, see [D] and [M]).
- **[C]** the committed pdcur deck (bare pin ramps) at typ, 0.8 V, run as a scratch bench
  (`signoff sim ... --corner typ --at vdd=0.8`) in a scratch copy of commit 0efda18; [A]'s pdcur
  run, with the rounded ramps, had stopped on 'timestep too small' (design notes).
- **[D]** the column deck with trap and a 0.5 ns largest step (commit 110174f) on a scratch copy of commit
  1b64815 with the deck's method line set to trap: `signoff sim signoff/ankerbit.toml column --corner typ,slow_cold,fast_hot,sf_cold,fs_hot
  --at vdd=0.7`, `... column --corner fast_hot --samples 10 --at vdd=0.7`, `... column --corner
  slow_cold --samples 10 --at vdd=0.7` and `... column --corner typ --at vdd=0.6`. Every run went
  through. Worst access among the samples: 26.68 ns (slow_cold sample 6).
- **[M]** make mc (results/mc.md, clean clone of commit 08741e9, the column deck at a 0.25 ns
  largest step): 50 samples each at fast_hot, slow_cold and sf_cold, 0.7 V: fast_hot 49 of 50
  measured (stopped: sample 48), 0 misreads, 0 write failures, worst read-1 margin 226.9 mV
  (sample 38), worst access 7.73 ns (sample 15), worst write 0.56 ns (sample 36); slow_cold 50 of
  50 measured, 0 misreads, 0 write failures, worst read-1 margin 315.5 mV (sample 35), worst
  access 28.40 ns (sample 15), worst write 4.80 ns (sample 19); sf_cold 50 of 50 measured, 0
  misreads, write failures in 2 samples (9, 19), worst read-1 margin 276.9 mV (sample 38), worst
  access 15.89 ns (sample 15), worst write 11.38 ns (sample 27). The same signoff runs gave the
  nominal column at those three corners: fast_hot access 7.48 ns, read-1 margin 256.8 mV, write
  0.41 ns, 0 misreads, 0 write failures; slow_cold access 24.90 ns, read-1 margin 334.4 mV, write
  2.39 ns, 0 misreads, 0 write failures; sf_cold access 14.21 ns, read-1 margin 296.5 mV, write
  1.57 ns, 0 misreads, 0 write failures.
- **[E]** `signoff sim signoff/ankerbit.toml column --corner typ,fs_hot --at vdd=0.7` and `...
  column --corner typ --at vdd=0.6` on a clean clone of commit 7a169c8 (the column deck of [M]):
  the runs of CI's column set that [M] does not hold. typ: access 12.64 ns, margin 328.4 mV;
  fs_hot: 11.26 ns, 334.1 mV; typ at 0.6 V: 0 misreads, 27.19 ns; cpu_s 487-517 (eleven runs on
  8 cores).
- **[L]** make lsweep (results/lsweep.csv), **[S]** make dffsh (results/dffsh.md).

The last line of [A] for signoff/ankerbit.toml was `SIGNOFF FAIL`: its column runs at the old
3 ns step (the fast_hot run among them) and its pdcur run stopped on 'timestep too small', which
the pending list did not hold. The committed decks are those of [C] and [M]: the column deck of
[D] with its largest step at 0.25 ns, which carried the thirteen fast_hot mismatch samples that
had stopped at 0.5 ns (design notes: the stops of make mc at fast_hot). The whole CI run on the
submission of commit be38ab1 (the decks of [C] and [D]) passed in 5,122 s: `make check`, which fails
when a configuration's `signoff run` fails, exited 0; its output was not kept.
signoff/pending lists what is open. Nothing here is `SIGNOFF PASS` for the macro: it is not
signed off.

| row (specification) | limit | worst figure | where | run | state |
|---|---|---|---|---|---|
| function: macro words read wrong (every corner) | 0 | 0 at all five corners | - | A | met |
| function_typ | 0 | 0 | typ | A | met |
| wakeup | <= 500 ns | 256.07 ns | slow_cold | A | met |
| wakeup_data | 0 | 0 at all five corners | - | A | met |
| read1_margin (column, 0.7 V) | >= 100 mV | 256.8 mV | fast_hot | M | met (extracted column) |
| read_access (column, 0.7 V) | <= 30 ns | 24.90 ns (0.5 ns step: 24.86 ns trap [D], 25.97 ns gear [B]) | slow_cold | M | met (extracted column) |
| mc_misreads (10 samples at fast_hot and at slow_cold) | 0 | 0 in all 20 samples (samples 1-10 of [M]) | - | M | met (extracted column) |
| mc_write_fails | 0 | 0 in all 20 samples | - | M | met (extracted column) |
| mc_read1_margin | >= 30 mV | 235.2 mV | fast_hot sample 6 | M | met (extracted column) |
| make mc, 50 samples a corner (DR-12) | as the three rows above | fast_hot: 0 misreads, 0 write failures, 226.9 mV; slow_cold: 0, 0, 315.5 mV; sf_cold: write failures in 2 of 50 samples | - | M | not met: sf_cold writes (pending mc-sf-cold-write) |
| hold_snm (extracted cell, 0.7 V) | >= 120 mV | 278.1 mV | fs_hot | A | met |
| pd_current (typ, 0.8 V) | <= 100 nA | 5.13 nA (VDDP rests at 26 mV) | typ | C | met |
| read_0v6 (stretch, typ 0.6 V) | 0 | 0 misreads (access 27.19 ns) | typ | E | met (stretch) |
| edge_order (project, DR-3) | 0 | 0 | every corner | M, E | met |
| pd_accepted_access (project, second review case 1) | 0 | 0 | every corner | A | met |
| rbl_cap (column configuration, architecture budget) | <= 30 fF | 21.26 fF | slow_cold | A | met; DRC 0 errors, LVS match |
| hold_snm (bitcell configuration) | >= 120 mV | 278.1 mV | fs_hot | A | met; DRC 0 errors, LVS match |
| model_agreement, logic_bench, logic_reset, the flow rows | | - | - | - | open: not built yet (next issue) |

Other figures of the same runs: sense trip 295.7-361.3 mV over the corners (B); RBL droop in the
read-1 at fast_hot 64.2 mV (B); the latch's input trip (on RBL) 1.5-4 mV above the sense trip (B);
write of a cell 2.36 ns at slow_cold (B; sf_cold 1.58 ns; DR-12 budget 25 ns); read access at
typ 0.6 V 28.11 ns (B; 27.19 ns at 0.25 ns, E); Q hold after the CLK fall 0.76 ns at least, at fast_hot (A, seqpd);
register window at the pins: setup 0 ns, hold 1.8 ns (S); cell write margin 66.9 mV at sf_cold (A,
snm); macro access 18.45 ns at slow_cold (A, CLK pin to the last
Q crossing); inrush 1.33 mA at fast_hot (A, budget 2 mA); least VDDP while READY = 1 673.1 mV at
fs_hot (A, VDD - 26.9 mV); wake-current peak 283.6 uA and charge 1.66 pC at fast_hot (A);
power-down charge per CLK period 0.018 fC (C, budget 0.2 fC).

Run time (cpu_s, ngspice analysis time a run, with the machine fully loaded): column 326-514 s at
slow_cold and 274-504 s at fast_hot (M, trap, 0.25 ns largest step, eight to eleven runs on 8
cores; 177-257 s at 0.5 ns in [D]), macro 4,840-5,225 s (A), pdcur 2,122 s (C), seqpd 40-53 s (A),
snm 1-3 s (A), colcore about 24 s, dffsh 650-710 s a corner (S, outside CI). The last whole CI run
(`bash .ci/run` on the submission of commit be38ab1) passed in 5,122 s of wall time on 8 cores:
over the specification's 30-minute aim (signoff/pending, ci-time), with the macro bench as the
long pole (design notes: what the macro's time points cost). The commits after it set the column
deck's largest step to 0.25 ns, which is expected to add about ten minutes to CI (26 column runs
of about 180 s more each, on 8 cores), and record [M] and [E]; no whole CI run of them was made in
the session that made them.

## Set-up and use

Two commands do all the set-up and the work on a fresh machine of the project's kind (chip:
ngspice, Yosys, OpenROAD with the kit's stock flow under $FLOW_HOME, Icarus Verilog, KLayout's
Python module, the IHP SG13G2 kit under $PDK_ROOT, and the sign-off command `signoff`):

    make typ      # the main job: the routed sequencer and the drawn core, then the whole-macro
                  # bench at the typical corner
    make check    # the tests: the sequencer through the stock flow and the drawn core from
                  # source, the layout rule script's tests, `signoff run` whole on each
                  # configuration in signoff/, then the list of open items

`.ci/run` installs what the project's own scripts use and calls `make check`. Other targets,
each writing its record with the command and commit that made it:

    make flow       # the sequencer through the kit's stock OpenROAD flow (build/flow/), its
                    # routed-netlist check and the routed netlist as SPICE
    make model      # the model bench at every corner        -> results/model.csv
    make logic      # the sequencer's testbench around the model and its reset test (Icarus)
    make datasheet  # tables and plots of the last make check -> doc/datasheet.md, doc/*.png
    make lsweep     # read-access length sweep   -> results/lsweep.csv, doc/lsweep.png
    make dffsh      # register setup and hold    -> results/dffsh.md
    make mc         # 50 mismatch samples of the column at fast_hot, slow_cold, sf_cold -> results/mc.md
    make corners    # every bench at every corner -> results/corners.md
    make crossings  # each block's shortest bench at slow/cold and fast/hot, 0.7 and 0.9 V
    make layout     # the drawn bitcell and column (build/layout/*.gds, doc/column_layout.png)
    make pex        # DRC, LVS, extraction and the row of each drawn block

**signoff** is the project's sign-off: a tool on this machine that the project needs and does
not contain. It runs the benches at the locked corners, runs DRC, LVS and extraction on the
drawn blocks, and holds each figure to the specification's limits. Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending, the list of what is not met or not built yet, which `make check` prints.

## Pins

| pin | dir | meaning |
|---|---|---|
| VDD, VSS | supply | always-on supply 0.7-0.9 V, the only supply pin |
| CLK | in | 10 MHz; high phase (50 ns) = access, low phase = precharge |
| CE, WE | in | access enable; 1 = write, 0 = read; sampled at CLK rise |
| A[3:0], D[15:0] | in | word address and write data, sampled at CLK rise. Drive them at CLK fall. Window at the pins (make dffsh, results/dffsh.md, slow_cold and fast_hot only): setup 0 ns (measured -0.73 ns at slow_cold, -0.18 ns at fast_hot: the register's clock comes through the PCLK gate, later than the pin), hold 1.8 ns (measured 1.77 ns at slow_cold, 0.29 ns at fast_hot) |
| Q[15:0] | out | read data, valid t_acc after the CLK rise of a read, held through later write and idle cycles; 0 while READY = 0. If PD rises during or after a read, Q is cleared a flop delay after the next CLK fall: capture Q by the read's own CLK fall. Hold after that fall: 0.76 ns at least (seqpd q_hold_ns, fast_hot; 5.88 ns at slow_cold) |
| PD | in | 1 = power down, asynchronous; held 1 while VDD comes up |
| READY | out | 1 = the access sampled at this CLK rise is carried out |

## Area of the drawn core

From `signoff run signoff/bitcell.toml` and `signoff/column.toml` (LVS, run [A]): the bitcell's
pitch is 2.83 x 2.97 um = 8.41 um2 (its bounding box with the shared rails, ties and well
overhang, as signoff gives area_um2: 11.51 um2; the architecture's budget is 8 um2, missed by
5 %); the column, sixteen cells with the precharge and sense at the foot, is 3.12 x 50.74 um =
158.3 um2, with 104 fF of extracted wiring (RBL 15.8 fF, WBL 19.8 fF, WBLB 21.0 fF). Two of the
kit's rules that the kit's deck does not cover this way are measured on the drawn GDS by
scripts/layout_rules.py (make layout): LU.b, every N+ area outside a well within 20 um of a
substrate tie (largest distance 2.54 um), and the spacing beside wide Metal1 to TopMetal2 lines
(0 violations); its tests (make layout-test) give 12 passed, 0 failed. doc/column_layout.png
shows the column.

## What is not checked

- No feedback amplifier or self-biased block exists, so there is no stability or start-up case.
- The periphery (registers, decoder, wordline drivers, control, write drivers, latches, header)
  is not drawn: its wiring is estimated (column bench) or absent (macro).
- The mismatch rows run 10 samples at fast_hot and slow_cold in CI; make mc runs 50 at fast_hot,
  slow_cold and sf_cold outside CI ([M]). At sf_cold it found writes of a 1 that fail under
  mismatch (2 of 50 samples): DR-12 is open and the cell's write is to be strengthened
  (signoff/pending, mc-sf-cold-write). One fast_hot sample stops on 'timestep too small'
  (make-mc).
- make corners and make crossings were not recorded on this state (signoff/pending).
- The stock flow's own `make lvs` fails as installed, and signoff's LVS is not asked of the
  logic, so the routed sequencer has no LVS. The benches simulate its routed netlist as kit-cell
  SPICE, and the flow's check confirms its CLK and QC loads (DR-9, DR-10).
- The kit's Liberty covers 1.08 to 1.32 V only. The flow's slack is taken there, and the
  sequencer's timing at 0.7 to 0.9 V comes from its transistor benches (seqpd, modes, macro).

## Files

- spice/: one block a file: ankerbit_bitcell, _precharge, _sense, _column, _dff, _decoder,
  _wldrv, _ctrl, _wdrv, _latch, _header and the top ankerbit.
- layout/ankerbit_layout.py: the drawn bitcell and column (klayout.db); layout/Makefile.layout
  (make layout, pex, layout-test); scripts/layout_rules.py (LU.b and wide-metal spacing).
- rtl/ankerbit_seq.sv: the power-down and wake-up sequencer. flow/: its synthesis to kit cells
  (synth.tcl, make netlist), the stock OpenROAD flow (flow.sh, config.mk, ankerbit_seq.sdc and
  the flow's hooks, make flow), the routed-netlist check (check_routed.tcl), the SPICE writer
  (spice.tcl, Yosys write_spice) and the flow bench's figures (flow_figures.py).
- model/ankerbit.sv: the timed real-number model of the macro; model/ankerbit_read_tb.sv, the
  read that the model bench times; model/Makefile.model and model_table.py (make model);
  bench/model_fit.py and bench/model_*.sp, the model bench.
- tb/: the sequencer's testbench around the model (ankerbit_tb.sv), its reset test
  (ankerbit_seq_reset_tb.sv) and run_tb.py, which runs both on the RTL and on the routed netlist.
- bench/: the ngspice decks and their post scripts: column, snm, macro, pdcur, seqpd, dffsh,
  modes, colcore (the drawn column alone), lsweep_stack; bench/pins.sp, the pin driver of every bench.
  bench/macro.sp, bench/pdcur.sp and bench/macro_sched.py are generated by bench/gen_macro.py.
- signoff/: ankerbit.toml (the macro's configuration), ankerbit.limits.toml (the locked limits,
  an equal copy), bitcell.toml and column.toml (the drawn blocks, kind analog), pending.
- scripts/: lsweep.py, mc.py, records.py (corners, crossings), the records' generators.
- results/: recorded runs (lsweep.csv, dffsh.md, mc.md, model.csv). tests/: the layout rule
  cases' generator (tests/cases/layout) and the planted faults (tests/faults), each a patch that
  signoff applies to a copy of the project.
- scripts/datasheet.py and doc/datasheet.in.md: make datasheet.
- doc/: datasheet.md (the user guide, generated), design-notes.md (design failures, causes and
  fixes, the step and lsweep tables), design_review.rst (every review finding with the test
  that shows it handled), the PNG plots.
