ankerbit seqpd bench
* Supplies
VVDD vdd 0 {vdd}
VVSS vss 0 0
* CLK pin
* Drive CLK and PD through the same kit buffer into light loads, so their offsets hold at the
* pins within the two buffers' delay difference. The RC rounds the ramps' corners.
VCLK clk_r 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
RCLKS clk_r clk_s 10k
CCLKS clk_s 0 20f  $ rounds the ramp over 0.2 ns
XBCLK clk clk_s vdd vss sg13g2_buf_2
* PD pin
* Fall at 151 ns and after each power-down, and rise 3, 2, 1 and 0.3 ns before a CLK rise,
* then 1 ns and 20 ns after one.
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
* Sequencer and its loads
* Hold QC0 at 1, so Q0 shows the isolation.
VQC0 qc0 0 {vdd}
XSEQ clk pd qc0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pclk sleep_t sleep_m clamp ready
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss ankerbit_seq
CPCLK pclk vss 60f   $ 22 register clock inputs and the control block
CST sleep_t vss 5f   $ header trickle gate
CSM sleep_m vss 60f  $ header main gate, 40 um
CCL clamp vss 50f    $ 32 clamp gates (1 um) and 38 reset gates (0.15 um)
CQ0 q0 vss 5f
* Start powered down
.ic v(sleep_t)={vdd} v(sleep_m)={vdd} v(clamp)={vdd} v(xseq.asleep_n)=0 v(pd_s)={vdd} v(pd)={vdd}
.option method=gear cshunt=1e-16  $ design notes: macro bench convergence
* Bound the step at 5 ns, which passed at every corner with the rounded ramps (design notes:
* convergence at the pin ramps).
.control
tran 0.1n 3850n 0 5n uic
set wr_singlescale
set wr_vecnames
wrdata seqpd.txt v(clk) v(pd) v(pclk) v(ready) v(clamp) v(sleep_m) v(sleep_t) v(q0)
rusage time
.endc
.end
