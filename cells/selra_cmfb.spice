* selra_cmfb: switched-capacitor common-mode feedback of the Selra OTA, refreshed in every phase.
* Ports: vdd vss outp outn vcm vbref cmfb phi1 phi1b phi2 phi2b (order of architecture.md).
*
* Sensing caps C1 (outp-cmfb, outn-cmfb) hold vcm - vbref, so cmfb = vbref + (output common mode - vcm).
* Two refresh sets of C2 swap roles each phase: set A charges to vcm - vbref in phi1 and lies across C1 in
* phi2; set B charges in phi2 and lies across C1 in phi1. C1 is thus refreshed in both phases, and a
* start-up error shrinks by C1/(C1 + C2) = 2/3 each phase (about 17 phases from 0.5 V to 0.5 mV).
* Load on each OTA output: C1 + one C2 + switch junctions, about 50 fF.
* Caps: sky130_fd_pr__cap_mim_m3_1, top plate (c0) on the cmfb / vbref side, so that the bottom plate's
* substrate capacitance hangs on the driven nodes (outputs, vcm).
* Switches (all mid-rail, low-Vt):
*   output / vcm side (0.5 to 1.2 V): transmission gates of nfet_01v8_lvt W=0.42 L=0.15 and
*     pfet_01v8_lvt W=0.84 L=0.35; at 1.71 V one device stays on over the whole range.
*   cmfb / vbref side (0.55 to 0.8 V): nfet_01v8_lvt W=0.42 L=0.15 alone, Vgs >= 0.9 V at ss_cold; the
*     injection of its 0.5 fF channel is about 0.4 mV on the 0.6 pF of cmfb and cancels between edges.
* The enable pairs of each phase are (phi1, phi1b) and (phi2, phi2b) from selra_clkgen.

.subckt selra_cmfb vdd vss outp outn vcm vbref cmfb phi1 phi1b phi2 phi2b

* ---- sensing caps C1 = 30 fF (3.9 x 3.9 um): small beside Cf (300 fF) on the OTA outputs. Against the
* 0.6 pF of gates on cmfb they pass about a tenth of an output common-mode step; the OTA's common-mode gain
* makes up the loop (cmfb_pm 79 deg worst, mdac_loop) ----
xc1p cmfb outp sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xc1n cmfb outn sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9

* ---- refresh set A: C2 = 15 fF (2.75 x 2.75 um), half of C1: a refresh step of C1/(C1 + C2) = 2/3 a phase,
* settled in about 17 phases, without loading the outputs by more than C1 + C2; charge in phi1, share in phi2 ----
xc2ap tap bap sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xc2an tan ban sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
* phi1: top plates to vbref, bottom plates to vcm
xsa1 tap phi1 vbref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsa2 tan phi1 vbref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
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

* ---- refresh set B: C2 = 15 fF; charge in phi2, share in phi1 ----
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

* ---- estimated wire loads ----
cwcm cmfb vss 10f
cwa1 tap vss 1f
cwa2 tan vss 1f
cwa3 bap vss 1f
cwa4 ban vss 1f
cwb1 tbp vss 1f
cwb2 tbn vss 1f
cwb3 bbp vss 1f
cwb4 bbn vss 1f
.ends selra_cmfb
