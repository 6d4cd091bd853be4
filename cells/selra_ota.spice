*-----------------------------------------------------------------------
* selra_ota.spice    Folded-cascode OTA of the MDAC
*-----------------------------------------------------------------------

.subckt selra_ota vdd vss inp inn outp outn cmfb vbn vbnc vbp vbpc

* ---- input pair ----
* Junctions: 0.29 um strips, even finger counts put the inner strips on the drain.
* low-Vt, moderate inversion (about 1 uA/um): Vgs 0.59 V leaves the tails 0.26 V at vcm 0.85 V (0.23 V
* at ss_cold); L=1 for matching and for output resistance at the folding node; drawn A B B A
xm1 f1 inp s1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=4 ad=1.74 as=2.61 pd=1.16 ps=13.7
xm2 f2 inn s2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=4 ad=1.74 as=2.61 pd=1.16 ps=13.7

* ---- degeneration ----
* 2 Rs = 6.9 kohm: lighter degeneration (3.5 kohm) raised the step's residuals above their row;
* the bias resistor's kind, so the constant-gm bias holds gm_eff; 1.41 um is a drawn width of the kit,
* l = 28.65 keeps the 6.9 kohm of the first w=1 l=20
xrs s1 s2 vss sky130_fd_pr__res_high_po w=1.41 l=28.65

* ---- split tail ----
* Mirrors are whole numbers of selra_bias units (I0 = 4.4 uA at tt) at the unit's density and Vds.
* 4 NMOS units a side, Vds about 0.25 V like the bias unit; the fourth unit raises gm_eff against the
* MDAC's output loads
xmt1 s1 vbn vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=2.32 ps=18.9
xmt2 s2 vbn vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=2.32 ps=18.9

* ---- top PMOS sources ----
* 8 units a side set the OTA's current (16 I0, 71 uA at tt); 0.25 uA/um gives Vdsat 0.14 V at ss_hot,
* where a 1.20 V output leaves 0.51 V for two devices
xmp1 f1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=1 nf=16 ad=18.6 as=20.9 pd=4.64 ps=37.2
xmp2 f2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=1 nf=16 ad=18.6 as=20.9 pd=4.64 ps=37.2

* ---- PMOS cascodes ----
* 5 units at 4 I0; L=0.5 keeps the folding node's Cgs and its pole far above the GBW
xmpc1 outn vbpc f1 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=5 ad=6.96 as=6.96 pd=17.7 ps=17.7
xmpc2 outp vbpc f2 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=5 ad=6.96 as=6.96 pd=17.7 ps=17.7

* ---- NMOS cascodes ----
* 5 units at 4 I0, below the unit's density, for headroom at a 0.50 V output at ss_hot
xmnc1 outn vbnc n1 vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=10 ad=5.8 as=6.96 pd=2.9 ps=19.5
xmnc2 outp vbnc n2 vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=10 ad=5.8 as=6.96 pd=2.9 ps=19.5

* ---- bottom sources, gate from the CMFB ----
* 4 units, the top's 8 less the tail's 4, so the nominal gate is vbref; fewer units than 5 also lower
* their noise current. The top sources equal the whole tail (8 units) that one input device takes while
* slewing, so that side's PMOS cascode just turns off
xmb1 n1 cmfb vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=2.32 ps=18.9
xmb2 n2 cmfb vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=2.32 ps=18.9
.ends selra_ota
