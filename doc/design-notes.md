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

Ion/Ioff falls monotonically with L. The first cut keeps L_RA = 0.20 um (longer than
minimum, as the specification's technique asks) and leaves the choice to the length sweep
(make lsweep, not built yet), which must measure the read stack itself. The pmos behaves
normally: its off current falls with L (31 pA/um at 0.13 um to 2.2 pA/um at 1 um, tt 0.8 V).

## Circuit failures

**Bitcell write margin at sf_cold was 39 mV (DC).** Cause: pull-up 0.15/0.13 um against a
0.30/0.13 um pass gate with WWL at VDD - 50 mV, slow nmos and fast pmos: the bitline had to
fall within 39 mV of VSS before the cell flipped (snm bench, sf_cold, write_margin_mv).
Fix: pull-up L 0.20 um (weaker, and it leaks less); the same bench then gave 66.9 mV at
sf_cold, hold SNM 295 mV (also in the full signoff run of commit 1837a15).

**Sense trip read high: a bench fault, not the circuit.** The first trip measurement ramped RBL
through a switch over 100 ns and took the SO = RBL crossing; at slow_cold it gave 450.1 mV
(a full signoff run of the uncommitted first cut, column slow_cold), far above the DC trip of 289 mV that the latch's
helper bench found. Cause: near threshold the inverter lags the ramp by many ns, and on a
rising ramp the lag raises the crossing. Fix: the clock stops after the last cycle, RBL ramps
up and down over 500 ns each, and the trip is the mean of the two crossings (the lag moves
them in opposite directions); slow_cold then gave 291.5 mV and a read-1 margin of 370.4 mV
(signoff sim column --corner slow_cold).

**Sense output edge is slow.** From the latch's helper bench (slow_cold, RBL ramping at
0.11 V/ns): SO crosses half the supply about 3 ns after RBL passes the trip, because the
sense pmos is the kit minimum (0.15 um); RBL-at-trip to QC is 4.8 ns against the 4 ns that the
architecture gives sense, latch and isolation together. Read access still meets its limit
(23.2 ns at slow_cold, column bench); the budget miss is left for the corner work.

**Register clock-to-Q over budget.** ankerbit_dff gives t_cq 2.85 ns (Q rising) and 3.17 ns
(Q falling) at slow_cold against the 2 ns budget (helper bench: 22 flops on one kit and2_1
PCLK gate, 5 fF a Q). Cause: near-threshold stages (Vth ~0.55 V at ss, 0 C, 0.65 V) and a
2.1-2.3 ns PCLK edge from one and2_1 into 22 clock pins. A first cut with every clock device
on a local two-inverter chain gave 4.3 ns; the slave pull-down now sits on CK directly, with
skewed local inverters. A PCLK buffer on VDDP (the architecture budgets 1 ns for one) would
bring t_cq to 2.1-2.3 ns; left for the corner work, since read access meets its limit.

**Output latch first cut was slow.** SO to QC took 2.7 ns at slow_cold with three unskewed
near-threshold stages; the read-0 path (input nmos 0.9 um, Y pmos 1.2 um, QC nmos 0.9 um) is
now sized up and skewed: 1.33 ns with a clean SO, 1.95 ns behind the sense inverter (helper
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
is understood, fewer write cycles in the macro's first phase) is work for the corners issue.

**pdcur: signoff took the sequencer's schematic view.** A bench run at another supply than
its corner (pdcur at vdd = 0.8 V) asked for the sequencer's schematic, and the [[cell]] had
only a netlist key. Fix: the same generated file is named as its schematic too.

**Power-down current accuracy.** The sequencer alone read 2.44 nA at reltol 1e-4 with a false
current into the CLK source, and 1.95 nA at 1e-5 and 1e-6 (helper run of the gate netlist,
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
