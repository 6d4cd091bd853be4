#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# run.tcl    Tests of the real-number model
# ----------------------------------------------------------------------

# run from the project root, as tests/run.tcl does
set root [pwd]
source [file join $root tests testlib.tcl]
namespace import testlib::result
set cases [file join $root tests cases model]
set build [file join $root build model_tests]
set limit_s 600
file delete -force $build
file mkdir $build

foreach tool {iverilog vvp timeout} {
    if {[auto_execok $tool] eq ""} {
        result 0 tools "$tool not found on PATH"
        testlib::finish
    }
}

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

# {exit-code output} of a command run from the project root; a crash is -1
proc run {args} {
    set code [catch {exec {*}$args 2>@1} out opts]
    set rc 0
    if {$code} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    return [list $rc $out]
}

proc build_tb {name srcs} {
    global root build
    set vvp [file join $build $name.vvp]
    lassign [run iverilog -g2012 -Wall -I [file join $root tests rtl] -s $name -o $vvp {*}$srcs] rc out
    if {$rc != 0} {
        result 0 $name "build failed: $out"
        return ""
    }
    return $vvp
}

# runs a bench; its check lines become results; returns its output, or "" when it failed to finish
proc bench {name vvp args} {
    global limit_s
    if {$vvp eq ""} { return "" }
    lassign [run timeout $limit_s vvp -n $vvp {*}$args] rc out
    set lines [split $out \n]
    foreach l $lines {
        if {[regexp {^(PASS|FAIL) (.*)$} $l -> verdict what] && $what ne $name} {
            result [expr {$verdict eq "PASS"}] "$name:" $what
        }
    }
    set ok [expr {$rc == 0 && [lsearch -exact $lines "PASS $name"] >= 0}]
    result $ok "$name" [expr {$ok ? "finished" : "did not finish (exit $rc)"}]
    return [expr {$ok ? $out : ""}]
}

proc figure {out name} {
    if {[regexp -line "^$name = (\\S+)$" $out -> v]} { return $v }
    return ""
}

set rtl   [lsort [glob -nocomplain -directory [file join $root rtl] *.sv]]
set model [lsort [glob -nocomplain -directory [file join $root model] *.sv]]
set case_sv [file join $root tests model selra_model_case.sv]
if {[llength $model] == 0 || [llength $rtl] == 0} {
    result 0 sources "model/*.sv or rtl/*.sv missing"
    testlib::finish
}

# ----------------------------------------------------------------------
# Closed form and the ideal flip-around stage in ngspice
# ----------------------------------------------------------------------

set vvp [build_tb tb_closed_form [concat $model [file join $root tests model tb_closed_form.sv]]]
set out [bench tb_closed_form $vvp]
set slope_model [figure $out slope_a1000]

# physics check with ideal elements, not the IP: the deck's held-to-held slope against the model's
if {[auto_execok ngspice] eq ""} {
    result 0 flip_around "ngspice not found on PATH"
} else {
    set here [pwd]
    cd $build
    lassign [run timeout $limit_s ngspice -b [file join $cases flip_around.sp]] rc out
    cd $here
    set s23 [figure $out s23]
    set s34 [figure $out s34]
    if {$rc != 0 || ![string is double -strict $s23] || ![string is double -strict $s34]} {
        result 0 flip_around "ngspice run failed or printed no slope (exit $rc)"
    } elseif {![string is double -strict $slope_model]} {
        result 0 flip_around "the model printed no slope_a1000"
    } else {
        set textbook [expr {1000.0 * 11.0 / 6.0 / (1000.0 + 11.0 / 6.0)}]
        result [expr {abs($s23 - $slope_model) <= 1e-5 && abs($s34 - $slope_model) <= 1e-5}] flip_around \
            [format "ngspice slopes %.9f %.9f, model %.9f, within 1e-5" $s23 $s34 $slope_model]
        result [expr {abs($s23 - $textbook) >= 5e-4}] flip_around_textbook \
            [format "ngspice slope %.9f is %.2e from the textbook %.9f" $s23 [expr {$s23 - $textbook}] $textbook]
    }
}

# ----------------------------------------------------------------------
# Fit, noise
# ----------------------------------------------------------------------

set vvp [build_tb tb_fit [concat $model [file join $root tests model tb_fit.sv]]]
bench tb_fit $vvp

set vvp [build_tb tb_noise [concat $model $rtl $case_sv [file join $root tests model tb_noise.sv]]]
set runs {}
foreach s {5 5 6} {
    set out [bench tb_noise $vvp +seed=$s]
    regexp -line {^codes = (.*)$} $out -> codes
    lappend runs [expr {[info exists codes] ? $codes : ""}]
    unset -nocomplain codes
}
lassign $runs c5a c5b c6
result [expr {$c5a ne "" && $c5a eq $c5b}] noise_seed "seed 5 twice prints the same codes"
result [expr {$c5a ne "" && $c6 ne "" && $c5a ne $c6}] noise_seed_other "seed 6 prints other codes"

# ----------------------------------------------------------------------
# The model executable: refused parameter files, then the tt case
# ----------------------------------------------------------------------

set model_vvp [build_tb selra_model [concat $model $rtl]]
if {$model_vvp ne ""} {
    set rdir [file join $build reader]
    file mkdir $rdir
    foreach line [testlib::expect_lines [file join $cases reader_expect.txt]] {
        set name [lindex $line 0]
        set msg [string trim [string range $line [string length $name] end]]
        set path [expr {$name eq "-missing-" ? [file join $cases no_such_file.txt] : [file join $cases $name.txt]}]
        lassign [run timeout $limit_s vvp -n $model_vvp +params=$path +outdir=$rdir] rc out
        set done [regexp -line {^model_done = 1$} $out]
        set said [expr {[string first $msg $out] >= 0}]
        result [expr {($rc != 0 || !$done) && $said}] "reader $name" "exit $rc, model_done $done, message '$msg' [expr {$said ? {printed} : {not printed}}]"
    }
    lassign [run timeout $limit_s vvp -n $model_vvp +outdir=$rdir] rc out
    result [expr {$rc != 0 && ![regexp -line {^model_done = 1$} $out]}] "reader no_params" "exit $rc without +params="

    # whole run on the tt case
    set tdir [file join $build tt]
    file mkdir $tdir
    set t0 [clock milliseconds]
    lassign [run timeout $limit_s vvp -n $model_vvp +params=[file join $cases tt_params.txt] +outdir=$tdir] rc out
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    foreach l [split $out \n] { if {[regexp {^\w+ = } $l]} { puts "  tt | $l" } }
    set lines [split [string trim $out] \n]
    result [expr {$rc == 0 && [lindex $lines end] eq "model_done = 1"}] tt_done "exit $rc, last line '[lindex $lines end]', $secs s"
    result [expr {[figure $out cal_err] eq "0"}] tt_cal_err "cal_err [figure $out cal_err]"
    set bem [figure $out beta_eff_model]
    result [expr {[string is double -strict $bem] && abs($bem - 1.844281) <= 1e-5}] tt_beta_eff_model \
        "beta_eff_model $bem against the case's beta_eff 1.844281, within 1e-5"
    set beta [figure $out beta]
    set sum ""
    if {[string is double -strict $beta]} {
        set sum [expr {11.0 / 6.0}]
        foreach f {dbeta_parasitics_pct dbeta_gain_pct dbeta_settling_pct dbeta_quant_pct} {
            set v [figure $out $f]
            if {![string is double -strict $v]} { set sum ""; break }
            set sum [expr {$sum + 11.0 / 6.0 * $v / 100.0}]
        }
    }
    result [expr {$sum ne "" && abs($sum - $beta) <= 1e-5}] tt_decomposition "11/6 plus the four parts $sum, beta $beta"

    # a stage outside the search window: the model reports cal_err, which the bench refuses (S1)
    set sdir [file join $build steep]
    file mkdir $sdir
    lassign [run timeout $limit_s vvp -n $model_vvp +params=[file join $cases steep_params.txt] +outdir=$sdir] rc out
    result [expr {[figure $out cal_err] eq "1"}] steep_cal_err "slope 2.05: cal_err [figure $out cal_err], exit $rc"

    # the records: conv_post reads levels.txt; sine and ramp hold their counts of codes 0..1023
    lassign [run [info nameofexecutable] [file join $root benches conv_post.tcl] [file join $tdir levels.txt]] rc out
    set err [figure $out err_lsb]
    result [expr {$rc == 0 && [string is double -strict $err] && $err <= 2.0}] tt_levels "conv_post exit $rc, err_lsb $err (at most 2)"
    foreach rec {sine_codes ramp_codes} {
        set path [file join $tdir $rec.txt]
        if {![file readable $path]} { result 0 "tt_$rec" "missing"; continue }
        set fh [open $path r]
        gets $fh header
        set n 0
        set bad 0
        while {[gets $fh l] >= 0} {
            incr n
            if {![string is integer -strict $l] || $l < 0 || $l > 1023} { incr bad }
        }
        close $fh
        set want [expr {[regexp {^# \w+ n (\d+) } $header -> c] ? $c : -1}]
        result [expr {$n == $want && $bad == 0}] "tt_$rec" "$n codes, header '$header', $bad out of 0..1023"
    }
}

# ----------------------------------------------------------------------
# G3: stage off 11/6, with and without estimation
# ----------------------------------------------------------------------

set meas [file join $root benches model_meas.tcl]
set vvp [build_tb tb_g3 [concat $model $rtl $case_sv [file join $root tests model tb_g3.sv]]]
foreach bc {1.78 1.89} {
    set dir [file join $build g3_$bc]
    file mkdir $dir
    set out [bench tb_g3 $vvp +beta_c=$bc +outdir=$dir]
    if {$out eq ""} continue
    if {![file readable $meas]} {
        result 0 "g3 $bc" "benches/model_meas.tcl is missing"
        continue
    }
    # with the estimate: INL within 1 LSB
    lassign [run [info nameofexecutable] $meas inl [file join $dir ramp_est.txt]] rc out
    set inl [figure $out inl_lsb]
    result [expr {$rc == 0 && [string is double -strict $inl] && $inl <= 1.0}] \
        "g3 $bc est" "inl_lsb $inl, expected at most 1 (exit $rc)"

    # with the designed 11/6: the INL spans 26 to 29 LSB, largest less least; against the endpoint line
    # the largest magnitude is about half of that
    lassign [run [info nameofexecutable] $meas inl [file join $dir ramp_def.txt]] rc out
    set hi [figure $out inl_max_lsb]
    set lo [figure $out inl_min_lsb]
    set ok [expr {$rc == 0 && [string is double -strict $hi] && [string is double -strict $lo]}]
    set span [expr {$ok ? [format %.2f [expr {$hi - $lo}]] : "none"}]
    result [expr {$ok && $span >= 26 && $span <= 29}] \
        "g3 $bc def" "INL span $span LSB (max $hi, min $lo), expected 26 to 29 (exit $rc)"
}

testlib::finish
