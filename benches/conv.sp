* conv: the whole Selra converter on transistors, with the controller acting through d_cosim (Icarus).
* The supply ramps from 0 in 10 ns; the controller, held in reset for 1 us, then waits its counted start-up,
* estimates beta (cal mode, first bit forced both ways, search with the phases stopped, twice), loads the
* weights and converts from the time conv rises (t_conv). Eleven conversions follow, one every 4 us:
*   0 V, +0.68 V (the line's two points), -0.60, -0.36, -0.12, +0.12, +0.36, +0.60 V (the six levels),
*   then +0.75 V, -0.75 V and 0 V (clipping and recovery, design review R4; outside err_lsb).
* Each level is applied 2 us before its conversion samples, through 1 kohm a side.
* The controller's top (benches/conv_ctrl.sv, built by `make conv`) writes conv_results.txt in the run folder;
* benches/conv_post.tcl reads it and prints err_lsb and beta. This deck prints power_mw: the supply and the
* references, averaged over the eleven conversions.
.include ../cells/selra_adc.spice

.param t_conv=80u
.param tc=4u
* level i (differential volts) is applied from t_conv + (i - 0.5) tc
.param v0=0 v1=0.68 v2=-0.60 v3=-0.36 v4=-0.12 v5=0.12 v6=0.36 v7=0.60 v8=0.75 v9=-0.75 v10=0

* Supply: 10 ns ramp through 1 ohm of wiring; one rail for analog and kit cells
vsup vsrc 0 pwl(0 0 10n {vdd})
rsup vsrc vdd 1
* References through 50 ohm (bench sources); decoupled inside the IP
vcms vcmsrc 0 0.85
rcms vcmsrc vcm 50
vrps vrpsrc 0 1.20
rrps vrpsrc vrefp 50
vrns vrnsrc 0 0.50
rrns vrnsrc vrefn 50
* Clock: 4 MHz, 1 ns edges, 50 ohm source; the first rising edge at 250 ns
vclks clksrc 0 pulse(0 {vdd} 250n 1n 1n 124n 250n)
rclks clksrc clk 50
* Inputs: each level held through its conversion, 1 ns edges, 1 kohm a side
vinps vinpsrc 0 pwl(0 0.85
+ {t_conv-0.5*tc} {0.85+v0/2} {t_conv+0.5*tc} {0.85+v0/2} {t_conv+0.5*tc+1n} {0.85+v1/2}
+ {t_conv+1.5*tc} {0.85+v1/2} {t_conv+1.5*tc+1n} {0.85+v2/2} {t_conv+2.5*tc} {0.85+v2/2} {t_conv+2.5*tc+1n} {0.85+v3/2}
+ {t_conv+3.5*tc} {0.85+v3/2} {t_conv+3.5*tc+1n} {0.85+v4/2} {t_conv+4.5*tc} {0.85+v4/2} {t_conv+4.5*tc+1n} {0.85+v5/2}
+ {t_conv+5.5*tc} {0.85+v5/2} {t_conv+5.5*tc+1n} {0.85+v6/2} {t_conv+6.5*tc} {0.85+v6/2} {t_conv+6.5*tc+1n} {0.85+v7/2}
+ {t_conv+7.5*tc} {0.85+v7/2} {t_conv+7.5*tc+1n} {0.85+v8/2} {t_conv+8.5*tc} {0.85+v8/2} {t_conv+8.5*tc+1n} {0.85+v9/2}
+ {t_conv+9.5*tc} {0.85+v9/2} {t_conv+9.5*tc+1n} {0.85+v10/2})
rinps vinpsrc vinp 1k
vinns vinnsrc 0 pwl(0 0.85
+ {t_conv-0.5*tc} {0.85-v0/2} {t_conv+0.5*tc} {0.85-v0/2} {t_conv+0.5*tc+1n} {0.85-v1/2}
+ {t_conv+1.5*tc} {0.85-v1/2} {t_conv+1.5*tc+1n} {0.85-v2/2} {t_conv+2.5*tc} {0.85-v2/2} {t_conv+2.5*tc+1n} {0.85-v3/2}
+ {t_conv+3.5*tc} {0.85-v3/2} {t_conv+3.5*tc+1n} {0.85-v4/2} {t_conv+4.5*tc} {0.85-v4/2} {t_conv+4.5*tc+1n} {0.85-v5/2}
+ {t_conv+5.5*tc} {0.85-v5/2} {t_conv+5.5*tc+1n} {0.85-v6/2} {t_conv+6.5*tc} {0.85-v6/2} {t_conv+6.5*tc+1n} {0.85-v7/2}
+ {t_conv+7.5*tc} {0.85-v7/2} {t_conv+7.5*tc+1n} {0.85-v8/2} {t_conv+8.5*tc} {0.85-v8/2} {t_conv+8.5*tc+1n} {0.85-v9/2}
+ {t_conv+9.5*tc} {0.85-v9/2} {t_conv+9.5*tc+1n} {0.85-v10/2})
rinns vinnsrc vinn 1k
* Input pad and column wiring outside the IP
cinp vinp 0 100f
cinn vinn 0 100f
* Bias power-down held low through a resistor
rpd pd 0 10k

* The converter
xadc vdd 0 vinp vinn vcm vrefp vrefn clk pd run samp step rstc calm force fval q qb selra_adc

* Controller: reset released at 1 us; conversions requested from t_conv
vrst rstsrc 0 pwl(0 0 1u 0 1.001u 1.8)
vconv convsrc 0 pwl(0 0 {t_conv-300n} 0 {t_conv-299n} 1.8)
aa2d [clk rstsrc convsrc q] [dclk drst dconv dq] a2d
.model a2d adc_bridge in_low=0.6 in_high=1.1 rise_delay=50p fall_delay=50p
* din, MSB first: clk rst_n conv q (see benches/conv_ctrl.sv)
actl [dclk drst dconv dq] [drun dsamp dstep drstc dcalm dforce dfval] ctl
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/conv_ctrl.vvp"]
* The controller's outputs enter the analog top as logic levels with 0.5 ns edges; inside, kit latches and
* gates (selra_swdrv, selra_clkgen) take them
ad2a [drun dsamp dstep drstc dcalm dforce dfval] [run samp step rstc calm force fval] d2a
.model d2a dac_bridge out_low=0 out_high=1.8 out_undef=0 t_rise=0.5n t_fall=0.5n

.control
set num_threads=1
save vsrc vcmsrc vrpsrc vrnsrc vsup#branch vcms#branch vrps#branch vrns#branch
* t_conv and the eleven conversions of 4 us after it (keep in step with .param t_conv and tc)
let t0 = 80e-6
let t1 = t0 + 11 * 4e-6
tran 2n 125u 0 4n
let psup = -v(vsrc)*vsup#branch
let pref = -v(vcmsrc)*vcms#branch - v(vrpsrc)*vrps#branch - v(vrnsrc)*vrns#branch
let ptot = psup + pref
meas tran pavg avg ptot from=$&t0 to=$&t1
let pmw = pavg*1000
echo "power_mw = $&pmw"
.endc
.end
