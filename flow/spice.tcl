# Gate netlist to SPICE

yosys -import

foreach name {PDK_ROOT NETLIST_IN SPICE_OUT} {
    if {![info exists ::env($name)]} {
        error "$name is not set"
    }
}
set kit_spice [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice \
                   sg13g2_stdcell.spice]
set top ankerbit_seq
set ports {CLK PD}
for {set i 0} {$i < 16} {incr i} { lappend ports QC$i }
lappend ports PCLK SLEEP_T SLEEP_M CLAMP READY
for {set i 0} {$i < 16} {incr i} { lappend ports Q$i }
set supplies {VDD VSS}
set work [file rootname $::env(SPICE_OUT)]
file mkdir [file dirname $work]

# Write kit cell stubs in their .subckt pin order
puts "spice.tcl: kit cell stubs from $kit_spice"
set in [open $kit_spice]
set stubs [open $work.cells.v w]
set cells {}
while {[gets $in line] >= 0} {
    if {![regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
        continue
    }
    while {[gets $in next] >= 0 && [string index $next 0] eq "+"} {
        append pins " [string range $next 1 end]"
    }
    set pins [lsearch -all -inline -not -glob $pins *=*]
    lappend cells $cell
    set body($cell) "$line\n"
    while {![regexp -nocase {^\.ends} $next]} {
        append body($cell) "$next\n"
        if {[gets $in next] < 0} { error "$kit_spice: $cell has no .ends" }
    }
    append body($cell) "$next\n"
    puts $stubs "(* blackbox *)\nmodule $cell ([join $pins {, }]);"
    foreach pin $pins { puts $stubs "  inout $pin;" }
    puts $stubs "endmodule"
}
close $stubs
close $in

# Write the wrapper that fixes the port order
# read_slang and OpenROAD order the Verilog ports their own way, so the
# netlist is flattened into a wrapper with the benches' port order.
set wrapper [open $work.top.v w]
set bits [concat $ports $supplies]
puts $wrapper "module $top ([join $bits {, }]);"
foreach bit $bits { puts $wrapper "  inout $bit;" }
set conns {}
foreach bus {QC Q} {
    set list {}
    for {set i 15} {$i >= 0} {incr i -1} { lappend list $bus$i }
    lappend conns ".$bus\({[join $list {, }]}\)"
}
foreach bit $ports {
    if {![regexp {^QC?[0-9]+$} $bit]} { lappend conns ".$bit\($bit\)" }
}
puts $wrapper "  ${top}_gates core ([join $conns {, }]);"
puts $wrapper "endmodule"
close $wrapper

# Read the stubs, the gate netlist and the wrapper
puts "spice.tcl: reading $::env(NETLIST_IN)"
read_verilog $work.cells.v
read_verilog $::env(NETLIST_IN)
hierarchy -top $top
yosys rename -top ${top}_gates
read_verilog $work.top.v
hierarchy -top $top
flatten -noscopeinfo
select -assert-none {t:$*} {t:$_*}

# Drop fill cells, which hold no devices
set fill [lsearch -all -inline -glob $cells sg13g2_fill_*]
foreach cell $fill { delete t:$cell }
opt_clean -purge

# Strip the wrapper's instance name from nets and cells
tee -q -o $work.names.txt select -list w:core.* c:core.*
set in [open $work.names.txt]
yosys cd $top
while {[gets $in line] >= 0} {
    set name [lindex [split $line /] end]
    if {[string match core.* $name]} {
        yosys rename $name [string range $name 5 end]
    }
}
yosys cd ..
close $in

# Tie every cell's supply pins to the supply ports
tee -q -o $work.names.txt select -list c:*
set in [open $work.names.txt]
set count 0
yosys cd $top
while {[gets $in line] >= 0} {
    set cell [lindex [split $line /] end]
    foreach pin $supplies {
        connect -port $cell $pin $pin
    }
    incr count
}
yosys cd ..
close $in
puts "spice.tcl: $count cells"

# Write the top as a subcircuit, not as the main circuit
setattr -mod -unset top $top
write_spice -pos VDD -neg VSS $work.tmp

# Append the kit's definitions of the cells used
puts "spice.tcl: writing $::env(SPICE_OUT)"
set in [open $work.tmp]
set text [read $in]
close $in
set used {}
foreach {- cell} [regexp -all -inline -line {^X\S+ .* (\S+)$} $text] {
    if {$cell ni $used} { lappend used $cell }
}
set out [open $work.tmp a]
puts $out "* kit cells, from $kit_spice"
foreach cell [lsort $used] { puts -nonewline $out $body($cell) }
close $out
file rename -force $work.tmp $::env(SPICE_OUT)
