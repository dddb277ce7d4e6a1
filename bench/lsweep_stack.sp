ankerbit length sweep: read-stack on and off current of one bitcell
* The bitcell as the array holds it, storing 0 (QB = 1, so the read driver RD conducts), its
* read bitline held at the precharged level VDDP = {vdd} - 50 mV, write bitlines at VDDP, WWL low.
*   ion_ua:  RWL at VDDP (selected row, as the wordline driver drives it): current into RBL.
*   ioff_na: RWL at 0 (unselected row): the RBL leakage of one row that the worst-leakage pattern
*            puts on the read bitline fifteen times.
* scripts/lsweep.py runs this deck on scratch copies of the bitcell with L_RA changed (slow_cold
* for the on current, fast_hot for the off current) and the column bench beside it.
* The cell's state comes from .nodeset (never its metastable point); the deck checks it and
* stops with an error if the operating point did not hold QB = 1.
X1 wwl rwl wbl wblb rbl q qb vdd vss ankerbit_bitcell
VVDD  vdd  0 {vdd}
VVSS  vss  0 0
VWWL  wwl  0 0
VWBL  wbl  0 {vdd-0.05}
VWBLB wblb 0 {vdd-0.05}
VRBL  rbl  0 {vdd-0.05}
VRWL  rwl  0 {vdd-0.05}
.nodeset v(q)=0 v(qb)={vdd}
.control
op
let qb_ok = v(qb) - v(q)
if qb_ok < 0.5
  echo "lsweep_stack: the cell does not hold QB = 1 at the operating point"
  quit 1
end
let ion = -i(vrbl) * 1e6
set s_ion = "$&ion"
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
