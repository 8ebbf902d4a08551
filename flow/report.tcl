# Times the routed database at both corners with RCX parasitics and prints one "timing NAME VALUE" line per
# figure. Every input comes from the environment that run.py sets.

define_corners slow fast
foreach corner {slow fast} {
    foreach lib $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $lib
    }
}
read_db $::env(FINAL_ODB)

set ::clock_tree_built 1
read_sdc $::env(SINC3_SDC)
foreach corner {slow fast} {
    read_spef -corner $corner $::env(FINAL_SPEF)
}

report_parasitic_annotation -report_unannotated

# outputs left open, such as the tree's dummy loads, have no net to annotate
foreach inst [[ord::get_db_block] getInsts] {
    foreach iterm [$inst getITerms] {
        if {[$iterm getIoType] eq "OUTPUT" && [$iterm getNet] eq "NULL"} {
            puts "floating [$inst getName]/[[$iterm getMTerm] getName]"
        }
    }
}

puts "timing setup_slow [worst_slack -max -corner slow]"
puts "timing hold_fast [worst_slack -min -corner fast]"
puts "timing setup_fast [worst_slack -max -corner fast]"
puts "timing hold_slow [worst_slack -min -corner slow]"

# register to register paths only, so that no undelayed input delay dilutes the ratio; the arrival is read in
# seconds because get_property rounds it to the report's digits
proc last_arrival {delay corner} {
    set ends [find_timing_paths -path_delay $delay -corner $corner \
        -from [all_registers -clock_pins] -to [all_registers -data_pins]]
    if {![llength $ends]} { error "no register path at $corner" }
    set end [lindex $ends 0]
    set points [get_property $end points]
    return [list [get_property $end startpoint] [get_property $end endpoint] [expr {[[lindex $points end] arrival] * 1e9}]]
}

proc arrival_between {delay corner from to} {
    set points [get_property [lindex [find_timing_paths -path_delay $delay -corner $corner -from $from -to $to] 0] points]
    return [expr {[[lindex $points end] arrival] * 1e9}]
}

lassign [last_arrival max slow] late_from late_to late_derated
lassign [last_arrival min fast] early_from early_to early_derated
unset_timing_derate
set late_plain [arrival_between max slow $late_from $late_to]
set early_plain [arrival_between min fast $early_from $early_to]
puts "timing late_derated $late_derated"
puts "timing late_plain $late_plain"
puts "timing early_derated $early_derated"
puts "timing early_plain $early_plain"

set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set area 0.0
set cells 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master isFiller] || [$master getType] eq "CORE_WELLTAP"} continue
    incr cells
    set area [expr {$area + [$master getWidth] * [$master getHeight] / double($micron * $micron)}]
}
set core [$block getCoreArea]
puts "timing core_area_um2 [expr {[$core dx] * [$core dy] / double($micron * $micron)}]"
puts "timing cells $cells"
puts "timing cell_area_um2 $area"
puts "timing done 1"
