* ankerbit_wdrv: write driver of one column, gated periphery (VDDP).
* WREN = 1: WBL = D, WBLB = NOT D.  WREN = 0: WBL = WBLB = 1 (both driven high),
* so no write bitline moves while a read bitline floats (architecture DR-5).
* Logic: WBL = NAND(WREN, DB) and WBLB = NAND(WREN, D), each through a two-inverter
* buffer; DB = NOT D from a local inverter. D and WREN land on gates only.
* Load on each of WBL, WBLB: 16 bitcell pass-gate drains (nmos 0.46/0.13) + ~8 fF of wire.
* Speed path: WREN rising -> NAND output falling (WREN device next to the output,
* so the stack's inner node already sits at VSS) -> buffer rising -> final nmos
* pulls one bitline low. The other bitline stays high throughout.
* Size limits: 16 drivers switch together on every write, so only the final
* pull-down is large (it must win against the cell's pull-up through the pass gate);
* the final pull-up is modest, which also slows the release edge (WREN falling)
* and keeps the inrush through the periphery header down.
* Device data (ss, 0 C, 0.65 V): Vth ~0.55 V, nmos ~11 uA/um, pmos ~8 uA/um.
* All L = 0.13 um: longer L leaks more in this kit's lv devices.
* Ports: D WREN WBL WBLB VDDP VSS
.subckt ankerbit_wdrv D WREN WBL WBLB VDDP VSS
* data inverter: D settles at PCLK rising, long before WREN rises: off the speed path
XDIN db  D    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u  $ minimum
XDIP db  D    VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u  $ minimum
* WBL side: na = NAND(WREN, db); WBL = buffered na
XAP1 na  WREN VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u  $ pull-up at WREN falling only (release): minimum
XAP2 na  db   VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u  $ minimum (D changes only while WREN = 0)
XAN2 na  WREN an1  VSS  sg13_lv_nmos w=0.60u l=0.13u  $ speed path, stack of two: 0.3 um effective into ~2 fF
XAN1 an1 db   VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u  $ as XAN2
XAIN nab na   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u  $ nab falling (release) is not timing-critical: minimum
XAIP nab na   VDDP VDDP sg13_lv_pmos w=0.90u l=0.13u  $ speed path: raises the final stage's 1.45 um of gate
XAON WBL nab  VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u  $ final pull-down: ~13 fF in < 1 ns at ss; holds WBL near 0 against a cell pull-up
XAOP WBL nab  VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u  $ final pull-up: holds the high line against a cell's pass gate + pull-down; modest for inrush
* WBLB side: nb = NAND(WREN, D); WBLB = buffered nb
XBP1 nb  WREN VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u  $ as XAP1
XBP2 nb  D    VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u  $ as XAP2
XBN2 nb  WREN bn1  VSS  sg13_lv_nmos w=0.60u l=0.13u  $ as XAN2
XBN1 bn1 D    VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u  $ as XAN1
XBIN nbb nb   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u  $ as XAIN
XBIP nbb nb   VDDP VDDP sg13_lv_pmos w=0.90u l=0.13u  $ as XAIP
XBON WBLB nbb VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u  $ as XAON
XBOP WBLB nbb VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u  $ as XAOP
.ends ankerbit_wdrv
