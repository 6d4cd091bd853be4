*-----------------------------------------------------------------------
* ota_dc.sp    Open-loop DC gain of the OTA over the swing
*-----------------------------------------------------------------------
.include ../cells/selra_cmfb.spice

.param tclk=250n
.param thold=1u
.param tstart=6u
* output common mode against vcm, set by the control block for each sweep
.param dcm=0

*-----------------------------------------------------------------------
* Supply and references
*-----------------------------------------------------------------------
vsup vsup 0 {vdd}
rsup vsup vdd 1
vpd pds 0 0
rpd pds pd 1k
* vcm feeds the CMFB alone; dcm moves it, and with it the output common mode
vvcm vcms 0 {0.85 + dcm}
rvcm vcms vcm 50
* vcm decoupling inside the IP: 2 pF MIM
xcdvcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

*-----------------------------------------------------------------------
* Phases
*-----------------------------------------------------------------------
* phi1 13..125 ns, phi2 128..260 ns of each 250 ns clock (non-overlap 3 ns)
vphi1 p1s 0 pulse(0 {vdd} 13n 0.3n 0.3n 111.7n {tclk})
vphi1b p1bs 0 pulse({vdd} 0 13n 0.3n 0.3n 111.7n {tclk})
vphi2 p2s 0 pulse(0 {vdd} 128n 0.3n 0.3n 131.7n {tclk})
vphi2b p2bs 0 pulse({vdd} 0 128n 0.3n 0.3n 131.7n {tclk})
rphi1 p1s phi1 1k
rphi1b p1bs phi1b 1k
rphi2 p2s phi2 1k
rphi2b p2bs phi2b 1k

*-----------------------------------------------------------------------
* OTA, bias and loads
*-----------------------------------------------------------------------
xbias vdd 0 pd vbn vbnc vbp vbpc vbref vbcmp selra_bias
xota vdd 0 inp inn outp outn cmfb vbn vbnc vbp vbpc selra_ota
xcmfb vdd 0 outp outn vcm vbref cmfb phi1 phi1b phi2 phi2b selra_cmfb
* the comparator preamp tail on vbcmp (W=8 L=1 mirrors the W=1.75 L=1 bias reference), drain on vdd
xmcmp vdd vbcmp 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=0.58 ps=17.2

* output loads: the MDAC's capacitor array in hold (about 0.33 pF, MIM) and the comparator input
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 w=12.8 l=12.8
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 w=12.8 l=12.8
xccp outp 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xccn outn 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

*-----------------------------------------------------------------------
* Feedback through the DC path
*-----------------------------------------------------------------------
* Each output drives the other side's input through a series level source and a 20 kohm kit resistor,
* which carries no current at DC and so does not load the outputs. The inputs stay at 0.85 V, as X does
* in the MDAC, while the differential output follows the levels (vlp = vod/2, vln = -vod/2, less dcm).
* Level k of 18 holds until tstart + (k+1)*thold, with 2 ns edges; its vod is centre(k/2) -+ 10 mV, the
* centres -0.700, -0.525 ... +0.700 V. The control block takes tstart = 6 us and thold = 1 us as
* numbers: change them there too.
vlp fbp outn pwl(
+ 0 -0.3550
+ {tstart+1*thold-2n} -0.3550 {tstart+1*thold} -0.3450
+ {tstart+2*thold-2n} -0.3450 {tstart+2*thold} -0.2675
+ {tstart+3*thold-2n} -0.2675 {tstart+3*thold} -0.2575
+ {tstart+4*thold-2n} -0.2575 {tstart+4*thold} -0.1800
+ {tstart+5*thold-2n} -0.1800 {tstart+5*thold} -0.1700
+ {tstart+6*thold-2n} -0.1700 {tstart+6*thold} -0.0925
+ {tstart+7*thold-2n} -0.0925 {tstart+7*thold} -0.0825
+ {tstart+8*thold-2n} -0.0825 {tstart+8*thold} -0.0050
+ {tstart+9*thold-2n} -0.0050 {tstart+9*thold} 0.0050
+ {tstart+10*thold-2n} 0.0050 {tstart+10*thold} 0.0825
+ {tstart+11*thold-2n} 0.0825 {tstart+11*thold} 0.0925
+ {tstart+12*thold-2n} 0.0925 {tstart+12*thold} 0.1700
+ {tstart+13*thold-2n} 0.1700 {tstart+13*thold} 0.1800
+ {tstart+14*thold-2n} 0.1800 {tstart+14*thold} 0.2575
+ {tstart+15*thold-2n} 0.2575 {tstart+15*thold} 0.2675
+ {tstart+16*thold-2n} 0.2675 {tstart+16*thold} 0.3450
+ {tstart+17*thold-2n} 0.3450 {tstart+17*thold} 0.3550 )
vln fbn outp pwl(
+ 0 0.3550
+ {tstart+1*thold-2n} 0.3550 {tstart+1*thold} 0.3450
+ {tstart+2*thold-2n} 0.3450 {tstart+2*thold} 0.2675
+ {tstart+3*thold-2n} 0.2675 {tstart+3*thold} 0.2575
+ {tstart+4*thold-2n} 0.2575 {tstart+4*thold} 0.1800
+ {tstart+5*thold-2n} 0.1800 {tstart+5*thold} 0.1700
+ {tstart+6*thold-2n} 0.1700 {tstart+6*thold} 0.0925
+ {tstart+7*thold-2n} 0.0925 {tstart+7*thold} 0.0825
+ {tstart+8*thold-2n} 0.0825 {tstart+8*thold} 0.0050
+ {tstart+9*thold-2n} 0.0050 {tstart+9*thold} -0.0050
+ {tstart+10*thold-2n} -0.0050 {tstart+10*thold} -0.0825
+ {tstart+11*thold-2n} -0.0825 {tstart+11*thold} -0.0925
+ {tstart+12*thold-2n} -0.0925 {tstart+12*thold} -0.1700
+ {tstart+13*thold-2n} -0.1700 {tstart+13*thold} -0.1800
+ {tstart+14*thold-2n} -0.1800 {tstart+14*thold} -0.2575
+ {tstart+15*thold-2n} -0.2575 {tstart+15*thold} -0.2675
+ {tstart+16*thold-2n} -0.2675 {tstart+16*thold} -0.3450
+ {tstart+17*thold-2n} -0.3450 {tstart+17*thold} -0.3550 )
vcp fbpc fbp {-dcm}
vcn fbnc fbn {-dcm}
xrfp fbpc inp 0 sky130_fd_pr__res_high_po w=1 l=60
xrfn fbnc inn 0 sky130_fd_pr__res_high_po w=1 l=60

* Start Newton's method near the typical bias lines and the common mode. Without these node sets it failed
* at ss_cold on the self-biased bias cell and ngspice fell back to its transient start.
.nodeset v(vbn)=0.67 v(vbnc)=0.93 v(vbp)=0.55 v(vbpc)=0.32
.nodeset v(outp)=0.85 v(outn)=0.85 v(cmfb)=0.68

*-----------------------------------------------------------------------
* Run
*-----------------------------------------------------------------------
.control
set num_threads=1

* Three sweeps: the output common mode where the CMFB holds it, then moved
* by +5 mV and -5 mV, the step_cm_spread limit each way. Variables made by
* set outlive each run's plot; let vectors do not.
set run = 0
foreach shift 0 5e-3 -5e-3
  alterparam dcm = $shift
  reset
  tran 0.5n 24u 0 2n
  let vo = v(outp) - v(outn)
  let vi = v(inp) - v(inn)
  let vc = (v(outp) + v(outn))/2
  let isup = -i(vsup)

  * Settled values: averages over the last 23 ns of three phases of each level's last two clock periods.
  * Within a phase the CMFB's caps are static loads, so these are the OTA's own DC operating points;
  * averages over whole periods would add the charge that the refresh caps draw.
  let voa = vector(18)
  let via = vector(18)
  let k = 0
  while k < 18
    let tend = 7e-6 + k*1e-6
    let ta = tend - 400e-9
    let tb = tend - 377e-9
    meas tran mvo1 avg vo from=$&ta to=$&tb
    meas tran mvi1 avg vi from=$&ta to=$&tb
    let ta = tend - 265e-9
    let tb = tend - 242e-9
    meas tran mvo2 avg vo from=$&ta to=$&tb
    meas tran mvi2 avg vi from=$&ta to=$&tb
    let ta = tend - 150e-9
    let tb = tend - 127e-9
    meas tran mvo3 avg vo from=$&ta to=$&tb
    meas tran mvi3 avg vi from=$&ta to=$&tb
    let voa[k] = (mvo1 + mvo2 + mvo3)/3
    let via[k] = (mvi1 + mvi2 + mvi3)/3
    let k = k + 1
  end
  let gain = vector(9)
  let k = 0
  while k < 9
    let gain[k] = 20*log10((voa[2*k+1] - voa[2*k]) / (via[2*k+1] - via[2*k]))
    let k = k + 1
  end
  print voa via gain
  let gmin = vecmin(gain)
  let gedge = gain[0]
  if gain[8] < gedge
    let gedge = gain[8]
  end
  meas tran mvc avg vc from=14.498u to=14.998u
  meas tran mis avg isup from=14.498u to=14.998u

  * least gain of the three sweeps
  if $run = 0
    set gall = "$&gmin"
  end
  let gprev = $gall
  if gmin < gprev
    set gall = "$&gmin"
  end

  * nominal sweep; then the moved ones with their common mode at mid-swing
  if $run = 0
    let gmid = gain[4]
    let isua = mis*1e6
    echo "gain_mid_db = $&gmid"
    echo "gain_edge_db = $&gedge"
    echo "vocm_v = $&mvc"
    echo "isup_ua = $&isua"
  end
  if $run = 1
    echo "gain_min_cmhi_db = $&gmin"
    echo "vocm_hi_v = $&mvc"
  end
  if $run = 2
    echo "gain_min_cmlo_db = $&gmin"
    echo "vocm_lo_v = $&mvc"
  end
  let rnext = $run + 1
  set run = "$&rnext"
end

* a sweep that did not run leaves the count short of three: no gain_min_db
if $run = 3
  echo "gain_min_db = $gall"
end
.endc
.end
