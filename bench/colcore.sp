ankerbit colcore bench: the drawn column alone; RBL capacitance, worst-pattern read-1, read-0, sense trip
* Bench colcore (signoff/column.toml): the extracted ankerbit_column and nothing else of the macro.
* Supplies: cells on VDD = {vdd}; precharge and sense on VDDP = {vdd} - 50 mV (header drop, DR-11).
* Drivers: PCB, RWL0 and RWL15 each through the kit's buf_1 (bench/pins.sp, ankerbit_pin) on VDDP,
* fed by an ideal PWL with 1 ns edges; the other wordlines are held at VSS, WBL and WBLB at VDDP
* (write drivers idle high). Preset by .ic: rows 0..14 hold 0 (QB = 1: RD on, each leaks into RBL
* through its RA), row 15 holds 1, RBL precharged.
* Three transient phases, 220 ns, and a DC sweep:
*   A  10-60 ns    precharge off, RWL15 high: read-1 under worst leakage; RBL is taken at the sensing
*                  edge (60 ns, RWL15 starts to fall). The drivers are light (one buf_1, no row load),
*                  so this is the column's own margin, not the macro's (that is the column bench's)
*   B  110-160 ns  RWL0 high: read-0; read0_ns is RWL0 at VDDP/2 to SO at VDDP/2
*   C  200-215 ns  precharge off, wordlines low; 1 uA drawn from RBL for 3 ns (212-215 ns):
*                  rbl_cap_ff = 3 fC / (RBL drop in the pulse - the leakage drop of the 3 ns before)
*                  (about 0.15 V of swing, well above the trip, so the sense inverter does not switch)
*   D  after the transient: RBL forced through 1 ohm and swept 0..1 V in DC; trip_mv is the static
*                  trip of the sense inverter (Vin = Vout), and read1_margin_mv is RBL at the sensing
*                  edge minus it. A current ramp of RBL read the trip 22 mV low at 50 nA and 7 mV low
*                  at 12.5 nA (typ, against this DC sweep): the sense is slow near its trip.
* Largest time step: see the note at tran. bench/colcore_post.py adds cpu_s from run.log.
.include $ROOT/bench/pins.sp

VVDD  vdd  0 {vdd}
VVDDP vddp 0 {vdd-0.05}
VVSS  vss  0 0

* ports: RWL0..15 WWL0..15 WBL WBLB RBL PCB SO VDD VDDP VSS
XCOL rwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vddp vddp rbl pcb so vdd vddp vss ankerbit_column

* drivers: ideal 1 ns edges into the kit buffer, buffer on VDDP
VPCB  pcb_s 0 pwl(0 0 9.5n 0 10.5n {vdd-0.05} 60.5n {vdd-0.05} 61.5n 0 109.5n 0 110.5n {vdd-0.05}
+ 160.5n {vdd-0.05} 161.5n 0 199.5n 0 200.5n {vdd-0.05} 219.5n {vdd-0.05} 220.5n 0 259.5n 0 260.5n {vdd-0.05})
VR15  r15_s 0 pwl(0 0 10.5n 0 11.5n {vdd-0.05} 59.5n {vdd-0.05} 60.5n 0)
VR0   r0_s  0 pwl(0 0 110.5n 0 111.5n {vdd-0.05} 159.5n {vdd-0.05} 160.5n 0)
XBPCB pcb_s pcb  vddp vss ankerbit_pin
XBR15 r15_s rwl15 vddp vss ankerbit_pin
XBR0  r0_s  rwl0  vddp vss ankerbit_pin

* measuring currents drawn from RBL (phases C and D)
ICAP  rbl 0 pwl(0 0 211.95n 0 212n 1u 215n 1u 215.05n 0)
* the trip: a DC sweep of RBL through RFORCE (open, 1 Tohm, during the transient; 1 ohm after it)
RFORCE rbl rbl_f 1e12
VFORCE rbl_f 0 0

.ic v(rbl)={vdd-0.05} v(so)=0
+ v(xcol.q0)=0 v(xcol.qb0)={vdd} v(xcol.q1)=0 v(xcol.qb1)={vdd} v(xcol.q2)=0 v(xcol.qb2)={vdd}
+ v(xcol.q3)=0 v(xcol.qb3)={vdd} v(xcol.q4)=0 v(xcol.qb4)={vdd} v(xcol.q5)=0 v(xcol.qb5)={vdd}
+ v(xcol.q6)=0 v(xcol.qb6)={vdd} v(xcol.q7)=0 v(xcol.qb7)={vdd} v(xcol.q8)=0 v(xcol.qb8)={vdd}
+ v(xcol.q9)=0 v(xcol.qb9)={vdd} v(xcol.q10)=0 v(xcol.qb10)={vdd} v(xcol.q11)=0 v(xcol.qb11)={vdd}
+ v(xcol.q12)=0 v(xcol.qb12)={vdd} v(xcol.q13)=0 v(xcol.qb13)={vdd} v(xcol.q14)=0 v(xcol.qb14)={vdd}
+ v(xcol.q15)={vdd} v(xcol.qb15)=0
* the same state for the DC sweep of the trip
.nodeset v(xcol.q0)=0 v(xcol.qb0)={vdd} v(xcol.q1)=0 v(xcol.qb1)={vdd} v(xcol.q2)=0 v(xcol.qb2)={vdd}
+ v(xcol.q3)=0 v(xcol.qb3)={vdd} v(xcol.q4)=0 v(xcol.qb4)={vdd} v(xcol.q5)=0 v(xcol.qb5)={vdd}
+ v(xcol.q6)=0 v(xcol.qb6)={vdd} v(xcol.q7)=0 v(xcol.qb7)={vdd} v(xcol.q8)=0 v(xcol.qb8)={vdd}
+ v(xcol.q9)=0 v(xcol.qb9)={vdd} v(xcol.q10)=0 v(xcol.qb10)={vdd} v(xcol.q11)=0 v(xcol.qb11)={vdd}
+ v(xcol.q12)=0 v(xcol.qb12)={vdd} v(xcol.q13)=0 v(xcol.qb13)={vdd} v(xcol.q14)=0 v(xcol.qb14)={vdd}
+ v(xcol.q15)={vdd} v(xcol.qb15)=0

.option num_threads=1
.option reltol=1e-4 method=gear

.control
* Largest step 0.1 ns, from runs at typ: with 2 ns and 0.5 ns read0_ns came out 0.10 ns (4 %) short
* of the 0.1 ns run, which 0.05 ns matched within 0.006 ns; rbl_cap_ff was the same to 5 digits at
* all four and read1_margin_mv within 0.7 mV.
tran 0.02n 220n 0 0.1n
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
