*-----------------------------------------------------------------------
* selra_mdac.spice    Flip-around MDAC core
*-----------------------------------------------------------------------

.subckt selra_mdac vdd vss vinp vinn vcm vrefp vrefn outp outn vbn vbnc vbp vbpc vbref
+ xcm xcmb bin binb bcm bcmb cfo cfob cso csob cstx cstxb cstc cstcb rp rpb rn rnb
+ phi1 phi1b phi2 phi2b fbp fbn
.include selra_ota.spice
.include selra_cmfb.spice
.include selra_tg.spice
.include selra_caps.spice

* ---- amplifier and its common-mode loop ----
* fbp and fbn are the outputs' feedback side (switches, CMFB sense): selra_adc joins them to outp and
* outn, and mdac_loop opens both loops there
* outp follows the OTA's inp, and Cf of side p feeds outp back to xp: xp drives inn
xota vdd vss xn xp outp outn cmfb vbn vbnc vbp vbpc selra_ota
xcmfb vdd vss fbp fbn vcm vbref cmfb phi1 phi1b phi2 phi2b selra_cmfb

* ---- output loads ----
* about 135 fF a side: the amplify phase's noise falls as 1/C; the OTA's fourth tail unit holds tau
xclp fbp vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcln fbn vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* ---- capacitor array: Cf between X and cfb, Cs between cst and csb ----
* beta = 1 + Cs/Cf = 1 + 250 fF / 300 fF = 1.833
xcap xp cfbp cstp csbp xn cfbn cstn csbn selra_caps

* ---- switches ----
* X to vcm: mid-rail, on the virtual ground; small (wn = 1) so its junction adds little to X (feedback factor)
xsxcmp xp vcm xcm xcmb vdd vss selra_tg wn=1 wp=2
xsxcmn xn vcm xcm xcmb vdd vss selra_tg wn=1 wp=2
* Output reset to vcm: shares the X reset timing; it clears Cf (and Cs through cso) in cycle 15
xsorsp fbp vcm xcm xcmb vdd vss selra_tg wn=1 wp=2
xsorsn fbn vcm xcm xcmb vdd vss selra_tg wn=1 wp=2
* Input sampling onto both bottom plates: 1 kohm source plus the switch (2.0 kohm worst over 0.5..1.2 V at tt,
* 4.1 kohm at ss_cold, bench tg_ron) into 275 fF: a time constant of 1.4 ns at worst in a 110 ns phase
xsbincp csbp vinp bin binb vdd vss selra_tg wn=2 wp=4
xsbinfp cfbp vinp bin binb vdd vss selra_tg wn=2 wp=4
xsbincn csbn vinn bin binb vdd vss selra_tg wn=2 wp=4
xsbinfn cfbn vinn bin binb vdd vss selra_tg wn=2 wp=4
* Cal mode: bottom plates sample vcm in place of vin (inputs shorted to the common level)
xsbcmcp csbp vcm bcm bcmb vdd vss selra_tg wn=1 wp=2
xsbcmfp cfbp vcm bcm bcmb vdd vss selra_tg wn=1 wp=2
xsbcmcn csbn vcm bcm bcmb vdd vss selra_tg wn=1 wp=2
xsbcmfn cfbn vcm bcm bcmb vdd vss selra_tg wn=1 wp=2
* Cf bottom to the output: inside the loop, in series with Cf: 2/4 um gives 1.7 to 2.0 kohm at tt (tg_ron),
* a zero near 270 MHz with 300 fF, several times the loop's crossover
xscfop cfbp fbp cfo cfob vdd vss selra_tg wn=2 wp=4
xscfon cfbn fbn cfo cfob vdd vss selra_tg wn=2 wp=4
* Cs bottom to the output (transfer, tracking): same size and reason
xscsop csbp fbp cso csob vdd vss selra_tg wn=2 wp=4
xscson csbn fbn cso csob vdd vss selra_tg wn=2 wp=4
* Cs top to X: in the loop in the amplify state, at most 9 kohm at ss_cold; 2/4 um of low-Vt devices gives
* 4.1 kohm there (tg_ron, 0.70..1.00 V), and larger would add junction capacitance to X
xscstxp cstp xp cstx cstxb vdd vss selra_tg wn=2 wp=4
xscstxn cstn xn cstx cstxb vdd vss selra_tg wn=2 wp=4
* Cs top to vcm while Cs tracks the output
xscstcp cstp vcm cstc cstcb vdd vss selra_tg wn=1 wp=2
xscstcn cstn vcm cstc cstcb vdd vss selra_tg wn=1 wp=2
* Reference switches: D = +1 puts side p on vrefp and side n on vrefn. The 50 ohm bench reference plus the
* IP's decoupling settles well inside a phase; wn = 2 / wp = 4 (1.8 kohm at tt) against 250 fF is 0.5 ns
xsrpp csbp vrefp rp rpb vdd vss selra_tg wn=2 wp=4
xsrpn csbn vrefn rp rpb vdd vss selra_tg wn=2 wp=4
xsrnp csbp vrefn rn rnb vdd vss selra_tg wn=2 wp=4
xsrnn csbn vrefp rn rnb vdd vss selra_tg wn=2 wp=4
.ends selra_mdac
