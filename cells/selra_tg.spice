* selra_tg: CMOS transmission gate of low-threshold devices.
* Ports: a b en enb vdd vss. Sizes by instance parameters: wn, wp (um), lenn, lenp (um).
* Every Selra switch passes a mid-rail or near-mid-rail level (0.50 to 1.20 V) from a 1.71 V supply at worst,
* where thick-threshold devices are nearly off at ss_cold (design review R3): both devices are the kit's
* low-threshold ones. nfet_01v8_lvt allows L = 0.15 um; pfet_01v8_lvt needs L >= 0.35 um.
* Junction areas: single finger, 0.29 um source/drain extension (diffusion to contact to gate).
.subckt selra_tg a b en enb vdd vss wn=1 wp=2 lenn=0.15 lenp=0.35
* NMOS half: conducts from vss up to about vdd - 0.6 V; low Vt keeps it on at 0.85 V and ss_cold
xmn a en b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l={lenn}
+ ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
* PMOS half: twice the width for the lower hole mobility, covers the upper half (vrefp 1.20 V)
xmp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l={lenp}
+ ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends selra_tg
