* ankerbit model bench: read path

* Supplies and reset
* CLAMP resets the registers and the latch for 5 ns. Cycle 0 then reads a 1 from row 0 and
* cycle 1 a 0 from row 15, with all four address bits changing.
VVDD  vdd  0 {vdd}
VVDDP vddp 0 {vdd-0.05}
VVSS  vss  0 0
VPIN  vpin 0 {vdd}
VCLAMP clamp_s 0 pwl(0 {vdd} 4.5n {vdd} 5.5n 0)
RCLAMP clamp_s clamp 1k

* Pin drivers
VCLK clk_s 0 pulse(0 {vdd} 49.5n 1n 1n 49n 100n)
VA   a_s   0 pwl(0 0 99.5n 0 100.5n {vdd})
XPCK clk_s clk vpin vss ankerbit_pin
XPCE vpin  ce  vpin vss ankerbit_pin
XPWE vss   we  vpin vss ankerbit_pin
XPA0 a_s   a0  vpin vss ankerbit_pin
XPA1 a_s   a1  vpin vss ankerbit_pin
XPA2 a_s   a2  vpin vss ankerbit_pin
XPA3 a_s   a3  vpin vss ankerbit_pin
XPD  vss   d   vpin vss ankerbit_pin
CWCLK clk vss 4f
CWA0 a0 vss 2f
CWA1 a1 vss 2f
CWA2 a2 vss 2f
CWA3 a3 vss 2f

* Clock gate and 22 registers
XPCLK pclk clk vdd vdd vss sg13g2_and2_1
CWPCLK pclk vss 22f
XRCE ce pclk ceq clamp vddp vss ankerbit_dff
XRWE we pclk weq clamp vddp vss ankerbit_dff
XRA0 a0 pclk aq0 clamp vddp vss ankerbit_dff wck=0.90u wsn=1.20u
XRA1 a1 pclk aq1 clamp vddp vss ankerbit_dff wck=0.90u wsn=1.20u
XRA2 a2 pclk aq2 clamp vddp vss ankerbit_dff wck=0.90u wsn=1.20u
XRA3 a3 pclk aq3 clamp vddp vss ankerbit_dff wck=0.90u wsn=1.20u
XRD  d  pclk dq clamp vddp vss ankerbit_dff
XRDUM0 vss pclk dqd0 clamp vddp vss ankerbit_dff
XRDUM1 vss pclk dqd1 clamp vddp vss ankerbit_dff
XRDUM2 vss pclk dqd2 clamp vddp vss ankerbit_dff
XRDUM3 vss pclk dqd3 clamp vddp vss ankerbit_dff
XRDUM4 vss pclk dqd4 clamp vddp vss ankerbit_dff
XRDUM5 vss pclk dqd5 clamp vddp vss ankerbit_dff
XRDUM6 vss pclk dqd6 clamp vddp vss ankerbit_dff
XRDUM7 vss pclk dqd7 clamp vddp vss ankerbit_dff
XRDUM8 vss pclk dqd8 clamp vddp vss ankerbit_dff
XRDUM9 vss pclk dqd9 clamp vddp vss ankerbit_dff
XRDUM10 vss pclk dqd10 clamp vddp vss ankerbit_dff
XRDUM11 vss pclk dqd11 clamp vddp vss ankerbit_dff
XRDUM12 vss pclk dqd12 clamp vddp vss ankerbit_dff
XRDUM13 vss pclk dqd13 clamp vddp vss ankerbit_dff
XRDUM14 vss pclk dqd14 clamp vddp vss ankerbit_dff
CWAQ0 aq0 vss 4f
CWAQ1 aq1 vss 4f
CWAQ2 aq2 vss 4f
CWAQ3 aq3 vss 4f

* Decoder, wordline drivers, control
XDEC aq3 aq2 aq1 aq0 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vddp vss ankerbit_decoder
XWL0 sel0 rden wren clamp rwl0 wwl0 vddp vss ankerbit_wldrv
XWL1 sel1 rden wren clamp rwl1 wwl1 vddp vss ankerbit_wldrv
XWL2 sel2 rden wren clamp rwl2 wwl2 vddp vss ankerbit_wldrv
XWL3 sel3 rden wren clamp rwl3 wwl3 vddp vss ankerbit_wldrv
XWL4 sel4 rden wren clamp rwl4 wwl4 vddp vss ankerbit_wldrv
XWL5 sel5 rden wren clamp rwl5 wwl5 vddp vss ankerbit_wldrv
XWL6 sel6 rden wren clamp rwl6 wwl6 vddp vss ankerbit_wldrv
XWL7 sel7 rden wren clamp rwl7 wwl7 vddp vss ankerbit_wldrv
XWL8 sel8 rden wren clamp rwl8 wwl8 vddp vss ankerbit_wldrv
XWL9 sel9 rden wren clamp rwl9 wwl9 vddp vss ankerbit_wldrv
XWL10 sel10 rden wren clamp rwl10 wwl10 vddp vss ankerbit_wldrv
XWL11 sel11 rden wren clamp rwl11 wwl11 vddp vss ankerbit_wldrv
XWL12 sel12 rden wren clamp rwl12 wwl12 vddp vss ankerbit_wldrv
XWL13 sel13 rden wren clamp rwl13 wwl13 vddp vss ankerbit_wldrv
XWL14 sel14 rden wren clamp rwl14 wwl14 vddp vss ankerbit_wldrv
XWL15 sel15 rden wren clamp rwl15 wwl15 vddp vss ankerbit_wldrv
CWSL0 sel0 vss 2f
CWSL1 sel1 vss 2f
CWSL2 sel2 vss 2f
CWSL3 sel3 vss 2f
CWSL4 sel4 vss 2f
CWSL5 sel5 vss 2f
CWSL6 sel6 vss 2f
CWSL7 sel7 vss 2f
CWSL8 sel8 vss 2f
CWSL9 sel9 vss 2f
CWSL10 sel10 vss 2f
CWSL11 sel11 vss 2f
CWSL12 sel12 vss 2f
CWSL13 sel13 vss 2f
CWSL14 sel14 vss 2f
CWSL15 sel15 vss 2f
CWRDEN rden vss 9f
CWWREN wren vss 9f
XCTL pclk ceq weq pcb rden wren lat_en vddp vss ankerbit_ctrl

* Column, row loads, write driver, latches
XCOL rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wbl wblb rbl pcb so vdd vddp vss ankerbit_column
XLD0 wwl0 rwl0 vdd vddp vss model_rowload
XLD1 wwl1 rwl1 vdd vddp vss model_rowload
XLD2 wwl2 rwl2 vdd vddp vss model_rowload
XLD3 wwl3 rwl3 vdd vddp vss model_rowload
XLD4 wwl4 rwl4 vdd vddp vss model_rowload
XLD5 wwl5 rwl5 vdd vddp vss model_rowload
XLD6 wwl6 rwl6 vdd vddp vss model_rowload
XLD7 wwl7 rwl7 vdd vddp vss model_rowload
XLD8 wwl8 rwl8 vdd vddp vss model_rowload
XLD9 wwl9 rwl9 vdd vddp vss model_rowload
XLD10 wwl10 rwl10 vdd vddp vss model_rowload
XLD11 wwl11 rwl11 vdd vddp vss model_rowload
XLD12 wwl12 rwl12 vdd vddp vss model_rowload
XLD13 wwl13 rwl13 vdd vddp vss model_rowload
XLD14 wwl14 rwl14 vdd vddp vss model_rowload
XLD15 wwl15 rwl15 vdd vddp vss model_rowload
CWRWL0 rwl0 vss 1f
CWWWL0 wwl0 vss 1f
CWRWL1 rwl1 vss 1f
CWWWL1 wwl1 vss 1f
CWRWL2 rwl2 vss 1f
CWWWL2 wwl2 vss 1f
CWRWL3 rwl3 vss 1f
CWWWL3 wwl3 vss 1f
CWRWL4 rwl4 vss 1f
CWWWL4 wwl4 vss 1f
CWRWL5 rwl5 vss 1f
CWWWL5 wwl5 vss 1f
CWRWL6 rwl6 vss 1f
CWWWL6 wwl6 vss 1f
CWRWL7 rwl7 vss 1f
CWWWL7 wwl7 vss 1f
CWRWL8 rwl8 vss 1f
CWWWL8 wwl8 vss 1f
CWRWL9 rwl9 vss 1f
CWWWL9 wwl9 vss 1f
CWRWL10 rwl10 vss 1f
CWWWL10 wwl10 vss 1f
CWRWL11 rwl11 vss 1f
CWWWL11 wwl11 vss 1f
CWRWL12 rwl12 vss 1f
CWWWL12 wwl12 vss 1f
CWRWL13 rwl13 vss 1f
CWWWL13 wwl13 vss 1f
CWRWL14 rwl14 vss 1f
CWWWL14 wwl14 vss 1f
CWRWL15 rwl15 vss 1f
CWWWL15 wwl15 vss 1f
XWD dq wren wbl wblb vddp vss ankerbit_wdrv
XPREDUM pcb vddp model_pcbload
CWPCB pcb vss 14f
XLA so lat_en qc clamp vddp vss ankerbit_latch
XLADUM0 vss lat_en qcd0 clamp vddp vss ankerbit_latch
XLADUM1 vss lat_en qcd1 clamp vddp vss ankerbit_latch
XLADUM2 vss lat_en qcd2 clamp vddp vss ankerbit_latch
XLADUM3 vss lat_en qcd3 clamp vddp vss ankerbit_latch
XLADUM4 vss lat_en qcd4 clamp vddp vss ankerbit_latch
XLADUM5 vss lat_en qcd5 clamp vddp vss ankerbit_latch
XLADUM6 vss lat_en qcd6 clamp vddp vss ankerbit_latch
XLADUM7 vss lat_en qcd7 clamp vddp vss ankerbit_latch
XLADUM8 vddp lat_en qcd8 clamp vddp vss ankerbit_latch
XLADUM9 vddp lat_en qcd9 clamp vddp vss ankerbit_latch
XLADUM10 vddp lat_en qcd10 clamp vddp vss ankerbit_latch
XLADUM11 vddp lat_en qcd11 clamp vddp vss ankerbit_latch
XLADUM12 vddp lat_en qcd12 clamp vddp vss ankerbit_latch
XLADUM13 vddp lat_en qcd13 clamp vddp vss ankerbit_latch
XLADUM14 vddp lat_en qcd14 clamp vddp vss ankerbit_latch
CWLE lat_en vss 14f
CWQC qc vss 10f
XISO q qc vdd vdd vss sg13g2_and2_1
CQ q vss 5f

* Cells and precharged RBL
.ic v(xcol.q0)={vdd} v(xcol.qb0)=0 v(xcol.q1)={vdd} v(xcol.qb1)=0 v(xcol.q2)={vdd} v(xcol.qb2)=0 v(xcol.q3)={vdd} v(xcol.qb3)=0
.ic v(xcol.q4)={vdd} v(xcol.qb4)=0 v(xcol.q5)={vdd} v(xcol.qb5)=0 v(xcol.q6)={vdd} v(xcol.qb6)=0 v(xcol.q7)={vdd} v(xcol.qb7)=0
.ic v(xcol.q8)={vdd} v(xcol.qb8)=0 v(xcol.q9)={vdd} v(xcol.qb9)=0 v(xcol.q10)={vdd} v(xcol.qb10)=0 v(xcol.q11)={vdd} v(xcol.qb11)=0
.ic v(xcol.q12)={vdd} v(xcol.qb12)=0 v(xcol.q13)={vdd} v(xcol.qb13)=0 v(xcol.q14)={vdd} v(xcol.qb14)=0 v(xcol.q15)=0 v(xcol.qb15)={vdd}
.ic v(rbl)={vdd-0.05}
