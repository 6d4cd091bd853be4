* selra_adc: the analog top of the Selra converter (not a listed cell: the conv deck includes it).
* It joins the bias, the clock generator, the switch drivers, the MDAC and the comparator; the controller
* (rtl/selra_ctrl.sv) drives run/samp/step/rstc/calm/force/fval and reads q.
* The listed cells (selra_bias, selra_clkgen, selra_swdrv, selra_mdac, selra_comp) come from cells/*.spice;
* signoff supplies them to the decks, so this file does not include them.
* Ports:
*   vdd vss             one supply for analog and kit cells, 1.71 to 1.89 V
*   vinp vinn           differential input, +-0.70 V around vcm
*   vcm vrefp vrefn     references 0.85, 1.20, 0.50 V (decoupled here)
*   clk                 4 MHz conversion clock
*   pd                  bias power-down (high: off)
*   run samp step rstc calm force fval   controls from the controller
*   q qb                the comparator's latched decision (q = 1: residue positive)
.subckt selra_adc vdd vss vinp vinn vcm vrefp vrefn clk pd run samp step rstc calm force fval q qb
xbias vdd vss pd vbn vbnc vbp vbpc vbref vbcmp selra_bias
xclk vdd vss clk run phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb strobe strobeb selra_clkgen
xdrv vdd vss phi1 phi1e phi2 phi2b phi2e samp step rstc calm force fval q
+ xcm xcmb bin binb bcm bcmb cfo cfob cso csob cstx cstxb cstc cstcb rp rpb rn rnb selra_swdrv
xmdac vdd vss vinp vinn vcm vrefp vrefn outp outn vbn vbnc vbp vbpc vbref
+ xcm xcmb bin binb bcm bcmb cfo cfob cso csob cstx cstxb cstc cstcb rp rpb rn rnb
+ phi1 phi1b phi2 phi2b outp outn selra_mdac
xcomp vdd vss outp outn strobe vbcmp q qb selra_comp
* Reference decoupling: each reference carries the switched Cs (250 fF a side) at every phi2; 2 x 1.8 pF of
* MIM (30 x 30 um units) keeps the kick under about 25 mV and lets the 50 ohm source restore it in ns
xdcm1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdcm2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdrp1 vrefp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdrp2 vrefp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdrn1 vrefn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdrn2 vrefn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* Estimated wire loads of the top-level nets (routing across the converter, about 100 um each)
cwvinp vinp vss 15f
cwvinn vinn vss 15f
cwclk clk vss 10f
cwq q vss 5f
.ends selra_adc
