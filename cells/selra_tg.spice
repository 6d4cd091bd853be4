*-----------------------------------------------------------------------
* selra_tg.spice    Low-threshold CMOS transmission gate
*-----------------------------------------------------------------------

.subckt selra_tg a b en enb vdd vss wn=1 wp=2 lenn=0.15 lenp=0.35

* ---- NMOS half ----
* Both halves are low-Vt: each switch passes 0.50 to 1.20 V from as little as 1.71 V, where regular
* devices are nearly off at ss_cold. Lengths are the kit's least for low-Vt devices, widths come from
* each instance, and the junctions are one finger with 0.29 um strips.
* on from vss to about vdd - 0.6 V, and at 0.85 V at ss_cold
xmn a en b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l={lenn}
+ ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}

* ---- PMOS half ----
* twice the width for the lower hole mobility; covers the upper half (vrefp 1.20 V)
xmp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l={lenp}
+ ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends selra_tg
