*-----------------------------------------------------------------------
* selra_comp.spice    Preamplified StrongARM comparator with SR latch
*-----------------------------------------------------------------------

.subckt selra_comp vdd vss inp inn clk vbcmp q qb

* ---- preamp ----
* The preamp keeps the latch's kickback off the OTA outputs and sets the StrongARM pair's common mode
* at about vdd - 0.45 V. Junctions: one finger, ad=as=0.29*W, pd=ps=2*(W+0.29).
* input pair: low-Vt so that the tail keeps about 0.25 V of headroom at 0.85 V input common mode;
* W*L = 3.6 um2 gives about 3.7 mV sigma of pair offset (low-Vt nfet matches worse than nfet_01v8)
xm1 pd1 inp ntail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2 pd2 inn ntail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58
* cascodes with their gates on vdd: hold the pair drains near vdd - 0.8 V, so the pair's Cgd is not
* multiplied by the preamp gain (input capacitance about 20 fF) and latch kickback meets two stages
xm5 pn vdd pd1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6 pp vdd pd2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail: two copies of the bias device (W=4 L=1, 10 uA each) give 20 uA, L=1 for output resistance
xm3 ntail vbcmp vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 ntail vbcmp vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* loads: res_high_po 0.35 um wide, 154 squares, about 50 kohm: 0.45 to 0.5 V drop at 9 to 10 uA, gain
* 8 to 9, enough that the StrongARM's own offset (about 10 mV) adds little at the input
xr1 vdd pn vss sky130_fd_pr__res_high_po w=0.35 l=50
xr2 vdd pp vss sky130_fd_pr__res_high_po w=0.35 l=50
* estimated wire loads, preamp outputs to the latch pair
cw1  pn    vss 1f
cw2  pp    vss 1f
cw3  ntail vss 1f
cw9  pd1   vss 0.5f
cw10 pd2   vss 0.5f

* ---- StrongARM latch ----
* tail switch: W=0.5 L=0.5 (about 90 uA while deciding) slows the common-mode discharge so that the
* pair integrates its input before the cross-coupled pair regenerates; decision still under 1.5 ns
xm10 tl clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* pair: pp high (inp > inn) discharges da first, so oa falls and sets q; L=0.3 halves its offset
* against L=0.15 (about 8 mV sigma, 1 mV at the input)
xm11 da pp tl vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm12 db pn tl vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cross-coupled inverters: W=1 keeps the output nodes light for fast regeneration
xm13 oa ob da vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm14 ob oa db vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm15 oa ob vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm16 ob oa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset switches: W=0.5 precharges all four nodes to vdd well within the 125 ns low phase
xm17 oa clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm18 ob clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm19 da clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm20 db clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* estimated wire loads
cw4  oa    vss 0.5f
cw5  ob    vss 0.5f
cw6  clk   vss 1f

* ---- output latch ----
* a kit inverter on each StrongARM output gives both outputs the same load whatever the held state
* (a NAND latch on oa/ob loads them unequally by state: about 1 mV of hysteresis at the input); the inverted
* outputs set (s) and reset (r) a NOR2 latch, which holds while both sit low in reset
x21 oa vss vss vdd vdd s sky130_fd_sc_hd__inv_1
x22 ob vss vss vdd vdd r sky130_fd_sc_hd__inv_1
x23 r qb vss vss vdd vdd q sky130_fd_sc_hd__nor2_1
x24 s q vss vss vdd vdd qb sky130_fd_sc_hd__nor2_1
* estimated wire loads
cw7  q     vss 0.5f
cw8  qb    vss 0.5f

.ends selra_comp
