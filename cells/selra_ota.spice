* selra_ota: fully differential NMOS-input folded-cascode OTA of the Selra MDAC.
* Ports: vdd vss inp inn outp outn cmfb vbn vbnc vbp vbpc (order of architecture.md).
* outp follows inp (inp drives the folding node of outn). Input common mode vcm = 0.85 V.
* cmfb drives the gates of the bottom NMOS sources (nominally vbref from selra_bias, set by selra_cmfb).
*
* Currents in I0 units of selra_bias: tail 2 x 3, bottom sources 2 x 5, top sources 2 x 8: 16 x I0 from
* vdd; at tt (I0 = 4.4 uA) tail 2 x 13.4 uA, bottom 2 x 22.1 uA, top 2 x 35.5 uA: 71 uA, 128 uW.
* Schematic, ota_dc at tt: DC gain 64.9 dB mid-swing, 63.1 dB with the outputs at 0.50 / 1.20 V.
* Every mirror device is a whole number of selra_bias units at the unit's density and Vds:
*   NMOS source / cascode unit W=8 L=1, PMOS source unit W=16 L=1, PMOS cascode unit W=8 L=0.5 (each I0).
* Junction areas: diffusion strips 0.29 um long; outer strips 2*(Wf+0.29) of perimeter, shared inner
* strips 0.58; even finger counts put the inner strips on the drain (the signal node).

.subckt selra_ota vdd vss inp inn outp outn cmfb vbn vbnc vbp vbpc

* ---- input pair: low-Vt, wide, in moderate inversion (about 1 uA/um) ----
* low Vgs (about 0.59 V at tt with body effect) leaves the tail sources 0.26 V at 0.85 V input common
* mode, 0.23 V at ss_cold; L=1 for matching and output resistance at the folding node
xm1 f1 inp s1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=4 ad=1.74 as=2.61 pd=1.16 ps=13.7
xm2 f2 inn s2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=4 ad=1.74 as=2.61 pd=1.16 ps=13.7
* degeneration 2*Rs = 6.9 kohm between the split tails: gm_eff = gm/(1 + gm*Rs), about 110 uS, sets GBW
* near 40 MHz into 0.4 pF while the tail current stays high for slewing; Rs is the bias resistor's kind
* (res_high_po), so the constant-gm bias holds gm_eff over corners
xrs s1 s2 vss sky130_fd_pr__res_high_po w=1 l=20
* split tail: 3 NMOS units each, Vds about 0.25 V like the bias unit
xmt1 s1 vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=6 ad=3.48 as=4.64 pd=1.74 ps=18.3
xmt2 s2 vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=6 ad=3.48 as=4.64 pd=1.74 ps=18.3

* ---- top PMOS sources: 8 PMOS units, Vsd about 0.24 V held by the cascode gate vbpc; low density
* (0.25 uA/um) for Vdsat 0.14 V at ss_hot, where the 1.20 V output leaves 0.51 V for two devices ----
xmp1 f1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=1 nf=16 ad=18.6 as=20.9 pd=4.64 ps=37.2
xmp2 f2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=1 nf=16 ad=18.6 as=20.9 pd=4.64 ps=37.2
* ---- PMOS cascodes: 5 cascode units, L=0.5 keeps Cgs at the folding node small, so that node's pole
* stays far above the GBW ----
xmpc1 outn vbpc f1 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=5 ad=6.96 as=6.96 pd=17.7 ps=17.7
xmpc2 outp vbpc f2 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=5 ad=6.96 as=6.96 pd=17.7 ps=17.7
* ---- NMOS cascodes: 5 units; the 0.50 V output leaves them 0.22 V at ss_hot ----
xmnc1 outn vbnc n1 vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=10 ad=5.8 as=6.96 pd=2.9 ps=19.5
xmnc2 outp vbnc n2 vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=10 ad=5.8 as=6.96 pd=2.9 ps=19.5
* ---- bottom NMOS sources under common-mode control: 5 units, nominal gate vbref. The top sources
* (8 units) exceed the most one input device can take while slewing (the whole tail, 6 units), so both
* cascodes stay on ----
xmb1 n1 cmfb vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=10 ad=5.8 as=6.96 pd=2.9 ps=19.5
xmb2 n2 cmfb vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=10 ad=5.8 as=6.96 pd=2.9 ps=19.5

* ---- estimated wire loads ----
cwi1 inp vss 2f
cwi2 inn vss 2f
cwf1 f1 vss 5f
cwf2 f2 vss 5f
cwo1 outp vss 10f
cwo2 outn vss 10f
.ends selra_ota
