# ----------------------------------------------------------------------
# ota_gain.gp    OTA open-loop DC gain against output swing
# ----------------------------------------------------------------------

# set by runs/plots.tcl: data (three blocks: vcm, vcm + 5 mV, vcm - 5 mV), out, gmin
set terminal pngcairo size 720,400 font "Sans,9"
set output out

set title sprintf("OTA open-loop DC gain at tt, extracted (ota_dc): least %s dB", gmin) noenhanced
set xlabel "differential output (V)"
set ylabel "gain (dB)"
set xrange [-0.75:0.75]
set yrange [50:75]
set grid
set key bottom center
set arrow from -0.75,55 to 0.75,55 nohead dt 2 lc rgb "#808080"
set label "55 dB" at -0.72,56 textcolor rgb "#808080"

plot data index 0 using 1:2 with linespoints pt 7 ps 0.6 lc rgb "#2060c0" title "output common mode at vcm", \
     data index 1 using 1:2 with linespoints pt 5 ps 0.5 lc rgb "#c03020" title "vcm + 5 mV", \
     data index 2 using 1:2 with linespoints pt 9 ps 0.6 lc rgb "#30a040" title "vcm - 5 mV"
