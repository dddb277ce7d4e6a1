* ankerbit column, one bit
.subckt ankerbit_column RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL WBLB RBL PCB SO VDD VDDP VSS
* The bitlines' wire capacitance is placed in the levels above, so that the layout can be
* compared with this netlist.

* bitcells, storage nodes Q<r> and QB<r>
XC0 WWL0 RWL0 WBL WBLB RBL Q0 QB0 VDD VSS ankerbit_bitcell
XC1 WWL1 RWL1 WBL WBLB RBL Q1 QB1 VDD VSS ankerbit_bitcell
XC2 WWL2 RWL2 WBL WBLB RBL Q2 QB2 VDD VSS ankerbit_bitcell
XC3 WWL3 RWL3 WBL WBLB RBL Q3 QB3 VDD VSS ankerbit_bitcell
XC4 WWL4 RWL4 WBL WBLB RBL Q4 QB4 VDD VSS ankerbit_bitcell
XC5 WWL5 RWL5 WBL WBLB RBL Q5 QB5 VDD VSS ankerbit_bitcell
XC6 WWL6 RWL6 WBL WBLB RBL Q6 QB6 VDD VSS ankerbit_bitcell
XC7 WWL7 RWL7 WBL WBLB RBL Q7 QB7 VDD VSS ankerbit_bitcell
XC8 WWL8 RWL8 WBL WBLB RBL Q8 QB8 VDD VSS ankerbit_bitcell
XC9 WWL9 RWL9 WBL WBLB RBL Q9 QB9 VDD VSS ankerbit_bitcell
XC10 WWL10 RWL10 WBL WBLB RBL Q10 QB10 VDD VSS ankerbit_bitcell
XC11 WWL11 RWL11 WBL WBLB RBL Q11 QB11 VDD VSS ankerbit_bitcell
XC12 WWL12 RWL12 WBL WBLB RBL Q12 QB12 VDD VSS ankerbit_bitcell
XC13 WWL13 RWL13 WBL WBLB RBL Q13 QB13 VDD VSS ankerbit_bitcell
XC14 WWL14 RWL14 WBL WBLB RBL Q14 QB14 VDD VSS ankerbit_bitcell
XC15 WWL15 RWL15 WBL WBLB RBL Q15 QB15 VDD VSS ankerbit_bitcell

* precharge and sense
XPRE RBL PCB VDDP ankerbit_precharge
XSEN RBL SO VDDP VSS ankerbit_sense
.ends ankerbit_column
