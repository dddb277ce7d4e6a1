* ankerbit write driver
.subckt ankerbit_wdrv D WREN WBL WBLB VDDP VSS
* WREN = 0 drives both write bitlines high, so no write bitline moves while a read bitline
* floats (DR-5). Only the final pull-down is large, because sixteen drivers switch together on
* every write and the header must carry their inrush.

* data inverter, settled long before WREN rises
XDIN db  D    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u  $ minimum
XDIP db  D    VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u  $ minimum

* WBL = NAND(WREN, DB), buffered
XAP1 na  WREN VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u  $ minimum: release only
XAP2 na  db   VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u  $ minimum: D changes while WREN = 0
XAN2 na  WREN an1  VSS  sg13_lv_nmos w=0.60u l=0.13u  $ 0.6u: speed path, stack of two into ~2 fF
XAN1 an1 db   VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u  $ as XAN2
XAIN nab na   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u  $ minimum: release only
XAIP nab na   VDDP VDDP sg13_lv_pmos w=0.90u l=0.13u  $ 0.9u: speed path, 1.45 um of final gate
XAON WBL nab  VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u  $ 1.0u: ~13 fF in < 1 ns at ss, beats a cell pull-up
XAOP WBL nab  VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u  $ 0.45u: holds the high line, modest for inrush

* WBLB = NAND(WREN, D), buffered
XBP1 nb  WREN VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u  $ as XAP1
XBP2 nb  D    VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u  $ as XAP2
XBN2 nb  WREN bn1  VSS  sg13_lv_nmos w=0.60u l=0.13u  $ as XAN2
XBN1 bn1 D    VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u  $ as XAN1
XBIN nbb nb   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u  $ as XAIN
XBIP nbb nb   VDDP VDDP sg13_lv_pmos w=0.90u l=0.13u  $ as XAIP
XBON WBLB nbb VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u  $ as XAON
XBOP WBLB nbb VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u  $ as XAOP
.ends ankerbit_wdrv
