# ----------------------------------------------------------------------
# selra_ota.tcl    Folded-cascode OTA layout
# ----------------------------------------------------------------------

# ======================================================================
# Drawing helpers (um, snapped to the 5 nm grid)
# ======================================================================

proc snap5 {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    set xa [snap5 [expr {min($x1, $x2)}]]
    set xb [snap5 [expr {max($x1, $x2)}]]
    set ya [snap5 [expr {min($y1, $y2)}]]
    set yb [snap5 [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# wire of width w along x (y centre) or along y (x centre)
proc hwire {layer y x1 x2 w} { rect $layer $x1 [expr {$y - $w/2}] $x2 [expr {$y + $w/2}] }
proc vwire {layer x y1 y2 w} { rect $layer [expr {$x - $w/2}] $y1 [expr {$x + $w/2}] $y2 }

# metal1 to metal2, metal1 pad stretched along y
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.15}] [expr {$x + 0.16}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
# metal2 to metal3
proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.15}] [expr {$x + 0.185}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
# metal3 to metal4
proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# port label on a layer over a small box
proc pin {name layer x y} {
    box [snap5 [expr {$x - 0.1}]]um [snap5 [expr {$y - 0.1}]]um \
        [snap5 [expr {$x + 0.1}]]um [snap5 [expr {$y + 0.1}]]um
    label $name c $layer
    port make
}

# ======================================================================
# Channels: horizontal metal2 tracks between device rows
# ======================================================================

# tracks at 0.6 um pitch, 0.3 um wide, listed bottom to top; "a,b" puts
# two nets that never overlap on one track
set tpitch 0.6
set twidth 0.3

proc channel {chan y0 nets} {
    global track tpitch
    set k 0
    foreach n $nets {
        foreach m [split $n ,] {
            set track($chan,$m) [expr {$y0 + 0.6 + $tpitch * $k}]
        }
        incr k
    }
    return [expr {$y0 + 0.6 + $tpitch * [llength $nets] + 0.3}]
}

# record the x reach of each track, painted at the end
proc reach {chan net x} {
    global span
    if {![info exists span($chan,$net)]} {
        set span($chan,$net) [list $x $x]
    } else {
        lassign $span($chan,$net) a b
        set span($chan,$net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    }
}

# a vertical metal1 drop from y onto a track, with its via
proc drop {x y chan net} {
    global track
    set yt $track($chan,$net)
    if {$yt < $y} {
        vwire metal1 $x [expr {$yt - 0.16}] $y 0.26
    } else {
        vwire metal1 $x $y [expr {$yt + 0.16}] 0.26
    }
    via1 $x $yt
    reach $chan $net $x
}

# a vertical metal3 join over several tracks of one net
proc join3 {x net chans} {
    global track
    set ys {}
    foreach c $chans {
        lappend ys $track($c,$net)
        via2 $x $track($c,$net)
        reach $c $net $x
    }
    vwire metal3 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {[tcl::mathfunc::max {*}$ys] + 0.2}] 0.4
}

proc paint_tracks {} {
    global span track twidth
    foreach key [array names span] {
        lassign $span($key) a b
        hwire metal2 $track($key) [expr {$a - 0.25}] [expr {$b + 0.25}] $twidth
    }
}

# ======================================================================
# Transistors from the kit's generator, gate contacts on top only
# ======================================================================

# Ring centre line of the generator: nf (l + 0.29) / 2 + 0.57 wide-half,
# w / 2 + 0.63 (nfet) or 0.655 (pfet) high-half; the diffusion sits
# 0.155 (nfet) or 0.18 (pfet) off the ring centre, away from the gate
# contacts, which are on top (flip 0) or at the bottom (flip 1).

proc mos {name type w l nf cx cy {flip 0}} {
    global dev
    set p [string match *pfet* $type]
    set rx [expr {$nf * ($l + 0.29) / 2.0 + 0.57}]
    set ry [expr {$w / 2.0 + ($p ? 0.655 : 0.63)}]
    set s [expr {$flip ? -1 : 1}]
    set dy [expr {-$s * ($p ? 0.18 : 0.155)}]
    set padlo [expr {$p ? 0.205 : 0.16}]
    box [snap5 [expr {$cx - $rx}]]um [snap5 [expr {$cy - $ry}]]um \
        [snap5 [expr {$cx - $rx}]]um [snap5 [expr {$cy - $ry}]]um
    magic::gencell sky130::$type $name w $w l $l nf $nf topc [expr {1 - $flip}] \
        botc $flip guard 1 viagl 100 viagr 100 viagt 0 viagb 0
    set ylo [expr {$cy + $dy - $w / 2.0}]
    set yhi [expr {$cy + $dy + $w / 2.0}]
    set ypad [expr {$flip ? $ylo - $padlo - 0.23 : $yhi + $padlo}]
    set dev($name) [list $cx $cy $w $l $nf $rx $ry $ylo $yhi $ypad]
}

# stripe k (0 .. nf) x position
proc sdx {name k} {
    global dev
    lassign $dev($name) cx cy w l nf
    return [expr {$cx + ($k - $nf / 2.0) * ($l + 0.29)}]
}

# gate bar over the finger pads, then one drop to the gate track
proc gate {name chan net {xo 0}} {
    global dev
    lassign $dev($name) cx cy w l nf rx ry ylo yhi ypad
    set g0 [expr {[sdx $name 0] + ($l + 0.29) / 2.0}]
    set g1 [expr {[sdx $name $nf] - ($l + 0.29) / 2.0}]
    set hp [expr {max(0.145, $l / 2.0 - 0.02)}]
    rect metal1 [expr {$g0 - $hp}] $ypad [expr {$g1 + $hp}] [expr {$ypad + 0.23}]
    drop [expr {$cx + $xo}] [expr {$ypad + 0.115}] $chan $net
}

# source stripes (even) and drain stripes (odd) to their tracks, from the
# diffusion edge that faces the channel
proc stripes {name chan snet dnet} {
    global dev track
    lassign $dev($name) cx cy w l nf rx ry ylo yhi
    for {set k 0} {$k <= $nf} {incr k} {
        set n [expr {$k % 2 ? $dnet : $snet}]
        if {$n eq "-"} continue
        set y0 [expr {$track($chan,$n) < $cy ? $ylo + 0.1 : $yhi - 0.1}]
        drop [sdx $name $k] $y0 $chan $n
    }
}

# guard ring sides to the body track
proc ties {name chan net} {
    global dev track
    lassign $dev($name) cx cy w l nf rx ry
    set y0 [expr {$track($chan,$net) < $cy ? $cy - $ry + 0.3 : $cy + $ry - 0.3}]
    foreach x [list [expr {$cx - $rx}] [expr {$cx + $rx}]] {
        drop $x $y0 $chan $net
    }
}

# ======================================================================
# selra_ota
# ======================================================================

load selra_ota -silent
drc off
box 0 0 0 0

# ---- rows and channels, bottom up ----
# degeneration resistor across the bottom; its ends reach the s1 and s2 joins
set rl 28.65
set yr 1.5
set y [expr {$yr + 1.6}]
set y [channel ch6 $y {vss s1 s2}]
set yn4 [expr {$y + 2.63 + 0.4}]
set y [expr {$yn4 + 2.63 + 0.4}]
set y [channel ch5 $y {vbn vss s1 s2 f1 f2}]
set yn3 [expr {$y + 2.13 + 0.4}]
set y [expr {$yn3 + 2.13 + 0.4}]
set y [channel ch4 $y {inp inn vss n1 n2}]
set yn2 [expr {$y + 2.63 + 0.4}]
set y [expr {$yn2 + 2.63 + 0.4}]
set y [channel ch3 $y {cmfb vss n1 n2 outn outp}]
set yn1 [expr {$y + 2.63 + 0.4}]
set y [expr {$yn1 + 2.63 + 0.4}]
set y [channel ch2 $y {vbnc vdd f1 f2 outn outp}]
set yp2 [expr {$y + 4.655 + 0.4}]
set y [expr {$yp2 + 4.655 + 0.4}]
set y [channel ch1 $y {vbpc vdd f1 f2}]
set yp1 [expr {$y + 4.655 + 0.4}]
set y [expr {$yp1 + 4.655 + 0.4}]
set y [channel ch0 $y {vbp}]
set ytop $y

# ---- tail sources: 4 units a side, drains s1 / s2 ----
mos mt1 sky130_fd_pr__nfet_01v8 4 1 8 -5.73 $yn4
mos mt2 sky130_fd_pr__nfet_01v8 4 1 8 5.73 $yn4
foreach {d s} {mt1 s1 mt2 s2} {
    stripes $d ch6 vss $s
    ties $d ch6 vss
    gate $d ch5 vbn
}

# ---- input pair, common centroid A B B A, two fingers a unit ----
set k 0
foreach {d g s f} {m1a inp s1 f1 m2a inn s2 f2 m2b inn s2 f2 m1b inp s1 f1} {
    mos $d sky130_fd_pr__nfet_01v8_lvt 3 1 2 [expr {-5.58 + 3.72 * $k}] $yn3
    stripes $d ch5 $s $f
    ties $d ch5 vss
    gate $d ch4 $g 0.645
    incr k
}

# ---- bottom sources under common-mode control ----
mos mb1 sky130_fd_pr__nfet_01v8 4 1 8 -5.73 $yn2
mos mb2 sky130_fd_pr__nfet_01v8 4 1 8 5.73 $yn2
foreach {d n} {mb1 n1 mb2 n2} {
    stripes $d ch4 vss $n
    ties $d ch4 vss
    gate $d ch3 cmfb
}

# ---- NMOS cascodes ----
mos mnc1 sky130_fd_pr__nfet_01v8 4 1 10 -7.02 $yn1
mos mnc2 sky130_fd_pr__nfet_01v8 4 1 10 7.02 $yn1
foreach {d n o} {mnc1 n1 outn mnc2 n2 outp} {
    stripes $d ch3 $n $o
    ties $d ch3 vss
    gate $d ch2 vbnc
}

# ---- PMOS cascodes ----
mos mpc1 sky130_fd_pr__pfet_01v8 8 0.5 5 -2.545 $yp2
mos mpc2 sky130_fd_pr__pfet_01v8 8 0.5 5 2.545 $yp2
foreach {d f o} {mpc1 f1 outn mpc2 f2 outp} {
    stripes $d ch2 $f $o
    ties $d ch2 vdd
    gate $d ch1 vbpc 0.395
}

# ---- top PMOS sources ----
mos mp1 sky130_fd_pr__pfet_01v8 8 1 16 -10.89 $yp1
mos mp2 sky130_fd_pr__pfet_01v8 8 1 16 10.89 $yp1
foreach {d f} {mp1 f1 mp2 f2} {
    stripes $d ch1 vdd $f
    ties $d ch1 vdd
    gate $d ch0 vbp
}

# one well over both PMOS rows
rect nwell -21.9 [expr {$yp2 - 4.92}] 21.9 [expr {$yp1 + 4.92}]

# resistor ends: a metal2 stub from each end to its join
set track(chr,s1) $yr
set track(chr,s2) $yr
set xpad [expr {$rl / 2.0 + 1.0}]
via1 [expr {-$xpad}] $yr
via1 $xpad $yr
reach chr s1 [expr {-$xpad}]
reach chr s2 $xpad

# ---- joins between channels, side 1 left, side 2 mirrored right ----
# Both rails share the innermost column on each side (their channels do
# not overlap), so that s, f and n of the two sides see the same joins.
foreach {k net1 net2 chans} {
    0 vss  vss  {ch6 ch5 ch4 ch3}
    0 vdd  vdd  {ch2 ch1}
    1 s1   s2   {chr ch6 ch5}
    2 f1   f2   {ch5 ch2 ch1}
    3 n1   n2   {ch4 ch3}
    4 outn outp {ch3 ch2}
} {
    set xl [expr {-22.6 - 0.8 * $k}]
    set xr [expr {22.6 + 0.8 * $k}]
    join3 $xl $net1 $chans
    join3 $xr $net2 $chans
    if {$net1 ne "vdd"} { set xj($net1) $xl }
    if {$net2 ne "vss"} { set xj($net2) $xr }
}
# edges: one free column beyond the outputs' joins
set xmin [expr {$xl - 1.2}]
set xmax [expr {$xr + 1.2}]

# ---- degeneration resistor, 1.41 um wide, across the bottom ----
box [snap5 [expr {-$rl / 2.0 - 2.645}]]um [snap5 [expr {$yr - 1.27}]]um \
    [snap5 [expr {-$rl / 2.0 - 2.645}]]um [snap5 [expr {$yr - 1.27}]]um
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rs w 1.41 l $rl \
    guard 1 viagl 100 viagr 100 viagt 0 viagb 0
rotate 90
# its guard ring's upper side to the body track
drop 0 [expr {$yr + 1.27}] ch6 vss

# gate tracks and one track of each rail run the whole width, reached from
# either side; the inputs only to their own side, to keep X short
foreach {c n} {ch5 vbn ch3 cmfb ch2 vbnc ch1 vbpc ch0 vbp ch6 vss ch1 vdd} {
    reach $c $n [expr {$xmin + 0.3}]
    reach $c $n [expr {$xmax - 0.3}]
}
reach ch4 inn [expr {$xmin + 0.3}]
reach ch4 inp [expr {$xmax - 0.3}]
paint_tracks

# ---- ports ----
foreach {n c} {vbn ch5 inn ch4 cmfb ch3 vbnc ch2 vbpc ch1 vbp ch0} {
    pin $n metal2 [expr {$xmin + 0.35}] $track($c,$n)
}
pin inp metal2 [expr {$xmax - 0.35}] $track(ch4,inp)
foreach n {vss vdd outp outn} {
    set c [expr {$n eq "vss" ? "ch4" : "ch2"}]
    pin $n metal3 $xj($n) $track($c,$n)
}

# ---- check and write ----
select top cell
box -40um -10um 40um 80um
drc on
drc style drc(full)
drc check
drc catchup
puts "DRC_COUNT selra_ota [drc list count total]"
writeall force

# the MDAC script goes on from here with the same helpers
if {![info exists selra_mdac]} { quit -noprompt }
