# ----------------------------------------------------------------------
# cells.tcl    Controller cell count in Yosys alone
# ----------------------------------------------------------------------

yosys -import

# SELRA_M pairs, sky130_fd_sc_hd at tt: registers by dfflibmap, logic by abc
set m   $::env(SELRA_M)
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

read_slang rtl/selra_est.sv rtl/selra_dec.sv rtl/selra_ctrl.sv --top selra_ctrl -G M=$m
synth -top selra_ctrl
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean
tee -q -o build/cells/stat_m$m.txt stat -liberty $lib

set fh [open build/cells/stat_m$m.txt r]
set text [read $fh]
close $fh
if {![regexp -line {^\s*(\d+)\s+\S+\s+cells\s*$} $text -> n]} {
    puts "cells: no count for M = $m"
    exit 1
}
puts "selra_ctrl, M = $m: $n cells"
