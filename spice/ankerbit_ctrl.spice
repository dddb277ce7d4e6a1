* ankerbit_ctrl: read/write control of the periphery, gated periphery (VDDP).
* CK is PCLK; CE, WE are the registered enables.
*   CKd  = CK & delay(CK): self-timed, rises a replica delay after CK (register + decoder
*          settle first), falls at once with CK (CK fall is the sensing edge).
*   LE   = CKd & RD (RD = CE & !WE): opens the output latch for reads only (DR-2).
*   RDEN = (CKd & RD) | LE: one AOI21 and the line driver, in parallel with LE's driver, and
*          falls only once LE is low too, so at CK fall the latch closes before the read
*          wordline falls (order by cause, DR-3). The first cut had RDEN = LE through two
*          inverters, which put LE's 16-latch load in the access path (design notes).
*   WREN = CKd & WR (WR = CE & WE); LE is 0 all through a write.
*   PCB  = (CK & CE) | LE | RDEN | WREN: precharge off for an access from CK rise, and on
*          again only once LE, RDEN and WREN are all low (DR-3). CE = 0: stays on.
* Ports: CK CE WE PCB RDEN WREN LE VDDP VSS
.subckt ankerbit_ctrl_inv Y A VDDP VSS
XMP Y A VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u  $ 1.5x nmos: near-equal edges at 0.65 V
XMN Y A VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u
.ends ankerbit_ctrl_inv
.subckt ankerbit_ctrl_drv Y A VDDP VSS
XMP Y A VDDP VDDP sg13_lv_pmos w=1.20u l=0.13u  $ line driver: LE, RDEN, WREN each fan out to 16-32 gates (~20-40 fF)
XMN Y A VSS  VSS  sg13_lv_nmos w=0.80u l=0.13u
.ends ankerbit_ctrl_drv
.subckt ankerbit_ctrl_drvle Y A VDDP VSS
XMP Y A VDDP VDDP sg13_lv_pmos w=2.40u l=0.13u  $ LE rising opens 16 latches (~41 um of gate, ~45 fF): the read-1 access path (R20)
XMN Y A VSS  VSS  sg13_lv_nmos w=1.20u l=0.13u  $ LE falling closes the latches first at CK fall (DR-3)
.ends ankerbit_ctrl_drvle
.subckt ankerbit_ctrl_drvwl Y A VDDP VSS
XMP Y A VDDP VDDP sg13_lv_pmos w=4.00u l=0.13u  $ RDEN: 16 read-wordline NAND2 inputs (1.2 um nmos + 0.45 um pmos each) and ~45 um of wire, ~45 fF
XMN Y A VSS  VSS  sg13_lv_nmos w=1.20u l=0.13u  $ its fall is not timing-critical (it follows LE)
.ends ankerbit_ctrl_drvwl
.subckt ankerbit_ctrl_nand2 Y A B VDDP VSS
XMPA Y A VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u
XMPB Y B VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u
XMNA Y A n1   VSS  sg13_lv_nmos w=0.45u l=0.13u  $ series pair, 1.5x
XMNB n1 B VSS  VSS  sg13_lv_nmos w=0.45u l=0.13u
.ends ankerbit_ctrl_nand2
.subckt ankerbit_ctrl_nand2x Y A B VDDP VSS
XMPA Y A VDDP VDDP sg13_lv_pmos w=0.90u l=0.13u  $ LEB: drives LE's driver (3.6 um of gate)
XMPB Y B VDDP VDDP sg13_lv_pmos w=0.90u l=0.13u  $ as XMPA
XMNA Y A n1   VSS  sg13_lv_nmos w=0.90u l=0.13u  $ series pair: LEB falling starts the read (LE, RDEN rising)
XMNB n1 B VSS  VSS  sg13_lv_nmos w=0.90u l=0.13u  $ as XMNA
.ends ankerbit_ctrl_nand2x
.subckt ankerbit_ctrl_nor3 Y A B C VDDP VSS
XMPA Y  A n1 VDDP sg13_lv_pmos w=0.90u l=0.13u  $ three pmos in series: 2x the inverter's
XMPB n1 B n2 VDDP sg13_lv_pmos w=0.90u l=0.13u
XMPC n2 C VDDP VDDP sg13_lv_pmos w=0.90u l=0.13u
XMNA Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMNB Y B VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMNC Y C VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends ankerbit_ctrl_nor3
.subckt ankerbit_ctrl_aoi21 Y A B C VDDP VSS
XMPA n2 A VDDP VDDP sg13_lv_pmos w=0.90u l=0.13u  $ Y rising (RDEN falling) waits for LE: not timing-critical
XMPB n2 B VDDP VDDP sg13_lv_pmos w=0.90u l=0.13u
XMPC Y  C n2   VDDP sg13_lv_pmos w=0.90u l=0.13u
XMNA Y  A n1   VSS  sg13_lv_nmos w=2.00u l=0.13u  $ series pair: Y falling on CKd is the read's access path; drives 5.2 um of gate
XMNB n1 B VSS  VSS  sg13_lv_nmos w=2.00u l=0.13u
XMNC Y  C VSS  VSS  sg13_lv_nmos w=0.45u l=0.13u  $ LE only holds RDEN up after CKd has fallen
.ends ankerbit_ctrl_aoi21
* delay stages: the decoder's NAND2 and NOR2 at its sizes, the spare input tied to its
* non-controlling level, so that CK rising passes the same series stacks as the new row's
* select (NAND2 falling, NOR2 rising) at minimum length
.subckt ankerbit_ctrl_dnand Y A VDDP VSS
XMPA Y A    VDDP VDDP sg13_lv_pmos w=0.90u l=0.13u  $ as the predecode NAND2
XMPB Y VDDP VDDP VDDP sg13_lv_pmos w=0.90u l=0.13u  $ off: the tied input's device, for the same output load
XMNA Y A    n1   VSS  sg13_lv_nmos w=1.35u l=0.13u
XMNB n1 VDDP VSS VSS  sg13_lv_nmos w=1.35u l=0.13u
.ends ankerbit_ctrl_dnand
.subckt ankerbit_ctrl_dnor Y A VDDP VSS
XMPA Y  A   n1   VDDP sg13_lv_pmos w=1.50u l=0.13u  $ as the final NOR2
XMPB n1 VSS VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u
XMNA Y  A   VSS  VSS  sg13_lv_nmos w=0.45u l=0.13u
XMNB Y  VSS VSS  VSS  sg13_lv_nmos w=0.45u l=0.13u  $ off: as XMPB in the NAND stage
.ends ankerbit_ctrl_dnor

.subckt ankerbit_ctrl CK CE WE PCB RDEN WREN LE VDDP VSS
* decode of the registered enables
XIWE WEB WE VDDP VSS ankerbit_ctrl_inv
XNRD RDB CE WEB VDDP VSS ankerbit_ctrl_nand2
XIRD RD RDB VDDP VSS ankerbit_ctrl_inv
XNWR WRB CE WE VDDP VSS ankerbit_ctrl_nand2
XIWR WR WRB VDDP VSS ankerbit_ctrl_inv
* replica delay: fourteen stages, 1.5 x (PCLK to the new row's SEL) at every corner and in
* every mismatch sample (R11, column bench sel_cover)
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
* CKd = CK & d14 (d14 = delayed CK, even number of stages)
XNCD CKDB CK d14 VDDP VSS ankerbit_ctrl_nand2
XICD CKD CKDB VDDP VSS ankerbit_ctrl_drv  $ CKd drives LE's NAND2, the RDEN AOI21 and WREN's NAND2: 0.5 ns off the access at slow_cold
* LE = CKd & RD
XNLE LEB CKD RD VDDP VSS ankerbit_ctrl_nand2x
XILE LE LEB VDDP VSS ankerbit_ctrl_drvle
* RDEN = (CKd & RD) | LE: rises with CKd & RD, in parallel with LE's driver, and falls only
* once LE is low too (order by cause at CK fall, DR-3)
XARE RDENB CKD RD LE VDDP VSS ankerbit_ctrl_aoi21
XIR2 RDEN RDENB VDDP VSS ankerbit_ctrl_drvwl
* WREN = CKd & WR
XNWE WRENB CKD WR VDDP VSS ankerbit_ctrl_nand2
XIWN WREN WRENB VDDP VSS ankerbit_ctrl_drv
* PCB = (CK & CE) | LE | RDEN | WREN
XNCE CKCEB CK CE VDDP VSS ankerbit_ctrl_nand2
XNOR IDLE LE RDEN WREN VDDP VSS ankerbit_ctrl_nor3
XNPC PCBI CKCEB IDLE VDDP VSS ankerbit_ctrl_nand2
* PCB drives 16 precharge gates (16 x 0.5 um pmos, about 12 fF): two inverters
XPB1 PCBB PCBI VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u  $ first buffer stage
XNB1 PCBB PCBI VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u
XPB2 PCB  PCBB VDDP VDDP sg13_lv_pmos w=1.20u l=0.13u  $ ~4x: 12 fF in under 1 ns
XNB2 PCB  PCBB VSS  VSS  sg13_lv_nmos w=0.80u l=0.13u
.ends ankerbit_ctrl
