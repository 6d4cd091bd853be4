# ----------------------------------------------------------------------
# sta.tcl    Routed controller at one corner: slack, tree, outputs
# ----------------------------------------------------------------------

# SELRA_CORNER names the corner, SELRA_LIB its Liberty; SELRA_ODB and SELRA_SPEF the routed design
foreach var {SELRA_CORNER SELRA_LIB SELRA_ODB SELRA_SPEF SELRA_SDC} {
    if {![info exists ::env($var)]} { puts "sta: $var not set"; exit 1 }
}
foreach var {SELRA_LIB SELRA_ODB SELRA_SPEF SELRA_SDC} {
    if {![file exists $::env($var)]} { puts "sta: no file $::env($var)"; exit 1 }
}

read_db      $::env(SELRA_ODB)
read_liberty $::env(SELRA_LIB)
read_spef    $::env(SELRA_SPEF)
set ::clock_tree_built 1
source $::env(SELRA_SDC)

proc captured {script} {
    sta::redirect_string_begin
    uplevel 1 $script
    return [sta::redirect_string_end]
}

# ---- slack ----

set corner $::env(SELRA_CORNER)
foreach {kind flag} {setup -max hold -min} {
    set text [captured "report_worst_slack $flag -digits 4"]
    if {![regexp {worst slack (?:max|min) (-?[0-9.]+)} $text -> slack]} {
        puts "sta: no worst slack in: $text"
        exit 1
    }
    puts "${kind}_${corner}_ns = $slack"
}

# ---- clock tree: largest insertion delay over both edges ----

set text [captured "report_clock_latency -digits 4"]
set latency -1
foreach line [split $text \n] {
    if {[regexp {^\s*(-?[0-9.]+)\s+(-?[0-9.]+)\s+latency\s*$} $line -> lo hi]} {
        if {$hi > $latency} { set latency $hi }
    }
}
if {$latency < 0} { puts "sta: no clock latency in: $text"; exit 1 }
puts "latency_${corner}_ns = $latency"

# ---- falling-edge controls: clock pin to output ----

set text [captured {report_checks -path_delay max -to [get_ports {run2 step2 rst2 d2}] -group_path_count 8 \
                   -format end -digits 4}]
set worst -1
set seen {}
foreach line [split $text \n] {
    if {[regexp {^(run2|step2|rst2|d2) \(output\)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+(-?[0-9.]+)} $line -> port req arr sl]} {
        lappend seen $port
        if {$arr - 125.0 > $worst} { set worst [expr {$arr - 125.0}] }
    }
}
if {[llength [lsort -unique $seen]] != 4} { puts "sta: not every falling-edge output in: $text"; exit 1 }
puts "fall_out_${corner}_ns = [format %.4f $worst]"
