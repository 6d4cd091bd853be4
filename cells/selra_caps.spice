*-----------------------------------------------------------------------
* selra_caps.spice    MDAC capacitor array, 22 MIM units
*-----------------------------------------------------------------------

.subckt selra_caps xp cfbp cstp csbp xn cfbn cstn csbn

* ---- Cf, side p: six units ----
* 50 fF units at tt (57.9 fF at cap high, 43.0 fF at cap low), each its own instance with its own
* mismatch draw; top plate (c0) first, on X, so the substrate capacitance loads only driven plates
xcfp1 xp cfbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfp2 xp cfbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfp3 xp cfbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfp4 xp cfbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfp5 xp cfbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfp6 xp cfbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* ---- Cs, side p: five units ----
xcsp1 cstp csbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp2 cstp csbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp3 cstp csbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp4 cstp csbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp5 cstp csbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* ---- Cf, side n: six units ----
xcfn1 xn cfbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfn2 xn cfbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfn3 xn cfbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfn4 xn cfbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfn5 xn cfbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfn6 xn cfbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* ---- Cs, side n: five units ----
xcsn1 cstn csbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn2 cstn csbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn3 cstn csbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn4 cstn csbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn5 cstn csbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
.ends selra_caps
