# ankerbit datasheet

ankerbit is a 256-bit SRAM hard macro of 16 words of 16 bits, built from 8T cells on the IHP
SG13G2 sg13_lv devices. It is meant as the always-on buffer of a low-power image sensor. You
can read and write it at 10 MHz from 0.7 to 0.9 V and 0 to 85 C. It keeps its data in
power-down at about 5 nA (typ, 0.8 V), and it is ready again within 300 ns of the power-down
release.

The array and the power-down sequencer sit on the always-on supply VDD. The periphery
(registers, decoder, wordline drivers, control, write drivers, sense and output latches) runs
on VDDP, which a PMOS header switches off in power-down. Clamps on VDD hold every wordline low
while VDDP is off or ramping, so no cell is disturbed.

Every figure in this sheet comes from @RUN@, unless another run is named beside it.

## Pins

| Pin | Direction | Meaning |
|---|---|---|
| VDD, VSS | supply | Always-on supply, 0.7 to 0.9 V, and the only supply pin. |
| CLK | input | 10 MHz clock. The high phase (50 ns) is the access and the low phase the precharge. |
| CE | input | Access enable, sampled at the CLK rise. |
| WE | input | Write (1) or read (0), sampled at the CLK rise. |
| A[3:0] | input | Word address, sampled at the CLK rise. |
| D[15:0] | input | Write data, sampled at the CLK rise. |
| Q[15:0] | output | Read data. It is 0 while READY = 0. |
| PD | input | Power-down (1), asynchronous. Hold it at 1 while VDD comes up. |
| READY | output | High when the access sampled at the next CLK rise will be carried out. |

Every input lands on transistor gates only, so a driven input draws no current from a
powered-down periphery.

## Operation

Drive CE, WE, A and D at the CLK fall before the access. The macro samples them at the CLK
rise. A write stores D in word A during the high phase. A read puts the word on Q within the
access time and holds it through later write and idle cycles until the next read. Capture Q
by the read's own CLK fall.

Q is not valid between the CLK rise of a read and the access time. The output latch opens
while the read bitline is still precharged, so every bit starts toward 1. A bit that reads 0
after a 0 can pulse high for a few nanoseconds before it settles at 0.

```
CLK     ____/‾‾‾‾‾‾‾‾‾‾\__________/‾‾‾‾‾‾‾‾‾‾\__________/‾‾‾‾‾‾‾‾‾‾\____
CE,WE,A ==X== write ========X== read =========X== idle =========X=====
          |<-setup->|<-hold->|
Q       ==================( old )=====X== word read ====================
                                 |<- t_acc ->|        held to the next read
```

Power-down and wake follow the PD pin alone.

```
PD      ‾‾‾‾‾‾‾\____________________________________________/‾‾‾‾‾‾‾‾‾‾
CLK     _/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾
READY   ___________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___
               |<------ t_wake ----->|first access at the next rise
                                                          t_qh after this CLK fall, Q is 0
```

A PD rise takes effect at the next CLK fall, so an access that READY accepted is finished
whole, even when PD rises just before its CLK rise or during its high phase. READY and Q fall
a flop delay after that CLK fall. The wake clears the power-down state at the first CLK-low
moment after the PD fall, turns on the header, releases the wordline clamps at the second
CLK rise and raises READY at the CLK fall after it. Accesses driven while READY = 0 are not
carried out. Q is 0 until the first read after a wake.

## Timing

| Parameter | Figure | Source |
|---|---|---|
@WINDOW@
@TIMING@

The setup and hold figures are those of the worse register at each corner. The address
registers set the setup and the data register sets the hold. The whole macro also reads every
word correctly with the inputs changing 20 ns after the CLK fall, at slow_cold and fast_hot
(make late, results/late_inputs.md). Each access waits for the slowest of the sixteen columns,
so a die sits further out than the worst of ten mismatch samples of one column. In 50 samples
of one column at slow_cold the slowest read took 28.91 ns (make mc, results/mc.md).

## Operating range

| Condition | Range |
|---|---|
| Supply VDD | 0.7 to 0.9 V, nominal 0.8 V |
| Temperature | 0 to 85 C |
| Clock | 10 MHz, 50 % duty |
| Process corners checked | typ (tt, 0.7 V, 27 C), slow_cold (ss, 0.7 V, 0 C), fast_hot (ff, 0.9 V, 85 C), sf_cold (sf, 0.7 V, 0 C), fs_hot (fs, 0.7 V, 85 C) |

The macro has no trim. Rows marked 0.7 V run fast_hot at 0.7 V too.

## Results

The table gives every row of the specification and of the project, with its limit and the
worst figure at each corner. The mismatch rows run 10 fixed-seed samples at fast_hot and
slow_cold. The View column says what was simulated. The model rows come from the timed
real-number model, the circuit rows from ngspice on the transistors (the drawn bitcell and
column extracted, the rest schematic or the routed kit-cell netlist), and the flow rows from
the kit's stock OpenROAD flow.

@RESULTS@

## Power-down current

In power-down the array keeps VDD, the header is off and VDDP settles at the level where the
header's leakage balances the periphery's. The pdcur bench averages the VDD current with CLK
still running, at typ, 27 C, 0.8 V, once VDDP has settled. The pd_current row above gives the
figure against the limit of 100 nA. The sequencer's clock gates and asleep latch see CLK on
cells whose outputs stay constant in power-down, so CLK adds almost nothing.

The limit applies at typ. Leakage rises steeply with temperature and at the fast corners. The
model bench's sum of array, header, clamp and sequencer leakage at each corner's own supply
gives the table below (@PDMADE@, results/model.csv).

@PDTABLE@

Plan the always-on budget for the hot corners from these figures.

## Area

| Block | Size | Source |
|---|---|---|
| Bitcell pitch | 2.83 x 2.97 um (8.41 um2) | make layout, doc/column_layout.png |
| Column (16 cells, precharge, sense) | 3.12 x 50.74 um (158.3 um2) | make layout |

The periphery is not drawn yet.

## Plots

The read of a 1 under the worst leakage at fast_hot (fifteen rows hold QB = 1, the read row
QB = 0). The read-1 margin is the distance from RBL to the sense trip at the sensing edge.

![read-1 at fast_hot](read1_fast_hot.png)

The hold butterfly curves of the extracted cell at each corner.

![butterfly](butterfly.png)

The read-access length sweep (make lsweep, results/lsweep.csv) ran on the present read path,
and its rule (the shortest length that reads within 27 ns at slow_cold) picks L_RA = 0.18 um,
shown dotted.

![length sweep](lsweep.png)

The wake from power-down at slow_cold (macro bench, phase 2). VDDP starts from the power-down
level of the bench's table (@VDDPPD@ at this corner) and was @VDDPREL@ when PD fell.

![wake](wake_slow_cold.png)

The drawn column (make layout).

![column layout](column_layout.png)

## What is not checked

- No feedback amplifier or self-biased block exists, so there is no stability or start-up case.
- The routed sequencer has no LVS, because the kit's stock OpenROAD flow runs none on this
  platform as installed (its `make lvs` reports "LVS not supported on this platform"). The
  benches simulate its routed netlist as kit-cell SPICE.
- The periphery is not drawn, so its wiring is estimated in the column bench and absent in the
  macro bench.
- Three cases of the corner and crossing records stay open. The column bench cannot time a
  read at slow_cold and sf_cold at 0.6 V, below the operating range. The power-down current
  has no trusted figure at slow_cold above 0.7 V, where the bench finds no operating point.
  At fast_hot, 0.9 V the old row's select falls 0.464 ns before the wordline enables rise,
  under the 0.5 ns that the design keeps, with every read and write correct
  (results/corners.md, results/crossings.md).
- The kit's Liberty covers about 1.2 V only. The flow's slack is taken there, and the
  sequencer's timing at 0.7 to 0.9 V comes from its transistor benches.
