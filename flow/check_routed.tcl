# Loads of CLK and QC in the routed sequencer

if {![info exists ::env(ODB)]} {
    error "ODB is not set"
}
read_db $::env(ODB)
set block [ord::get_db_block]
set failures 0

proc fail {message} {
    global failures
    puts "check_routed: FAIL $message"
    incr failures
}

proc loads {net} {
    set list {}
    foreach iterm [$net getITerms] {
        if {[$iterm isInputSignal]} {
            set inst [string map {\\ {}} [[$iterm getInst] getName]]
            lappend list "$inst/[[$iterm getMTerm] getName]"
        }
    }
    return [lsort $list]
}

# Check the loads of CLK
# CLK may reach only the three named gates (DR-9).
set clk [$block findNet CLK]
if {$clk eq "NULL"} {
    fail "net CLK not found"
} else {
    set found [loads $clk]
    set wanted [lsort {u_cks_gate/A u_pclk_gate/A u_rst/B}]
    if {$found ne $wanted} {
        fail "CLK loads are {$found}, not {$wanted}"
    } else {
        puts "check_routed: CLK loads $found"
    }
}

# Check the load of each QC bit
# Each QC bit may reach only the A input of its own isolation AND (DR-10).
for {set i 0} {$i < 16} {incr i} {
    set net [$block findNet "QC\[$i\]"]
    if {$net eq "NULL"} {
        fail "net QC\[$i\] not found"
        continue
    }
    set found [loads $net]
    set wanted [list "g_iso\[$i\].u_iso/A"]
    if {$found ne $wanted} {
        fail "QC\[$i\] loads are {$found}, not {$wanted}"
    }
}
puts "check_routed: QC loads checked"

# Check the masters of the explicit cells
# The database keeps the brackets of generated names escaped.
set masters {u_pd_inv sg13g2_inv_1 u_set sg13g2_nor2_1 u_rst sg13g2_nor2_1
    u_latch_q sg13g2_nor2_1 u_latch_qn sg13g2_nor2_1 u_cks_gate sg13g2_and2_1
    u_pclk_gate sg13g2_and2_1 u_cks_inv sg13g2_inv_1}
for {set i 0} {$i < 16} {incr i} {
    lappend masters "g_iso\\\[$i\\\].u_iso" sg13g2_and2_1
}
foreach {name master} $masters {
    set inst [$block findInst $name]
    if {$inst eq "NULL"} {
        fail "cell $name not found"
    } elseif {[[$inst getMaster] getName] ne $master} {
        fail "cell $name is [[$inst getMaster] getName], not $master"
    }
}
puts "check_routed: [expr {[llength $masters] / 2}] explicit cells checked"

# Report the cells the flow added
set counts [dict create]
foreach inst [$block getInsts] {
    dict incr counts [[$inst getMaster] getName]
}
dict for {master count} $counts {
    puts "check_routed: $count x $master"
}

if {$failures} {
    puts "check_routed: $failures failures"
    exit 1
}
puts "check_routed: pass"
