* ankerbit output latch
.subckt ankerbit_latch SO LE QC CLAMP VDDP VSS
* LE opens while RBL is still precharged, so the latch starts toward QC = 1 at every LE rise.
* In a read of 0 after a 0, QC can rise and fall again once RBL trips, and Q is valid only
* from the access time to the next LE rise.

* local enable inverter
XLEN leb LE  VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u  $ 0.6u: read-1 path, opens the input pmos stack
XLEP leb LE  VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u  $ closes the input after the decision

* input stage, X = NOT SO while LE = 1
XI1P ip1 SO  VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u  $ read-1 path; small: loads SO, raises the trip
XI2P X   leb ip1  VDDP sg13_lv_pmos w=0.90u l=0.13u  $ 0.9u: read-1 path, clock device off SO
XI2N X   LE  in1  VSS  sg13_lv_nmos w=1.50u l=0.13u  $ 1.5u: read-0 path, stack of two
XI1N in1 SO  VSS  VSS  sg13_lv_nmos w=1.50u l=0.13u  $ 1.5u: low trip, X starts on SO's slow rise

* loop inverter
XYN  Y   X   VSS  VSS  sg13_lv_nmos w=0.75u l=0.13u  $ 0.75u: read-1 path, Y falling
XYP  Y   X   VDDP VDDP sg13_lv_pmos w=2.40u l=0.13u  $ 2.4u: read-0 path, high trip, early on X falling

* keeper, on while LE = 0
XK1P kp1 Y   VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u  $ minimum: holds only
XK2P X   LE  kp1  VDDP sg13_lv_pmos w=0.15u l=0.13u  $ minimum, clock device
XK2N X   leb kn1  VSS  sg13_lv_nmos w=0.15u l=0.13u  $ minimum, clock device
XK1N kn1 Y   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u  $ minimum

* reset to QC = 0 while CLAMP is high (R8)
XXR  X   CLAMP VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u $ minimum: gate at VDD beats XK1P at VDDP

* output inverter, into the and2_1 input and ~10 fF of wire
XQN  QC  Y   VSS  VSS  sg13_lv_nmos w=2.00u l=0.13u  $ 2.0u: read-0 path, QC falling
XQP  QC  Y   VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u  $ 1.5u: read-1 path, QC rising
.ends ankerbit_latch
