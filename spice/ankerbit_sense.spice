* ankerbit_sense: single-ended RBL sense, a static inverter with its trip skewed low.
* A stored 1 leaves RBL high (SO = 0); a stored 0 discharges RBL below the trip (SO = 1).
* Ports: RBL SO VDDP VSS
.subckt ankerbit_sense RBL SO VDDP VSS
* Trip set near 0.4 x VDD: low enough for >= 100 mV read-1 margin after leakage droop at
* ff 85 C, high enough that a read-0 crosses it well within the 50 ns phase at ss 0 C.
XMP SO RBL VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u  $ weak pmos (minimum) pulls the trip down
XMN SO RBL VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u  $ 4x nmos: trip below mid-supply
.ends ankerbit_sense
