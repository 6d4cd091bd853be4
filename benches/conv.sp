*-----------------------------------------------------------------------
* conv.sp    Whole converter on transistors with its controller
*-----------------------------------------------------------------------
.include ../cells/selra_adc.spice

*-----------------------------------------------------------------------
* Supply, references, clock
*-----------------------------------------------------------------------
* one rail for analog and kit cells, ramped in tramp through 1 ohm of wiring
.param tramp=10n
vsup   vsrc    0  pwl(0 0 {tramp} {vdd})
rsup   vsrc    vdd    1

* bench references through 50 ohm, decoupled inside the IP
vcms   vcmsrc  0  0.85
rcms   vcmsrc  vcm    50
vrps   vrpsrc  0  1.20
rrps   vrpsrc  vrefp  50
vrns   vrnsrc  0  0.50
rrns   vrnsrc  vrefn  50

* 4 MHz, 1 ns edges, 50 ohm source; first rising edge at 250 ns
vclks  clksrc  0  pulse(0 {vdd} 250n 1n 1n 124n 250n)
rclks  clksrc  clk    50

*-----------------------------------------------------------------------
* Input levels
*-----------------------------------------------------------------------
* The controller's top names the level of the next conversion (lvl, 4 bits) half a conversion before it
* samples; it reaches the input through 1 kohm a side with the bridges' 0.5 ns edges.
* line points 0 V and +0.68 V; each overload (+-0.75 V) is followed by the opposite extreme level, which
* must land on the line after the reset cycle; then the other four levels
.param v0=0 v1=0.68 v2=0.75 v3=-0.60 v4=-0.75 v5=0.60 v6=-0.36 v7=-0.12 v8=0.12 v9=0.36
.func lvlv(a, b, c, d) {sel(8 * (a > 0.5*vdd) + 4 * (b > 0.5*vdd) + 2 * (c > 0.5*vdd) + (d > 0.5*vdd))}
.func sel(i) {i < 0.5 ? v0 : i < 1.5 ? v1 : i < 2.5 ? v2 : i < 3.5 ? v3 : i < 4.5 ? v4 : i < 5.5 ? v5 :
+ i < 6.5 ? v6 : i < 7.5 ? v7 : i < 8.5 ? v8 : v9}
bvinps vinpsrc 0  v = 0.85 + 0.5 * lvlv(v(l3), v(l2), v(l1), v(l0))
bvinns vinnsrc 0  v = 0.85 - 0.5 * lvlv(v(l3), v(l2), v(l1), v(l0))
rinps  vinpsrc vinp   1k
rinns  vinnsrc vinn   1k

* pad and column wiring outside the IP
cinp   vinp    0  100f
cinn   vinn    0  100f

* bias power-down held low through a resistor
rpd    pd      0  10k

*-----------------------------------------------------------------------
* Converter
*-----------------------------------------------------------------------
xadc vdd 0 vinp vinn vcm vrefp vrefn clk pd run1 run2 samp1 step1 cal1 step2 rst2 d2 q qb selra_adc

*-----------------------------------------------------------------------
* Controller (d_cosim, Icarus)
*-----------------------------------------------------------------------
* reset and the conversion request rise after the supply passes 90%, mid clock-low so that no clock
* edge races them (whole microseconds are clock rises)
.param trst={0.4u + 0.9*tramp}
vrst   rstsrc  0  pwl(0 0 {trst} 0 {trst+1n} {vdd})
vconv  convsrc 0  pwl(0 0 {trst} 0 {trst+1n} {vdd})

* levels at the corner's supply: thresholds a third and two thirds of vdd, outputs to vdd
aa2d [clk rstsrc convsrc q] [dclk drst dconv dq] a2d
.model a2d adc_bridge in_low={vdd/3} in_high={2*vdd/3} rise_delay=50p fall_delay=50p

* din [clk rst_n conv q], dout [run1 run2 samp1 step1 cal1 step2 rst2 d2 l3 l2 l1 l0 win done]
actl [dclk drst dconv dq] [drun1 drun2 dsamp1 dstep1 dcal1 dstep2 drst2 dd2 dl3 dl2 dl1 dl0 dwin ddone] ctl
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/conv_ctrl.vvp"]

* controls enter the analog top as logic levels with 0.5 ns edges, where kit gates take them
ad2a [drun1 drun2 dsamp1 dstep1 dcal1 dstep2 drst2 dd2] [run1 run2 samp1 step1 cal1 step2 rst2 d2] d2a
ad2s [dl3 dl2 dl1 dl0 dwin ddone] [l3 l2 l1 l0 win done] d2a
.model d2a dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=0.5n t_fall=0.5n

*-----------------------------------------------------------------------
* Run
*-----------------------------------------------------------------------
.control
set num_threads=1
save vsrc vcmsrc vrpsrc vrnsrc vsup#branch vcms#branch vrps#branch vrns#branch win done

* Gear integration, a 3 fC charge tolerance, a 4 ns maximum step and KLU, chosen by whole runs at every
* corner (doc/numerics_overload.md): each decoded value lies within one 12-bit code of the tightest
* setting's (1 fC, 4 ns) and each estimate within 2^-10 of it. At ngspice's default 10 fC the held
* StrongARM's outputs (about 11 fC of swing) jumped to the other state in one step at ff_cold and -0.75 V
* read code 138 (design notes 9.14). A 20 ns step broke an estimate at ff_cold and trtol 7 moved a value
* by 105 codes at tt (doc/numerics.md).
option method=gear chgtol=3e-15 klu

* schedule, cycles of 250 ns (the run stops when done rises)
*   reset 1.6 stopped, start-up wait 24
*   two estimations of one pair each: 2 x 32 active, 2 x 171 stopped
*   resume 4, weights 56 stopped, resume 4
*   ten conversions: 160
* 256 active and 400 stopped cycles, 164 us
stop when v(done) > 0.9
tran 2n 250u 0 4n

* power over the conversions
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
