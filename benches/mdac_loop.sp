*-----------------------------------------------------------------------
* mdac_loop.sp    Loop gain of the MDAC in every closed-loop state
*-----------------------------------------------------------------------

* switch gates held at DC levels, one state at a time (transfer, hold, amplify, reset)
.param on_xcm=0
.param on_bin=0
.param on_bcm=0
.param on_cfo=0
.param on_cso=0
.param on_cstx=0
.param on_cstc=0
.param on_rp=0
.param on_rn=0
.param on_phi1=0 on_phi2=0

*-----------------------------------------------------------------------
* Supply, references, bias
*-----------------------------------------------------------------------
vsup vdd 0 {vdd}
vcms vcmsrc 0 0.85
rcms vcmsrc vcm 50
vrps vrpsrc 0 1.20
rrps vrpsrc vrefp 50
vrns vrnsrc 0 0.50
rrns vrnsrc vrefn 50
* inputs at vcm through the 1 kohm column source (input switches are open in every state here)
rinp vcm vinp 1k
rinn vcm vinn 1k
xbias vdd 0 0 vbn vbnc vbp vbpc vbref vbcmp selra_bias

*-----------------------------------------------------------------------
* Switch gates and CMFB phases, held
*-----------------------------------------------------------------------
vgxcm xcm 0 {on_xcm*vdd}
vgxcmb xcmb 0 {(1-on_xcm)*vdd}
vgbin bin 0 {on_bin*vdd}
vgbinb binb 0 {(1-on_bin)*vdd}
vgbcm bcm 0 {on_bcm*vdd}
vgbcmb bcmb 0 {(1-on_bcm)*vdd}
vgcfo cfo 0 {on_cfo*vdd}
vgcfob cfob 0 {(1-on_cfo)*vdd}
vgcso cso 0 {on_cso*vdd}
vgcsob csob 0 {(1-on_cso)*vdd}
vgcstx cstx 0 {on_cstx*vdd}
vgcstxb cstxb 0 {(1-on_cstx)*vdd}
vgcstc cstc 0 {on_cstc*vdd}
vgcstcb cstcb 0 {(1-on_cstc)*vdd}
vgrp rp 0 {on_rp*vdd}
vgrpb rpb 0 {(1-on_rp)*vdd}
vgrn rn 0 {on_rn*vdd}
vgrnb rnb 0 {(1-on_rn)*vdd}
vgphi1 phi1 0 {on_phi1*vdd}
vgphi1b phi1b 0 {(1-on_phi1)*vdd}
vgphi2 phi2 0 {on_phi2*vdd}
vgphi2b phi2b 0 {(1-on_phi2)*vdd}

*-----------------------------------------------------------------------
* MDAC and the comparator on its outputs
*-----------------------------------------------------------------------
xmdac vdd 0 vinp vinn vcm vrefp vrefn outp outn vbn vbnc vbp vbpc vbref
+ xcm xcmb bin binb bcm bcmb cfo cfob cso csob cstx cstxb cstc cstcb rp rpb rn rnb
+ phi1 phi1b phi2 phi2b fbp fbn selra_mdac
* the comparator loads the OTA outputs (held in reset: strobe low through its driver's resistance)
rstb strb 0 1k
xcomp vdd 0 outp outn strb vbcmp q qb selra_comp

*-----------------------------------------------------------------------
* Loop break
*-----------------------------------------------------------------------
* Both loops pass between outp/outn (OTA side, loaded by the comparator) and fbp/fbn (switches, Cf,
* Cs, CMFB sense). Middlebrook's double injection: a series voltage and a shunt current, the sides in
* anti-phase (dm) or in phase (cm).
vpp fbp outp dc 0 ac 0
vpn fbn outn dc 0 ac 0
ipp 0 outp dc 0 ac 0
ipn 0 outn dc 0 ac 0

*-----------------------------------------------------------------------
* DC paths for the operating point
*-----------------------------------------------------------------------
* In a held state X and the CMFB node see only capacitors; these paths hold them where the phases
* leave them, for the operating point.
* X: 10 Gohm to vcm and 100 Gohm from its feedback net, which closes the differential loop at DC with a
* gain of 11. Fed from its outputs alone (a copy of Cf), X closed a positive common-mode loop through the
* input pair and the point had two states.
* CMFB node: 20 Gohm from each feedback net in C1's place and 10 Gohm to a source that a bisection sets
* for an output common mode of vcm, so that the loop is closed at DC as the refresh closes it over many
* phases; the common mode moves about 1 V per volt of the source. Gate leakage (about 20 pA) drops some
* 0.1 V across the copy, which the bisection takes up. Its pole and zero (45 and 265 Hz) turn the CMFB
* loop's phase by 12 deg at 1 kHz and 1 deg at 10 kHz.
* The X paths are at least 20 times the node's impedance at 1 kHz, the foot of the sweep.
rdcp fbp xmdac.xp 100g
rdcn fbn xmdac.xn 100g
rdcxp vcm xmdac.xp 10g
rdcxn vcm xmdac.xn 10g
vcmfb vcmfbsrc 0 0.7
rdccm vcmfbsrc xmdac.cmfb 10g
rdcsp fbp xmdac.cmfb 20g
rdcsn fbn xmdac.cmfb 20g
* 1 Tohm from every node to ground for the operating point: without it the transfer state's point failed
* at ss_cold (outputs at 0.05 V, no loop); at 1 kHz it is over a thousand times the X node's impedance
.option rshunt=1e12

* Node sets near the typical bias lines, the comparator's held decision, and the outputs, X and the CMFB
* node at the common mode: without them Newton's method fails on the self-biased bias cell and the held
* latch, and nearly every point falls over to the transient start below
.nodeset v(vbn)=0.67 v(vbnc)=0.93 v(vbp)=0.55 v(vbpc)=0.32 v(q)=0 v(qb)={vdd}
.nodeset v(outp)=0.85 v(outn)=0.85 v(fbp)=0.85 v(fbn)=0.85
.nodeset v(xmdac.xp)=0.85 v(xmdac.xn)=0.85 v(xmdac.cmfb)=0.68

*-----------------------------------------------------------------------
* Run
*-----------------------------------------------------------------------
* Each state: a bisection on the CMFB source for an output common mode of vcm (22 steps, 0.3 uV), then
* the four injections. An operating point that Newton's method misses falls over to the transient start,
* run here for 100 ms in 100 us steps, which settles the gigaohm nodes (about 10 ms). A state whose common
* mode ends more than 10 mV from vcm writes no record, and loop_pm fails on the missing file.
.control
set num_threads=1
optran 1 1 1 100u 100m 0

* ---- state transfer: cso, cfo, cstx on; CMFB in phi2 ----
alterparam on_xcm = 0
alterparam on_bin = 0
alterparam on_bcm = 0
alterparam on_cfo = 1
alterparam on_cso = 1
alterparam on_cstx = 1
alterparam on_cstc = 0
alterparam on_rp = 0
alterparam on_rn = 0
alterparam on_phi1 = 0
alterparam on_phi2 = 1
reset
set lo = 0.2
set hi = 1.4
repeat 22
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
echo "cmfb_op_transfer = $mid"
if abs(cmv - 0.85) < 0.01
  alter @vpp[acmag] = 1
  alter @vpn[acmag] = 1
  alter @vpn[acphase] = 180
  alter @ipp[acmag] = 0
  alter @ipn[acmag] = 0
  ac dec 20 1k 10g
  set pv = $curplot
  alter @vpp[acmag] = 0
  alter @vpn[acmag] = 0
  alter @ipp[acmag] = 1
  alter @ipn[acmag] = 1
  alter @ipn[acphase] = 180
  ac dec 20 1k 10g
  set pq = $curplot
  let tv = -({$pv}.v(outp) - {$pv}.v(outn)) / ({$pv}.v(fbp) - {$pv}.v(fbn))
  let iy = -({$pq}.vpp#branch - {$pq}.vpn#branch) / 2
  let ti = (1 - iy) / iy
  wrdata loop_transfer_dm.txt tv ti
  alter @vpp[acmag] = 1
  alter @vpn[acmag] = 1
  alter @vpn[acphase] = 0
  alter @ipp[acmag] = 0
  alter @ipn[acmag] = 0
  ac dec 20 1k 10g
  set pv = $curplot
  alter @vpp[acmag] = 0
  alter @vpn[acmag] = 0
  alter @ipp[acmag] = 1
  alter @ipn[acmag] = 1
  alter @ipn[acphase] = 0
  ac dec 20 1k 10g
  set pq = $curplot
  let tv = -({$pv}.v(outp) + {$pv}.v(outn)) / ({$pv}.v(fbp) + {$pv}.v(fbn))
  let iy = -({$pq}.vpp#branch + {$pq}.vpn#branch) / 2
  let ti = (1 - iy) / iy
  wrdata loop_transfer_cm.txt tv ti
end

* ---- state hold: cfo, cso, cstc on; CMFB in phi1 ----
alterparam on_xcm = 0
alterparam on_bin = 0
alterparam on_bcm = 0
alterparam on_cfo = 1
alterparam on_cso = 1
alterparam on_cstx = 0
alterparam on_cstc = 1
alterparam on_rp = 0
alterparam on_rn = 0
alterparam on_phi1 = 1
alterparam on_phi2 = 0
reset
set lo = 0.2
set hi = 1.4
repeat 22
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
echo "cmfb_op_hold = $mid"
if abs(cmv - 0.85) < 0.01
  alter @vpp[acmag] = 1
  alter @vpn[acmag] = 1
  alter @vpn[acphase] = 180
  alter @ipp[acmag] = 0
  alter @ipn[acmag] = 0
  ac dec 20 1k 10g
  set pv = $curplot
  alter @vpp[acmag] = 0
  alter @vpn[acmag] = 0
  alter @ipp[acmag] = 1
  alter @ipn[acmag] = 1
  alter @ipn[acphase] = 180
  ac dec 20 1k 10g
  set pq = $curplot
  let tv = -({$pv}.v(outp) - {$pv}.v(outn)) / ({$pv}.v(fbp) - {$pv}.v(fbn))
  let iy = -({$pq}.vpp#branch - {$pq}.vpn#branch) / 2
  let ti = (1 - iy) / iy
  wrdata loop_hold_dm.txt tv ti
  alter @vpp[acmag] = 1
  alter @vpn[acmag] = 1
  alter @vpn[acphase] = 0
  alter @ipp[acmag] = 0
  alter @ipn[acmag] = 0
  ac dec 20 1k 10g
  set pv = $curplot
  alter @vpp[acmag] = 0
  alter @vpn[acmag] = 0
  alter @ipp[acmag] = 1
  alter @ipn[acmag] = 1
  alter @ipn[acphase] = 0
  ac dec 20 1k 10g
  set pq = $curplot
  let tv = -({$pv}.v(outp) + {$pv}.v(outn)) / ({$pv}.v(fbp) + {$pv}.v(fbn))
  let iy = -({$pq}.vpp#branch + {$pq}.vpn#branch) / 2
  let ti = (1 - iy) / iy
  wrdata loop_hold_cm.txt tv ti
end

* ---- state amplify: cfo, cstx, rp on; CMFB in phi2 ----
alterparam on_xcm = 0
alterparam on_bin = 0
alterparam on_bcm = 0
alterparam on_cfo = 1
alterparam on_cso = 0
alterparam on_cstx = 1
alterparam on_cstc = 0
alterparam on_rp = 1
alterparam on_rn = 0
alterparam on_phi1 = 0
alterparam on_phi2 = 1
reset
set lo = 0.2
set hi = 1.4
repeat 22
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
echo "cmfb_op_amplify = $mid"
if abs(cmv - 0.85) < 0.01
  alter @vpp[acmag] = 1
  alter @vpn[acmag] = 1
  alter @vpn[acphase] = 180
  alter @ipp[acmag] = 0
  alter @ipn[acmag] = 0
  ac dec 20 1k 10g
  set pv = $curplot
  alter @vpp[acmag] = 0
  alter @vpn[acmag] = 0
  alter @ipp[acmag] = 1
  alter @ipn[acmag] = 1
  alter @ipn[acphase] = 180
  ac dec 20 1k 10g
  set pq = $curplot
  let tv = -({$pv}.v(outp) - {$pv}.v(outn)) / ({$pv}.v(fbp) - {$pv}.v(fbn))
  let iy = -({$pq}.vpp#branch - {$pq}.vpn#branch) / 2
  let ti = (1 - iy) / iy
  wrdata loop_amplify_dm.txt tv ti
  alter @vpp[acmag] = 1
  alter @vpn[acmag] = 1
  alter @vpn[acphase] = 0
  alter @ipp[acmag] = 0
  alter @ipn[acmag] = 0
  ac dec 20 1k 10g
  set pv = $curplot
  alter @vpp[acmag] = 0
  alter @vpn[acmag] = 0
  alter @ipp[acmag] = 1
  alter @ipn[acmag] = 1
  alter @ipn[acphase] = 0
  ac dec 20 1k 10g
  set pq = $curplot
  let tv = -({$pv}.v(outp) + {$pv}.v(outn)) / ({$pv}.v(fbp) + {$pv}.v(fbn))
  let iy = -({$pq}.vpp#branch + {$pq}.vpn#branch) / 2
  let ti = (1 - iy) / iy
  wrdata loop_amplify_cm.txt tv ti
end

* ---- state reset: xcm, cfo, cso, cstx on; CMFB in phi1 ----
alterparam on_xcm = 1
alterparam on_bin = 0
alterparam on_bcm = 0
alterparam on_cfo = 1
alterparam on_cso = 1
alterparam on_cstx = 1
alterparam on_cstc = 0
alterparam on_rp = 0
alterparam on_rn = 0
alterparam on_phi1 = 1
alterparam on_phi2 = 0
reset
set lo = 0.2
set hi = 1.4
repeat 22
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
echo "cmfb_op_reset = $mid"
if abs(cmv - 0.85) < 0.01
  alter @vpp[acmag] = 1
  alter @vpn[acmag] = 1
  alter @vpn[acphase] = 180
  alter @ipp[acmag] = 0
  alter @ipn[acmag] = 0
  ac dec 20 1k 10g
  set pv = $curplot
  alter @vpp[acmag] = 0
  alter @vpn[acmag] = 0
  alter @ipp[acmag] = 1
  alter @ipn[acmag] = 1
  alter @ipn[acphase] = 180
  ac dec 20 1k 10g
  set pq = $curplot
  let tv = -({$pv}.v(outp) - {$pv}.v(outn)) / ({$pv}.v(fbp) - {$pv}.v(fbn))
  let iy = -({$pq}.vpp#branch - {$pq}.vpn#branch) / 2
  let ti = (1 - iy) / iy
  wrdata loop_reset_dm.txt tv ti
  alter @vpp[acmag] = 1
  alter @vpn[acmag] = 1
  alter @vpn[acphase] = 0
  alter @ipp[acmag] = 0
  alter @ipn[acmag] = 0
  ac dec 20 1k 10g
  set pv = $curplot
  alter @vpp[acmag] = 0
  alter @vpn[acmag] = 0
  alter @ipp[acmag] = 1
  alter @ipn[acmag] = 1
  alter @ipn[acphase] = 0
  ac dec 20 1k 10g
  set pq = $curplot
  let tv = -({$pv}.v(outp) + {$pv}.v(outn)) / ({$pv}.v(fbp) + {$pv}.v(fbn))
  let iy = -({$pq}.vpp#branch + {$pq}.vpn#branch) / 2
  let ti = (1 - iy) / iy
  wrdata loop_reset_cm.txt tv ti
end

.endc
.end
