*-----------------------------------------------------------------------
* model_ota.sp    OTA static transfer at the converter's common mode
*-----------------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/cells/selra_cmfb.spice"

* Residues are read to about 10 uV, as in mdac_step
.options reltol=1e-4

*-----------------------------------------------------------------------
* Supply, references, phases
*-----------------------------------------------------------------------
vsup vsup 0 {vdd}
rsup vsup vdd 1
vpd pds 0 0
rpd pds pd 1k

* CMFB reference: follows the common-mode line of the step at each level
vvcm vcms 0 pwl(@VCM@)
rvcm vcms vcm 50
* vcm decoupling inside the IP: 2 pF MIM
xcdvcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* phi1 13..125 ns, phi2 128..260 ns of each 250 ns clock
vphi1 p1s 0 pulse(0 {vdd} 13n 0.3n 0.3n 111.7n 250n)
vphi1b p1bs 0 pulse({vdd} 0 13n 0.3n 0.3n 111.7n 250n)
vphi2 p2s 0 pulse(0 {vdd} 128n 0.3n 0.3n 131.7n 250n)
vphi2b p2bs 0 pulse({vdd} 0 128n 0.3n 0.3n 131.7n 250n)
rphi1 p1s phi1 1k
rphi1b p1bs phi1b 1k
rphi2 p2s phi2 1k
rphi2b p2bs phi2b 1k

*-----------------------------------------------------------------------
* Blocks
*-----------------------------------------------------------------------
xbias vdd 0 pd vbn vbnc vbp vbpc vbref vbcmp selra_bias
xota vdd 0 inp inn outp outn cmfb vbn vbnc vbp vbpc selra_ota
xcmfb vdd 0 outp outn vcm vbref cmfb phi1 phi1b phi2 phi2b selra_cmfb
* comparator preamp tail on vbcmp, as ota_dc loads the bias line
xmcmp vdd vbcmp 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=0.58 ps=17.2

* output loads: capacitor array in hold and comparator input
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 w=12.8 l=12.8
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 w=12.8 l=12.8
xccp outp 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xccn outn 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

*-----------------------------------------------------------------------
* DC feedback through level sources
*-----------------------------------------------------------------------
* Each output drives the other side's input through a level source and a
* kit resistor that carries no current at DC. A level holds vod / 2 less
* the common-mode shift dcm of its step, so the inputs stay at 0.85 V, as
* X does in the MDAC, while the outputs sit at 0.85 V + dcm.
vlp fbp outn pwl(@VLP@)
vln fbn outp pwl(@VLN@)
xrfp fbp inp 0 sky130_fd_pr__res_high_po w=1.41 l=60
xrfn fbn inn 0 sky130_fd_pr__res_high_po w=1.41 l=60

* without these Newton's method fails at ss_cold on the bias cell
.nodeset v(vbn)=0.67 v(vbnc)=0.93 v(vbp)=0.55 v(vbpc)=0.32
.nodeset v(outp)=0.85 v(outn)=0.85 v(cmfb)=0.68

*-----------------------------------------------------------------------
* Run
*-----------------------------------------------------------------------
* Settled values: averages over the last 23 ns of three phases in each
* level's last two clock periods. Within a phase the CMFB's capacitors
* are static loads; over whole periods they draw switched charge.
.control
set num_threads=1
save outp outn inp inn
tran 0.5n @TSTOP@ 0 2n
let vo = v(outp) - v(outn)
let vi = v(inp) - v(inn)
let vc = (v(outp) + v(outn)) / 2
let k = 0
while k < @NLEVEL@
  let tend = @TSTART@ + (k + 1) * @THOLD@
  let ta = tend - 400e-9
  let tb = tend - 377e-9
  meas tran mvo1 avg vo from=$&ta to=$&tb
  meas tran mvi1 avg vi from=$&ta to=$&tb
  meas tran mvc1 avg vc from=$&ta to=$&tb
  let ta = tend - 265e-9
  let tb = tend - 242e-9
  meas tran mvo2 avg vo from=$&ta to=$&tb
  meas tran mvi2 avg vi from=$&ta to=$&tb
  meas tran mvc2 avg vc from=$&ta to=$&tb
  let ta = tend - 150e-9
  let tb = tend - 127e-9
  meas tran mvo3 avg vo from=$&ta to=$&tb
  meas tran mvi3 avg vi from=$&ta to=$&tb
  meas tran mvc3 avg vc from=$&ta to=$&tb
  let voa = (mvo1 + mvo2 + mvo3) / 3
  let via = (mvi1 + mvi2 + mvi3) / 3
  let vca = (mvc1 + mvc2 + mvc3) / 3
  echo "ota_level $&k $&voa $&via $&vca"
  let k = k + 1
end
.endc
.end
