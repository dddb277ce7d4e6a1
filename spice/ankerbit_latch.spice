* ankerbit_latch: inverting output latch of one column, gated periphery (VDDP).
* QC = NOT SO while LE = 1 (transparent); QC holds while LE = 0. Fully static.
* SO (the sense inverter's output) lands only on the gates of a clocked inverter,
* never on a pass gate or a source/drain. The storage loop (X, Y) is closed by a
* clocked-inverter keeper that is off while LE = 1, so the input never fights it;
* QC is taken off the loop through its own inverter, so the output wire and the
* isolation AND's input do not load the storage node.
* Nodes: leb = NOT LE; X = NOT SO while LE = 1; Y = NOT X; QC = NOT Y = NOT SO.
* Polarity (architecture DR-1): stored 1 -> RBL high -> SO = 0 -> QC = 1.
* Load: QC drives one kit sg13g2_and2_1 input (about 3 fF) plus about 10 fF of wire.
* Both data edges are access paths (R20). A read of 0 runs SO rising -> X falling -> Y rising ->
* QC falling. A read of 1 after a 0 runs LE rising -> leb falling -> X rising (SO = 0) ->
* Y falling -> QC rising. Each device on either path is sized for it; only the keeper and
* the reset stay at the minimum.
* Q during an access: LE opens while RBL is still precharged, so SO = 0 at every LE rise and
* the latch starts toward QC = 1. In a read of 0 that follows a 0, QC and Q can rise and fall
* again once RBL trips. Q is valid from the access time to the next LE rise.
* Device data (ss, 0 C, 0.65 V): Vth ~0.55 V, nmos ~11 uA/um, pmos ~8 uA/um.
* All L = 0.13 um: longer L leaks more in this kit's lv devices (reverse
* short-channel effect).
* Reset (R8): while the always-on CLAMP is high (power-down and the wake until VDDP has
* settled, LE = 0 then) X is pulled to VSS, so the keeper holds Y = 1 and QC = 0: no latch
* rests near mid-rail when VDDP comes up. CLAMP lands on one gate.
* Ports: SO LE QC CLAMP VDDP VSS
.subckt ankerbit_latch SO LE QC CLAMP VDDP VSS
* local enable inverter
XLEN leb LE  VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u  $ read-1 path: leb falling opens the input pmos stack
XLEP leb LE  VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u  $ leb rising closes the input at LE falling, after the decision
* input stage: clocked inverter SO -> X, on while LE = 1 (clock devices next to X)
XI1P ip1 SO  VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u  $ read-1 path; kept small because its gate loads SO and raises the input trip
XI2P X   leb ip1  VDDP sg13_lv_pmos w=0.90u l=0.13u  $ read-1 path, clock device: off SO, so it can be wide
XI2N X   LE  in1  VSS  sg13_lv_nmos w=1.50u l=0.13u  $ read-0 path (SO rising -> X falling): stack of two
XI1N in1 SO  VSS  VSS  sg13_lv_nmos w=1.50u l=0.13u  $ read-0 path; skews the input trip low, so X starts on SO's slow rise
* loop inverter: Y = NOT X, drives the output inverter and the keeper
XYN  Y   X   VSS  VSS  sg13_lv_nmos w=0.75u l=0.13u  $ read-1 path (Y falling)
XYP  Y   X   VDDP VDDP sg13_lv_pmos w=2.40u l=0.13u  $ read-0 path; 3x n puts Y's trip high, early on X falling
* keeper: clocked inverter Y -> X, on while LE = 0, off while the input stage writes X
XK1P kp1 Y   VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u  $ minimum: holds only, never fights the input stage
XK2P X   LE  kp1  VDDP sg13_lv_pmos w=0.15u l=0.13u  $ minimum, clock device
XK2N X   leb kn1  VSS  sg13_lv_nmos w=0.15u l=0.13u  $ minimum, clock device
XK1N kn1 Y   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u  $ minimum
* reset: X to VSS while CLAMP is high; beats the minimum keeper pmos (gate at VDD against at
* most VDDP on the pmos). It adds one minimum drain to X.
XXR  X   CLAMP VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u $ minimum
* output inverter: QC = NOT Y into the and2_1 input and the QC wire
XQN  QC  Y   VSS  VSS  sg13_lv_nmos w=2.00u l=0.13u  $ read-0 path (QC falling)
XQP  QC  Y   VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u  $ read-1 path (QC rising)
.ends ankerbit_latch
