* ankerbit read and write control

* gates
.subckt ankerbit_ctrl_inv Y A VDDP VSS
XMP Y A VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u  $ 1.5x nmos: near-equal edges at 0.65 V
XMN Y A VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u
.ends ankerbit_ctrl_inv
.subckt ankerbit_ctrl_drv Y A VDDP VSS
XMP Y A VDDP VDDP sg13_lv_pmos w=1.20u l=0.13u  $ 1.2u: 16-32 gates, ~20-40 fF
XMN Y A VSS  VSS  sg13_lv_nmos w=0.80u l=0.13u
.ends ankerbit_ctrl_drv
.subckt ankerbit_ctrl_drvle Y A VDDP VSS
XMP Y A VDDP VDDP sg13_lv_pmos w=2.40u l=0.13u  $ 2.4u: LE edge into 16 latches, ~45 fF, read-1 path
XMN Y A VSS  VSS  sg13_lv_nmos w=1.20u l=0.13u  $ LE falls first at CK fall (DR-3)
.ends ankerbit_ctrl_drvle
.subckt ankerbit_ctrl_drvwl Y A VDDP VSS
XMP Y A VDDP VDDP sg13_lv_pmos w=4.00u l=0.13u  $ 4.0u: 16 wordline NAND2 inputs and wire, ~45 fF
XMN Y A VSS  VSS  sg13_lv_nmos w=1.20u l=0.13u  $ fall follows LE, not critical
.ends ankerbit_ctrl_drvwl
.subckt ankerbit_ctrl_nand2 Y A B VDDP VSS
XMPA Y A VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u
XMPB Y B VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u
XMNA Y A n1   VSS  sg13_lv_nmos w=0.45u l=0.13u  $ series pair, 1.5x
XMNB n1 B VSS  VSS  sg13_lv_nmos w=0.45u l=0.13u
.ends ankerbit_ctrl_nand2
.subckt ankerbit_ctrl_nand2x Y A B VDDP VSS
XMPA Y A VDDP VDDP sg13_lv_pmos w=0.90u l=0.13u  $ drives 3.6 um of LE driver gate
XMPB Y B VDDP VDDP sg13_lv_pmos w=0.90u l=0.13u  $ as XMPA
XMNA Y A n1   VSS  sg13_lv_nmos w=0.90u l=0.13u  $ series pair: LEB falling starts the read
XMNB n1 B VSS  VSS  sg13_lv_nmos w=0.90u l=0.13u  $ as XMNA
.ends ankerbit_ctrl_nand2x
.subckt ankerbit_ctrl_nor3 Y A B C VDDP VSS
XMPA Y  A n1 VDDP sg13_lv_pmos w=0.90u l=0.13u  $ three in series, 2x the inverter
XMPB n1 B n2 VDDP sg13_lv_pmos w=0.90u l=0.13u
XMPC n2 C VDDP VDDP sg13_lv_pmos w=0.90u l=0.13u
XMNA Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMNB Y B VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMNC Y C VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends ankerbit_ctrl_nor3
.subckt ankerbit_ctrl_aoi21 Y A B C VDDP VSS
XMPA n2 A VDDP VDDP sg13_lv_pmos w=0.90u l=0.13u  $ RDEN fall waits for LE, not critical
XMPB n2 B VDDP VDDP sg13_lv_pmos w=0.90u l=0.13u
XMPC Y  C n2   VDDP sg13_lv_pmos w=0.90u l=0.13u
XMNA Y  A n1   VSS  sg13_lv_nmos w=2.00u l=0.13u  $ 2.0u: access path on CKd, 5.2 um of gate
XMNB n1 B VSS  VSS  sg13_lv_nmos w=2.00u l=0.13u
XMNC Y  C VSS  VSS  sg13_lv_nmos w=0.45u l=0.13u  $ LE only holds RDEN up
.ends ankerbit_ctrl_aoi21

* replica delay stages
* Copy the decoder's NAND2 and NOR2 at its sizes, with the spare input tied off, so that CK
* rising passes the same series stacks as the new row's select.
.subckt ankerbit_ctrl_dnand Y A VDDP VSS
XMPA Y A    VDDP VDDP sg13_lv_pmos w=0.90u l=0.13u  $ as the predecode NAND2
XMPB Y VDDP VDDP VDDP sg13_lv_pmos w=0.90u l=0.13u  $ tied off, keeps the output load
XMNA Y A    n1   VSS  sg13_lv_nmos w=1.35u l=0.13u
XMNB n1 VDDP VSS VSS  sg13_lv_nmos w=1.35u l=0.13u
.ends ankerbit_ctrl_dnand
.subckt ankerbit_ctrl_dnor Y A VDDP VSS
XMPA Y  A   n1   VDDP sg13_lv_pmos w=1.50u l=0.13u  $ as the final NOR2
XMPB n1 VSS VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u
XMNA Y  A   VSS  VSS  sg13_lv_nmos w=0.45u l=0.13u
XMNB Y  VSS VSS  VSS  sg13_lv_nmos w=0.45u l=0.13u  $ tied off, as in the NAND stage
.ends ankerbit_ctrl_dnor

.subckt ankerbit_ctrl CK CE WE PCB RDEN WREN LE VDDP VSS
* enable decode
XIWE WEB WE VDDP VSS ankerbit_ctrl_inv
XNRD RDB CE WEB VDDP VSS ankerbit_ctrl_nand2
XIRD RD RDB VDDP VSS ankerbit_ctrl_inv
XNWR WRB CE WE VDDP VSS ankerbit_ctrl_nand2
XIWR WR WRB VDDP VSS ankerbit_ctrl_inv

* replica delay
* The fourteen stages give 1.5 times PCLK to the new row's SEL at every corner and in every
* mismatch sample (the column bench's sel_cover).
XD1  d1   CK  VDDP VSS ankerbit_ctrl_dnand
XD2  d2   d1  VDDP VSS ankerbit_ctrl_dnor
XD3  d3   d2  VDDP VSS ankerbit_ctrl_dnand
XD4  d4   d3  VDDP VSS ankerbit_ctrl_dnor
XD5  d5   d4  VDDP VSS ankerbit_ctrl_dnand
XD6  d6   d5  VDDP VSS ankerbit_ctrl_dnor
XD7  d7   d6  VDDP VSS ankerbit_ctrl_dnand
XD8  d8   d7  VDDP VSS ankerbit_ctrl_dnor
XD9  d9   d8  VDDP VSS ankerbit_ctrl_dnand
XD10 d10  d9  VDDP VSS ankerbit_ctrl_dnor
XD11 d11  d10 VDDP VSS ankerbit_ctrl_dnand
XD12 d12  d11 VDDP VSS ankerbit_ctrl_dnor
XD13 d13  d12 VDDP VSS ankerbit_ctrl_dnand
XD14 d14  d13 VDDP VSS ankerbit_ctrl_dnor

* CKd = CK & d14
XNCD CKDB CK d14 VDDP VSS ankerbit_ctrl_nand2
XICD CKD CKDB VDDP VSS ankerbit_ctrl_drv  $ drv, not inv: 0.5 ns off the access at slow_cold

* LE = CKd & RD
XNLE LEB CKD RD VDDP VSS ankerbit_ctrl_nand2x
XILE LE LEB VDDP VSS ankerbit_ctrl_drvle

* RDEN = (CKd & RD) | LE
* RDEN rises alongside LE but falls only once LE is low, so that the latch closes before the
* read wordline falls (DR-3).
XARE RDENB CKD RD LE VDDP VSS ankerbit_ctrl_aoi21
XIR2 RDEN RDENB VDDP VSS ankerbit_ctrl_drvwl

* WREN = CKd & WR
XNWE WRENB CKD WR VDDP VSS ankerbit_ctrl_nand2
XIWN WREN WRENB VDDP VSS ankerbit_ctrl_drv

* PCB = (CK & CE) | LE | RDEN | WREN
* Precharge turns on again only once LE, RDEN and WREN are all low (DR-3).
XNCE CKCEB CK CE VDDP VSS ankerbit_ctrl_nand2
XNOR IDLE LE RDEN WREN VDDP VSS ankerbit_ctrl_nor3
XNPC PCBI CKCEB IDLE VDDP VSS ankerbit_ctrl_nand2

* PCB buffer, 16 precharge gates
XPB1 PCBB PCBI VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u
XNB1 PCBB PCBI VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u
XPB2 PCB  PCBB VDDP VDDP sg13_lv_pmos w=1.20u l=0.13u  $ 1.2u: 12 fF in under 1 ns
XNB2 PCB  PCBB VSS  VSS  sg13_lv_nmos w=0.80u l=0.13u
.ends ankerbit_ctrl
