# ----------------------------------------------------------------------
# tt_params.tcl    Writes the typed-in tt parameter case
# ----------------------------------------------------------------------

# Figures typed in from mdac_step's print-out at tt (Selra MDAC offset under mismatch, section 1) and
# ota_dc's gain at tt; the other scalars are the example values of the parameter file's format.
set beta_eff  1.844281
set offset_mv -0.0099
set dac_gain  1.0007
set vref      0.70
set gain_mid  64.9          ;# dB, incremental, at zero output
set gain_edge 63.1          ;# dB, at +-0.7 V differential

# steps on the line y' = b y + c + g D of those figures: {Y D FIRST}
set inputs {{0.55 1 1} {-0.60 -1 1} {0.42 1 0} {-0.45 -1 0} {0.68 1 0} {-0.66 -1 0}}

# incremental gain as a parabola in dB; G is the integral of 1/A (Simpson, 200 panels)
proc inv_gain {v} {
    global gain_mid gain_edge
    set db [expr {$gain_mid - ($gain_mid - $gain_edge) * ($v / 0.7) ** 2}]
    return [expr {10.0 ** (-$db / 20.0)}]
}
proc ota_g {v} {
    set n 200
    set dx [expr {$v / $n}]
    set s [expr {[inv_gain 0.0] + [inv_gain $v]}]
    for {set i 1} {$i < $n} {incr i} {
        set s [expr {$s + ($i % 2 ? 4.0 : 2.0) * [inv_gain [expr {$i * $dx}]]}]
    }
    return [expr {$s * $dx / 3.0}]
}

# ----------------------------------------------------------------------
# File
# ----------------------------------------------------------------------

# one parameter file: the tt case, or the same with every step's slope set to beta
proc write_case {name title beta_eff} {
    global offset_mv dac_gain vref inputs
    set c [expr {$offset_mv * 1e-3 * (1.0 - $beta_eff)}]
    set g [expr {-$dac_gain * ($beta_eff - 1.0) * $vref}]
    set fh [open [file join [file dirname [info script]] $name] w]
    puts $fh "# ----------------------------------------------------------------------"
    puts $fh "# $name    $title"
    puts $fh "# ----------------------------------------------------------------------"
    puts $fh ""
    puts $fh "# Written by tt_params.tcl: typed in from printed figures, not a block simulation."
    puts $fh ""
    puts $fh [format "%-15s %s" corner tt]
    puts $fh [format "%-15s %s" sample 0]
    puts $fh [format "%-15s %s" vref 0.70]
    puts $fh [format "%-15s %s" beta_eff $beta_eff]
    puts $fh [format "%-15s %s" cp_over_cf 0.12]
    puts $fh [format "%-15s %s" phase_ns 131.51]
    puts $fh [format "%-15s %s" slew_step_v 0.57]
    puts $fh [format "%-15s %s" slew_ns 9.78]
    puts $fh [format "%-15s %s" tau_ns 7.822]
    puts $fh [format "%-15s %s" comp_offset_mv 0.89]
    puts $fh [format "%-15s %s" sigma_samp_uv 140]
    puts $fh [format "%-15s %s" sigma_track_uv 190]
    puts $fh [format "%-15s %s" sigma_amp_uv 120]
    puts $fh ""
    puts $fh "# Y D FIRST Y1"
    foreach s $inputs {
        lassign $s y d f
        puts $fh [format "step  %+.6f %+d %d %+.6f" $y $d $f [expr {$beta_eff * $y + $c + $g * $d}]]
    }
    puts $fh ""
    puts $fh "# VO VI"
    for {set i -7} {$i <= 7} {incr i} {
        set v [expr {$i / 10.0}]
        puts $fh [format "ota   %+.2f %+.6e" $v [ota_g $v]]
    }
    close $fh
}

write_case tt_params.txt "Model parameters at tt, a test case" $beta_eff
# a stage of slope 2.05, outside the search window 1.70..1.95: the estimation must give up
write_case steep_params.txt "A stage outside the search window, a test case" 2.05
