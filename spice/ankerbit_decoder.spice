* ankerbit_decoder: 4 -> 16 row decoder, static CMOS, gated periphery (VDDP).
* Two 2 -> 4 predecoders (A1:A0 and A3:A2, NAND2 + inverter, active-high lines) and
* sixteen NAND2 final gates: SELB<r> = 0 selects row r = 4*A3:A2 + A1:A0.
* Ports: A3 A2 A1 A0 SELB0 .. SELB15 VDDP VSS  (A[3:0], SELB[0:15])
.subckt ankerbit_decoder_inv Y A VDDP VSS
XMP Y A VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u  $ 1.5x nmos: near-equal edges at 0.65 V
XMN Y A VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u  $ small: each drives 1-4 gates
.ends ankerbit_decoder_inv
.subckt ankerbit_decoder_nand2 Y A B VDDP VSS
XMPA Y A VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u  $ one pmos pulls up alone: as the inverter
XMPB Y B VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u
XMNA Y A n1   VSS  sg13_lv_nmos w=0.45u l=0.13u  $ two in series: 1.5x the inverter's nmos
XMNB n1 B VSS  VSS  sg13_lv_nmos w=0.45u l=0.13u
.ends ankerbit_decoder_nand2

.subckt ankerbit_decoder A3 A2 A1 A0 SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7
+ SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15 VDDP VSS
* address complements
XI0 A0B A0 VDDP VSS ankerbit_decoder_inv
XI1 A1B A1 VDDP VSS ankerbit_decoder_inv
XI2 A2B A2 VDDP VSS ankerbit_decoder_inv
XI3 A3B A3 VDDP VSS ankerbit_decoder_inv
* low predecoder: PL<k> = 1 when A1:A0 = k
XNL0 PLB0 A1B A0B VDDP VSS ankerbit_decoder_nand2
XNL1 PLB1 A1B A0  VDDP VSS ankerbit_decoder_nand2
XNL2 PLB2 A1  A0B VDDP VSS ankerbit_decoder_nand2
XNL3 PLB3 A1  A0  VDDP VSS ankerbit_decoder_nand2
XIL0 PL0 PLB0 VDDP VSS ankerbit_decoder_inv
XIL1 PL1 PLB1 VDDP VSS ankerbit_decoder_inv
XIL2 PL2 PLB2 VDDP VSS ankerbit_decoder_inv
XIL3 PL3 PLB3 VDDP VSS ankerbit_decoder_inv
* high predecoder: PH<j> = 1 when A3:A2 = j
XNH0 PHB0 A3B A2B VDDP VSS ankerbit_decoder_nand2
XNH1 PHB1 A3B A2  VDDP VSS ankerbit_decoder_nand2
XNH2 PHB2 A3  A2B VDDP VSS ankerbit_decoder_nand2
XNH3 PHB3 A3  A2  VDDP VSS ankerbit_decoder_nand2
XIH0 PH0 PHB0 VDDP VSS ankerbit_decoder_inv
XIH1 PH1 PHB1 VDDP VSS ankerbit_decoder_inv
XIH2 PH2 PHB2 VDDP VSS ankerbit_decoder_inv
XIH3 PH3 PHB3 VDDP VSS ankerbit_decoder_inv
* final NAND2 per row
XR0  SELB0  PH0 PL0 VDDP VSS ankerbit_decoder_nand2
XR1  SELB1  PH0 PL1 VDDP VSS ankerbit_decoder_nand2
XR2  SELB2  PH0 PL2 VDDP VSS ankerbit_decoder_nand2
XR3  SELB3  PH0 PL3 VDDP VSS ankerbit_decoder_nand2
XR4  SELB4  PH1 PL0 VDDP VSS ankerbit_decoder_nand2
XR5  SELB5  PH1 PL1 VDDP VSS ankerbit_decoder_nand2
XR6  SELB6  PH1 PL2 VDDP VSS ankerbit_decoder_nand2
XR7  SELB7  PH1 PL3 VDDP VSS ankerbit_decoder_nand2
XR8  SELB8  PH2 PL0 VDDP VSS ankerbit_decoder_nand2
XR9  SELB9  PH2 PL1 VDDP VSS ankerbit_decoder_nand2
XR10 SELB10 PH2 PL2 VDDP VSS ankerbit_decoder_nand2
XR11 SELB11 PH2 PL3 VDDP VSS ankerbit_decoder_nand2
XR12 SELB12 PH3 PL0 VDDP VSS ankerbit_decoder_nand2
XR13 SELB13 PH3 PL1 VDDP VSS ankerbit_decoder_nand2
XR14 SELB14 PH3 PL2 VDDP VSS ankerbit_decoder_nand2
XR15 SELB15 PH3 PL3 VDDP VSS ankerbit_decoder_nand2
.ends ankerbit_decoder
