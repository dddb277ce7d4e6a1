* ankerbit_dff: positive-edge master-slave D flip-flop, gated periphery (VDDP).
* Registers CE, WE, A0..A3, D0..D15; CK is PCLK from a kit sg13g2_and2_1 on VDD.
* Q takes D at CK rising; fully static (clocked-inverter keepers in both latches).
* D lands on transistor gates only (clocked-inverter first stage): a powered-down
* VDDP draws nothing from a driven D and D does not back-power VDDP.
* Clocked inverters put the clock device next to the output and the data device
* next to the rail, so a moving input couples only into an internal stack node.
* Nodes: ckb = NOT CK, ckd = CK (local); m = NOT D while CK = 0, mb = NOT m;
* s = NOT mb while CK = 1; sb = NOT s; Q = NOT s.
* Clocking: the slave's pull-down clock device takes CK itself (PCLK swings to VDD,
* 50 mV above VDDP, and skips two local inverter delays on the Q-rise path); every
* other clock device uses ckb/ckd. CK therefore sees 1.2 um of gate: the first
* local inverter and that one device, which keeps 22 flops light on one and2_1.
* At CK rising the master closes on ckb/ckd while the slave's pull-down opens on CK:
* the hold time covers that overlap (inputs change at CLK falling, 50 ns away).
* Device data (ss, 0 C, 0.65 V): Vth ~0.55 V, nmos ~11 uA/um, pmos ~8 uA/um, so the
* speed path is sized up and everything off it is kit minimum. Leakage (tt, 27 C,
* 0.8 V): nmos ~19 pA/um, pmos ~32 pA/um. All L = 0.13 um: longer L leaks more
* in this kit's lv devices (reverse short-channel effect) and is slower.
* Reset (R8): CLAMP, from the always-on sequencer, is high in power-down and through the wake
* until the second synchroniser edge, i.e. until VDDP has settled and before the first PCLK
* edge. While it is high the slave is forced to Q = 0, so no register rests near mid-rail
* when VDDP comes up and the decoder and control see defined levels. CLAMP lands on one gate.
* Ports: D CK Q CLAMP VDDP VSS; parameters wck (first local clock nmos) and wsn (slave nmos pair):
* the address registers take wck=0.90u wsn=1.20u, the select path's register (R11, design notes)
.subckt ankerbit_dff D CK Q CLAMP VDDP VSS wck=0.45u wsn=0.60u
* local clocks
XCB1N ckb CK  VSS  VSS  sg13_lv_nmos w={wck} l=0.13u  $ skewed low trip: ckb falls early on the slow PCLK rise (Q-fall path); 0.90 um in the address registers: ckb falls 0.13 ns sooner at sf_cold
XCB1P ckb CK  VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u  $ minimum: ckb rising (CK falling) is not timing-critical; light CK pin
XCB2N ckd ckb VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u  $ minimum: ckd falling (CK falling) is not timing-critical
XCB2P ckd ckb VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u  $ ckd rising closes the master's pull-up: sets the hold time
* master input stage: clocked inverter on D, transparent while CK = 0 (ckb = 1, ckd = 0)
XM1P mp1 D   VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u  $ data device; setup is not critical (D settles 50 ns before CK rises)
XM2P m   ckd mp1  VDDP sg13_lv_pmos w=0.45u l=0.13u  $ clock device, as XM1P; 1.5x n against the pmos's weaker drive
XM2N m   ckb mn1  VSS  sg13_lv_nmos w=0.30u l=0.13u  $ clock device; 0.75 um of D-pin gate in all
XM1N mn1 D   VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u  $ data device, as XM2N
* master loop inverter: mb = NOT m; settled before CK rises, so off the CK-to-Q path
XMIN mb  m   VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u  $ drives 1.35 um of slave data gates + keeper within the setup time
XMIP mb  m   VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u  $ 1.5x n
* master keeper: clocked inverter mb -> m, on while CK = 1, off while the master is written
XMK1P mk1 mb  VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u $ minimum: holds only, never fights a write
XMK2P m   ckb mk1  VDDP sg13_lv_pmos w=0.15u l=0.13u $ minimum, clock device
XMK2N m   ckd mk2  VSS  sg13_lv_nmos w=0.15u l=0.13u $ minimum, clock device
XMK1N mk2 mb  VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u $ minimum
* slave stage: clocked inverter mb -> s, transparent while CK = 1; the CK-to-Q path
XS1P sp1 mb  VDDP VDDP sg13_lv_pmos w=1.80u l=0.13u  $ Q-fall path: pmos stack of two raises s and the larger output inverter (R11)
XS2P s   ckb sp1  VDDP sg13_lv_pmos w=1.80u l=0.13u  $ clock device, as XS1P
XS2N s   CK  sn1  VSS  sg13_lv_nmos w={wsn} l=0.13u  $ gate on CK (0.7 V swing at slow_cold): Q-rise path without local delay; 1.20 um in the address registers: PCLK to Q rising 1.94 to 1.41 ns at sf_cold
XS1N sn1 mb  VSS  VSS  sg13_lv_nmos w={wsn} l=0.13u  $ data device, as XS2N
* slave loop inverter: sb = NOT s, feeds only the slave keeper
XSIN sb  s   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u  $ minimum: loads s lightly, drives 0.3 um of keeper gate
XSIP sb  s   VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u  $ minimum
* reset: pulls sb to VSS while CLAMP is high (CK = 0 then, so the slave keeper is on and drives
* s = NOT sb = 1, Q = 0). Its gate swings to the always-on VDD against XSIP's 0.15 um at most
* VDDP of drive, so it wins at every corner; off (gate 0) it only leaks like a minimum device.
XSR  sb  CLAMP VSS VSS  sg13_lv_nmos w=0.15u l=0.13u $ minimum: overpowers the minimum XSIP; off the CK-to-Q path
* slave keeper: clocked inverter sb -> s, on while CK = 0
XSK1P sk1 sb  VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u $ minimum: holds only; the brief overlap with XS2N at CK rising is a minimum-device fight
XSK2P s   ckd sk1  VDDP sg13_lv_pmos w=0.15u l=0.13u $ minimum, clock device (on ckd, not CK: keeps the CK pin light)
XSK2N s   ckb sk2  VSS  sg13_lv_nmos w=0.15u l=0.13u $ minimum, clock device
XSK1N sk2 sb  VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u $ minimum
* output inverter: Q = NOT s; the 5 fF load sits here, not on the storage node s
XQN  Q   s   VSS  VSS  sg13_lv_nmos w=1.20u l=0.13u  $ Q drives the decoder's inverter and two NAND2 (6.5 um of gate) and 4 fF of wire; Q falling is the select's worst path
XQP  Q   s   VDDP VDDP sg13_lv_pmos w=1.35u l=0.13u  $ 2.0 um gained 0.1 ns on the select at slow_cold and loaded s and PCLK more
.ends ankerbit_dff
