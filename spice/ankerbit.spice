* ankerbit macro, 16 x 16 bits
.subckt ankerbit CLK CE WE A3 A2 A1 A0 D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 PD Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 READY VDD VSS

* sequencer on VDD
XSEQ CLK PD QC0 QC1 QC2 QC3 QC4 QC5 QC6 QC7 QC8 QC9 QC10 QC11 QC12 QC13 QC14 QC15 PCLK SLEEP_T SLEEP_M CLAMP READY Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS ankerbit_seq

* periphery header
XHDR SLEEP_T SLEEP_M VDDP VDD ankerbit_header

* input registers
XRCE CE PCLK CEQ CLAMP VDDP VSS ankerbit_dff
XRWE WE PCLK WEQ CLAMP VDDP VSS ankerbit_dff
* Widen the address registers' clock and slave devices, because their Q starts the select path.
XRA0 A0 PCLK AQ0 CLAMP VDDP VSS ankerbit_dff wck=0.90u wsn=1.20u
XRA1 A1 PCLK AQ1 CLAMP VDDP VSS ankerbit_dff wck=0.90u wsn=1.20u
XRA2 A2 PCLK AQ2 CLAMP VDDP VSS ankerbit_dff wck=0.90u wsn=1.20u
XRA3 A3 PCLK AQ3 CLAMP VDDP VSS ankerbit_dff wck=0.90u wsn=1.20u
XRD0 D0 PCLK DQ0 CLAMP VDDP VSS ankerbit_dff
XRD1 D1 PCLK DQ1 CLAMP VDDP VSS ankerbit_dff
XRD2 D2 PCLK DQ2 CLAMP VDDP VSS ankerbit_dff
XRD3 D3 PCLK DQ3 CLAMP VDDP VSS ankerbit_dff
XRD4 D4 PCLK DQ4 CLAMP VDDP VSS ankerbit_dff
XRD5 D5 PCLK DQ5 CLAMP VDDP VSS ankerbit_dff
XRD6 D6 PCLK DQ6 CLAMP VDDP VSS ankerbit_dff
XRD7 D7 PCLK DQ7 CLAMP VDDP VSS ankerbit_dff
XRD8 D8 PCLK DQ8 CLAMP VDDP VSS ankerbit_dff
XRD9 D9 PCLK DQ9 CLAMP VDDP VSS ankerbit_dff
XRD10 D10 PCLK DQ10 CLAMP VDDP VSS ankerbit_dff
XRD11 D11 PCLK DQ11 CLAMP VDDP VSS ankerbit_dff
XRD12 D12 PCLK DQ12 CLAMP VDDP VSS ankerbit_dff
XRD13 D13 PCLK DQ13 CLAMP VDDP VSS ankerbit_dff
XRD14 D14 PCLK DQ14 CLAMP VDDP VSS ankerbit_dff
XRD15 D15 PCLK DQ15 CLAMP VDDP VSS ankerbit_dff

* row decoder and wordline drivers
XDEC AQ3 AQ2 AQ1 AQ0 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 VDDP VSS ankerbit_decoder
XWL0 SEL0 RDEN WREN CLAMP RWL0 WWL0 VDDP VSS ankerbit_wldrv
XWL1 SEL1 RDEN WREN CLAMP RWL1 WWL1 VDDP VSS ankerbit_wldrv
XWL2 SEL2 RDEN WREN CLAMP RWL2 WWL2 VDDP VSS ankerbit_wldrv
XWL3 SEL3 RDEN WREN CLAMP RWL3 WWL3 VDDP VSS ankerbit_wldrv
XWL4 SEL4 RDEN WREN CLAMP RWL4 WWL4 VDDP VSS ankerbit_wldrv
XWL5 SEL5 RDEN WREN CLAMP RWL5 WWL5 VDDP VSS ankerbit_wldrv
XWL6 SEL6 RDEN WREN CLAMP RWL6 WWL6 VDDP VSS ankerbit_wldrv
XWL7 SEL7 RDEN WREN CLAMP RWL7 WWL7 VDDP VSS ankerbit_wldrv
XWL8 SEL8 RDEN WREN CLAMP RWL8 WWL8 VDDP VSS ankerbit_wldrv
XWL9 SEL9 RDEN WREN CLAMP RWL9 WWL9 VDDP VSS ankerbit_wldrv
XWL10 SEL10 RDEN WREN CLAMP RWL10 WWL10 VDDP VSS ankerbit_wldrv
XWL11 SEL11 RDEN WREN CLAMP RWL11 WWL11 VDDP VSS ankerbit_wldrv
XWL12 SEL12 RDEN WREN CLAMP RWL12 WWL12 VDDP VSS ankerbit_wldrv
XWL13 SEL13 RDEN WREN CLAMP RWL13 WWL13 VDDP VSS ankerbit_wldrv
XWL14 SEL14 RDEN WREN CLAMP RWL14 WWL14 VDDP VSS ankerbit_wldrv
XWL15 SEL15 RDEN WREN CLAMP RWL15 WWL15 VDDP VSS ankerbit_wldrv

* read and write control
XCTL PCLK CEQ WEQ PCB RDEN WREN LE VDDP VSS ankerbit_ctrl

* columns, write drivers, latches
XCOL0 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL0 WBLB0 RBL0 PCB SO0 VDD VDDP VSS ankerbit_column
XWD0 DQ0 WREN WBL0 WBLB0 VDDP VSS ankerbit_wdrv
XLA0 SO0 LE QC0 CLAMP VDDP VSS ankerbit_latch

XCOL1 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL1 WBLB1 RBL1 PCB SO1 VDD VDDP VSS ankerbit_column
XWD1 DQ1 WREN WBL1 WBLB1 VDDP VSS ankerbit_wdrv
XLA1 SO1 LE QC1 CLAMP VDDP VSS ankerbit_latch

XCOL2 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL2 WBLB2 RBL2 PCB SO2 VDD VDDP VSS ankerbit_column
XWD2 DQ2 WREN WBL2 WBLB2 VDDP VSS ankerbit_wdrv
XLA2 SO2 LE QC2 CLAMP VDDP VSS ankerbit_latch

XCOL3 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL3 WBLB3 RBL3 PCB SO3 VDD VDDP VSS ankerbit_column
XWD3 DQ3 WREN WBL3 WBLB3 VDDP VSS ankerbit_wdrv
XLA3 SO3 LE QC3 CLAMP VDDP VSS ankerbit_latch

XCOL4 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL4 WBLB4 RBL4 PCB SO4 VDD VDDP VSS ankerbit_column
XWD4 DQ4 WREN WBL4 WBLB4 VDDP VSS ankerbit_wdrv
XLA4 SO4 LE QC4 CLAMP VDDP VSS ankerbit_latch

XCOL5 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL5 WBLB5 RBL5 PCB SO5 VDD VDDP VSS ankerbit_column
XWD5 DQ5 WREN WBL5 WBLB5 VDDP VSS ankerbit_wdrv
XLA5 SO5 LE QC5 CLAMP VDDP VSS ankerbit_latch

XCOL6 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL6 WBLB6 RBL6 PCB SO6 VDD VDDP VSS ankerbit_column
XWD6 DQ6 WREN WBL6 WBLB6 VDDP VSS ankerbit_wdrv
XLA6 SO6 LE QC6 CLAMP VDDP VSS ankerbit_latch

XCOL7 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL7 WBLB7 RBL7 PCB SO7 VDD VDDP VSS ankerbit_column
XWD7 DQ7 WREN WBL7 WBLB7 VDDP VSS ankerbit_wdrv
XLA7 SO7 LE QC7 CLAMP VDDP VSS ankerbit_latch

XCOL8 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL8 WBLB8 RBL8 PCB SO8 VDD VDDP VSS ankerbit_column
XWD8 DQ8 WREN WBL8 WBLB8 VDDP VSS ankerbit_wdrv
XLA8 SO8 LE QC8 CLAMP VDDP VSS ankerbit_latch

XCOL9 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL9 WBLB9 RBL9 PCB SO9 VDD VDDP VSS ankerbit_column
XWD9 DQ9 WREN WBL9 WBLB9 VDDP VSS ankerbit_wdrv
XLA9 SO9 LE QC9 CLAMP VDDP VSS ankerbit_latch

XCOL10 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL10 WBLB10 RBL10 PCB SO10 VDD VDDP VSS ankerbit_column
XWD10 DQ10 WREN WBL10 WBLB10 VDDP VSS ankerbit_wdrv
XLA10 SO10 LE QC10 CLAMP VDDP VSS ankerbit_latch

XCOL11 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL11 WBLB11 RBL11 PCB SO11 VDD VDDP VSS ankerbit_column
XWD11 DQ11 WREN WBL11 WBLB11 VDDP VSS ankerbit_wdrv
XLA11 SO11 LE QC11 CLAMP VDDP VSS ankerbit_latch

XCOL12 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL12 WBLB12 RBL12 PCB SO12 VDD VDDP VSS ankerbit_column
XWD12 DQ12 WREN WBL12 WBLB12 VDDP VSS ankerbit_wdrv
XLA12 SO12 LE QC12 CLAMP VDDP VSS ankerbit_latch

XCOL13 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL13 WBLB13 RBL13 PCB SO13 VDD VDDP VSS ankerbit_column
XWD13 DQ13 WREN WBL13 WBLB13 VDDP VSS ankerbit_wdrv
XLA13 SO13 LE QC13 CLAMP VDDP VSS ankerbit_latch

XCOL14 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL14 WBLB14 RBL14 PCB SO14 VDD VDDP VSS ankerbit_column
XWD14 DQ14 WREN WBL14 WBLB14 VDDP VSS ankerbit_wdrv
XLA14 SO14 LE QC14 CLAMP VDDP VSS ankerbit_latch

XCOL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL15 WBLB15 RBL15 PCB SO15 VDD VDDP VSS ankerbit_column
XWD15 DQ15 WREN WBL15 WBLB15 VDDP VSS ankerbit_wdrv
XLA15 SO15 LE QC15 CLAMP VDDP VSS ankerbit_latch
.ends ankerbit
