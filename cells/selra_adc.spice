*-----------------------------------------------------------------------
* selra_adc.spice    Analog top of the converter
*-----------------------------------------------------------------------

.subckt selra_adc vdd vss vinp vinn vcm vrefp vrefn clk pd run1 run2 samp1 step1 cal1 step2 rst2 d2 q qb

* ---- bias ----
* The decks include this file and signoff supplies the blocks it instantiates, so it includes none.
* pd high powers the bias down
xbias vdd vss pd vbn vbnc vbp vbpc vbref vbcmp selra_bias

* ---- phases and switch drivers ----
* run1 .. d2 come from the controller's registers on both clock edges
xclk vdd vss clk run1 run2 phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb strobe strobeb selra_clkgen
xdrv vdd vss phi1 phi1e phi2 phi2b phi2e samp1 step1 cal1 step2 rst2 d2
+ xcm xcmb bin binb bcm bcmb cfo cfob cso csob cstx cstxb cstc cstcb rp rpb rn rnb selra_swdrv

* ---- MDAC ----
xmdac vdd vss vinp vinn vcm vrefp vrefn outp outn vbn vbnc vbp vbpc vbref
+ xcm xcmb bin binb bcm bcmb cfo cfob cso csob cstx cstxb cstc cstcb rp rpb rn rnb
+ phi1 phi1b phi2 phi2b outp outn selra_mdac

* ---- comparator ----
* q = 1: residue positive; the controller registers it at the falling edge
xcomp vdd vss outp outn strobe vbcmp q qb selra_comp

* ---- reference decoupling ----
* each reference carries the switched Cs (250 fF a side) at every phi2: 2 x 1.8 pF of MIM (30 x 30 um
* units) keeps the kick under about 25 mV and lets the 50 ohm source restore it in ns
xdcm1 vcm   vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdcm2 vcm   vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdrp1 vrefp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdrp2 vrefp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdrn1 vrefn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdrn2 vrefn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ---- estimated wire loads ----
* top-level nets routed across the converter, about 100 um each
cwvinp vinp vss 15f
cwvinn vinn vss 15f
cwclk  clk  vss 10f
cwq    q    vss 5f
.ends selra_adc
