# Sequencer synthesis

yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
if {![info exists ::env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
# The kit has no Liberty at 0.7-0.9 V, so the typical 1.20 V one only maps cells.
# Timing and leakage at the macro's supply come from the SPICE netlist.
set lib [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib \
             sg13g2_stdcell_typ_1p20V_25C.lib]
set out [file join $root build logic ankerbit_seq.v]
file mkdir [file dirname $out]

# Read the kit cells as black boxes
# The RTL's explicit cells are marked keep and dont_touch, so synthesis neither
# maps nor buffers them.
puts "synth.tcl: reading the RTL"
read_liberty -lib $lib
read_slang [file join $root rtl ankerbit_seq.sv]

puts "synth.tcl: synthesis"
synth -top ankerbit_seq -flatten

# Map flops and logic
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean

# Tie off constants with kit cells
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean

# Check kit cells only
select -assert-none {t:$*} {t:$_*}

# Check the CLK loads (DR-9)
select -assert-count 3 w:CLK %co1 c:* %i
select -assert-none w:CLK %co1 c:* %i c:u_rst c:u_cks_gate c:u_pclk_gate %u %u %d

# Check the QC loads (DR-10)
select -assert-count 16 w:QC %co1 c:* %i
select -assert-none w:QC %co1 c:* %i c:g_iso* %d
check -assert
stat -liberty $lib
puts "synth.tcl: checks passed, writing $out"

write_verilog -noattr $out
