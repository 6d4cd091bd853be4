* selra_caps: the MDAC capacitor array, 22 separate 50 fF cap_mim_m3_1 units (no m=, so that each unit takes
* its own mismatch draw and the layout can place each unit in the common-centroid array).
* Per side: Cs = 5 units = 250 fF, Cf = 6 units = 300 fF (beta = 1 + Cs/Cf = 1.833).
* Ports: xp cfbp cstp csbp xn cfbn cstn csbn
*   x    : Cf top plate = OTA input (virtual ground)      cfb : Cf bottom plate (driven: vin or the output)
*   cst  : Cs top plate (to x or vcm by switches)        csb : Cs bottom plate (vin, output or a reference)
* The MIM top plate (c0) faces the high-impedance side, so the bottom plate's substrate capacitance loads
* only the driven nodes. A 4.85 um square unit is 50 fF at the typical corner (2.00 fF/um2 with the model's
* edge term; 57.9 fF at cap high, 43.0 fF at cap low).
.subckt selra_caps xp cfbp cstp csbp xn cfbn cstn csbn
* Cf, side p: six units
xcfp1 xp cfbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfp2 xp cfbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfp3 xp cfbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfp4 xp cfbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfp5 xp cfbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfp6 xp cfbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
* Cs, side p: five units
xcsp1 cstp csbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp2 cstp csbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp3 cstp csbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp4 cstp csbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp5 cstp csbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
* Cf, side n: six units
xcfn1 xn cfbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfn2 xn cfbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfn3 xn cfbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfn4 xn cfbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfn5 xn cfbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfn6 xn cfbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
* Cs, side n: five units
xcsn1 cstn csbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn2 cstn csbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn3 cstn csbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn4 cstn csbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn5 cstn csbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
* Estimated parasitics, not in the kit's MIM model: the bottom plate (metal3) to substrate, about
* 0.03 fF/um2 over 23.5 um2 plus the array wiring, 1.5 fF a unit on the driven plates; top-plate wiring
* (metal4 over the array) about 2 fF on each top-plate net.
cbp_cfbp cfbp 0 9f
cbp_csbp csbp 0 7.5f
cbp_cfbn cfbn 0 9f
cbp_csbn csbn 0 7.5f
ctw_xp xp 0 2f
ctw_cstp cstp 0 2f
ctw_xn xn 0 2f
ctw_cstn cstn 0 2f
.ends selra_caps
