*-----------------------------------------------------------------------
* flip_around.sp    Ideal flip-around stage, a physics check, not the IP
*-----------------------------------------------------------------------

.param a0 = 1000

* amplifier and capacitors, ideal on purpose: the case checks the stage equation's hold-phase term
eamp  out 0   0 x  {a0}
cf    x   out 6p
cs    top bot 5p

* phases and reference, cycles of 200 ns: phi1 (Cs tracks the held output) 0..90 ns, phi2 (Cs onto
* X, bottom plate to ref) 100..190 ns; reset through cycle 0's phi1, then D = -1 in every phi2, so the
* residue grows
vrst  rst  0 pwl(0 1 60n 1 61n 0)
vph1  ph1  0 pulse(1 0 90n 1n 1n 109n 200n)
vph2  ph2  0 pulse(0 1 100n 1n 1n 89n 200n)
vref  ref  0 dc -0.7

* switches: 1e12 off keeps the floating Cs plates solvable and leaks 1e-7 of Cf's charge a run
.model swi sw vt=0.5 vh=0.1 ron=1 roff=1e12
srst  x   out rst 0 swi
st1   top 0   ph1 0 swi
sb1   bot out ph1 0 swi
st2   top x   ph2 0 swi
sb2   bot ref ph2 0 swi

.control
set num_threads=1
option reltol=1e-6
tran 0.1n 1000n 0 0.1n
linearize v(out)
* held output at 85 ns of cycles 1 to 4
let y1 = v(out)[2850]
let y2 = v(out)[4850]
let y3 = v(out)[6850]
let y4 = v(out)[8850]
let s23 = (y3 - y2) / (y2 - y1)
let s34 = (y4 - y3) / (y3 - y2)
set numdgt=12
print y1 y2 y3 y4 s23 s34
.endc
.end
