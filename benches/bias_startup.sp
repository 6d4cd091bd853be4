*-----------------------------------------------------------------------
* bias_startup.sp    Bias start-up on a supply ramp, and restart
*-----------------------------------------------------------------------
.include ../cells/selra_cmfb.spice

.param tpd={tramp+20u}
* the ramp time as a node voltage, for the control block (no connection to the circuit)
vptr ptr 0 {tramp}

*-----------------------------------------------------------------------
* Supplies
*-----------------------------------------------------------------------
* the bias and its loads each on its own ramp through 1 ohm, so that the bias current reads apart;
* tramp is 10 ns or 100 us
vsupb vsb 0 pwl(0 0 {tramp} {vdd})
rsupb vsb vddb 1
vsup vs 0 pwl(0 0 {tramp} {vdd})
rsup vs vdd 1
* power-down: low, then high for 2 us from tpd; 1 ns edges through 1 kohm
vpd pds 0 pwl(0 0 {tpd} 0 {tpd+1n} {vdd} {tpd+2u} {vdd} {tpd+2u+1n} 0)
rpd pds pd 1k
* vcm reference through 50 ohm, decoupled as in the IP
vvcm vcms 0 0.85
rvcm vcms vcm 50
xcdvcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

*-----------------------------------------------------------------------
* Bias and its loads
*-----------------------------------------------------------------------
xbias vddb 0 pd vbn vbnc vbp vbpc vbref vbcmp selra_bias

* next stages: the OTA in unity gain through kit resistors, its CMFB, the comparator's preamp tail
xota vdd 0 inp inn outp outn cmfb vbn vbnc vbp vbpc selra_ota
xrfp outn inp 0 sky130_fd_pr__res_high_po w=1 l=60
xrfn outp inn 0 sky130_fd_pr__res_high_po w=1 l=60
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 w=12.8 l=12.8
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 w=12.8 l=12.8
xcmfb vdd 0 outp outn vcm vbref cmfb phi1 phi1b phi2 phi2b selra_cmfb
* comparator preamp tail on vbcmp (W=8 L=1 mirrors the W=1.75 L=1 reference), drain on vdd
xmcmp vdd vbcmp 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=0.58 ps=17.2
* phases from kit inverters on the ramping supply: phi1 13..125 ns, phi2 128..260 ns of 250 ns
vc1 c1s 0 pulse({vdd} 0 13n 0.3n 0.3n 111.7n 250n)
vc2 c2s 0 pulse({vdd} 0 128n 0.3n 0.3n 131.7n 250n)
rc1 c1s c1 1k
rc2 c2s c2 1k
xi1 c1 0 0 vdd vdd phi1 sky130_fd_sc_hd__inv_1
xi1b phi1 0 0 vdd vdd phi1b sky130_fd_sc_hd__inv_1
xi2 c2 0 0 vdd vdd phi2 sky130_fd_sc_hd__inv_1
xi2b phi2 0 0 vdd vdd phi2b sky130_fd_sc_hd__inv_1

.tran 1n {tramp+30u} 0 5n

*-----------------------------------------------------------------------
* Run
*-----------------------------------------------------------------------
.control
set num_threads=1
save v(vddb) v(vsb) v(pd) v(ptr) v(outp) v(outn) v(vcm) v(vbn) v(vbnc) v(vbp) v(vbpc) v(vbref) v(vbcmp)
+ @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id] @m.xmcmp.msky130_fd_pr__nfet_01v8[id] i(vsupb) i(vsup)
run
* ---- start-up ----
* reference current: the core's branch A unit; its final value is the mean over the last 1 us before the
* power-down pulse
let tr = v(ptr)[0]
let tpd = tr + 20e-6
let tend = tr + 30e-6
let vfin = v(vsb)[length(v(vsb)) - 1]
let iref = @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
let ib = -i(vsupb)
let is = -i(vsup)
let t1 = tpd - 1e-6
meas tran ifin avg iref from=$&t1 to=$&tpd
meas tran ibfin avg ib from=$&t1 to=$&tpd
meas tran isfin avg is from=$&t1 to=$&tpd
let icmp = @m.xmcmp.msky130_fd_pr__nfet_01v8[id]
meas tran icfin avg icmp from=$&t1 to=$&tpd
let v95 = 0.95 * vfin
meas tran t95 when v(vddb)=$&v95 rise=1
* settle_us: from the bias supply passing 95% until the current last enters the 5% band before the
* pulse, 0 if it is there already
let err = abs(iref/ifin - 1)
meas tran tlast when err=0.05 fall=last from=0 to=$&t1
let settle = (tlast - t95) * 1e6
if settle < 0
  let settle = 0
end
* ---- power-down pulse ----
* bias supply current while pd is high, then the time from pd falling to the current back within 5%
let tp1 = tpd + 1e-6
let tp2 = tpd + 2e-6
meas tran ipd avg ib from=$&tp1 to=$&tp2
let vhalf = vfin/2
meas tran tpdf when v(pd)=$&vhalf fall=1
meas tran trel when err=0.05 fall=last from=$&tp2 to=$&tend
let pdsettle = (trel - tpdf) * 1e6
* bias lines running, just before the pulse, and held off, at its end
meas tran ovbn find v(vbn) at=$&t1
meas tran ovbnc find v(vbnc) at=$&t1
meas tran ovbp find v(vbp) at=$&t1
meas tran ovbpc find v(vbpc) at=$&t1
meas tran ovbref find v(vbref) at=$&t1
meas tran ovbcmp find v(vbcmp) at=$&t1
meas tran fvbn find v(vbn) at=$&tp2
meas tran fvbnc find v(vbnc) at=$&tp2
meas tran fvbp find v(vbp) at=$&tp2
meas tran fvbpc find v(vbpc) at=$&tp2
meas tran fvbref find v(vbref) at=$&tp2
meas tran fvbcmp find v(vbcmp) at=$&tp2
let irefua = ifin * 1e6
let ibua = ibfin * 1e6
let isua = isfin * 1e6
let ipdua = ipd * 1e6
let icua = icfin * 1e6
* ---- figures ----
echo "settle_us = $&settle"
echo "iref_ua = $&irefua"
echo "ibias_ua = $&ibua"
echo "isup_ua = $&isua"
echo "icmp_ua = $&icua"
echo "pd_off_ua = $&ipdua"
echo "pd_settle_us = $&pdsettle"
echo "vbn_v = $&ovbn"
echo "vbnc_v = $&ovbnc"
echo "vbp_v = $&ovbp"
echo "vbpc_v = $&ovbpc"
echo "vbref_v = $&ovbref"
echo "vbcmp_v = $&ovbcmp"
echo "pd_vbn_v = $&fvbn"
echo "pd_vbnc_v = $&fvbnc"
echo "pd_vbp_v = $&fvbp"
echo "pd_vbpc_v = $&fvbpc"
echo "pd_vbref_v = $&fvbref"
echo "pd_vbcmp_v = $&fvbcmp"
* ---- output common mode ----
* cm_settle_us: from the bias supply passing 95% to the first sample after which every sample up to the
* pulse lies within vcm +- 2 mV. Samples at the settled ends of the phases (120 ns and 255 ns of each
* period), clear of the phase edges' kicks. linearize makes a new plot on the 1 ns TSTEP grid, so it
* comes after the other figures.
set t1s = $&t1
set t95s = $&t95
linearize v(outp) v(outn) v(vcm)
let cme = abs((v(outp) + v(outn))/2 - v(vcm))
let np = floor(($t1s - 255e-9)/250e-9)
let tcm = 0
let k = 0
while k <= np
  let ia = 120 + 250*k
  let ib = 255 + 250*k
  if cme[ia] > 0.002
    let tcm = (ib)*1e-9
  end
  if cme[ib] > 0.002
    let tcm = (ia + 250)*1e-9
  end
  let k = k + 1
end
let cmsettle = (tcm - $t95s) * 1e6
if cmsettle < 0
  let cmsettle = 0
end
echo "cm_settle_us = $&cmsettle"
.endc
.end
