* ankerbit row decoder, 4 to 16

* gates
.subckt ankerbit_decoder_inv Y A VDDP VSS
XMP Y A VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u  $ 1.5u, skewed: rise is the select's worst path, 4.5 um of gate
XMN Y A VSS  VSS  sg13_lv_nmos w=0.45u l=0.13u  $ fall only releases the old row
.ends ankerbit_decoder_inv
.subckt ankerbit_decoder_nand2 Y A B VDDP VSS
XMPA Y A VDDP VDDP sg13_lv_pmos w=0.90u l=0.13u  $ old row's line rising, four NOR2 inputs
XMPB Y B VDDP VDDP sg13_lv_pmos w=0.90u l=0.13u
XMNA Y A n1   VSS  sg13_lv_nmos w=1.35u l=0.13u  $ series pair, 1.5x: new row's line falling
XMNB n1 B VSS  VSS  sg13_lv_nmos w=1.35u l=0.13u
.ends ankerbit_decoder_nand2
.subckt ankerbit_decoder_nor2 Y A B VDDP VSS
XMPA Y  A n1   VDDP sg13_lv_pmos w=1.50u l=0.13u  $ series pair: SEL rise into ~5 fF
XMPB n1 B VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u
XMNA Y  A VSS  VSS  sg13_lv_nmos w=0.45u l=0.13u  $ old row released ahead of WREN and RDEN
XMNB Y  B VSS  VSS  sg13_lv_nmos w=0.45u l=0.13u
.ends ankerbit_decoder_nor2

.subckt ankerbit_decoder A3 A2 A1 A0 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+ SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 VDDP VSS
* address complements
XI0 A0B A0 VDDP VSS ankerbit_decoder_inv
XI1 A1B A1 VDDP VSS ankerbit_decoder_inv
XI2 A2B A2 VDDP VSS ankerbit_decoder_inv
XI3 A3B A3 VDDP VSS ankerbit_decoder_inv

* low predecoder, PLB<k> low for A1:A0 = k
XNL0 PLB0 A1B A0B VDDP VSS ankerbit_decoder_nand2
XNL1 PLB1 A1B A0  VDDP VSS ankerbit_decoder_nand2
XNL2 PLB2 A1  A0B VDDP VSS ankerbit_decoder_nand2
XNL3 PLB3 A1  A0  VDDP VSS ankerbit_decoder_nand2

* high predecoder, PHB<j> low for A3:A2 = j
XNH0 PHB0 A3B A2B VDDP VSS ankerbit_decoder_nand2
XNH1 PHB1 A3B A2  VDDP VSS ankerbit_decoder_nand2
XNH2 PHB2 A3  A2B VDDP VSS ankerbit_decoder_nand2
XNH3 PHB3 A3  A2  VDDP VSS ankerbit_decoder_nand2

* row selects, SEL<r> high for A = r
XR0  SEL0  PHB0 PLB0 VDDP VSS ankerbit_decoder_nor2
XR1  SEL1  PHB0 PLB1 VDDP VSS ankerbit_decoder_nor2
XR2  SEL2  PHB0 PLB2 VDDP VSS ankerbit_decoder_nor2
XR3  SEL3  PHB0 PLB3 VDDP VSS ankerbit_decoder_nor2
XR4  SEL4  PHB1 PLB0 VDDP VSS ankerbit_decoder_nor2
XR5  SEL5  PHB1 PLB1 VDDP VSS ankerbit_decoder_nor2
XR6  SEL6  PHB1 PLB2 VDDP VSS ankerbit_decoder_nor2
XR7  SEL7  PHB1 PLB3 VDDP VSS ankerbit_decoder_nor2
XR8  SEL8  PHB2 PLB0 VDDP VSS ankerbit_decoder_nor2
XR9  SEL9  PHB2 PLB1 VDDP VSS ankerbit_decoder_nor2
XR10 SEL10 PHB2 PLB2 VDDP VSS ankerbit_decoder_nor2
XR11 SEL11 PHB2 PLB3 VDDP VSS ankerbit_decoder_nor2
XR12 SEL12 PHB3 PLB0 VDDP VSS ankerbit_decoder_nor2
XR13 SEL13 PHB3 PLB1 VDDP VSS ankerbit_decoder_nor2
XR14 SEL14 PHB3 PLB2 VDDP VSS ankerbit_decoder_nor2
XR15 SEL15 PHB3 PLB3 VDDP VSS ankerbit_decoder_nor2
.ends ankerbit_decoder
