*-----------------------------------------------------------------------
* step_pair.sp    One forced pair of the radix estimation
*-----------------------------------------------------------------------
.include ../cells/selra_adc.spice

* as mdac_step: residues read to about 10 uV
.options reltol=1e-4 method=gear klu

*-----------------------------------------------------------------------
* Schedule
*-----------------------------------------------------------------------
* Clock rise k at tk + k*tc; the controller's levels change dc after it.
* Every sample is in cal mode: the bottom plates take vcm, as in the
* estimation's pairs.
*   k0..k6    sample cycles: bias and common mode settle
*   k7..k21   conversion A: sample, step forced D +1, 13 steps decided
*             by the comparator
*   k22..k36  conversion B: the same with the forced step D -1
*   k37       reset
.param tc = 250n
.param tk = 250n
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

* clock
vck0 clksrc 0 pulse(0 {vdd} {tk} 1n 1n 124n {tc})
rclk clksrc clk 50

*-----------------------------------------------------------------------
* Input: both sides at vcm, through the source and column wiring
*-----------------------------------------------------------------------
vvin vinsrc 0 0.85
rinp vinsrc vinp 1k
rinn vinsrc vinn 1k
cinp vinp 0 100f
cinn vinn 0 100f

*-----------------------------------------------------------------------
* Controls
*-----------------------------------------------------------------------
vsamp sampsrc 0 pwl(0 0
+ {tk+dc} 0 {tk+dc+te} {vdd} {tk+8*tc+dc} {vdd} {tk+8*tc+dc+te} 0
+ {tk+22*tc+dc} 0 {tk+22*tc+dc+te} {vdd} {tk+23*tc+dc} {vdd} {tk+23*tc+dc+te} 0)
vstep stepsrc 0 pwl(0 0
+ {tk+8*tc+dc} 0 {tk+8*tc+dc+te} {vdd} {tk+22*tc+dc} {vdd} {tk+22*tc+dc+te} 0
+ {tk+23*tc+dc} 0 {tk+23*tc+dc+te} {vdd} {tk+37*tc+dc} {vdd} {tk+37*tc+dc+te} 0)
vrstc rstcsrc 0 pwl(0 {vdd}
+ {tk+dc} {vdd} {tk+dc+te} 0 {tk+37*tc+dc} 0 {tk+37*tc+dc+te} {vdd})
* the first step of each conversion forced, D +1 in A and -1 in B
vforce forcesrc 0 pwl(0 0
+ {tk+8*tc+dc} 0 {tk+8*tc+dc+te} {vdd} {tk+9*tc+dc} {vdd} {tk+9*tc+dc+te} 0
+ {tk+23*tc+dc} 0 {tk+23*tc+dc+te} {vdd} {tk+24*tc+dc} {vdd} {tk+24*tc+dc+te} 0)
vfval fvalsrc 0 pwl(0 {vdd}
+ {tk+22*tc+dc} {vdd} {tk+22*tc+dc+te} 0)
vrun runsrc 0 {vdd}
rrun runsrc run 100
rsamp sampsrc samp 100
rstep stepsrc step 100
rrstc rstcsrc rstc 100
rforce forcesrc force 100
rfval fvalsrc fval 100
rcalm runsrc calm 100
* bias on
rpd pd 0 10k

*-----------------------------------------------------------------------
* Converter
*-----------------------------------------------------------------------
xadc vdd 0 vinp vinn vcm vrefp vrefn clk pd run samp step rstc calm force fval q qb selra_adc

*-----------------------------------------------------------------------
* Run
*-----------------------------------------------------------------------
.control
set num_threads=1
save xadc.outp xadc.outn xadc.phi2 xadc.phi2e xadc.phi1e samp xadc.rp xadc.rn
* to 60 ns past k37, with mdac_step's 1 ns maximum step
tran 0.1n 9.56u 0 1n
let vres = v(xadc.outp) - v(xadc.outn)
let vocm = (v(xadc.outp) + v(xadc.outn)) / 2
let p2 = v(xadc.phi2)
let p2e = v(xadc.phi2e)
let p1e = v(xadc.phi1e)
let samp_l = v(samp)
let rp_g = v(xadc.rp)
let rn_g = v(xadc.rn)
* record for runs/step_pair.tcl, in mdac_step's columns
set wr_singlescale
set wr_vecnames
wrdata step_wave.txt vres vocm p2 p2e p1e samp_l rp_g rn_g
.endc
.end
