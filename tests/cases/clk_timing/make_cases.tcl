#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# make_cases.tcl    Synthetic waveforms for the clk_timing measurement
# ----------------------------------------------------------------------

# cases beside this script, from wherever it runs
set dir [file dirname [info script]]

# ----------------------------------------------------------------------
# Schedule of benches/clk_timing.sp (ns)
# ----------------------------------------------------------------------

set t0    50.0
set tc    250.0
set th    125.0
set vdd   1.8
# logic edges: 0.2 ns about their 50% time; controls: 0.5 ns ramps, so a
# rising control reaches 90% and a falling one 10% 0.45 ns after it starts
set edge  0.2
set ramp  0.5
set tend  3590.0

set run1_cycles   {1 2 3 4 6 7 8 9 10 12 13}
set phi2_cycles   {1 2 3 6 7 8 9 12}
set strobe_cycles {2 3 4 7 8 9 10 13}
# falling-edge group: the fall where each control changes, with its level after it
set group_changes {
    step2 {3 1 4 0 8 1 9 0}
    rst2  {2 0 4 1 7 0 9 1}
    d2    {3 1 4 0 7 1 8 0 9 1 10 0}
}
set group_start {step2 1.8 rst2 1.8 d2 1.8}
set group_init  {step2 0 rst2 1 d2 0}

# supply loads: 450 kohm and 900 kohm from 1.8 V
set rg 450e3
set rd 900e3

# ----------------------------------------------------------------------
# Nominal phase timing (ns after the clock edge)
# ----------------------------------------------------------------------

# phi1e and phi1 rise after the rise, fall after the fall; phi2e and phi2
# rise after the fall, fall after the next rise; the strobe rises after
# the rise and falls after the fall
set nominal {
    p1e_on 19.2 p1_on 21.7 p1e_off 0.8 p1_off 2.5
    p2e_on 5.5 p2_on 8.0 p2e_off 14.0 p2_off 16.0
    st_on 0.3 st_off 0.2
}
# controls start after the fall
set control_delay {step2 0.2 rst2 0.4 d2 0.6}

# ----------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------

proc rise_at {k} { global t0 tc; return [expr {$t0 + $k * $tc}] }
proc fall_at {k} { global th; return [expr {[rise_at $k] + $th}] }

# PWL text from a start level and {time level} steps centred on time
proc pwl_edges {name init steps width} {
    global vdd
    set level [expr {$init ? $vdd : 0}]
    set pts [list 0 $level]
    foreach {t v} [lsort -real -stride 2 -index 0 $steps] {
        set new [expr {$v ? $vdd : 0}]
        lappend pts [format %.4fn [expr {$t - $width / 2}]] $level [format %.4fn [expr {$t + $width / 2}]] $new
        set level $new
    }
    return "v$name $name 0 pwl([join $pts { }])"
}

# complement of a step list
proc invert {steps} {
    set out {}
    foreach {t v} $steps { lappend out $t [expr {!$v}] }
    return $out
}

# one case: opts overrides the timing of single cycles
#   w          cycle of phi2 whose phases sit worst (0: none)
#   p1_short   cycle whose phi1 rises 23.0 ns after its rise (0: none)
#   st_short   cycle whose strobe lasts 104.0 ns (0: none)
#   late       {cycle signal start} controls that start late at one fall
#   runt       fall after which a 0.8 ns phi2e pulse appears (0: none)
#   skip_phi2  cycle with no phi2 nor phi2e (0: none)
#   stuck_phi1 a phi1 pulse in k14 that stays high to the end (0 or 1)
#   no_node    a group control left out of the deck
#   hold_d2    fall at which d2 keeps its level (0: none)
proc write_case {name opts} {
    global dir nominal control_delay run1_cycles phi2_cycles strobe_cycles
    global group_changes group_init ramp edge tend rg rd vdd
    set o [dict merge {w 0 p1_short 0 st_short 0 late {} runt 0 skip_phi2 0 stuck_phi1 0 no_node {} hold_d2 0} $opts]
    dict with nominal {}
    set w [dict get $o w]

    # phase 1
    set p1 {}
    set p1e {}
    foreach k $run1_cycles {
        set on [expr {$k == [dict get $o p1_short] ? 23.0 : $p1_on}]
        set off [expr {$k == $w ? 3.0 : $p1_off}]
        set eoff [expr {$k == $w ? 1.6 : $p1e_off}]
        lappend p1 [expr {[rise_at $k] + $on}] 1 [expr {[fall_at $k] + $off}] 0
        lappend p1e [expr {[rise_at $k] + $p1e_on}] 1 [expr {[fall_at $k] + $eoff}] 0
    }
    if {[dict get $o stuck_phi1]} { lappend p1 [expr {[rise_at 14] + $p1_on}] 1 }

    # phase 2
    set p2 {}
    set p2e {}
    foreach k $phi2_cycles {
        if {$k == [dict get $o skip_phi2]} continue
        set off [expr {$k == $w ? 17.0 : $p2_off}]
        set eoff [expr {$k == $w ? 15.5 : $p2e_off}]
        lappend p2 [expr {[fall_at $k] + $p2_on}] 1 [expr {[rise_at [expr {$k + 1}]] + $off}] 0
        lappend p2e [expr {[fall_at $k] + $p2e_on}] 1 [expr {[rise_at [expr {$k + 1}]] + $eoff}] 0
    }
    if {[dict get $o runt]} {
        set t [expr {[fall_at [dict get $o runt]] + 3.0}]
        lappend p2e $t 1 [expr {$t + 0.8}] 0
    }

    # strobe: late after a worst phi2, short where asked
    set st {}
    foreach k $strobe_cycles {
        set on [expr {$k == $w + 1 ? 2.0 : $st_on}]
        set t [expr {[rise_at $k] + $on}]
        set off [expr {$k == [dict get $o st_short] ? $t + 104.0 : [fall_at $k] + $st_off}]
        lappend st $t 1 $off 0
    }

    # clock
    set ck {}
    for {set k 0} {[rise_at $k] < $tend} {incr k} {
        lappend ck [rise_at $k] 1
        if {[fall_at $k] < $tend} { lappend ck [fall_at $k] 0 }
    }

    set lines [list "* clk_timing case $name: written by tests/cases/clk_timing/make_cases.tcl" \
        "vddl vdd 0 $vdd" "vddg vddg 0 $vdd" "rg vddg 0 $rg" "vddd vddd 0 $vdd" "rd vddd 0 $rd"]
    lappend lines [pwl_edges clk 0 $ck $edge]
    foreach {n steps init} [list phi1 $p1 0 phi1e $p1e 0 phi2 $p2 0 phi2e $p2e 0 strobe $st 0] {
        lappend lines [pwl_edges $n $init $steps $edge] [pwl_edges ${n}b [expr {!$init}] [invert $steps] $edge]
    }

    # falling-edge group: ramps that start after the fall
    foreach {s changes} $group_changes {
        if {$s eq [dict get $o no_node]} continue
        set level [expr {[dict get $group_init $s] ? $vdd : 0}]
        set pts [list 0 $level]
        foreach {k v} $changes {
            if {$s eq "d2" && $k == [dict get $o hold_d2]} continue
            set start [expr {[fall_at $k] + [dict get $control_delay $s]}]
            foreach {lk ls lt} [dict get $o late] {
                if {$lk == $k && $ls eq $s} { set start [expr {[fall_at $k] + $lt}] }
            }
            set new [expr {$v ? $vdd : 0}]
            if {$new == $level} continue
            lappend pts [format %.4fn $start] $level [format %.4fn [expr {$start + $ramp}]] $new
            set level $new
        }
        lappend lines "v$s $s 0 pwl([join $pts { }])"
    }
    set fh [open [file join $dir $name.sp] w]
    puts $fh [join $lines \n]
    close $fh
}

# ----------------------------------------------------------------------
# Cases and their known answers
# ----------------------------------------------------------------------

set expect {}
proc known {name args} {
    global expect
    foreach {fig val tol} $args { lappend expect "$name $fig $val $tol" }
}

# nominal: every cycle alike; d2 starts last, 1.05 ns to 90%
write_case nominal {}
known nominal td_ns 16.0 0.005 tde_ns 14.0 0.005 strobe_lead_ns 15.7 0.005 strobe_lead_e_ns 13.7 0.005 \
    gap21_ns 3.2 0.005 gap21e_ns 5.2 0.005 gap12_ns 3.0 0.005 gap12e_ns 4.7 0.005 \
    early1_ns 1.7 0.005 early2_ns 2.0 0.005 fall_margin_ns 4.45 0.005 pulse_min_ns 105.8 0.005 \
    n_phi1 11 0 n_phi1e 11 0 n_phi2 8 0 n_phi2e 8 0 n_strobe 8 0 count_err 0 0 \
    n_phi1b 11 0 n_phi1eb 11 0 n_phi2b 8 0 n_phi2eb 8 0 n_strobeb 8 0 overlap_ns 0 0.005 \
    i_ua 4.0 0.001 p_uw 7.2 0.002 p_drv_uw 3.6 0.002

# the worst cycle first: phases of k1, phi1 of k1 shortest, d2 latest at k3
write_case worst_first {w 1 p1_short 1 late {3 step2 0.1 3 d2 3.0}}
known worst_first td_ns 17.0 0.005 tde_ns 15.5 0.005 strobe_lead_ns 15.0 0.005 strobe_lead_e_ns 13.5 0.005 \
    gap21_ns 2.2 0.005 gap21e_ns 3.7 0.005 gap12_ns 2.5 0.005 gap12e_ns 3.9 0.005 \
    early1_ns 1.4 0.005 early2_ns 1.5 0.005 fall_margin_ns 2.05 0.005 pulse_min_ns 105.0 0.005 count_err 0 0

# the worst cycle last: phases of k12, strobe of k13 shortest, step2 latest at k9
write_case worst_last {w 12 st_short 13 late {9 step2 3.3}}
known worst_last td_ns 17.0 0.005 tde_ns 15.5 0.005 strobe_lead_ns 15.0 0.005 strobe_lead_e_ns 13.5 0.005 \
    gap21_ns 2.2 0.005 gap21e_ns 3.7 0.005 gap12_ns 2.5 0.005 gap12e_ns 3.9 0.005 \
    early1_ns 1.4 0.005 early2_ns 1.5 0.005 fall_margin_ns 1.75 0.005 pulse_min_ns 104.0 0.005 count_err 0 0

# a runt phi2e after the stop at k4
write_case runt {runt 4}
known runt n_phi2e 9 0 n_phi2eb 9 0 count_err 1 0 pulse_min_ns 0.8 0.005 gap12_ns 3.0 0.005 fall_margin_ns 4.45 0.005

# inputs that must fail: a missing phi2, a phase high at the end, a
# missing control, a control that does not change
write_case fail_missing_phi2 {skip_phi2 7}
known fail_missing_phi2 fail 1 0
write_case fail_high_at_end {stuck_phi1 1}
known fail_high_at_end fail 1 0
write_case fail_no_node {no_node d2}
known fail_no_node fail 1 0
write_case fail_no_change {hold_d2 8}
known fail_no_change fail 1 0

set fh [open [file join $dir expect.txt] w]
puts $fh "# generated by tests/cases/clk_timing/make_cases.tcl"
puts $fh "# case figure known tolerance (or: case fail 1 0); the case decks are generated too"
puts $fh [join $expect \n]
close $fh
