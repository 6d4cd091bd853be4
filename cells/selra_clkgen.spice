*-----------------------------------------------------------------------
* selra_clkgen.spice    Non-overlapping two-phase clock generator
*-----------------------------------------------------------------------

.subckt selra_clkgen vdd vss clk run1 run2 phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb strobe strobeb

* ---- phase request a: clk with its rising edge delayed by Td ----
* clk enters the delay only while run1 or run2 is high (en = run1 | run2): with both low the RC, the phase
* gates and the strobe stay still, which saves power and simulation time while the phases are stopped
xen r1b r2b vss vss vdd vdd en sky130_fd_sc_hd__nand2_1
x1 clk en vss vss vdd vdd ckb sky130_fd_sc_hd__nand2_1
* Td: about 71 kohm (0.35 um wide, 222 squares) into about 208 fF (10 x 10 um MIM): RC about 15 ns, read
* by the NOR2's series PMOS well below vdd/2, so phi2e falls about 14.4 ns after clk rises at tt (10.9 ns
* at ff, cold); Td runs from 12 ns (ff, cold) to 23 ns (ss, cold), fully recharged in the clk-low phase
xrd ckb nrc vss sky130_fd_pr__res_high_po w=0.35 l=72
xcd nrc vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
x2 ckb nrc vss vss vdd vdd a sky130_fd_sc_hd__nor2_1

* ---- run inverters ----
* run1 and run2 are controller registers, each held a whole period across the phase it gates, so the
* phases start and stop whole with no latch here
x3 run1 vss vss vdd vdd r1b sky130_fd_sc_hd__inv_1
x4 run2 vss vss vdd vdd r2b sky130_fd_sc_hd__inv_1

* ---- phase 1 ----
* phi1e = a & run1 & !fb2
x5 fb2 r1b a vss vss vdd vdd p1 sky130_fd_sc_hd__nor3b_1
x6 p1 vss vss vdd vdd phi1eb sky130_fd_sc_hd__inv_1
x7 phi1eb vss vss vdd vdd phi1e sky130_fd_sc_hd__inv_1
* early-to-late delay: about 30 kohm (93 squares) into about 54 fF (5 x 5 um MIM): RC about 1.6 ns,
* read near vdd/2 by the next inverter: phi1e falls 1.7 ns before phi1 at tt
xre1 phi1eb n1l vss sky130_fd_pr__res_high_po w=0.35 l=30
xce1 n1l vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
x8 n1l vss vss vdd vdd phi1 sky130_fd_sc_hd__inv_1
x9 phi1 vss vss vdd vdd phi1b sky130_fd_sc_hd__inv_1
* gap: fb1 is phi1 delayed by about 50 kohm (154 squares) into about 54 fF (RC about 2.7 ns) and
* read well below vdd/2 by the other phase's NOR3 series PMOS: 3.1 ns at tt, at least 2.3 ns at ff, cold
xrg1 phi1 fb1 vss sky130_fd_pr__res_high_po w=0.35 l=50
xcg1 fb1 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* ---- phase 2 ----
* phi2e = !a & run2 & !fb1, with the same delays as phase 1
x10 a r2b fb1 vss vss vdd vdd p2 sky130_fd_sc_hd__nor3_1
x11 p2 vss vss vdd vdd phi2eb sky130_fd_sc_hd__inv_1
x12 phi2eb vss vss vdd vdd phi2e sky130_fd_sc_hd__inv_1
xre2 phi2eb n2l vss sky130_fd_pr__res_high_po w=0.35 l=30
xce2 n2l vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
x13 n2l vss vss vdd vdd phi2 sky130_fd_sc_hd__inv_1
x14 phi2 vss vss vdd vdd phi2b sky130_fd_sc_hd__inv_1
xrg2 phi2 fb2 vss sky130_fd_pr__res_high_po w=0.35 l=50
xcg2 fb2 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* ---- strobe = clk & run2 ----
x15 clk run2 vss vss vdd vdd strobeb sky130_fd_sc_hd__nand2_1
x16 strobeb vss vss vdd vdd strobe sky130_fd_sc_hd__inv_1

* ---- estimated wire loads ----
cw1  ckb  vss 1f
cw2  a    vss 2f     $ feeds both phase gates
cw3  r1b  vss 1f
cw4  r2b  vss 1f
cw5  run2 vss 1f
cw11 run1 vss 1f
cw6  p1   vss 0.5f
cw7  p2   vss 0.5f
cw8  fb1  vss 1f     $ across the cell
cw9  fb2  vss 1f     $ across the cell
cw10 clk  vss 2f

.ends selra_clkgen
