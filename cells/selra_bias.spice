*-----------------------------------------------------------------------
* selra_bias.spice    Constant-gm bias with start-up and power-down
*-----------------------------------------------------------------------

.subckt selra_bias vdd vss pd vbn vbnc vbp vbpc vbref vbcmp

* ---- power-down control ----
* pdb: minimum devices, it drives only the PMOS clamps' gates
xmpi pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmni pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* clamps: pd high holds every output at its off rail
xmcn1 vbn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcn2 vbnc pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcn3 vbref pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcn4 vbcmp pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcp1 vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcp2 vbpc pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- start-up ----
* The core's cascodes take their gates from branches that the core itself feeds, so it also has a
* near-zero state with vbnc and vbpc collapsed (on a 100 us supply ramp it stayed there up to 1.7 V).
* The start-up therefore senses the current of a cascoded NMOS unit, which flows only when vbn and
* vbnc are both right. It holds no state: if the core falls back, su rises again.
* sense: the cascoded unit (4 uA) pulls sx down against the leaker
xmsn sn1 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=0.58 ps=17.2
xmsnc sx vbnc sn1 vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=0.58 ps=17.2
* leaker: 0.4 to 0.8 uA over the corners, off while pd is high; three L=7 devices in series, because
* the pfet_01v8 bin above L = 8 um fails at ss
xmsl1 sl1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsl2 sl2 pd sl1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsl3 sx pd sl2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7 ad=0.122 as=0.122 pd=1.42 ps=1.42
* sxb = not sx, su = NOR(sxb, pd): minimum devices, no static current
xmiv1 sxb sx vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmiv2 sxb sx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnr1 sn2 sxb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmnr2 su pd sn2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmnr3 su sxb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnr4 su pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* kick: while su is high, vbp and vbpc are pulled down and every PMOS mirror conducts
xms2 vbp su vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms4 vbpc su vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- beta multiplier core, both branches cascoded ----
* Every mirror of the OTA, the CMFB and the comparator is a whole number of the units below.
* Junctions: 0.29 um strips, outer strips 2*(Wf+0.29) of perimeter, even nf puts the inner ones on the drain.
* branch A
* PMOS source unit: 0.25 uA/um, Vdsat about 0.13 V even at ss_hot (1.4 x I0)
xmp1 pa1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=0.58 ps=33.2
* PMOS cascode unit: 0.5 uA/um, short for a small Cgs at the OTA's folding node, wide enough to keep
* the 1.20 V output at ss_hot
xmp1c vbn vbpc pa1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
* NMOS cascode unit: the source unit's density
xmn1c vbn vbnc na1 vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=0.58 ps=17.2
* NMOS source unit: 0.5 uA/um, gm/Id about 19, Vdsat about 0.1 V
xmn1 na1 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=0.58 ps=17.2
* branch B, diode through its cascode on vbp
xmp2 pa2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=0.58 ps=33.2
xmp2c vbp vbpc pa2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmn2c vbp vbnc na2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=0.58 ps=17.2
* K = 4: four separate unit devices, so that they match the unit of branch A
xmn2a na2 vbn nr vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=0.58 ps=17.2
xmn2b na2 vbn nr vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=0.58 ps=17.2
xmn2c2 na2 vbn nr vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=0.58 ps=17.2
xmn2d na2 vbn nr vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=0.58 ps=17.2
* R sets I0 = dVgs/R: 4.4 uA at tt, 3.5 uA at ss_cold, 6.0 uA at ss_hot; 325 ohm/sq x 36 squares
xr1 nr vss vss sky130_fd_pr__res_high_po w=1 l=36

* ---- vbnc: I0 into Rn and an NMOS unit diode ----
* vbnc = Vgs(unit) + I0 Rn. I0 Rn follows the core's delta-Vgs, near weak inversion proportional to
* absolute temperature as the units' Vdsat is, so the source units keep a Vds of 0.21 V (ss_cold) to
* 0.28 V (ss_hot).
xmp3 pa3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=0.58 ps=33.2
xmp3c vbnc vbpc pa3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
* Rn = 65 kohm: about 0.29 V at tt, the source unit keeps that less the cascode's body effect
xrn vbnc nd3 vss sky130_fd_pr__res_high_po w=0.5 l=100
xmn3 nd3 nd3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=0.58 ps=17.2

* ---- vbpc: PMOS cascode-unit diode and Rp, pulled down by a cascoded NMOS unit ----
* vbpc = vdd - Vsg(cascode unit) - I0 Rp
xmp4 pd4 pd4 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
* Rp = 65 kohm, as Rn
xrp pd4 vbpc vss sky130_fd_pr__res_high_po w=0.5 l=100
xmn4c vbpc vbnc na4 vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=0.58 ps=17.2
xmn4 na4 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=0.58 ps=17.2

* ---- vbref: cascoded replica of the NMOS source unit ----
* the nominal gate of the OTA's CMFB-controlled bottom sources (four units at 4 x I0)
xmp5 pa5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=0.58 ps=33.2
xmp5c vbref vbpc pa5 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmn5c vbref vbnc na5 vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=0.58 ps=17.2
xmn5 na5 vbref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=0.58 ps=17.2

* ---- vbcmp: I0 into the comparator's reference diode ----
xmp6 pa6 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=0.58 ps=33.2
xmp6c vbcmp vbpc pa6 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
* W=1.75 at 2.5 uA/um, the density of W=4 L=1 per 10 uA, no cascode: the comparator's tail (two
* W=4 L=1) carries 8/1.75 = 4.57 x I0, 20 uA at tt (23 uA with its drain on vdd in bias_startup)
xmn6 vbcmp vbcmp vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=1 ad=0.508 as=0.508 pd=4.08 ps=4.08

* ---- decoupling against the switched loads' kicks ----
xcbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcbnc vbnc vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcbp vdd vbp sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcbpc vdd vbpc sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcbr vbref vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcbc vbcmp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ---- estimated wire loads to the OTA, CMFB and comparator ----
cwn  vbn   vss 20f
cwnc vbnc  vss 20f
cwp  vbp   vss 20f
cwpc vbpc  vss 20f
cwr  vbref vss 20f
cwc  vbcmp vss 20f
.ends selra_bias
