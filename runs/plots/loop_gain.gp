# ----------------------------------------------------------------------
# loop_gain.gp    MDAC differential loop gain, magnitude and phase
# ----------------------------------------------------------------------

# set by runs/plots.tcl: transfer, hold, amplify (data files), their titles tt_, th_, ta_, and out
set terminal pngcairo size 720,500 font "Sans,9"
set output out

set multiplot layout 2,1 title "MDAC differential loop gain at tt, extracted core (mdac_loop)" noenhanced
set logscale x
set format x "10^{%T}"
set xrange [1e3:1e10]
set grid
set key top right

set ylabel "|T| (dB)"
set yrange [-60:80]
plot transfer using 1:2 with lines lw 1.5 lc rgb "#2060c0" title tt_, \
     hold     using 1:2 with lines lw 1.5 lc rgb "#30a040" title th_, \
     amplify  using 1:2 with lines lw 1.5 lc rgb "#c03020" title ta_

set xlabel "frequency (Hz)"
set ylabel "phase of T (deg)"
set yrange [-270:45]
set ytics 45
plot transfer using 1:3 with lines lw 1.5 lc rgb "#2060c0" notitle, \
     hold     using 1:3 with lines lw 1.5 lc rgb "#30a040" notitle, \
     amplify  using 1:3 with lines lw 1.5 lc rgb "#c03020" notitle
unset multiplot
