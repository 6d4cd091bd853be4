*-----------------------------------------------------------------------
* step_pair.sp    One forced pair of the radix estimation
*-----------------------------------------------------------------------
.include ../cells/selra_adc.spice

* as mdac_step: residues read to about 10 uV
.options reltol=1e-4 method=gear klu

*-----------------------------------------------------------------------
* Schedule
*-----------------------------------------------------------------------
* Clock rise k at tk + k*tc, fall tf later; the controller's rising-edge
* group changes dc after a rise, its falling-edge group dc after a fall.
* Every sample is in cal mode: the bottom plates take vcm, as in the
* estimation's pairs.
*   k0..k6    sample cycles: bias and common mode settle
*   k7..k21   conversion A: sample, step forced D +1, 13 steps decided
*             by the comparator
*   k22..k36  conversion B: the same with the forced step D -1
*   k37       reset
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
* rising-edge group
vsamp1 samp1src 0 pwl(0 0
+ {tk+dc} 0 {tk+dc+te} {vdd} {tk+8*tc+dc} {vdd} {tk+8*tc+dc+te} 0
+ {tk+22*tc+dc} 0 {tk+22*tc+dc+te} {vdd} {tk+23*tc+dc} {vdd} {tk+23*tc+dc+te} 0)
vstep1 step1src 0 pwl(0 0
+ {tk+8*tc+dc} 0 {tk+8*tc+dc+te} {vdd} {tk+22*tc+dc} {vdd} {tk+22*tc+dc+te} 0
+ {tk+23*tc+dc} 0 {tk+23*tc+dc+te} {vdd} {tk+37*tc+dc} {vdd} {tk+37*tc+dc+te} 0)

* falling-edge group
vstep2 step2src 0 pwl(0 0
+ {tk+8*tc+tf+dc} 0 {tk+8*tc+tf+dc+te} {vdd} {tk+22*tc+tf+dc} {vdd} {tk+22*tc+tf+dc+te} 0
+ {tk+23*tc+tf+dc} 0 {tk+23*tc+tf+dc+te} {vdd} {tk+37*tc+tf+dc} {vdd} {tk+37*tc+tf+dc+te} 0)
* phi2 resets X and the outputs until k0, and from k37
vrst2 rst2src 0 pwl(0 {vdd}
+ {tk+tf+dc} {vdd} {tk+tf+dc+te} 0 {tk+37*tc+tf+dc} 0 {tk+37*tc+tf+dc+te} {vdd})

* the first step of each conversion forced, D +1 in A and -1 in B
vforce forcesrc 0 pwl(0 0
+ {tk+8*tc+dc} 0 {tk+8*tc+dc+te} {vdd} {tk+9*tc+dc} {vdd} {tk+9*tc+dc+te} 0
+ {tk+23*tc+dc} 0 {tk+23*tc+dc+te} {vdd} {tk+24*tc+dc} {vdd} {tk+24*tc+dc+te} 0)
vfval fvalsrc 0 pwl(0 {vdd}
+ {tk+22*tc+dc} {vdd} {tk+22*tc+dc+te} 0)
rforce forcesrc force 100
rfval fvalsrc fval 100

* The controller's decision register, of kit cells: d2 = force ? fval : q, taken at the falling edge
* from the comparator's SR latch, then buffered across to the analog block
xdsel q fval force 0 0 vdd vdd dsel sky130_fd_sc_hd__mux2_1
xdreg clk dsel vdd 0 0 vdd vdd d2q sky130_fd_sc_hd__dfrtn_1
xdbuf d2q 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
cwd2 d2 0 20f

* phases running throughout, cal mode throughout
vrun runsrc 0 {vdd}
rrun1 runsrc run1 100
rrun2 runsrc run2 100
rcal1 runsrc cal1 100
rsamp1 samp1src samp1 100
rstep1 step1src step1 100
rstep2 step2src step2 100
rrst2 rst2src rst2 100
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
* to 60 ns past k37, with mdac_step's 1 ns maximum step
tran 0.1n 9.56u 0 1n
let vres = v(xadc.outp) - v(xadc.outn)
let vocm = (v(xadc.outp) + v(xadc.outn)) / 2
let p2 = v(xadc.phi2)
let p2e = v(xadc.phi2e)
let p1e = v(xadc.phi1e)
let samp_l = v(samp1)
let rp_g = v(xadc.rp)
let rn_g = v(xadc.rn)
* record for runs/step_pair.tcl, in mdac_step's columns
set wr_singlescale
set wr_vecnames
wrdata step_wave.txt vres vocm p2 p2e p1e samp_l rp_g rn_g
.endc
.end
