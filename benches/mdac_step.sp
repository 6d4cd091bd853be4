*-----------------------------------------------------------------------
* mdac_step.sp    One multiply step of the MDAC
*-----------------------------------------------------------------------
.include ../cells/selra_adc.spice

* Residues are read to about 10 uV. At reltol = 1e-3 Newton leaves
* millivolts, and one step of a trial run did not multiply at all.
* KLU cut the run time by a quarter with the same time points
.options reltol=1e-4 method=gear klu

*-----------------------------------------------------------------------
* Schedule
*-----------------------------------------------------------------------
* Clock rise k at tk + k*tc and fall k tf later. The controller's
* registers change dc after the edge of their group: run1, samp1, step1,
* cal1 after the rise, run2, step2, rst2, d2 after the fall.
*   k0..k6    sample cycles at +0.34 V: bias and common mode settle
*   k7..k12   +0.02 V: sample, stretched step (D +1), steps D -1, -1, -1
*   k13..k18  -0.02 V: sample, stretched step (D -1), steps D +1, +1, +1
*   k19..k21  +0.68 V: sample, steps D +1, +1
*   k22..k24  -0.68 V: sample, steps D -1, -1
*   k25       reset
* A stretched step masks the next clock rise and fall (k9, k15), so its
* phi2 lasts a period longer and no register changes in the masked
* cycle. The output common mode needs about 2.5 us of running phases
* after power-up to come within 5 mV; reset cycles pin the outputs and
* do not settle it. Each sample cycle's phi1 clears X and the outputs as
* a reset cycle would, so no reset cycle is spent between conversions.
.param tc = 250n
.param tk = 250n
.param tf = 125n
.param dc = 1n
.param te = 0.5n

*-----------------------------------------------------------------------
* Supply, references, clock
*-----------------------------------------------------------------------
* supply ramp
vsup vsrc 0 pwl(0 0 10n {vdd})
rsup vsrc vdd 1

* references through 50 ohm
vcms vcmsrc 0 0.85
rcms vcmsrc vcm 50
vrps vrpsrc 0 1.20
rrps vrpsrc vrefp 50
vrns vrnsrc 0 0.50
rrns vrnsrc vrefn 50

* clock, masked while hold is high
vck0 ck0 0 pulse(0 {vdd} {tk} 1n 1n 124n {tc})
vhold hold 0 pwl(0 0
+ {tk+8*tc+200n} 0 {tk+8*tc+201n} 1 {tk+9*tc+200n} 1 {tk+9*tc+201n} 0
+ {tk+14*tc+200n} 0 {tk+14*tc+201n} 1 {tk+15*tc+200n} 1 {tk+15*tc+201n} 0)
bclk clksrc 0 v = v(ck0) * (1 - v(hold))
rclk clksrc clk 50

*-----------------------------------------------------------------------
* Input
*-----------------------------------------------------------------------
* level of each conversion, changed in the cycle before its sample
vvin vin 0 pwl(0 0.34
+ {tk+6*tc+dc} 0.34 {tk+6*tc+dc+1n} 0.02
+ {tk+12*tc+dc} 0.02 {tk+12*tc+dc+1n} -0.02
+ {tk+18*tc+dc} -0.02 {tk+18*tc+dc+1n} 0.68
+ {tk+21*tc+dc} 0.68 {tk+21*tc+dc+1n} -0.68)
bvinp vinpsrc 0 v = 0.85 + 0.5 * v(vin)
bvinn vinnsrc 0 v = 0.85 - 0.5 * v(vin)
rinp vinpsrc vinp 1k
rinn vinnsrc vinn 1k
* pad and column wiring
cinp vinp 0 100f
cinn vinn 0 100f

*-----------------------------------------------------------------------
* Controls
*-----------------------------------------------------------------------
* rising-edge group
vsamp1 samp1src 0 pwl(0 0
+ {tk+dc} 0 {tk+dc+te} {vdd} {tk+8*tc+dc} {vdd} {tk+8*tc+dc+te} 0
+ {tk+13*tc+dc} 0 {tk+13*tc+dc+te} {vdd} {tk+14*tc+dc} {vdd} {tk+14*tc+dc+te} 0
+ {tk+19*tc+dc} 0 {tk+19*tc+dc+te} {vdd} {tk+20*tc+dc} {vdd} {tk+20*tc+dc+te} 0
+ {tk+22*tc+dc} 0 {tk+22*tc+dc+te} {vdd} {tk+23*tc+dc} {vdd} {tk+23*tc+dc+te} 0)
vstep1 step1src 0 pwl(0 0
+ {tk+8*tc+dc} 0 {tk+8*tc+dc+te} {vdd} {tk+13*tc+dc} {vdd} {tk+13*tc+dc+te} 0
+ {tk+14*tc+dc} 0 {tk+14*tc+dc+te} {vdd} {tk+19*tc+dc} {vdd} {tk+19*tc+dc+te} 0
+ {tk+20*tc+dc} 0 {tk+20*tc+dc+te} {vdd} {tk+22*tc+dc} {vdd} {tk+22*tc+dc+te} 0
+ {tk+23*tc+dc} 0 {tk+23*tc+dc+te} {vdd} {tk+25*tc+dc} {vdd} {tk+25*tc+dc+te} 0)

* falling-edge group
vstep2 step2src 0 pwl(0 0
+ {tk+8*tc+tf+dc} 0 {tk+8*tc+tf+dc+te} {vdd} {tk+13*tc+tf+dc} {vdd} {tk+13*tc+tf+dc+te} 0
+ {tk+14*tc+tf+dc} 0 {tk+14*tc+tf+dc+te} {vdd} {tk+19*tc+tf+dc} {vdd} {tk+19*tc+tf+dc+te} 0
+ {tk+20*tc+tf+dc} 0 {tk+20*tc+tf+dc+te} {vdd} {tk+22*tc+tf+dc} {vdd} {tk+22*tc+tf+dc+te} 0
+ {tk+23*tc+tf+dc} 0 {tk+23*tc+tf+dc+te} {vdd} {tk+25*tc+tf+dc} {vdd} {tk+25*tc+tf+dc+te} 0)
* phi2 resets X and the outputs until k0, and from k25
vrst2 rst2src 0 pwl(0 {vdd}
+ {tk+tf+dc} {vdd} {tk+tf+dc+te} 0 {tk+25*tc+tf+dc} 0 {tk+25*tc+tf+dc+te} {vdd})
* forced decision of each step
vd2 d2src 0 pwl(0 {vdd}
+ {tk+10*tc+tf+dc} {vdd} {tk+10*tc+tf+dc+te} 0
+ {tk+16*tc+tf+dc} 0 {tk+16*tc+tf+dc+te} {vdd}
+ {tk+23*tc+tf+dc} {vdd} {tk+23*tc+tf+dc+te} 0)

* phases running throughout, cal mode off
vrun runsrc 0 {vdd}
rrun1 runsrc run1 100
rrun2 runsrc run2 100
rsamp1 samp1src samp1 100
rstep1 step1src step1 100
rcal1 cal1 0 100
rstep2 step2src step2 100
rrst2 rst2src rst2 100
rd2 d2src d2 100
* bias on
rpd pd 0 10k

*-----------------------------------------------------------------------
* Converter
*-----------------------------------------------------------------------
xadc vdd 0 vinp vinn vcm vrefp vrefn clk pd run1 run2 samp1 step1 cal1 step2 rst2 d2 q qb selra_adc

*-----------------------------------------------------------------------
* Run
*-----------------------------------------------------------------------
.control
set num_threads=1
save xadc.outp xadc.outn xadc.phi2 xadc.phi2e xadc.phi1e samp1 xadc.rp xadc.rn
* To 60 ns past k25. A 5 ns maximum step moved the settling tail by
* half a millivolt 50 ns into the step; 1 ns follows it
tran 0.1n 6.56u 0 1n
let vres = v(xadc.outp) - v(xadc.outn)
let vocm = (v(xadc.outp) + v(xadc.outn)) / 2
let p2 = v(xadc.phi2)
let p2e = v(xadc.phi2e)
let p1e = v(xadc.phi1e)
let samp_l = v(samp1)
let rp_g = v(xadc.rp)
let rn_g = v(xadc.rn)
* record for benches/step_post.tcl, which prints the figures
set wr_singlescale
set wr_vecnames
wrdata step_wave.txt vres vocm p2 p2e p1e samp_l rp_g rn_g
.endc
.end
