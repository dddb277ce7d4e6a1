* ankerbit model bench: read stack

* Read stack against RBL
VVDD  vdd  0 {vdd}
VVDDP vddp 0 {vdd-0.05}
VQ    qz   0 0
VQB   qbz  0 {vdd}
VRBL  rbls 0 {vdd-0.05}
XCELL vss vddp vddp vddp rbls qz qbz vdd vss ankerbit_bitcell
* Leakage of an unselected row
VRBLL rbll 0 {vdd-0.05}
XLEAK vss vss vddp vddp rbll qz qbz vdd vss ankerbit_bitcell
* Sense trip on the same RBL
ERBL  rblc 0 rbls 0 1
XCOLS vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vddp vddp rblc vddp soc vdd vddp vss ankerbit_column
.nodeset v(xcols.q0)={vdd} v(xcols.qb0)=0 v(xcols.q1)={vdd} v(xcols.qb1)=0 v(xcols.q2)={vdd} v(xcols.qb2)=0 v(xcols.q3)={vdd} v(xcols.qb3)=0
.nodeset v(xcols.q4)={vdd} v(xcols.qb4)=0 v(xcols.q5)={vdd} v(xcols.qb5)=0 v(xcols.q6)={vdd} v(xcols.qb6)=0 v(xcols.q7)={vdd} v(xcols.qb7)=0
.nodeset v(xcols.q8)={vdd} v(xcols.qb8)=0 v(xcols.q9)={vdd} v(xcols.qb9)=0 v(xcols.q10)={vdd} v(xcols.qb10)=0 v(xcols.q11)={vdd} v(xcols.qb11)=0
.nodeset v(xcols.q12)={vdd} v(xcols.qb12)=0 v(xcols.q13)={vdd} v(xcols.qb13)=0 v(xcols.q14)={vdd} v(xcols.qb14)=0 v(xcols.q15)={vdd} v(xcols.qb15)=0
