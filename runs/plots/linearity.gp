# ----------------------------------------------------------------------
# linearity.gp    DNL and INL of the model's ramp record
# ----------------------------------------------------------------------

# set by runs/plots.tcl: dnl, inl, out, dnl_lsb, inl_lsb
set terminal pngcairo size 720,480 font "Sans,9"
set output out

set multiplot layout 2,1 title "Model linearity at tt, endpoint line, 8 ramp conversions an LSB"
set grid
unset key
set xrange [0:1023]
set ylabel "DNL (LSB)"
set yrange [-0.5:0.5]
set title sprintf("DNL, largest %s LSB", dnl_lsb)
plot dnl using 1:2 with lines lw 1 lc rgb "#2060c0"

set xlabel "code"
set ylabel "INL (LSB)"
set yrange [-1:1]
set title sprintf("INL, largest %s LSB", inl_lsb)
plot inl using 1:2 with lines lw 1 lc rgb "#c03020"
unset multiplot
