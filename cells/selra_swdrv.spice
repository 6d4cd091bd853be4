*-----------------------------------------------------------------------
* selra_swdrv.spice    Switch drivers of the MDAC
*-----------------------------------------------------------------------

.subckt selra_swdrv vdd vss phi1 phi1e phi2 phi2b phi2e samp1 step1 cal1 step2 rst2 d2
+ xcm xcmb bin binb bcm bcmb cfo cfob cso csob cstx cstxb cstc cstcb rp rpb rn rnb

* ---- inverted controls ----
* samp1, step1 and cal1 change at the rising edge (inside phi2, phi1 low), step2, rst2 and d2 at the
* falling edge (before phi2 rises), each held a whole period. Each control meets in its gates only
* phases that are low at its edge (phi2b in cfo is low inside phi2), so no switch gate moves when a
* control changes. Every cell is the kit's smallest: larger ones would only load the phases and the
* controller's wires.
xn1 samp1 vss vss vdd vdd samp1n sky130_fd_sc_hd__inv_1
xn2 step1 vss vss vdd vdd step1n sky130_fd_sc_hd__inv_1
xn3 cal1 vss vss vdd vdd cal1n sky130_fd_sc_hd__inv_1
xn4 step2 vss vss vdd vdd step2n sky130_fd_sc_hd__inv_1
xn5 d2 vss vss vdd vdd d2n sky130_fd_sc_hd__inv_1

* ---- X and outputs to vcm ----
* The early phases drive the X-side switches, so that these open before the driven plates. Each enb
* comes from the gate and each en from an inverter after it (about 50 ps of skew), except cfo.
* xcm = phi1e & !step1 | phi2e & rst2
xgxcm phi1e step1n phi2e rst2 vss vss vdd vdd xcmb sky130_fd_sc_hd__a22oi_1
xixcm xcmb vss vss vdd vdd xcm sky130_fd_sc_hd__inv_1

* ---- bottom plates to the input, or to vcm in cal mode ----
* bin = phi1 & samp1 & !cal1; binb is the heaviest net, 16 um of low-Vt PMOS gate (about 14 fF) and
* 8 fF of wire, which a _1 output slews in a few hundred ps, well inside the early-to-late lead (1.2 ns
* at ff_cold)
xgbin phi1 samp1 cal1n vss vss vdd vdd binb sky130_fd_sc_hd__nand3_1
xibin binb vss vss vdd vdd bin sky130_fd_sc_hd__inv_1
* bcm = phi1 & samp1 & cal1
xgbcm phi1 samp1 cal1 vss vss vdd vdd bcmb sky130_fd_sc_hd__nand3_1
xibcm bcmb vss vss vdd vdd bcm sky130_fd_sc_hd__inv_1

* ---- Cf bottom to the output ----
* cfo = phi2 | !samp1 = !(phi2b & samp1)
xgcfo phi2b samp1 vss vss vdd vdd cfo sky130_fd_sc_hd__nand2_1
xicfo cfo vss vss vdd vdd cfob sky130_fd_sc_hd__inv_1

* ---- Cs bottom to the output ----
* cso = phi2 & !step2 | phi1 & !samp1
xgcso phi2 step2n phi1 samp1n vss vss vdd vdd csob sky130_fd_sc_hd__a22oi_1
xicso csob vss vss vdd vdd cso sky130_fd_sc_hd__inv_1

* ---- Cs top to X, or to vcm ----
* cstx = phi1e & !step1 | phi2e
xgcstx phi1e step1n phi2e vss vss vdd vdd cstxb sky130_fd_sc_hd__a21oi_1
xicstx cstxb vss vss vdd vdd cstx sky130_fd_sc_hd__inv_1
* cstc = phi1e & step1
xgcstc phi1e step1 vss vss vdd vdd cstcb sky130_fd_sc_hd__nand2_1
xicstc cstcb vss vss vdd vdd cstc sky130_fd_sc_hd__inv_1

* ---- reference select ----
* rp = phi2 & step2 & d2
xgrp phi2 step2 d2 vss vss vdd vdd rpb sky130_fd_sc_hd__nand3_1
xirp rpb vss vss vdd vdd rp sky130_fd_sc_hd__inv_1
* rn = phi2 & step2 & !d2
xgrn phi2 step2 d2n vss vss vdd vdd rnb sky130_fd_sc_hd__nand3_1
xirn rnb vss vss vdd vdd rn sky130_fd_sc_hd__inv_1

* ---- estimated wire loads ----
* each gate net runs to both sides of the MDAC, about 8 fF; the inverted controls stay inside the cell
cwxcm   xcm    vss 8f
cwxcmb  xcmb   vss 8f
cwbin   bin    vss 8f
cwbinb  binb   vss 8f
cwbcm   bcm    vss 8f
cwbcmb  bcmb   vss 8f
cwcfo   cfo    vss 8f
cwcfob  cfob   vss 8f
cwcso   cso    vss 8f
cwcsob  csob   vss 8f
cwcstx  cstx   vss 8f
cwcstxb cstxb  vss 8f
cwcstc  cstc   vss 8f
cwcstcb cstcb  vss 8f
cwrp    rp     vss 8f
cwrpb   rpb    vss 8f
cwrn    rn     vss 8f
cwrnb   rnb    vss 8f
cwn1    samp1n vss 1f
cwn2    step1n vss 1f
cwn3    cal1n  vss 1f
cwn4    step2n vss 1f
cwn5    d2n    vss 1f
.ends selra_swdrv
