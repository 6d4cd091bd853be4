* conv: the whole Selra converter on transistors, with the controller acting through d_cosim (Icarus).
* The supply ramps from 0 in 10 ns; the controller, held in reset for 1 us, then waits its counted start-up,
* estimates beta (cal mode, first bit forced both ways, search with the phases stopped, twice or more until
* two agree), loads the weights and converts. Eleven conversions follow, one every 4 us:
*   0 V, +0.68 V (the line's two points), -0.60, -0.36, -0.12, +0.12, +0.36, +0.60 V (the six levels),
*   then +0.75 V, -0.75 V and 0 V (clipping and recovery, design review R4; outside err_lsb).
* Each level is applied 2 us before its conversion samples, through 1 kohm a side, as the controller's top
* names it (so the schedule holds however many estimations were needed).
* The controller's top (benches/conv_ctrl.sv, built by `make conv`) writes conv_results.txt in the run folder;
* benches/conv_post.tcl reads it and prints err_lsb and beta. This deck prints power_mw: the supply and the
* references, averaged over the eleven conversions.
.include ../cells/selra_adc.spice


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
* Inputs: the level the controller's top names (lvl, 4 bits through bridges) is applied half a conversion
* before it is sampled, through 1 kohm a side; the bridges' 0.5 ns edges are the inputs' edges. Level i:
.param v0=0 v1=0.68 v2=-0.60 v3=-0.36 v4=-0.12 v5=0.12 v6=0.36 v7=0.60 v8=0.75 v9=-0.75 v10=0
bvinps vinpsrc 0 v = 0.85 + 0.5 * lvlv(v(l3), v(l2), v(l1), v(l0))
bvinns vinnsrc 0 v = 0.85 - 0.5 * lvlv(v(l3), v(l2), v(l1), v(l0))
.func lvlv(a, b, c, d) {sel(8 * (a > 0.9) + 4 * (b > 0.9) + 2 * (c > 0.9) + (d > 0.9))}
.func sel(i) {i < 0.5 ? v0 : i < 1.5 ? v1 : i < 2.5 ? v2 : i < 3.5 ? v3 : i < 4.5 ? v4 : i < 5.5 ? v5 :
+ i < 6.5 ? v6 : i < 7.5 ? v7 : i < 8.5 ? v8 : i < 9.5 ? v9 : v10}
rinps vinpsrc vinp 1k
rinns vinnsrc vinn 1k
* Input pad and column wiring outside the IP
cinp vinp 0 100f
cinn vinn 0 100f
* Bias power-down held low through a resistor
rpd pd 0 10k

* The converter
xadc vdd 0 vinp vinn vcm vrefp vrefn clk pd run samp step rstc calm force fval q qb selra_adc

* Controller: reset released at 1 us; conversions requested from then on (they start once beta is in use)
vrst rstsrc 0 pwl(0 0 1u 0 1.001u 1.8)
vconv convsrc 0 pwl(0 0 1u 0 1.001u 1.8)
aa2d [clk rstsrc convsrc q] [dclk drst dconv dq] a2d
.model a2d adc_bridge in_low=0.6 in_high=1.1 rise_delay=50p fall_delay=50p
* din, MSB first: clk rst_n conv q (see benches/conv_ctrl.sv)
actl [dclk drst dconv dq] [drun dsamp dstep drstc dcalm dforce dfval dl3 dl2 dl1 dl0 dwin ddone] ctl
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/conv_ctrl.vvp"]
* The controller's outputs enter the analog top as logic levels with 0.5 ns edges; inside, kit latches and
* gates (selra_swdrv, selra_clkgen) take them
ad2a [drun dsamp dstep drstc dcalm dforce dfval] [run samp step rstc calm force fval] d2a
* bench schedule from the controller's top: level index, power window, end of the run
ad2s [dl3 dl2 dl1 dl0 dwin ddone] [l3 l2 l1 l0 win done] d2a
.model d2a dac_bridge out_low=0 out_high=1.8 out_undef=0 t_rise=0.5n t_fall=0.5n

.control
set num_threads=1
save vsrc vcmsrc vrpsrc vrnsrc vsup#branch vcms#branch vrps#branch vrns#branch win done
* the run ends when the schedule's eleven conversions are done (about 125 us when the first two
* estimations agree; each repeated estimation adds about 31 us; 250 us at most)
stop when v(done) > 0.9
tran 2n 250u 0 4n
meas tran t0 when v(win) = 0.9 rise = 1
meas tran t1 when v(win) = 0.9 fall = 1
let psup = -v(vsrc)*vsup#branch
let pref = -v(vcmsrc)*vcms#branch - v(vrpsrc)*vrps#branch - v(vrnsrc)*vrns#branch
let ptot = psup + pref
meas tran pavg avg ptot from=$&t0 to=$&t1
let pmw = pavg*1000
echo "power_mw = $&pmw"
.endc
.end
