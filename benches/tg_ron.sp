* tg_ron: on-resistance of each Selra switch kind against the level it passes (design review R3).
* Each switch is a selra_tg as selra_mdac sizes it, gates at the rails (as the kit-cell drivers leave them).
* Terminal a sits at the swept level v; terminal b is held 10 mV above it by a second source, so the measured
* current gives the small-signal on-resistance around v. The sources stand for the MDAC's nodes; nothing ideal
* is placed between IP blocks.
* Figures (kohm, worst over the range each switch sees in the MDAC):
*   ron_x_kohm    Cs top to X (wn 2 / wp 4), 0.70 to 1.00 V: X at vcm 0.85 V plus its transient excursion
*   ron_mid_kohm  X to vcm, Cs top to vcm, output reset, cal (wn 1 / wp 2), 0.70 to 1.00 V
*   ron_sig_kohm  input sampling, Cf/Cs bottom to output (wn 2 / wp 4), 0.50 to 1.20 V
*   ron_ref_kohm  reference switches (wn 2 / wp 4) at vrefn 0.50 V and vrefp 1.20 V
.include ../cells/selra_tg.spice
vsup vdd 0 {vdd}
vgnd vss 0 0
vlev lev 0 0.85
* kind x: Cs top to X
vx1 ax lev 0
vx2 bx lev 0.01
xtgx ax bx vdd vss vdd vss selra_tg wn=2 wp=4
* kind mid: small mid-rail switch
vm1 am lev 0
vm2 bm lev 0.01
xtgm am bm vdd vss vdd vss selra_tg wn=1 wp=2
.control
set num_threads=1
dc vlev 0.5 1.2 0.01
let rx = 0.01/abs(i(vx2))/1000
let rm = 0.01/abs(i(vm2))/1000
let lv = v(lev)
* worst over 0.70..1.00 V for the X-side and mid-rail switches
let rxw = vecmax(rx[20,50])
let rmw = vecmax(rm[20,50])
* signal switches over the whole swing 0.50..1.20 V
let rsw = vecmax(rx)
* reference levels: index 0 is 0.50 V, index 70 is 1.20 V
let rrn = rx[0]
let rrp = rx[70]
let rrw = rrn
if rrp > rrn
  let rrw = rrp
end
echo "ron_x_kohm = $&rxw"
echo "ron_mid_kohm = $&rmw"
echo "ron_sig_kohm = $&rsw"
echo "ron_ref_kohm = $&rrw"
.endc
.end
