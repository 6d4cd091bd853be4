# ----------------------------------------------------------------------
# spectrum.gp    Output spectrum of the model's sine record
# ----------------------------------------------------------------------

# set by runs/plots.tcl: data, out, sndr, thd
set terminal pngcairo size 720,400 font "Sans,9"
set output out

set title sprintf("Model output spectrum at tt, -1 dBFS sine, 4,096 conversions: SNDR %s dB, THD %s dB", sndr, thd)
set xlabel "frequency (kHz)"
set ylabel "power (dBFS)"
set xrange [0:125]
set yrange [-140:5]
set grid
unset key

plot data using 1:(-140):(0):($2 + 140) with vectors nohead lw 1 lc rgb "#2060c0"
