#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# model_meas.tcl    SNDR and INL of the model's code records
# ----------------------------------------------------------------------

namespace eval modelmeas {
    variable bits      10
    variable code_max  1023
    variable harmonics {2 3 4 5 6 7 8 9}
    # full-scale sine amplitude, codes
    variable fs_amp    512.0
    # a mean code width below 4 samples reads DNL no finer than 0.25 LSB
    variable min_width 4.0
}

proc modelmeas::fail {msg} {
    puts stderr "model_meas: $msg"
    exit 1
}

# ----------------------------------------------------------------------
# Reading the record
# ----------------------------------------------------------------------

proc modelmeas::number {path word what} {
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $word]} {
        fail "$path line 1: $what '$word' is not a number"
    }
    return $word
}

# Header fields and the codes of a sine or ramp record
proc modelmeas::read_record {path kind} {
    variable bits
    variable code_max

    if {![file readable $path]} { fail "no record file $path" }
    set fh [open $path r]
    if {[gets $fh header] < 0} {
        close $fh
        fail "$path is empty"
    }

    # header
    set w [regexp -all -inline {\S+} $header]
    set rec [dict create kind $kind]
    if {$kind eq "sine"} {
        set form {# sine n N cycles J bits B}
        set ok [expr {[llength $w] == 8 && [lindex $w 0] eq "#" && [lindex $w 1] eq "sine"
                      && [lindex $w 2] eq "n" && [lindex $w 4] eq "cycles" && [lindex $w 6] eq "bits"}]
        set ints {n 3 cycles 5 bits 7}
    } else {
        set form {# ramp n COUNT from V to V bits B}
        set ok [expr {[llength $w] == 10 && [lindex $w 0] eq "#" && [lindex $w 1] eq "ramp"
                      && [lindex $w 2] eq "n" && [lindex $w 4] eq "from" && [lindex $w 6] eq "to"
                      && [lindex $w 8] eq "bits"}]
        set ints {n 3 bits 9}
    }
    if {!$ok} {
        close $fh
        fail "$path line 1: '$header' is not a $kind header ($form)"
    }
    foreach {key i} $ints {
        set x [lindex $w $i]
        if {![regexp {^\d+$} $x]} {
            close $fh
            fail "$path line 1: $key '$x' is not a whole number"
        }
        dict set rec $key [scan $x %d]
    }
    if {$kind eq "ramp"} {
        dict set rec from [number $path [lindex $w 5] from]
        dict set rec to   [number $path [lindex $w 7] to]
    }
    if {[dict get $rec bits] != $bits} {
        close $fh
        fail "$path line 1: record of [dict get $rec bits] bits, the converter's code has $bits"
    }

    # codes
    set codes {}
    set line_no 1
    while {[gets $fh line] >= 0} {
        incr line_no
        set word [string trim $line]
        if {$word eq ""} continue
        if {![regexp {^-?\d+$} $word]} {
            close $fh
            fail "$path line $line_no: '$line' is not a code"
        }
        set c [scan $word %d]
        if {$c < 0 || $c > $code_max} {
            close $fh
            fail "$path line $line_no: code $c outside 0..$code_max"
        }
        lappend codes $c
    }
    close $fh
    set n [dict get $rec n]
    if {[llength $codes] != $n} { fail "$path holds [llength $codes] codes, its header gives $n" }
    dict set rec codes $codes
    return $rec
}

# ----------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------

# Radix-2 decimation-in-time FFT, X_k = sum x_n exp(-2 pi i k n / N); returns {re im}
proc modelmeas::fft {re im} {
    set n [llength $re]
    set pi2 [expr {8.0 * atan(1.0)}]
    set cw {}
    set sw {}
    for {set m 0} {$m < $n / 2} {incr m} {
        lappend cw [expr {cos($pi2 * $m / $n)}]
        lappend sw [expr {-sin($pi2 * $m / $n)}]
    }

    # bit-reversed order
    set j 0
    for {set i 0} {$i < $n - 1} {incr i} {
        if {$i < $j} {
            set t [lindex $re $i]; lset re $i [lindex $re $j]; lset re $j $t
            set t [lindex $im $i]; lset im $i [lindex $im $j]; lset im $j $t
        }
        set m [expr {$n >> 1}]
        while {$j & $m} {
            set j [expr {$j ^ $m}]
            set m [expr {$m >> 1}]
        }
        set j [expr {$j | $m}]
    }

    # butterflies
    for {set len 2} {$len <= $n} {set len [expr {2 * $len}]} {
        set half [expr {$len / 2}]
        set stride [expr {$n / $len}]
        for {set k 0} {$k < $half} {incr k} {
            set wr [lindex $cw [expr {$k * $stride}]]
            set wi [lindex $sw [expr {$k * $stride}]]
            for {set i $k} {$i < $n} {incr i $len} {
                set p  [expr {$i + $half}]
                set xr [lindex $re $p]
                set xi [lindex $im $p]
                set tr [expr {$wr * $xr - $wi * $xi}]
                set ti [expr {$wr * $xi + $wi * $xr}]
                set ur [lindex $re $i]
                set ui [lindex $im $i]
                lset re $i [expr {$ur + $tr}]
                lset im $i [expr {$ui + $ti}]
                lset re $p [expr {$ur - $tr}]
                lset im $p [expr {$ui - $ti}]
            }
        }
    }
    return [list $re $im]
}

# One-sided power of bins 0..N/2, as the mean square of the tone each bin holds (A^2/2 for a sine of
# amplitude A). Bin N/2 has no mirror bin, so it counts once: a tone there of amplitude A is A^2.
proc modelmeas::power {codes} {
    set n [llength $codes]
    set im [lrepeat $n 0.0]
    lassign [fft $codes $im] re im
    set half [expr {$n / 2}]
    set p {}
    for {set k 0} {$k <= $half} {incr k} {
        set m2 [expr {([lindex $re $k] ** 2 + [lindex $im $k] ** 2) / double($n) / $n}]
        lappend p [expr {($k == 0 || $k == $half) ? $m2 : 2.0 * $m2}]
    }
    return $p
}

# ----------------------------------------------------------------------
# SNDR of the sine record
# ----------------------------------------------------------------------

proc modelmeas::sndr {path} {
    variable harmonics
    variable fs_amp

    set rec [read_record $path sine]
    set n [dict get $rec n]
    set j [dict get $rec cycles]
    if {$n < 16 || ($n & ($n - 1)) != 0} { fail "$path: $n codes, the FFT needs a power of two of at least 16" }
    set half [expr {$n / 2}]
    if {$j < 1 || $j >= $half} { fail "$path: signal bin $j outside 1..[expr {$half - 1}]" }

    set p [power [dict get $rec codes]]
    set pj [lindex $p $j]

    # noise and distortion: bins 1..N/2 but J
    set noise 0.0
    set spur 0.0
    set spur_bin 0
    for {set k 1} {$k <= $half} {incr k} {
        if {$k == $j} continue
        set pk [lindex $p $k]
        set noise [expr {$noise + $pk}]
        if {$pk > $spur} {
            set spur $pk
            set spur_bin $k
        }
    }
    if {$spur >= $pj} { fail "$path: bin $spur_bin holds more power than the signal bin $j" }
    if {$noise <= 0.0} { fail "$path: no power outside the signal bin" }

    # harmonics folded into 0..N/2
    set hbins {}
    set notes {}
    foreach h $harmonics {
        set m [expr {($h * $j) % $n}]
        if {$m > $half} { set m [expr {$n - $m}] }
        if {$m == 0 || $m == $j} {
            lappend notes "harmonic $h folds onto bin $m and is left out of THD"
        } elseif {$m ni $hbins} {
            lappend hbins $m
        }
    }
    set dist 0.0
    foreach m $hbins { set dist [expr {$dist + [lindex $p $m]}] }
    if {$dist <= 0.0} { fail "$path: no power in the harmonic bins, THD undefined" }

    set sndr [expr {10.0 * log10($pj / $noise)}]
    set amp  [expr {sqrt(2.0 * $pj)}]
    puts [format "sndr_db = %.4f" $sndr]
    puts [format "sfdr_db = %.4f" [expr {10.0 * log10($pj / $spur)}]]
    puts [format "thd_db = %.4f" [expr {10.0 * log10($dist / $pj)}]]
    puts [format "enob = %.4f" [expr {($sndr - 1.76) / 6.02}]]
    puts [format "note: N %d, signal bin %d, amplitude %.3f codes (%.3f dBFS), mean code %.3f" \
              $n $j $amp [expr {20.0 * log10($amp / $fs_amp)}] [expr {sqrt([lindex $p 0])}]]
    puts "note: largest spur in bin $spur_bin, harmonic bins [join $hbins {, }]"
    foreach s $notes { puts "note: $s" }
}

# ----------------------------------------------------------------------
# INL and DNL of the ramp record
# ----------------------------------------------------------------------

# Transfer of the ramp record: a dict of n, width (mean code width, samples), hits (samples of each code),
# dnl (codes 1..1022) and inl (codes 1..1023, against the endpoint line through T_1 and T_1023), LSB
proc modelmeas::curves {path} {
    variable code_max
    variable min_width

    set rec [read_record $path ramp]
    set codes [dict get $rec codes]
    set n [dict get $rec n]
    if {[dict get $rec from] >= [dict get $rec to]} {
        fail "$path: header ramp from [dict get $rec from] to [dict get $rec to] does not rise"
    }
    if {$n < 2} { fail "$path: $n codes, no ramp" }

    # the codes must rise with time (least-squares slope)
    set sum 0.0
    foreach c $codes { set sum [expr {$sum + $c}] }
    set cmean [expr {$sum / $n}]
    set imean [expr {($n - 1) / 2.0}]
    set cov 0.0
    set i 0
    foreach c $codes {
        set cov [expr {$cov + ($i - $imean) * ($c - $cmean)}]
        incr i
    }
    if {$cov <= 0.0} { fail "$path: the codes fall or stay flat along the ramp" }

    # histogram
    set hits [lrepeat [expr {$code_max + 1}] 0]
    foreach c $codes { lset hits $c [expr {[lindex $hits $c] + 1}] }
    if {[lindex $hits 0] == 0} { fail "$path: code 0 never occurs, the first transition is unknown" }
    if {[lindex $hits $code_max] == 0} { fail "$path: code $code_max never occurs, the last transition is unknown" }

    # transition level T_k of code k = hits below k, k = 1..1023
    set t [dict create]
    set below 0
    for {set k 1} {$k <= $code_max} {incr k} {
        incr below [lindex $hits [expr {$k - 1}]]
        dict set t $k $below
    }
    set t_first [dict get $t 1]
    set t_last  [dict get $t $code_max]
    set width [expr {($t_last - $t_first) / double($code_max - 1)}]
    if {$width < $min_width} {
        fail [format "%s: mean code width %.3f samples, below %.1f" $path $width $min_width]
    }

    set dnl {}
    for {set k 1} {$k < $code_max} {incr k} {
        lappend dnl [expr {[lindex $hits $k] / $width - 1.0}]
    }
    set inl {}
    for {set k 1} {$k <= $code_max} {incr k} {
        set line [expr {$t_first + ($k - 1) * $width}]
        lappend inl [expr {([dict get $t $k] - $line) / $width}]
    }
    return [dict create n $n width $width hits $hits dnl $dnl inl $inl]
}

proc modelmeas::inl {path} {
    variable code_max

    set cv [curves $path]
    set hits [dict get $cv hits]
    set width [dict get $cv width]

    # DNL of codes 1..1022
    set dnl_max -1e9
    set dnl_min  1e9
    set missing 0
    set k 1
    foreach d [dict get $cv dnl] {
        if {[lindex $hits $k] == 0} { incr missing }
        if {$d > $dnl_max} { set dnl_max $d; set dnl_max_code $k }
        if {$d < $dnl_min} { set dnl_min $d; set dnl_min_code $k }
        incr k
    }

    # INL of codes 1..1023
    set inl_max -1e9
    set inl_min  1e9
    set k 1
    foreach e [dict get $cv inl] {
        if {$e > $inl_max} { set inl_max $e; set inl_max_code $k }
        if {$e < $inl_min} { set inl_min $e; set inl_min_code $k }
        incr k
    }

    puts [format "inl_lsb = %.4f" [expr {max($inl_max, -$inl_min)}]]
    puts [format "dnl_lsb = %.4f" [expr {max($dnl_max, -$dnl_min)}]]
    puts "missing_codes = $missing"
    puts [format "inl_max_lsb = %.4f" $inl_max]
    puts [format "inl_min_lsb = %.4f" $inl_min]
    puts [format "dnl_max_lsb = %.4f" $dnl_max]
    puts [format "dnl_min_lsb = %.4f" $dnl_min]
    puts [format "note: %d codes, mean width %.3f samples, end codes %d and %d samples" \
              [dict get $cv n] $width [lindex $hits 0] [lindex $hits $code_max]]
    puts "note: INL highest at code $inl_max_code, lowest at code $inl_min_code"
    puts "note: DNL highest at code $dnl_max_code, lowest at code $dnl_min_code"
}

if {[info exists ::argv0] && [file tail $::argv0] eq [file tail [info script]]} {
    if {[llength $::argv] != 2 || [lindex $::argv 0] ni {sndr inl}} {
        modelmeas::fail "usage: model_meas.tcl sndr|inl FILE"
    }
    lassign $::argv what path
    modelmeas::$what $path
}
