* ankerbit model bench: VDDP

* Supplies
* Hold every block as in power-down and wake, each on its own VDDP source. Step VDDP through
* 0, 8, 16, 32 and 64 mV, then ramp it to VDD - 50 mV at the trickle finger's pace in the macro.
.param vfull={vdd-0.05}
VVDD vdd 0 {vdd}
VVSS vss 0 0
VCLAMP clamp 0 {vdd}

* Column slice (16 in the macro)
VSLICE vslice 0 pwl(0 0 10n 0 10.5n 8m 20n 8m 20.5n 16m 30n 16m 30.5n 32m 40n 32m 40.5n 64m 50n 64m 80n {vfull})
XCOLV vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ wblv wblbv rblv vss sov vdd vslice vss ankerbit_column
XWDV vss vss wblv wblbv vslice vss ankerbit_wdrv
XLAV sov vss qcv clamp vslice vss ankerbit_latch
CWQCV qcv vss 10f

* Row drivers (16), clamped
VROW vrow 0 pwl(0 0 10n 0 10.5n 8m 20n 8m 20.5n 16m 30n 16m 30.5n 32m 40n 32m 40.5n 64m 50n 64m 80n {vfull})
XWLV vss vss vss clamp rwlv wwlv vrow vss ankerbit_wldrv
CWRWLV rwlv vss 25f
CWWWLV wwlv vss 25f

* Registers (18) and address registers (4)
VREG vreg 0 pwl(0 0 10n 0 10.5n 8m 20n 8m 20.5n 16m 30n 16m 30.5n 32m 40n 32m 40.5n 64m 50n 64m 80n {vfull})
XRGV vss vss dqv clamp vreg vss ankerbit_dff
CWDQV dqv vss 4f
VREGA vrega 0 pwl(0 0 10n 0 10.5n 8m 20n 8m 20.5n 16m 30n 16m 30.5n 32m 40n 32m 40.5n 64m 50n 64m 80n {vfull})
XRAV vss vss aqv clamp vrega vss ankerbit_dff wck=0.90u wsn=1.20u
CWAQV aqv vss 4f

* Decoder and control (1)
VLOGIC vlogic 0 pwl(0 0 10n 0 10.5n 8m 20n 8m 20.5n 16m 30n 16m 30.5n 32m 40n 32m 40.5n 64m 50n 64m 80n {vfull})
XDECV vss vss vss vss sv0 sv1 sv2 sv3 sv4 sv5 sv6 sv7 sv8 sv9 sv10 sv11 sv12 sv13 sv14 sv15 vlogic vss ankerbit_decoder
XCTLV vss vss vss pcbv rdenv wrenv lev vlogic vss ankerbit_ctrl
CWPCBV pcbv vss 14f
CWRDENV rdenv vss 9f
CWWRENV wrenv vss 9f
CWLEV lev vss 14f

* Header (1), both fingers off
VHDR vhdr 0 pwl(0 0 10n 0 10.5n 8m 20n 8m 20.5n 16m 30n 16m 30.5n 32m 40n 32m 40.5n 64m 50n 64m 80n {vfull})
XHDRV vdd vdd vhdr vdd ankerbit_header

* Trickle finger alone on
VTRK vtrk 0 pwl(0 0 10n 0 10.5n 8m 20n 8m 20.5n 16m 30n 16m 30.5n 32m 40n 32m 40.5n 64m 50n 64m 80n {vfull})
XHDRK vss vdd vtrk vdd ankerbit_header

* Cells of the slice
.ic v(xcolv.q0)=0 v(xcolv.qb0)={vdd} v(xcolv.q1)=0 v(xcolv.qb1)={vdd} v(xcolv.q2)=0 v(xcolv.qb2)={vdd} v(xcolv.q3)=0 v(xcolv.qb3)={vdd}
.ic v(xcolv.q4)=0 v(xcolv.qb4)={vdd} v(xcolv.q5)=0 v(xcolv.qb5)={vdd} v(xcolv.q6)=0 v(xcolv.qb6)={vdd} v(xcolv.q7)=0 v(xcolv.qb7)={vdd}
.ic v(xcolv.q8)={vdd} v(xcolv.qb8)=0 v(xcolv.q9)={vdd} v(xcolv.qb9)=0 v(xcolv.q10)={vdd} v(xcolv.qb10)=0 v(xcolv.q11)={vdd} v(xcolv.qb11)=0
.ic v(xcolv.q12)={vdd} v(xcolv.qb12)=0 v(xcolv.q13)={vdd} v(xcolv.qb13)=0 v(xcolv.q14)={vdd} v(xcolv.qb14)=0 v(xcolv.q15)={vdd} v(xcolv.qb15)=0
