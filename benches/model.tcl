#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# model.tcl    Block simulations, parameters and runs of the model
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] step_post.tcl]

namespace eval modelbench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable vref     0.70
    # Cf of the MDAC, 6 MIM units of 50 fF
    variable cf       300e-15
    # OTA sweep: output levels from vo_lo in vo_step, each held thold
    variable vo_lo    -0.72
    variable vo_step  0.12
    variable nlevel   13
    variable tstart   6e-6
    variable thold    1e-6
    # noise band, Hz
    variable f_lo     1e3
    variable f_hi     10e9
    # the parameter file's scalar keys, in the order written
    variable keys {corner sample vref beta_eff cp_over_cf phase_ns slew_step_v slew_ns tau_ns
                   comp_offset_mv sigma_samp_uv sigma_track_uv sigma_amp_uv}
    variable min_steps 5
    variable min_ota   9
}

proc modelbench::fail {msg} {
    return -code error -errorcode MODELBENCH "model: $msg"
}

# plain decimal: Tcl would take nan, inf and hex as numbers
proc modelbench::is_number {x} {
    return [regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $x]
}

# ----------------------------------------------------------------------
# Steps of the mdac_step record
# ----------------------------------------------------------------------

# Steps from the phi2 pulses {tr te kind d th} of steppost::pulses and the
# record's columns. Returns {normal all}:
#   normal  {y d first y1} for every step that is not stretched and that
#           another step follows; first is 1 when the phase before the
#           step is the sample transfer
#   all     {y yend cm conv stretched} for every step
proc modelbench::step_list {pulses times vres vocm} {
    set steps [steppost::step_records $pulses $times $vres $vocm]
    if {[llength $steps] == 0} { fail "no step in the record" }
    set held [dict create]
    foreach s $steps { dict set held [dict get $s index] [dict get $s y] }
    set durs {}
    foreach s $steps { lappend durs [expr {[dict get $s te] - [dict get $s tr]}] }
    set tn [steppost::median $durs]
    set normal {}
    set all {}
    foreach s $steps {
        set stretched [expr {[dict get $s te] - [dict get $s tr] > 1.5 * $tn}]
        lappend all [list [dict get $s y] [dict get $s yend] [dict get $s cm] [dict get $s conv] $stretched]
        set next [expr {[dict get $s index] + 1}]
        if {!$stretched && [dict exists $held $next]} {
            lappend normal [list [dict get $s y] [dict get $s d] [dict get $s first] [dict get $held $next]]
        }
    }
    return [list $normal $all]
}

# Common-mode line cm = cm0 + s y over {y cm} (y the residue at the end of
# phi2). Returns {cm0 s rms}.
proc modelbench::cm_line {points} {
    if {[llength $points] < 3} { fail "fewer than three steps for the common-mode line" }
    set n 0
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    set lo {}; set hi {}
    foreach p $points {
        if {[llength $p] != 2} { fail "common-mode point '$p' is not {residue common-mode}" }
        lassign $p x y
        if {![is_number $x] || ![is_number $y]} { fail "common-mode point '$p' is not numeric" }
        incr n
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
        if {$lo eq {} || $x < $lo} { set lo $x }
        if {$hi eq {} || $x > $hi} { set hi $x }
    }
    if {$hi - $lo < 0.1} { fail "the steps' residues span less than 0.1 V" }
    set s [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    set cm0 [expr {($sy - $s * $sx) / $n}]
    set ss 0.0
    foreach p $points {
        lassign $p x y
        set ss [expr {$ss + ($y - $cm0 - $s * $x) ** 2}]
    }
    return [list $cm0 $s [expr {sqrt($ss / $n)}]]
}

# The stretched step that slews least fast: SR = |S| / (slew + tau), each
# stretched step given as {slew tau step}. Returns {slew tau |step|}.
proc modelbench::slowest {stretched} {
    if {[llength $stretched] == 0} { fail "no stretched step" }
    set best {}
    foreach s $stretched {
        lassign $s slew tau step
        set sr [expr {abs($step) / ($slew + $tau)}]
        if {$best eq {} || $sr < [lindex $best 0]} { set best [list $sr $slew $tau [expr {abs($step)}]] }
    }
    return [lrange $best 1 end]
}

# ----------------------------------------------------------------------
# OTA transfer
# ----------------------------------------------------------------------

# Output levels of the sweep and each level's common-mode shift from
# 0.85 V on the step's line. Returns {{vo dcm} ...}.
proc modelbench::ota_levels {cm0 s} {
    variable vo_lo
    variable vo_step
    variable nlevel
    set out {}
    for {set k 0} {$k < $nlevel} {incr k} {
        set vo [expr {$vo_lo + $k * $vo_step}]
        lappend out [list $vo [expr {$cm0 + $s * $vo - 0.85}]]
    }
    return $out
}

# PWL points of a per-level value: level 0 from 0, level k from tstart +
# k thold, 2 ns edges
proc modelbench::pwl {values} {
    variable tstart
    variable thold
    set pts [list 0 [format %.6f [lindex $values 0]]]
    for {set k 1} {$k < [llength $values]} {incr k} {
        set t [expr {$tstart + $k * $thold}]
        lappend pts [format %.4e [expr {$t - 2e-9}]] [format %.6f [lindex $values [expr {$k - 1}]]]
        lappend pts [format %.4e $t] [format %.6f [lindex $values $k]]
    }
    return [join $pts " "]
}

# The sweep's log lines "ota_level k vo vi vc". Returns {table worst}:
# table the {vo vi} pairs ascending in vo, worst the largest distance of a
# level's common mode from the line cm0 + s vo, volts.
proc modelbench::ota_table {text cm0 s nexpect} {
    variable min_ota
    set rows [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*ota_level\s} $line]} continue
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] != 5} { fail "OTA line '$line' has [llength $w] fields, expected 5" }
        lassign $w - k vo vi vc
        foreach x [list $k $vo $vi $vc] {
            if {![is_number $x]} { fail "OTA line '$line': '$x' is not a number" }
        }
        if {[dict exists $rows $k]} { fail "OTA level $k read twice" }
        dict set rows $k [list $vo $vi $vc]
    }
    if {[dict size $rows] != $nexpect} { fail "[dict size $rows] OTA levels read, expected $nexpect" }
    if {$nexpect < $min_ota} { fail "$nexpect OTA levels, the model needs $min_ota" }
    set table {}
    set worst 0.0
    foreach r [lsort -real -index 0 [dict values $rows]] {
        lassign $r vo vi vc
        if {[llength $table] && $vo <= [lindex $table end 0]} { fail "OTA output $vo V repeats a level" }
        lappend table [list $vo $vi]
        set dev [expr {abs($vc - ($cm0 + $s * $vo))}]
        if {$dev > $worst} { set worst $dev }
    }
    return [list $table $worst]
}

# ----------------------------------------------------------------------
# Noise and the X node
# ----------------------------------------------------------------------

# wrdata of onoise_spectrum: {frequency density} a line, V/sqrt(Hz).
# Returns the rms over f_lo..f_hi, trapezoids on the power density.
proc modelbench::noise_rms {path f_lo f_hi} {
    if {![file readable $path]} { fail "missing $path" }
    set fh [open $path r]
    set lines [split [read $fh] \n]
    close $fh
    set fs {}
    set ss {}
    set no 0
    foreach line $lines {
        incr no
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] == 0} continue
        # a header of vector names
        if {$no == 1 && ![is_number [lindex $w 0]]} continue
        if {[llength $w] != 2} { fail "$path line $no: [llength $w] fields, expected 2" }
        foreach x $w { if {![is_number $x]} { fail "$path line $no: '$x' is not a number" } }
        lassign $w f v
        if {[llength $fs] && $f <= [lindex $fs end]} { fail "$path line $no: frequency does not rise" }
        if {$v < 0} { fail "$path line $no: negative density" }
        lappend fs $f
        lappend ss [expr {$v * $v}]
    }
    if {[llength $fs] < 20} { fail "$path: only [llength $fs] points" }
    if {[lindex $fs 0] > $f_lo * 1.001 || [lindex $fs end] < $f_hi * 0.999} {
        fail "$path covers [lindex $fs 0] to [lindex $fs end] Hz, not $f_lo to $f_hi"
    }
    set sum 0.0
    for {set i 1} {$i < [llength $fs]} {incr i} {
        set df [expr {[lindex $fs $i] - [lindex $fs [expr {$i - 1}]]}]
        set sum [expr {$sum + 0.5 * $df * ([lindex $ss $i] + [lindex $ss [expr {$i - 1}]])}]
    }
    return [expr {sqrt($sum)}]
}

# Capacitance on a summing node of the extracted selra_mdac besides Cs and
# Cf, farads: every capacitor on the node but those to its own Cf bottom
# plate (in parallel with Cf) and its own Cs top plate (shorted to X while
# amplifying); the coupling between the two X nets counts twice, as the
# sides move in anti-phase.
proc modelbench::x_wiring {text node other cfb cst} {
    set inside 0
    set sum 0.0
    set count 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+selra_mdac\s} $line]} { set inside 1; continue }
        if {!$inside} continue
        if {[regexp -nocase {^\.ends} $line]} { set inside 2; break }
        set w [regexp -all -inline {\S+} $line]
        if {![string match -nocase c* [lindex $w 0]] || [llength $w] != 4} continue
        lassign $w - a b value
        if {![is_number $value]} { fail "capacitor line '$line' has no plain value" }
        if {$a eq $node} { set far $b } elseif {$b eq $node} { set far $a } else continue
        if {$far in [list $cfb $cst]} continue
        set weight [expr {$far eq $other ? 2.0 : 1.0}]
        set sum [expr {$sum + $weight * $value}]
        incr count
    }
    if {$inside != 2} { fail "no complete selra_mdac in the netlist" }
    if {$count == 0} { fail "no capacitor on $node in selra_mdac" }
    return $sum
}

# the input pair of the drawn core: nfet_01v8_lvt devices with X as gate
proc modelbench::input_pair {text} {
    set inside 0
    set out {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+selra_mdac\s} $line]} { set inside 1; continue }
        if {!$inside} continue
        if {[regexp -nocase {^\.ends} $line]} break
        set w [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $w 0]] && [lindex $w 2] in {xp xn}
            && [lindex $w 5] eq "sky130_fd_pr__nfet_01v8_lvt"} {
            lappend out [string tolower [lindex $w 0]]
        }
    }
    if {[llength $out] < 2} { fail "no input pair on xp and xn in selra_mdac" }
    return $out
}

# ----------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------

# Text of the model's parameter file from a dict of the scalar keys, the
# steps {y d first y1} and the OTA table {vo vi}
proc modelbench::param_text {values steps ota} {
    variable keys
    variable min_steps
    variable min_ota
    foreach k $keys {
        if {![dict exists $values $k]} { fail "parameter $k missing" }
    }
    foreach k [dict keys $values] {
        if {$k ni $keys} { fail "unknown parameter $k" }
    }
    if {![regexp {^\w+$} [dict get $values corner]]} { fail "corner '[dict get $values corner]' is not a word" }
    if {![string is integer -strict [dict get $values sample]] || [dict get $values sample] < 0} {
        fail "sample '[dict get $values sample]' is not a count"
    }
    foreach k [lrange $keys 2 end] {
        if {![is_number [dict get $values $k]]} { fail "parameter $k '[dict get $values $k]' is not a number" }
    }
    if {[llength $steps] < $min_steps} { fail "[llength $steps] steps, the model needs $min_steps" }
    if {[llength $ota] < $min_ota} { fail "[llength $ota] OTA points, the model needs $min_ota" }
    set out {}
    lappend out "# model_params.txt, written by benches/model.tcl"
    lappend out [format "%-15s %s" corner [dict get $values corner]]
    lappend out [format "%-15s %d" sample [dict get $values sample]]
    foreach k [lrange $keys 2 end] {
        lappend out [format "%-15s %.6g" $k [dict get $values $k]]
    }
    lappend out "# step  held input (V)  decision  first  held output (V)"
    foreach s $steps {
        lassign $s y d first y1
        foreach x [list $y $y1] { if {![is_number $x]} { fail "step value '$x' is not a number" } }
        if {$d ni {1 -1}} { fail "step decision '$d' is not +1 or -1" }
        if {$first ni {0 1}} { fail "step flag '$first' is not 0 or 1" }
        lappend out [format "step %+.7f %+d %d %+.7f" $y $d $first $y1]
    }
    lappend out "# ota  output (V)  input (V)"
    set last {}
    foreach p $ota {
        lassign $p vo vi
        foreach x [list $vo $vi] { if {![is_number $x]} { fail "OTA value '$x' is not a number" } }
        if {$last ne {} && $vo <= $last} { fail "OTA table not ascending at $vo V" }
        set last $vo
        lappend out [format "ota %+.7f %+.9f" $vo $vi]
    }
    return "[join $out \n]\n"
}

# ----------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------

# fills @KEY@ fields of a template
proc modelbench::fill {text map} {
    set pairs {}
    dict for {k v} $map { lappend pairs "@$k@" $v }
    set out [string map $pairs $text]
    if {[regexp {@[A-Z]+@} $out field]} { fail "template field $field left unfilled" }
    return $out
}

proc modelbench::read_text {path} {
    if {![file readable $path]} { fail "missing $path" }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

proc modelbench::write_text {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

# One batch run of a deck in dir. A non-zero exit or an error line in its
# log fails. Returns {log seconds}.
proc modelbench::ngspice {dir deck} {
    set log [file rootname $deck].log
    set t0 [clock milliseconds]
    set code [catch {exec ngspice -b $deck >& $log </dev/null} msg]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set text [read_text [file join $dir $log]]
    if {$code} { fail "ngspice on $deck ended with an error ($msg); see $log" }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|error:|aborted|timestep too small|unable to open|undefined parameter|no such command|failed!|singular matrix} $line]} {
            fail "ngspice on $deck: '[string trim $line]'; see $log"
        }
    }
    return [list $text $secs]
}

# name = value lines of a tool's output, as a dict
proc modelbench::figures {text} {
    set out [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> k v]} { dict set out $k $v }
    }
    return $out
}

proc modelbench::need {figs names what} {
    foreach n $names {
        if {![dict exists $figs $n]} { fail "$what printed no $n" }
        if {![is_number [dict get $figs $n]]} { fail "$what printed $n = [dict get $figs $n]" }
    }
}

# The model's print-out, refused unless it finished with every figure and
# no cal_err: a converter that failed its estimation prints nothing
proc modelbench::model_result {text} {
    set mod [figures $text]
    need $mod {beta beta_m8 cal_err model_done beta_c c0_mv h h1 fit_rms_mv beta_eff_model
               dbeta_parasitics_pct dbeta_gain_pct dbeta_settling_pct dbeta_quant_pct} "the model"
    if {[dict get $mod model_done] != 1} { fail "the model did not finish" }
    if {[dict get $mod cal_err] != 0} { fail "the model's controller raised cal_err or never became ready" }
    return $mod
}

# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

proc modelbench::main {} {
    variable root
    variable vref
    variable cf
    variable nlevel
    variable tstart
    variable thold
    variable f_lo
    variable f_hi
    foreach v {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists ::env($v)] || $::env($v) eq ""} { fail "$v is not set" }
    }
    set dir $::env(SIGNOFF_DIR)
    set header $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)
    set corner $::env(SIGNOFF_CORNER)
    set sample [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne "" ? $::env(SIGNOFF_SEED) : 0}]
    set vvp [file join $root build model.vvp]
    if {![file exists $vvp]} { fail "$vvp is missing: make model builds it" }
    cd $dir
    set includes [join [list ".include \"$header\"" ".include \"$netlist\"" \
                            ".include \"$root/cells/selra_adc.spice\""] \n]
    set cells [read_text $netlist]
    set times {}
    set notes {}

    # step
    set text [read_text [file join $root benches mdac_step.sp]]
    set n [regsub -all -line {^\.include \.\./cells/selra_adc\.spice$} $text $includes text]
    if {$n != 1} { fail "mdac_step.sp has $n includes of selra_adc, expected 1" }
    write_text model_step.sp $text
    lassign [ngspice $dir model_step.sp] - secs
    lappend times step $secs
    set data [steppost::read_wave step_wave.txt]
    set pulses [steppost::pulses $data]
    set step_lines [steppost::figures $data]
    lassign [step_list $pulses [dict get $data time] [dict get $data vres] [dict get $data vocm]] steps all
    set points {}
    set stretched {}
    foreach s $steps { lappend points [list [lindex $s 0] [lindex $s 3] [lindex $s 1]] }
    lassign [steppost::fit $points] beta_eff c g
    set durs {}
    foreach p $pulses {
        if {[lindex $p 2] eq "amplify"} { lappend durs [expr {[lindex $p 1] - [lindex $p 0]}] }
    }
    set tn [steppost::median $durs]
    foreach p $pulses {
        lassign $p tr te kind
        if {$kind eq "amplify" && $te - $tr > 1.5 * $tn} {
            lassign [steppost::settling $data $tr $te $tn] - slew tau step
            lappend stretched [list $slew $tau $step]
        }
    }
    lassign [slowest $stretched] slew tau step
    set cmpts {}
    foreach a $all {
        lassign $a y yend cm conv
        if {$conv >= 2} { lappend cmpts [list $yend $cm] }
    }
    lassign [cm_line $cmpts] cm0 cms cmrms

    # OTA transfer
    set levels [ota_levels $cm0 $cms]
    set vlp {}; set vln {}; set vcm {}
    foreach l $levels {
        lassign $l vo dcm
        lappend vlp [expr {$vo / 2 - $dcm}]
        lappend vln [expr {-$vo / 2 - $dcm}]
        lappend vcm [expr {0.85 + $dcm}]
    }
    set text [fill [read_text [file join $root benches model_ota.sp]] [dict create \
        HEADER $header NETLIST $netlist ROOT $root VLP [pwl $vlp] VLN [pwl $vln] VCM [pwl $vcm] \
        NLEVEL $nlevel TSTART $tstart THOLD $thold TSTOP [expr {$tstart + $nlevel * $thold}]]]
    write_text model_ota.sp $text
    lassign [ngspice $dir model_ota.sp] log secs
    lappend times ota $secs
    lassign [ota_table $log $cm0 $cms $nlevel] ota cmdev

    # comparator offset
    # passes 1 and 2 of comp_offset.sp, which give the offset; its decision-time and input-capacitance
    # passes are left out
    set text [read_text [file join $root benches comp_offset.sp]]
    set cut [string first {echo "offset_mv = $&offset_mv"} $text]
    if {$cut < 0} { fail "comp_offset.sp has no offset_mv line" }
    set text "[string range $text 0 [expr {$cut - 1}]]echo \"offset_mv = \$&offset_mv\"\n.endc\n.end\n"
    set lines [split $text \n]
    set text [join [linsert $lines 1 $includes] \n]
    write_text model_comp.sp $text
    lassign [ngspice $dir model_comp.sp] log secs
    lappend times comp $secs
    set comp [figures $log]
    need $comp offset_mv comp_offset

    # noise, and the X node for cp_over_cf
    set cxp [x_wiring $cells xp xn cfbp cstp]
    set cxn [x_wiring $cells xn xp cfbn cstn]
    set pair [input_pair $cells]
    set cgg {}
    foreach d $pair {
        lappend cgg "let cgg_$d = @m.xmdac.$d.msky130_fd_pr__nfet_01v8_lvt\[cgg\]"
        lappend cgg "echo \"noise_cgg $d \$&cgg_$d\""
    }
    set text [fill [read_text [file join $root benches model_noise.sp]] [dict create \
        HEADER $header NETLIST $netlist ROOT $root CXW [format %.4e [expr {($cxp + $cxn) / 2}]] \
        CGG [join $cgg \n]]]
    write_text model_noise.sp $text
    lassign [ngspice $dir model_noise.sp] log secs
    lappend times noise $secs
    set gates [dict create]
    set ncm {}
    set totals [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*noise_cgg\s+(\S+)\s+(\S+)\s*$} $line -> d v]} {
            if {![is_number $v] || $v <= 0} { fail "gate capacitance of $d reads '$v'" }
            dict set gates $d $v
        }
        regexp {^\s*noise_cm\s+(\S+)\s+\S+\s*$} $line -> ncm
        if {[regexp {^\s*noise_total\s+(\w+)\s+(\S+)\s*$} $line -> k v]} { dict set totals $k $v }
    }
    if {[dict size $gates] != [llength $pair]} { fail "gate capacitance read for [dict size $gates] of [llength $pair] input devices" }
    if {![is_number $ncm] || abs($ncm - 0.85) > 0.01} { fail "amplify state's common mode is not within 10 mV of vcm" }
    set cg 0.0
    foreach v [dict values $gates] { set cg [expr {$cg + $v}] }
    # the pair's gates split between xp and xn
    set cg [expr {$cg / 2}]
    set cp_over_cf [expr {(($cxp + $cxn) / 2 + $cg) / $cf}]
    set two [expr {sqrt(2.0)}]
    set sigma_samp [expr {1e6 * $two * [noise_rms noise_samp.txt $f_lo $f_hi]}]
    set sigma_track [expr {1e6 * $two * [noise_rms noise_track.txt $f_lo $f_hi]}]
    set sigma_amp [expr {1e6 * [noise_rms noise_amp.txt $f_lo $f_hi]}]

    # parameter file
    set values [dict create corner $corner sample $sample vref $vref beta_eff $beta_eff \
        cp_over_cf $cp_over_cf phase_ns [expr {1e9 * $tn}] slew_step_v $step \
        slew_ns [expr {1e9 * $slew}] tau_ns [expr {1e9 * $tau}] comp_offset_mv [dict get $comp offset_mv] \
        sigma_samp_uv $sigma_samp sigma_track_uv $sigma_track sigma_amp_uv $sigma_amp]
    write_text model_params.txt [param_text $values $steps $ota]

    # model and measurements
    set t0 [clock milliseconds]
    if {[catch {exec vvp -n $vvp +params=[file join $dir model_params.txt] +outdir=$dir 2>@1} out]} {
        write_text model_run.log $out
        fail "the model failed; see model_run.log"
    }
    lappend times model [expr {([clock milliseconds] - $t0) / 1000.0}]
    write_text model_run.log $out
    set mod [model_result $out]
    set meas [file join $root benches model_meas.tcl]
    if {[catch {exec tclsh $meas sndr [file join $dir sine_codes.txt] 2>@1} out]} { fail "model_meas sndr: $out" }
    set sndr [figures $out]
    need $sndr {sndr_db sfdr_db thd_db enob} "model_meas sndr"
    if {[catch {exec tclsh $meas inl [file join $dir ramp_codes.txt] 2>@1} out]} { fail "model_meas inl: $out" }
    set inl [figures $out]
    need $inl {inl_lsb dnl_lsb missing_codes} "model_meas inl"
    if {[catch {exec tclsh [file join $root benches conv_post.tcl] [file join $dir levels.txt] 2>@1} out]} {
        fail "conv_post on levels.txt: $out"
    }
    set conv [figures $out]
    need $conv err_lsb conv_post

    # print-out, all at once
    set out {}
    foreach {k v} $times {
        lappend out [format "note: %s run took %.1f s" $k $v]
    }
    lappend out "note: the OTA transfer is swept once with the common mode on the step's line, not at a fixed common mode"
    lappend out "note: sigma_samp_uv, sigma_track_uv and sigma_amp_uv are estimates from .noise over 1 kHz to 10 GHz, as ngspice has no periodic noise analysis; the single-ended sampling and tracking figures are taken times sqrt(2)"
    foreach k {samp track amp} {
        if {[dict exists $totals $k]} {
            lappend out [format "note: ngspice's own total of the %s noise %s V" $k [dict get $totals $k]]
        }
    }
    lappend out "note: cp_over_cf is an estimate: extracted capacitors on X besides Cs and Cf, and the input pair's gate capacitance from the operating point"
    lappend out [format "note: OTA swept with the output common mode on the step's line %.4f V %+.4f y, within %.2f mV of it" \
        $cm0 $cms [expr {1000 * $cmdev}]]
    # input-referred: the sampled noise as it stands, each step's noise divided by beta once a step
    set b [dict get $mod beta]
    set w 0.0
    for {set k 1} {$k <= 14} {incr k} { set w [expr {$w + $b ** (-2 * $k)}] }
    set noise_in [expr {sqrt($sigma_samp ** 2 + ((($b - 1) * $sigma_track) ** 2 + $sigma_amp ** 2) * $w)}]
    lappend out "note: noise_in_uv is the input-referred sum of the three .noise estimates over the 14 steps"
    lappend out [format "noise_in_uv = %.1f" $noise_in]
    foreach k {sndr_db sfdr_db thd_db enob} { lappend out "$k = [dict get $sndr $k]" }
    foreach k {inl_lsb dnl_lsb missing_codes} { lappend out "$k = [dict get $inl $k]" }
    foreach k {beta beta_m8} { lappend out "$k = [dict get $mod $k]" }
    lappend out "err_lsb = [dict get $conv err_lsb]"
    foreach k {beta_eff cp_over_cf phase_ns slew_step_v slew_ns tau_ns comp_offset_mv
               sigma_samp_uv sigma_track_uv sigma_amp_uv} {
        lappend out [format "%s = %.6g" $k [dict get $values $k]]
    }
    # mdac_step's figures from the same record, for the step rows; its note a step is left out
    foreach line $step_lines {
        if {[regexp {^(\w+) = (\S+)$} $line -> k v]} {
            lappend out "step_$k = $v"
        } elseif {![string match "note: step y *" $line]} {
            lappend out [regsub {^note: } $line "note: step record, "]
        }
    }
    lappend out [format "cm0_v = %.5f" $cm0]
    lappend out [format "cm_slope = %.5f" $cms]
    foreach k {beta_c c0_mv h h1 fit_rms_mv beta_eff_model
               dbeta_parasitics_pct dbeta_gain_pct dbeta_settling_pct dbeta_quant_pct} {
        lappend out "$k = [dict get $mod $k]"
    }
    puts [join $out \n]
}

if {[info exists ::argv0] && [file tail $::argv0] eq [file tail [info script]]} {
    if {[catch {modelbench::main} msg]} {
        puts stderr $msg
        exit 1
    }
}
