* ankerbit read-bitline sense inverter
.subckt ankerbit_sense RBL SO VDDP VSS
* Keep the trip below mid-supply, inside 0.35-0.55 x VDD. The pmos sets the read-0 speed
* (design notes, column bench repaired).
XMP SO RBL VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u  $ 0.6u: read-0 speed, SO rises through it
XMN SO RBL VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u  $ equal W: the weaker pmos keeps the trip low
.ends ankerbit_sense
