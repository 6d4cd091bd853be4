*-----------------------------------------------------------------------
* selra_cmfb.spice    Switched-capacitor CMFB of the OTA
*-----------------------------------------------------------------------

.subckt selra_cmfb vdd vss outp outn vcm vbref cmfb phi1 phi1b phi2 phi2b

* ---- sensing caps ----
* C1 holds vcm - vbref, so cmfb = vbref + (output common mode - vcm). 30 fF: small beside Cf (300 fF)
* on the outputs; against 0.5 pF of gates on cmfb they pass about a tenth of an output common-mode step,
* and the OTA's common-mode gain makes up the loop. Top plate (c0) on cmfb.
xc1p cmfb outp sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xc1n cmfb outn sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9

* ---- refresh set A: charge in phi1, share in phi2 ----
* Each set charges to vcm - vbref in one phase and lies across C1 in the other, and the two sets
* alternate, so C1 is refreshed in every phase. C2 = 15 fF, half of C1: a step of C1/(C1 + C2) = 2/3
* a phase, settled in about 17 phases, and no more than C1 + C2 on each output
xc2ap tap bap sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xc2an tan ban sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
* phi1: top plates to vbref, bottom plates to vcm
* top-plate side: a lone low-Vt nfet, Vgs >= 0.9 V at ss_cold; 0.5 fF of channel gives about 0.5 mV
* of injection on 0.5 pF, cancelling between edges
xsa1 tap phi1 vbref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsa2 tan phi1 vbref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* bottom-plate side: low-Vt TGs, one device on over 0.5 to 1.2 V at 1.71 V
xsa3n bap phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsa3p bap phi1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsa4n ban phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsa4p ban phi1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
* phi2: top plates to cmfb, bottom plates to the outputs
xsa5 tap phi2 cmfb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsa6 tan phi2 cmfb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsa7n bap phi2 outp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsa7p bap phi2b outp vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsa8n ban phi2 outn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsa8p ban phi2b outn vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ---- refresh set B: charge in phi2, share in phi1 ----
xc2bp tbp bbp sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xc2bn tbn bbn sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
* phi2: top plates to vbref, bottom plates to vcm
xsb1 tbp phi2 vbref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsb2 tbn phi2 vbref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsb3n bbp phi2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsb3p bbp phi2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsb4n bbn phi2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsb4p bbn phi2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
* phi1: top plates to cmfb, bottom plates to the outputs
xsb5 tbp phi1 cmfb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsb6 tbn phi1 cmfb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsb7n bbp phi1 outp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsb7p bbp phi1b outp vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsb8n bbn phi1 outn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsb8p bbn phi1b outn vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends selra_cmfb
