* ankerbit periphery header
.subckt ankerbit_header SLEEP_T SLEEP_M VDDP VDD
* The trickle finger turns on first at wake and charges VDDP with little current. The main
* fingers follow at the first synchroniser edge, with VDDP near VDD, to keep the inrush low.

* trickle finger
XMT VDDP SLEEP_T VDD VDD sg13_lv_pmos w=1.0u l=0.13u  $ 1.0u: ~20-40 uA charges 1-2 pF well before the first synchroniser edge

* main fingers
XMM VDDP SLEEP_M VDD VDD sg13_lv_pmos w=40u l=0.13u ng=20  $ 40u: ~100-150 ohm on, ~1.3 nA off in power-down

* Keep the SLEEP_M gate-line wire in the schematic. Without it ngspice stopped on 'timestep too
* small' at SLEEP_M while VDDP ramped (design notes, convergence at small digital nodes).
CWSM SLEEP_M VDD 20f  $ ~100 um of gate line over the VDD rail
.ends ankerbit_header
