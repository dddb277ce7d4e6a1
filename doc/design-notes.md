# ankerbit design notes

Each note is a failure met while designing the macro, with its cause and its fix. A figure names
its run, either by a key of the README's table of runs (such as [CI] or [M]) or by its command
and commit. Scratch runs are edited copies of the run folders that `signoff sim` wrote, one
ngspice thread each. Most ran beside other work, so their seconds are those of a loaded machine.

## Kit findings

### Read-access length and leakage

The specification's technique lengthens the read-access device RA to cut RBL leakage. In this
kit sg13_lv_nmos has a reverse short-channel effect, so its off current rises with L up to about
1 um and its on current up to about 0.3 um. Ion/Ioff falls monotonically with L. Scratch
operating-point sweep, W = 0.3 um, 0.7 V, the kit's mos_tt and mos_ff sections:

| L (um) | off, tt 27 C | off, ff 85 C | on, tt 27 C |
|---|---|---|---|
| 0.13 | 3.9 pA | 0.36 nA | 12.8 uA |
| 0.20 | 11.9 pA | 1.26 nA | 18.6 uA |
| 0.30 | 28.2 pA | 2.76 nA | 19.1 uA |
| 0.50 | 51.4 pA | 4.29 nA | 15.6 uA |
| 1.0 | 67.1 pA | - | 9.8 uA |

The pmos behaves normally. Its off current falls with L, from 31 pA/um at 0.13 um to 2.2 pA/um
at 1 um (tt, 0.8 V). L_RA is therefore set by make lsweep on the column itself (see "Read-access
length on the current column deck").

## Bitcell

### Write margin of the first cut

The first cell (pull-up 0.15/0.13 um, pass gate 0.30/0.13 um, WWL at VDD - 50 mV) wrote only
once the bitline was within 39 mV of VSS at sf_cold (snm bench, write_margin_mv). The pull-up
was lengthened to 0.20 um, which also leaks less, and the same bench then gave 66.9 mV and a
hold SNM of 295 mV (full signoff run of commit 1837a15). Under mismatch this was not enough,
as the next note shows.

### Write margin at sf_cold

A write of 1 pulls Q low through the pass gate PG1 against the pull-up PU1, with WWL at VDDP.
At sf_cold the nmos is slow and the pmos fast, so this ratio is at its worst there. Run [M]
found two cells in 800 that a write of 1 left at 0 (sample 9 in row 1, sample 19 in row 11).
The snm bench put the extracted cell's DC write margin at a mean of 68.6 mV and a sigma of
18.2 mV over 50 samples, worst 29.6 mV (`signoff sim signoff/ankerbit.toml snm --corner sf_cold
--samples 50`, commit 16220fa). The dynamic write therefore failed near 16 mV of DC margin,
about 2.8 sigma below the mean. A 256-bit macro needs about 4.5 sigma a cell, so the target is
a mean less 4.5 sigma above 16 mV at sf_cold.

The candidates ran through the snm bench on the schematic cell with 50 samples at five corners
(`signoff sim ... snm --schematic --corner typ,slow_cold,sf_cold,fast_hot,fs_hot --samples 50
--at vdd=0.7 -j 3`, working tree of commit 16220fa). The schematic's mismatch draws differ
from the extracted cell's, so the old cell reads 66.2 / 19.8 mV here.

| candidate | sf_cold mean / sigma (mV) | mean - 4.5 sigma (mV) | worst hold SNM (mV) | pitch (um) |
|---|---|---|---|---|
| old cell: PG 0.30/0.13, PU 0.15/0.20 | 66.2 / 19.8 | -22.9 | 278.1 | 2.83 x 2.97 |
| PG 0.40 | 88.6 / 17.5 | 9.7 | 278.1 | 2.83 x 2.97 |
| PG 0.46 (chosen) | 99.9 / 16.5 | 25.7 | 278.1 | 2.83 x 2.97 |
| PG 0.50 | 106.6 / 15.9 | 35.1 | 278.1 | 2.83 x 3.01 (estimate) |
| PU L 0.40 | 90.3 / 18.8 | 5.6 | 274.3 | 3.21 x 2.97 (estimate) |
| WWL on VDD | 124.0 / 20.2 | 32.9 | 278.1 | 2.83 x 2.97, and a level-safe stage in each wordline driver |

The 0.46 um pass gate meets the target with no change of pitch or of the wordline supply, and
its sigma falls with the larger gate area. A wordline on VDD would need a VDD output stage in
each of the sixteen wordline drivers, with a CLAMP-gated series pmos to avoid a crowbar against
the clamp while VDDP is collapsed. That driver was not designed. A longer pull-up helps little
at 0.15 um width and widens the cell. The stronger pass gate costs no read stability, because
no read goes through it and a write drives every cell of the selected row.

The N strip grows upward to 0.46 um between the Q and QB contacts and the bitline contacts. It
cannot grow downward, because the pass gates' poly contacts sit Cnt.e below it. The layout
script reads W_PG from the schematic and stops if the strip comes within NW.d of the NWell. The
wider gates load WWL more, so the write wordline's pull-up XPW went from 1.5 to 2.0 um, which
brings WWL's 10-90 % rise at slow_cold from 2.31 to 1.85 ns (column bench).

The new cell ran on the working tree of commit 16220fa with the change of commit 4325222 (snm
with 50 samples, column and pdcur nominal). The old cell's write time and power-down current are
those of the CI run of that time.

| figure | old cell | new cell |
|---|---|---|
| write margin at sf_cold, mean / sigma / worst (mV) | 68.6 / 18.2 / 29.6 | 101.6 / 15.1 / 69.2 |
| write margin at slow_cold, mean / sigma (mV) | 83.8 (nominal) / 18.5 | 117.8 / 15.6 |
| hold SNM, worst corner (fs_hot) | 278.1 mV | 278.1 mV |
| read-1 margin at fast_hot, 0.7 V | 294.3 mV | 294.3 mV |
| read access at slow_cold | 25.98 ns | 25.98 ns |
| write of a cell at slow_cold | 2.49 ns | 1.86 ns |
| power-down current, typ, 0.8 V | 5.16 nA | 5.43 nA |

The extra 0.27 nA fits the wider pass gates' leakage from each cell's high node into its write
bitline, which sits near VSS while VDDP is collapsed. It was not traced device by device.

The project row write_margin holds the mean less three sigma of 50 samples at every corner,
with a limit of 43 mV. The 4.5 sigma target gives mean - 3 sigma >= 16 mV + 1.5 sigma, with
sigma taken at the old cell's 18 mV. A row that every sample must pass would prove only about
2.3 sigma with 50 samples, and the old cell's worst sample (29.6 mV) would have passed it,
while its mean - 3 sigma (about 14 mV) fails the row.

make mc at sf_cold on the new cell wrote and read every cell in 50 of 50 samples. Run [W] gave
a slowest write of 1.99 ns (sample 6) and run [M1], after the select repair, 1.80 ns. On the new
cell, sample 9 flips each written cell 1.05 to 1.52 ns after WWL crosses half of VDDP. make mc
at fast_hot and slow_cold was not rerun on the new cell (signoff/pending, make-mc).

## Read path

### Sense and output latch speed

The first trip measurement ramped RBL through a switch over 100 ns and read 450.1 mV at
slow_cold against a DC trip of 289 mV. Near threshold the inverter lags the ramp by many ns,
which raises the crossing on a rising ramp. The bench now stops the clock, ramps RBL up and down
over 500 ns each, and takes the mean of the two crossings (291.5 mV at slow_cold).

The minimum sense pmos (0.15 um) raised SO 2.4 ns after RBL crossed the trip, too slow for the
read of 0. Scratch sweep at ss, 0 C, RBL at 0.29 V to QC:

| sense pmos / nmos width (um) | RBL to QC (ns) | DC trip (mV) |
|---|---|---|
| 0.15 / 0.60 | 4.13 | 289 |
| 0.45 / 0.90 | 3.27 | 313 |
| 0.60 / 0.60 (chosen) | 2.99 | 328 |

The output latch's first cut took 2.7 ns from SO to QC at slow_cold through three unskewed
stages. Its read-0 path was widened and skewed (1.33 ns from a clean SO, block bench). RBL at
the trip to QC still takes about 4.9 ns at slow_cold against the 4 ns that the architecture
gives sense, latch and isolation (signoff/pending, sense-latch-time).

### Register clock-to-Q

ankerbit_dff's first cut gave a t_cq of 2.85 ns (Q rising) and 3.17 ns (Q falling) at
slow_cold against the 2 ns budget (block bench, 22 flops on one and2_1 PCLK gate). The stages
work near threshold, and one and2_1 gives a 2.1 to 2.3 ns PCLK edge into 22 clock pins. The
slave's pull-down now sits on CK directly, with skewed local inverters. A PCLK buffer on VDDP
would bring t_cq to 2.1 to 2.3 ns. It is not built, because the self-timed delay waits for the
select path and read access meets its limit (signoff/pending, dff-tcq).

### Read access over the limit with the extracted column

With the R1 loads, the pin buffers and the extracted column, the column bench read in 33.85 ns
at slow_cold. RDEN followed LE through two inverters, so LE's sixteen-latch load sat in the
access path. The RDEN and read-wordline drivers were sized for the schematic's lighter
wordline, and the extracted RBL is 21.6 fF where the schematic carried 5 fF. Each fix was
measured in the same bench at slow_cold with L_RA = 0.20 um:

| fix | access (ns) |
|---|---|
| none | 33.85 |
| RDEN = (CKd & RD) \| LE, rising beside LE and falling once LE is low | 31.51 |
| RDEN driver 2.4/1.2 um, read-wordline NAND nmos 0.9 um, driver pmos 2.0 um | 29.45 |
| wordline wire estimate cut to the driver-to-array run, since the drawn cells carry the metal | 27.96 |
| LEB NAND at 0.9 um | 27.43 |

### Select race

The self-timed delay that holds the wordline enables back was eight inverters of L = 0.5 um,
while the select path ran through five minimum-length stages after the register. With the
reverse short-channel effect the long devices track the decoder poorly, so at slow_cold the
delay covered only 0.82 times PCLK to the new row's SEL (commit 16220fa). Only the LE and WREN
drivers, about 1.1 ns, kept the old row's wordline shut. The decoder took 4.6 ns against its
4 ns budget.

The column bench now prints sel_cover, the least ratio over its 18 address changes of CKd - PCLK
to PCLK to the new row's SEL at 90 % of VDDP, and sel_gap_ns, the least time from the old row's
SEL falling through 10 % to the first of WREN or RDEN rising through 10 %. Candidates on a
scratch copy of the slow_cold column deck:

| candidate | PCLK to SEL 90 % (ns) | CKd - PCLK (ns) | cover | gap (ns) | access (ns) |
|---|---|---|---|---|---|
| first cut | 9.80 | 7.99 | 0.82 | 1.38 | 25.98 |
| NOR2 predecode, NAND2 final, ports kept | 7.99 | 7.99 | 1.00 | 0.82 | - |
| NAND2 predecode, NOR2 final, resized, stronger register slave | 7.04 | 8.00 | 1.14 | 2.87 | - |
| and 16 delay stages at the decoder's sizes | 7.13 | 12.73 | 1.78 | 7.09 | 29.23 |
| and a larger Q stage, skewed complement inverter, CKd line driver | 6.59 | 12.70 | 1.93 | 5.86 | 28.70 |
| the same with 14 stages (chosen) | 6.59 | 11.42 | 1.73 | 4.58 | 27.42 |

The decoder is now a NAND2 predecoder and a NOR2 final gate. Its output SEL is active high, so
the wordline driver's select inverter is gone and the port is renamed SEL everywhere. The delay
is fourteen stages alternating the decoder's NAND2 and NOR2 at its sizes and minimum length,
so that CK rising passes the same series stacks as the new row's select. RDEN comes from one
AOI21, (CKd & RD) | LE, and still falls only once LE is low. The decoder is within its budget at
every corner (2.66 ns at slow_cold).

Column bench on commit f7e6189 (`signoff sim signoff/ankerbit.toml column --samples 0 --at
vdd=0.7` a corner, `--samples 10` at slow_cold and fast_hot):

| corner | sel_cover | sel_gap_ns | access_ns |
|---|---|---|---|
| slow_cold | 1.735 | 4.588 | 27.417 |
| typ | 1.651 | 1.968 | 12.502 |
| fast_hot | 1.602 | 1.054 | 6.550 |
| sf_cold | 1.651 | 1.994 | 14.699 |
| fs_hot | 1.626 | 1.659 | 10.366 |
| slow_cold, 10 samples | 1.594 to 1.826 | 4.067 to 5.218 | 26.832 to 29.672 |
| fast_hot, 10 samples | 1.558 to 1.689 | 0.975 to 1.150 | 6.357 to 6.772 |

The select_gap row asks at least 0.5 ns. The gap must cover the wordline NAND2's inputs
overlapping near its threshold and the mismatch between decoder and delay (0.52 ns from nominal
to the worst slow_cold sample). It must also fail a decoder that holds the old select into the
enables, which the write check alone sees only beyond a hold of about 5 ns (see "Column bench
to the bench rules"). The planted decoder fault slips the final NOR2's second pull-up to
l = 1.3 um. On a scratch copy it gave sel_cover 1.065 at slow_cold and 0.86 at typ, where
sel_gap_ns fell to 0.059. column_writes stayed 0 at slow_cold.

#### Under mismatch at sf_cold

make mc at sf_cold on the merged select and write repairs (`python3 scripts/mc.py --samples 50
--corners sf_cold -j 8`, working tree of commit 1f18e88) gave sel_cover 1.493 to 1.762, below
1.5 in samples 25 and 16. CI's mismatch rows run fast_hot and slow_cold only and would not have
seen it. In the worst sample the address register's first local clock inverter fell 0.21 ns
late and its Q 0.36 ns late, against 0.09 ns more in the decoder. Its 0.45 um nmos and the
slave's 0.60 um nmos pair switch near threshold on PCLK's slow edge. Scratch copies of the
nominal sf_cold deck:

| address register | PCLK to Q falling / rising (ns) | PCLK to SEL 90 % (ns) |
|---|---|---|
| XCB1N 0.45 um, slave nmos 0.60 um (before) | 1.72 / 1.94 | 3.51 |
| XCB1N 0.90 um | 1.47 / 1.88 | 3.45 |
| XCB1N 0.90 um, slave nmos 1.20 um (chosen) | 1.53 / 1.41 | 3.25 |

A wider clock inverter alone hands the worst path to the rising Q, which runs through the
slave's nmos pair on PCLK. The sizes are parameters of ankerbit_dff (wck, wsn) set on the four
address registers only, so PCLK carries 4.2 um more gate. The extra load costs 0.27 ns of
access at slow_cold. Run [M1] then gave sel_cover 1.626 at least in 50 samples at sf_cold.

#### Column step error at fast_hot

After that change, fast_hot sample 3 stopped at 100.7 ns on 'timestep too small'. Gear ran it
through but read the fast_hot sel_cover as 1.663 where trap read 1.799. The nominal fast_hot
deck run to 1400 ns at other settings (scratch copies of commit 2a9d72e) showed that neither
was right:

| integration | CKd - PCLK (ns) | sel_cover | analysis (s) |
|---|---|---|---|
| trap, 0.02 ns largest step | 2.429-2.433 | 1.728 | 571 |
| gear, 0.02 ns | 2.436-2.440 | 1.731 | 572 |
| trap, 0.25 ns | 2.742-2.753 | 1.799 | 51 |
| gear, 0.25 ns | 2.519-2.548 | 1.663 | 55 |
| trap, 0.25 ns, trtol = 1 (chosen) | 2.477-2.496 | 1.736 | 80 |

At the default truncation tolerance the 0.25 ns step let each method err by 0.1 to 0.3 ns on
edges of about 0.2 ns a gate, in opposite directions. trtol = 1 keeps the steps short on the
edges and brings the ratio within 0.5 % of the 0.02 ns runs for 1.5 times the time. The column
deck runs trap with trtol = 1 since commit bae041e. The other decks' step error at fast_hot was
not measured.

### Read path under mismatch

Each access waits for the slowest of sixteen columns, so the read path is sized for the worst
fixed-seed sample at slow_cold. CI on commit 7f98a6c read in 27.62 ns nominal and 30.39 ns in
sample 1 of ten. Both data edges are access paths. A read of 0 runs RWL, RBL through the trip,
SO, the latch and the isolation AND. A read of 1 after a 0 runs LE rising onto SO = 0 through
the latch to QC. The landed latch had sized only the read-0 edge, and its read of 1 took
27.59 ns, 10.8 ns of it from LE to Q.

| block | device | before (um) | after (um) | edge |
|---|---|---|---|---|
| ankerbit_latch | XLEN | 0.15 | 0.60 | read 1 |
| ankerbit_latch | XI1P / XI2P | 0.30 / 0.30 | 0.45 / 0.90 | read 1 |
| ankerbit_latch | XI1N / XI2N | 0.90 / 0.90 | 1.50 / 1.50 | read 0 |
| ankerbit_latch | XYN / XYP | 0.30 / 1.20 | 0.75 / 2.40 | read 1 / read 0 |
| ankerbit_latch | XQN / XQP | 0.90 / 0.60 | 2.00 / 1.50 | read 0 / read 1 |
| ankerbit_ctrl | LE driver (ankerbit_ctrl_drvle) | 1.20 / 0.80 | 2.40 / 1.20 | read 1 |
| ankerbit_ctrl | RDEN AOI21 pull-down pair | 1.20 | 2.00 | both |
| ankerbit_ctrl | RDEN driver pmos | 2.40 | 4.00 | both |
| ankerbit_wldrv | XNR1 / XNR2 (read NAND2) | 0.90 | 1.20 | both |
| ankerbit_wldrv | XPR (RWL pull-up) | 2.00 | 3.00 | both |

Widening only the read-1 devices first brought sample 1's read of 1 from 28.38 to 24.49 ns but
its read of 0 from 30.26 to 30.85 ns, because XYN, XQP and XI1P load nodes of the read-0 edge.
Both edges are therefore sized together, and XI1P stays the smaller input pmos, since it raises
the latch's input trip, which the read of 0 needs low. With the wider latch LE drives about
41 um of gate, and its shared 1.2 / 0.8 um driver put the read of 1 at 26.58 ns. LE got its own
driver.

Candidates on a scratch copy of the slow_cold column deck (nominal and seeds 1 to 10, cycles 0
to 5). The last three columns come from `signoff sim` column and pdcur runs where given:

| candidate | read 0 / read 1, nominal (ns) | worst of ten (ns) | read-1 margin, fast_hot (mV) | least sel_cover | pd current, typ 0.8 V (nA) |
|---|---|---|---|---|---|
| A: landed (commit 7f98a6c) | 27.48 / 27.59 | 30.26 / 28.60 | 294.3 | 1.660 | 5.39 |
| B: A with the new latch | 27.24 / 26.47 | 29.92 / 27.79 | not run | not run | not run |
| C: B with the wordline path | 26.20 / 26.58 | 28.81 / 27.90 | not run | not run | not run |
| D: C with LE's own driver (chosen) | 26.20 / 24.52 | 28.81 / 25.50 | 294.5 | 1.658 | 5.45 |
| E: D with a sense of 1.2 / 0.4 um | 25.82 / 24.53 | 28.51 / 25.51 | 266.2 | not run | not run |

E takes only 0.30 ns off the worst read of 0, because the sense pmos is still in weak inversion
when RBL reaches the trip at slow_cold, so SO follows RBL's slope, which the cell sets. E costs
28 mV of read-1 margin and a redrawn core, and was not taken. D's figures are `signoff sim
signoff/ankerbit.toml column` on commit 6f05b04 (slow_cold 26.302 ns nominal and 28.912 ns in
sample 1, the same as run [CI]). The ten slow_cold reads of 0 have a mean of 26.32 ns and a
sigma of 1.23 ns.

LE opens while RBL is still precharged, so every bit starts toward QC = 1. In a read of 0 after
a 0, Q rises and falls again once SO rises (in D, sample 1 rose through VDD/2 at 25.55 ns and
fell at 28.72 ns). The landed latch did the same in two of ten samples. The benches take access
as the last Q crossing in the cycle, and a user that samples Q asynchronously must wait for the
access time.

`signoff sim ... column --corner slow_cold` also runs the deck at 0.6 V. There the post script
stopped on LE not falling within 30 ns of the CLK fall in cycle 2, at commits 6afdf5a and
6f05b04. The cause is not measured, and the specification sets no row at that corner.

### Read-access length on the current column deck

make lsweep runs a scratch copy of the project for each length of XRA, with the row loads' RA
changed alongside. It measures the read stack's on current (slow_cold), one unselected row's
RBL leakage (fast_hot), and the column bench's read-1 margin (fast_hot) and access (slow_cold),
all at 0.7 V. The drawn cells hold one length, so the sweep simulates the schematic cell and
puts the drawn column's wiring back as capacitors. Run [L]:

| L_RA (um) | 0.13 | 0.15 | 0.18 | 0.20 | 0.25 | 0.30 | 0.50 | 1.0 |
|---|---|---|---|---|---|---|---|---|
| stack on current, slow_cold (uA) | 1.86 | 2.24 | 2.66 | 2.84 | 3.12 | 3.25 | 3.32 | 2.99 |
| one row's RBL leakage, fast_hot (nA) | 0.35 | 0.53 | 0.92 | 1.22 | 1.98 | 2.67 | 4.17 | 4.43 |
| read-1 margin, fast_hot (mV) | 308.8 | 302.8 | 290.0 | 280.3 | 255.7 | 234.4 | 188.8 | 180.5 |
| read access, slow_cold (ns) | 29.31 | 27.73 | 26.50 | 26.06 | 25.55 | 25.34 | 25.34 | 26.26 |

The rule takes the shortest length whose slow_cold access is at most 27 ns, 10 % inside the
limit. Here the longer device buys read current and access time and costs leakage and read-1
margin, the opposite of the technique in the 65 nm paper. The first sweep, on an older deck,
chose 0.25 um. On the repaired control block (make lsweep on a clean clone of commit af20af2)
the rule moved to 0.18 um, and run [L] on the read path of R20 keeps it. Note that the rule
looks at the nominal run only. At 0.15 um the worst of ten samples would read in about 30.1 ns,
if the 1.23 ns step from 0.18 to 0.15 um adds to sample 1's 28.91 ns (an estimate, not run).

## Power-down and wake

### Sequencer set term

The asleep latch's set term was S = NOR4(~PD, CLK, EN, asleep). In a 4-state simulation that
starts with every flop unknown, S stays x while CLK is low, and the reset test on the first
cut's RTL gave 9 unknown outputs. S is now PD & ~EN, a NOR2 of ~PD and EN. The first CLK fall
clocks EN to 0, asleep sets, and every output is known from PD alone (0 unknown outputs on
the RTL and the gate netlist). CLK reaches one cell fewer. seqpd at every corner on commit
1164698 gave accepted_cut 0, and the fast_hot Q hold fell from 0.76 to 0.74 ns, because EN now
drives a NOR2.

### Periphery reset at wake

The macro deck stopped at 288.9 ns at slow_cold while the periphery powered up metastable. The
registers' slave and the output latches are now forced while CLAMP is high, which covers
power-down and the wake until VDDP has settled. Scratch comparison at slow_cold, phase 1 to
700 ns, 0.5 ns largest step:

| at 286 ns, unless stated | with reset | without reset |
|---|---|---|
| register outputs (decoder inputs) | 0 V | 0.33-0.36 V |
| SELB0 | 0 V | 0.54 V |
| VDD current | 0.03 uA | 2.76 uA (crowbar until about 300-350 ns) |
| peak current, PD fall to READY | 145.9 uA | 107.0 uA |
| wake | 252.58 ns | 252.58 ns |

The peak is higher with the reset because the reset periphery no longer pulls VDDP's trickle
charge into a crowbar, so VDDP sits lower (0.514 against 0.543 V at 250 ns) when the main
fingers close.

### The macro's starting state

The macro deck started both phases under uic, with every node outside its .ic list at 0 V.
Every PSP device has an inner gate node that .ic cannot reach, and the sequencer's nodes had
no .ic. In the first step the header's and clamps' gates took their charge from SLEEP_M,
SLEEP_T and CLAMP, which fell to 0.25, 0.33 and 0.04 V, and the header kicked VDDP to 38.2 mV at
slow_cold against a power-down level of 15.65 mV. Both phases now start from an operating point
that holds the .ic nodes and solves the rest, with a .nodeset that steers the sequencer's kit
cells to their power-down levels. Without the .nodeset the operating point went into gmin
stepping. With it, VDDP starts at its level, falls by 0.8 to 1.9 mV as the seeded periphery is
released, and then relaxes toward the bench's own leakage balance (fast_hot phase 2 from 30.2
to 23.5 mV in 149 ns). The project row vddp_start holds the start within 10 mV, which covers
that relaxation and lies far below the 80 to 160 mV by which the old start missed.

### Power-down level of VDDP after the read-path change

CI on a clean clone of commit ca83851 (run [C4]) missed vddp_start at fast_hot with 10.39 mV.
Phase 2 starts VDDP at the level in the deck's table, and the wider read path (R20) sinks more
leakage from VDDP, so the balance of header and periphery fell below the table's level. The
table in bench/gen_macro.py now holds the levels at which the pdcur deck settles on the present
periphery (`signoff sim signoff/ankerbit.toml pdcur --corner C --at vdd=V`, commit 8683242):

| corner | supply | before (mV) | now (mV) | power-down current (nA) |
|---|---|---|---|---|
| typ | 0.7 V | 25.27 | 17.5 | 5.04 |
| fast_hot | 0.9 V | 30.16 | 21.7 | 507 |
| fs_hot | 0.7 V | 15.65 | 10.8 | 80.2 |
| slow_cold, sf_cold | 0.7 V | 15.65 | 10.8 (stand-in) | - |

At ss and sf, 0 C the operating point did not converge in 35 minutes, so the lowest measured
level stood in there until the next note.

### The cold power-down level of VDDP

At ss and sf, 0 C the pdcur deck's free operating point did not converge, and holding VDDP
alone by .ic did not help. Holding the periphery as well converged, but the periphery jumped at
its release and dragged VDDP (30 to 20.8 mV within 10 us at sf_cold). The pdcur deck now holds
the pins, the sequencer's outputs and VDDP by .ic during the operating point, VDDP at the table's
level, and steers the periphery by .nodeset at half that level. A process and supply missing
from the table stop the deck before its transient.

VDDP relaxes with a time constant of about 1 ms at slow_cold, so the cold levels come from
copies of the pdcur deck with CLK held low (the macro's state before its release), started below
and above the balance and run for 4 ms (ss) or 1 ms (sf) until both slopes were under
0.001 mV/us (commit c5bdbf0, one ngspice thread each). CLK running sits 0.07 to 0.16 mV higher.

| corner | supply | from below | from above | table |
|---|---|---|---|---|
| slow_cold | 0.7 V | 15 to 27.10 mV | 35 to 27.46 mV | 27.3 mV |
| slow_cold | 0.8 V | 31 to 34.26 mV | no operating point | 34.3 mV (extrapolated) |
| slow_cold | 0.9 V | 20 to 42.36 mV | no operating point | 42.6 mV (extrapolated) |
| sf_cold | 0.7 V | 38 to 40.424 mV | 43 to 40.430 mV | 40.4 mV |
| sf_cold | 0.8 V | 45 to 47.588 mV | 55 to 47.599 mV | 47.6 mV |
| fast_hot | 0.7 V | 18.5 to 18.677 mV in 1 us (pdcur, CLK running) | | 18.7 mV |

Why the cold levels lie above the warm ones was not traced. The mended deck gives 5.46 nA at
typ, 0.8 V (5.45 nA free, commit 2392134), 0.13 nA at slow_cold and 2.66 nA at sf_cold, 0.7 V.

At slow_cold, 0.8 and 0.9 V the operating point still fails (gmin stepping, then source stepping
past 17 minutes) with VDDP held above about 38 mV, as did every bracket started there. A periphery
latch steered to half the level may start near its metastable point once VDDP gives it gain
(not proven). pdcur gives no figure there (signoff/pending, pdcur-cold-supply).

### Figures from a transient operating point

pdcur at slow_cold, 0.8 V printed 1.36 nA in run [CO], although gmin and source stepping had
failed and ngspice had found the operating point by a transient. That transient let VDDP start
at 42.75 mV instead of the held 34.3 mV, so the figure was not an equilibrium one. ngspice
reports the fallback only as a note, and no post script read it. bench/benchwave.py now fails
a run whose log shows "Transient op started", every transient bench's post script calls it
first, and the model bench fails such a block run. The post-script tests hold one such case
for each of the seven scripts.

### Metastable array in pdcur

The pdcur deck stopped at 253 ns on 'timestep too small' (typ, 0.8 V, commit 3f47bd7). Its
operating point had needed gmin stepping and ended with all 256 cells at q = qb = 0.39 V despite
their .nodeset, drawing 51 uA of crowbar current. With .ic in place of .nodeset the deck ran
whole, so the stop is taken to come from the metastable array (not proven). bench/gen_macro.py
now holds every cell by .ic while the operating point is found.

### QC at half the supply

DR-10 asks that a QC near mid-rail in power-down costs no crowbar current. In scratch copies
at typ, 0.8 V, the sixteen latch outputs were cut off and a vdd/2 source drove each QC input of
the sequencer:

| run | ipd_na, 5 ns step | ipd_na, 2 ns step |
|---|---|---|
| unchanged | 5.11 | 5.11 |
| every QC at vdd/2 | 5.11 | 5.12 |

QC at half the supply adds 11.4 pA in the quiet windows. Each QC's one load is an and2_1 whose
other input (READY) is 0, so only its input stack's leakage changes (10.5 pA for sixteen by a DC
sweep).

### Power-down current accuracy

The sequencer alone read 2.44 nA at reltol 1e-4, with a false current into the CLK source, and
1.95 nA at 1e-5 and 1e-6 (gate netlist, tt, 0.8 V). The pdcur bench runs at reltol 1e-5.

### Header drop at the CLK rise

In CI on commit 68f3611 (run [C3]), VDDP fell to 835.0 mV at fast_hot, 0.9 V, 65.0 mV below VDD
against the header's 50 mV peak budget (41.7 mV at fs_hot). The deepest point comes 1.3 ns after
a CLK rise, while the clock gate, registers and decoder draw their charge together, and the
macro deck has no VDDP decoupling. The average drop while READY = 1 is 0.7 to 1.2 mV against
20 mV, and every read and write is right. A decoupling capacitor or wider main fingers would cut
it, each weighed against the wake inrush (signoff/pending, header-drop).

### Wake inrush window

inrush_ma took the peak from the PD fall to READY + 50 ns, which took in the first access. At
fast_hot, phase 1 read 0.550 mA at that access against 0.334 mA in the wake itself. It now ends
at READY (`signoff sim ... macro --corner fast_hot`, commit ba9d99d). The worst inrush comes in
phase 2, when PD falls inside the synchroniser's window and SLEEP_M falls on the early edge. It
was 1.775 mA there, and run [CI] gives 2.016 mA on the wider read path, over the 2 mA budget
(signoff/pending, wake-inrush).

## Model

### Model on both data edges

The model's read of 1 was 19 to 28 % early against the column bench (slow_cold 19.81 against
27.59 ns), and model_agreement timed only the read of 0. Each edge now has its own block run.
The read of 1 is t_pclk + t_le + t_latch1 + t_iso1, where t_latch1 runs in a latch that opens
onto SO = 0 from the QC = 0 that CLAMP left. Every window of the block deck opens at the edge
that causes it, so the run stays valid when the sense or latch is resized. The reference read
gives both edges, and model_agreement holds the worse. Run [MO] gives 0.77 to 6.33 %.

The model no longer carries a typed value. t_write_ns, c_vddp_pf, vddp_pd_mv and i_trickle_ua
are fitted from block decks at the corner, each is a required plusarg, and the register window
comes from make dffsh's record. The power-down level is taken from settled holds in a
transient, because a failed operating point silently becomes a transient one. The VDDP deck
integrates with gear, since with trap its source currents rang by 0.7 nA from step to step at
slow_cold and no balance was found. Loading WREN with fifteen write-driver instances sent the
block deck's operating point into source stepping, so their 23 fF of gate stands as a capacitor.

The model sums the wordline stage at its 50 % point. With the planted narrow read-wordline
driver it read 16.4 % early at slow_cold (scratch copy of commit 1164698), which shows where
its step-wordline assumption ends.

### Model bench at slow_cold

At slow_cold the block deck's operating point failed both gmin steppings before source
stepping converged, which took 165 of its 185 s of analysis. gminsteps = 0 cut the whole bench
from 343.5 to 78.6 s with every slow_cold figure unchanged, but at typ it moved the leakage
averages by 7 to 67 % and the model's ipd_na from 5.17 to 5.91 nA. After source stepping the supply currents jump
in the first step and settle elsewhere, so that start is not at rest. gminsteps = 0 was
therefore not kept. Since the block deck was rebuilt for both data edges (previous note), its
operating point converges in dynamic gmin stepping at slow_cold and sf_cold, and the slow_cold
leakage averages moved to values at rest (i_seq_na from 0.144 to 0.052). Which change did it
was not traced. At fs_hot it still goes through source stepping, 122 of 156 s (`signoff sim
signoff/ankerbit.toml model`, commit a009f96). A starting state that solves without stepping is
not made yet.

### Failures met while building the model bench

| failure | cause | fix |
|---|---|---|
| RBL driven below VSS in the read-stack deck | a test current into RBL beyond what the stack carries | RBL is a voltage source swept over the read's swing |
| Q unknown at power-up | the kit cells settle in time step 0, after the model sampled the sequencer's pins | the model takes the pins' values after that step |
| Q cleared ahead of the seqpd hold time | the kit's cell models carry no delay | t_en and t_iso are fitted and added at the pins |

## Benches and tools

### Macro bench convergence

The macro stopped on 'timestep too small' at SLEEP_M during the first wake, and 6 of the column's
20 mismatch samples stopped at small clock and address nodes. Gear and trap at either reltol,
damping and a split header all failed the macro. A 20 fF wire load on SLEEP_M, the gate line
along the header's 20 fingers, let gear at reltol 1e-4 through. For the column, cshunt = 0.1 fF
on every node passed the failing sample in 95 s where reltol 1e-4 took 128 s. The header carries
the SLEEP_M wire, every bench sets cshunt = 1e-16, and the macro keeps reltol 1e-4.

### Macro step bound

All with gear, on scratch copies of the macro deck:

| reltol, largest step | corner | result |
|---|---|---|
| 1e-4, 5 ns, no periphery reset | slow_cold | stopped at 288.9 ns (metastable periphery) |
| 1e-3, 5 ns | slow_cold | stopped at 206.0 ns, xpclk.net1 |
| 1e-3, 0.5 ns | slow_cold, phase 1 to 700 ns | passed, about 215 points a cycle |
| 1e-3 at 5 and 2 ns, 1e-3 with itl4 = 100, 1e-4 with trtol = 70 | typ | stopped at 452.6 ns (first PCLK rise) |
| 1e-4, 5 ns | typ, whole run | passed |

The deck keeps gear, reltol 1e-4 and 5 ns. The points follow the circuit's own edges at 0.7 V
(about 56 after each CLK fall and 85 after each rise), so the truncation bound is the lever and
the Newton tolerance is not. On the typ run folder of make check on commit 0efda18, phase 1
cut at 1,500 ns, a looser Newton test saved 5 %, trtol 20 stopped at the pin drivers, and
maxord = 1 took four times the time.
Trap took 24 % less time there, but on the whole macro it stopped at slow_cold and sf_cold at
xpclk.ain.

### Convergence at the pin ramps

With kit buffers on every pin (R2), benches stopped now and then on 'timestep too small' at a
node of the CLK pin's buffer or of the kit and2 behind it, at a corner of the stimulus ramp,
whatever the largest step:

| bench | largest step | corner, sample | result |
|---|---|---|---|
| seqpd | 1 ns | slow_cold | stopped at xbclk.net1 (a CLK rise) |
| column | 5, 3, 2, 1 ns | fs_hot; fast_hot sample 2; slow_cold samples 4, 9; lsweep 0.13 um | stopped at xpck.net1 or xpclk.net4 |
| macro | 5 ns | fast_hot | stopped at xpclk.net1 in both phases |
| macro, rounded ramps | 5 ns | all five corners | passed (make check on commit 0efda18) |
| column, rounded ramps, trap | 0.5 ns | make mc fast_hot samples 11-50 | 10 of 40 stopped at xpclk.net4 or xpck.net1 |
| column, rounded ramps, trap | 0.5 ns | those samples, with itl4 100, gmin 1e-10, xmu 0.4, gear, or 1 fF on the stopping nodes | some still stopped |
| column, rounded ramps, trap | 0.5 ns | those samples, cshunt 1 fF on every node | passed, but access 1.2-1.5 ns slower: a load, not kept |
| column, rounded ramps, trap | 0.25 ns | those samples | passed (kept) |
| column, rounded ramps, trap | 0.25 ns | run [M], fast_hot sample 48 | stopped at xpck.ain, 1.10227 us |
| pdcur, rounded ramps | 5 and 1 ns | typ, 0.8 V | stopped at xpclk.ain |
| pdcur, bare ramps | 5 ns | typ, 0.8 V | passed (ipd_na 5.13, scratch copy of commit 0efda18) |

The ideal source's ramp has corners that the buffer's first stage turns into a kink, which the
integrator cannot follow after a long step. The stimulus now reaches each pin buffer through
10 kOhm into a capacitor, which rounds the corners as a real driver does, and the pin still sees
the kit buffer's own edge. pdcur keeps the bare buffer, because there the rounding node itself
stopped. The stops move between neighbouring nodes of the CLK path as the step, sample and
stimulus change, which points at the integrator meeting the kit cells' fast internal edges.
They stay open (signoff/pending, make-mc). A kit buffer of larger drive, or a real wire between
the pin buffers and the clock gate, was not tried.

The first version of the rounding named its inner node `a`, which SPICE reads as the port `A`,
so the resistor was shorted. The node is now `ain`.

### The pin's rounding capacitance

CI on a clean clone of commit bae041e stopped the macro at fast_hot in phase 1 at 2300.35 ns on
'timestep too small' at xpclk.ain. Scratch copies of that run folder:

| change | phase 1 | phase 2 |
|---|---|---|
| none (20 fF) | stopped at 2300.35 ns | ran |
| largest step 2 ns | ran | stopped at 600.355 ns, xpclk.ain |
| 40 fF in the rounding RC | ran | ran |

bench/pins.sp now rounds every pin through 10 kOhm into 40 fF (0.4 ns against the 1 ns ramp).
Why the rounding node stops was not traced, and each CI run remains the check.

### Column integration method

Trap ran the three fast_hot samples that stopped with gear at 0.5 ns, and every other run of
CI's column set, in 177 to 257 s a run against 230 to 395 s with gear (scratch copy of
commit 1b64815). The two methods
agreed except at slow_cold, where trap read 24.86 ns and gear 25.97 ns (scratch copy of commit
0efda18). A 0.25 ns largest step later made them agree within 0.07 ns and 0.1 mV, and lies
within 0.13 ns of a 0.1 ns run, for about 1.5 times the time of 0.5 ns. The deck keeps trap at
0.25 ns. With the R13 loads (next section) 0.5 ns stopped fast_hot samples 8 and 9 with trap,
and with gear it passed every run but read the slow_cold access 1.07 ns late, where read_access
binds.

### Modes bench under trap

CI on commit cb74aa7 stopped the modes bench at sf_cold at 1104.86 ns. The waveform showed the
registers' inner clock swinging by 0.25 V from step to step with alternating sign after the CLK
fall, trap's ringing on a node far faster than the step. The deck now runs gear, and the five
corners gave 0 failed checks in 81 to 87 s each (scratch clone of commit cb74aa7), the Q hold up
to 0.34 ns shorter than with trap.

Two things in the modes waveforms are not failures. When PD ends an access, CLAMP rises 0.8 to
2.3 ns before the wordline has fallen through VDDP/2, after the cell was written and LE closed,
so the only cost is a short fight between driver and clamp. In an idle cycle PCB rises for
about 1 ns to 0.53 V at typ, because the CK & CE term sees the previous cycle's CE until the
register updates. No wordline rises then.

### Column bench to the bench rules

The column bench carries the loads of the other fifteen columns as kit devices with m = 15
(m = 8 and 7 for the latches) in bench subcircuits, in the state those columns hold, never as
m on a subcircuit of the project (R13). The fifteen copies of each load share one mismatch
draw. The same deck with the loads as fifteen repeated instances of the project's subcircuits
(a scratch generator) gave:

| figure | typ, kit devices | typ, repeated | slow_cold, kit devices | slow_cold, repeated |
|---|---|---|---|---|
| access_ns | 12.719 | 12.639 | 24.976 | 24.902 |
| read1_margin_mv | 328.4 | 328.4 | 334.4 | 334.4 |
| write_ns | 0.985 | 0.947 | 2.486 | 2.394 |
| CLK fall to PCB in writes (ns) | 7.050 | 6.996 | 15.546 | 15.424 |
| cpu_s | 133.1 | 678.0 | 139.8 | 695.6 |

The kit-device loads are slightly heavier on every edge and five times faster to run.

The old write schedule wrote 1 into rows 0 to 14 in order, so most writes found the data already
in the row addressed before (R12). The bench now alternates data on consecutive rows and changes
the address from 15 to 0 and from 7 to 8, so every write's data differs from the previous row's.
column_post.py also counts as a failed write any cycle in which another row's wordline rises
above 10 % of VDDP, and prints the highest such level (stray_wl_mv). The bench starts its
supplies and wordlines from .ic, because under uic every wordline was kicked to 0.21 to 0.26 V
in the first picosecond.

With the first cut's decoder, a final NAND2 pull-up drawn 1.3 um long held the old row's select
5.5 ns longer at typ and 8.3 ns at slow_cold. It raised write_fails to 9 at typ and 1 at
slow_cold, but holds of 1.3 to 1.6 ns raised none. At slow_cold WREN takes about 6 ns from 10 to
90 %, so the old select has fallen before the enable is up. The write check therefore sees a
held select only beyond about 5 ns at typ, and select_gap covers the rest (signoff/pending,
column-write-reach).

The loads, checks and step of this deck were first repaired in R1 to R4. Every block carries
the next stage it drives and each long net its estimated wire at 0.2 fF/um, every pin goes
through a kit buffer, and read1_margin_mv is RBL at LE's fall less the sense trip. The latch's
own input trip, measured in the same run, lies 1.5 to 4 mV above the sense inverter's. KLU gave
the same time points and figures as Sparse 1.3 in 2 % (typ) and 9 % (slow_cold) less time, so
the deck uses it.

#### WREN's load

WREN drives the WREN gates of fifteen more write drivers (22.5 um) and 21 fF of wire besides its
own driver (R14). Against the macro deck cut to the first 1,000 ns (scratch copy), in the
phase-1 writes:

| corner | deck | write_ns | CLK fall to PCB (ns) |
|---|---|---|---|
| slow_cold | column, VDDP = VDD - 50 mV | 2.486 | 15.55 |
| slow_cold | column, VDDP = VDD | 1.315 | 10.51 |
| slow_cold | macro | 1.37-1.38 | 9.09-9.12 |
| sf_cold | column, VDDP = VDD - 50 mV | 1.539 | 9.00 |
| sf_cold | column, VDDP = VDD | 0.795 | 6.58 |
| sf_cold | macro | 0.84-0.85 | 5.58-5.61 |

At 0 C the header's 50 mV alone moves PCB by 5 ns. At equal VDDP the column's PCB comes 1.4 ns
(slow_cold) and 1.0 ns (sf_cold) later than the macro's, because the macro deck carries no wire
estimates (signoff/pending, macro-wire-load). The write itself agrees within 0.07 ns.

### Sequencer through the stock flow

| failure | cause | fix |
|---|---|---|
| OpenROAD stopped on the RTL's dont_touch | the attribute is the string "true", read as an integer | flow/canonicalize.tcl rewrites it to 1 |
| the power ring did not fit | it needs a core of at least 100 um | a 140 x 140 um die for 30 cells, filled with fill cells only, since decap cells leak in power-down |
| routes missed the cells' grid | the platform's tracks | flow/tracks.tcl sets 0.48 x 0.42 um pitches on Metal1 to Metal5, and flow/fastroute.tcl a layer adjustment of 0.3 |
| write_spice ordered each cell's pins as its module declares them | Yosys reads the kit's Verilog | blackbox stubs of every kit cell with the pins in .subckt order |
| the routed netlist's top ports came in another order | the routed Verilog and the slang front end | the netlist is flattened into a wrapper with the benches' port order |
| the gate netlists have no supply nets | Verilog carries none | every cell's VDD and VSS are tied to the top's supply ports |

No clock tree is built, because CLK reaches three dont_touch gates and each gated clock at most
three pins. The hold slack at the fast corner (0.0558 ns) is below the flow's 0.1 ns
HOLD_SLACK_MARGIN but positive, and the flow added no buffer. The stock flow's `make lvs` exited
0 after writing only "LVS not supported on this platform", so the routed sequencer has no LVS.

### Bench and script faults

| failure | cause | fix |
|---|---|---|
| column bench ran over 10 minutes | `tran 0.05n` made 0.05 ns the largest step | the step follows the circuit, with a bound from measured failures |
| wrdata stopped with a syntax error | `le` is an operator of ngspice's expressions | the net is lat_en |
| read-1 access not measured | with uic, .ic set QC but not the latch's loop nodes | the loop nodes are set by .ic too |
| pdcur asked for the sequencer's schematic | a run at another supply than its corner takes the schematic view | the generated netlist is named as the schematic too |
| seqpd counted every accepted access as cut short | PCLK judged 2 ns after the CLK rise, while the and2 takes about 3 ns at slow_cold | PCLK is judged 10 ns after the rise |
| SNM post script read a healthy lobe as 0 mV | the stable points sit at the sweep ends | each lobe is the largest diagonal distance of its sign |
| dffsh took 17 s a run, and ran the hold test twice | alterparam needs reset, and `if $kind = setup` compares vectors | alter on the PWL vector, and the kind is a number |
| Yosys script error on `t:$*` | Tcl reads the pattern | braced patterns |
| CLK on the and2's pin B drew 3.06 nA against 1.95 nA on pin A | the internal node is pushed below VSS each cycle | CLK stays on pin A |
| the kit's Verilog library does not compile in Icarus 13 | a timing construct in unused cells | a bench compiles only the used cells |
| benchwave.load interleaved two columns of one name and took nan | no check of column length or finiteness | modes_post.py checks both (sixteen broken files fail) |
| pdcur's quiet window lay in the CLK high phase (R6) | window placement | it lies in the middle of the low phase |

### Post-script tests

The post-script tests (make post-test, R16) found these faults. Each was listed as a miss until
it was fixed, and tests/cases/post/misses.txt is now empty.

| failure | cause | fix |
|---|---|---|
| a nan in a waveform was measured | float() reads nan and inf | benchwave.load fails on a value that is not finite |
| two swapped lines moved at(31.5 ns) from 0.75 to 0.15 V | load did not check the scale's order | load fails where the scale goes back |
| '1.2.5' as analysis time crashed every post script | cpu_seconds called float() unguarded | it fails through fail() |
| dffsh_post.py printed hold_ns = -0.300 | max(-0.3, nan) returns -0.3 | every figure must be finite |
| seqpd, modes and column post scripts printed figures without cpu_s | they skipped a missing analysis time | they fail then |
| macro_post.py stopped on a KeyError | it read v(xdut.vddp) before its column check | it fails through benchwave.fail |
| the pdcur cases lost the window's last period | 1e-6 / 1e-9 is 999.9999999999999 | the generator rounds the window's bounds |

### Records on a loaded machine

make mc, make crossings and make corners were started together on a clean clone of commit
08741e9, about fifty ngspice runs on 8 cores, because records.py started every bench at once.
signoff's time limit of a bench is wall time, so 8 of make mc's 50 fast_hot samples and 9 of the
20 crossing runs stopped on it, a load fault and not the circuit's. One crossing stop was
numerical (pdcur at fast_hot, 0.9 V, 'timestep too small' at 1.45174 us at xpclk.net1, bare pin
ramps). The three records were thrown away. records.py now runs one `signoff sim` a bench and
corner with one job, at most JOBS at a time, the macro and pdcur first.

The crossing runs that finished are valid, since the load changes time and not results:

| bench | corners | figures |
|---|---|---|
| snm | slow_cold and fast_hot, 0.7 and 0.9 V | hold SNM 279.8 to 408.3 mV, write margin 83.8 to 297.9 mV |
| seqpd | the same four | 6 accepted, 0 cut, Q hold 0.76 to 5.88 ns |
| dffsh | slow_cold, 0.9 V | setup -0.34 ns, hold 0.62 ns, t_cq 1.28 / 1.31 ns |

### Run time, fourth round

CI on commit fab9b81 (run [C1]) took 3,467 s against the specification's aim of 30 minutes,
set by the five macro runs. The levers were measured on scratch copies, each pair side by side.

| lever | deck | result | kept |
|---|---|---|---|
| KLU | macro, phase 1 to 1,000 ns | 20 % less time at typ and slow_cold, figures within 0.07 mV | yes |
| KLU | column | 2 % and 9 % less time, figures equal | yes |
| KLU | dffsh | 312 to 276 s, setup and hold equal | yes |
| KLU | pdcur | 206 to 112 s, but ipd_na moved by 0.01 nA | no |
| KLU | seqpd, modes, snm, colcore, model | no gain, or leakage figures moved (model) | no |
| pdcur window 0.3-1 us in place of 1-6 us | pdcur | 864 to 186 s, ipd 1.3 % above the 6 us figure | yes |
| damped trap (xmu 0.25) | macro | stopped at 230.77 ns (slow_cold) and 212.24 ns (sf_cold), xpclk.ain | no |
| trap with two RC poles on each pin | macro | 30 % less time at three corners, phase 2 stopped at slow_cold and fs_hot (xpclk.amid) | no |

The pdcur window was chosen from the 6 us waveform. Windows within 2 % of the 1-6 us figure end
at 0.7 us at the earliest, and 0.3-1 us lies 1.3 % above it. The first 100 ns periods draw 5.59
and 5.31 nA while the circuit settles, and later single periods scatter between 5.04 and
5.24 nA. Most of the macro's time is the PSP evaluation of about 3,700 devices, and no step or
tolerance that converges at every corner has been found (signoff/pending, ci-time).

## Drawn core

- The bitcell's first DRC run failed Gat.c, V1.c1, pSD.c1 and M1.b in nine places, and the
  column foot pSD.i, V1.c1, M1.d, M1.b and an M2.b notch. All were fixed in the layout script.
- RBL on Metal2 between shields 0.21 um away measured 32.9 fF at typ (colcore), over the 30 fF
  budget. RBL now runs on Metal3 midway between a VSS and a VDD line (21.5 to 21.6 fF).
- A VDD track between RBL's slot and WBLB gave WBL 20.1 fF against WBLB 26.5 fF. VDD at both
  edges and VSS at the centre give 19.8 against 21.0 fF.
- A sense trip from a current ramp read 22 mV (50 nA ramp) and 7 mV (12.5 nA) low against a DC
  sweep, so colcore takes the trip from a DC sweep. Its largest step is 0.1 ns, since 2 and
  0.5 ns read read0_ns 0.10 ns short.
- The pitch is 2.83 x 2.97 um = 8.41 um2 against the architecture's 8 um2, set by the N strip
  and the bitline via landings across, and by four Metal1 rows and two cross-coupling tracks
  down. Jogged gate poly would reach 8.003 um2 on paper and was not drawn (signoff/pending,
  bitcell-area).

## Records

The records of the final design were made outside CI, each on a clean clone, with one ngspice
thread a run. Their commands and commits are in the README's table of runs.

### Mismatch (make mc)

All 150 samples at fast_hot, slow_cold and sf_cold ran and were measured, with no misread and
no failed write (run [MC]). The slowest read is 28.91 ns in slow_cold sample 1, the same sample
that sets mc_read_access in CI, and the least select cover is 1.621 at fast_hot. The fast_hot
stops at xpck.ain of the old cell's run [M] did not recur.

### Corners (make corners)

Every bench ran at every corner (run [CO]). Two runs failed and one figure is not trusted:

- The column at slow_cold and sf_cold, 0.6 V (the stretch row's supply, which the specification
  sets at typical only) stops in its post script. LE (slow_cold) or PCB (sf_cold) does not fall
  within the script's 31 ns window after the second read's CLK fall, so the bench cannot time
  that read. The cause is not measured (signoff/pending, column-cold-0v6).
- pdcur at slow_cold, 0.8 V fell back to a transient operating point after gmin and source
  stepping failed, and VDDP started at 42.75 mV instead of the held 34.3 mV. Its 1.36 nA is not
  an equilibrium figure (signoff/pending, pdcur-cold-supply).

The macro started phase 2 within 1.93 mV (slow_cold) and 3.86 mV (sf_cold) of the new
power-down levels, so the stand-ins are retired.

### Crossings (make crossings)

Each block's shortest bench ran at slow_cold and fast_hot, at 0.7 and 0.9 V, and with the
passives' other extreme (ss with bcs, ff with wcs) (run [X]). The benches hold no kit resistor
or capacitor, so the passive crossings repeat the figures of their transistor corners exactly.

| bench | slow_cold 0.7 V | slow_cold 0.9 V | fast_hot 0.7 V | fast_hot 0.9 V |
|---|---|---|---|---|
| column: access, read-1 margin | 26.30 ns, 334.8 mV | 6.30 ns, 437.3 mV | 5.92 ns, 294.5 mV | 2.83 ns, 400.7 mV |
| column: select cover, select gap | 1.826, 5.284 ns | 1.750, 1.064 ns | 1.737, 1.026 ns | 1.741, 0.464 ns |
| pdcur: current, VDDP | 0.13 nA, 27.3 mV | no figure: the operating point ran past the 20-minute limit | 449 nA, 18.7 mV | 507 nA, 21.7 mV |
| snm: hold SNM, write margin (nominal) | 313.2 mV, 116.2 mV | 408.3 mV, 235.0 mV | 279.8 mV, 212.4 mV | 346.5 mV, 340.5 mV |
| seqpd: accesses cut, Q hold | 0, 5.81 ns | 0, 1.58 ns | 0, 1.60 ns | 0, 0.74 ns |
| dffsh: pins' setup, hold | -1.311 ns, 2.656 ns | -0.504 ns, 0.935 ns | -0.377 ns, 0.831 ns | -0.202 ns, 0.422 ns |

The column reads and writes correctly at every crossing, but at fast_hot, 0.9 V the old row's
select falls only 0.464 ns before the first wordline enable rises, under the select_gap row's
0.5 ns (a project row set at 0.7 V). The select cover there is 1.741, so the new row waits for
its decoder. Why the gap shrinks at 0.9 V was not traced. It stays listed (signoff/pending,
select-gap-0v9).

The pdcur stop at fast_hot, 0.9 V of the earlier record (1.45 us, xpclk.net1) lay beyond the
present 1 us deck, which runs through there. A copy of the present deck run to 2 us at that
crossing (scratch run of the `signoff sim` folder of commit 269d6f0, one ngspice thread, 336 s)
also ran through, with VDDP between 21.73 and 21.76 mV and 507.4 nA from 0.4 to 2 us, so the
stop does not recur where it was met.

### Late inputs (make late)

DR-4 asks that the macro's errors stay unchanged with the inputs changing 20 ns after the CLK
fall. make late writes a copy of the macro deck with CE, WE, A and D moved 20 ns later and runs
it at slow_cold and fast_hot (run [LA]). Both read every word correctly (0 errors, 0 wake errors),
as the macro of run [CO] does with the inputs at the fall. The access times (19.31 and 2.59 ns)
and wake times (256.36 and 250.19 ns) are those of run [CO] within 0.02 ns.

### Read-access length (make lsweep)

make lsweep ran again on the final design, every length with its plot (run [L]). Every figure
equals that of the sweep on commit 216e605, the first on the read path of R20, and the rule
again picks L_RA = 0.18 um, the length that the cell holds. The script now writes its commit
and the rule's pick into results/lsweep.csv, and fails when the pick and the cell differ.
