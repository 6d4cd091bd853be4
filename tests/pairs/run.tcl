#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# run.tcl    Known-answer tests of the forced-pair estimate
# ----------------------------------------------------------------------

# run from the project root, as tests/run.tcl does
set root [pwd]
source [file join $root tests testlib.tcl]
namespace import testlib::result
set script [file join $root runs step_pair.tcl]

# value of a "name = number" line, or empty
proc figure {out name} {
    if {[regexp -line "^$name = (\\S+)$" $out -> v]} { return $v }
    return ""
}

# ----------------------------------------------------------------------
# Decisions: the technique's known case, and refused strings
# ----------------------------------------------------------------------

# first bit 1: 10001, first bit 0: 01110; beta^4 + 1 = beta^3 + beta^2 + beta
lassign [testlib::run_tcl $script -decisions 10001 01110] rc out
set got [figure $out beta_pair]
result [expr {$rc == 0 && $got ne "" && abs($got - 1.72208) < 1e-5}] "known pair" "$got, known 1.72208"

# refused: conversions swapped (e falls through its root), a digit not 1 or 0,
# strings of unequal length, one string alone
foreach {name args} {
    swapped      {-decisions 01110 10001}
    garbled      {-decisions 10021 01110}
    unequal      {-decisions 10001 0111}
    missing      {-decisions 10001}
} {
    lassign [testlib::run_tcl $script {*}$args] rc out
    result [expr {$rc == 1 && [figure $out beta_pair] eq ""}] "refused $name" "exit $rc"
}

# ----------------------------------------------------------------------
# Model: a uniform stage returns its own slope, to one pair's quantization
# ----------------------------------------------------------------------

foreach b {1.75 1.84 1.90} {
    set g [expr {-($b - 1) * 0.70}]
    lassign [testlib::run_tcl $script -model $b 0 0 $g $g 1e-4 1e-4] rc out
    set got [figure $out beta_model]
    result [expr {$rc == 0 && $got ne "" && abs($got - $b) < 3e-4}] "uniform stage $b" "$got"
}

# A first step that subtracts 0.2% more raises the estimate by about 1.3 times
# that share of beta (2.4e-3 at 1.84), and one that subtracts less lowers it
set g -0.588
foreach {share lo hi} {0.002 1.8420 1.8430 -0.002 1.8375 1.8385} {
    lassign [testlib::run_tcl $script -model 1.84 0 0 $g [expr {$g * (1 + $share)}] 0 0] rc out
    set got [figure $out beta_model]
    result [expr {$rc == 0 && $got ne "" && $got > $lo && $got < $hi}] "first step $share" "$got, known $lo .. $hi"
}

# A compressing stage (k < 0) reads below its small-signal slope 1.84 but above
# its slope at 0.6 V, 1.84 + 3k 0.36; one that expands reads above 1.84
foreach {k lo hi} {-0.004 1.83568 1.83990 0.004 1.84010 1.84432} {
    lassign [testlib::run_tcl $script -model 1.84 $k 0 $g $g 0 0] rc out
    set got [figure $out beta_model]
    result [expr {$rc == 0 && $got ne "" && $got > $lo && $got < $hi}] "cubic stage $k" "$got, known $lo .. $hi"
}

# the cubic fit on points of a known stage, compressing and expanding
source $script
foreach {b k c g} {1.83 -0.003 1e-4 -0.58 1.86 0.002 -2e-4 -0.60} {
    set points {}
    foreach y {-0.68 -0.55 -0.4 -0.2 -0.02 0.02 0.2 0.4 0.55 0.68} d {-1 -1 1 -1 1 -1 1 -1 1 1} {
        lappend points [list $y [expr {$b * $y + $k * $y ** 3 + $c + $g * $d}] $d]
    }
    lassign [pair::fit_cubic $points] fb fk fc fg
    set ok [expr {abs($fb - $b) < 1e-9 && abs($fk - $k) < 1e-9 && abs($fc - $c) < 1e-9 && abs($fg - $g) < 1e-9}]
    result $ok "cubic fit $k" [format "b %.6f k %.6f c %.6f g %.6f" $fb $fk $fc $fg]
}

# a garbled or missing number is refused
foreach {name args} {
    garbled {-model 1.84 0 0 -0.588 -0.5x88 0 0}
    nan     {-model 1.84 nan 0 -0.588 -0.588 0 0}
    short   {-model 1.84 0 -0.588 -0.588 0 0}
} {
    lassign [testlib::run_tcl $script {*}$args] rc out
    result [expr {$rc == 1 && [figure $out beta_model] eq ""}] "refused $name model" "exit $rc"
}

# ----------------------------------------------------------------------
# mdac_step's record: the linear stage of case_a (beta 1.8125) reads as a
# cubic with k = 0; a missing record is refused
# ----------------------------------------------------------------------

set cases [file join $root tests cases step_post]
lassign [testlib::run_tcl $script -step [file join $cases case_a]] rc out
foreach {fig known tol} {beta_step_linear 1.8125 1e-6 beta_step_small 1.8125 1e-6 cubic_k 0 1e-5 beta_model_step 1.8125 3e-4} {
    set got [figure $out $fig]
    result [expr {$rc == 0 && $got ne "" && abs($got - $known) <= $tol}] "case_a $fig" "$got, known $known +- $tol"
}
lassign [testlib::run_tcl $script -step [file join $cases fail_missing]] rc out
result [expr {$rc == 1 && [figure $out beta_model_step] eq ""}] "refused missing record" "exit $rc"
testlib::finish
