ankerbit read stack sweep

* Bitcell holding 0, read bitline precharged
X1 wwl rwl wbl wblb rbl q qb vdd vss ankerbit_bitcell
* Bias of a selected row
VVDD  vdd  0 {vdd}
VVSS  vss  0 0
VWWL  wwl  0 0
VWBL  wbl  0 {vdd-0.05}
VWBLB wblb 0 {vdd-0.05}
VRBL  rbl  0 {vdd-0.05}
VRWL  rwl  0 {vdd-0.05}
* Start the cell from QB = 1, never its metastable point
.nodeset v(q)=0 v(qb)={vdd}
.control
* On current, RWL at VDDP
op
let qb_ok = v(qb) - v(q)
if qb_ok < 0.5
  echo "lsweep_stack: the cell does not hold QB = 1 at the operating point"
  quit 1
end
let ion = -i(vrbl) * 1e6
set s_ion = "$&ion"
* Off current of an unselected row
alter vrwl dc = 0
op
let qb_ok = v(qb) - v(q)
if qb_ok < 0.5
  echo "lsweep_stack: the cell does not hold QB = 1 at the operating point (RWL low)"
  quit 1
end
let ioff = -i(vrbl) * 1e9
echo "ion_ua = $s_ion"
echo "ioff_na = $&ioff"
.endc
.end
