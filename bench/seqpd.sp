ankerbit seqpd bench: power-down requests near a CLK rise, on the sequencer alone
* The sequencer's kit-cell gate netlist (ankerbit_seq) at the corner's supply, CLK at 10 MHz
* (rises at 50 + 100k ns). Second review of the plan, case 1: an access that READY accepted
* at a CLK rise must be carried out whole even when PD rises just before that edge; case 2:
* how long Q stays valid after the sensing edge of a read during which PD rises.
* Six wakes; after each, PD rises at an offset from a CLK rise at t_k = 50 + 100k ns:
*   event 1..4: 3, 2, 1 and 0.3 ns before t_k;  event 5: 1 ns after t_k;
*   event 6: 20 ns after t_k (inside the high phase of an accepted read).
* QC0 is held at 1 so Q0 shows the isolation; the other QC inputs are 0.
* bench/seqpd_post.py reads seqpd.txt and prints accepted_cut and q_hold_ns.
VVDD vdd 0 {vdd}
VVSS vss 0 0
VCLK clk 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
* PD: high at start; falls at 151 ns and after each power-down; rises at the event times
VPD pd 0 pwl(0 {vdd} 151n {vdd} 151.5n 0
+ 647n 0 647.5n {vdd}  751n {vdd} 751.5n 0
+ 1248n 0 1248.5n {vdd}  1351n {vdd} 1351.5n 0
+ 1849n 0 1849.5n {vdd}  1951n {vdd} 1951.5n 0
+ 2449.7n 0 2450.2n {vdd}  2551n {vdd} 2551.5n 0
+ 3051n 0 3051.5n {vdd}  3151n {vdd} 3151.5n 0
+ 3670n 0 3670.5n {vdd})
VQC0 qc0 0 {vdd}
XSEQ clk pd qc0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pclk sleep_t sleep_m clamp ready
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss ankerbit_seq
CPCLK pclk vss 60f   $ 22 register clock inputs and the control block
CST sleep_t vss 5f   $ header trickle gate
CSM sleep_m vss 60f  $ header main gate, 40 um
CCL clamp vss 40f    $ 32 clamp gates
CQ0 q0 vss 5f
.ic v(sleep_t)={vdd} v(sleep_m)={vdd} v(clamp)={vdd} v(xseq.asleep_n)=0
.option method=gear cshunt=1e-16  $ 0.1 fF on every node, as the column bench (convergence)
.control
tran 0.1n 3850n 0 1n uic
set wr_singlescale
set wr_vecnames
wrdata seqpd.txt v(clk) v(pd) v(pclk) v(ready) v(clamp) v(sleep_m) v(sleep_t) v(q0)
rusage time
.endc
.end
