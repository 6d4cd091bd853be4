# ----------------------------------------------------------------------
# testlib.tcl    Counting, running and closing of the Tcl tests
# ----------------------------------------------------------------------

namespace eval testlib {
    namespace export result
    variable passed 0
    variable failed 0
}

# Counts one case and prints its line.
proc testlib::result {ok name msg} {
    variable passed
    variable failed
    if {$ok} { incr passed; puts "PASS $name $msg" } else { incr failed; puts "FAIL $name $msg" }
}

# Runs a Tcl script in a fresh interpreter; returns {exit-code output}. A crash is exit code -1.
proc testlib::run_tcl {script args} {
    set code [catch {exec [info nameofexecutable] $script {*}$args 2>@1} out opts]
    set rc 0
    if {$code} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    return [list $rc $out]
}

# The rows of a table of expected answers, comments and blank lines left out. A missing table fails the
# suite.
proc testlib::expect_lines {path} {
    if {![file readable $path]} {
        result 0 [file tail $path] "missing"
        finish
    }
    set rows {}
    set fh [open $path r]
    while {[gets $fh line] >= 0} {
        if {[string match "#*" $line] || [string trim $line] eq ""} continue
        lappend rows $line
    }
    close $fh
    return $rows
}

# The data rows of a file that a probe wrote or reads, each split into its words; comments and blank lines
# left out.
proc testlib::data_rows {path} {
    set fh [open $path r]
    set out {}
    while {[gets $fh line] >= 0} {
        if {[string match "#*" $line] || [string trim $line] eq ""} continue
        lappend out [regexp -all -inline {\S+} $line]
    }
    close $fh
    return $out
}

# The same rows keyed by their first word: {order expect}, the keys in their first order and a dict of
# each key's rows.
proc testlib::read_expect {path} {
    set expect [dict create]
    set order {}
    foreach line [expect_lines $path] {
        set c [lindex $line 0]
        if {$c ni $order} { lappend order $c }
        dict lappend expect $c [lrange $line 1 end]
    }
    return [list $order $expect]
}

# One expected answer of a case against a measurement's exit code and print-out: {exit N} wants that
# exit code and no figure (and the pattern reason in the print-out, where given); {FIGURE VALUE TOL}
# wants the figure within TOL of VALUE.
proc testlib::check_item {c fig val tol rc out {reason ""}} {
    if {$fig eq "exit"} {
        set clean [expr {![regexp -line {^\w+ = } $out] && ($reason eq "" || [regexp $reason $out])}]
        result [expr {$rc == $val && $clean}] "$c exit" "exit $rc, expected $val with no figure: $out"
        return
    }
    if {$rc != 0} {
        result 0 "$c $fig" "measurement failed: $out"
        return
    }
    if {![regexp -line "^$fig = (\\S+)$" $out -> got]} {
        result 0 "$c $fig" "not printed"
        return
    }
    result [expr {abs($got - $val) <= $tol}] "$c $fig" "$got, known $val +- $tol"
}

# Prints the closing count and exits 1 if any case failed.
proc testlib::finish {} {
    variable passed
    variable failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
