* ankerbit_latch: inverting output latch of one column, gated periphery (VDDP).
* QC = NOT SO while LE = 1 (transparent); QC holds while LE = 0. Fully static.
* SO (the sense inverter's output) lands only on the gates of a clocked inverter,
* never on a pass gate or a source/drain. The storage loop (X, Y) is closed by a
* clocked-inverter keeper that is off while LE = 1, so the input never fights it;
* QC is taken off the loop through its own inverter, so the output wire and the
* isolation AND's input do not load the storage node.
* Nodes: leb = NOT LE; X = NOT SO while LE = 1; Y = NOT X; QC = NOT Y = NOT SO.
* Polarity (architecture DR-1): stored 1 -> RBL high -> SO = 0 -> QC = 1.
* Load: QC drives one kit sg13g2_and2_1 input (about 3 fF) plus wire.
* Sizing: the access path is a read of 0 (SO rising -> X falling -> Y rising -> QC
* falling); those three devices are sized up and skewed, the opposite edges and
* the keeper stay small. SO comes from a minimum-pmos sense inverter, so SO rises
* slowly and the input's low trip matters as much as its drive.
* Device data (ss, 0 C, 0.65 V): Vth ~0.55 V, nmos ~11 uA/um, pmos ~8 uA/um.
* All L = 0.13 um: longer L leaks more in this kit's lv devices (reverse
* short-channel effect).
* Reset (R8): while the always-on CLAMP is high (power-down and the wake until VDDP has
* settled, LE = 0 then) X is pulled to VSS, so the keeper holds Y = 1 and QC = 0: no latch
* rests near mid-rail when VDDP comes up. CLAMP lands on one gate.
* Ports: SO LE QC CLAMP VDDP VSS
.subckt ankerbit_latch SO LE QC CLAMP VDDP VSS
* local enable inverter
XLEN leb LE  VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u  $ minimum: leb falling opens the input pmos while SO is still quiet
XLEP leb LE  VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u  $ leb rising closes the input pmos at LE falling: 2x n for a clean close
* input stage: clocked inverter SO -> X, on while LE = 1 (clock devices next to X)
XI1P ip1 SO  VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u  $ X rise (SO falling, or LE opening onto SO = 0) is off the access path: small, light SO pin
XI2P X   leb ip1  VDDP sg13_lv_pmos w=0.30u l=0.13u  $ clock device, as XI1P
XI2N X   LE  in1  VSS  sg13_lv_nmos w=0.90u l=0.13u  $ read-0 path (SO rising -> X falling): stack of two, 0.45 um effective
XI1N in1 SO  VSS  VSS  sg13_lv_nmos w=0.90u l=0.13u  $ data device, as XI2N; skews the input trip low, so X starts on SO's slow rise
* loop inverter: Y = NOT X, on the speed path, drives the output inverter and the keeper
XYN  Y   X   VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u  $ Y falling (QC rising) is off the access path
XYP  Y   X   VDDP VDDP sg13_lv_pmos w=1.20u l=0.13u  $ read-0 path: raises Y (1.8 um of gate) fast; 4x n puts Y's trip high, early on X falling
* keeper: clocked inverter Y -> X, on while LE = 0, off while the input stage writes X
XK1P kp1 Y   VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u  $ minimum: holds only, never fights the input stage
XK2P X   LE  kp1  VDDP sg13_lv_pmos w=0.15u l=0.13u  $ minimum, clock device
XK2N X   leb kn1  VSS  sg13_lv_nmos w=0.15u l=0.13u  $ minimum, clock device
XK1N kn1 Y   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u  $ minimum
* reset: X to VSS while CLAMP is high; beats the minimum keeper pmos (gate at VDD against at
* most VDDP on the pmos). It adds one minimum drain to X, which falls on the read-0 path anyway.
XXR  X   CLAMP VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u $ minimum
* output inverter: QC = NOT Y; and2_1 input (~3 fF) + wire
XQN  QC  Y   VSS  VSS  sg13_lv_nmos w=0.90u l=0.13u  $ read-0 path: QC falls into ~5 fF (and2_1 input + wire) in ~0.5 ns at ss, 0 C
XQP  QC  Y   VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u  $ QC rising (LE opening onto a 1) is off the access path
.ends ankerbit_latch
