# ankerbit

ankerbit is a 256-bit 8T SRAM hard macro, 16 words of 16 bits, on IHP SG13G2 sg13_lv devices:
the always-on frame-statistics buffer of a low-power image sensor. It reads its worst pattern
correctly at 0.7 V, keeps its data in power-down at no more than 100 nA, and wakes in no more
than 500 ns. It runs from 0.7 to 0.9 V (nominal 0.8 V), 0 to 85 C, on a 10 MHz clock. Its
read port uses channel-length biasing: the read-access transistor is longer than the kit
minimum (0.20 um in this first cut; see the design notes on what the kit does with longer L).

This is the first cut: every block as hand-written transistors, the sequencer as kit cells,
simulated whole in ngspice. No block is drawn yet.

## Block diagram

```
  always-on, VDD                         gated periphery, VDDP                     array, VDD
 ┌──────────────────────────┐ SLEEP ┌───────────────────┐
 │ ankerbit_seq (kit cells) ├──────►│ ankerbit_header   ├─► VDDP to every P block
 │ asleep (static, CLK low),│ _T _M │ trickle + main    │
 │ reset synchroniser, EN,  │       └───────────────────┘
 │ clock gates, isolation   │ CLAMP ─────────────────────────────────┐
 └─▲───▲─────▲───────┬──┬───┘                                        ▼
   PD  CLK   │       │  │ PCLK = CLK∧EN   ┌─────────┐  A  ┌──────────────────┐ RWL, WWL ┌───────────────────┐
             │       │  └────────────────►│ dff ×22 ├────►│ decoder, wldrv×16├─────────►│ column ×16        │
             │       │  CE WE A D ───────►│         │     │ (+ clamps)       │          │  16 bitcells      │
             │       │                    └──┬───┬──┘     └──────────────────┘          │  precharge, sense │
             │       ▼                       │   └── D ─► wdrv ×16 ── WBL, WBLB ───────►│                   │
             │   READY, Q[15:0]              └─► ctrl ── PCB, RDEN, WREN, LE ──────────►│                   │
             └────── QC[15:0] ◄────── latch ×16 (inverting) ◄────── SO ◄───────────────┴───────────────────┘
```

## Results

Two runs made these figures, both on this machine on 2026-12-23, schematic netlists (no block
is drawn yet), at the locked corners (typ tt 0.7 V 27 C; slow_cold ss 0.7 V 0 C; fast_hot
ff 0.9 V 85 C, rows marked 0.7 V run it at 0.7 V; sf_cold sf 0.7 V 0 C; fs_hot fs 0.7 V 85 C):
**[A]** the full `signoff run signoff/ankerbit.toml` of commit 1837a15 (what `make check` runs;
its column, snm, pdcur and seqpd decks are unchanged since); **[B]** `signoff sim
signoff/ankerbit.toml macro --corner typ,slow_cold,fast_hot,sf_cold,fs_hot` of commit 049ee80
(the macro bench as it stands). Worst over the corners that ran; open items are in
signoff/pending with their reasons.

| row (specification) | limit | worst figure | where | run | state |
|---|---|---|---|---|---|
| function: macro words read wrong | 0 | 0 at typ, fast_hot, fs_hot | - | B | open: not measured at slow_cold, sf_cold (ngspice stops at the first wake) |
| read1_margin (column, 0.7 V) | >= 100 mV | 266.0 mV | fast_hot | A | met |
| read_access (column, 0.7 V) | <= 30 ns | 24.97 ns | slow_cold | A | met |
| mc_misreads (10 samples each at fast_hot, slow_cold) | 0 | 0 in the 19 samples that ran | - | A | open: fast_hot sample 7 stopped (convergence) |
| mc_write_fails | 0 | 0 in the 19 samples that ran | - | A | open: as mc_misreads |
| mc_read1_margin | >= 30 mV | 247.8 mV | fast_hot sample | A | open: as mc_misreads |
| hold_snm (schematic cell, 0.7 V) | >= 120 mV | 278.1 mV | fs_hot | A | met on the schematic |
| pd_current (typ, 0.8 V) | <= 100 nA | 5.09 nA (VDDP rests at 29.2 mV) | typ | A | met |
| wakeup | <= 500 ns | 252.95 ns | typ | B | open: not measured at slow_cold, sf_cold |
| wakeup_data | 0 | 0 at typ, fast_hot, fs_hot | - | B | open: as wakeup |
| model_agreement | <= 15 % | - | - | - | open: model not built |
| logic_bench, logic_reset | 0 | - | - | - | open: not built |
| flow_routed and the four flow slack rows | 0 / >= 0 ns | - | - | - | open: flow not built |
| read_0v6 (stretch, typ 0.6 V) | 0 | 0 misreads | typ | A | met (stretch) |
| edge_order (project, DR-3) | 0 | 0 | every corner | A | met |
| pd_accepted_access (project, second review case 1) | 0 | 0 at typ, slow_cold, sf_cold, fs_hot | - | A | open: fast_hot stopped (convergence) |

Other figures of the same runs: macro access 10.35 ns at typ (B); inrush 1.739 mA at fast_hot
(B, budget 2 mA); least VDDP while a wordline enable is high 675.5 mV at fs_hot (B, VDD - 24.5 mV);
sense trip 259.8-343.7 mV over the corners (A); RBL droop in the read-1 at fast_hot 80.0 mV (A);
write margin of the cell 66.9 mV at sf_cold (A); Q hold after the CLK fall when PD rises
2.41 ns at fs_hot (A); run times: column 272-383 s, macro 1899-2257 s of ngspice analysis a run (A, B).
The last line of [A] was `SIGNOFF FAIL`: it predates the pending rows for the convergence
stops. `bash .ci/run` on a clean clone of commit 049ee80 beside ../shared (2026-12-23, about
39 minutes on 8 cores) gave the same figures as [A] and [B] in all 38 runs that print figures
(cpu_s aside; compared file by file) and the same convergence stops, and ended
`SIGNOFF OPEN` (exit 0): everything that failed is on the pending list. It is not
`SIGNOFF PASS`: this first cut is not signed off.

## Set-up and use

Two commands do all the set-up and the work on a fresh machine of the project's kind (chip:
ngspice, Yosys, the IHP SG13G2 kit under $PDK_ROOT, and the sign-off command `signoff`):

    make typ      # the main job: the whole-macro bench at the typical corner
    make check    # the tests: the sequencer netlist from source, then `signoff run` whole on
                  # each configuration in signoff/, then the list of open items

`.ci/run` installs what the project's own scripts use and calls `make check`.

**signoff** is the project's sign-off: a tool on this machine that the project needs and does
not contain. It runs the benches at the locked corners and holds each figure to the
specification's limits. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that everything that failed is listed in signoff/pending, the list of what is not met
or not built yet, which `make check` prints.

## Pins

| pin | dir | meaning |
|---|---|---|
| VDD, VSS | supply | always-on supply 0.7-0.9 V, the only supply pin |
| CLK | in | 10 MHz; high phase (50 ns) = access, low phase = precharge |
| CE, WE | in | access enable; 1 = write, 0 = read; sampled at CLK rise |
| A[3:0], D[15:0] | in | word address and write data, sampled at CLK rise; drive inputs at CLK fall |
| Q[15:0] | out | read data, valid t_acc after the CLK rise of a read, held through later write and idle cycles; 0 while READY = 0. If PD rises during or after a read, Q is cleared a flop delay after the next CLK fall: capture Q by the read's own CLK fall (hold time: the seqpd bench's q_hold_ns) |
| PD | in | 1 = power down, asynchronous; held 1 while VDD comes up |
| READY | out | 1 = the access sampled at this CLK rise is carried out |

## Files

- spice/: one block a file: ankerbit_bitcell, _precharge, _sense, _column, _dff, _decoder,
  _wldrv, _ctrl, _wdrv, _latch, _header and the top ankerbit.
- rtl/ankerbit_seq.sv: the power-down and wake-up sequencer; flow/synth.tcl and
  scripts/v2spice.py turn it into build/logic/ankerbit_seq.spice (make netlist, not committed).
- bench/: the ngspice decks and their post scripts: column, snm, macro, pdcur, seqpd.
  bench/macro.sp, bench/pdcur.sp and bench/macro_sched.py are generated by bench/gen_macro.py.
- signoff/: ankerbit.toml (the configuration), ankerbit.limits.toml (the locked limits, an
  equal copy), pending (open items).
- docs/: design-notes.md (design failures, causes and fixes, what the waveforms showed),
  review.md (each finding of the plan's design review and the test that shows it handled).
  doc/design_review.rst: the cases of the second review of the plan.
