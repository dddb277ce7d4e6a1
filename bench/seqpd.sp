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
* R2: CLK and PD reach the pins through kit buffers (sg13g2_buf_2 on the always-on VDD), fed by
* sources with 1 ns edges through 10 kOhm into 20 fF (0.2 ns, which rounds the ramps' corners;
* bench/pins.sp uses 40 fF): the pins see a real driver's impedance and edge. Both go through the
* same cell into light loads, so the offsets of PD against CLK below hold at the pins within the
* difference of the two buffers' delays; the post script times every event from the CLK pin.
VCLK clk_r 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
RCLKS clk_r clk_s 10k
CCLKS clk_s 0 20f
XBCLK clk clk_s vdd vss sg13g2_buf_2
* PD: high at start; falls at 151 ns and after each power-down; rises at the event times
VPD pd_r 0 pwl(0 {vdd} 151n {vdd} 152n 0
+ 647n 0 648n {vdd}  751n {vdd} 752n 0
+ 1248n 0 1249n {vdd}  1351n {vdd} 1352n 0
+ 1849n 0 1850n {vdd}  1951n {vdd} 1952n 0
+ 2449.7n 0 2450.7n {vdd}  2551n {vdd} 2552n 0
+ 3051n 0 3052n {vdd}  3151n {vdd} 3152n 0
+ 3670n 0 3671n {vdd})
RPDS pd_r pd_s 10k
CPDS pd_s 0 20f
XBPD pd pd_s vdd vss sg13g2_buf_2
VQC0 qc0 0 {vdd}
XSEQ clk pd qc0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pclk sleep_t sleep_m clamp ready
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss ankerbit_seq
CPCLK pclk vss 60f   $ 22 register clock inputs and the control block
CST sleep_t vss 5f   $ header trickle gate
CSM sleep_m vss 60f  $ header main gate, 40 um
CCL clamp vss 50f    $ 32 wordline clamp gates (1 um) and 38 register and latch reset gates (0.15 um)
CQ0 q0 vss 5f
.ic v(sleep_t)={vdd} v(sleep_m)={vdd} v(clamp)={vdd} v(xseq.asleep_n)=0 v(pd_s)={vdd} v(pd)={vdd}
.option method=gear cshunt=1e-16  $ 0.1 fF on every node, as the column bench (convergence)
* largest step 5 ns, from measured failures: with ideal 0.2 ns edges 1 ns stopped at fast_hot
* (sleep_m, 1.849 us) and 0.2 ns passed; with the kit pin buffers fed by bare 1 ns ramps, 1 ns
* stopped at slow_cold ('timestep too small' at the CLK buffer's inner node at a CLK rise,
* 2.055 us) and 0.5 ns passed (about 42 s a run); with the ramps rounded by the RC above, 1 ns
* and 5 ns passed at every corner (5 ns: 22-31 s a run)
.control
tran 0.1n 3850n 0 5n uic
set wr_singlescale
set wr_vecnames
wrdata seqpd.txt v(clk) v(pd) v(pclk) v(ready) v(clamp) v(sleep_m) v(sleep_t) v(q0)
rusage time
.endc
.end
