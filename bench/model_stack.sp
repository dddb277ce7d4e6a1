* ankerbit model bench: read stack and sense trip
* One extracted cell with QB = 1 and RWL at VDDP gives the stack's current against RBL; the
* sense inverter of an extracted column, RBL swept the same way, gives its trip (SO = RBL). A
* second cell with RWL low gives the leakage of an unselected row that holds 0.
VVDD  vdd  0 {vdd}
VVDDP vddp 0 {vdd-0.05}
VQ    qz   0 0
VQB   qbz  0 {vdd}
VRBL  rbls 0 {vdd-0.05}
XCELL vss vddp vddp vddp rbls qz qbz vdd vss ankerbit_bitcell
VRBLL rbll 0 {vdd-0.05}
XLEAK vss vss vddp vddp rbll qz qbz vdd vss ankerbit_bitcell
ERBL  rblc 0 rbls 0 1
XCOLS vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vddp vddp rblc vddp soc vdd vddp vss ankerbit_column
.nodeset v(xcols.q0)={vdd} v(xcols.qb0)=0 v(xcols.q1)={vdd} v(xcols.qb1)=0 v(xcols.q2)={vdd} v(xcols.qb2)=0 v(xcols.q3)={vdd} v(xcols.qb3)=0
.nodeset v(xcols.q4)={vdd} v(xcols.qb4)=0 v(xcols.q5)={vdd} v(xcols.qb5)=0 v(xcols.q6)={vdd} v(xcols.qb6)=0 v(xcols.q7)={vdd} v(xcols.qb7)=0
.nodeset v(xcols.q8)={vdd} v(xcols.qb8)=0 v(xcols.q9)={vdd} v(xcols.qb9)=0 v(xcols.q10)={vdd} v(xcols.qb10)=0 v(xcols.q11)={vdd} v(xcols.qb11)=0
.nodeset v(xcols.q12)={vdd} v(xcols.qb12)=0 v(xcols.q13)={vdd} v(xcols.qb13)=0 v(xcols.q14)={vdd} v(xcols.qb14)=0 v(xcols.q15)={vdd} v(xcols.qb15)=0
