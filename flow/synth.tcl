# synth.tcl -- Yosys synthesis of ankerbit_seq onto sg13g2_stdcell.
#
# Run from anywhere:  TMPDIR=/tmp yosys -c flow/synth.tcl
# In:  rtl/ankerbit_seq.sv, the kit Liberty (typ 1.20 V 25 C; the kit has no
#      0.7-0.9 V Liberty, timing and leakage there come from the SPICE netlist)
# Out: build/logic/ankerbit_seq.v (gate netlist, no attributes)
#
# The explicit cells of the RTL (clock gates, asleep latch, isolation ANDs) are
# Liberty black boxes marked keep/dont_touch: synthesis neither maps nor
# buffers them. Synthesis maps only the three flops, the two output inverters
# (SLEEP_M, CLAMP) and a tie cell for the constant D of s1.

yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
if {![info exists ::env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
set lib [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib \
             sg13g2_stdcell_typ_1p20V_25C.lib]
set out [file join $root build logic ankerbit_seq.v]
file mkdir [file dirname $out]

# Kit cells as black boxes, so the explicit instances resolve.
read_liberty -lib $lib
read_slang [file join $root rtl ankerbit_seq.sv]

synth -top ankerbit_seq -flatten

# Flops onto the kit's reset flops (all reset to 0), logic through ABC.
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean

# Constants, if any remain, from tie cells (never a bare 1'b0/1'b1).
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean

# The gate netlist may hold only kit cells.
select -assert-none {t:$*} {t:$_*}
# DR-9: CLK reaches only the reset NOR2 and the two clock ANDs.
select -assert-count 3 w:CLK %co1 c:* %i
select -assert-none w:CLK %co1 c:* %i c:u_rst c:u_cks_gate c:u_pclk_gate %u %u %d
# DR-10: the QC bus reaches only the 16 isolation ANDs.
select -assert-count 16 w:QC %co1 c:* %i
select -assert-none w:QC %co1 c:* %i c:g_iso* %d
check -assert
stat -liberty $lib

write_verilog -noattr $out
