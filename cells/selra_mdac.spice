* selra_mdac: the fully differential flip-around multiply-by-beta stage (beta = 1 + Cs/Cf = 1.833) with its
* OTA, switched-capacitor CMFB, transmission-gate switches and the 22-unit MIM array.
* Conversion (architecture.md, 16 cycles of 250 ns):
*   cycle 0 phi1  X to vcm (early); Cs and Cf bottom plates to vin (or vcm in cal mode) (late); outputs reset
*   cycle 0 phi2  transfer: Cs and Cf bottom plates to the outputs, Cs top to X: Y = Vin (feedback factor 0.85)
*   step phi1     Cs top to vcm (early), Cs bottom tracks the output; Cf alone holds Y (hold, F = 0.75)
*   step phi2     Cs top to X (early), Cs bottom to vrefp or vrefn by Dk: Y' = beta Y - (beta - 1) Dk Vref
*   cycle 15      X, outputs, Cs and Cf cleared to vcm (both phases)
* OTA polarity: selra_ota's outp follows its inp; Cf of side p feeds outp back to X of side p, so X of side p
* drives the OTA's inverting input (inn) and X of side n its inp.
* Ports: supplies, signal and references, outputs, biases, then the switch gates (each en and enb) and the
* CMFB phases:
*   xcm  X to vcm and outputs to vcm (reset)        bin  bottom plates to vin       bcm  bottom plates to vcm (cal)
*   cfo  Cf bottom to the output                    cso  Cs bottom to the output
*   cstx Cs top to X                                cstc Cs top to vcm
*   rp   Cs bottom to the reference of D = +1        rn   Cs bottom to the reference of D = -1
* fbp, fbn: the feedback side of the output nets (switches, CMFB sense). selra_adc joins them to outp/outn;
* they are apart so that the loop bench (mdac_loop) can open the differential and common-mode loops at the
* OTA output, where both loops pass, with the comparator's load left on the OTA side.
.subckt selra_mdac vdd vss vinp vinn vcm vrefp vrefn outp outn vbn vbnc vbp vbpc vbref
+ xcm xcmb bin binb bcm bcmb cfo cfob cso csob cstx cstxb cstc cstcb rp rpb rn rnb
+ phi1 phi1b phi2 phi2b fbp fbn
.include selra_ota.spice
.include selra_cmfb.spice
.include selra_tg.spice
.include selra_caps.spice

* Amplifier and its common-mode loop
xota vdd vss xn xp outp outn cmfb vbn vbnc vbp vbpc selra_ota
xcmfb vdd vss fbp fbn vcm vbref cmfb phi1 phi1b phi2 phi2b selra_cmfb

* Capacitor array: Cf between X and cfb, Cs between cst and csb, per side
xcap xp cfbp cstp csbp xn cfbn cstn csbn selra_caps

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
* Cs top to X: in the loop in the amplify state; design review R3 limits it to 9 kohm at ss_cold. 2/4 um of
* low-Vt devices gives 4.1 kohm there (tg_ron, 0.70..1.00 V); larger would add junction capacitance to X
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

* Estimated wire loads (before layout): X nets short over the array, 3 fF; outputs run to the comparator and
* the CMFB, 10 fF; bottom-plate nets 4 fF
cwxp xp vss 3f
cwxn xn vss 3f
cwop outp vss 5f
cwon outn vss 5f
cwfbp fbp vss 5f
cwfbn fbn vss 5f
cwcsbp csbp vss 4f
cwcsbn csbn vss 4f
cwcfbp cfbp vss 4f
cwcfbn cfbn vss 4f
.ends selra_mdac
