# usage: openroad -no_init -exit flow/report.tcl, with FLOW_RESULTS set
set results $::env(FLOW_RESULTS)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

# worst slack of each corner, with the SDC's derates
foreach corner {slow fast} {
    set scene [sta::find_scene $corner]
    puts "setup_slack_$corner = [format %.4f [expr {[sta::worst_slack_scene $scene max] * 1e9}]]"
    puts "hold_slack_$corner = [format %.4f [expr {[sta::worst_slack_scene $scene min] * 1e9}]]"
}

# routed cells, fill left out
set cells 0
set area 0.0
set block [ord::get_db_block]
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[string match sg13g2_fill_* [$master getName]]} {
        continue
    }
    incr cells
    set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
puts "cells = $cells"
puts "cell_area_um2 = [format %.1f $area]"

# loads of the running clock
set loads [[$block findNet clk] getITerms]
puts "clock_port_loads = [llength $loads]"
foreach load $loads {
    set inst [$load getInst]
    puts "clock port load: [$inst getName]/[[$load getMTerm] getName] [[$inst getMaster] getName]"
}
