*-----------------------------------------------------------------------
* comp_offset.sp    Comparator offset, decision time and input load
*-----------------------------------------------------------------------

* At the default reltol of 1e-3 a decision within a few mV of the threshold followed the time step
* (wrong at 0.3 mV with a 1 ns maximum step); at 1e-4 decisions hold to 0.1 mV.
.options reltol=1e-4

*-----------------------------------------------------------------------
* Sources and loads
*-----------------------------------------------------------------------
.param tclk = 250n
.param vcm = 0.85
* ramp from vr0 to vr1 in nramp strobes, starting after two strobes at vr0
.param vr0 = -40m
.param vr1 = 40m
.param nramp = 40
.param tr0 = 0.55u
.param tramp = {nramp*tclk}
* mode 0: ramp; mode 1: 2 mV steps around ofs (volts)
.param mode = 0
.param ofs = 0

* supplies: the comparator alone on vddc, so that its current reads apart
vddc vddc 0 {vdd}
vddb vdd 0 {vdd}

* preamp bias from the converter's own bias block (its vbcmp line; the OTA lines are left unloaded here)
xbias vdd 0 0 vbn vbnc vbp vbpc vbref vbd selra_bias
rbw vbd vbcmpd 100
cbw vbcmpd 0 2f   $ estimated wire load of the bias line

* differential input: each side = vcm + ramp (mode 0) or steps (mode 1), through 1 kohm
vrp srp 0 pwl(0 {vcm+(1-mode)*vr0/2} {tr0} {vcm+(1-mode)*vr0/2} {tr0+tramp} {vcm+(1-mode)*vr1/2}) ac 0.5
vrn srn 0 pwl(0 {vcm-(1-mode)*vr0/2} {tr0} {vcm-(1-mode)*vr0/2} {tr0+tramp} {vcm-(1-mode)*vr1/2}) ac 0.5 180
* steps: change 62 ns before the strobe edges at 550 ns (to +2 mV) and 1300 ns (to -2 mV), 1 ns edges
vsp ssp srp pwl(0 {mode*(ofs-50m)/2} 487.5n {mode*(ofs-50m)/2} 488.5n {mode*(ofs+2m)/2}
+ 737.5n {mode*(ofs+2m)/2} 738.5n {mode*(ofs+50m)/2} 1237.5n {mode*(ofs+50m)/2} 1238.5n {mode*(ofs-2m)/2})
vsn ssn srn pwl(0 {-mode*(ofs-50m)/2} 487.5n {-mode*(ofs-50m)/2} 488.5n {-mode*(ofs+2m)/2}
+ 737.5n {-mode*(ofs+2m)/2} 738.5n {-mode*(ofs+50m)/2} 1237.5n {-mode*(ofs+50m)/2} 1238.5n {-mode*(ofs-2m)/2})
rsp ssp inp 1k
rsn ssn inn 1k
* OTA output wiring to the comparator
cwp inp 0 5f   $ estimated wire load
cwn inn 0 5f   $ estimated wire load

* strobe: 4 MHz pulse with 0.3 ns edges through 1 kohm into a kit inverter, as the clock generator
* drives it; the pin rises at 50 ns + k * 250 ns
vck cks 0 pulse({vdd} 0 50n 0.3n 0.3n 124.7n {tclk})
rck cks cki 1k
xck cki 0 0 vdd vdd clkc sky130_fd_sc_hd__inv_1
cwc clkc 0 5f   $ estimated wire load

*-----------------------------------------------------------------------
* Comparator and its next stage
*-----------------------------------------------------------------------
xdut vddc 0 inp inn clkc vbcmpd q qb selra_comp

* next stage: a kit inverter on each output (controller and switch-driver inputs) and wire
xlq q 0 0 vdd vdd ql sky130_fd_sc_hd__inv_1
xlqb qb 0 0 vdd vdd qbl sky130_fd_sc_hd__inv_1
cwq q 0 5f   $ estimated wire load
cwqb qb 0 5f   $ estimated wire load

*-----------------------------------------------------------------------
* Run
*-----------------------------------------------------------------------
.control
set num_threads=1
save v(inp) v(inn) v(ssp) v(ssn) v(q) v(qb) v(clkc) v(vdd) v(xdut.pp) v(xdut.pn) i(vddc) i(vrp)
* ---- passes 1 and 2: coarse and fine ramps ----
* Pass 1 ramps -40 to +40 mV in 2 mV a strobe, pass 2 +-2 mV around pass 1's result in 0.1 mV.
* The offset is the mean of the pin inputs 2 ns before the strobe that first raised q and 2 ns before
* the strobe ahead of it: the threshold lies between those two decisions, so the ramp's step and its
* lag through the source and the preamp drop out (a comparator without offset reads 0 within 0.05 mV).
let lo = -40m
let hi = 40m
let pass = 1
while pass <= 2
  alterparam vr0 = $&lo
  alterparam vr1 = $&hi
  reset
  tran 0.1n 11u 0 1n
  let vh = 0.5*v(vdd)[0]
  meas tran t0 when v(clkc)=$&vh rise=1
  meas tran ttog when v(q)=$&vh rise=1 td=0.3u
  let nedge = floor((ttog - t0)/250n)
  let tedge = t0 + nedge*250n
  let tk1 = tedge - 2n
  let tk0 = tedge - 252n
  meas tran vp1 find v(inp) at=$&tk1
  meas tran vn1 find v(inn) at=$&tk1
  meas tran vp0 find v(inp) at=$&tk0
  meas tran vn0 find v(inn) at=$&tk0
  let ofs_v = 0.5*((vp1 - vn1) + (vp0 - vn0))
  if pass = 1
*   preamp gain from the settled reset-phase outputs 5 strobes either side of the toggle (+-10 mV)
    let ta = tedge - 5*250n - 2n
    let tb = tedge + 5*250n - 2n
    meas tran pa find v(xdut.pp) at=$&ta
    meas tran na find v(xdut.pn) at=$&ta
    meas tran pb find v(xdut.pp) at=$&tb
    meas tran nb find v(xdut.pn) at=$&tb
    meas tran ia find v(inp) at=$&ta
    meas tran ja find v(inn) at=$&ta
    meas tran ib find v(inp) at=$&tb
    meas tran jb find v(inn) at=$&tb
    let pre_gain = ((pb - nb) - (pa - na))/((ib - jb) - (ia - ja))
    set pre_gain = $&pre_gain
*   supply current and power of the comparator over 32 whole strobe periods
    let tp0 = t0 + 4*250n
    let tp1 = tp0 + 32*250n
    meas tran iavg avg i(vddc) from=$&tp0 to=$&tp1
    let i_ua = -1e6*iavg
    let p_uw = i_ua*v(vdd)[0]
    set i_ua = $&i_ua
    set p_uw = $&p_uw
  end
  let lag_ns = 1e9*(ttog - tedge)
  let lo = ofs_v - 2m
  let hi = ofs_v + 2m
  let pass = pass + 1
end
let offset_mv = 1000*ofs_v
echo "offset_mv = $&offset_mv"
echo "toggle_lag_ns = $&lag_ns"
echo "pre_gain = $pre_gain"
echo "i_ua = $i_ua"
echo "p_uw = $p_uw"
* ---- pass 3: 2 mV overdrive around the measured offset ----
* The input sits at offset - 50 mV, steps to offset + 2 mV before one strobe (q must rise), then to
* offset + 50 mV and offset - 2 mV (q must fall); decision time from the strobe pin's 50% to q's 50%
alterparam mode = 1
alterparam ofs = $&ofs_v
reset
tran 0.02n 1.5u 0 0.2n
let vh = 0.5*v(vdd)[0]
meas tran tc2 when v(clkc)=$&vh rise=3
meas tran tq2 when v(q)=$&vh rise=1 td=540n
meas tran tc5 when v(clkc)=$&vh rise=6
meas tran tq5 when v(q)=$&vh fall=1 td=1290n
let tdec_rise_ns = 1e9*(tq2 - tc2)
let tdec_fall_ns = 1e9*(tq5 - tc5)
let tdec_ns = tdec_rise_ns
if tdec_fall_ns > tdec_ns
  let tdec_ns = tdec_fall_ns
end
echo "tdec_rise_ns = $&tdec_rise_ns"
echo "tdec_fall_ns = $&tdec_fall_ns"
echo "tdec_ns = $&tdec_ns"
* kickback: peak excursion of the charge through either source resistor within 10 ns of the +2 mV edge
let tka = tc2 - 0.5n
let tkb = tc2 + 10n
let qrp = integ(v(ssp) - v(inp))/1k
let qrn = integ(v(ssn) - v(inn))/1k
meas tran qp0 find qrp at=$&tka
meas tran qpmax max qrp from=$&tka to=$&tkb
meas tran qpmin min qrp from=$&tka to=$&tkb
meas tran qn0 find qrn at=$&tka
meas tran qnmax max qrn from=$&tka to=$&tkb
meas tran qnmin min qrn from=$&tka to=$&tkb
let kick_fc = 1e15*abs(qpmax - qp0)
if 1e15*abs(qpmin - qp0) > kick_fc
  let kick_fc = 1e15*abs(qpmin - qp0)
end
if 1e15*abs(qnmax - qn0) > kick_fc
  let kick_fc = 1e15*abs(qnmax - qn0)
end
if 1e15*abs(qnmin - qn0) > kick_fc
  let kick_fc = 1e15*abs(qnmin - qn0)
end
echo "kick_fc = $&kick_fc"
* ---- pass 4: input capacitance per side at 10 MHz, latch in reset ----
* antiphase sources, 1 V differential (0.5 V a side)
alterparam mode = 0
reset
ac lin 1 10meg 10meg
let cin = abs(i(vrp))/(2*pi*10e6*abs(v(inp)))
* less the 5 fF bench wire on the pin
let cin_ff = 1e15*cin - 5
echo "cin_ff = $&cin_ff"
.endc
.end
