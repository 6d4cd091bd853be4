*-----------------------------------------------------------------------
* model_noise.sp    Noise of sampling, tracking and amplification
*-----------------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/cells/selra_tg.spice"

* Three disjoint networks, each read by its own .noise. No KLU: it
* breaks .noise. Switch gates are DC levels, each network in one state.

*-----------------------------------------------------------------------
* Supply, references, gate levels
*-----------------------------------------------------------------------
vsup vdd 0 {vdd}
vcms vcmsrc 0 0.85
rcms vcmsrc vcm 50
vrps vrpsrc 0 dc 1.20 ac 1
rrps vrpsrc vrefp 50
vrns vrnsrc 0 0.50
rrns vrnsrc vrefn 50
von on 0 {vdd}
voff off 0 0

*-----------------------------------------------------------------------
* (a) Sampling: column source, input switches, Cs and Cf, X reset
*-----------------------------------------------------------------------
* One side; the two sides' devices are independent. Both input switches
* drive one bottom node: the charge that X holds when its switch opens
* is then read as the voltage across all 11 units.
vsa sasrc 0 dc 0.85 ac 1
rsa sasrc sain 1k
* pad, column and top-level wiring
csap sain 0 100f
csaw sain 0 15f
xsabc sacb sain on off vdd 0 selra_tg wn=2 wp=4
xsabf sacb sain on off vdd 0 selra_tg wn=2 wp=4
xsacs1 sax sacb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsacs2 sax sacb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsacs3 sax sacb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsacs4 sax sacb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsacs5 sax sacb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsacf1 sax sacb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsacf2 sax sacb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsacf3 sax sacb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsacf4 sax sacb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsacf5 sax sacb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsacf6 sax sacb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsax sax vcm on off vdd 0 selra_tg wn=1 wp=2
* X wiring, from the extraction
csaxw sax 0 @CXW@

*-----------------------------------------------------------------------
* (b) Tracking: Cs on the held output, top plate on vcm
*-----------------------------------------------------------------------
* The held OTA output enters as a 50 ohm source; the OTA's own noise in
* the hold phase is not part of this network
vtk tksrc 0 dc 0.85 ac 1
rtk tksrc tkout 50
xtkso tkcsb tkout on off vdd 0 selra_tg wn=2 wp=4
xtkcs1 tkcst tkcsb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xtkcs2 tkcst tkcsb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xtkcs3 tkcst tkcsb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xtkcs4 tkcst tkcsb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xtkcs5 tkcst tkcsb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xtkct tkcst vcm on off vdd 0 selra_tg wn=1 wp=2

*-----------------------------------------------------------------------
* (c) Amplification: the drawn MDAC core in the amplify state
*-----------------------------------------------------------------------
* cstx, cfo, rp and the CMFB's phi2 on; every other switch off
* inputs at vcm through the 1 kohm column source
rinp vcm vinp 1k
rinn vcm vinn 1k
xmdac vdd 0 vinp vinn vcm vrefp vrefn outp outn vbn vbnc vbp vbpc vbref
+ off on off on off on on off off on on off off on on off off on
+ off on on off outp outn selra_mdac
xbias vdd 0 0 vbn vbnc vbp vbpc vbref vbcmp selra_bias
* comparator on the outputs, its strobe low through the driver
rstb strb 0 1k
xcomp vdd 0 outp outn strb vbcmp q qb selra_comp

* Operating point only: X and the CMFB node see only capacitors in this
* state. The paths are mdac_loop's (X from vcm and from its output, the
* CMFB node from the outputs and a source set for a common mode of
* vcm), made noiseless, because a kit poly resistor of gigaohms carries
* hundreds of picofarads of substrate capacitance onto X.
rdcp outp xmdac.xp 100g noisy=0
rdcn outn xmdac.xn 100g noisy=0
rdcxp vcm xmdac.xp 10g noisy=0
rdcxn vcm xmdac.xn 10g noisy=0
vcmfb vcmfbsrc 0 0.7
rdccm vcmfbsrc xmdac.cmfb 10g noisy=0
rdcsp outp xmdac.cmfb 20g noisy=0
rdcsn outn xmdac.cmfb 20g noisy=0

.nodeset v(vbn)=0.67 v(vbnc)=0.93 v(vbp)=0.55 v(vbpc)=0.32 v(q)=0 v(qb)={vdd}
.nodeset v(outp)=0.85 v(outn)=0.85
.nodeset v(xmdac.xp)=0.85 v(xmdac.xn)=0.85 v(xmdac.cmfb)=0.68

*-----------------------------------------------------------------------
* Run
*-----------------------------------------------------------------------
.control
set num_threads=1
optran 1 1 1 100u 100m 0

* CMFB source for an output common mode of vcm, 14 halvings (73 uV)
set lo = 0.2
set hi = 1.4
repeat 14
  let tmp = ($lo + $hi) / 2
  set mid = "$&tmp"
  alter vcmfb = $mid
  op
  let cmv = (v(outp) + v(outn)) / 2
  if cmv > 0.85
    set lo = "$mid"
  else
    set hi = "$mid"
  end
end
let cmv = (v(outp) + v(outn)) / 2
let dmv = v(outp) - v(outn)
echo "noise_cm $&cmv $&dmv"
@CGG@

* each .noise leaves its totals plot current, its density plot before it
noise v(sacb,sax) vsa dec 50 1k 10g
echo "noise_total samp $&onoise_total"
setplot previous
wrdata noise_samp.txt onoise_spectrum
noise v(tkcsb,tkcst) vtk dec 50 1k 10g
echo "noise_total track $&onoise_total"
setplot previous
wrdata noise_track.txt onoise_spectrum
noise v(outp,outn) vrps dec 50 1k 10g
echo "noise_total amp $&onoise_total"
setplot previous
wrdata noise_amp.txt onoise_spectrum
.endc
.end
