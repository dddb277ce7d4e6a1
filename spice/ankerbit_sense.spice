* ankerbit_sense: single-ended RBL sense, a static inverter with its trip below mid-supply.
* A stored 1 leaves RBL high (SO = 0); a stored 0 discharges RBL below the trip (SO = 1).
* Ports: RBL SO VDDP VSS
.subckt ankerbit_sense RBL SO VDDP VSS
* Read-0 access is RBL falling -> SO rising through the pmos into the latch's input (~1.2 um
* of gate): the pmos sets the speed. With the first cut's 0.15/0.60 um the column bench with the
* macro's loads (R1) and pin buffers (R2) gave 30.46 ns at slow_cold (limit 30): RBL at trip to
* SO at VDDP/2 2.4 ns. Scratch sweep (ss, 0 C, VDDP 0.65 V, RBL falling at 0.16 V/ns into the
* real latch): RBL-at-0.29 V to QC 4.13 ns at 0.15/0.60, 3.27 at 0.45/0.90, 2.99 at 0.60/0.60;
* DC trip 289, 313 and 328 mV (ff 85 C: 313, 313, 333 mV). 0.60/0.60 is the fastest of these;
* its higher trip costs ~20 mV of read-1 margin at fast_hot (262 mV there with 0.15/0.60) and
* stays inside the 0.35-0.55 x VDD budget; its 1.2 um of gate adds ~0.5 fF to RBL.
XMP SO RBL VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u  $ read-0 speed: SO rises through this device
XMN SO RBL VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u  $ equal W: the weaker pmos keeps the trip below mid-supply
.ends ankerbit_sense
