* selra_swdrv: switch drivers of the MDAC, from kit logic cells (sky130_fd_sc_hd).
* Inputs: the phases of selra_clkgen (phi1, phi1e, phi2, phi2b, phi2e), the controller's cycle type (samp: cycle 0,
* step: cycles 1..14, rstc: cycle 15 or held reset; one-hot while the phases run), calm (cal mode: sample vcm),
* force/fval (first decision forced in cal mode) and the comparator's latched decision q.
* Outputs: each switch's gate pair (en, enb), as selra_mdac names them.
*
* Retiming: the controller's outputs change at the rising clock edge, which falls inside phi2 (phi2 ends about
* 10 ns later, so that the comparator decides before phi2 ends). Controls that gate phi1 switches pass through
* latches transparent during phi2 (they settle before phi1 rises); controls that gate phi2 switches, and the
* decision, pass through latches transparent during phi1 (they hold through phi2). No control changes while a
* phase it gates is high. The decision q is latched by the comparator's SR latch from the strobe (clock rising)
* on, so it is stable before phi1 rises and through the phi1 latch.
*
* Switch equations (one-hot cycle type; 1 = phi1-side latch, 2 = phi2-side latch):
*   xcm  = phi1e & !step1 | phi2e & rst2      X and outputs to vcm: sample and reset cycles
*   bin  = phi1 & samp1 & !cal1               bcm = phi1 & samp1 & cal1
*   cfo  = phi2 | !samp1                      Cf bottom on the output except in the sampling phase
*   cso  = phi2 & !step2 | phi1 & !samp1      Cs bottom to output: transfer, tracking, reset
*   cstx = phi1e & !step1 | phi2e             Cs top to X: sample, reset, and every phi2
*   cstc = phi1e & step1                      Cs top to vcm while tracking
*   rp   = phi2 & step2 & d2                  rn = phi2 & step2 & !d2;  d = force ? fval : q
* Early phases (phi1e, phi2e) drive the X-side switches so that they open before the driven-plate ones.
* Each enb comes from the gate, each en from an inverter after it (about 50 ps of skew).
* Drive: every cell is the kit's smallest (_1). The heaviest net, bin, drives four switch gates of W = 2 um
* (NMOS) or 4 um (PMOS) plus about 8 fF of wire, some 25 fF, which a _1 output slews in a few hundred ps,
* well inside the 1.5 ns between early and late phases; larger cells would only add load to the phases.
.subckt selra_swdrv vdd vss phi1 phi1e phi2 phi2b phi2e samp step rstc calm force fval q
+ xcm xcmb bin binb bcm bcmb cfo cfob cso csob cstx cstxb cstc cstcb rp rpb rn rnb

* phi1-side latches (transparent while phi2 is high)
xl1s samp phi2 vss vss vdd vdd samp1 samp1n sky130_fd_sc_hd__dlxbp_1
xl1t step phi2 vss vss vdd vdd step1 step1n sky130_fd_sc_hd__dlxbp_1
xl1c calm phi2 vss vss vdd vdd cal1 cal1n sky130_fd_sc_hd__dlxbp_1
* phi2-side latches (transparent while phi1 is high)
xl2t step phi1 vss vss vdd vdd step2 step2n sky130_fd_sc_hd__dlxbp_1
xl2r rstc phi1 vss vss vdd vdd rst2 sky130_fd_sc_hd__dlxtp_1
xmux q fval force vss vss vdd vdd dsel sky130_fd_sc_hd__mux2_1
xl2d dsel phi1 vss vss vdd vdd d2 d2n sky130_fd_sc_hd__dlxbp_1

* xcm: X to vcm and outputs to vcm
xgxcm phi1e step1n phi2e rst2 vss vss vdd vdd xcmb sky130_fd_sc_hd__a22oi_1
xixcm xcmb vss vss vdd vdd xcm sky130_fd_sc_hd__inv_1
* bin / bcm: bottom plates to the input, or to vcm in cal mode
xgbin phi1 samp1 cal1n vss vss vdd vdd binb sky130_fd_sc_hd__nand3_1
xibin binb vss vss vdd vdd bin sky130_fd_sc_hd__inv_1
xgbcm phi1 samp1 cal1 vss vss vdd vdd bcmb sky130_fd_sc_hd__nand3_1
xibcm bcmb vss vss vdd vdd bcm sky130_fd_sc_hd__inv_1
* cfo = phi2 | !samp1 = nand(phi2b, samp1)
xgcfo phi2b samp1 vss vss vdd vdd cfo sky130_fd_sc_hd__nand2_1
xicfo cfo vss vss vdd vdd cfob sky130_fd_sc_hd__inv_1
* cso
xgcso phi2 step2n phi1 samp1n vss vss vdd vdd csob sky130_fd_sc_hd__a22oi_1
xicso csob vss vss vdd vdd cso sky130_fd_sc_hd__inv_1
* cstx
xgcstx phi1e step1n phi2e vss vss vdd vdd cstxb sky130_fd_sc_hd__a21oi_1
xicstx cstxb vss vss vdd vdd cstx sky130_fd_sc_hd__inv_1
* cstc
xgcstc phi1e step1 vss vss vdd vdd cstcb sky130_fd_sc_hd__nand2_1
xicstc cstcb vss vss vdd vdd cstc sky130_fd_sc_hd__inv_1
* reference select
xgrp phi2 step2 d2 vss vss vdd vdd rpb sky130_fd_sc_hd__nand3_1
xirp rpb vss vss vdd vdd rp sky130_fd_sc_hd__inv_1
xgrn phi2 step2 d2n vss vss vdd vdd rnb sky130_fd_sc_hd__nand3_1
xirn rnb vss vss vdd vdd rn sky130_fd_sc_hd__inv_1

* Estimated wire loads: each gate net runs to both sides of the MDAC, about 8 fF
cwxcm xcm vss 8f
cwxcmb xcmb vss 8f
cwbin bin vss 8f
cwbinb binb vss 8f
cwbcm bcm vss 8f
cwbcmb bcmb vss 8f
cwcfo cfo vss 8f
cwcfob cfob vss 8f
cwcso cso vss 8f
cwcsob csob vss 8f
cwcstx cstx vss 8f
cwcstxb cstxb vss 8f
cwcstc cstc vss 8f
cwcstcb cstcb vss 8f
cwrp rp vss 8f
cwrpb rpb vss 8f
cwrn rn vss 8f
cwrnb rnb vss 8f
.ends selra_swdrv
