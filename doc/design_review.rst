=====================================================
ankerbit: cases from the second review of the plan
=====================================================

Cases found by reading the plan and the specification, and what the design does with each.
The tests named here are run by ``make check``.

1. PD rising just before CLK rise cuts short a write that READY accepted
--------------------------------------------------------------------------

The case held for the plan: ``asleep`` could start to set a few ns before the CLK rise, and
READY and EN would then fall after that edge through the reset chain, leaving a short PCLK
pulse, or a clamp cutting the write wordline mid-write.

Handled in the sequencer as the review suggested: PD clears READY and EN only through their
own flop, clocked at the CLK fall (D = not PD), and ``asleep`` is set only when PD = 1,
CLK = 0 and EN = 0. A PD rise before the CLK rise therefore leaves the whole access, and
the power-down starts after the following CLK fall.

Test: the seqpd bench (sequencer gate netlist, every corner) raises PD 3, 2, 1 and 0.3 ns
before a CLK rise and 1 ns after one, and counts accepted accesses whose PCLK ends early or
whose clamps or header switch before the CLK fall; the project row pd_accepted_access
holds that count at 0. In the first full signoff run it was 0 at typ, slow_cold, sf_cold and
fs_hot (all six accesses accepted and carried out whole); the fast_hot run stopped on an
ngspice convergence failure and is on the pending list. The modes bench with the whole macro (a write that flips every bit)
is not built yet and is listed as pending.

2. Power-down clears the data of an accepted read before the next CLK rise
----------------------------------------------------------------------------

The case holds: Q is forced to 0 as READY falls, and READY falls a flop delay after the CLK
fall that follows a PD rise. A user that takes Q at the next CLK rise reads 0 if PD rose
during or just after the read.

Handled as the review suggested: the pin table (README) states that Q must be captured by
the read's own CLK fall, within the hold time that follows it; the seqpd bench prints that
hold time as q_hold_ns (CLK fall to Q falling through half the supply, PD having risen
inside the read's high phase): 2.41 ns at fs_hot, 2.82 ns at typ, 3.41 ns at sf_cold and
5.51 ns at slow_cold in the first full signoff run. The model and the modes bench, which are to check it too,
are not built yet and are listed as pending.
