* clk_timing: selra_clkgen phase timing, non-overlap, early phases, strobe lead, run gating and power
* clk: 4 MHz, 0.5 ns edges, through 1 kohm; it rises at 50 ns + k * 250 ns (cycle k).
* run: 0.5 ns edges through 1 kohm, changed 1 ns after a clk edge as a flop of the controller would:
*   rises after the cycle-1 rise (301 ns), falls after the cycle-6 rise (1551 ns),
*   rises after the cycle-7 fall (1926 ns), falls after the cycle-10 fall (2676 ns).
*   With the latching of run in the cell this gives 8 pulses of each phase (phi1 in cycles 1-5 and 8-10,
*   phi2 after the clk falls of cycles 1-5 and 7-9) and 8 strobes (cycles 2-6 and 8-10, each pairing
*   with the phi2 that ends in its clk-high phase).
* Each output drives 30 fF and a kit inverter (the switch drivers it feeds).
* Figures, from cycle 4 (clk rise at 1050 ns), all at 50 % of vdd:
*   td_ns, tde_ns       clk rise to phi2 fall, to phi2e fall
*   strobe_lead_ns      strobe rise to phi2 fall (strobe_lead_e_ns: to phi2e fall)
*   gap21_ns            phi2 fall to the first of phi1 / phi1e rising (gap21e_ns: from phi2e fall)
*   gap12_ns            phi1 fall to the first of phi2 / phi2e rising (gap12e_ns: from phi1e fall)
*   early1_ns, early2_ns   phi1 fall - phi1e fall, phi2 fall - phi2e fall
*   phi1_ns, phi2_ns    high times of phi1 and phi2
* and over the whole run: n_phi1, n_phi1e, n_phi2, n_phi2e, n_strobe (rising edges, 8 each expected),
* n_phi1b, n_phi1eb, n_phi2b, n_phi2eb, n_strobeb (falling edges, 8 each expected), overlap_ns (time
* with phi1 or phi1e and phi2 or phi2e both above 10 % of vdd, 0 expected), i_ua and p_uw (the cell's
* supply, output loads included, averaged over cycles 2 to 5).

.param tclk = 250n

vddg vddg 0 {vdd}
vddl vdd 0 {vdd}

vck cks 0 pulse(0 {vdd} 50n 0.5n 0.5n 124.5n {tclk})
rck cks clk 1k
vrun runs 0 pwl(0 0 301n 0 301.5n {vdd} 1551n {vdd} 1551.5n 0 1926n 0 1926.5n {vdd} 2676n {vdd} 2676.5n 0)
rrun runs run 1k

xdut vddg 0 clk run phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb strobe strobeb selra_clkgen

* loads: 30 fF (switch-driver inputs and wire) and one kit inverter on every output
cl1 phi1 0 30f
cl2 phi1b 0 30f
cl3 phi1e 0 30f
cl4 phi1eb 0 30f
cl5 phi2 0 30f
cl6 phi2b 0 30f
cl7 phi2e 0 30f
cl8 phi2eb 0 30f
cl9 strobe 0 30f
cl10 strobeb 0 30f
xl1 phi1 0 0 vdd vdd o1 sky130_fd_sc_hd__inv_1
xl2 phi1b 0 0 vdd vdd o2 sky130_fd_sc_hd__inv_1
xl3 phi1e 0 0 vdd vdd o3 sky130_fd_sc_hd__inv_1
xl4 phi1eb 0 0 vdd vdd o4 sky130_fd_sc_hd__inv_1
xl5 phi2 0 0 vdd vdd o5 sky130_fd_sc_hd__inv_1
xl6 phi2b 0 0 vdd vdd o6 sky130_fd_sc_hd__inv_1
xl7 phi2e 0 0 vdd vdd o7 sky130_fd_sc_hd__inv_1
xl8 phi2eb 0 0 vdd vdd o8 sky130_fd_sc_hd__inv_1
xl9 strobe 0 0 vdd vdd o9 sky130_fd_sc_hd__inv_1
xl10 strobeb 0 0 vdd vdd o10 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(clk) v(run) v(phi1) v(phi1b) v(phi1e) v(phi1eb) v(phi2) v(phi2b) v(phi2e) v(phi2eb) v(strobe) v(strobeb) v(vdd) i(vddg)
tran 0.01n 3u 0 0.1n
let vh = 0.5*v(vdd)[0]
let vl = 0.1*v(vdd)[0]
* ---- cycle 4 ----
meas tran tck when v(clk)=$&vh rise=1 td=1040n
meas tran tsr when v(strobe)=$&vh rise=1 td=1040n
meas tran tp2f when v(phi2)=$&vh fall=1 td=1040n
meas tran tp2ef when v(phi2e)=$&vh fall=1 td=1040n
meas tran tp1r when v(phi1)=$&vh rise=1 td=1040n
meas tran tp1er when v(phi1e)=$&vh rise=1 td=1040n
meas tran tp1f when v(phi1)=$&vh fall=1 td=1040n
meas tran tp1ef when v(phi1e)=$&vh fall=1 td=1040n
meas tran tp2r when v(phi2)=$&vh rise=1 td=1100n
meas tran tp2er when v(phi2e)=$&vh rise=1 td=1100n
meas tran tp2f5 when v(phi2)=$&vh fall=1 td=1290n
let td_ns = 1e9*(tp2f - tck)
let tde_ns = 1e9*(tp2ef - tck)
let strobe_lead_ns = 1e9*(tp2f - tsr)
let strobe_lead_e_ns = 1e9*(tp2ef - tsr)
let t1r = tp1r
if tp1er < t1r
  let t1r = tp1er
end
let t2r = tp2r
if tp2er < t2r
  let t2r = tp2er
end
let gap21_ns = 1e9*(t1r - tp2f)
let gap21e_ns = 1e9*(t1r - tp2ef)
let gap12_ns = 1e9*(t2r - tp1f)
let gap12e_ns = 1e9*(t2r - tp1ef)
let early1_ns = 1e9*(tp1f - tp1ef)
let early2_ns = 1e9*(tp2f - tp2ef)
let phi1_ns = 1e9*(tp1f - tp1r)
let phi2_ns = 1e9*(tp2f5 - tp2r)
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
echo "phi1_ns = $&phi1_ns"
echo "phi2_ns = $&phi2_ns"
* ---- whole run: pulse counts and overlap ----
let n = length(v(clk))
let b = v(phi1) gt vh
let d = b[1,n-1] - b[0,n-2]
let n_phi1 = mean(d gt 0.5)*(n-1)
let b = v(phi1e) gt vh
let d = b[1,n-1] - b[0,n-2]
let n_phi1e = mean(d gt 0.5)*(n-1)
let b = v(phi2) gt vh
let d = b[1,n-1] - b[0,n-2]
let n_phi2 = mean(d gt 0.5)*(n-1)
let b = v(phi2e) gt vh
let d = b[1,n-1] - b[0,n-2]
let n_phi2e = mean(d gt 0.5)*(n-1)
let b = v(strobe) gt vh
let d = b[1,n-1] - b[0,n-2]
let n_strobe = mean(d gt 0.5)*(n-1)
let b = v(phi1b) gt vh
let d = b[0,n-2] - b[1,n-1]
let n_phi1b = mean(d gt 0.5)*(n-1)
let b = v(phi1eb) gt vh
let d = b[0,n-2] - b[1,n-1]
let n_phi1eb = mean(d gt 0.5)*(n-1)
let b = v(phi2b) gt vh
let d = b[0,n-2] - b[1,n-1]
let n_phi2b = mean(d gt 0.5)*(n-1)
let b = v(phi2eb) gt vh
let d = b[0,n-2] - b[1,n-1]
let n_phi2eb = mean(d gt 0.5)*(n-1)
let b = v(strobeb) gt vh
let d = b[0,n-2] - b[1,n-1]
let n_strobeb = mean(d gt 0.5)*(n-1)
let b1 = ((v(phi1) gt vl) + (v(phi1e) gt vl)) gt 0.5
let b2 = ((v(phi2) gt vl) + (v(phi2e) gt vl)) gt 0.5
let ov = integ(b1*b2)
let overlap_ns = 1e9*ov[n-1]
echo "n_phi1 = $&n_phi1"
echo "n_phi1e = $&n_phi1e"
echo "n_phi2 = $&n_phi2"
echo "n_phi2e = $&n_phi2e"
echo "n_strobe = $&n_strobe"
echo "n_phi1b = $&n_phi1b"
echo "n_phi1eb = $&n_phi1eb"
echo "n_phi2b = $&n_phi2b"
echo "n_phi2eb = $&n_phi2eb"
echo "n_strobeb = $&n_strobeb"
echo "overlap_ns = $&overlap_ns"
* ---- supply: cycles 2 to 5 ----
meas tran iavg avg i(vddg) from=550n to=1550n
let i_ua = -1e6*iavg
let p_uw = i_ua*v(vdd)[0]
echo "i_ua = $&i_ua"
echo "p_uw = $&p_uw"
.endc
.end
