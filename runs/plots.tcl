#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# plots.tcl    The datasheet's curves, data under build/
# ----------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here .. benches model_meas.tcl]
source [file join $here .. benches loop_pm.tcl]

namespace eval plots {
    # paths from the project root, where make runs this
    variable config   signoff/selra.toml
    variable model    build/model_tt
    variable data     build/plots
    variable scripts  runs/plots
    variable doc      doc
    # conversion rate, kHz, and the full-scale sine's amplitude, codes
    variable fs_khz   250.0
    variable fs_amp   512.0
    variable max_kb   60
    variable states   {transfer hold amplify}
}

proc plots::fail {msg} {
    puts stderr "plots: $msg"
    exit 1
}

proc plots::write_text {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

# plain decimal: Tcl would take nan, inf and hex as numbers
proc plots::is_number {x} {
    return [regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $x]
}

proc plots::figure {text name} {
    if {![regexp -line "^$name = (\\S+)$" $text -> v]} { fail "no $name in: $text" }
    return $v
}

# ----------------------------------------------------------------------
# Model records
# ----------------------------------------------------------------------

# power of each bin 1..N/2 in dBFS, against frequency in kHz
proc plots::spectrum {path out} {
    variable fs_khz
    variable fs_amp
    set rec [modelmeas::read_record $path sine]
    set n [dict get $rec n]
    set p [modelmeas::power [dict get $rec codes]]
    set full [expr {$fs_amp * $fs_amp / 2.0}]
    set lines {}
    for {set k 1} {$k <= $n / 2} {incr k} {
        set pk [lindex $p $k]
        set db [expr {$pk > 0 ? 10.0 * log10($pk / $full) : -200.0}]
        lappend lines [format "%.4f %.3f" [expr {$k * $fs_khz / $n}] $db]
    }
    write_text $out "# frequency (kHz)  power (dBFS), written by runs/plots.tcl\n[join $lines \n]\n"
}

# DNL and INL against code, from the same curves as model_meas.tcl's INL
proc plots::linearity {path dnl_out inl_out} {
    set cv [modelmeas::curves $path]
    foreach {key out first} [list dnl $dnl_out 1 inl $inl_out 1] {
        set lines {}
        set k $first
        foreach v [dict get $cv $key] {
            lappend lines [format "%d %.5f" $k $v]
            incr k
        }
        write_text $out "# code  $key (LSB), written by runs/plots.tcl\n[join $lines \n]\n"
    }
}

# ----------------------------------------------------------------------
# Block benches
# ----------------------------------------------------------------------

# The sweeps that ota_dc prints (print voa via gain), one table each, index from 0: {voa gain} a sweep
proc plots::ota_sweeps {log} {
    if {![file readable $log]} { fail "no ota_dc log $log" }
    set fh [open $log r]
    set sweeps {}
    set voa {}
    set gain {}
    set in_table 0
    while {[gets $fh line] >= 0} {
        if {[regexp {^Index\s+time\s+voa\s+via\s+gain\s*$} $line]} { set in_table 1; continue }
        if {!$in_table} continue
        if {[regexp {^-+$} [string trim $line]]} continue
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] == 0 || ![string is integer -strict [lindex $w 0]]} { set in_table 0; continue }
        set i [lindex $w 0]
        if {$i == 0 && [llength $voa]} {
            lappend sweeps [list $voa $gain]
            set voa {}
            set gain {}
        }
        if {$i < 18} {
            if {[llength $w] < 4 || $i != [llength $voa]} { fail "$log: table row '$line' out of order" }
            lappend voa [lindex $w 2]
            if {$i < 9} {
                if {[llength $w] != 5} { fail "$log: row $i has no gain" }
                lappend gain [lindex $w 4]
            }
        }
    }
    close $fh
    if {[llength $voa]} { lappend sweeps [list $voa $gain] }
    if {[llength $sweeps] != 3} { fail "$log: [llength $sweeps] sweeps read, ota_dc runs 3" }
    foreach s $sweeps {
        lassign $s v g
        if {[llength $v] != 18 || [llength $g] != 9} { fail "$log: a sweep of [llength $v] levels and [llength $g] gains" }
        foreach x [concat $v $g] {
            if {![is_number $x]} { fail "$log: '$x' is not a number" }
        }
    }
    return $sweeps
}

# gain against the centre of each level pair, one data block a sweep
proc plots::ota_gain {log out} {
    set blocks {}
    set gmin {}
    foreach s [ota_sweeps $log] {
        lassign $s voa gain
        set lines {}
        for {set k 0} {$k < 9} {incr k} {
            set vc [expr {([lindex $voa [expr {2 * $k}]] + [lindex $voa [expr {2 * $k + 1}]]) / 2.0}]
            set g [lindex $gain $k]
            lappend lines [format "%.4f %.3f" $vc $g]
            if {$gmin eq {} || $g < $gmin} { set gmin $g }
        }
        lappend blocks [join $lines \n]
    }
    write_text $out "# differential output (V)  gain (dB), written by runs/plots.tcl\n[join $blocks \n\n\n]\n"
    return [format %.1f $gmin]
}

# magnitude and unwrapped phase of one state's differential loop; returns its title
proc plots::loop {dir state out} {
    set rows [looppm::read_loop [file join $dir loop_${state}_dm.txt]]
    set lines {}
    set prev {}
    set unwrapped 0.0
    foreach r $rows {
        lassign $r f tr ti
        set ph [expr {atan2($ti, $tr) * 180.0 / $looppm::pi}]
        if {$prev ne {}} {
            set d [expr {$ph - $prev}]
            while {$d > 180} { set d [expr {$d - 360}] }
            while {$d < -180} { set d [expr {$d + 360}] }
            set unwrapped [expr {$unwrapped + $d}]
        } else {
            set unwrapped $ph
        }
        set prev $ph
        lappend lines [format "%.6e %.3f %.3f" $f [expr {20.0 * log10(hypot($tr, $ti))}] $unwrapped]
    }
    write_text $out "# frequency (Hz)  |T| (dB)  phase (deg), written by runs/plots.tcl\n[join $lines \n]\n"
    set m [looppm::margin $rows $state]
    if {$m eq {}} { fail "$state closes no loop" }
    return [format "%s, phase margin %.1f deg" $state [lindex $m 0]]
}

# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

proc plots::gnuplot {script png vars} {
    variable scripts
    variable max_kb
    set args {}
    dict for {k v} $vars { lappend args -e "$k='$v'" }
    if {[catch {exec gnuplot {*}$args -e "out='$png.tmp'" [file join $scripts $script] 2>@1} msg]} {
        fail "gnuplot $script: $msg"
    }
    if {[catch {exec convert png:$png.tmp -comment "made by runs/plots.tcl (make plots)" \
                    -define png:exclude-chunks=date,time png:$png 2>@1} msg]} {
        fail "convert $png: $msg"
    }
    file delete $png.tmp
    set kb [expr {[file size $png] / 1024.0}]
    if {$kb > $max_kb} { fail [format "%s is %.1f kB, above %d kB" $png $kb $max_kb] }
    puts [format "plots: %s, %.1f kB" $png $kb]
}

proc plots::main {} {
    variable config
    variable model
    variable data
    variable doc
    variable states
    foreach tool {gnuplot convert signoff} {
        if {[auto_execok $tool] eq ""} { fail "$tool is not installed (gnuplot: apt-get install gnuplot-nox)" }
    }
    set sine [file join $model sine_codes.txt]
    set ramp [file join $model ramp_codes.txt]
    foreach f [list $sine $ramp] {
        if {![file readable $f]} { fail "no $f: make model-tt writes it" }
    }
    file mkdir $data

    # ota_dc and mdac_loop at tt, two simulations at once; --reuse takes the last run's folder
    set sim [file join $data sim]
    if {[lindex $::argv 0] ne "--reuse"} {
        file delete -force $sim
        set cmd [list signoff sim $config ota_dc mdac_loop --corner tt --samples 0 -j 2 --out $sim]
        puts "plots: [join $cmd { }]"
        if {[catch {exec {*}$cmd 2>@1} msg]} { fail "signoff sim failed: $msg" }
        write_text [file join $data sim.log] "$msg\n"
    }

    # model records
    if {[catch {exec tclsh benches/model_meas.tcl sndr $sine 2>@1} out]} { fail "model_meas sndr: $out" }
    set sndr [format %.2f [figure $out sndr_db]]
    set thd [format %.1f [figure $out thd_db]]
    if {[catch {exec tclsh benches/model_meas.tcl inl $ramp 2>@1} out]} { fail "model_meas inl: $out" }
    set inl_lsb [format %.2f [figure $out inl_lsb]]
    set dnl_lsb [format %.2f [figure $out dnl_lsb]]
    spectrum $sine [file join $data spectrum.dat]
    linearity $ramp [file join $data dnl.dat] [file join $data inl.dat]

    # block benches
    set gmin [ota_gain [file join $sim spec ota_dc tt run.log] [file join $data ota_gain.dat]]
    set titles {}
    foreach s $states {
        lappend titles [loop [file join $sim spec mdac_loop tt] $s [file join $data loop_$s.dat]]
    }

    # plots
    gnuplot spectrum.gp [file join $doc selra_spectrum.png] \
        [dict create data [file join $data spectrum.dat] sndr $sndr thd $thd]
    gnuplot linearity.gp [file join $doc selra_linearity.png] \
        [dict create dnl [file join $data dnl.dat] inl [file join $data inl.dat] dnl_lsb $dnl_lsb inl_lsb $inl_lsb]
    gnuplot ota_gain.gp [file join $doc selra_ota_gain.png] \
        [dict create data [file join $data ota_gain.dat] gmin $gmin]
    lassign $titles tt_ th_ ta_
    gnuplot loop_gain.gp [file join $doc selra_loop_gain.png] \
        [dict create transfer [file join $data loop_transfer.dat] hold [file join $data loop_hold.dat] \
             amplify [file join $data loop_amplify.dat] tt_ $tt_ th_ $th_ ta_ $ta_]
}

if {[info exists ::argv0] && [file tail $::argv0] eq [file tail [info script]]} {
    plots::main
}
