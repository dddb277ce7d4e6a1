ankerbit bitcell: hold static noise margin (butterfly) and DC write margin
* Bench snm (signoff prepends models, .temp, .option seed, .param vdd and the cell).
* Three copies of ankerbit_bitcell, all fed from {vdd}, one DC sweep of x = 0..1:
*  XA  hold, Q forced to x*vdd, QB free -> VTC of the QB-side inverter (PU2/PD2),
*      loaded as in the array by PG2 (off, WBLB = VDD) and the gate of RD.
*  XB  hold, QB forced to x*vdd, Q free -> VTC of the Q-side inverter (PU1/PD1),
*      loaded by PG1 (off, WBL = VDD).
*      Hold bias for both: WWL = RWL = 0, WBL = WBLB = RBL = VDD.
*  XW  write margin. Definition: WWL at VDDP = vdd - 50 mV (the wordline driver's
*      supply), WBLB = RBL = VDD, RWL = 0, the cell starts holding Q = 1 (.nodeset),
*      WBL swept from vdd down to -0.1*vdd (WBL = (1-1.1x)*vdd); the write margin is
*      the WBL voltage at which the cell flips (Q falls below QB). Higher is easier to
*      write; a negative margin is the negative-bitline assist the cell would need
*      (-70 mV at 0.7 V keeps the PG junction far from conduction).
* The post script bench/snm_post.py reads snm.dat (written here into the run folder)
* and prints hold_mv, snm_lobe1_mv, snm_lobe2_mv and write_margin_mv.

.option num_threads=1
.option reltol=1e-4

* supply and the bias shared by the hold copies
Vdd   vdd  0 {vdd}
Vx    x    0 0                          $ swept 0..1: the share of vdd on the forced node
Vwwl  wwlw 0 {vdd-0.05}                 $ write wordline at VDDP = vdd - 50 mV
BWBL  wblw 0 V={vdd}*(1-1.1*V(x))       $ write bitline ramps vdd -> -0.1*vdd as x goes 0 -> 1

* ports:           WWL  RWL WBL  WBLB RBL Q   QB   VDD VSS
XA                 0    0   vdd  vdd  vdd qa  qba  vdd 0   ankerbit_bitcell
EQA   qa  0 x 0 {vdd}                   $ force Q = x*vdd
XB                 0    0   vdd  vdd  vdd qbq qbf  vdd 0   ankerbit_bitcell
EQB   qbf 0 x 0 {vdd}                   $ force QB = x*vdd
XW                 wwlw 0   wblw vdd  vdd qw  qbw  vdd 0   ankerbit_bitcell
.nodeset v(qw)={vdd} v(qbw)=0           $ write copy starts holding Q = 1

.dc Vx 0 1 0.0005

.control
set wr_singlescale
set wr_vecnames
set numdgt=7
run
* columns: x  Q(A) QB(A) Q(B) QB(B) WBL(W) Q(W) QB(W)
wrdata snm.dat v(qa) v(qba) v(qbq) v(qbf) v(wblw) v(qw) v(qbw)
rusage time
.endc
.end
