*-----------------------------------------------------------------------
* known_loop.sp    Loop of known gain for the loop_pm measurement
*-----------------------------------------------------------------------

* T(s) = gm / (1 + s R2 C2) / (1/Rx + 1/Ry + s (Cx + Cy)), from which tests/loop/run.tcl computes
* both margins
.param gm=2m rx=100k ry=1meg cx=200f cy=100f r2=1k c2=100f

* dm loop: gm from y through a buffered RC pole into x, neither side ideal (Rx || Cx, Ry || Cy)
* probed as mdac_loop probes the MDAC: vp in series from the return side x to the forward side y, ip
* shunt into x, the same alter sequence and the same Tv and Ti
vp y x dc 0 ac 0
ip 0 x dc 0 ac 0
g1 x 0 c 0 {gm}
e1 c1 0 y 0 1
r2 c1 c {r2}
c2 c 0 {c2}
rx x 0 {rx}
cx x 0 {cx}
ry y 0 {ry}
cy y 0 {cy}

* cm loop: the same with gm x 0.3
vpc yc xc dc 0 ac 0
ipc 0 xc dc 0 ac 0
g1c xc 0 cc 0 {0.3*gm}
e1c c1c 0 yc 0 1
r2c c1c cc {r2}
c2c cc 0 {c2}
rxc xc 0 {rx}
cxc xc 0 {cx}
ryc yc 0 {ry}
cyc yc 0 {cy}

.control
set num_threads=1
alter @vp[acmag] = 1
alter @vpc[acmag] = 1
ac dec 40 1k 10g
alter @vp[acmag] = 0
alter @vpc[acmag] = 0
alter @ip[acmag] = 1
alter @ipc[acmag] = 1
ac dec 40 1k 10g
let tv = -ac1.v(x)/ac1.v(y)
let iy = -ac2.vp#branch
let ti = (1 - iy)/iy
let tvc = -ac1.v(xc)/ac1.v(yc)
let iyc = -ac2.vpc#branch
let tic = (1 - iyc)/iyc
wrdata loop_known_dm.txt tv ti
wrdata loop_known_cm.txt tvc tic
.endc
.end
