ankerbit snm bench

.option num_threads=1
.option reltol=1e-4

* Supply and sweep
* Sweep x from 0 to 1, the share of vdd on each forced node and the write bitline's ramp.
Vdd   vdd  0 {vdd}
Vx    x    0 0                          $ swept 0..1
Vwwl  wwlw 0 {vdd-0.05}                 $ write wordline at VDDP
BWBL  wblw 0 V={vdd}*(1-1.1*V(x))       $ vdd down to -0.1*vdd

* Hold copies, then the write copy
* The write copy starts at Q = 1 with WWL at VDDP, and the margin is the WBL level at which it
* flips. A negative margin is the negative-bitline assist the cell would need.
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
* Columns: x  Q(A) QB(A) Q(B) QB(B) WBL(W) Q(W) QB(W)
wrdata snm.dat v(qa) v(qba) v(qbq) v(qbf) v(wblw) v(qw) v(qbw)
rusage time
.endc
.end
