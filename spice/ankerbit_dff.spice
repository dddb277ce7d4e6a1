* ankerbit input register
.subckt ankerbit_dff D CK Q CLAMP VDDP VSS wck=0.45u wsn=0.60u
* D lands on gates only, so a powered-down VDDP neither loads a driven D nor is back-powered
* by it. The address registers take wck=0.90u wsn=1.20u for the select path.

* local clocks
XCB1N ckb CK  VSS  VSS  sg13_lv_nmos w={wck} l=0.13u  $ skewed low trip: ckb falls early on the slow PCLK rise
XCB1P ckb CK  VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u  $ minimum: light CK pin
XCB2N ckd ckb VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u  $ minimum: CK fall not critical
XCB2P ckd ckb VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u  $ 0.45u: closes the master, sets hold

* master, open while CK = 0
XM1P mp1 D   VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u  $ data device, setup not critical
XM2P m   ckd mp1  VDDP sg13_lv_pmos w=0.45u l=0.13u  $ clock device, 1.5x n
XM2N m   ckb mn1  VSS  sg13_lv_nmos w=0.30u l=0.13u  $ clock device, 0.75 um of D gate in all
XM1N mn1 D   VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u  $ data device

* master loop inverter, off the CK-to-Q path
XMIN mb  m   VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u  $ 1.35 um of slave and keeper gate
XMIP mb  m   VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u  $ 1.5x n

* master keeper, on while CK = 1
XMK1P mk1 mb  VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u $ minimum: holds only
XMK2P m   ckb mk1  VDDP sg13_lv_pmos w=0.15u l=0.13u $ minimum, clock device
XMK2N m   ckd mk2  VSS  sg13_lv_nmos w=0.15u l=0.13u $ minimum, clock device
XMK1N mk2 mb  VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u $ minimum

* slave, open while CK = 1
* The slave's pull-down clock device takes CK itself, not ckd, because PCLK swings to VDD and
* skips two local inverters on the Q-rise path. The hold time covers its overlap with the
* closing master.
XS1P sp1 mb  VDDP VDDP sg13_lv_pmos w=1.80u l=0.13u  $ 1.8u: Q-fall path, stack of two (R11)
XS2P s   ckb sp1  VDDP sg13_lv_pmos w=1.80u l=0.13u  $ clock device, as XS1P
XS2N s   CK  sn1  VSS  sg13_lv_nmos w={wsn} l=0.13u  $ Q-rise path, gate on CK
XS1N sn1 mb  VSS  VSS  sg13_lv_nmos w={wsn} l=0.13u  $ data device, as XS2N

* slave loop inverter
XSIN sb  s   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u  $ minimum: light load on s
XSIP sb  s   VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u  $ minimum

* reset to Q = 0 while CLAMP is high (R8)
XSR  sb  CLAMP VSS VSS  sg13_lv_nmos w=0.15u l=0.13u $ minimum: gate at VDD beats XSIP at VDDP

* slave keeper, on while CK = 0
XSK1P sk1 sb  VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u $ minimum: brief fight with XS2N at CK rise
XSK2P s   ckd sk1  VDDP sg13_lv_pmos w=0.15u l=0.13u $ minimum, on ckd for a light CK pin
XSK2N s   ckb sk2  VSS  sg13_lv_nmos w=0.15u l=0.13u $ minimum, clock device
XSK1N sk2 sb  VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u $ minimum

* output inverter
XQN  Q   s   VSS  VSS  sg13_lv_nmos w=1.20u l=0.13u  $ 1.2u: 6.5 um of decoder gate and 4 fF, select's worst path
XQP  Q   s   VDDP VDDP sg13_lv_pmos w=1.35u l=0.13u  $ 1.35u: wider loads s and PCLK more
.ends ankerbit_dff
