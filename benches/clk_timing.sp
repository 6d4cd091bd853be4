*-----------------------------------------------------------------------
* clk_timing.sp    Phases, switch drivers and retimed controls
*-----------------------------------------------------------------------

* Every crossing comes within 20 ps of a run at a 0.05 ns maximum step
* and the default tolerances, in a sixth of its time
.options reltol=3e-4 trtol=1

*-----------------------------------------------------------------------
* Schedule
*-----------------------------------------------------------------------
* Clock rise k at t0 + k*tc, fall k th later. The controller's next
* state reaches each register's D tn before the edge that takes it:
* run1, samp1, step1, cal1 at the rise, run2, step2, rst2, d2 at the fall.
*   k0        stopped, out of reset
*   k1..k4    resume, sample, step, last cycle (stop)
*   k5        stopped
*   k6..k10   resume, cal sample, step, reset, last cycle (stop)
*   k11       stopped
*   k12, k13  resume, last cycle (stop)
* A stop drops run2 at the fall of the last cycle and run1 at the next
* rise; a resume raises run1 at a rise and run2 at the fall after it.
* step2, rst2 and d2 rise and fall at the falls of k2, k3 and k7..k9.

.param t0 = 50n
.param tc = 250n
.param th = 125n
.param tn = 60n
.param te = 0.5n

*-----------------------------------------------------------------------
* Supplies, clock, reset
*-----------------------------------------------------------------------
* clock generator and switch drivers apart, for their power
vddg vddg 0 {vdd}
vddd vddd 0 {vdd}
vddl vdd 0 {vdd}

vck cks 0 pulse(0 {vdd} {t0} {te} {te} {th-te} {tc})
rck cks clk 1k
* wire across the converter, as in selra_adc
cwclk clk 0 10f

* controller reset, released before the first clock
vrst rsts 0 pwl(0 0 20n 0 {20n+te} {vdd})
rrst rsts rst_n 1k

*-----------------------------------------------------------------------
* Controller registers
*-----------------------------------------------------------------------
* clock tree: one kit clock buffer into eight flip-flops and their wire
xcb clk 0 0 vdd vdd clkc sky130_fd_sc_hd__clkbuf_2
cwclkc clkc 0 10f

* next state, 1 kohm and 0.5 ns edges
vnrun1 nrun1s 0 pwl(0 0
+ {t0+1*tc-tn} 0 {t0+1*tc-tn+te} {vdd} {t0+5*tc-tn} {vdd} {t0+5*tc-tn+te} 0
+ {t0+6*tc-tn} 0 {t0+6*tc-tn+te} {vdd} {t0+11*tc-tn} {vdd} {t0+11*tc-tn+te} 0
+ {t0+12*tc-tn} 0 {t0+12*tc-tn+te} {vdd} {t0+14*tc-tn} {vdd} {t0+14*tc-tn+te} 0)
vnsamp1 nsamp1s 0 pwl(0 0
+ {t0+2*tc-tn} 0 {t0+2*tc-tn+te} {vdd} {t0+3*tc-tn} {vdd} {t0+3*tc-tn+te} 0
+ {t0+7*tc-tn} 0 {t0+7*tc-tn+te} {vdd} {t0+8*tc-tn} {vdd} {t0+8*tc-tn+te} 0)
vnstep1 nstep1s 0 pwl(0 0
+ {t0+3*tc-tn} 0 {t0+3*tc-tn+te} {vdd} {t0+4*tc-tn} {vdd} {t0+4*tc-tn+te} 0
+ {t0+8*tc-tn} 0 {t0+8*tc-tn+te} {vdd} {t0+9*tc-tn} {vdd} {t0+9*tc-tn+te} 0)
vncal1 ncal1s 0 pwl(0 0
+ {t0+7*tc-tn} 0 {t0+7*tc-tn+te} {vdd} {t0+11*tc-tn} {vdd} {t0+11*tc-tn+te} 0)
vnrun2 nrun2s 0 pwl(0 0
+ {t0+1*tc+th-tn} 0 {t0+1*tc+th-tn+te} {vdd} {t0+4*tc+th-tn} {vdd} {t0+4*tc+th-tn+te} 0
+ {t0+6*tc+th-tn} 0 {t0+6*tc+th-tn+te} {vdd} {t0+10*tc+th-tn} {vdd} {t0+10*tc+th-tn+te} 0
+ {t0+12*tc+th-tn} 0 {t0+12*tc+th-tn+te} {vdd} {t0+13*tc+th-tn} {vdd} {t0+13*tc+th-tn+te} 0)
vnstep2 nstep2s 0 pwl(0 0
+ {t0+3*tc+th-tn} 0 {t0+3*tc+th-tn+te} {vdd} {t0+4*tc+th-tn} {vdd} {t0+4*tc+th-tn+te} 0
+ {t0+8*tc+th-tn} 0 {t0+8*tc+th-tn+te} {vdd} {t0+9*tc+th-tn} {vdd} {t0+9*tc+th-tn+te} 0)
vnrst2 nrst2s 0 pwl(0 {vdd}
+ {t0+2*tc+th-tn} {vdd} {t0+2*tc+th-tn+te} 0 {t0+4*tc+th-tn} 0 {t0+4*tc+th-tn+te} {vdd}
+ {t0+7*tc+th-tn} {vdd} {t0+7*tc+th-tn+te} 0 {t0+9*tc+th-tn} 0 {t0+9*tc+th-tn+te} {vdd})
vnd2 nd2s 0 pwl(0 0
+ {t0+3*tc+th-tn} 0 {t0+3*tc+th-tn+te} {vdd} {t0+4*tc+th-tn} {vdd} {t0+4*tc+th-tn+te} 0
+ {t0+7*tc+th-tn} 0 {t0+7*tc+th-tn+te} {vdd} {t0+8*tc+th-tn} {vdd} {t0+8*tc+th-tn+te} 0
+ {t0+9*tc+th-tn} 0 {t0+9*tc+th-tn+te} {vdd} {t0+10*tc+th-tn} {vdd} {t0+10*tc+th-tn+te} 0)
rnrun1  nrun1s  nrun1  1k
rnsamp1 nsamp1s nsamp1 1k
rnstep1 nstep1s nstep1 1k
rncal1  ncal1s  ncal1  1k
rnrun2  nrun2s  nrun2  1k
rnstep2 nstep2s nstep2 1k
rnrst2  nrst2s  nrst2  1k
rnd2    nd2s    nd2    1k

* rising edge, reset to 0
xfrun1  clkc nrun1  rst_n 0 0 vdd vdd qrun1  sky130_fd_sc_hd__dfrtp_1
xfsamp1 clkc nsamp1 rst_n 0 0 vdd vdd qsamp1 sky130_fd_sc_hd__dfrtp_1
xfstep1 clkc nstep1 rst_n 0 0 vdd vdd qstep1 sky130_fd_sc_hd__dfrtp_1
xfcal1  clkc ncal1  rst_n 0 0 vdd vdd qcal1  sky130_fd_sc_hd__dfrtp_1
* falling edge, reset to 0 (rst2 set to 1)
xfrun2  clkc nrun2  rst_n 0 0 vdd vdd qrun2  sky130_fd_sc_hd__dfrtn_1
xfstep2 clkc nstep2 rst_n 0 0 vdd vdd qstep2 sky130_fd_sc_hd__dfrtn_1
xfrst2  clkc nrst2  vdd rst_n 0 0 vdd vdd qrst2 qrst2b sky130_fd_sc_hd__dfbbn_1
xfd2    clkc nd2    rst_n 0 0 vdd vdd qd2    sky130_fd_sc_hd__dfrtn_1

* output buffers and the wires across to the analog block
xbrun1  qrun1  0 0 vdd vdd run1  sky130_fd_sc_hd__buf_2
xbsamp1 qsamp1 0 0 vdd vdd samp1 sky130_fd_sc_hd__buf_2
xbstep1 qstep1 0 0 vdd vdd step1 sky130_fd_sc_hd__buf_2
xbcal1  qcal1  0 0 vdd vdd cal1  sky130_fd_sc_hd__buf_2
xbrun2  qrun2  0 0 vdd vdd run2  sky130_fd_sc_hd__buf_2
xbstep2 qstep2 0 0 vdd vdd step2 sky130_fd_sc_hd__buf_2
xbrst2  qrst2  0 0 vdd vdd rst2  sky130_fd_sc_hd__buf_2
xbd2    qd2    0 0 vdd vdd d2    sky130_fd_sc_hd__buf_2
cwrun1  run1  0 20f
cwsamp1 samp1 0 20f
cwstep1 step1 0 20f
cwcal1  cal1  0 20f
cwrun2  run2  0 20f
cwstep2 step2 0 20f
cwrst2  rst2  0 20f
cwd2    d2    0 20f

*-----------------------------------------------------------------------
* Clock generator and switch drivers
*-----------------------------------------------------------------------
xclk vddg 0 clk run1 run2 phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb strobe strobeb selra_clkgen
xdrv vddd 0 phi1 phi1e phi2 phi2b phi2e samp1 step1 cal1 step2 rst2 d2
+ xcm xcmb bin binb bcm bcmb cfo cfob cso csob cstx cstxb cstc cstcb rp rpb rn rnb selra_swdrv

*-----------------------------------------------------------------------
* Loads
*-----------------------------------------------------------------------
* MDAC switch gates per net, from selra_mdac's selra_tg sizes: low-Vt
* NMOS L = 0.15 at 0.84 fF/um, PMOS L = 0.35 at 0.90 fF/um (gate charge
* of a selra_tg at tt, gate swung 0 to 1.8 V, channel at 0.85 V)
clxcm   xcm   0 3.4f
clxcmb  xcmb  0 7.2f
clbin   bin   0 6.7f
clbinb  binb  0 14.4f
clbcm   bcm   0 3.4f
clbcmb  bcmb  0 7.2f
clcfo   cfo   0 3.4f
clcfob  cfob  0 7.2f
clcso   cso   0 3.4f
clcsob  csob  0 7.2f
clcstx  cstx  0 3.4f
clcstxb cstxb 0 7.2f
clcstc  cstc  0 1.7f
clcstcb cstcb 0 3.6f
clrp    rp    0 3.4f
clrpb   rpb   0 7.2f
clrn    rn    0 3.4f
clrnb   rnb   0 7.2f

* phases: the CMFB's switch gates (eight NMOS 0.42 um, four PMOS 0.84 um
* a phase) and 10 fF of wire to the drivers and across the MDAC
clphi1  phi1  0 12.8f
clphi1b phi1b 0 13.0f
clphi2  phi2  0 12.8f
clphi2b phi2b 0 13.0f
* early phases: 5 fF of wire to the drivers alone; phi1eb, phi2eb and
* strobeb drive nothing in selra_adc
clphi1e phi1e 0 5f
clphi2e phi2e 0 5f
* strobe: the comparator's clock gates (about 3.7 fF) and 10 fF of wire
clstrobe strobe 0 13.7f

*-----------------------------------------------------------------------
* Run
*-----------------------------------------------------------------------
.control
set num_threads=1
save v(clk) v(phi1) v(phi1b) v(phi1e) v(phi1eb) v(phi2) v(phi2b) v(phi2e) v(phi2eb) v(strobe) v(strobeb)
+ v(step2) v(rst2) v(d2) v(vdd) i(vddg) i(vddd)
* to 40 ns past the rise of k14, with every phase stopped
tran 0.01n 3.59u 0 2n

* Every measured time starts at -1 and must land inside a window of the
* clock edge before it; a measure that finds nothing, or finds the next
* cycle's event, counts in bad, and bad > 0 prints no figure.
let vh = 0.5*v(vdd)[0]
let vl = 0.1*v(vdd)[0]
let v9 = 0.9*v(vdd)[0]
let t0 = 50n
let tc = 250n
let bad = 0
define mn(x, y) (x lt y)*x + (x ge y)*y
define mx(x, y) (x gt y)*x + (x le y)*y
define out(t, lo, hi) (t lt lo) + (t gt hi)

* ---- whole run: phase counts ----
* expected rising edges: phi1 in k1..k4, k6..k10, k12, k13; phi2 after
* the falls of k1..k3, k6..k9, k12; strobe in k2..k4, k7..k10, k13
let n = length(v(clk))
foreach s phi1 phi1e phi2 phi2e strobe
  unlet b
  unlet d
  let n_$s = -1
  let b = v($s) gt vh
  let d = b[1,n-1] - b[0,n-2]
  let n_$s = floor(mean(d gt 0.5)*(n-1) + 0.5)
end
foreach s phi1b phi1eb phi2b phi2eb strobeb
  unlet b
  unlet d
  let n_$s = -1
  let b = v($s) gt vh
  let d = b[0,n-2] - b[1,n-1]
  let n_$s = floor(mean(d gt 0.5)*(n-1) + 0.5)
end
if n_phi1 < 0 or n_phi1e < 0 or n_phi2 < 0 or n_phi2e < 0 or n_strobe < 0
  let bad = bad + 1
end
let count_err = abs(n_phi1 - 11) + abs(n_phi1e - 11) + abs(n_phi2 - 8) + abs(n_phi2e - 8) + abs(n_strobe - 8)
let b1 = ((v(phi1) gt vl) + (v(phi1e) gt vl)) gt 0.5
let b2 = ((v(phi2) gt vl) + (v(phi2e) gt vl)) gt 0.5
let ov = integ(b1*b2)
let overlap_ns = 1e9*ov[n-1]

* ---- whole run: pulse widths ----
* each pulse from its rise to the next fall; one still high at the end
* finds no fall
let pulse_min = 1
foreach s phi1 phi1e phi2 phi2e strobe
  let tp = 0
  let k = 0
  let np = n_$s
  while k < np
    let tpr = -1
    let tpf = -1
    meas tran tpr when v($s)=$&vh rise=1 td=$&tp
    meas tran tpf when v($s)=$&vh fall=1 td=$&tpr
    if tpr < 0 or tpf < tpr
      let bad = bad + 1
    end
    let pulse_min = mn(pulse_min, tpf - tpr)
    let tp = tpf
    let k = k + 1
  end
end

* ---- cycles with a phi2: gaps, strobe lead, fall margin ----
let gap12 = 1
let gap12e = 1
let gap21 = 1
let gap21e = 1
let lead = 1
let lead_e = 1
let early1 = 1
let early2 = 1
let fall_margin = 1
let td = 0
let tde = 0
let nset = 0
foreach k 1 2 3 6 7 8 9 12
  let tclf = -1
  let tclr = -1
  let tw = t0 + $k*tc + 60n
  meas tran tclf when v(clk)=$&vh fall=1 td=$&tw
  let tw = t0 + $k*tc + 200n
  meas tran tclr when v(clk)=$&vh rise=1 td=$&tw

* phi1 ends and phi2 starts after the fall
  let t1f = -1
  let t1ef = -1
  let t2r = -1
  let t2er = -1
  meas tran t1f when v(phi1)=$&vh fall=1 td=$&tclf
  meas tran t1ef when v(phi1e)=$&vh fall=1 td=$&tclf
  meas tran t2r when v(phi2)=$&vh rise=1 td=$&tclf
  meas tran t2er when v(phi2e)=$&vh rise=1 td=$&tclf

* the strobe rises, phi2 ends and phi1 starts after the next rise
  let tsr = -1
  let t2f = -1
  let t2ef = -1
  let t1r = -1
  let t1er = -1
  let tw = tclr - 5n
  meas tran tsr when v(strobe)=$&vh rise=1 td=$&tw
  meas tran t2f when v(phi2)=$&vh fall=1 td=$&tclr
  meas tran t2ef when v(phi2e)=$&vh fall=1 td=$&tclr
  meas tran t1r when v(phi1)=$&vh rise=1 td=$&tclr
  meas tran t1er when v(phi1e)=$&vh rise=1 td=$&tclr

  let nout = out(t1f, tclf, tclf + 20n) + out(t1ef, tclf, tclf + 20n)
  let nout = nout + out(t2r, tclf, tclf + 20n) + out(t2er, tclf, tclf + 20n)
  let nout = nout + out(tsr, tclr - 5n, tclr + 5n) + out(t2f, tclr, tclr + 60n)
  let nout = nout + out(t2ef, tclr, tclr + 60n) + out(t1r, tclr, tclr + 80n) + out(t1er, tclr, tclr + 80n)
  if tclf < 0 or tclr < 0 or nout > 0
    let bad = bad + 1
  end
  let t2on = mn(t2r, t2er)
  let t1on = mn(t1r, t1er)
  let gap12 = mn(gap12, t2on - t1f)
  let gap12e = mn(gap12e, t2on - t1ef)
  let gap21 = mn(gap21, t1on - t2f)
  let gap21e = mn(gap21e, t1on - t2ef)
  let lead = mn(lead, t2f - tsr)
  let lead_e = mn(lead_e, t2ef - tsr)
  let early1 = mn(early1, t1f - t1ef)
  let early2 = mn(early2, t2f - t2ef)
  let td = mx(td, t2f - tclr)
  let tde = mx(tde, t2ef - tclr)

* falling-edge group: each of step2, rst2, d2 that changes at this fall,
* to 90% of its swing
  let tb = tclf - 2n
  let ta = tclf + 20n
  let tlast = 0
  foreach s step2 rst2 d2
    let vb = -100
    let va = -100
    meas tran vb find v($s) at=$&tb
    meas tran va find v($s) at=$&ta
    if vb < -50 or va < -50
      let bad = bad + 1
    end
    let up = (vb lt vh)*(va gt vh)
    let dn = (vb gt vh)*(va lt vh)
    let tx = -1
    if up > 0
      meas tran tx when v($s)=$&v9 rise=1 td=$&tb
    end
    if dn > 0
      meas tran tx when v($s)=$&vl fall=1 td=$&tb
    end
    if up + dn > 0
      if out(tx, tb, ta) > 0
        let bad = bad + 1
      end
      let tlast = mx(tlast, tx)
      let nset = nset + 1
    end
  end
  if tlast > 0
    let fall_margin = mn(fall_margin, t2er - tlast)
  end
end
* ten changes: rst2 at k2, k7, k9; step2 at k3, k8, k9; d2 at k3, k7,
* k8, k9
if nset <> 10
  let bad = bad + 1
end

* ---- supply: cycles 2 and 3 ----
let iavg = 1
let idavg = 1
meas tran iavg avg i(vddg) from=550n to=1050n
meas tran idavg avg i(vddd) from=550n to=1050n
if iavg > 0.5 or idavg > 0.5
  let bad = bad + 1
end
let i_ua = -1e6*iavg
let p_uw = i_ua*v(vdd)[0]
let p_drv_uw = -1e6*idavg*v(vdd)[0]

if bad > 0
  echo "Error: clk_timing: $&bad failed or misplaced measures or miscounted control changes"
else
  let gap12_ns = 1e9*gap12
  let gap12e_ns = 1e9*gap12e
  let gap21_ns = 1e9*gap21
  let gap21e_ns = 1e9*gap21e
  let strobe_lead_ns = 1e9*lead
  let strobe_lead_e_ns = 1e9*lead_e
  let early1_ns = 1e9*early1
  let early2_ns = 1e9*early2
  let td_ns = 1e9*td
  let tde_ns = 1e9*tde
  let fall_margin_ns = 1e9*fall_margin
  let pulse_min_ns = 1e9*pulse_min
  echo "td_ns = $&td_ns"
  echo "tde_ns = $&tde_ns"
  echo "strobe_lead_ns = $&strobe_lead_ns"
  echo "strobe_lead_e_ns = $&strobe_lead_e_ns"
  echo "gap21_ns = $&gap21_ns"
  echo "gap21e_ns = $&gap21e_ns"
  echo "gap12_ns = $&gap12_ns"
  echo "gap12e_ns = $&gap12e_ns"
  echo "early1_ns = $&early1_ns"
  echo "early2_ns = $&early2_ns"
  echo "fall_margin_ns = $&fall_margin_ns"
  echo "pulse_min_ns = $&pulse_min_ns"
  echo "n_phi1 = $&n_phi1"
  echo "n_phi1e = $&n_phi1e"
  echo "n_phi2 = $&n_phi2"
  echo "n_phi2e = $&n_phi2e"
  echo "n_strobe = $&n_strobe"
  echo "count_err = $&count_err"
  echo "n_phi1b = $&n_phi1b"
  echo "n_phi1eb = $&n_phi1eb"
  echo "n_phi2b = $&n_phi2b"
  echo "n_phi2eb = $&n_phi2eb"
  echo "n_strobeb = $&n_strobeb"
  echo "overlap_ns = $&overlap_ns"
  echo "i_ua = $&i_ua"
  echo "p_uw = $&p_uw"
  echo "p_drv_uw = $&p_drv_uw"
end
.endc
.end
