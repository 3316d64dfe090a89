# Routed controller readout

source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc

# Read the committed constraints over the flow's copy
set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

# Slack at each corner
foreach scene {slow fast} {
    foreach side {max min} {
        puts "readout slack $scene $side"
        report_checks -path_delay $side -scenes $scene -format slack_only
    }
}

# Cells and die
set block [ord::get_db_block]
set cells 0
foreach instance [$block getInsts] {
    set name [[$instance getMaster] getName]
    if {![regexp {__(fill|tapvpwrvgnd|decap)_} $name]} {
        incr cells
    }
}
set micron [$block getDbUnitsPerMicron]
set die [$block getDieArea]
puts "readout cells $cells"
puts "readout die [expr {[$die dx] / double($micron)}] [expr {[$die dy] / double($micron)}]"
