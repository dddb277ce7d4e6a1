* ankerbit_header: PMOS power switch from the always-on VDD to the gated periphery VDDP.
* SLEEP_T / SLEEP_M high = off. At wake the trickle finger turns on first (asleep clears) and
* charges VDDP with limited current; the main fingers follow at the first synchroniser edge,
* when VDDP is already near VDD, so the inrush stays low (<= 2 mA at fast_hot).
* Ports: SLEEP_T SLEEP_M VDDP VDD
.subckt ankerbit_header SLEEP_T SLEEP_M VDDP VDD
* trickle: ~20-40 uA charges the ~1-2 pF of VDDP in tens of ns, well inside the ~50 ns
* before the first synchroniser edge
XMT VDDP SLEEP_T VDD VDD sg13_lv_pmos w=1.0u l=0.13u  $ trickle finger
* main: 40 um in 20 fingers of 2 um: ~100-150 ohm on, so a few hundred uA of periphery peak
* current drops tens of mV; off current ~31 pA/um at tt 0.8 V 27 C, ~1.3 nA in power-down
* (budget <= 3 nA)
XMM VDDP SLEEP_M VDD VDD sg13_lv_pmos w=40u l=0.13u ng=20  $ main fingers
* wire load, schematic only: the SLEEP_M gate line runs along the 20 fingers (~100 um of
* metal over the VDD rail, ~0.2 fF/um). Without it ngspice stopped on 'timestep too small'
* at SLEEP_M while VDDP ramped (design notes: macro bench convergence).
CWSM SLEEP_M VDD 20f  $ gate-line wire
.ends ankerbit_header
