*-----------------------------------------------------------------------
* tg_ron.sp    On-resistance of each switch kind against level
*-----------------------------------------------------------------------
.include ../cells/selra_tg.spice

*-----------------------------------------------------------------------
* Switches
*-----------------------------------------------------------------------
* Each kind is a selra_tg sized as in selra_mdac, gates at the rails as the kit-cell drivers leave
* them. Terminal a sits at the swept level and b 10 mV above it, so the current gives the small-signal
* on-resistance there; the sources stand for the MDAC's nodes.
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

*-----------------------------------------------------------------------
* Run
*-----------------------------------------------------------------------
.control
set num_threads=1
dc vlev 0.5 1.2 0.01
let rx = 0.01/abs(i(vx2))/1000
let rm = 0.01/abs(i(vm2))/1000
let lv = v(lev)
* X at vcm plus its transient excursion: 0.70..1.00 V for the X-side and mid-rail switches
let rxw = vecmax(rx[20,50])
let rmw = vecmax(rm[20,50])
* input sampling and Cf, Cs bottom to the output: the whole swing 0.50..1.20 V
let rsw = vecmax(rx)
* reference levels: index 0 is vrefn 0.50 V, index 70 is vrefp 1.20 V
let rrn = rx[0]
let rrp = rx[70]
let rrw = rrn
if rrp > rrn
  let rrw = rrp
end
* worst over each range, kohm
echo "ron_x_kohm = $&rxw"
echo "ron_mid_kohm = $&rmw"
echo "ron_sig_kohm = $&rsw"
echo "ron_ref_kohm = $&rrw"
.endc
.end
