#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# make_cases.tcl    Known-answer code records for model_meas.tcl
# ----------------------------------------------------------------------

# cases beside this script, from wherever it runs
set dir [file dirname [info script]]
set pi2 [expr {8.0 * atan(1.0)}]

# ----------------------------------------------------------------------
# Sine records and their exact figures
# ----------------------------------------------------------------------

# Codes of 511.5 + amp sin(2 pi j n / N + 0.3) plus tones {bin amplitude phase} as cosines, rounded
proc sine_codes {n j amp tones} {
    global pi2
    set codes {}
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {511.5 + $amp * sin($pi2 * $j * $i / $n + 0.3)}]
        foreach t $tones {
            lassign $t b a ph
            set x [expr {$x + $a * cos($pi2 * (($b * $i) % $n) / $n + $ph)}]
        }
        set c [expr {int(round($x))}]
        if {$c < 0 || $c > 1023} { error "sine case clips: code $c" }
        lappend codes $c
    }
    return $codes
}

# One-sided power of bin k (0 < k < N/2) by a direct sum over the record
proc bin_power {codes k} {
    global pi2
    set n [llength $codes]
    set re 0.0
    set im 0.0
    set i 0
    foreach c $codes {
        set ph [expr {$pi2 * (($k * $i) % $n) / $n}]
        set re [expr {$re + $c * cos($ph)}]
        set im [expr {$im - $c * sin($ph)}]
        incr i
    }
    return [expr {2.0 * ($re * $re + $im * $im) / $n / $n}]
}

# Exact figures of the rounded record. The noise and distortion power is the record's variance less the
# signal bin's power (Parseval), so it counts every bin, bin N/2 included, with no FFT.
proc sine_exact {codes j spur_bin} {
    set n [llength $codes]
    set sum 0.0
    foreach c $codes { set sum [expr {$sum + $c}] }
    set mean [expr {$sum / $n}]
    set var 0.0
    foreach c $codes { set var [expr {$var + ($c - $mean) ** 2}] }
    set var [expr {$var / $n}]
    set pj [bin_power $codes $j]

    # harmonics 2..9, folded into 0..N/2, each bin once
    set hbins {}
    foreach h {2 3 4 5 6 7 8 9} {
        set m [expr {($h * $j) % $n}]
        if {$m > $n / 2} { set m [expr {$n - $m}] }
        if {$m ni $hbins} { lappend hbins $m }
    }
    set dist 0.0
    foreach m $hbins { set dist [expr {$dist + [bin_power $codes $m]}] }

    set fig [dict create sndr_db [expr {10.0 * log10($pj / ($var - $pj))}] \
                 thd_db [expr {10.0 * log10($dist / $pj)}]]
    dict set fig enob [expr {([dict get $fig sndr_db] - 1.76) / 6.02}]
    if {$spur_bin ne ""} {
        # bin N/2 has no mirror: its tone's whole power is |X|^2 / N^2, half the 2 |X|^2 / N^2 of bin_power
        set ps [bin_power $codes $spur_bin]
        if {$spur_bin == $n / 2} { set ps [expr {$ps / 2.0}] }
        dict set fig sfdr_db [expr {10.0 * log10($pj / $ps)}]
    }
    return $fig
}

# ----------------------------------------------------------------------
# Ramp records from designed transition samples
# ----------------------------------------------------------------------

# t: dict k -> sample index at which code k begins, k = 1..1023; the ramp holds code 0 until t(1) and
# ends `tail` samples after t(1023). The histogram then gives T_k = t(k) exactly.
proc ramp_codes {t tail} {
    set codes {}
    set k 0
    set last [expr {[dict get $t 1023] + $tail}]
    for {set i 0} {$i < $last} {incr i} {
        while {$k < 1023 && $i >= [dict get $t [expr {$k + 1}]]} { incr k }
        lappend codes $k
    }
    return $codes
}

# Transitions at `per` samples a code after `head` samples of code 0, each moved by the INL of a shape
# proc (LSB), rounded to a sample
proc ramp_design {head per {shape ""}} {
    set t [dict create]
    for {set k 1} {$k <= 1023} {incr k} {
        set e [expr {$shape eq "" ? 0.0 : [$shape $k]}]
        dict set t $k [expr {$head + ($k - 1) * $per + int(round($e * $per))}]
    }
    return $t
}

# INL and DNL of the designed transitions, against the line through t(1) and t(1023)
proc ramp_exact {t} {
    set w [expr {([dict get $t 1023] - [dict get $t 1]) / 1022.0}]
    set inl {}
    for {set k 1} {$k <= 1023} {incr k} {
        lappend inl [expr {([dict get $t $k] - [dict get $t 1] - ($k - 1) * $w) / $w}]
    }
    set dnl {}
    set missing 0
    for {set k 1} {$k <= 1022} {incr k} {
        set width [expr {[dict get $t [expr {$k + 1}]] - [dict get $t $k]}]
        if {$width == 0} { incr missing }
        lappend dnl [expr {$width / $w - 1.0}]
    }
    set imax [tcl::mathfunc::max {*}$inl]
    set imin [tcl::mathfunc::min {*}$inl]
    set dmax [tcl::mathfunc::max {*}$dnl]
    set dmin [tcl::mathfunc::min {*}$dnl]
    return [dict create inl_lsb [expr {max($imax, -$imin)}] dnl_lsb [expr {max($dmax, -$dmin)}] \
                missing_codes $missing inl_max_lsb $imax inl_min_lsb $imin dnl_max_lsb $dmax dnl_min_lsb $dmin]
}

# rows of expect.txt: the named figures of a case
proc expect {ex name mode fig figs tol} {
    foreach f $figs {
        puts $ex [format "%-18s %-4s %-13s %12.6f %g" $name $mode $f [dict get $fig $f] $tol]
    }
}

# ----------------------------------------------------------------------
# Writing the records
# ----------------------------------------------------------------------

proc ramp_header {n {from -0.7035} {to 0.7035} {bits 10}} {
    return "# ramp n $n from $from to $to bits $bits"
}

proc write_codes {dir name header codes} {
    set fh [open [file join $dir $name.txt] w]
    puts $fh $header
    foreach c $codes { puts $fh $c }
    close $fh
}

# ----------------------------------------------------------------------
# Transfer shapes, INL in LSB against code
# ----------------------------------------------------------------------

# quadratic bow, 0.75 LSB at mid-scale, zero at both ends
proc bow {k} { expr {0.75 * (1.0 - (($k - 512) / 511.0) ** 2)} }
# S-shapes, opposite sign at the two ends, unequal peaks in both orders
proc s_shape {k lo hi} {
    set s [expr {sin(8.0 * atan(1.0) * ($k - 1) / 1022.0)}]
    expr {$s >= 0 ? $lo * $s : $hi * $s}
}
proc s_a {k} { s_shape $k 0.75 0.5 }
proc s_b {k} { s_shape $k 0.5 0.75 }

# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

foreach f [glob -nocomplain -directory $dir *.txt] { file delete $f }
set ex [open [file join $dir expect.txt] w]
puts $ex "# generated by tests/cases/model_meas/make_cases.tcl"
puts $ex "# case  mode  figure  known  tolerance (or: case mode exit 1); the records are generated too"

# sine: N 4096, tones in codes; -50 dBc is amp x 10^(-50/20)
set n    4096
set sh   "# sine n $n cycles 127 bits 10"
set a    500.0
set s50  [expr {$a * 10 ** (-50 / 20.0)}]
set s56  [expr {$a * 10 ** (-56 / 20.0)}]

puts $ex "# -1 dBFS sine alone: only the rounding to codes"
set c [sine_codes $n 127 456.3 {}]
write_codes $dir sine_ideal $sh $c
expect $ex sine_ideal sndr [sine_exact $c 127 ""] {sndr_db enob} 0.01

puts $ex "# spur at -50 dBc in bin 1000, not a harmonic: SNDR and SFDR 50 dB before rounding"
set c [sine_codes $n 127 $a [list [list 1000 $s50 1.1]]]
write_codes $dir sine_spur $sh $c
expect $ex sine_spur sndr [sine_exact $c 127 1000] {sndr_db sfdr_db thd_db} 0.01

puts $ex "# spur at -50 dBc on the 3rd harmonic (bin 381): THD -50 dB before rounding"
set c [sine_codes $n 127 $a [list [list 381 $s50 1.1]]]
write_codes $dir sine_harmonic $sh $c
expect $ex sine_harmonic sndr [sine_exact $c 127 381] {sndr_db sfdr_db thd_db} 0.01

puts $ex "# J 1501: the 2nd harmonic, bin 3002, folds to bin 1094; -50 dBc there"
set c [sine_codes $n 1501 $a [list [list 1094 $s50 1.1]]]
write_codes $dir sine_folded "# sine n $n cycles 1501 bits 10" $c
expect $ex sine_folded sndr [sine_exact $c 1501 1094] {sndr_db sfdr_db thd_db} 0.01

puts $ex "# tone of amplitude amp x 10^(-50/20) in bin N/2 carries its whole power: SFDR 46.99 dB before rounding"
set c [sine_codes $n 127 $a [list [list 2048 $s50 0.0]]]
write_codes $dir sine_nyquist $sh $c
expect $ex sine_nyquist sndr [sine_exact $c 127 2048] {sndr_db sfdr_db} 0.01

puts $ex "# spurs of -50 and -56 dBc in bins 600 and 1500, in both orders: SFDR 50 dB"
set c [sine_codes $n 127 $a [list [list 600 $s50 1.1] [list 1500 $s56 2.0]]]
write_codes $dir sine_two_a $sh $c
expect $ex sine_two_a sndr [sine_exact $c 127 600] {sndr_db sfdr_db} 0.01
set c [sine_codes $n 127 $a [list [list 600 $s56 1.1] [list 1500 $s50 2.0]]]
write_codes $dir sine_two_b $sh $c
expect $ex sine_two_b sndr [sine_exact $c 127 1500] {sndr_db sfdr_db} 0.01

puts $ex "# 300 small tones in distinct bins, 55 dB below the signal in all before rounding"
set tones {}
set used {0 127}
set x 12345
set wsum 0.0
while {[llength $tones] < 300} {
    set x [expr {(1103515245 * $x + 12345) % 2147483648}]
    set b [expr {1 + ($x >> 8) % 2047}]
    if {$b in $used} continue
    lappend used $b
    set rel [expr {0.5 + (($x >> 4) % 1000) / 1000.0}]
    lappend tones [list $b $rel [expr {(($x >> 12) % 628) / 100.0}]]
    set wsum [expr {$wsum + $rel * $rel}]
}
set scale [expr {$a * 10 ** (-55 / 20.0) / sqrt($wsum)}]
set scaled {}
foreach t $tones {
    lassign $t b rel ph
    lappend scaled [list $b [expr {$rel * $scale}] $ph]
}
set c [sine_codes $n 127 $a $scaled]
write_codes $dir sine_noise $sh $c
expect $ex sine_noise sndr [sine_exact $c 127 ""] {sndr_db enob} 0.01

# refused sine records
set base [sine_codes $n 127 456.3 {}]
puts $ex "# refused sine records"
puts $ex "sine_missing       sndr exit 1"
close [open [file join $dir sine_empty.txt] w]
puts $ex "sine_empty         sndr exit 1"
write_codes $dir sine_garbled $sh [lreplace $base 2000 2000 51x]
puts $ex "sine_garbled       sndr exit 1"
write_codes $dir sine_real $sh [lreplace $base 2000 2000 511.5]
puts $ex "sine_real          sndr exit 1"
write_codes $dir sine_short $sh [lrange $base 0 4094]
puts $ex "sine_short         sndr exit 1"
write_codes $dir sine_long $sh [concat $base 512]
puts $ex "sine_long          sndr exit 1"
write_codes $dir sine_high $sh [lreplace $base 2000 2000 1024]
puts $ex "sine_high          sndr exit 1"
write_codes $dir sine_negative $sh [lreplace $base 2000 2000 -1]
puts $ex "sine_negative      sndr exit 1"
write_codes $dir sine_bits "# sine n $n cycles 127 bits 12" $base
puts $ex "sine_bits          sndr exit 1"
write_codes $dir sine_wrong_bin "# sine n $n cycles 125 bits 10" $base
puts $ex "sine_wrong_bin     sndr exit 1"
write_codes $dir sine_not_pow2 "# sine n 4000 cycles 127 bits 10" [lrange $base 0 3999]
puts $ex "sine_not_pow2      sndr exit 1"
write_codes $dir sine_bin_range "# sine n $n cycles 2048 bits 10" $base
puts $ex "sine_bin_range     sndr exit 1"
write_codes $dir sine_as_ramp [ramp_header $n] $base
puts $ex "sine_as_ramp       sndr exit 1"

# ramps: the ideal one at the model's 16 samples a code with 48 of each end code (16448 codes); the shaped
# ones at 8 a code with 24 of each end code (8224 codes), which keeps every designed INL a whole sample
puts $ex "# ramp of equal codes"
set t [ramp_design 48 16]
write_codes $dir ramp_ideal [ramp_header 16448] [ramp_codes $t 48]
expect $ex ramp_ideal inl [ramp_exact $t] {inl_lsb dnl_lsb missing_codes} 0.001

puts $ex "# quadratic bow of 0.75 LSB"
set t [ramp_design 24 8 bow]
set c [ramp_codes $t 24]
write_codes $dir ramp_bow [ramp_header [llength $c]] $c
expect $ex ramp_bow inl [ramp_exact $t] {inl_lsb inl_max_lsb inl_min_lsb dnl_lsb missing_codes} 0.001

puts $ex "# S-shapes: +0.75 LSB low, -0.5 LSB high, and +0.5 low, -0.75 high"
set t [ramp_design 24 8 s_a]
set c [ramp_codes $t 24]
write_codes $dir ramp_s_a [ramp_header [llength $c]] $c
expect $ex ramp_s_a inl [ramp_exact $t] {inl_lsb inl_max_lsb inl_min_lsb} 0.001
set t [ramp_design 24 8 s_b]
set c [ramp_codes $t 24]
write_codes $dir ramp_s_b [ramp_header [llength $c]] $c
expect $ex ramp_s_b inl [ramp_exact $t] {inl_lsb inl_max_lsb inl_min_lsb} 0.001

puts $ex "# code 300 wide (+0.5), 700 narrow (-0.75), 900 wide (+0.25); then the same mirrored to codes 723, 323, 123"
set t [ramp_design 24 8]
for {set k 301} {$k <= 700} {incr k} { dict incr t $k 4 }
for {set k 701} {$k <= 900} {incr k} { dict incr t $k -2 }
set c [ramp_codes $t 24]
write_codes $dir ramp_dnl_a [ramp_header [llength $c]] $c
expect $ex ramp_dnl_a inl [ramp_exact $t] {inl_lsb inl_max_lsb inl_min_lsb dnl_lsb dnl_max_lsb dnl_min_lsb} 0.001
set t [ramp_design 24 8]
for {set k 124} {$k <= 323} {incr k} { dict incr t $k 2 }
for {set k 324} {$k <= 723} {incr k} { dict incr t $k -4 }
set c [ramp_codes $t 24]
write_codes $dir ramp_dnl_b [ramp_header [llength $c]] $c
expect $ex ramp_dnl_b inl [ramp_exact $t] {inl_lsb inl_max_lsb inl_min_lsb dnl_lsb dnl_max_lsb dnl_min_lsb} 0.001

puts $ex "# code 500 missing (DNL -1), code 501 twice as wide"
set t [ramp_design 24 8]
dict incr t 501 -8
set c [ramp_codes $t 24]
write_codes $dir ramp_missing_code [ramp_header [llength $c]] $c
expect $ex ramp_missing_code inl [ramp_exact $t] {inl_lsb inl_min_lsb dnl_lsb dnl_max_lsb dnl_min_lsb missing_codes} 0.001

# refused ramps: 4 samples a code, the coarsest accepted; the first case passes
puts $ex "# ramp of 4 samples a code, accepted"
set t [ramp_design 12 4]
set base [ramp_codes $t 12]
set rn [llength $base]
write_codes $dir ramp_coarse_ok [ramp_header $rn] $base
expect $ex ramp_coarse_ok inl [ramp_exact $t] {inl_lsb dnl_lsb missing_codes} 0.001

puts $ex "# refused ramp records"
puts $ex "ramp_missing       inl  exit 1"
write_codes $dir ramp_garbled [ramp_header $rn] [lreplace $base 2000 2000 "5 00"]
puts $ex "ramp_garbled       inl  exit 1"
write_codes $dir ramp_short [ramp_header $rn] [lrange $base 0 end-1]
puts $ex "ramp_short         inl  exit 1"
write_codes $dir ramp_high [ramp_header $rn] [lreplace $base end end 1024]
puts $ex "ramp_high          inl  exit 1"
write_codes $dir ramp_bits [ramp_header $rn -0.7035 0.7035 8] $base
puts $ex "ramp_bits          inl  exit 1"
write_codes $dir ramp_falling [ramp_header $rn] [lreverse $base]
puts $ex "ramp_falling       inl  exit 1"
write_codes $dir ramp_header_falls [ramp_header $rn 0.7035 -0.7035] $base
puts $ex "ramp_header_falls  inl  exit 1"
write_codes $dir ramp_garbled_header [ramp_header $rn -0.7O35] $base
puts $ex "ramp_garbled_header inl exit 1"
write_codes $dir ramp_no_low [ramp_header [expr {$rn - 12}]] [lrange $base 12 end]
puts $ex "ramp_no_low        inl  exit 1"
write_codes $dir ramp_no_high [ramp_header [expr {$rn - 12}]] [lrange $base 0 end-12]
puts $ex "ramp_no_high       inl  exit 1"
set t [ramp_design 6 2]
set c [ramp_codes $t 6]
write_codes $dir ramp_too_coarse [ramp_header [llength $c]] $c
puts $ex "ramp_too_coarse    inl  exit 1"
write_codes $dir ramp_as_sine "# sine n $rn cycles 127 bits 10" $base
puts $ex "ramp_as_sine       inl  exit 1"
close $ex
