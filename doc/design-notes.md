# ankerbit design notes

Each design failure met while building the macro, with its cause and fix, and what the
waveforms of the runs showed. Figures name the run that made them.

## Kit findings

**Read-access length does not cut leakage in this kit (reverse short-channel effect).**
The specification's technique lengthens the read-access device RA to cut RBL leakage.
Measured here on sg13_lv_nmos, W = 0.3 um, 0.7 V (scratch operating-point sweep, ngspice,
the kit's mos_tt and mos_ff sections): the off current rises with L up to about 1 um, and
the on current rises too up to about 0.3 um.

| L (um) | off, tt 27 C | off, ff 85 C | on, tt 27 C |
|---|---|---|---|
| 0.13 | 3.9 pA | 0.36 nA | 12.8 uA |
| 0.20 | 11.9 pA | 1.26 nA | 18.6 uA |
| 0.30 | 28.2 pA | 2.76 nA | 19.1 uA |
| 0.50 | 51.4 pA | 4.29 nA | 15.6 uA |
| 1.0 | 67.1 pA | - | 9.8 uA |

Ion/Ioff falls monotonically with L. The first cut kept L_RA = 0.20 um and left the choice
to the length sweep; make lsweep now measures the read stack and the column itself and sets
L_RA = 0.25 um (section "Read-access length, settled by make lsweep" below). The pmos behaves
normally: its off current falls with L (31 pA/um at 0.13 um to 2.2 pA/um at 1 um, tt 0.8 V).

## Circuit failures

**Bitcell write margin at sf_cold was 39 mV (DC).** Cause: pull-up 0.15/0.13 um against a
0.30/0.13 um pass gate with WWL at VDD - 50 mV, slow nmos and fast pmos: the bitline had to
fall within 39 mV of VSS before the cell flipped (snm bench, sf_cold, write_margin_mv).
Fix: pull-up L 0.20 um (weaker, and it leaks less); the same bench then gave 66.9 mV at
sf_cold, hold SNM 295 mV (also in the full signoff run of commit 1837a15).

**Write of a 1 fails at sf_cold with mismatch (make mc, fourth round).** make mc at
sf_cold, 0.7 V (run [M] of the README, clean clone of commit 08741e9) found cells that a write
of 1 leaves at 0: samples 9, 19. In each, found by replaying the post script's write check cycle
by cycle on the sample's waveform: sample 9, row 1, cycle 4 and sample 19, row 11, cycle 14 end
their write cycle with Q = 0 V, QB = 0.70 V, and every later write of that run counts as failed
too (the check compares all sixteen cells with the expected state). The nominal sf_cold column
writes every cell (CI at 0.5 ns, and [M]'s nominal sf_cold run at 0.25 ns), and the DC write
margin there is 66.9 mV, the least of all corners (snm bench), which points at the write ratio
of the 0.30/0.13 um pass gate, with WWL at VDDP, against the 0.15/0.20 um pull-up under the
mismatch of these small devices at slow nmos, fast pmos and 0 C; this cause is not traced
further: the waveform inside the failing writes was not read. Fix: pass gates 0.46/0.13 um in
the same pitch, chosen against a wordline on VDD and a longer pull-up by the DC write margin
over 50 samples (section "Write margin at sf_cold (R15)" below).

**Sense trip read high: a bench fault, not the circuit.** The first trip measurement ramped RBL
through a switch over 100 ns and took the SO = RBL crossing; at slow_cold it gave 450.1 mV
(a full signoff run of the uncommitted first cut, column slow_cold), far above the DC trip of 289 mV that the latch's
block bench found. Cause: near threshold the inverter lags the ramp by many ns, and on a
rising ramp the lag raises the crossing. Fix: the clock stops after the last cycle, RBL ramps
up and down over 500 ns each, and the trip is the mean of the two crossings (the lag moves
them in opposite directions); slow_cold then gave 291.5 mV and a read-1 margin of 370.4 mV
(signoff sim column --corner slow_cold).

**Sense output edge is slow.** From the latch's block bench (slow_cold, RBL ramping at
0.11 V/ns): SO crosses half the supply about 3 ns after RBL passes the trip, because the
sense pmos is the kit minimum (0.15 um); RBL-at-trip to QC is 4.8 ns against the 4 ns that the
architecture gives sense, latch and isolation together. Read access still meets its limit
(23.2 ns at slow_cold, column bench); the budget miss is left for the corner work.

**Register clock-to-Q over budget.** ankerbit_dff gives t_cq 2.85 ns (Q rising) and 3.17 ns
(Q falling) at slow_cold against the 2 ns budget (block bench: 22 flops on one kit and2_1
PCLK gate, 5 fF a Q). Cause: near-threshold stages (Vth ~0.55 V at ss, 0 C, 0.65 V) and a
2.1-2.3 ns PCLK edge from one and2_1 into 22 clock pins. A first cut with every clock device
on a local two-inverter chain gave 4.3 ns; the slave pull-down now sits on CK directly, with
skewed local inverters. A PCLK buffer on VDDP (the architecture budgets 1 ns for one) would
bring t_cq to 2.1-2.3 ns; left for the corner work, since read access meets its limit.

**Output latch first cut was slow.** SO to QC took 2.7 ns at slow_cold with three unskewed
near-threshold stages; the read-0 path (input nmos 0.9 um, Y pmos 1.2 um, QC nmos 0.9 um) is
now sized up and skewed: 1.33 ns with a clean SO, 1.95 ns behind the sense inverter (block
bench).

## Bench and tool failures

**Column bench did not finish in 10 minutes.** Cause: `tran 0.05n` made 0.05 ns the largest
step (about 71,000 points for 3.6 us of 2,900 PSP devices), and the operating point with .ic
took about a minute (322 Newton iterations). Fix: `tran 1n 3700n 0 5n uic`: the cells start
from .ic, every other node at 0 V settles in the idle first 50 ns, and the step follows the
circuit (about 4 minutes at typ).

**wrdata stopped with a syntax error on the node `le`.** Cause: `le` is an operator of
ngspice's expressions. Fix: the bench names the latch-enable net lat_en.

**Read-1 access not measured: Q never moved.** Cause: with `uic`, `.ic v(qc)=0` fixes only the
output node at t = 0; the latch's loop nodes started at 0 V and settled to QC = 1, so the
read-1 made no transition. Fix: the bench sets the latch's loop nodes by .ic too.

**Convergence: 'timestep too small' at small digital nodes.** Seen first in the macro bench at
node xdut.sleep_m, t = 220-227 ns (the first wake, VDDP ramping through the trickle finger),
then in 6 of the 20 mismatch samples of the column bench (nodes aq0, aq1, xrd.ckb and the kit
and2's inner net4, at CLK edges). What was tried, on scratch copies of the failing runs:
gear at default reltol and at 1e-4 failed the macro's first wake; trapezoidal integration at
reltol 1e-4 passed it but rang (node voltages alternating in sign each step) and failed the
second wake at 174 ns; trap with xmu 0.3, gmin 1e-11 and a header split into 20 devices
failed too; removing the header's main device did not help, so the node, not the load,
was the trouble. A 20 fF wire load on SLEEP_M (the gate line along the 20 fingers, which the
schematic lacked) let gear at reltol 1e-4 through the first 800 ns of the macro; gear at
default reltol still failed there with cshunt. For the column, cshunt = 0.1 fF on every node
with gear at default reltol passed the failing sample (slow_cold sample 4) in 95 s for
900 ns, where gear at reltol 1e-4 took 128 s. Fix: the header carries the SLEEP_M wire load;
every bench sets cshunt = 1e-16; the macro and pdcur benches keep the tighter reltol.

**Run times (DR-14).** The column bench takes 272-383 s of ngspice analysis a run, against
the 3 minutes of the plan's run table; the macro bench at reltol 1e-4 takes 1899-2257 s
(32-38 minutes) where it ran, against 12 (the two runs named in the README's results). The
whole `signoff run` on 8 cores took about 36 minutes of wall time (2096 s for the spec check),
above the 30 minutes that CI aims at. Cutting it (a coarser reltol once the convergence stop
is understood, fewer write cycles in the macro's first phase) is left to the corner records.

**pdcur: signoff took the sequencer's schematic view.** A bench run at another supply than
its corner (pdcur at vdd = 0.8 V) asked for the sequencer's schematic, and the [[cell]] had
only a netlist key. Fix: the same generated file is named as its schematic too.

**Power-down current accuracy.** The sequencer alone read 2.44 nA at reltol 1e-4 with a false
current into the CLK source, and 1.95 nA at 1e-5 and 1e-6 (block run of the gate netlist,
tt 0.8 V). Fix: the pdcur bench runs at reltol 1e-5.

**seqpd counted every accepted access as cut short.** Cause: its post script required PCLK
above VDD/2 2 ns after the CLK rise, but the kit and2 takes about 3 ns at slow_cold; the
waveform showed PCLK high for the whole 50 ns phase. Fix: PCLK is judged 10 ns after the rise.

**Sequencer synthesis and simulation** (from the sequencer's first cut): a Tcl error from
`t:$*` in the Yosys script (fix: braced patterns); Icarus refused nets driven by cell
outputs declared `logic` (fix: `wire`); CLK on the and2's bottom nmos (pin B) drew 3.06 nA
against 1.95 nA on pin A, because the internal node is pushed below VSS each cycle (kept on
A); the kit's Verilog cell library does not compile in Icarus 13 as a whole (a timing
construct in unused cells), so an Icarus bench compiles only the used cells.

**SNM post script** (first cut): a healthy lobe read 0 mV at slow_cold because the stable
points sit at the sweep ends and only two crossings showed (fix: each lobe is the largest
diagonal distance of its sign); a cell that the write sweep could not flip voided the hold
row too (fix: sweep WBL to -0.1 x VDD, and leave write_margin_mv out with a note if it
still does not flip).

**Records on a loaded machine** (fourth round). make mc, make crossings and make corners were
started together on a clean clone of commit 08741e9, about fifty ngspice runs on 8 cores, since
records.py then started every bench at once. signoff's time limit of a bench is wall time, so 8
of make mc's 50 fast_hot samples (limit 15 minutes) and 9 of the 20 crossing runs (column; dffsh
at 0.7 V, 30 minutes; pdcur, 60 minutes) stopped on it: a load fault, not the circuit's. One
crossing stop was the circuit's numerics: pdcur at fast_hot, 0.9 V, 'timestep too small' at
1.45174 us, node xpclk.net1 (the CLK pin's buffer; pdcur keeps the bare pin ramps). The three
records were thrown away (make mc and make corners stopped unfinished). Fix: records.py runs one
`signoff sim` a bench and corner with one job, at most JOBS (the cores) at a time, the macro and
pdcur first; make mc was then rerun (-j 8); make crossings beside it (JOBS=2) was stopped after
about 12 minutes to let make mc finish (a column run at 0.25 ns took about 490 s
with ten runs on 8 cores). The crossing runs that had finished are valid figures (the load
changes time, not results): snm at slow_cold and fast_hot, 0.7 and 0.9 V (hold SNM 279.8 to
408.3 mV, write margin 83.8 to 297.9 mV), seqpd at the same four (6 accepted, 0 cut, Q hold 0.76
to 5.88 ns), and dffsh at 0.9 V (slow_cold: setup -0.34 ns, hold 0.62 ns, t_cq 1.28 / 1.31 ns).

## Waveforms read: one macro run at typ

Read from the macro bench at typ of the full signoff run of commit 1837a15 (build/signoff/ankerbit/
spec/macro/typ, mac1.txt, phase 1), at the points below; the figures of that run were
errors 0, wake_ns 252.94, wake_errors 0, access_ns 10.389, inrush_ma 0.121, vddp_min_mv 680.3.

- Wake from power-up, PD falling at 151 ns (1 ns after a CLK rise): asleep cannot clear while
  CLK is high, so SLEEP_T falls at 200.6 ns, at the CLK fall. The trickle finger takes VDDP
  from 0.09 V to 0.47 V in 4 ns and to 0.57 V by 230 ns, where the periphery, waking from
  0 V, draws enough to hold it; SLEEP_M falls at 252.4 ns (first synchroniser edge) and VDDP
  is at 0.70 V by 260 ns. CLAMP falls at 352.4 ns (second edge), a cycle after VDDP settled;
  READY rises at 401.9 ns (the CLK fall after), 250.9 ns after PD. The first PCLK rise is at
  450.9 ns and the first write wordline (row 0) is high from 457.4 to 504.1 ns. The peak VDD
  current in the wake is 75 uA.
- Read of row 0 (0x5555) at the CLK rise at 2050 ns: RWL0 is high from 2057.9 to 2104.4 ns
  (it falls after the CLK fall, after the latch closed). RBL of column 0 (a stored 1) sags
  from 0.700 V to 0.687 V over the phase and is precharged back by 2110 ns. Q0 rises to 1.
  Q1 (a stored 0) first rises, because the latch opens while RBL is still precharged, then
  falls once RBL1 crosses the trip: the read-0 glitch that the architecture's access
  definition (last crossing of half the supply) allows for.
- Worst-leakage read of row 15 (0xFFFF, rows 0-14 at 0x0000) at 5250 ns: RBL15 is pushed up
  to 0.711 V by the read wordline's edge and is 0.709 V at the sensing edge: at typ the
  leakage of the fifteen rows is not visible within the phase.
- Power-down in idle cycle 53 (PD rising at 5360 ns, in the high phase): READY falls at
  5401.96 ns (the CLK fall at 5400 ns plus the flop), SLEEP_T rises at 5404.1 ns and CLAMP at
  5405.7 ns, in that order, after the access phase ended.

## Corners, mismatch, run time and the drawn core (second round)

Figures below name their runs: `signoff sim` commands at the corner named, on the tree of this
round, on a machine loaded with up to nine simulations at once (so cpu_s runs high), unless a
README run is named.

### Read-access length, settled by make lsweep

make lsweep (scripts/lsweep.py) runs, for L_RA = 0.13, 0.15, 0.18, 0.20, 0.25, 0.30, 0.50 and
1.0 um, a scratch copy of the project with only XRA's length changed: the read stack's on current
(slow_cold, RWL = RBL = VDDP, QB = 1) and one unselected row's RBL leakage (fast_hot), and the
column bench's read1_margin_mv at fast_hot and access_ns at slow_cold, all at 0.7 V. The drawn
cells hold one length, so the sweep simulates the schematic cells and puts the drawn column's
wiring back as capacitors (RBL 15.8 fF, WBL 19.8 fF, WBLB 21.0 fF from the column's extraction,
and 12 fF of wordline metal a line). results/lsweep.csv and doc/lsweep.png hold the figures:

| L_RA (um) | 0.13 | 0.15 | 0.18 | 0.20 | 0.25 | 0.30 | 0.50 | 1.0 |
|---|---|---|---|---|---|---|---|---|
| stack on current, slow_cold (uA) | 1.86 | 2.24 | 2.66 | 2.84 | 3.12 | 3.25 | 3.32 | 2.99 |
| one row's RBL leakage, fast_hot (nA) | 0.35 | 0.53 | 0.92 | 1.22 | 1.98 | 2.67 | 4.17 | 4.43 |
| read-1 margin, fast_hot (mV) | 308.5 | 302.5 | 289.8 | 280.1 | 255.6 | 234.3 | 188.9 | 180.6 |
| read access, slow_cold (ns) | 29.65 | 28.72 | 27.56 | 27.09 | 26.65 | 26.46 | 26.38 | 27.43 |

Rule: the shortest length (least leakage, largest read-1 margin) whose slow_cold read access
keeps 10 % of the 30 ns limit in hand (at most 27 ns): L_RA = 0.25 um. In this kit the longer
device buys read current (the reverse short-channel effect lowers its threshold up to about
0.5 um) and so access time; it costs leakage and read-1 margin, the opposite of what the
technique does in the 65 nm paper. The 0.13 um slow_cold point stopped on 'timestep too small'
at 1 ns largest step and was rerun at 0.5 ns (see the column step table). An earlier sweep on
the first-cut control block, before the access repairs below, gave 31.4 ns at 0.13 um and chose
0.25 um by a 29.5 ns rule; a sweep on the repaired control block with the schematic column's
lighter RBL (no wiring) chose 0.13 um, which then read in 30.4 ns with the extracted column:
the wiring has to be in the sweep.

### Column bench repaired (R1 to R4)

- R1, under-loaded control lines. Each block now carries the next stage it drives in the macro,
  as subcircuit instances with m (fifteen more registers on PCLK, latches on LE, precharge gates
  on PCB, fifteen cells on each wordline: the same devices in parallel, one mismatch draw a
  group), and each long net its estimated wire at 0.2 fF/um (PCLK 22 fF, LE 14, PCB 14, RDEN 9,
  WREN 9, SELB 2, register outputs 2-4, QC 10, pins 2-4). With these loads the first cut read in
  30.46 ns at slow_cold, over the limit (column block run).
- Sense too slow for a read-0: the minimum 0.15 um sense pmos raised SO 2.4 ns after RBL crossed
  the trip. Scratch sweep at ss, 0 C (RBL at 0.29 V to QC): 4.13 ns at 0.15/0.60 um, 3.27 at
  0.45/0.90, 2.99 at 0.60/0.60; DC trips 289, 313, 328 mV. Fix: 0.60/0.60 um.
- R2: every pin, CLK included, through the kit's buf_1 (bench/pins.sp) on its own supply,
  fed by a 1 ns ramp through 10 kOhm into 20 fF.
- R3: after every write Q and QB of all sixteen cells are checked once WWL is below 10 % and
  before the next CLK rise; every write flips its cell (rows 0..13 are preset to 0, rows 14 and
  15 written with alternating data, then the complement written into all sixteen rows), so a
  write into another row leaves two cells wrong. Write-0 is exercised on rows 14 and 15 only.
- R4: read1_margin_mv is RBL at LE's fall less the sense trip. The latch's own input trip,
  measured on RBL in the same run (the clock held high and RBL ramped), lies 1.5 to 4 mV above
  the sense inverter's: the sense's gain makes the two coincide.

### Read access over the limit with the extracted column

The column bench with the R1 loads, the pin buffers, the 0.60 um sense pmos and the extracted
column (first integration, slow_cold) gave access_ns 33.85 ns against 30. Edges of the read-0
from the CLK pin (ns): LE +14.3, RDEN +18.9, RWL15 +23.1, RBL at the trip +27.8, SO +30.6,
QC +32.5, Q +33.8. Causes: RDEN followed LE through two inverters, so LE's sixteen-latch load
sat in the access path (4.6 ns); the RDEN and read-wordline drivers were sized for the
schematic's lighter wordline (4.2 ns from RDEN to RWL); the extracted RBL is 21.6 fF where the
schematic carried 5 fF of wire. Fixes, each measured in the same bench at slow_cold (L_RA 0.20):
RDEN = (CKd & RD) | LE, rising beside LE and falling only once LE is low (31.51 ns, order_faults
0); RDEN driver 2.4/1.2 um, read-wordline NAND nmos 0.9 um and driver pmos 2.0 um (29.45 ns); the
bench's wordline wire estimate cut to the driver-to-array run, since the drawn cells now carry
the wordline metal (27.96 ns); the LEB NAND at 0.9 um (27.43 ns).

### Column subcircuit could not be compared with its layout

It carried three ideal wire capacitors, which LVS refuses. Fix: the column holds devices only;
the bitline wire estimates moved to the levels above (top cell, column bench) and left them when
the extracted column came in.

### Convergence at the pin ramps (every bench)

With R2 every bench stopped now and then on 'timestep too small' at a node of the CLK pin's
buffer or of the kit and2 behind it (xpck.net1, xpclk.net1, xpclk.net4, xbclk.net1), at a corner
of the stimulus ramp, whatever the largest step:

| bench | largest step | corner, sample | result |
|---|---|---|---|
| seqpd | 1 ns | slow_cold | stopped at xbclk.net1, 2.055 us (a CLK rise) |
| seqpd | 0.5 ns | every corner | passed, about 42 s a run |
| column | 5 ns | fs_hot | stopped at xpclk.net4, 756.5 ns |
| column | 5 and 5/0.1 ns print | typ 0.6 V | stopped at xpck.net1, 308.7 ns |
| column | 3 ns | fast_hot sample 2 | stopped at xpck.net1, 300.14 ns, inside a pin edge |
| column | 3 ns | slow_cold samples 4, 9 | stopped at xpck.net1 (367.8 ns), xpclk.net4 (1267.5 ns) |
| column | 2 ns | slow_cold sample 9 | stopped at 1071 ns |
| column | 1 ns | lsweep L_RA 0.13, slow_cold | stopped at xpclk.net4, 1.067 us |
| column | 0.5 ns | lsweep L_RA 0.13, slow_cold | passed, cpu_s 193 |
| macro | 5 ns, reltol 1e-4 | fast_hot | stopped at xpclk.net1, 3899.8 ns (phase 1) and 1699.8 ns (phase 2) |
| macro, rounded ramps | 5 ns, reltol 1e-4 | all five corners | passed (run [A] of the README) |
| column, rounded ramps | 3 ns | fast_hot nominal; fast_hot sample 4; slow_cold samples 3, 5 | stopped at xpd.net1 (1.156 us), xpclk.net4, xpck.ain (run [A]) |
| column, rounded ramps | 0.5 ns | five corners, typ 0.6 V, slow_cold samples 1-10, fast_hot samples 1-3, 5, 7-9 | passed (run [B]) |
| column, rounded ramps | 0.5 ns | fast_hot samples 4, 6, 10 | stopped at xpclk.net4 (155.9, 455.7 ns), xpck.net1 (1855.8 ns) |
| column, rounded ramps, trap | 0.5 ns | five corners, typ 0.6 V, slow_cold and fast_hot samples 1-10 | passed (run [D] of the README) |
| column, rounded ramps, trap | 0.5 ns | fast_hot samples 11-50 (make mc) | 10 of 40 stopped at xpclk.net4 or xpck.net1: open |
| column, rounded ramps, trap, itl4 100 or gmin 1e-10 | 0.5 ns | fast_hot samples 13, 16 (to 700 / 400 ns) | stopped as before, at the same time to six digits |
| column, rounded ramps, gear, itl4 100 | 0.5 ns | the 13 fast_hot samples that stopped (4, 6, 10, 13, 14, 16, 17, 24, 26, 27, 36, 44, 45) | 5 stopped (4, 6, 17, 36, 44) |
| column, rounded ramps, trap, xmu 0.4 | 0.5 ns | the same 13 | 3 stopped (4 at xpck.ain, 10 and 17 at xpclk.net4) |
| column, rounded ramps, trap, 1 fF on each pin buffer's net1 and on the PCLK and2's net4 | 0.5 ns | the same 13, with 1 and 2 | 3 stopped (14, 17, 24) |
| column, rounded ramps, trap, cshunt 1 fF on every node | 0.5 ns | the same 13, with 1 and 2 | all passed, but access 1.2-1.5 ns slower and read-1 margin 16-17 mV lower: an added load, not kept |
| column, rounded ramps, trap | 0.25 ns | the same 13 | all passed (kept: the committed deck) |
| column, rounded ramps, gear | 0.25 ns | 4, 6, 10, 14, 17, 24, 36, 44 | all passed; figures within 0.07 ns and 0.1 mV of trap's |
| column, rounded ramps, trap | 0.25 ns | make mc: 50 samples at fast_hot, slow_cold and sf_cold (run [M]) | fast_hot sample 48 stopped at xpck.ain, 1.10227 us; none at slow_cold and sf_cold: open |
| pdcur, rounded ramps | 5 ns and 1 ns, reltol 1e-5 | typ 0.8 V | stopped at xpclk.ain, 204 ns and 4.3 ns |
| pdcur, bare ramps | 5 ns, reltol 1e-5 | typ 0.8 V | passed: ipd_na 5.13, cpu_s 2,122 (run [C]) |

Cause: the ideal source's ramp has corners (a step in its slope) that the buffer's first stage
turns into a kink the integrator cannot follow once it has taken a long step up to the corner.
Partial fix: the stimulus reaches each pin buffer through 10 kOhm into 20 fF (a 0.2 ns time constant
against the 1 ns ramp), which rounds the corners as a real driver's output is rounded; the pin
still sees the kit buffer's own edge. With it the seqpd bench passed every corner at 5 ns
largest step in 22-31 s (against 42 s at 0.5 ns without it), and the macro passed all five
corners at 5 ns, fast_hot included. It is no cure: in pdcur the rounding node itself became the
stopping node, so pdcur keeps the bare buffer, and the column still stops in three of ten
fast_hot mismatch samples at 0.5 ns. The stops move between neighbouring nodes of the CLK path
as the step, the sample and the stimulus change, which points at the integrator meeting the
kit cells' fast internal edges rather than at one circuit fault; they stay listed as open.

A slip on the way: the first version of the rounding in bench/pins.sp named its inner node `a`,
which SPICE reads as the port `A` (names are case-blind), so the resistor was shorted and only a
20 fF capacitor hung on the ideal source; the macro deck's .ic on `xpclk.a` then stopped every
macro run at parse ('IC on non-existent node', '.ic syntax error'). Fix: the node is `ain`. The
column runs made with the slip (five corners and ten slow_cold samples at a 3 ns largest step,
all passing, slow_cold samples 4 and 9 among them) therefore show that 3 ns passes with bare
ramps on the column as it now stands (extracted column, L_RA 0.25 um, the repaired control
block); the rounding is kept there for the same reason as elsewhere.

### The pin's rounding capacitance

CI on a clean clone of commit bae041e (the address registers and the column's trtol = 1) ran
every column run, but the macro at fast_hot stopped in phase 1 at 2300.35 ns on 'timestep too
small' at xpclk.ain, the CLK pin's rounding node. The column's fast_hot sample 3 had stopped at
the same kind of node, 0.35 ns into a CLK edge (100.7 ns), before trtol = 1. Scratch copies of
the macro's fast_hot run folder, three ngspice runs side by side beside make mc:

| change | phase 1 | phase 2 |
|---|---|---|
| none (CI) | stopped at 2300.35 ns, xpclk.ain | ran |
| largest step 2 ns instead of 5 ns | ran, 1712 s | stopped at 600.355 ns, xpclk.ain |
| trtol = 1 | stopped by hand after 40 minutes, unfinished | - |
| 40 fF in the pin's rounding RC instead of 20 fF | ran, 1576 s | ran, 604 s |

With 40 fF the fast_hot macro read 0 errors, a wake of 250.19 ns and 0 wake errors, and the
column's sample 3 had also run through to 400 ns with it. bench/pins.sp now rounds every pin
through 10 kOhm into 40 fF (0.4 ns against the 1 ns ramp), in every bench that uses it; the
pin still sees the kit buffer's own edge. Why the rounding node stops was not traced. As before,
the change moves the stops rather than proving them gone, so each CI run is the check.

### Modes bench under trap

CI on a clean clone of commit cb74aa7, the first with 40 fF in the pin's rounding RC, ran the
macro at all five corners but stopped the modes bench at sf_cold at 1104.86 ns on 'timestep too
small' at xpck.ain, the CLK pin's rounding node. The stop repeated in a scratch copy of the run
folder. The waveform of every node from 1090 ns (same copy, all nodes saved) showed the cause.
After the CLK fall at 1100.5 ns the step grew to 0.8 ns, and the address and data registers'
inner clock (xra0.ckd and the like) swung by 0.25 V from one step to the next with alternating
sign, and the CLK pin by up to 0.1 V. That is trap's ringing on a node whose time constant is
far shorter than the step. The wider address registers (R11) drive those nodes harder, which
may be why the stop came now, but that was not measured. READY was falling at the point where
the run stopped. The node that the message names is not where the ringing was seen.

The deck now runs gear, which damps such nodes. The five corners
(`signoff sim signoff/ankerbit.toml modes --corner typ,slow_cold,fast_hot,sf_cold,fs_hot --at vdd=0.7 --samples 0 -j 5`,
scratch clone of commit cb74aa7 with the change, beside CI's planted-fault runs) gave 0 failed
checks in 81-87 s each. Trap in CI took 81-86 s. The Q hold after the case 2 read moved from
trap's 3.11, 6.49, 1.78 and 2.62 ns (typ, slow_cold, fast_hot, fs_hot) to 3.11, 6.15, 1.59 and
2.44 ns, and was 3.67 ns at sf_cold. The PD leads moved by at most 0.08 ns.
The planted fault le_undelayed_clock, applied to a copy of that clone and run the same way at
typ and fast_hot, gave 3 failed checks at each.

### Column integration method: trap

The three fast_hot mismatch samples that stopped with gear (4, 6 and 10) ran through with trap at
the same 0.5 ns largest step, and so did every other column run of CI's set (run [D]: five
corners, typ at 0.6 V, ten samples at fast_hot and ten at slow_cold), in 177-257 s a run against
230-395 s with gear (both on loaded machines). The figures agree with gear's where both ran
except the slow_cold access: 24.86 ns with trap against 25.97 ns with gear (run [B]); the
read-1 margin at fast_hot is 256.8 mV in both. Where the 1.1 ns comes from was not traced;
both lie under the 30 ns limit, and the gear figure is
kept beside the trap one in the README. Trap did not carry over to the macro (below: what its time points cost).
Nor is it a cure for the column: make mc at fast_hot (50 samples, results/mc.md, clean clone of
commit 110174f) stopped in 10 of samples 11-50 on 'timestep too small' at xpclk.net4 or
xpck.net1, the nodes where gear stopped; the 40 that ran gave 0 misreads, 0 write failures and a
worst read-1 margin of 226.8 mV. CI's ten samples (1-10) all run.

### Column: the stops of make mc at fast_hot, and the 0.25 ns step (fourth round)

The thirteen fast_hot samples that had stopped at a 0.5 ns largest step (4, 6 and 10 with gear;
13, 14, 16, 17, 24, 26, 27, 36, 44 and 45 with trap) were rerun from their own run folders (clean
clone of commit 110174f), one ngspice thread each, with one change at a time (table above:
convergence at the pin ramps). What they showed:

- Every stop lies 5.5 to 6 ns after a CLK rise in a write cycle (156, 356, 456, 656, 856, 1156,
  1256, 1856 ns). The one waveform read (sample 13 to its stop at 656.05 ns, every node saved)
  has CLK, the and2's net4 and net2 and the pin buffer's net1 ringing from point to point after
  the CLK edge (net4 -30, +28, -11, +12, -4, +4 mV on successive points, decaying), the trapezoidal
  rule's ringing on stiff nodes, and WREN rising (0.24 to 0.57 V) at the stop.
- The Newton limits are no lever: itl4 = 100 or gmin = 1e-10 stopped at the same time to six
  digits. Damping the trapezoidal rule (xmu 0.4) or switching to gear each leave some samples
  stopping; so does 1 fF on the stopping nodes alone.
- cshunt = 1 fF on every node passed all thirteen, but it is a load, not a cure: access at
  fast_hot 8.9-9.2 ns against 7.3-7.9 ns and the read-1 margin 16-17 mV lower (samples 1, 2, 4,
  6, 10). Not kept.
- A 0.25 ns largest step passed all thirteen with trap, and eight of them with gear too (the
  others were not run with gear), with figures that agree between the two methods to 0.07 ns and
  0.1 mV (samples 4, 6, 10), where at 0.5 ns trap's access differed from them by up to 0.34 ns
  (sample 6: 7.81 against 7.48 ns). It costs about 1.5 times the time: 840-875 s a run with 21
  runs on 8 cores, against 396-431 s at 0.5 ns with 15 runs (about 330 s and 215 s a run alone,
  estimated from the load).

Fix, partial: the column deck's largest step is 0.25 ns (commit 08741e9), with trap. make mc at
all three corners was then run on a clean clone of that commit (results/mc.md; README run [M]).
At fast_hot 49 of 50 samples ran through; sample 48, which had run through at 0.5 ns, stopped at
1.10227 us on 'timestep too small' at xpck.ain (the CLK pin's rounding node, 1.8 ns after the
end of a CLK fall, which the four address pins' ramps share, 1099.5-1100.5 ns). So the step
moves the stops rather than ending them, as at every step before; the stops stay listed (make-mc
in signoff/pending), with the attempts in the table above. Not tried yet: a kit buffer of larger
drive or a real wire between the pin buffers and the clock gate, and a stimulus whose edges are
smooth (no PWL corners) at all pins.

### Macro: the periphery reset at wake (R8)

The registers' slave (XSR, on sb) and the output latches (XXR, on X) are forced while the
always-on CLAMP is high, which covers power-down and the wake until the second synchroniser
edge, after VDDP has settled and before the first PCLK edge. Scratch comparison at slow_cold,
phase 1 to 700 ns, 0.5 ns largest step, reltol 1e-4, with and without the two devices (scratch copies of the
macro deck):

| | with reset | without reset |
|---|---|---|
| register slave nodes at 286 ns | 0.70 V (Q = 0) | 0.37-0.38 V |
| register outputs (decoder inputs) at 286 ns | 0 V | 0.33-0.36 V |
| SELB0 at 286 ns | 0 V | 0.54 V |
| VDD current at 286 ns | 0.03 uA | 2.76 uA (crowbar until about 300-350 ns) |
| peak current, PD fall to READY | 145.9 uA at 256.3 ns | 107.0 uA at 256.1 ns |
| charge, PD fall to READY | 1.027 pC | 1.040 pC |
| wake | 252.58 ns | 252.58 ns |

The peak comes as SLEEP_M falls; it is higher with the reset because VDDP sits lower just before
the main fingers close (0.514 V against 0.543 V at 250 ns): the reset periphery no longer pulls
VDDP's trickle charge into a mid-rail crowbar, so the main fingers see more of the step.

### Macro: step and tolerance (R10)

All with gear (scratch copies of the macro deck; "new" is the deck with pin buffers and the reset):

| reltol, largest step | corner, deck | result |
|---|---|---|
| 1e-4, 5 ns | slow_cold, first cut, no reset | stopped at 288.9 ns (metastable periphery) |
| 1e-4, 0.5 ns | slow_cold, first cut, phase 1 to 700 ns | passed with and without reset (316 / 335 s) |
| 1e-3, 5 ns | slow_cold, new | stopped at 206.0 ns in both phases, xpclk.net1 |
| 1e-3, 0.5 ns | slow_cold, new, phase 1 to 700 ns | passed, about 215 points a cycle |
| 1e-4, 5 ns | typ, new, phase 1 to 1000 ns | passed, 169 points a write cycle |
| 1e-3 at 5 and 2 ns; 1e-3 with itl4 = 100; 1e-4 with trtol = 70 | typ, new | stopped at 452.6 ns (first PCLK rise), xpclk.net1 |
| 1e-4, 5 ns | typ, new | whole run passed: errors 0, wake 253.59 ns, access 9.203 ns, cpu_s 4,075 |

About 140 of the 169 points of a cycle sit within about 10 ns of the two CLK edges. The stops at
xpclk.net1 are those of the pin ramps above; the deck keeps reltol 1e-4 and 5 ns.

### Macro: what its time points cost (third round)

Run [A]'s macro at typ took 3,924 s for phase 1 (10,200 points, 0.38 s a point) and 989 s for
phase 2 (3,946 points): about 3,700 PSP devices through OSDI, whose evaluation sets the cost of
a point. Scratch copies of run [A]'s typ run folder, phase 1 cut at 1,500 ns (the wake and
eleven access cycles), each on one thread; A to G ran six at once on the 8-core machine, H and I
beside the five-corner macro runs (loaded):

| variant | points | analysis (s) | result |
|---|---|---|---|
| A: gear, reltol 1e-4, 5 ns (the deck of run [A]) | 2,391 | 592.6 | passed |
| B: A, saving only the written nodes | 2,391 | 589.7 | no lever |
| C: gear, reltol 1e-3 with trtol 0.7 (the same truncation bound, a looser Newton test) | 2,399 | 565.4 | 5 %: the Newton test is no lever |
| D: A with trtol 20 | - | - | stopped at 658.1 ns, node xpclk.ain |
| F: trap, reltol 1e-4, 5 ns | 1,722 | 449.6 | passed, 24 % less time |
| G: gear with maxord = 1 | 7,162 | 2,264.6 | passed, four times the time |
| H: F with each pin buffer replaced by 2 kOhm from the rounded ramp (no kit buffer) | 1,610 | 488.8 (loaded machine) | 6.5 % fewer points than F: the pin buffers are no lever, kept (R2) |
| I: A with the same resistive pins | 2,248 | 667.6 (loaded machine) | 6 % fewer points than A |

Where the points sit (A, cycles 5 to 14): about 56 in the 10 ns after each CLK fall (the pin
buffers, the registers' masters and the write path), about 85 in the 10 ns after each rise (the
access itself), and 15 in the remaining 80 ns. The points follow the circuit's own edges at
0.7 V, so the truncation bound is the lever and the Newton tolerance is not; loosening the bound
(D) stops the run at the pin drivers as in the tables above.

trap on the whole macro (`signoff sim signoff/ankerbit.toml macro` at the five corners, gear
replaced by trap in bench/gen_macro.py, this round): slow_cold stopped at 1,063.0 ns in phase 1
and 1,064.8 ns in phase 2, sf_cold at 558.0 ns in phase 1, each on 'timestep too small' at node
xpclk.ain (the CLK pin's rounding node); the other three corners were stopped unfinished once
the two had failed. The macro deck therefore keeps gear, reltol 1e-4 and 5 ns, and its time
stays at about 4,900 s a corner: no step or tolerance lever that converges at every corner has
been found, and the cycles are the specification's patterns (ci-time stays listed).

### Macro: the phase-2 VDDP level

Phase 2 starts VDDP at the level that the pdcur deck's operating point finds at the same
process and supply (header and periphery leakage in equilibrium): typ 25.27 mV, fast_hot
30.16 mV, fs_hot 15.65 mV (scratch runs of the pdcur deck; the same scratch at typ 0.8 V gave
28.55 mV against 28.5 mV from signoff). ngspice has no temper in a .param, so the deck finds its
corner from the kit's process parameter sg13g2_lv_nmos_ctl and {vdd}. At ss and sf, 0 C the
operating point did not converge in 35 minutes (gmin stepping): the lowest measured level,
15.65 mV, stands in there (the deeper the collapse, the longer the trickle charge), and the
pending list keeps the row.

### R6: measuring windows

pdcur_post.py's quiet window (for the charge per CLK period) lay in the CLK high phase; it now
lies in the middle of the low phase (100k + 10 to 100k + 40 ns). macro_post.py dropped every
sample with VDDP below half the supply from vddp_min_mv; it now takes every sample while
READY = 1 after the wake. A READY glitch of about 1 ns at t = 0 from the all-zero start was seen
at sf_cold (READY has no .ic); it lies before the window.

### seqpd and dffsh benches

- seqpd's largest step: see the convergence table; the deck runs at 5 ns with the rounded ramps.
- The dffsh bench (DR-4) first took 17 s a run: it set the data edge by alterparam, which needs
  reset, and reset reads the kit's model files again. Fix: the data source is changed by alter
  on its PWL vector, with no reset; the bench's state lives in control variables, which every
  plot sees. A second fault: `if $kind = setup` compares vectors, not strings, so both
  bisections ran the hold test; the kind is now a number.

### Drawn core (layout/ankerbit_layout.py)

- Bitcell first DRC run: Gat.c (the 0.20 um gate's step sat 0.105 um below the channel; now
  0.18 um), V1.c1 (via landings had 0.01 um on three sides; now a 0.05 um end-cap pair), pSD.c1
  (a 0.46 um tie had 0.02 um of pSD around it; the tie is now 0.44 um), M1.b in nine places
  (contact end caps faced WWL/RWL and the gate-line poly contacts were 0.16 um from the Q/QB
  wires: contacts turned, poly contacts moved to +-0.25 um, the N strip raised 0.02 um).
- Column foot DRC: pSD.i (pSD drawn 0.18 um instead of 0.30 um around the gates), V1.c1 and M1.d
  at the RBL landings, M1.b between the PCB and VDDP Metal1, an M2.b notch. All fixed.
- RBL capacitance: 32.9 fF at typ (colcore) with RBL on Metal2 between shields 0.21 um away, 27.4
  fF of it wiring, over the 30 fF budget. Fix: RBL on Metal3 midway between a VSS and a VDD line:
  21.5-21.6 fF at all five corners.
- WBL/WBLB imbalance: 20.1 against 26.5 fF with a VDD Metal2 track between RBL's slot and WBLB.
  Fix: VDD at both edges and VSS at the centre: 19.8 against 21.0 fF.
- Sense trip from a current ramp read 22 mV (50 nA ramp) and 7 mV (12.5 nA) low against a DC
  sweep at typ: the colcore bench takes the trip from a DC sweep.
- RBL landing at L_RA = 0.13 um failed M1.d (minimum area) in a sweep copy; fixed.
- colcore largest step: at 2 ns and 0.5 ns read0_ns came out 0.10 ns short of a 0.1 ns run; at
  0.05 ns it matched within 0.006 ns; the deck uses 0.1 ns. rbl_cap_ff was the same at all four.
- Bitcell area: the pitch is 2.83 x 2.97 um = 8.41 um2 against the architecture's 8 um2 (width
  set by the N strip and the bitline via landings, height by four Metal1 rows and two
  cross-coupling tracks). Tried: Metal1 rails narrowed to 0.21 um and the P-strip contacts'
  end caps turned (height 3.02 to 2.97 um, kept); jogged gate poly worked out on paper at best
  8.003 um2, not drawn. Listed as a budget miss.

## Model, logic, flow and mode changes (third round)

### Sequencer set term (R9)

The asleep latch's set term was S = NOR4(~PD, CLK, EN, asleep). In a 4-state simulation that
starts with every flop and latch unknown, S stays x while CLK is low (one input x, the others
0), so asleep, the synchroniser and every output stayed x: the reset test on the first cut's
RTL gave 9 unknown outputs (scratch Icarus run of tb/ankerbit_seq_reset_tb.sv on the parent
commit's RTL). Fix: S = PD & ~EN, a NOR2 of ~PD and EN. The first CLK fall clocks EN to
~PD = 0, S rises, asleep sets and resets s1 and s2, and every output is known from PD alone
(reset test: 0 unknown outputs on the RTL and on the gate netlist). CLK now reaches three cells
(the reset NOR2 and the two clock ANDs), one fewer than before. seqpd after the change
(`signoff sim signoff/ankerbit.toml seqpd`, every corner, commit 1164698): accepted_cut 0 at
every corner, q_hold_ns 2.92 (typ), 5.80 (slow_cold), 0.74 (fast_hot), 3.54 (sf_cold), 2.35
(fs_hot). The fast_hot hold fell from 0.76 to 0.74 ns, because EN now drives a NOR2 instead of
a NOR4. The logic testbench checks Q 0.74 ns after the clearing CLK fall.

### Model bench and the narrow read wordline driver

The planted fault tests/faults/rwl_driver_narrow.patch draws the RWL pull-up at 0.20 um instead
of 2.00 um. In a scratch copy of commit 1164698 with the patch, the column bench at slow_cold
(`signoff sim ... column --corner slow_cold --samples 0`) gave access_ns 38.24 against the
limit of 30 ns (25 ns without the fault), so read_access catches it. The model bench in the same
copy, with the model's files as committed in a2028d6, at slow_cold fitted t_wl_ns 9.92 (2.45 without the fault) and gave model access 32.41 ns
(24.94) against a transistor reference of 38.76 ns (24.78), an error of 16.4 %. The model sums
the wordline stage at its 50 % point, then discharges RBL at the full read current, while the
slow wordline ramp leaves the read stack partly on for several ns. The fitted parameters and
the model's access move with the fault, and the error shows where the model's step-wordline
assumption ends.

### Gate-netlist writer: Yosys write_spice

The hand-written Verilog-to-SPICE parser (scripts/v2spice.py) is replaced by Yosys's own
write_spice (flow/spice.tcl), which writes both the synthesised netlist (make netlist) and the
routed one (make flow). write_spice orders a cell's pins as its module declares them, so the
script first writes a blackbox stub of every kit cell with the pins in the order of the kit's
.subckt line, reads the gate netlist against those stubs, and drops the fill cells, which hold
no devices. Two things needed a workaround. The Verilog of the routed netlist and the slang
front end order the top's ports their own way, so the netlist is flattened into a wrapper with
the benches' port order. The gate netlists have no supply nets, so every cell's VDD and VSS pins
are tied to the top's supply ports before writing. write_spice could do it, so no parser of the
project's own remains.

### Sequencer through the stock OpenROAD flow

flow/flow.sh runs the kit's ORFS flow (platform ihp-sg13g2) on rtl/ankerbit_seq.sv with the
slow and fast Liberty corners, a 5 % derate in the SDC, clocks defined at the clock gates'
outputs, DONT_BUFFER_PORTS = 1 and the 24 explicit kit cells and their nets dont_touch
(flow/preserve.tcl). Points met on the way:

- The RTL's dont_touch attribute is the string "true", which OpenROAD reads as an integer and
  stops on. flow/canonicalize.tcl rewrites it to 1 before synthesis.
- The power ring needs a core of at least 100 um, so the die is 140 x 140 um for 30 cells
  (2,494 fill_2 and 7 fill_1 cells fill it). The fill uses fill cells only, since decap cells
  leak in power-down.
- No clock tree is built: CLK reaches three dont_touch gates and each gated clock at most three
  pins. CTS is given the one-sink net cks_n, which it skips, and the clock nets stay as
  synthesised.
- The platform's tracks miss the cells' grid. flow/tracks.tcl sets 0.48 x 0.42 um pitches on
  Metal1 to Metal5 and flow/fastroute.tcl a layer adjustment of 0.3, as the tool's notes give.

Result (make flow on the working tree that became commit 3f47bd7, 50 s wall, 25 s of flow CPU
by its stage logs; run [CI] gave the same figures): 0 detailed-routing violations; worst slack
with the derate: setup 0.7835 ns and hold 0.1350 ns at the slow corner, setup 0.9127 ns and
hold 0.0558 ns at the fast corner. The hold slack at the fast corner is below the flow's 0.1 ns
HOLD_SLACK_MARGIN but positive, and the flow added no buffer: the routed netlist has the same
30 cells as the synthesised one. The routed-netlist check (flow/check_routed.tcl, run by make
flow on the routed database) found CLK on u_cks_gate, u_pclk_gate and u_rst only (DR-9) and
each QC on its one isolation gate (DR-10). The benches simulate this routed netlist
(build/flow/ankerbit_seq.spice); with it the logic bench gave 0 failures in 1,246 checks, the
reset test 0 unknowns in 38 checks, and the model bench at typ an error of 0.86 %, all as with
the synthesised netlist. The stock flow's `make lvs`, run once on the same build, exited 0
after writing only "LVS not supported on this platform" into 6_lvs.lvsdb, so the routed
sequencer has no LVS.

### Model and its bench

model/ankerbit.sv sums the read access from its stages: CLK pin to PCLK, register clock-to-Q,
decoder, the self-timed delay to RDEN (the later of the select and the self-timed path starts
the wordline), wordline rise, RBL discharge C·ΔV/I from VDDP to the sense trip, sense, latch and
isolation. The wake is the sequencer's cycles (its RTL on the kit's cell models) plus the
trickle finger's charge time C·ΔV/I of VDDP, and the power-down current is the sum of array,
header, clamp and sequencer leakage. bench/model_fit.py fits the timing and current parameters
at the corner from three block decks (model_stack.sp, model_blocks.sp, model_ref.sp), runs the
model in Icarus and compares its access with the transistor read of a column slice at the same
corner. Three parameters are not fitted and keep the values in the model's source at every
corner: the cell's write time after WWL rises (1.0 ns), the periphery capacitance on VDDP
(1.5 pF, an estimate) and VDDP's power-down level (26 mV, the typ level of the macro deck). None
enters the access time. The last two set the trickle charge time (about 39 ns at typ), which
ends well before the clamp release, so the model's wake is set by the sequencer's cycles.

| corner | model access (ns) | transistor access (ns) | error (%) | model wake (ns) | model ipd (nA) | cpu_s |
|---|---|---|---|---|---|---|
| typ | 12.691 | 12.582 | 0.86 | 251.01 | 5.17 | 94.6 |
| slow_cold | 24.942 | 24.783 | 0.64 | 252.40 | 0.856 | 403.7 |
| fast_hot | 4.281 | 4.214 | 1.60 | 249.59 | 554.44 | 101.7 |
| sf_cold | 14.487 | 14.195 | 2.06 | 251.30 | 3.553 | 223.6 |
| fs_hot | 11.185 | 11.259 | 0.66 | 250.68 | 96.27 | 110.8 |

(make model on a clean clone of commit e1c4982, results/model.csv, the routed sequencer; the five
corners ran two at a time beside other ngspice runs, so the machine was loaded. The
model's wake and ipd are at the corner's supply, 0.7 V and fast_hot 0.9 V, while the pd_current
row is taken at typ, 0.8 V. A run on the synthesised netlist at commit 3415dcc gave the same
access figures, and ipd 5.14, 0.855, 552.34, 2.80 and 95.49 nA.) The slow_cold run takes about
four times the CPU of typ, most of it in the block deck; the cause is not traced (pending:
ci-time).

Failures met while the bench was built:

- The read-stack deck first took the stack's current with a test current into RBL, which drove
  RBL below VSS once the stack could not carry it. RBL is now a voltage source swept over the
  read's swing, and the current is read from it.
- Q was unknown at power-up in the model: the kit cells settle in time step 0, after the model's
  own blocks had sampled the sequencer's pins. The model now takes the pins' first values after
  that step.
- The model cleared Q at the CLK fall itself, ahead of the seqpd bench's hold time, because the
  kit's cell models carry no delay. The EN flop delay (t_en, 2.01 ns at typ) and the isolation
  AND (t_iso, 0.47 ns) are now fitted from the block deck and added at the pins.

### Modes bench

bench/modes.sp runs the routed sequencer with a column slice (registers, decoder, sixteen
wordline drivers, control, write driver, the drawn column and its latch) through seventeen
cycles: writes before READY after each of three wakes, PD rising 1 ns before the CLK rise of an
accepted write and 0.3 ns before that of an accepted read, PD rising 5 ns after the CLK rise of
a write, and a read of 0s followed by a write and an idle cycle. Every run at 0.7 V gave 0
failed checks (`signoff sim build/h-modes/ankerbit.toml modes`, a private copy of the
configuration, on the working tree of this round before the bench was committed, with the routed
sequencer of commit 3f47bd7, one or two corners at a time on a
loaded machine):

| corner | failures | cpu_s | Q hold after the case 2 read (ns) | PD lead, case 1 / case 2 (ns) | PD lag, DR-6 (ns) |
|---|---|---|---|---|---|
| typ | 0 | 76.2-105.7 (three runs) | 3.20 | 1.01 / 0.41 | 5.01 |
| slow_cold | 0 | 87.1-90.3 | 6.41 | 1.15 / 0.38 | 4.91 |
| fast_hot | 0 | 79.7-101.6 | 1.74 | 1.04 / 0.35 | 5.00 |
| sf_cold | 0 | 108.0 | 3.93 | 1.02 / 0.36 | 4.99 |
| fs_hot | 0 | 98.6 | 2.63 | 0.98 / 0.38 | 4.95 |

A 0.25 ns largest step at typ gave the same checks at 2.2 times the CPU time (the Q hold 0.3 ns
shorter), and KLU took 81 s against 76 s for Sparse 1.3, so the deck keeps Sparse.

The planted fault tests/faults/le_undelayed_clock.patch (LE from PCLK instead of CKd) was run on
a scratch copy of the same tree at the five corners: 4 failed checks at typ, slow_cold and
fs_hot (the old row's read wordline rises to 438 mV at typ in the write after a read, LE pulses
about 1.7 ns to 526 mV in a write, and two read wordlines reach 687-703 mV), 5 at fast_hot and
sf_cold, where Q also rises to 712-731 mV after the read of 0s.

Bench failures met while it was built:

- benchwave.load interleaves two columns of one name without a word (seen with v(pclk) saved
  twice in a scratch deck), and it accepts nan and inf, against which a comparison passes.
  modes_post.py checks each column's length, rejects non-finite values and a time column that
  does not rise, and checks VDD against SIGNOFF_VDD and each CLK edge against its nominal time.
  Run on sixteen broken files (missing, empty, short, cut, nan, inf, a dropped or repeated
  column, reversed time, no CLK, PD or Q), it exited non-zero or gave failures > 0 on each.
- The sequencer's asleep_n node now starts at 0 from .ic, as in the seqpd bench, so no run
  starts from the latch's metastable point.

Seen in the waveforms, not failures:

- When PD ends an access, CLAMP rises before the wordline has fallen through VDDP/2: 1.4 ns
  before the write wordline and 2.3 ns before the read wordline at slow_cold, about 0.8 ns at
  sf_cold. The wordlines fall 8 to 14 ns after the CLK fall, behind LE, while CLAMP comes 3 to
  11 ns after it. The cell was written tens of ns before and LE has closed, so the only cost is
  a short fight between the wordline driver's pull-up and the clamp.
- In an idle cycle PCB rises for about 1 ns to 0.53 V at typ: the CK & CE term sees the
  previous cycle's registered CE until the register updates. RBL stays precharged and no
  wordline rises.

### pdcur: a metastable array, and QC at half the supply (DR-10)

The pdcur deck as committed before this change (`signoff sim signoff/ankerbit.toml pdcur
--corner typ`, 0.8 V, on the working tree of commit 3f47bd7) stopped on 'timestep too small' at
253 ns at node xpclk.net1 and measured nothing. Its operating point had needed dynamic gmin
stepping and ended with all 256 cells at q = qb = 0.3885 V although each was set by .nodeset,
and VDD drew 50.7 uA of crowbar current through the array. A scratch copy stopped at the same
time to six digits. With the same values given by .ic instead (the sequencer's two .nodeset
values kept), the deck ran the whole 6 us at a 5 ns and at a 2 ns largest step. The cause of
the stop is therefore taken to be the metastable array rather than the pin buffer, though that
was not proven. Since the last CI run that passed pdcur (commit e5cd1ed), the sequencer's set term
changed (R9) and the routed netlist replaced the synthesised one; which change sent the
operating point into gmin stepping was not traced. Fix: bench/gen_macro.py holds every cell by .ic while the
operating point is found.

DR-10 asks that a QC floating near mid-rail in power-down costs no crowbar current. Scratch
copies of the same run folder at typ, 0.8 V (one thread each, 3 to 5 other ngspice runs on the
machine), with the .ic start above; in the QC-half runs the sixteen latch outputs are renamed
and a source of vdd/2 drives each of the sequencer's QC inputs, so the latches' own current
does not enter the VDD figure:

| run | largest step | ipd_na | vddp_mv | q_clk_fc | cpu_s |
|---|---|---|---|---|---|
| unchanged | 5 ns | 5.11 | 25.1 | -0.008 | 915.1 |
| every QC at vdd/2 | 5 ns | 5.11 | 24.6 | -0.010 | 958.4 |
| unchanged | 2 ns | 5.11 | 25.1 | -0.008 | 1042.8 |
| every QC at vdd/2 | 2 ns | 5.12 | 24.6 | -0.009 | 1103.5 |

The median current of the quiet CLK-low windows rises from 5.1955 to 5.2069 nA (5 ns step) and
from 5.1954 to 5.2067 nA (2 ns): QC at half the supply adds 11.4 pA. Each QC's one load in the
routed netlist is the A input of an and2_1 whose B input (READY) is 0 in power-down, so its
output stays at 0 and only the input stack's leakage changes. A DC sweep of one and2_1 with
B = 0 gives +0.66 pA from A = 0.013 V to 0.4 V, 10.5 pA for sixteen, and the two operating
points differ by the same 10.5 pA. With the sources on QC and the latches still attached, each
source pushed 23 nA into its latch and raised VDDP to 282 mV, so that arrangement measures the
latches, not the isolation gates.

## Post-script tests (R16)

The post-script tests (make post-test, 114 cases written by tests/cases/post/make_cases.py)
found the faults below in their first run. Each was kept as a listed miss until it was fixed.

**A nan in a waveform was measured.** Cause: benchwave.load took every field that float() reads,
and float() reads nan and inf, so at(), average() and window() printed nan. Fix: load fails on a
value that is not finite.

**A scale out of order gave a wrong figure.** Cause: load did not check the order of the scale,
and at() bisects it, so two swapped lines moved at(31.5 ns) from 0.75 to 0.15 V with no error.
Fix: load fails where the scale goes back (equal times are kept, as at() handles them).

**An unparsed analysis time crashed the script, and nan was summed.** Cause: cpu_seconds called
float() on every 'Total analysis time' line unguarded, so '1.2.5' raised ValueError out of every
post script and nan gave cpu_s = nan in colcore_post.py. Fix: cpu_seconds fails through fail()
on a time that is not a finite number.

**dffsh_post.py printed a window from one direction only.** Cause: a figure of nan in run.log
parsed as a number, and max(-0.3, nan) returns -0.3, so hold_ns = -0.300 was printed. Fix: every
figure must be finite.

**seqpd_post.py and modes_post.py printed their figures without cpu_s.** Cause: both skipped cpu_s
when run.log held no analysis time and exited 0. Fix: both fail then, as the other post scripts
do, because every bench prints cpu_s.

**column_post.py printed its figures without cpu_s.** Cause: it skipped cpu_s when run.log held no
analysis time and exited 0, as seqpd_post.py and modes_post.py had done. Fix: it fails then.

**macro_post.py stopped on a KeyError when mac2.txt lacked v(xdut.vddp).** Cause: it reads that
column for the power-down level before the column check of each phase. Fix: it fails through
benchwave.fail when the column is missing.

The cases follow the scripts as changed in the fourth and fifth rounds (the column's 21-cycle
schedule and stray-wordline count, VDDP at each PD release in the macro, the 0.3-1 us pdcur
window): 122 cases, with known answers for stray_wl_mv, coupled_wl_mv, write_pcb_ns and the four
VDDP release figures. They found no new fault in the scripts. One fault was in the generator.

**The pdcur cases lost the window's last period.** Cause: 1e-6 / 1e-9 is 999.9999999999999 in
floating point, so the generator's period loop stopped one period short of 1000 ns, and the
synthetic current lacked the last CLK high phase (ipd_na = 13.40 against the 14.8 expected).
Fix: the generator rounds the window's bounds in nanoseconds to six decimals.

## Column bench to the bench rules (fifth round)

Figures below come from `signoff sim signoff/ankerbit.toml column --corner C --samples 0 --at
vdd=0.7` on scratch copies of this round's working tree under build/ (the extracted column and
bitcell, one ngspice thread a run), with two to three runs of this clone and five to six other
ngspice runs on the 8-core machine (load average 6 to 9), unless a row says otherwise.

### Loads of the fifteen other columns (R13)

The column bench no longer puts m on a subcircuit of the project. Each load of the other fifteen
columns is a subcircuit of the bench that holds the kit's own sg13_lv_nmos and sg13_lv_pmos with
m = 15 (m = 8 and 7 for the latches), in the state those columns hold:

| load | devices (W/L in um, each m = 15) | state |
|---|---|---|
| each row's wordlines (column_bench_rowload) | RA 0.30/0.25 (0.30/0.18 since the length sweep on this deck, below) with RD 0.30/0.13 on RWL, PG1 and PG2 0.30/0.13 (0.46/0.13 since the write fix, R15) on WWL with PD1 0.30/0.13 holding Q, and wire of WWL 9.77 fF, RWL 7.77 fF and 9.47 fF between them (9.88, 7.83 and 9.47 fF from the redrawn cell) | cells hold 0 (QB = 1), bitlines at VDDP |
| PCLK, fifteen data registers (column_bench_ckload) | both local clock inverters, the seven clock devices on ckb and ckd, the slave's device on CK | D = 0, Q = 0 |
| PCB, fifteen precharge pmos | 0.50/0.13, exactly the precharge cell | RBL at VDDP |
| LE, fifteen latches (column_bench_leload) | the local enable inverter and the four clock devices, m = 8 and m = 7 | SO = 0 and SO = 1 |
| WREN, fifteen write drivers (column_bench_wrenload) | the WBL side's NAND2 and its buffer's input stage, the WBLB side's two WREN gates, and 21 fF of wire in place of 9 | D = 0 |

The wordline metal is fifteen times that of one drawn cell in the bitcell's Magic extraction
(netlists/ankerbit_bitcell.spice of the signoff run folder): WWL 0.651 fF to the cell's other
nets, RWL 0.518 fF, and 0.632 fF between the two lines. The fifteen copies of each load share one
mismatch draw, as the deck says.

The same deck with the loads typed out as fifteen repeated instances of the project's own
subcircuits (build/rep_deck.py: bitcells, which signoff replaces by the extracted cell,
registers and precharge cells with their .ic, latches, and write drivers with 20 fF on each
bitline) gave, at 0.7 V:

| figure | typ, kit-device loads | typ, repeated instances | slow_cold, kit-device loads | slow_cold, repeated instances |
|---|---|---|---|---|
| access_ns | 12.719 | 12.639 | 24.976 | 24.902 |
| read1_margin_mv | 328.4 | 328.4 | 334.4 | 334.4 |
| write_ns | 0.985 | 0.947 | 2.486 | 2.394 |
| write_pcb_ns (CLK fall to PCB, writes) | 7.050 | 6.996 | 15.546 | 15.424 |
| le_delay_ns | 3.649 | 3.601 | 7.635 | 7.539 |
| cpu_s | 133.1 | 678.0 | 139.8 | 695.6 |

The kit-device loads are slightly heavier: access 0.08 ns later, the write 0.04 to 0.09 ns
slower, every edge on the pessimistic side. The repeated instances cost five times the time.
Both decks of this table still started without the supplies' .ic (below), the same on each side.

make lsweep now sets the length of the row load's RA along with the bitcell's, and adds only the
column's own cell's wordline metal to the schematic run. Its run on this deck at L_RA = 0.25 um
(`python3 scripts/lsweep.py --lengths 0.25 -j 2`, output not committed) gave a stack on current
of 3.12 uA (slow_cold), one row's leakage of 1.98 nA and a read-1 margin of 255.6 mV (fast_hot),
and access in 25.23 ns (slow_cold), with no misread or failed write.

### Write check that sees a wrong-row write (R12)

The old schedule wrote 1 into rows 0..14 in order, so in 15 of 18 writes the row addressed
before already held the new data, and the address never changed all its bits. The bench now runs:

| cycle k | access | row | D |
|---|---|---|---|
| 0 | write | 14 | 0 |
| 1 | write | 15 | 1 |
| 2 | read-1, rows 0..14 at 0 (worst leakage) | 15 | toggles |
| 3 | write | 15 | 0 |
| 4..18 | write | k - 4 | 1 for an even row, 0 for an odd one |
| 19 | read-0 | 15 | toggles |
| 20 | read, clock held high, trip ramps | 15 | toggles |

Every write's data differs from what the previously addressed row holds, and the address changes
15 to 0 (k = 4) and 7 to 8 (k = 12). The writes of 0 into rows 1, 3, .., 13 leave their cell as
it was (rows 0..14 must hold 0 for the read-1), so a write that misses its own row is seen on
the eight even rows, 14 and 15. column_post.py now also counts as a failed write each cycle
(from one CLK rise to the next) in which a wordline of a row other than the addressed one rises
above 10 % of VDDP, and prints the highest such level (stray_wl_mv). The addressed row's other
line is lifted by its partner through the cells' coupling (0.632 fF a cell) and is printed
apart (coupled_wl_mv). The project row column_writes holds write_fails at 0 at every corner.

The read-0 now sees rows 1, 3, .., 13 at 0 where all fifteen held 1 before. At slow_cold the
same deck with the old schedule read the 0 in 24.977 ns against 24.976 ns: the seven leaking
rows help by 1 ps at 0 C.

Until this round the bench started from all-zero supplies under uic, which kicked every
wordline to 0.21 to 0.26 V in the first picosecond. The supplies and wordlines now start from
.ic at their values (42 mV left at the first point), and the check begins 1 ns in.

The planted fault tests/faults/decoder_pullup_long.patch draws the second pull-up of the
decoder's NAND2 (input B) at l = 1.3 um instead of 0.13 um. It holds the old row's select longer
wherever that row is left through a falling B input. The old row's SEL falling through 10 % of
VDDP, in ns from the CLK pin's rise, worst over each kind of address change (scratch copies of
the deck of the R13 table with the select nets saved):

| address change | typ, design | typ, fault | slow_cold, design | slow_cold, fault |
|---|---|---|---|---|
| A0 alone (0 to 1, 14 to 15, ..) | 5.08 | 10.58 | 11.09 | 19.44 |
| A1 and A0 (1 to 2, 5 to 6, ..) | 4.75 | 8.12 | 10.34 | 15.73 |
| A2, A1 and A0 (3 to 4, 11 to 12) | 4.55 | 7.11 | 9.90 | 13.95 |
| 7 to 8 | 4.38 | 5.02 | 9.53 | 10.87 |
| 15 to 0 | 4.29 | 4.77 | 9.33 | 10.43 |

The fault adds 5.5 ns at typ and 8.3 ns at slow_cold where A0 alone changes. On the committed
deck, patched in a scratch copy (`signoff sim` at each corner), write_fails rises from 0 to 9 at
typ, where the old row's WWL reaches 125 to 138 mV in the eight writes that follow an A0-only
change and the old row's RWL reaches 661 mV in the read-0 after the write of row 14, and from 0
to 1 at slow_cold, that read-0 with the old RWL at 668 mV. At slow_cold no old WWL rises in a write even with the select held 8 ns:
WREN takes about 6 ns from 10 to 90 % there, and the wordline driver's NAND needs both inputs
near full swing, so the old select has fallen before the new write enable is up. Two milder
slips were tried on the way and are not caught (write_fails 0 at typ and slow_cold): the same
pull-up at l = 0.45 um (1.3 ns at typ, 1.6 ns at slow_cold) and both pull-ups at w = 0.15 um
(1.6 ns at slow_cold). The write check therefore sees a held select in a write only beyond about
4 to 5 ns at typ. The margin of the race itself is R11's.

### WREN's load (R14)

WREN now drives, besides the bench's own write driver, the WREN gates of fifteen more (22.5 um
of gate, column_bench_wrenload) and 21 fF of wire: the run along the sixteen wordline drivers and
on under the sixteen write drivers. Against the macro deck (bench/macro.sp cut to the first
1,000 ns of phase 1, saving PCB, WREN, the wordlines and column 0's cells, a scratch copy), in
the phase-1 writes of rows 0 to 4 (write_ns: WWL through VDDP/2 to the cell's flip, in column 0):

| corner | deck | write_ns | CLK fall to PCB, writes (ns) | CLK rise to WREN 50 % (ns) |
|---|---|---|---|---|
| slow_cold | column before (one write driver, 9 fF), VDDP = VDD - 50 mV | 2.394 | 12.92 | 13.15 |
| slow_cold | column now, VDDP = VDD - 50 mV | 2.486 | 15.55 | 14.45 |
| slow_cold | column now, VDDP = VDD (scratch) | 1.315 | 10.51 | 11.07 |
| slow_cold | macro | 1.37-1.38 | 9.09-9.12 | 10.15-10.23 |
| sf_cold | column now, VDDP = VDD - 50 mV | 1.539 | 9.00 | 8.10-8.11 |
| sf_cold | column now, VDDP = VDD (scratch) | 0.795 | 6.58 | 6.59-6.60 |
| sf_cold | macro | 0.84-0.85 | 5.58-5.61 | 6.25-6.28 |

The macro's VDDP stays between 0.678 and 0.701 V through these cycles, where the column bench holds the periphery 50 mV lower (DR-11), and at 0 C that 50 mV
alone moves PCB by 5 ns. At equal VDDP the column's CLK fall to PCB is 1.4 ns (slow_cold) and
1.0 ns (sf_cold) later than the macro's, and its WREN 0.3 to 0.9 ns later: the column carries
its wire estimates (PCLK 22 fF, WREN 21 fF, PCB 14 fF, LE 14 fF), which the macro deck has none
of. The write itself agrees within 0.07 ns. The column is therefore the heavier of the two on
WREN, as it should be, and its write phase is bounded by the 50 mV header drop.

### Run time: KLU and the largest step (R17)

KLU against Sparse 1.3 on the deck above (0.25 ns, trap), each pair run side by side:

| corner | solver | time points | cpu_s | figures |
|---|---|---|---|---|
| typ | Sparse 1.3 | 9,835 | 120.7 | |
| typ | KLU | 9,835 | 118.4 | every figure equal |
| slow_cold | Sparse 1.3 | 9,833 | 144.5 | |
| slow_cold | KLU | 9,833 | 131.7 | every figure equal |

KLU takes 2 % and 9 % less time here, so the deck now uses it. The committed deck (0.25 ns,
trap, KLU) gave at 0.7 V:

| corner | write_fails | stray_wl_mv | coupled_wl_mv | access_ns | read1_margin_mv | write_ns | write_pcb_ns | cpu_s |
|---|---|---|---|---|---|---|---|---|
| typ | 0 | 0.9 | 64.3 | 12.719 | 328.4 | 0.985 | 7.050 | 118.4 |
| slow_cold | 0 | 9.6 | 61.4 | 24.976 | 334.4 | 2.486 | 15.546 | 131.7 |
| fast_hot | 0 | 1.0 | 61.1 | 7.489 | 256.8 | 0.446 | 3.593 | 140.5 |
| sf_cold | 0 | 1.2 | 90.1 | 14.224 | 296.5 | 1.539 | 9.003 | 120.6 |
| fs_hot | 0 | 0.8 | 48.5 | 11.267 | 334.1 | 0.729 | 5.420 | 126.6 |
| typ, 0.6 V | 0 | 9.3 | 61.7 | 27.246 | 276.6 | 2.732 | 17.819 | 127.4 |

Its twenty mismatch samples (ten each at fast_hot and slow_cold) gave 0 misreads and 0 failed
writes, stray_wl_mv at most 21.2 mV (slow_cold sample 4), the least read-1 margin 243.1 mV
(fast_hot sample 3) and the longest access 26.13 ns (slow_cold sample 1).

The addressed row's other line reaches 90 mV at sf_cold (the read row's WWL, pulled up by its
RWL), above 10 % of VDDP. It belongs to the row being read, and its pass gates stay far below
threshold at 90 mV, so it is printed and not counted.

Two larger steps were run through CI's whole set of column runs, with KLU: the five corners at
0.7 V, typ at 0.6 V, and ten mismatch samples each at fast_hot and slow_cold (26 runs, the
nominal run of each mismatch command counted with its corner). The committed deck ran the same
set:

| variant | runs passed | stops | cpu_s | access_ns against 0.25 ns, trap |
|---|---|---|---|---|
| 0.25 ns, trap (committed) | 26 of 26 | none | 111-144 | |
| 0.5 ns, trap | 24 of 26 | fast_hot sample 8 at 1756.7 ns (node d), sample 9 at 856.5 ns (xpclk.net4) | 73-108 | typ +0.45, slow_cold -0.04, fast_hot +0.32, sf_cold +0.61, fs_hot +0.47, typ 0.6 V +0.15 |
| 0.5 ns, gear | 26 of 26 | none | 82-101 | typ +0.59, slow_cold +1.07, fast_hot -0.07, sf_cold +0.69, fs_hot +0.35, typ 0.6 V +1.07 |
| 0.5 ns, trap, xmu 0.3 | 2 of 2 (fast_hot samples 8 and 9 only) | none | 81-85 | 0.8 ns earlier than gear's on the same samples |
| 0.1 ns, trap | 2 of 2 (typ and slow_cold only) | none | 261-277 | typ -0.13, slow_cold -0.13 |

Both trap stops fall about 6 ns after the CLK rise of a write cycle, as every stop before them.
The read-1 margin moved by 0.6 mV or less in every variant. The 0.5 ns gear deck passed every
run and takes about a quarter less time, but it reads the slow_cold access 1.07 ns late
(26.04 against 24.98 ns), where the read_access row binds: make mc's worst slow_cold sample
read in 28.40 ns at 0.25 ns (results/mc.md, the deck before this round), so that error alone would bring it within 0.5 ns of the 30 ns
limit. At 0.25 ns trap lies within 0.13 ns of a 0.1 ns run and within 0.07 ns of gear (fourth
round), so the deck keeps 0.25 ns and trap, and takes KLU. The column's 26 runs are about a fifth of CI's CPU time and not its
longest run, so the saving would not have shortened CI's wall time.

## Run time and the macro's starting state (fourth round)

CI took 3,467 s of wall time and 22,109 s of CPU time on 8 cores (clean clone of commit fab9b81),
against the specification's aim of 30 minutes. The five macro runs took 13,233 s of analysis,
the 26 column runs 4,854 s, pdcur 864 s and the model bench 85-327 s a corner. The levers below
were measured on scratch copies of signoff's own run folders (`signoff sim ... --out`, the deck
then edited in the copy), one ngspice thread each. Each pair that is compared ran side by side,
with about eight ngspice runs on the 8 cores (five of them these, the rest other work), so the
seconds are those of a loaded machine.

### KLU

| deck | corner | run | time points, Sparse / KLU | analysis (s), Sparse / KLU | figures | kept |
|---|---|---|---|---|---|---|
| macro | typ | phase 1 to 1,000 ns | 1,489 / 1,489 | 239.5 / 192.8 | every saved node equal within 0.01 mV | yes |
| macro | slow_cold | phase 1 to 1,000 ns | 1,511 / 1,511 | 256.2 / 201.3 | within 0.07 mV on the write path's edges (3.9 ps shift) | yes |
| pdcur | typ, 0.8 V | 1 us (the new deck) | 951 / 945 | 205.5 / 112.4 | ipd_na 5.18 / 5.19, vddp_mv 25.1 / 25.1 | no |
| seqpd | typ | whole | 2,410 / 2,410 | 15.0 / 16.5 | equal | no |
| modes | typ | whole | 2,223 / 2,223 | 79.1 / 72.6 | equal | no |
| snm | typ | whole | not counted | 0.75 / 0.52 | equal | no |
| dffsh | typ | whole | not counted | 311.9 / 276.0 | setup and hold equal | yes |
| colcore | typ | whole | not counted | 4.63 and 4.83 / 4.59 and 4.55 (two runs each) | equal | no |
| model, block deck | slow_cold | whole | 304 / 304 | 44.2 / 33.6 | leakage averages up to 0.7 pA (5 %) apart | no |
| model, reference read | slow_cold | whole | 859 / 859 | 30.3 / 25.1 | equal | no |

(The model pairs ran with gminsteps = 0, see the model bench below.) Most of the macro's time is
the matrix load, the PSP evaluation: with KLU it took 172 of 193 s at typ and the factorisation 11 s,
against 36 s with Sparse 1.3. pdcur's operating point took 15 s with KLU and 81 s without, but
the run took other time points and its current moved by 0.01 nA, so the deck keeps Sparse. The
modes gain is within what the load can change, and an earlier pair there gave KLU 81 s against
76 s. KLU moved the block deck's pA leakage figures, so the model keeps Sparse.

### Trap

The damped trapezoidal rule (trap, xmu 0.25, reltol 1e-4, 5 ns, KLU) on the macro deck with
its new starting state, phase 1 to 1,100 ns:

| corner | result |
|---|---|
| slow_cold | stopped ('timestep too small') at 230.77 ns, node xpclk.ain |
| sf_cold | stopped at 212.24 ns, node xpclk.ain |

Both stops lie in the trickle charge of VDDP, with CLK low, about 20 ns before a CLK rise. The
damping removed the ringing that the undamped rule showed before its stops (v(pd) alternating
by about 5 mV from point to point); the saved PD pin stays at 0.00 mV and the Q pins within
2 uV. The stops came earlier than with the undamped rule (1,063 ns at slow_cold, 558 ns at
sf_cold).

The undamped rule with two RC poles on each pin's ramp (10 kOhm into 10 fF, twice, in place of
10 kOhm into 20 fF) ran the whole committed deck at the five corners (scratch copies of the
five-corner run below, five at once on the loaded machine). Phase 1 ran at every corner with
6,828-7,749 time points against 10,016-11,065 with gear; phase 2 stopped at two corners:

| corner | result | cpu_s, trap with two poles / gear | errors | wake_ns | access_ns |
|---|---|---|---|---|---|
| typ | passed | 1,346.8 / 1,970.9 | 0 | 253.95 (gear 253.82) | 10.096 (10.124) |
| slow_cold | phase 1 passed, phase 2 stopped at 226.32 ns, node xpclk.amid | - | - | phase 1 254.16 (253.99) | phase 1 18.076 (18.185) |
| fast_hot | passed | 1,448.1 / 2,141.7 | 0 | 250.15 (250.03) | 3.626 (3.605) |
| sf_cold | passed | 1,397.8 / 2,007.8 | 0 | 254.09 (253.96) | 11.131 (11.048) |
| fs_hot | phase 1 passed, phase 2 stopped at 506.66 ns, node xpclk.amid | - | - | phase 1 251.77 (251.61) | phase 1 9.124 (9.151) |

Where it runs it takes about 30 % less time than gear, and the second pole adds about 0.13 ns
to each wake and moves the access by up to 0.11 ns. The stops moved to the new pole's node of
the CLK pin, as every stop before moved between neighbouring nodes of that path, so the macro
keeps gear and the single pole.

### pdcur window

The committed 6 us deck at typ, 0.8 V (scratch copy, 827 s of analysis, 748 s of it in the
transient) gave ipd_na 5.11 and VDDP 25.1 mV, as in CI. From its waveform, the average VDD
current over shorter windows, against the 1-6 us figure (5.114 nA). VDDP moves less than
0.0001 mV/us over every window, far inside the 0.2 mV/us rule.

| window (us) | ipd (nA) | against 1-6 us |
|---|---|---|
| 1-6 | 5.114 | 0 |
| 1-3 | 5.128 | +0.28 % |
| 1-2 | 5.142 | +0.55 % |
| 0.5-1.5 | 5.159 | +0.89 % |
| 0.5-1.0 | 5.167 | +1.03 % |
| 0.3-1.0 | 5.180 | +1.29 % |
| 0.2-1.2 | 5.187 | +1.44 % |
| 0.2-0.7 | 5.208 | +1.83 % |
| 0.2-0.8 | 5.211 | +1.90 % |
| 0.1-0.6 | 5.309 | +3.83 % |

The first 100 ns periods draw 5.59 and 5.31 nA while the circuit settles from its operating
point; single later periods scatter between 5.04 and 5.24 nA. The shortest deck within 2 % ends
at 0.7 us, with too little margin. The deck now runs 1 us of CLK and averages over 0.3-1 us
(seven periods, 1.3 % above the 6 us figure): 205.5 s of analysis in a scratch copy (81 s of
it the operating point), ipd_na 5.18.

### Model bench at slow_cold

The block deck and the reference read take the same time points at every corner (304 and 859,
set by the 0.25 ns largest step), so the transient is not the cause. At slow_cold the operating
point is: dynamic gmin stepping fails, then true gmin stepping fails, then source stepping
converges. In a scratch copy of the block deck (185.0 s of analysis) the transient took 20.4 s
and the operating point the other 165 s; the reference read took 129 s against 40 s at typ.

| block deck, slow_cold | analysis (s) | figures |
|---|---|---|
| as committed | 185.0 | - |
| itl1 = 1000 | 344.5 | the same gmin failures |
| gminsteps = 0 (source stepping at once) | 44.2 | every saved waveform identical |
| .ic on the EN flop's output | the same gmin failures, the operating point after about 130 s (then stopped) | - |
| .ic on the EN flop and on the sequencer copy's latch, .nodeset of that copy's power-down state (the macro deck's) | gmin stepping again (stopped); at typ the figures were unchanged | - |

The whole model bench with gminsteps = 0 took 78.6 s at slow_cold against 343.5 s, with every
figure unchanged. It was not kept, because at typ the same option moved the figures: source
stepping ends a few uV away from the gmin-stepping solution, and the leakage averages over
45-60 ns moved by 7 to 67 % (i_seq_na 1.346 to 1.438, i_clamp_na 0.033 to 0.056 as averaged
there), which took the model's ipd_na from 5.17 to 5.91 nA. The EN flop (XFE) also has no reset
and took opposite states in the two solutions; holding it by .ic made the typ figures repeat
with gmin stepping but not with source stepping. The supply currents show which start is at
rest. With gmin stepping (typ) each leakage current keeps its operating-point value through the
run. After source stepping they jump in the first time step and settle elsewhere (typ, i_seq
from 1,351 to 1,398 pA within 0.5 ps, 1,437 pA from 30 ns on), and a tighter abstol (1e-15)
changed neither start. The committed slow_cold run, which reaches its operating point by source
stepping too, shows the same jump (i_seq from 52 to 99 pA, i_clamp from 6.5 to 23.5 pA). So the
block deck's slow_cold leakage figures already start from a point that is not at rest, and the
typ figures would too with gminsteps = 0. The mend is a starting state that solves without
stepping (every latch, flop and floating node of the block deck given its level, as the macro
deck's sequencer now is), not made yet; until then slow_cold keeps its four times the CPU of
typ.

### The macro's starting state (R19)

The macro deck started both phases under uic from its .ic list, with every other node at 0 V.
Copies of phase 2 cut at 200 ns at slow_cold (vddp_pd 15.65 mV):

| start | VDDP at the first point (10 ps) | VDDP at 149 ns | peak VDD current before 149 ns | SLEEP_M lowest |
|---|---|---|---|---|
| uic, .ic on VDD, VPIN and the PD source | 38.2 mV | 63.4 mV | 2.0 mA | 0.25 V |
| the same and every sequencer node at its power-down level | 35.4 mV | 58.1 mV | 2.2 mA | 0.25 V |
| the same and .ic on the header's PSP gate nodes | ngspice refused the deck ('IC on non-existent node') | | | |
| operating point with the .ic held, no sequencer state | stopped after 3.4 minutes in gmin stepping | | | |
| operating point with the sequencer's state by .ic | 15.65 mV | 14.73 mV | 5.2 uA | 0.70 V |
| operating point with the sequencer's state by .nodeset (kept) | 15.65 mV | 14.73 mV | 5.2 uA | 0.70 V |

Cause: two kinds of node started at 0 V. The sequencer's own nodes had no .ic, so the output
stages of its flops pulled s1 and s2 high and SLEEP_M and CLAMP low (READY's glitch at t = 0
came from the same flop). And every PSP device has an inner gate node that .ic cannot reach:
under uic it starts at 0 V, so in the first step the gates of the header's main fingers, of
the trickle finger and of the clamps take their charge from SLEEP_M, SLEEP_T and CLAMP, which
fall to 0.25, 0.33 and 0.04 V. The header then conducts for a few ns, which is the kick into
VDDP that remained once the supplies had their .ic.

Fix: both phases start from an operating point that holds every node of the .ic list (cells,
VDDP, the periphery, the pins and their buffers, the sequencer's latch) and solves the rest: the
supplies, the pin sources, the models' inner nodes and the sequencer's kit cells, which a
.nodeset steers to their power-down levels (read from the slow_cold copy at 148 ns). Without
that .nodeset the operating point went into gmin stepping. With it, it converged at once at
all five corners in 11-16 s a phase. Copies of both phases cut at 200 ns:

| corner | vddp_pd (mV) | phase 1 VDDP at 151 ns (mV) | phase 2 VDDP at 149 ns (mV) | phase 2 off its level (mV) | peak VDD current before the release |
|---|---|---|---|---|---|
| typ | 25.27 | 0.58 | 23.27 | -2.00 | 9.3 uA |
| slow_cold | 15.65 | 0.01 | 14.73 | -0.92 | 5.2 uA |
| fast_hot | 30.16 | 19.08 | 23.46 | -6.70 | 31.7 uA |
| sf_cold | 15.65 | 0.49 | 14.64 | -1.01 | 7.5 uA |
| fs_hot | 15.65 | 2.66 | 13.75 | -1.90 | 11.2 uA |

VDDP falls by 0.8 to 1.9 mV within 0.1 ns of the start, as the seeded periphery levels are
released, and then relaxes toward the leakage balance of the bench's own state (CLK low), which
lies below pdcur's level: at fast_hot phase 1 rises from 0 to 19 mV in 151 ns and phase 2 falls
from 30.2 to 23.5 mV. macro_post.py prints VDDP at each release and vddp_start_mv, the worse of
phase 2's distance from vddp_pd and phase 1's distance outside 0 V to vddp_pd. The project row
vddp_start holds it to 10 mV, which covers that relaxation and lies far below the roughly 80 to 160 mV
by which the old start missed its level.

### The committed macro deck at five corners

`signoff sim signoff/ankerbit.toml macro --corner typ,slow_cold,fast_hot,sf_cold,fs_hot` on the
working tree of this round (the deck as committed with this section), the five runs at once
beside two or three other ngspice runs on the 8 cores. Every locked macro row and vddp_start
were met. Peak current and charge are taken from PD falling to READY rising, per phase:

| corner | errors | wake_ns (phase 1 / 2) | wake_errors | access_ns | peak VDD current, phase 1 / 2 (uA) | charge, phase 1 / 2 (pC) | inrush_ma | vddp_start_mv | cpu_s |
|---|---|---|---|---|---|---|---|---|---|
| typ | 0 | 251.82 / 253.82 | 0 | 10.124 | 186.4 / 97.7 | 1.135 / 1.240 | 0.186 | 2.00 | 1,970.9 |
| slow_cold | 0 | 253.99 / 255.98 | 0 | 18.391 | 167.7 / 167.4 | 1.103 / 1.161 | 0.168 | 0.92 | 2,013.9 |
| fast_hot | 0 | 250.03 / 152.02 | 0 | 3.605 | 307.5 / 1,607.7 | 1.835 / 1.812 | 1.608 | 6.70 | 2,141.7 |
| sf_cold | 0 | 251.96 / 253.96 | 0 | 11.048 | 108.0 / 98.8 | 1.140 / 1.249 | 0.111 | 1.01 | 2,007.8 |
| fs_hot | 0 | 251.61 / 153.60 | 0 | 9.244 | 253.7 / 384.2 | 1.208 / 1.220 | 0.384 | 1.90 | 1,959.2 |

The worst wake, 255.98 ns at slow_cold, is CI's 255.99 ns within the sample spacing: READY
follows the synchroniser's CLK edges, so the lower VDDP start moved no edge. At fast_hot and
fs_hot, phase 2 took READY at the early edge (300 ns). Its peak of 1.61 mA at fast_hot comes as
SLEEP_M falls at 151.08 ns, 1.5 ns after SLEEP_T, with VDDP at 419 mV: PD fell inside the
synchroniser's window and the CLK rise at 150 ns was taken as its first edge (CI's inrush at
fast_hot was 1.73 mA, the architecture's budget 2 mA). Phase 1 ran 10,016-11,065 time points. The analysis took
1,369-1,511 s for phase 1 and 571-631 s for phase 2, 10,093 s for the five corners against
13,233 s in CI (an otherwise idle machine there, a loaded one here).

The other decks changed in this round, each at one corner with `signoff sim`: pdcur at typ,
0.8 V (1 us deck) gave ipd_na 5.18, vddp_mv 25.1, a slope of 0 mV/us and cpu_s 187.8 (CI's 6 us
deck: 5.11 nA, 864 s), and dffsh at typ with KLU gave setup_ns -0.521 and hold_ns 1.076, as
with Sparse 1.3, in cpu_s 273.3.

## Read-access length on the current column deck (R18)

The sweep behind L_RA = 0.25 um was made on an older column deck, and only its 0.13 um row was
committed. make lsweep was rerun on a clean clone of commit af20af2 (the column deck of this
round, every length, eight runs at once on the otherwise idle 8-core machine, 114-124 s a column
run), and results/lsweep.csv and doc/lsweep.png now hold all eight lengths:

| L_RA (um) | 0.13 | 0.15 | 0.18 | 0.20 | 0.25 | 0.30 | 0.50 | 1.0 |
|---|---|---|---|---|---|---|---|---|
| stack on current, slow_cold (uA) | 1.86 | 2.24 | 2.66 | 2.84 | 3.12 | 3.25 | 3.32 | 2.99 |
| one row's RBL leakage, fast_hot (nA) | 0.35 | 0.53 | 0.92 | 1.22 | 1.98 | 2.67 | 4.17 | 4.43 |
| read-1 margin, fast_hot (mV) | 308.6 | 302.5 | 289.8 | 280.0 | 255.6 | 234.3 | 188.8 | 180.6 |
| read access, slow_cold (ns) | 28.96 | 27.41 | 26.19 | 25.73 | 25.23 | 25.01 | 25.02 | 26.01 |

The current deck reads 0.7 to 1.4 ns faster at slow_cold than the old one (the repaired control
block and pins), so the written rule (the shortest length whose slow_cold access is at most
27 ns) now picks 0.18 um instead of 0.25 um. The bitcell, the row loads of the column, modes and
model benches, and the drawn cell follow it (the layout script reads L_RA from the schematic;
DRC 0 and LVS match in `signoff run signoff/bitcell.toml` and `signoff/column.toml`, the pitch
unchanged). The drawn column at 0.18 um (`signoff sim ... column`, one run a corner beside two
others) reads in 25.98 ns at slow_cold against 24.98 ns at 0.25 um and gives a read-1 margin of
294.3 mV at fast_hot against 256.8 mV. Note that make mc's worst slow_cold sample read 3.5 ns
slower than the nominal at 0.25 um (results/mc.md), which the 10 % rule does not cover; make mc
is to be rerun on the final cell.

## Select race: self-timed delay against the select path (R11)

**Cause.** The self-timed delay that holds the wordline enables back was eight inverters of
L = 0.5 um, and the select path ran through five minimum-length stages after the register
(address complement, predecode NAND2 and inverter, final NAND2, the wordline driver's select
inverter). This kit's reverse short-channel effect makes the long devices track the decoder
poorly, so at slow_cold the delay covered only 0.82 times PCLK to the new row's SEL, and only
the LE and WREN drivers (about 1.1 ns) kept the old row's wordline shut. The decoder took
4.6 ns from the registered address to SELB against its 4 ns budget.

**Measurement.** The column bench now prints sel_cover, the least ratio over its 18 address
changes of CKd - PCLK to PCLK to the new row's SEL at 90 % of VDDP, and sel_gap_ns, the least
time from the old row's SEL falling through 10 % of VDDP to the first of WREN or RDEN rising
through 10 %. The first cut (commit 16220fa with these figures added, `signoff sim ... column
--samples 0 --at vdd=0.7`) gave:

| corner | sel_cover | sel_gap_ns | access_ns |
|---|---|---|---|
| slow_cold | 0.816 | 1.378 | 25.979 |
| typ | 1.148 | 1.911 | 13.008 |
| fast_hot | 1.568 | 1.852 | 7.624 |

**Candidates.** Each was run on a scratch copy of the slow_cold column deck with the blocks
swapped (the first five up to 1400 ns, cycles 0 to 12, the rest whole; the first cut's access
is its bench run). PCLK to Q and the decoder (Q to SEL, both 50 %) are the worst over the
address changes.

| candidate | PCLK to Q (ns) | PCLK to SEL 90 % (ns) | CKd - PCLK (ns) | cover | gap (ns) | access (ns) |
|---|---|---|---|---|---|---|
| first cut (decoder 4.63 ns to SELB) | 3.54 | 9.80 | 7.99 | 0.82 | 1.38 | 25.98 |
| NOR2 predecode, NAND2 final, 0.9 um select inverter (ports kept) | 3.66 | 7.99 | 7.99 | 1.00 | 0.82 | - |
| NAND2 predecode, NOR2 final, no select inverter | 3.63 | 7.66 | 7.99 | 1.04 | 1.23 | - |
| the same, resized | 3.77 | 7.58 | 7.99 | 1.06 | 2.31 | - |
| the same with a stronger register slave | 3.53 | 7.04 | 8.00 | 1.14 | 2.87 | - |
| and 14 NAND2/NOR2 delay stages | 3.56 | 7.07 | 11.01 | 1.56 | 5.84 | 28.98 |
| and RDEN from one AOI21 (decoder 3.06 ns) | 3.56 | 7.07 | 11.27 | 1.59 | 5.73 | 27.70 |
| 16 stages at the decoder's sizes | - | 7.13 | 12.73 | 1.78 | 7.09 | 29.23 |
| and a larger Q stage, skewed complement inverter (decoder 2.66 ns) | 3.58 | 6.59 | 12.74 | 1.93 | 6.42 | 29.23 |
| and NOR2 pull-ups of 2.0 um | 3.58 | 6.59 | 12.05 | 1.83 | 5.39 | 28.53 |
| and a CKd line driver (2.0 um NOR2 dropped) | 3.58 | 6.59 | 12.70 | 1.93 | 5.86 | 28.70 |
| the same with 14 stages (chosen) | 3.58 | 6.59 | 11.42 | 1.73 | 4.58 | 27.42 |
| the same with a larger register (Q pmos 2.0 um, slave nmos 0.9 um and pmos 2.4 um) | 3.41 | 6.48 | 11.49 | 1.78 | 5.30 | 27.56 |

Keeping the subcircuits' ports (the second row) leaves four stages and the slowest select. The
16-stage delay gave 1.72 at typ and 1.76 at fast_hot with mismatch at slow_cold of 1.649 to
1.861 and at fast_hot of 1.704 to 1.845 (10 samples each, `--samples 10`), but 29.23 ns of
access at slow_cold; 14 stages with the faster select keep the ratio and give back 1.8 ns.

**Fix.** The decoder is a NAND2 predecoder and a NOR2 final gate, so its output SEL is active
high and the wordline driver's select inverter is gone; the port is renamed SEL in
ankerbit_decoder, ankerbit_wldrv, the macro netlist and every bench, and the model bench reads
SEL15 rising. The delay is fourteen stages alternating the decoder's NAND2 and NOR2 at its sizes
and minimum length, the spare input tied to its non-controlling level, so that CK rising passes
the same series stacks (NAND2 falling, NOR2 rising) as the new row's select. CKd still falls two
gates after CK. The register's slave and output stage are larger and the decoder's complement
inverter is skewed toward its rising edge, which follows a falling Q on the worst path. To give
back access, CKd has a line driver, and RDEN comes from one AOI21, (CKd & RD) | LE, in place of
an inverter and a NOR2; RDEN still falls only once LE is low. Slow_cold access is 27.42 ns,
1.44 ns above the first cut and above the 27 ns that the length sweep's rule assumed; the
limit is 30 ns.

**Result.** The state committed as f7e6189, `signoff sim signoff/ankerbit.toml column --corner C --samples 0
--at vdd=0.7` a corner (typ also at 0.6 V), and `--corner slow_cold,fast_hot --samples 10` for
mismatch:

| corner | sel_cover | sel_gap_ns | access_ns | read1_margin_mv | write_fails |
|---|---|---|---|---|---|
| slow_cold | 1.735 | 4.588 | 27.417 | 335.2 | 0 |
| typ | 1.651 | 1.968 | 12.502 | 329.3 | 0 |
| fast_hot | 1.602 | 1.054 | 6.550 | 294.2 | 0 |
| sf_cold | 1.651 | 1.994 | 14.699 | 297.0 | 0 |
| fs_hot | 1.626 | 1.659 | 10.366 | 349.9 | 0 |
| slow_cold, 10 samples | 1.594 to 1.826 | 4.067 to 5.218 | 26.832 to 29.672 | 319.1 to 343.1 | 0 |
| fast_hot, 10 samples | 1.558 to 1.689 | 0.975 to 1.150 | 6.357 to 6.772 | 272.4 to 303.3 | 0 |

PCLK to Q and the decoder (the last address bit's Q to the new row's SEL, both 50 %; the first
cut's decoder to SELB) come from scratch copies of the column deck run to 1400 ns at each corner,
with the first cut's and the repaired blocks:

| corner | PCLK to Q, before / after (ns) | decoder, before / after (ns) | PCLK to SEL 90 %, before / after (ns) |
|---|---|---|---|
| slow_cold | 3.54 / 3.58 | 4.63 / 2.66 | 9.80 / 6.59 |
| typ | 1.61 / 1.70 | 1.96 / 1.24 | 4.28 / 3.12 |
| fast_hot | 0.77 / 0.83 | 1.00 / 0.70 | 2.15 / 1.68 |
| sf_cold | 1.77 / 1.94 | 2.37 / 1.45 | 4.91 / 3.51 |
| fs_hot | 1.34 / 1.39 | 1.61 / 1.06 | 3.61 / 2.66 |

The register drives 6.5 um of decoder gate where it drove 2.6 um, so its larger slave and Q
stage only hold PCLK to Q; the select path gains in the decoder. The decoder is now within its
4 ns budget at every corner. The model bench (`signoff sim ... model`) fits t_dec_ns 2.66 and
t_ckd_ns 13.39 at slow_cold and 1.19 and 6.06 at typ, and agrees with the transistor read path
in 0.68 % and 0.57 %.

Every corner keeps order_faults and misreads at 0. The fast corners hold the least ratio, and
the worst sample keeps 4 % above 1.5. At typ and 0.6 V the column reads without error in
29.95 ns (28.27 ns in the README's last CI run), with sel_cover 1.72 and sel_gap_ns 5.06. The
modes bench gives 0 failures at slow_cold and typ.

The select_gap row asks at least 0.5 ns. The gap must cover the wordline NAND2's inputs
overlapping near its threshold (SEL falling from 10 % while the enable leaves 10 %), the
mismatch between the decoder and the delay (0.52 ns from nominal to the worst slow_cold
sample), and it must fail a decoder that holds the old select into the enables, which the
write check alone sees only once the hold reaches about 5 ns. The least gap of the repaired
circuit, 0.975 ns at fast_hot with mismatch, keeps about twice that.

The planted fault of the decoder now slips the final NOR2's second pull-up to l = 1.3 um, which
slows every SEL rise. On a scratch copy with the patch applied, the slow_cold column gave
sel_cover 1.065 (select_cover missed) with column_writes still at 0 writes, and the typ column
gave sel_cover 0.86 and sel_gap_ns 0.059 (both rows missed), so the fault is aimed at
select_cover.
The other patches were regenerated on the new lines and rerun on scratch copies: the narrow
read wordline driver reads in 41.79 ns at slow_cold (read_access missed), and LE on the undelayed
clock gives 2 failed checks of the modes bench at typ. The power-down current at typ, 0.8 V
(pdcur) stays at 5.17 nA.

### Under mismatch at sf_cold: the address registers

make mc at sf_cold on the merged select and write repairs (`python3 scripts/mc.py --samples 50
--corners sf_cold -j 8`, working tree of commit 1f18e88, otherwise idle machine) wrote and read
every cell in 50 of 50 samples, but signoff printed mc_select_cover as missed there: sel_cover
1.493 to 1.762 (sigma 0.059, nominal 1.651), below 1.5 in samples 25 (1.493, 11 to 12) and 16
(1.497, 14 to 15). CI's mismatch rows run fast_hot and slow_cold only, so CI would not have seen
it. The worst sample's own waveforms (its run folder rerun to 1720 ns with the register and
decoder nodes saved) put the loss in the address register. Its first local clock inverter fell
0.21 ns later than in the nominal run and its Q 0.36 ns later, against 0.09 ns more in the
decoder, while CKd - PCLK moved by 0.02 ns. That inverter's 0.45 um nmos and the slave's 0.60 um
nmos pair switch near threshold on the slow edge of PCLK, where a small offset moves the edge a
long way.

The address registers alone were then widened, on scratch copies of the nominal sf_cold deck
(PCLK to Q and to the worst new SEL at 90 %):

| address register | ckb fall (ns) | PCLK to Q falling / rising (ns) | PCLK to SEL 90 % (ns) | CKd - PCLK (ns) |
|---|---|---|---|---|
| as the others (XCB1N 0.45, slave nmos 0.60 um) | 0.85 | 1.72 / 1.94 | 3.51 | 5.80 |
| XCB1N 0.90 um | 0.68 | 1.47 / 1.88 | 3.45 | 5.80 |
| XCB1N 1.35 um | 0.62 | 1.38 / 1.93 | 3.50 | 5.86 |
| XCB1N 0.90 um, slave nmos 1.20 um (chosen) | 0.71 | 1.53 / 1.41 | 3.25 | 5.85 |

A wider clock inverter alone only hands the worst path to the rising Q, which runs through the
slave's nmos pair on PCLK itself. The chosen sizes are parameters of ankerbit_dff (wck, wsn),
set on the four address registers only, so PCLK carries 4.2 um more gate, not 23 um. The other
eighteen registers and the register of make dffsh keep the old sizes.

With the sizes committed as 2a9d72e, `signoff sim signoff/ankerbit.toml column --corner
sf_cold,fast_hot --samples 50 --at vdd=0.7 -j 7` and the other corners with `--samples 0`,
at the 0.25 ns step with the default truncation tolerance (the next section):

| corner | sel_cover, before / after | access_ns, before / after |
|---|---|---|
| slow_cold | 1.735 / 1.846 | 27.417 / 27.683 |
| typ | 1.651 / 1.761 | 12.502 / 12.603 |
| fast_hot | 1.602 / 1.799 | 6.550 / 6.611 |
| sf_cold | 1.651 / 1.793 | 14.699 / 14.839 |
| fs_hot | 1.626 / 1.719 | 10.366 / 10.430 |
| sf_cold, 50 samples | 1.493 to 1.762 / 1.634 to 1.913 | 13.73 to 16.03 / 13.84 to 16.22 |
| fast_hot, 49 of 50 samples | - / 1.612 at least | - |

make mc at sf_cold on a clean clone of commit bae041e, with the column's trtol = 1 (the next
section), gave sel_cover 1.626 to 1.903 (nominal 1.806) and sel_gap_ns 1.902 to 3.082 over
its 50 samples, with 0 misreads and 0 write failures (results/mc.md).

The extra PCLK load costs 0.27 ns of access at slow_cold. Fast_hot sample 3 stopped at 100.7 ns
on 'timestep too small' at xpck.ain, and it is one of CI's ten samples, which led to the next
section.

### Column step error at fast_hot

Sample 3's stop passed in scratch copies run to 400 ns with gear, with trtol = 1 or with 40 fF
in the pin's rounding RC. Gear run on CI's column set (ten samples each at fast_hot and
slow_cold and the two nominal runs) ran through, but it read the fast_hot select cover as 1.663
where trap had read 1.799, and CKd - PCLK 0.2 ns shorter. Neither figure was right. The nominal
fast_hot deck, run to 1400 ns at other steps and tolerances (scratch copies, commit 2a9d72e,
eight ngspice runs side by side), gave:

| integration | CKd - PCLK (ns) | PCLK to SEL 90 %, worst (ns) | sel_cover | analysis (s) |
|---|---|---|---|---|
| trap, 0.02 ns largest step | 2.429-2.433 | 1.407 | 1.728 | 571 |
| gear, 0.02 ns | 2.436-2.440 | 1.409 | 1.731 | 572 |
| trap, 0.25 ns (the deck before) | 2.742-2.753 | 1.524 | 1.799 | 51 |
| gear, 0.25 ns | 2.519-2.548 | 1.522 | 1.663 | 55 |
| trap, 0.25 ns, trtol = 1 (chosen) | 2.477-2.496 | 1.432 | 1.736 | 80 |
| gear, 0.25 ns, trtol = 1 | 2.489-2.501 | 1.421 | 1.752 | 94 |
| trap, 0.25 ns, reltol = 1e-4 | 2.453-2.479 | 1.427 | 1.719 | 88 |
| gear, 0.25 ns, reltol = 1e-4 | 2.469-2.477 | 1.422 | 1.736 | 106 |

At the default truncation tolerance the 0.25 ns step let each method err by 0.1 to 0.3 ns on
edges of about 0.2 ns a gate, in opposite directions. trtol = 1 keeps the steps short on the
edges only and brings the ratio within 0.5 % of the 0.02 ns runs for 1.5 times the time. The
column deck now runs trap with trtol = 1 (commit bae041e). The other decks keep their own steps.
Their step error at fast_hot was not measured.

## Write margin at sf_cold (R15)

A write of 1 pulls Q low through the pass gate PG1 against the pull-up PU1, with WWL at VDDP
(VDD - 50 mV in the benches). At sf_cold the nmos is slow and the pmos fast, so this ratio is
at its worst there. make mc at sf_cold (run [M]) found two cells in 800 that a write of 1 left
at 0, and the snm bench put the extracted cell's DC write margin at 68.6 mV mean with a sigma
of 18.2 mV over 50 samples (66.9 mV nominal, worst sample 29.6 mV, from
`signoff sim signoff/ankerbit.toml snm --corner sf_cold --samples 50` on commit 16220fa). The dynamic write therefore failed near 16 mV of
DC margin, about 2.8 sigma below the mean. A 256-bit macro needs about 4.5 sigma a cell, which
is the target used below: the mean less 4.5 sigma must stay above 16 mV at sf_cold.

### Candidates

Each candidate was run through the snm bench with 50 fixed-seed mismatch samples at five
corners, all at 0.7 V, on the schematic cell with the sizes changed in the working tree of
commit 16220fa:
`signoff sim signoff/ankerbit.toml snm --schematic --corner typ,slow_cold,sf_cold,fast_hot,fs_hot --samples 50 --at vdd=0.7 -j 3`.
The WWL-at-VDD candidate moved the bench's WWL source from vdd - 0.05 to vdd. Mean and sigma
come from the 50 samples' write_margin_mv. The DC figures of the schematic equal those of the
extracted cell, because extraction adds capacitance only, but the mismatch draws differ, so the
old cell reads 66.2 / 19.8 mV here against 68.6 / 18.2 mV extracted.

| candidate | sf_cold mean / sigma (mV) | slow_cold | typ | sf_cold mean - 4.5 sigma | hold SNM, worst corner | pitch (um) |
|---|---|---|---|---|---|---|
| old cell: PG 0.30/0.13, PU 0.15/0.20 | 66.2 / 19.8 | 83.7 / 20.0 | 127.1 / 19.6 | -22.9 | 278.1 (fs_hot) | 2.83 x 2.97 |
| PG 0.40 | 88.6 / 17.5 | 105.6 / 17.9 | 148.5 / 17.5 | 9.7 | 278.1 | 2.83 x 2.97 |
| PG 0.46 | 99.9 / 16.5 | 116.4 / 16.9 | 159.5 / 16.5 | 25.7 | 278.1 | 2.83 x 2.97 |
| PG 0.48 | 103.3 / 16.2 | 119.6 / 16.6 | 163.0 / 16.1 | 30.5 | 278.1 | 2.83 x 2.99 (estimate) |
| PG 0.50 | 106.6 / 15.9 | 122.7 / 16.3 | 166.2 / 15.9 | 35.1 | 278.1 | 2.83 x 3.01 (estimate) |
| PU L 0.30 | 80.8 / 19.1 | 89.0 / 19.4 | 140.0 / 19.0 | -5.1 | 276.7 | about 3.01 x 2.97 (estimate) |
| PU L 0.40 | 90.3 / 18.8 | 95.0 / 19.1 | 149.1 / 18.7 | 5.6 | 274.3 | about 3.21 x 2.97 (estimate) |
| WWL on VDD | 124.0 / 20.2 | 143.4 / 20.7 | 184.5 / 20.1 | 32.9 | 278.1 | 2.83 x 2.97, plus a level-safe stage in each wordline driver |

Hold SNM is the least nominal hold_mv of the five corners in the same runs. The pass gate is off
in hold and the wordline supply does not reach a holding cell, so only the pull-up length moves
it. The estimated pitches follow from the layout script's rules and were not drawn. A taller
pass gate than 0.46 um brings the N strip within NW.d of the pull-ups' NWell, so the P strip must
move up. A longer pull-up moves every contact of the cell outward by the added length.

None of the candidates touches the read port (RD, RA, RBL), so none moves the read-1 margin by
construction. Power-down current was measured for the chosen cell only (below). A wider pass
gate leaks more from the cell's high node into its collapsed write bitline. A longer pull-up
leaks less, since the pmos off current falls with L in this kit (kit findings above).

### Choice: pass gates 0.46/0.13 um

The 0.46 um pass gate reaches the target at sf_cold with no change of pitch and no change of
the wordline supply. The margin also improves because the sigma falls with the larger gate
area. WWL on VDD gives about as much but needs a VDD-domain output stage in each of the sixteen
wordline drivers, fed from a VDDP NAND. That stage needs a CLAMP-gated series pmos to avoid a
crowbar against the clamp while VDDP is collapsed, and a level-safe input because VDDP sits
50 mV below VDD. That driver was not designed here, so its rise and leakage are not known. The longer pull-up helps little because the pmos current depends only weakly
on its length at 0.15 um width, and it widens the cell. A strong pass gate would hurt read
stability in a 6T cell. Here no read goes through it, and a write drives every cell of the
selected row, so no cell sits half-selected on a raised WWL.

The N strip stays 0.30 um wide under the pull-downs and grows upward to 0.46 um from the Q and
QB contacts out to the bitline contacts. It cannot grow downward, because the pass gates' poly
contacts on the WWL line sit Cnt.e below it. The layout script reads W_PG from the schematic and
stops if the strip would come within NW.d of the NWell. The pitch stays 2.83 x 2.97 um
(8.405 um2). `signoff run signoff/bitcell.toml` and `signoff run signoff/column.toml` passed
whole (DRC 0, LVS match, extraction, hold_snm and rbl_cap rows). `make layout` passed the
layout-rule script on both GDS and `make layout-test` passed 12 of 12. The layout fault patch
and the narrow read-wordline fault patch were re-based on the new line numbers and context.

The wider gates add WWL load. The write wordline's 10-90 % rise at slow_cold was 2.31 ns with
the 1.5 um output pmos, over the driver's 2 ns, so XPW is now 2.0 um and gives 1.85 ns (column
bench, extracted column, rise measured on each written row's WWL from col_tran.txt). The row
loads of the column, modes and model benches now carry 0.46 um pass gates, and the column's
row load carries the redrawn cell's wordline metal (WWL 0.659 fF a cell, RWL 0.522 fF, 0.632 fF
between them). `make decks` left bench/macro.sp and bench/pdcur.sp unchanged, since the macro
instantiates the cell itself, and `make decks-check` passed.

### The redrawn cell's figures

The new cell's figures come from the extracted cell and column. The runs were made on the
working tree of commit 16220fa plus the change that commit 4325222 holds, which differs from it
in comments only. The old cell's figures are that sf_cold snm run and the review's (R15), the column runs of
the read-access length section above, and run [CI] of the README for the write time and pdcur.

| figure | old cell | new cell | run |
|---|---|---|---|
| write margin, sf_cold: mean / sigma / worst (mV) | 68.6 / 18.2 / 29.6 | 101.6 / 15.1 / 69.2 | snm, 50 samples |
| write margin, slow_cold | 83.8 nominal / 18.5 sigma | 117.8 / 15.6 / 83.1 | snm, 50 samples |
| write margin, typ | 127.3 nominal / 18.2 sigma | 161.3 / 15.1 / 128.5 | snm, 50 samples |
| write margin, fast_hot at 0.7 V | - | 214.2 / 14.5 / 183.6 | snm, 50 samples |
| write margin, fs_hot | - | 234.5 / 15.0 / 201.7 | snm, 50 samples |
| hold SNM, worst corner | 278.1 (fs_hot) | 278.1 (fs_hot) | snm, nominal |
| read-1 margin, fast_hot at 0.7 V | 294.3 mV | 294.3 mV | column |
| read access, slow_cold | 25.98 ns | 25.98 ns | column |
| write of a cell, slow_cold | 2.49 ns (CI) | 1.86 ns | column |
| WWL 10-90 %, slow_cold | - | 1.85 ns | column |
| power-down current, typ 0.8 V | 5.16 nA | 5.43 nA | pdcur |
| pitch | 2.83 x 2.97 um | 2.83 x 2.97 um | make layout |

The snm runs are `signoff sim signoff/ankerbit.toml snm --corner C --samples 50 -j 1` with the
write_margin row in place, so the samples run at its 0.7 V. The column runs are
`signoff sim signoff/ankerbit.toml column --corner typ,slow_cold,fast_hot --at vdd=0.7 --samples 0 -j 3`
and the same at fs_hot. The sf_cold row is the nominal run of make mc below. pdcur is
`signoff sim signoff/ankerbit.toml pdcur --corner typ --at vdd=0.8 --samples 0`.

| corner | write_fails | order_faults | misreads | read1_margin_mv | access_ns | write_ns | stray_wl_mv |
|---|---|---|---|---|---|---|---|
| typ | 0 | 0 | 0 | 329.2 | 13.009 | 0.791 | 1.3 |
| slow_cold | 0 | 0 | 0 | 335.1 | 25.981 | 1.856 | 8.6 |
| fast_hot | 0 | 0 | 0 | 294.3 | 7.625 | 0.368 | 1.4 |
| fs_hot | 0 | 0 | 0 | 350.0 | 11.410 | 0.596 | 1.0 |
| sf_cold | 0 | 0 | 0 | 297.0 | 14.750 | 1.073 | 2.4 |

The read port did not move. The read-1 margin and the access are those of the old cell to the
last printed digit at fast_hot and slow_cold. The extra 0.27 nA of power-down current fits the
wider pass gates' leakage from each cell's high node into its write bitline, which sits near VSS
while VDDP is collapsed. It was not traced device by device.

The benches whose row loads changed were run too. The modes bench
(`signoff sim signoff/ankerbit.toml modes --corner typ,slow_cold,fast_hot,sf_cold,fs_hot --at vdd=0.7 --samples 0 -j 3`)
gave 0 failures at every corner, and the model bench (the same corners, no --at) met
model_agreement with 0.6 to 1.85 % (sf_cold the worst). After the documents were written,
`signoff run signoff/bitcell.toml -j 3` and `signoff run signoff/column.toml -j 3` passed whole
again on commit 4325222: hold SNM 278.07 mV at fs_hot, RBL capacitance 21.75 fF at slow_cold,
and the layout fault caught by LVS. The macro bench was not run.

### Write margin row

The project row write_margin holds snm.write_margin_mv of the extracted cell at every corner at
0.7 V, with 50 samples and statistic = "3sigma", so the figure judged is the mean less three
sigma. The limit is 43 mV. The dynamic write failed near 16 mV of DC margin, and 4.5 sigma a cell
means mean - 4.5 sigma >= 16 mV, that is mean - 3 sigma >= 16 mV + 1.5 sigma. With sigma taken
at 18 mV, the larger value of the old cell, the bound is 43 mV. A row that every sample must hold
would prove only about 2.3 sigma with 50 samples, and the old cell's worst sample (29.6 mV) would
have passed it. signoff printed the row as met at every corner:

| corner | mean - 3 sigma (mV) | mean + 3 sigma (mV) |
|---|---|---|
| typ | 116.0 | 206.5 |
| fast_hot | 170.6 | 257.8 |
| slow_cold | 71.1 | 164.5 |
| sf_cold | 56.4 | 146.8 |
| fs_hot | 189.6 | 279.4 |

The old cell would read about 14 mV at sf_cold (68.6 - 3 x 18.2) and fail the row.

### make mc at sf_cold

`python3 scripts/mc.py --samples 50 --corners sf_cold -j 3` on the working tree of commit
4325222 (documents changed only), 50 samples and the nominal run at 0.7 V, three at a time
beside another job's runs: 50 of 50 measured, 0 misreads and 0 write failures. The worst read-1
margin was 285.6 mV (sample 37), the worst access 15.70 ns (sample 13) and the slowest write
1.99 ns (sample 6), against 11.38 ns in run [M] on the old cell. Each sample took 141-195 s of
analysis. The script writes only the corners that it ran, so results/mc.md keeps run [M] of the
old cell at three corners, and the figures of this run stand here.

make mc at sf_cold again on a clean clone of commit bae041e, with the select path's repair and
the wider address registers (results/mc.md, `python3 scripts/mc.py --samples 50 --corners
sf_cold -j 5`, beside three scratch macro runs): 50 of 50 measured, 0 misreads and 0 write
failures, worst read-1 margin 273.4 mV (sample 5), worst access 16.11 ns (sample 1) and slowest
write 1.80 ns (sample 43).

The waveforms of sample 9, which failed in run [M], were read write by write: each write of 1
flips its cell 1.05-1.52 ns after WWL crosses half of VDDP, and 5 ns after WWL falls every
written cell sits at the rails (Q 0.700 V, QB 0 V). make mc at fast_hot and slow_cold was not
rerun on the new cell.

## Header drop at the CLK rise

The macro bench's vddp_min_mv, the lowest VDDP while READY = 1, was 835.0 mV at fast_hot, 0.9 V,
in CI on a clean clone of commit 68f3611: 65.0 mV below VDD, against the architecture's 50 mV
peak drop for the header. At fs_hot it was 41.7 mV below VDD, and at typ 35.4 mV. Read from the
waveforms of that run (mac1.txt and mac2.txt), the deepest point in each phase comes 1.3 ns
after a CLK rise, at 2050 ns in phase 1 and 1950 ns in phase 2, while WREN and RDEN are still
low. There the clock gate, the registers and the decoder draw their switching charge from VDDP
together. The macro deck has no VDDP decoupling apart from the devices and the header's gate
wire. Over the time READY = 1 the average drop is 0.7 mV at fast_hot and 1.2 mV at fs_hot,
against 20 mV. The peak does not bind a row: every read and write of the macro bench is right
at every corner. It is not mended yet. A decoupling capacitor on VDDP or wider main fingers
would cut it, and each must be weighed against the wake's inrush, 1.77 mA at fast_hot against
2 mA (signoff/pending, header-drop).

## Input window of the address registers (DR-4)

The dffsh bench measured the data register alone, at its default sizes, with a 5 fF load, 21
more default registers on PCLK and kit buf_2 pin drivers. The four address registers have used
wck=0.90u and wsn=1.20u since the select path's repair (R11), and they drive the decoder, so
their window was not known. The bench now holds a data register that drives its write driver
and the A0 address register that drives the decoder, whose other inputs come from three more
address registers. PCLK carries 22 registers in all, the four address registers with their
wider clock inputs, and 27 fF of wire and control input, as in the column bench. Every pin is
driven by ankerbit_pin, as in the other benches. Each register has its own bisection, and the
two advance in the same transient runs, so the bench costs no more runs than before.

Run with `signoff sim signoff/ankerbit.toml dffsh --corner slow_cold` and `--corner fast_hot`
(-j 1, one beside a macro run) on commit eae6e52:

| corner | register | setup rise / fall (ns) | hold rise / fall (ns) | setup_ns | hold_ns | cpu_s |
|---|---|---|---|---|---|---|
| slow_cold | data | -1.556 / -2.093 | 1.808 / 2.656 | -1.556 | 2.656 | 126.8 |
| slow_cold | address | -1.400 / -1.311 | 1.777 / 2.156 | -1.311 | 2.156 | |
| fast_hot | data | -0.232 / -0.328 | 0.326 / 0.422 | -0.232 | 0.422 | 116.5 |
| fast_hot | address | -0.202 / -0.265 | 0.265 / 0.327 | -0.202 | 0.327 | |

The address register sets the pins' setup at both corners, because its wider first clock
inverter closes the master sooner. The data register sets the hold. The pins' window is
therefore a setup of -0.20 ns (fast_hot) and a hold of 2.66 ns (slow_cold). The data register's
own hold at slow_cold rose from 1.77 ns to 2.66 ns against the old bench, since PCLK now
carries the address registers' clock inputs and its full wire, and the CLK pin is driven by a
kit buf_1: PCLK rises later after the CLK pin, and every offset moves later with it. The
window stays far inside the 50 ns from the CLK fall, where the inputs change (DR-4).

## Wake inrush window

The macro bench's inrush_ma took the peak VDD current from PD falling to READY + 50 ns, so it
also took the first access's edges. In phase 1 at fast_hot that window's peak was 0.550 mA at
451.18 ns, the CLK rise of the first access after READY (401.19 ns), while the wake's own peak
was 0.334 mA. inrush_ma now ends at READY, as wake_peak_ua and wake_pc already did, so each
figure covers the wake alone. Run with `signoff sim signoff/ankerbit.toml macro --corner
fast_hot` on commit ba9d99d (cpu_s 2,029.7): every row was met, and inrush_ma is 1.775 mA under
both windows. It comes from phase 2 at 151.39 ns, where PD fell inside the synchroniser's window
and SLEEP_M falls on the early edge. Phase 1's peak fell from 0.550 to 0.334 mA (wake_peak_ua
334, wake_pc 2.026). After the read path of R20, CI on a clean clone of commit 3cd52fa gives
inrush_ma 2.016 mA at fast_hot, over the architecture's 2 mA (signoff/pending, wake-inrush).

## Model on both data edges (R21, R22)

The model times each data edge from its own block run. A read of 1 is t_pclk + t_le + t_latch1
+ t_iso1, where t_latch1 runs from LE at half of VDDP to QC at half of VDDP in an output latch
that opens onto SO = 0 from the QC = 0 that CLAMP left. Its SO is held low by a sense inverter
whose RBL sits at VDDP, and its QC carries the isolation AND and the same wire as the read-0
latch. A read of 0 keeps its own run (LE held high, QC falling as SO rises), and every node of
that edge is now taken from the RBL trip on, because a latch with a low input trip can move QC
before SO reaches half of VDDP. The isolation AND has a delay for each direction (t_iso0,
t_iso1). Every window of the block deck opens at the clock or enable edge that causes it, so
the run stays valid when the sense or the latch is resized.

The reference read (bench/model_ref.sp) now gives both edges. Cycle 0 reads a 1 into the
cleared latch and cycle 1 a 0, and each access runs from the CLK rise to the last crossing of
VDD/2 by Q in that cycle. The model bench prints the access and its error on each edge and
takes access_err_pct, which the model_agreement row holds, from the worse of the two.

Four figures that the model's source used to carry are fitted at the corner:

| figure | block run |
|---|---|
| t_write_ns | bench/model_blocks.sp: row 15 of the wordline drivers' column is written from 0 to 1 by its write driver, WREN from the control's own WREN driver; WWL15 at half of VDDP to the later of the cell's two nodes at VDD/2 |
| c_vddp_pf | bench/model_vddp.sp: one column slice (column, write driver, latch), one row of wordline drivers, one register of each width, the decoder with the control, and the header, each on its own VDDP source; charge drawn while VDDP ramps from 64 mV to VDD - 50 mV in 30 ns and settles for 10 ns, scaled by each block's count in the macro |
| vddp_pd_mv | bench/model_vddp.sp: the level where the header's off current meets the periphery's, from 10 ns holds at 0, 8, 16, 32 and 64 mV |
| i_trickle_ua | bench/model_vddp.sp: the trickle finger alone, its current against VDDP, averaged as dV / integral(dV / I) from the power-down level to VDD - 50 mV |

The power-down level is taken from settled holds in a transient, not from an operating point,
because a failed operating point silently becomes a transient one. The VDDP deck integrates
with gear. With trapezoidal integration the sources' currents rang by +-0.7 nA from one step to
the next at slow_cold, far above the picoamperes that set the balance there, and the bench
stopped with no balance between 0 and 64 mV.

The model no longer carries a value of its own for any fitted figure. Each is a plusarg and a
missing one stops the run. The register window (t_setup_ns, t_hold_ns) is the pins' window of
make dffsh's record (results/dffsh.md, the larger figure of slow_cold and fast_hot), which the
model bench reads at every corner rather than fitting it there. The logic
bench runs the model on the typ row of results/model.csv, so that record must be made with
make model before the logic bench runs.

The first version of the write section loaded WREN with fifteen more write drivers as
instances. With them the block deck's operating point failed gmin stepping at typ and went
into source stepping, which took 100 s more and moved the leakage averages as described under
"Model bench at slow_cold". Their gate capacitance (23 fF) replaced them. With the block deck
as committed now (that capacitor, the read-1 latch and its sense inverter, the write, and the
trickle finger's run moved to the VDDP deck), the operating point converges in dynamic gmin
stepping at slow_cold and sf_cold too, where it went through source stepping before. Which
change did it was not traced. The slow_cold leakage averages moved to the values at rest that
the section above expected (i_seq_na from 0.144 to 0.052, i_clamp_na from 0.029 to 0.0065),
i_array_na from 0.675 to 0.048, and the model's ipd_na with them.

A copy of the VDDP deck at slow_cold with 40 ns holds gave the same power-down level as the
10 ns holds (12.65 mV), and the periphery's current at each level was the same over the last
two 4 ns windows of a hold.

### Figures at five corners

`signoff sim signoff/ankerbit.toml model --corner CORNER --out build/signoff/new_CORNER` on
commit a009f96, two corners at a time beside other jobs' runs. Access is from the CLK rise to
Q at VDD/2, model against transistors.

| corner | read 1 (ns) | error (%) | read 0 (ns) | error (%) | access_err_pct | t_write_ns | c_vddp_pf | vddp_pd_mv | i_trickle_ua | VDDP charge (ns) | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 11.818 / 11.823 | 0.04 | 12.598 / 12.544 | 0.43 | 0.43 | 1.017 | 2.106 | 11.25 | 20.92 | 64.3 | 88.7 |
| slow_cold | 27.503 / 27.418 | 0.31 | 27.687 / 27.476 | 0.77 | 0.77 | 2.326 | 2.064 | 12.64 | 11.01 | 119.4 | 188.4 |
| fast_hot | 2.857 / 2.817 | 1.41 | 3.225 / 3.113 | 3.59 | 3.59 | 0.214 | 2.168 | 14.28 | 77.97 | 23.2 | 86.2 |
| sf_cold | 12.755 / 12.752 | 0.02 | 15.028 / 14.824 | 1.37 | 1.37 | 1.339 | 2.133 | 9.09 | 25.01 | 54.7 | 139.8 |
| fs_hot | 10.359 / 10.389 | 0.29 | 10.237 / 10.334 | 0.94 | 0.94 | 0.799 | 2.127 | 10.31 | 19.01 | 71.6 | 155.9 |

The model's read of 1 was 19 to 28 % early against the column bench's Q-rising read (typ 9.23
against 11.90 ns, slow_cold 19.81 against 27.59). It now lies within 1.5 % of the reference
at every corner, and at fs_hot the read of 1 is the slower edge of the reference, as in the
column bench. These runs predate the read path of R20; make model on that read path (clean clone
of commit 69b3631, results/model.csv) gives 0.77 to 6.33 %, the worst on the read of 1 at
fast_hot, and those figures are in the README. The VDDP deck takes 1.0 to 1.4 s of analysis a
corner. At fs_hot the block
deck's operating point still goes through source stepping (122 s of 156).

At typ the model charged VDDP in 38.8 ns with 1.5 pF, while the macro's VDDP is at 534 mV
49 ns after the trickle turns on. With the fitted 2.11 pF and the trickle finger's current
against VDDP (29.0 uA at 0 V, 23.7 at 350 mV, 18.1 at 534 mV, 7.8 at 649 mV), VDDP reaches
534 mV in 45.4 ns, and the model's charge to VDD - 50 mV takes 64.3 ns. The model's wake is
still set by the sequencer's cycles (251 ns at typ), since the clamp release comes later.

## Read path under mismatch (R20)

Each access waits for the slowest of sixteen columns, so the read path is sized for the worst
fixed-seed mismatch sample at slow_cold, not for the nominal run. In CI on commit 7f98a6c the
column bench read in 27.62 ns nominal and 30.39 ns in sample 1 of ten, over the 30 ns of the
specification. Both data edges are access paths. A read of 0 runs RWL, RBL falling through the
sense trip, SO rising, then the latch's X, Y and QC, and the isolation AND to Q. A read of 1
after a 0 runs LE rising onto SO = 0, leb falling, X rising, Y falling and QC rising. The
landed latch had sized only the read-0 edge, and its read of 1 took 27.59 ns, 10.8 ns of it
from LE to Q.

### What was changed

| block | device | before (um) | after (um) | edge |
|---|---|---|---|---|
| ankerbit_latch | XLEN | 0.15 | 0.60 | read 1 |
| ankerbit_latch | XI1P / XI2P | 0.30 / 0.30 | 0.45 / 0.90 | read 1 |
| ankerbit_latch | XI1N / XI2N | 0.90 / 0.90 | 1.50 / 1.50 | read 0 |
| ankerbit_latch | XYN / XYP | 0.30 / 1.20 | 0.75 / 2.40 | read 1 / read 0 |
| ankerbit_latch | XQN / XQP | 0.90 / 0.60 | 2.00 / 1.50 | read 0 / read 1 |
| ankerbit_ctrl | LE driver (own subcircuit, ankerbit_ctrl_drvle) | 1.20 / 0.80 | 2.40 / 1.20 | read 1 |
| ankerbit_ctrl | RDEN AOI21 pull-down pair | 1.20 | 2.00 | both |
| ankerbit_ctrl | RDEN driver pmos | 2.40 | 4.00 | both |
| ankerbit_wldrv | XNR1 / XNR2 (read NAND2) | 0.90 | 1.20 | both |
| ankerbit_wldrv | XPR (RWL pull-up) | 2.00 | 3.00 | both |

XI1P stays the smaller of the input pmos pair because its gate loads SO and it raises the
latch's input trip, which the read of 0 needs low. The keeper and the CLAMP reset stay at the
minimum. The LE loads of the column and modes benches follow the latch. The self-timed delay,
the decoder, the sense inverter and the drawn core are unchanged, and L_RA stays 0.18 um.

### Candidates

Each candidate was run on a scratch copy of the slow_cold column deck that `signoff sim` wrote
(nominal and seeds 1 to 10), cut to cycles 0 to 5 with row 15 addressed throughout: the read of
1 from the cleared latch in cycle 2 and the read of 0 after that 1 in cycle 4, as in the bench,
plus a read of 0 after a 0 in cycle 5. Candidate A is the deck of commit 7f98a6c, B swaps in
the new latch and its LE loads, C is the deck of commit 6afdf5a and D that of commit 216e605.
The scratch deck reads row 15 after a write of the same row, so its read of 0 runs 0.14 ns
ahead of the bench's (27.48 against 27.62 ns for A nominal), and its read of 1 agrees with the
bench's. Figures in the last four columns come from `signoff sim` column and pdcur runs, where
given.

| candidate | read 0 / read 1, nominal (ns) | read 0 / read 1, worst of ten (ns) | read-1 margin, fast_hot (mV) | least select cover | pd current, typ 0.8 V (nA) | added channel width |
|---|---|---|---|---|---|---|
| A: landed | 27.48 / 27.59 | 30.26 (sample 1) / 28.60 (sample 8) | 294.3 | 1.660 | 5.39 | - |
| B: A with the new latch | 27.24 / 26.47 | 29.92 / 27.79 (sample 1) | not run | not run | not run | 97 um (16 latches) |
| C: B with the wordline path | 26.20 / 26.58 | 28.81 / 27.90 (sample 1) | not run | not run | not run | 126 um |
| D: C with LE's own driver (chosen) | 26.20 / 24.52 | 28.81 / 25.50 (sample 1) | 294.5 | 1.658 | 5.45 | 127 um |
| E: D with a sense of 1.2 / 0.4 um | 25.82 / 24.53 | 28.51 / 25.51 (sample 1) | 266.2 | not run | not run | 127 um, core redrawn |

The landed figures of A's last three columns are those of CI on the landed design (README).
D's are `signoff sim signoff/ankerbit.toml column --corner fast_hot --samples 10 -j 3` and
`pdcur --corner typ --at vdd=0.8 --samples 0` on commit 6f05b04. E's margin is a scratch copy of
D's fast_hot nominal run with the extracted column's sense devices set to 1.2 / 0.4 um, its trip
at 361.0 mV against 331.9 mV. Added width counts the channel width over the macro: 16 latches,
16 wordline drivers and one control block.

The sense inverter with a higher trip and a stronger pull-up (E) takes 0.30 ns off the worst
read of 0 and 0.38 ns off the nominal one. That is less than expected, because the pmos of the
sense inverter is still in weak inversion when RBL reaches the trip at slow_cold (VDDP 0.65 V
against a threshold near 0.55 V), so SO follows RBL's slope, and RBL's slope is set by the cell. A sense
of 2.0 / 0.3 um gave 0.06 to 0.08 ns more than 1.2 / 0.4 um in sample 1. E costs 28 mV of read-1
margin at fast_hot, a trip that spreads more with the narrower nmos, and a redrawn core with
its DRC, LVS and extraction. D was kept, with 1.09 ns in hand in the worst sample.

### Figures of the chosen read path

`signoff sim signoff/ankerbit.toml column` on commit 6f05b04 (circuit as the final commit),
0.7 V, with `--samples 10 -j 3` at slow_cold and fast_hot, and `--samples 0 -j 2` at typ and
fs_hot:

| corner | access_read0_ns | access_read1_ns | read1_margin_mv | misreads | write_fails | sel_cover | sel_gap_ns | order_faults |
|---|---|---|---|---|---|---|---|---|
| slow_cold | 26.302 | 24.521 | 334.8 | 0 | 0 | 1.826 | 5.284 | 0 |
| slow_cold, 10 samples | 24.498-28.912 | 24.046-25.499 | 312.2 (least) | 0 | 0 | 1.713 (least) | 4.658 (least) | 0 |
| fast_hot | 5.922 | 5.374 | 294.5 | 0 | 0 | 1.737 | 1.026 | 0 |
| fast_hot, 10 samples | 5.679-6.150 | 5.295-5.488 | 266.1 (least) | 0 | 0 | 1.658 (least) | 0.941 (least) | 0 |
| fs_hot | 9.824 | 9.464 | 350.1 | 0 | 0 | 1.746 | 1.897 | 0 |
| typ | 11.975 | 10.958 | 329.1 | 0 | 0 | 1.757 | 2.238 | 0 |

The worst slow_cold sample is sample 1 (28.912 ns). In the scratch deck its read of 0 loses
0.94 ns between RWL and RBL at 0.33 V and 0.56 ns between there and SO against the nominal run. The next worst is
26.740 ns (sample 4), and the ten reads of 0 have a mean of 26.32 ns and a sigma of 1.23 ns. At
fs_hot the read of 0 now sets the column's access. At typ and 0.6 V the column reads without
error in 28.734 ns. The modes bench passes at slow_cold and fast_hot (failures 0), the macro
bench at slow_cold reads and wakes without error (errors 0, wake 256.34 ns, access 19.295 ns),
and pdcur gives 5.45 nA at typ, 0.8 V.

### Q during an access

LE opens while RBL is still precharged, so SO = 0 at every LE rise, and the latch starts toward
QC = 1 at once. In a read of 1 this is the access. In a read of 0 after a 0 it is a race with
the RBL trip: once SO rises, X, Y and QC turn back and Q falls. In the scratch runs of D, Q
rose through VDD/2 at 24.59 ns and fell at 26.06 ns nominal, and at 25.55 ns and 28.72 ns in
sample 1, in seven of the ten samples and the nominal run. The landed latch did the same in two
of ten samples (sample 1: 28.22 and 30.18 ns), so this is not new, only more frequent. Q is
valid from the access time to the next LE rise, as with any SRAM output that is not held by a
separate output register. The column and macro benches take access as the last Q crossing in
the cycle and check the data 20 ns after LE falls, and the modes bench checks that Q holds
outside reads, so every row sees the settled output. A user that samples Q asynchronously must
wait for the access time.

### Sizing the read-1 edge alone slowed the read of 0

**Cause.** The first candidate widened only the read-1 devices (XLEN 0.45, XI1P 0.60, XI2P
0.90, XYN 0.90, XQP 1.50 um). The read of 1 in sample 1 fell from 28.38 to 24.49 ns, but the
read of 0 rose from 30.26 to 30.85 ns: XYN's gate loads X and XQP's gate loads Y, both nodes of
the read-0 edge, and XI1P's gate loads SO. **Fix.** Size both edges together (the table above)
and keep XI1P at 0.45 um.

### The read of 1 moved onto LE's rise

**Cause.** With the wider latch, the full column bench read the 1 in 26.58 ns nominal against
25.12 ns in a scratch deck that still carried the old LE loads. LE drives sixteen latches, now
about 41 um of gate, and its 1.2 / 0.8 um driver was the one that WREN and CKd also use.
**Fix.** LE got its own 2.4 / 1.2 um driver: the read of 1 is 24.52 ns nominal and 25.50 ns
worst, and LE falls earlier at CK fall, which helps the order of DR-3.

### The column at slow_cold and 0.6 V

`signoff sim ... column --corner slow_cold` also runs the deck at 0.6 V for the stretch row,
which is held at typ only. There the post script stopped on LE not falling within 30 ns of the
CLK fall in cycle 2, at commits 6afdf5a and 6f05b04. It was not run on the landed commit, and
its cause is not measured. The specification sets no row at that corner.

### Read-access length on the sized read path

make lsweep was rerun on a clean clone of commit 216e605 (`python3 scripts/lsweep.py -j 4`,
every length, four runs at once beside other work). results/lsweep.csv and doc/lsweep.png hold
the figures:

| L_RA (um) | 0.13 | 0.15 | 0.18 | 0.20 | 0.25 | 0.30 | 0.50 | 1.0 |
|---|---|---|---|---|---|---|---|---|
| read-1 margin, fast_hot (mV) | 308.8 | 302.8 | 290.0 | 280.3 | 255.7 | 234.4 | 188.8 | 180.5 |
| read access, slow_cold (ns) | 29.31 | 27.73 | 26.50 | 26.06 | 25.55 | 25.34 | 25.34 | 26.26 |

The stack currents are those of the earlier sweep, since the cell is unchanged. The sweep's
read of 1 is 24.52 ns at every length, so the read of 0 sets each figure. The rule (the
shortest length whose slow_cold access is at most 27 ns) keeps L_RA = 0.18 um, so the cell and
the drawn core are unchanged. Note that the rule looks at the nominal run only. At 0.15 um the worst
of the ten samples would read in about 30.1 ns, if the 1.23 ns step from 0.18 to 0.15 um adds to
the 28.91 ns of sample 1 (an estimate, not run).

## Power-down level of VDDP after the read-path change

**Cause.** CI on a clean clone of commit ca83851 ended with one row missed, vddp_start at
fast_hot: 10.39 mV against at most 10 mV. Phase 2 of the macro bench starts VDDP at the level
in the deck's table (30.16 mV at fast_hot, 0.9 V), and VDDP stood at 19.77 mV at the PD
release. The wider devices of the read path (R20) sink more leakage from VDDP, so the level
at which the header's off current balances the periphery fell, and the table still held the
levels of the earlier periphery. Every other row passed in that run.

**Fix.** The table in bench/gen_macro.py now holds the levels that the pdcur deck settles at
on the present periphery (`signoff sim signoff/ankerbit.toml pdcur --corner C --at vdd=V` on
commit 8683242, the average over 0.3 to 1 us, slope below 0.001 mV/us):

| corner | supply | before (mV) | now (mV) |
|---|---|---|---|
| typ | 0.7 V | 25.27 | 17.5 |
| fast_hot | 0.9 V | 30.16 | 21.7 |
| fs_hot | 0.7 V | 15.65 | 10.8 |
| slow_cold, sf_cold (stand-in, the lowest measured level) | 0.7 V | 15.65 | 10.8 |

The same runs give the power-down current at those corners: 5.04 nA at typ, 0.7 V, 507 nA at
fast_hot, 0.9 V, and 80.2 nA at fs_hot, 0.7 V. The pd_current row holds typ at 0.8 V only
(5.45 nA in CI).

## The cold power-down level of VDDP and pdcur's operating point

**Cause.** At ss and sf, 0 C the pdcur deck's free operating point did not converge in 35
minutes (gmin stepping), so the table of power-down levels held a stand-in of 10.8 mV there and
pdcur gave no figure at those corners. Holding VDDP alone by .ic did not help: a copy of the deck
at slow_cold, 0.7 V (commit c5bdbf0, VDDP held at 10.8 mV) still failed dynamic gmin stepping
and was stopped in true gmin stepping after 6.5 minutes, and holding the pins and the sequencer
as well still went into gmin stepping. With the periphery nets held by .ic too the operating
point converged in about a minute, but VDDP jumped at the release as the periphery relaxed:
10.8 to 10.05 mV within 1 ns at slow_cold, and 30 to 20.8 mV within 10 us at sf_cold.

**Fix.** The pdcur deck now holds the pins, the sequencer's outputs and VDDP by .ic during the
operating point, VDDP at the level of the same table as the macro deck's phase 2, and only
steers the sequencer and the periphery by .nodeset (periphery nets at half that level). The
operating point then solves the periphery around the held VDDP, and VDDP leaves its start
smoothly (30 mV to 29.994 mV in the first microsecond at slow_cold). A process and supply that
the table lacks stops the deck before the transient, so pdcur_post.py fails the run. Because
`make corners` runs pdcur at the supply of the pd_current row (0.8 V) and `make crossings` at
0.7 and 0.9 V, the table now holds those supplies as well.

**Cold levels.** The time constant was estimated first from two 60 us copies at slow_cold,
0.7 V with CLK held low: VDDP rose at 0.025 mV/us from 15 mV and fell at 0.0049 mV/us from 30 mV,
about 0.5 ms for the slope to change by its value. The brackets therefore ran 4 ms with a 20 us
largest step at ss (40 to 80 s of analysis each) and 1 ms with 5 us at sf. Every run is a copy of
the pdcur deck of commit c5bdbf0 with CLK held low and the operating point helped as above.

| corner | supply | start below | end | start above | end | table |
|---|---|---|---|---|---|---|
| slow_cold | 0.7 V | 15 mV | 27.10 mV (+0.00024 mV/us) | 35 mV | 27.46 mV (-0.00014 mV/us) | 27.3 mV |
| sf_cold | 0.7 V | 38 mV | 40.424 mV (+0.00002 mV/us) | 43 mV | 40.430 mV (-0.00002 mV/us) | 40.4 mV |
| sf_cold | 0.8 V | 45 mV | 47.588 mV (+0.00003 mV/us) | 55 mV | 47.599 mV (-0.00007 mV/us) | 47.6 mV |
| slow_cold | 0.8 V | 31 mV | 34.26 mV (+0.00005 mV/us) | (39 mV: no operating point) | | 34.3 mV |
| slow_cold | 0.9 V | 20 mV | 42.36 mV (+0.00033 mV/us) | (46 mV: no operating point) | | 42.6 mV |

Started above the equilibrium at ss, 0.8 and 0.9 V, the operating point went into gmin stepping
with the periphery steered at half the level or at seeded random levels. Held by .ic instead, the
periphery dragged VDDP from 46 mV down to 34 mV within 400 us at 0.9 V, and it then rose to
42.35 mV at 4 ms, so both runs met from below. There the level is the exponential extrapolation
of the last 2 ms of the run from below.

CLK held low is the macro's own state before the release. At typ, 0.8 V the free operating point
(CLK low) puts VDDP at 19.2373 mV, and the 1 us pdcur run from it (commit c5bdbf0) moves its
average by less than 0.001 uV between 0.3-0.4 us and 0.9-1.0 us. The CLK-low copy started at
15 mV approaches with a local time constant of 6 to 13 us, so the CLK-running level lies within
about 0.01 uV of the CLK-low one.

Under CLK the cold levels lie a little higher. In the pdcur runs below, VDDP starts at the table's
level and rises at 0.00006 mV/us at slow_cold and 0.00105 mV/us at sf_cold (0.7 V), which with the
time constants of the brackets (about 1.1 ms and 155 us) puts the CLK-running levels about 0.07
and 0.16 mV above the table. That is far inside the 10 mV that the vddp_start row allows.

**Runs of the mended deck.** `signoff sim signoff/ankerbit.toml pdcur --corner C --at vdd=V`:

| corner | supply | commit | ipd_na | vddp_mv | slope (mV/us) | cpu_s |
|---|---|---|---|---|---|---|
| typ (before the change) | 0.8 V | c5bdbf0 | 5.45 | 19.2 | -0 | 227.2 |
| typ | 0.8 V | 2392134 | 5.46 | 19.2 | -0 | 158.6 |
| slow_cold | 0.7 V | e753711 | 0.13 | 27.3 | 0.0001 | 153.4 |
| sf_cold | 0.7 V | 2392134 | 2.66 | 40.4 | 0.001 | 210 |
| fast_hot (deck before the change) | 0.9 V | c5bdbf0 | 507.46 | 21.7 | 0.0001 | 343.3 |
| slow_cold | 0.9 V | e753711 | none | | | |

At typ the held start equals the free operating point (19.2373 mV) and the periphery is solved
as before, so the first 0.4 us of the two runs agree to three digits. After that they take
different time points (954 and 943), and single 100 ns periods scatter between 5.38 and 5.57 nA in
either run, so the 0.3-1 us average moved from 5.4544 to 5.4623 nA (+0.15 %). A run with VDDP held
2.7 uV higher (19.24 mV) read 5.4268 nA and a slope of -0.0005 mV/us, which is why the typ level
keeps all its digits. The 1 us fast_hot run at 0.9 V ran through. The earlier stop at 1.45 us lay
after the present end of the deck.

At slow_cold, 0.9 V the operating point failed dynamic and true gmin stepping with VDDP held at
42.6 mV and was still in source stepping after 17 minutes, so the run was stopped. At slow_cold,
0.8 V (commit 5e181ec, VDDP held at 34.3 mV) it failed dynamic gmin stepping as well and was
stopped in true gmin stepping. The table has no level at fast_hot, 0.7 V yet (the free operating
point was still in gmin stepping after 16 minutes), so pdcur stops there before its transient. This is the same
failure as the scratch copies started at 39 mV (0.8 V) and 46 mV (0.9 V), while every ss start
between 15 and 35 mV converged. The likely cause, not proven, is that at 0 C the periphery's
latches gain above unity once VDDP nears 40 mV, so a latch steered to half the level starts near
its metastable point. Steering the periphery to a resolved state, read from the end of a long CLK-low run at
that corner, has not been tried yet.
