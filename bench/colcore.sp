ankerbit colcore bench
.include $ROOT/bench/pins.sp

* Supplies
VVDD  vdd  0 {vdd}
VVDDP vddp 0 {vdd-0.05}  $ header drop
VVSS  vss  0 0

* Extracted column
* Rows 0..14 hold 0, so each leaks into RBL through its RA, and row 15 holds 1. The other
* wordlines are held low and the write bitlines at VDDP.
XCOL rwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vddp vddp rbl pcb so vdd vddp vss ankerbit_column

* Drivers on VDDP
* Read a 1 under worst leakage from 10 to 60 ns, a 0 from 110 to 160 ns, and let RBL float from
* 200 ns for the capacitance step. The buffers are light, so the read-1 margin is the column's
* own and not the macro's.
VPCB  pcb_s 0 pwl(0 0 9.5n 0 10.5n {vdd-0.05} 60.5n {vdd-0.05} 61.5n 0 109.5n 0 110.5n {vdd-0.05}
+ 160.5n {vdd-0.05} 161.5n 0 199.5n 0 200.5n {vdd-0.05} 219.5n {vdd-0.05} 220.5n 0 259.5n 0 260.5n {vdd-0.05})
VR15  r15_s 0 pwl(0 0 10.5n 0 11.5n {vdd-0.05} 59.5n {vdd-0.05} 60.5n 0)
VR0   r0_s  0 pwl(0 0 110.5n 0 111.5n {vdd-0.05} 159.5n {vdd-0.05} 160.5n 0)
XBPCB pcb_s pcb  vddp vss ankerbit_pin
XBR15 r15_s rwl15 vddp vss ankerbit_pin
XBR0  r0_s  rwl0  vddp vss ankerbit_pin

* RBL capacitance step
* Draw 1 uA for 3 ns, about 0.15 V of swing, which stays well above the sense trip.
ICAP  rbl 0 pwl(0 0 211.95n 0 212n 1u 215n 1u 215.05n 0)
* Trip sweep
* Hold RFORCE open (1 Tohm) during the transient and close it (1 ohm) for the DC sweep.
RFORCE rbl rbl_f 1e12
VFORCE rbl_f 0 0

* Cells and precharged RBL
.ic v(rbl)={vdd-0.05} v(so)=0
+ v(xcol.q0)=0 v(xcol.qb0)={vdd} v(xcol.q1)=0 v(xcol.qb1)={vdd} v(xcol.q2)=0 v(xcol.qb2)={vdd}
+ v(xcol.q3)=0 v(xcol.qb3)={vdd} v(xcol.q4)=0 v(xcol.qb4)={vdd} v(xcol.q5)=0 v(xcol.qb5)={vdd}
+ v(xcol.q6)=0 v(xcol.qb6)={vdd} v(xcol.q7)=0 v(xcol.qb7)={vdd} v(xcol.q8)=0 v(xcol.qb8)={vdd}
+ v(xcol.q9)=0 v(xcol.qb9)={vdd} v(xcol.q10)=0 v(xcol.qb10)={vdd} v(xcol.q11)=0 v(xcol.qb11)={vdd}
+ v(xcol.q12)=0 v(xcol.qb12)={vdd} v(xcol.q13)=0 v(xcol.qb13)={vdd} v(xcol.q14)=0 v(xcol.qb14)={vdd}
+ v(xcol.q15)={vdd} v(xcol.qb15)=0
* Same state for the DC sweep
.nodeset v(xcol.q0)=0 v(xcol.qb0)={vdd} v(xcol.q1)=0 v(xcol.qb1)={vdd} v(xcol.q2)=0 v(xcol.qb2)={vdd}
+ v(xcol.q3)=0 v(xcol.qb3)={vdd} v(xcol.q4)=0 v(xcol.qb4)={vdd} v(xcol.q5)=0 v(xcol.qb5)={vdd}
+ v(xcol.q6)=0 v(xcol.qb6)={vdd} v(xcol.q7)=0 v(xcol.qb7)={vdd} v(xcol.q8)=0 v(xcol.qb8)={vdd}
+ v(xcol.q9)=0 v(xcol.qb9)={vdd} v(xcol.q10)=0 v(xcol.qb10)={vdd} v(xcol.q11)=0 v(xcol.qb11)={vdd}
+ v(xcol.q12)=0 v(xcol.qb12)={vdd} v(xcol.q13)=0 v(xcol.qb13)={vdd} v(xcol.q14)=0 v(xcol.qb14)={vdd}
+ v(xcol.q15)={vdd} v(xcol.qb15)=0

.option num_threads=1
.option reltol=1e-4 method=gear

.control
* Transient
* Bound the step at 0.1 ns, since 0.5 and 2 ns gave read0_ns 4 % short at typ.
tran 0.02n 220n 0 0.1n
* Read and capacitance figures
let hv = 0.5 * mean(v(vddp))
meas tran rbl_sense find v(rbl) at=60n
meas tran rbl_c0 find v(rbl) at=209n
meas tran rbl_c1 find v(rbl) at=212n
meas tran rbl_c2 find v(rbl) at=215n
meas tran t_r0 when v(rwl0)=hv rise=1
meas tran t_so when v(so)=hv rise=1 from=110n
meas tran rbl_end0 find v(rbl) at=160n
let leak_drop = rbl_c0 - rbl_c1
let rbl_cap_ff = 1e15 * 1e-6 * 3e-9 / ((rbl_c1 - rbl_c2) - leak_drop)
let read0_ns = 1e9 * (t_so - t_r0)
let rbl_read0_mv = 1000 * rbl_end0
echo "rbl_cap_ff = $&rbl_cap_ff"
echo "read0_ns = $&read0_ns"
echo "rbl_read0_mv = $&rbl_read0_mv"
* Trip from a DC sweep
* Sweep RBL in DC, since the sense is slow near its trip and a current ramp read it
* 7 to 22 mV low.
alter RFORCE = 1
dc VFORCE 0 1 0.001
meas dc v_trip when v(so)=v(rbl)
let trip_mv = 1000 * v_trip
let read1_margin_mv = 1000 * (tran1.rbl_sense - v_trip)
echo "trip_mv = $&trip_mv"
echo "read1_margin_mv = $&read1_margin_mv"
rusage time
.endc
.end
