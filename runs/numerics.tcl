#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# numerics.tcl    conv's integration settings chosen by whole runs
# ----------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here simrun.tcl]
source [file join $here .. benches conv_post.tcl]

namespace eval numerics {
    # name, charge tolerance, maximum step, further control lines, what it is
    variable settings {
        c1f_4n       1e-15 4n  {}             "1 fC and 4 ns, the tightest"
        c1f_20n      1e-15 20n {}             "1 fC and 20 ns"
        c10f_4n      1e-14 4n  {}             "ngspice's default 10 fC and 4 ns"
        c10f_20n     1e-14 20n {}             "ngspice's default 10 fC and 20 ns"
        c10f_4n_tr7  1e-14 4n  {set xtrtol=7} "10 fC and 4 ns, trtol 7 (ngspice lowers it to 1 with XSPICE devices)"
        c10f_4n_klu  1e-14 4n  {option klu}   "10 fC and 4 ns, KLU"
        c3f_4n_klu   3e-15 4n  {option klu}   "3 fC and 4 ns, KLU"
        c10f_2n_klu  1e-14 2n  {option klu}   "10 fC and 2 ns, KLU"
    }
    variable reference c1f_4n
    variable corners   {tt ss_cold ss_hot ff_cold ff_hot}
    variable deck_in   benches/conv.sp
    variable config_in signoff/selra.toml
    variable root      build/runs/numerics
    variable doc       doc/numerics.md

    # a setting holds when every decoded value lies within one 12-bit code of the reference's and every
    # estimate within 2^-10 of its estimate
    variable code_tol  1
    variable beta_tol  [expr {2.0 ** -10}]
}

proc numerics::fail {msg} {
    puts stderr "numerics: $msg"
    exit 1
}

proc numerics::read_text {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

proc numerics::write_text {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

# ----------------------------------------------------------------------
# Comparison of two records
# ----------------------------------------------------------------------

# conversions outside cal mode and estimates, in the order written
proc numerics::split_record {path} {
    set convs {}
    set ests {}
    foreach r [convpost::read_records $path] {
        if {[dict get $r kind] eq "est"} {
            lappend ests $r
        } elseif {[dict get $r calmode] == 0} {
            lappend convs $r
        }
    }
    return [list $convs $ests]
}

proc numerics::bits_differ {a b} {
    set n 0
    foreach x [split $a {}] y [split $b {}] {
        if {$x ne $y} { incr n }
    }
    return $n
}

# {within value_diff beta_diff bits_diff why}: the largest differences of the candidate from the
# reference, and why it does not hold (empty when it does)
proc numerics::compare {ref_path cand_path} {
    variable code_tol
    variable beta_tol
    lassign [split_record $ref_path] rc re
    lassign [split_record $cand_path] cc ce
    set why {}
    if {[llength $rc] == 0} { lappend why "the reference has no conversion" }
    if {[llength $rc] != [llength $cc]} {
        lappend why "[llength $cc] conversions against the reference's [llength $rc]"
    }
    if {[llength $re] != [llength $ce]} {
        lappend why "[llength $ce] estimates against the reference's [llength $re]"
    }

    set dv 0
    set db 0.0
    set nbits 0
    foreach a $rc b $cc {
        if {$a eq {} || $b eq {}} break
        foreach k {cal_err ready level} {
            if {[dict get $a $k] != [dict get $b $k]} {
                lappend why "conversion [dict get $b index]: $k [dict get $b $k] against [dict get $a $k]"
            }
        }
        set d [expr {abs([dict get $a value] - [dict get $b value])}]
        if {$d > $dv} { set dv $d }
        incr nbits [bits_differ [dict get $a bits] [dict get $b bits]]
    }
    foreach a $re b $ce {
        if {$a eq {} || $b eq {}} break
        set d [expr {abs([dict get $a beta] - [dict get $b beta])}]
        if {$d > $db} { set db $d }
    }
    if {$dv > $code_tol} { lappend why "a value moved by $dv codes" }
    if {$db > $beta_tol} { lappend why [format "an estimate moved by %.6f" $db] }
    set ok [expr {[llength $why] == 0}]
    if {[llength $why] > 3} { set why [concat [lrange $why 0 1] "[expr {[llength $why] - 3}] more" [lindex $why end]] }
    return [list $ok $dv $db $nbits [join $why "; "]]
}

# ----------------------------------------------------------------------
# Decks and configuration
# ----------------------------------------------------------------------

# conv's deck with one setting: the option line and the transient's maximum step replaced, the analog top
# included from the project root, and ngspice's resource use printed after the run
proc numerics::write_deck {tag chgtol step extra path} {
    variable deck_in
    set text [read_text $deck_in]
    set root [pwd]
    set edits [list \
        {(?n)^option method=gear.*$} [string trim "option method=gear chgtol=$chgtol\n$extra"] \
        {(?n)^(tran \S+ \S+ 0 )\S+$} "\\1$step" \
        {(?n)^\.include \.\./} ".include $root/" \
        {(?n)^\.endc$} "rusage all\n.endc"]
    foreach {re sub} $edits {
        if {[regsub -all $re $text $sub text] != 1} {
            fail "$deck_in: expected one line matching $re"
        }
    }
    write_text $path $text
}

proc numerics::write_config {path} {
    variable config_in
    variable settings
    variable root
    set text [read_text $config_in]
    append text "\n# ---- conv at each numerical setting (runs/numerics.tcl) ----\n"
    foreach {tag chgtol step extra what} $settings {
        append text "\n\[\[bench\]\]\nname = \"conv_$tag\"\ndeck = \"$root/conv_$tag.sp\"\n"
        append text "post = \"tclsh benches/conv_post.tcl\"\nminutes = 120\n"
    }
    write_text $path $text
}

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

# each setting at the five corners, five runs at once
proc numerics::run {tags} {
    variable settings
    variable corners
    variable root
    file mkdir $root
    set config [file join $root selra_numerics.toml]
    write_config $config
    foreach {tag chgtol step extra what} $settings {
        if {[llength $tags] > 0 && $tag ni $tags} continue
        write_deck $tag $chgtol $step $extra [file join $root conv_$tag.sp]
        set out [file join $root $tag]
        file delete -force $out
        set cmd [list signoff sim $config conv_$tag --corner [join $corners ,] --samples 0 -j 5 --out $out]
        puts "numerics: [join $cmd { }]"
        lassign [simrun $cmd $out] rc secs text table
        puts "numerics: $tag exited with $rc after [expr {int($secs)}] s"
    }
}

# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

# figures of one run folder: {seconds points rejected equations err_lsb beta record}, empty where missing
proc numerics::run_figures {dir} {
    set fig [dict create seconds {} points {} rejected {} equations {} err_lsb {} beta {} record {}]
    set log [file join $dir run.log]
    if {[file readable $log]} {
        set text [read_text $log]
        foreach {key re} {
            seconds   {Total elapsed time \(seconds\) = ([0-9.eE+-]+)}
            points    {Accepted timepoints = ([0-9]+)}
            rejected  {Rejected timepoints = ([0-9]+)}
            equations {Circuit Equations = ([0-9]+)}
        } {
            if {[regexp $re $text -> v]} { dict set fig $key $v }
        }
    }
    set post [file join $dir post.log]
    if {[file readable $post]} {
        set text [read_text $post]
        foreach key {err_lsb beta} {
            if {[regexp -line "^$key = (\\S+)" $text -> v]} { dict set fig $key $v }
        }
    }
    set rec [file join $dir conv_results.txt]
    if {[file readable $rec]} { dict set fig record $rec }
    return $fig
}

proc numerics::cell {v fmt} {
    if {$v eq {}} { return "-" }
    return [format $fmt $v]
}

proc numerics::report {opts} {
    variable settings
    variable reference
    variable corners
    variable root
    variable doc

    set rows {}
    set partial [dict create]
    set holds [dict create]
    set worst [dict create]
    set ran {}
    foreach {tag chgtol step extra what} $settings {
        if {![file isdirectory [file join $root $tag]]} continue
        lappend ran $tag
        dict set holds $tag 1
        dict set worst $tag 0.0
        foreach c $corners {
            set dir [file join $root $tag spec conv_$tag $c]
            if {![file isdirectory $dir]} {
                # a setting tried at some corners only: it cannot be chosen, and the table says so
                dict set holds $tag 0
                dict set partial $tag 1
                continue
            }
            set f [run_figures $dir]
            set r [run_figures [file join $root $reference spec conv_$reference $c]]
            set cmp {}
            if {[dict get $f record] eq {} || [dict get $r record] eq {}} {
                set cmp [list 0 {} {} {} "no record"]
            } elseif {$tag eq $reference} {
                set cmp [list 1 0 0.0 0 ""]
            } else {
                # a garbled record stops the report here (conv_post's reader exits with its reason)
                set cmp [compare [dict get $r record] [dict get $f record]]
            }
            lassign $cmp ok dv db nb why
            if {!$ok} { dict set holds $tag 0 }
            set s [dict get $f seconds]
            if {$s eq {}} {
                dict set holds $tag 0
            } elseif {$s > [dict get $worst $tag]} {
                dict set worst $tag $s
            }
            lappend rows [list $tag $c $f $ok $dv $db $nb $why]
        }
    }

    # the fastest setting that holds at every corner
    set chosen {}
    foreach {tag chgtol step extra what} $settings {
        if {$tag ni $ran || ![dict get $holds $tag]} continue
        if {$chosen eq {} || [dict get $worst $tag] < [dict get $worst $chosen]} { set chosen $tag }
    }

    set fh [open $doc w]
    puts $fh "# conv's numerical settings"
    puts $fh ""
    puts $fh "Generated by \`tclsh runs/numerics.tcl$opts report\` from the runs of \`tclsh runs/numerics.tcl$opts run\`"
    puts $fh "(\`make numerics\` runs every setting). Each setting of conv's deck (gear integration throughout) ran at the corners"
    puts $fh "listed in section 2, up to five at once to a command, with other runs beside them on the machine, so that times compare"
    puts $fh "only within one set of runs. A setting holds when every decoded 12-bit value lies within one code of the"
    puts $fh "reference setting's ($reference) and both estimates within 2^-10 of its estimates. Decisions that"
    puts $fh "differ are counted but do not decide: the last decisions of a conversion fall on residues within"
    puts $fh "microvolts of the threshold and move with any change of the numerics."
    puts $fh ""
    puts $fh "## 1. Settings"
    puts $fh ""
    puts $fh "The settings compared are listed below with the longest run of each over the corners it ran at."
    puts $fh ""
    puts $fh "| setting | charge tolerance | maximum step | what | longest run | holds at every corner |"
    puts $fh "|---|---|---|---|---|---|"
    foreach {tag chgtol step extra what} $settings {
        if {$tag ni $ran} continue
        set w [dict get $worst $tag]
        puts $fh [format "| %s | %s C | %s | %s | %s | %s |" $tag $chgtol $step $what \
            [expr {$w > 0 ? [format "%.0f s (%.1f min)" $w [expr {$w / 60.0}]] : "-"}] \
            [expr {[dict exists $partial $tag] ? "not run at every corner" : ([dict get $holds $tag] ? "yes" : "no")}]]
    }
    puts $fh ""
    if {$chosen ne {}} {
        puts $fh "The fastest setting that holds at every corner is $chosen."
    } else {
        puts $fh "No setting holds at every corner."
    }
    puts $fh ""
    puts $fh "## 2. Runs"
    puts $fh ""
    puts $fh "Each run is listed below with ngspice's own figures (elapsed time, accepted and rejected time points,"
    puts $fh "equations), the run's err_lsb and beta, and its largest differences from the reference."
    puts $fh ""
    puts $fh "| setting | corner | time | points | rejected | equations | err_lsb | beta | value diff (codes) | estimate diff | decisions differing | holds |"
    puts $fh "|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach row $rows {
        lassign $row tag c f ok dv db nb why
        puts $fh [format "| %s | %s | %s | %s | %s | %s | %s | %s | %s | %s | %s | %s |" $tag $c \
            [cell [dict get $f seconds] "%.0f s"] [cell [dict get $f points] %s] \
            [cell [dict get $f rejected] %s] [cell [dict get $f equations] %s] \
            [cell [dict get $f err_lsb] %s] [cell [dict get $f beta] %s] [cell $dv %s] \
            [cell $db %.6f] [cell $nb %s] [expr {$ok ? "yes" : "no: $why"}]]
    }
    close $fh
    puts "numerics: wrote $doc; chosen: [expr {$chosen eq {} ? {none} : $chosen}]"
}

# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

if {[info exists ::argv0] && [file tail $::argv0] eq [file tail [info script]]} {
    # -root and -doc move the runs and the record, for a second set of runs beside the first; -corners
    # takes a comma-separated subset of the five, for a first look at one corner
    set args $::argv
    set opts ""
    while {[string match -* [lindex $args 0]]} {
        set args [lassign $args opt value]
        switch -- $opt {
            -root    { set numerics::root $value }
            -doc     { set numerics::doc $value }
            -corners { set numerics::corners [split $value ,] }
            default  { numerics::fail "unknown option '$opt' (-root, -doc, -corners)" }
        }
        if {$value eq {}} { numerics::fail "$opt needs a value" }
        append opts " $opt $value"
    }
    set verb [lindex $args 0]
    switch -- $verb {
        run     { numerics::run [lrange $args 1 end] }
        report  { numerics::report $opts }
        compare {
            if {[llength $args] != 3} { numerics::fail "compare needs a reference record and a candidate" }
            lassign [numerics::compare [lindex $args 1] [lindex $args 2]] ok dv db nb why
            puts "value_diff = $dv"
            puts [format "beta_diff = %.6f" $db]
            puts "bits_diff = $nb"
            puts "within = $ok"
            if {!$ok} { puts "why: $why" }
        }
        default { numerics::fail "unknown verb '$verb' (run, report, compare)" }
    }
}
