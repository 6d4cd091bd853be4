# ----------------------------------------------------------------------
# selra_mdac.tcl    MDAC core layout
# ----------------------------------------------------------------------

# the OTA first, with the drawing helpers
set selra_mdac 1
source [file join [file dirname [info script]] selra_ota.tcl]
array unset span
set ota_track [array get track]

load selra_mdac -silent
drc off
box 0 0 0 0

# ======================================================================
# Side joins: vertical metal3 at fixed x, one net each
# ======================================================================

# left: MDAC nets from the OTA up, then the array's p side
# right: the array's n side
# The feedback outputs run innermost, each with a vcm join outside it, so
# that fbp and fbn see the same neighbours and neither runs beside cmfb.
array set xv {
    fbp -29.0  vcm -29.8  cmfb -30.6  vdd -31.4
    vssl -32.27 cfbp -33.07 csbp -33.87 cstp -34.67 xp -35.47
    fbn 29.0  vcmr 29.8
    vssr 31.575 cfbn 32.375 csbn 33.175 cstn 33.975 xn 34.775
}
set xedge_l -36.2
set xedge_r 36.2

# a landing on a side join: via2 from metal2, via3 from metal4
proc land {join y from} {
    global xv vspan
    set x $xv($join)
    if {$from eq "metal4"} { via3 $x $y } else { via2 $x $y }
    if {![info exists vspan($join)]} {
        set vspan($join) [list $y $y]
    } else {
        lassign $vspan($join) a b
        set vspan($join) [list [expr {min($a, $y)}] [expr {max($b, $y)}]]
    }
}

proc paint_joins {} {
    global xv vspan
    foreach j [array names vspan] {
        lassign $vspan($j) a b
        vwire metal3 $xv($j) [expr {$a - 0.2}] [expr {$b + 0.2}] 0.4
    }
}

# ======================================================================
# MIM array: 22 units common centroid in 4 x 6, a ring of dummies
# ======================================================================

# Unit: the generator's 4.85 um cap_mim_m3_1, origin 0.73 um right of the
# capm centre, bottom plate carried to a metal4 strip on its right.
# Pitch: 1.34 um from capm to unrelated metal3 both ways, and two metal4
# tracks between rows clear of the strips.
set px 7.85
set py 6.84
proc ux {c} { global px; return [expr {($c - 2.5) * $px}] }
proc uy {r} { global py; return [expr {2.625 + (4 - $r) * $py}] }

proc mim {name w ox oy} {
    set x [snap5 [expr {$ox - $w / 2.0 - 0.93}]]
    set y [snap5 [expr {$oy - $w / 2.0 - 0.2}]]
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w
}

# A Cf p (xp / cfbp), C Cf n (xn / cfbn), B Cs p (cstp / csbp),
# D Cs n (cstn / csbn), d dummy; rows top to bottom
set pattern {
    {A C A C A C}
    {d B D B D B}
    {D B D B D d}
    {C A C A C A}
}
array set top {A xp C xn B cstp D cstn}
array set bot {A cfbp C cfbn B csbp D csbn}
# each row reaches one top-plate net in the gap above, one in the gap below.
# Gaps top to bottom: xp; xn, cstn; cstp, cstn; cstp, xp; xn. Each X net
# shares a gap with its own side's Cs only, as the other side's X does.
array set up {0 A 1 D 2 D 3 A}
# bottom-plate tracks inside a row: p side high, n side mid, dummies low
array set tb {cfbp 0.9 csbp 0.9 cfbn 0 csbn 0 vss -0.9}

# a track of the array, reaching from the unit to its side join
proc atrack {layer y net x} {
    global xv aspan
    set key "$layer,$y,$net"
    if {[string match *p $net] || $net eq "vssl"} {
        set ends [list $xv($net) $x]
    } else {
        set ends [list $x $xv($net)]
    }
    if {[info exists aspan($key)]} {
        lassign $aspan($key) a b
        lappend ends $a $b
    }
    set aspan($key) [list [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]]
}

# dummy: top plate bridged to its own bottom-plate strip
proc tie_dummy {ox oy} { rect metal4 [expr {$ox + 1.3}] [expr {$oy - 0.5}] [expr {$ox + 3.0}] [expr {$oy + 0.5}] }

set r 0
foreach row $pattern {
    set c 0
    foreach k $row {
        set ox [ux $c]
        set oy [uy $r]
        mim c${r}_$c 4.85 $ox $oy
        if {$k eq "d"} {
            tie_dummy $ox $oy
            set side [expr {$c < 3 ? "vssl" : "vssr"}]
            via2 [expr {$ox + 1.935}] [expr {$oy + $tb(vss)}]
            atrack metal2 [expr {$oy + $tb(vss)}] $side [expr {$ox + 1.935}]
        } else {
            # top plate: a metal4 stub to the nearest track above or below
            if {$up($r) eq $k} {
                set yt [expr {$oy + 3.065}]
                rect metal4 [expr {$ox - 1.23}] [expr {$oy + 2.0}] [expr {$ox - 0.23}] [expr {$yt + 0.2}]
            } else {
                set yt [expr {$oy - 3.065}]
                rect metal4 [expr {$ox - 1.23}] [expr {$yt - 0.2}] [expr {$ox - 0.23}] [expr {$oy - 2.0}]
            }
            atrack metal4 $yt $top($k) [expr {$ox - 0.73}]
            # bottom plate: via2 beside the capm onto the row's track
            set yb [expr {$oy + $tb($bot($k))}]
            via2 [expr {$ox + 1.935}] $yb
            atrack metal2 $yb $bot($k) [expr {$ox + 1.935}]
        }
        incr c
    }
    incr r
}

# ring of dummies, bottom plates joined into one metal3 ring
for {set c -1} {$c <= 6} {incr c} {
    foreach r {-1 4} {
        mim ring_${r}_$c 4.85 [ux $c] [uy $r]
        tie_dummy [ux $c] [uy $r]
        if {$c < 6} {
            rect metal3 [expr {[ux $c] + 3.355}] [expr {[uy $r] - 2.625}] \
                [expr {[ux [expr {$c + 1}]] - 3.355}] [expr {[uy $r] + 2.625}]
        }
    }
}
foreach c {-1 6} {
    for {set r 0} {$r <= 3} {incr r} {
        mim ring_${r}_$c 4.85 [ux $c] [uy $r]
        tie_dummy [ux $c] [uy $r]
    }
    for {set r -1} {$r <= 3} {incr r} {
        rect metal3 [expr {[ux $c] - 3.355}] [expr {[uy [expr {$r + 1}]] + 2.625}] \
            [expr {[ux $c] + 3.355}] [expr {[uy $r] - 2.625}]
    }
}
# the ring to the dummies' vss tracks, one via on each side
via2 [expr {[ux -1] + 1.935}] [expr {[uy 1] + $tb(vss)}]
via2 [expr {[ux 6] + 1.935}] [expr {[uy 2] + $tb(vss)}]

# array tracks and their landings on the side joins
foreach key [array names aspan] {
    lassign [split $key ,] layer y net
    lassign $aspan($key) a b
    if {$layer eq "metal4"} {
        hwire metal4 $y [expr {$a - 0.3}] [expr {$b + 0.3}] 0.4
    } else {
        hwire metal2 $y [expr {$a - 0.25}] [expr {$b + 0.25}] 0.3
    }
    land $net $y $layer
}
set yarray [expr {[uy -1] + 2.625}]

# ======================================================================
# Switch bands: NMOS row (gate contacts below), PMOS row (above)
# ======================================================================

# Column: nfet wn, pfet wp (0 for none), left strip a, right strip b,
# gates en, enb. Gates drop to the low channel (NMOS) or the high one
# (PMOS); a and b meet in the middle channel.
set cpitch 2.3

proc band {tag y0 cols low mid high} {
    global cpitch dev track
    set n [llength $cols]
    set y [channel ${tag}_low $y0 $low]
    set wnmax 0
    set wpmax 0
    foreach col $cols {
        lassign $col name wn wp
        set wnmax [expr {max($wnmax, $wn)}]
        set wpmax [expr {max($wpmax, $wp)}]
    }
    set yn [expr {$y + $wnmax / 2.0 + 0.63 + 0.4}]
    set y [expr {$yn + $wnmax / 2.0 + 0.63 + 0.4}]
    set y [channel ${tag}_mid $y $mid]
    set yp [expr {$y + $wpmax / 2.0 + 0.655 + 0.4}]
    set y [expr {$yp + $wpmax / 2.0 + 0.655 + 0.4}]
    set ytop [channel ${tag}_high $y $high]

    set i 0
    foreach col $cols {
        lassign $col name wn wp a b en enb
        set cx [expr {($i - ($n - 1) / 2.0) * $cpitch}]
        mos ${name}n sky130_fd_pr__nfet_01v8_lvt $wn 0.15 1 $cx $yn 1
        stripes ${name}n ${tag}_mid $a $b
        gate ${name}n ${tag}_low $en
        ties ${name}n ${tag}_low vss
        if {$wp > 0} {
            mos ${name}p sky130_fd_pr__pfet_01v8_lvt $wp 0.35 1 $cx $yp 0
            stripes ${name}p ${tag}_mid $a $b
            gate ${name}p ${tag}_high $enb
            ties ${name}p ${tag}_high vdd
        }
        incr i
    }
    set hw [expr {($n - 1) / 2.0 * $cpitch + 1.2}]
    rect nwell [expr {-$hw}] [expr {$yp - $wpmax / 2.0 - 0.93}] $hw [expr {$yp + $wpmax / 2.0 + 0.93}]
    return $ytop
}

# ---- band M: the MDAC's transmission gates, p side left, n side mirrored ----
set mcols_p {
    {sxcmp   1 2 xp   vcm   xcm  xcmb}
    {scstxp  2 4 cstp xp    cstx cstxb}
    {scstcp  1 2 cstp vcm   cstc cstcb}
    {sorsp   1 2 fbp  vcm   xcm  xcmb}
    {scfop   2 4 cfbp fbp   cfo  cfob}
    {scsop   2 4 csbp fbp   cso  csob}
    {sbinfp  2 4 cfbp vinp  bin  binb}
    {sbincp  2 4 csbp vinp  bin  binb}
    {sbcmfp  1 2 cfbp vcm   bcm  bcmb}
    {sbcmcp  1 2 csbp vcm   bcm  bcmb}
    {srpp    2 4 csbp vrefp rp   rpb}
    {srnp    2 4 csbp vrefn rn   rnb}
}
set mcols_n {
    {sxcmn   1 2 xn   vcm   xcm  xcmb}
    {scstxn  2 4 cstn xn    cstx cstxb}
    {scstcn  1 2 cstn vcm   cstc cstcb}
    {sorsn   1 2 fbn  vcm   xcm  xcmb}
    {scfon   2 4 cfbn fbn   cfo  cfob}
    {scson   2 4 csbn fbn   cso  csob}
    {sbinfn  2 4 cfbn vinn  bin  binb}
    {sbincn  2 4 csbn vinn  bin  binb}
    {sbcmfn  1 2 cfbn vcm   bcm  bcmb}
    {sbcmcn  1 2 csbn vcm   bcm  bcmb}
    {srpn    2 4 csbn vrefn rp   rpb}
    {srnn    2 4 csbn vrefp rn   rnb}
}
set mcols [concat $mcols_p [lreverse $mcols_n]]
set ens {xcm bin bcm cfo cso cstx cstc rp rn}
set enbs {xcmb binb bcmb cfob csob cstxb cstcb rpb rnb}

set ym0 [expr {$yarray + 2.0}]
set ym1 [band m $ym0 $mcols [concat $ens vss] \
    {cfbp,cfbn csbp,csbn cstp,cstn xp,xn vcm vrefp vrefn vinp,vinn fbp,fbn} \
    [concat vdd $enbs]]

# ======================================================================
# OTA above band M
# ======================================================================
set yo [expr {$ym1 + 1.5}]
box 0 0 0 0
getcell selra_ota child 0 0 parent 0um ${yo}um
array set ot $ota_track
set xo_l -26.95
set xo_r 26.95

# ======================================================================
# Band C: the CMFB's switches, and its capacitors on top
# ======================================================================
set yc0 [expr {$yo + $ytop + 1.5}]
set ccols {
    {sa1 0.42 0    tap vbref phi1 -}
    {sa5 0.42 0    tap cmfb  phi2 -}
    {sa3 0.42 0.84 bap vcm   phi1 phi1b}
    {sa7 0.42 0.84 bap fbp   phi2 phi2b}
    {sb1 0.42 0    tbp vbref phi2 -}
    {sb5 0.42 0    tbp cmfb  phi1 -}
    {sb3 0.42 0.84 bbp vcm   phi2 phi2b}
    {sb7 0.42 0.84 bbp fbp   phi1 phi1b}
    {sb8 0.42 0.84 bbn fbn   phi1 phi1b}
    {sb4 0.42 0.84 bbn vcm   phi2 phi2b}
    {sb6 0.42 0    tbn cmfb  phi1 -}
    {sb2 0.42 0    tbn vbref phi2 -}
    {sa8 0.42 0.84 ban fbn   phi2 phi2b}
    {sa4 0.42 0.84 ban vcm   phi1 phi1b}
    {sa6 0.42 0    tan cmfb  phi2 -}
    {sa2 0.42 0    tan vbref phi1 -}
}
set yc1 [band c $yc0 $ccols {phi1 phi2 vss} \
    {tap,tan tbp,tbn bap,ban bbp,bbn cmfb vbref vcm fbp,fbn} {vdd phi1b phi2b}]

# CMFB capacitors: top plate and bottom-plate strip each drop on metal4
# to their track in band C's middle channel
set ycap [expr {$yc1 + 1.0}]
foreach {name w ox tnet bnet} {
    c2ap 2.75 -16.4 tap bap
    c2bp 2.75 -10.2 tbp bbp
    c1p  3.9  -3.6  cmfb fbp
    c1n  3.9  3.6   cmfb fbn
    c2bn 2.75 10.2  tbn bbn
    c2an 2.75 16.4  tan ban
} {
    set oy [expr {$ycap + $w / 2.0 + 0.2}]
    mim $name $w $ox $oy
    set xt [expr {$ox - 0.73}]
    set xs [expr {$ox + $w / 2.0 + 0.67}]
    foreach {x net yend} [list $xt $tnet [expr {$oy - $w / 2.0 + 0.3}] \
                              $xs $bnet [expr {$oy - $w / 2.0}]] {
        set yt $track(c_mid,$net)
        vwire metal4 $x [expr {$yt - 0.2}] $yend 0.4
        via3 $x $yt
        via2 $x $yt
        rect metal3 [expr {$x - 0.25}] [expr {$yt - 0.25}] [expr {$x + 0.25}] [expr {$yt + 0.25}]
        reach c_mid $net $x
    }
}

# Output loads: one MIM from each feedback output to vss above the CMFB
# capacitors, capm centres mirrored. Each top plate rises to a metal4 run
# onto its feedback join; each bottom-plate strip falls to a metal4 run
# onto its side's vss join.
set wl 8
set oyl [expr {$ycap + 4.1 + 3.1 + $wl / 2.0 + 0.2}]
set ylt [expr {$oyl + $wl / 2.0 + 1.6}]
set ylb [expr {$oyl - $wl / 2.0 - 1.6}]
foreach {name ox fb vj} {clp -16.0 fbp vssl cln 17.46 fbn vssr} {
    mim $name $wl $ox $oyl
    set xt [expr {$ox - 0.73}]
    set xs [expr {$ox + $wl / 2.0 + 0.67}]
    vwire metal4 $xt [expr {$oyl + $wl / 2.0 - 0.3}] [expr {$ylt + 0.2}] 0.4
    hwire metal4 $ylt $xt $xv($fb) 0.4
    land $fb $ylt metal4
    vwire metal4 $xs [expr {$ylb - 0.2}] [expr {$oyl - $wl / 2.0}] 0.4
    hwire metal4 $ylb $xs $xv($vj) 0.4
    land $vj $ylb metal4
}

# ======================================================================
# Joins and ports
# ======================================================================

# band M middle channel: array nets to their side joins
foreach n {cfbp csbp cstp xp vcm fbp} {
    land $n $track(m_mid,$n) metal2
    reach m_mid $n $xv($n)
}
foreach n {cfbn csbn cstn xn fbn} {
    land $n $track(m_mid,$n) metal2
    reach m_mid $n $xv($n)
}
land vcmr $track(m_mid,vcm) metal2
reach m_mid vcm $xv(vcmr)

# rails
foreach {n j} {m_low vssl m_low vssr c_low vssl} {
    land $j $track($n,vss) metal2
    reach $n vss $xv($j)
}
foreach n {m_high c_high} {
    land vdd $track($n,vdd) metal2
    reach $n vdd $xv(vdd)
}

# band C to band M and the OTA
foreach n {vcm fbp cmfb} {
    land $n $track(c_mid,$n) metal2
    reach c_mid $n $xv($n)
}
foreach n {fbn vcmr} {
    set net [expr {$n eq "vcmr" ? "vcm" : $n}]
    land $n $track(c_mid,$net) metal2
    reach c_mid $net $xv($n)
}

# OTA ports: metal2 stubs from its track ends to the joins
foreach {n c j side} {inn ch4 xp l inp ch4 xn r cmfb ch3 cmfb l vss ch6 vssl l vdd ch1 vdd l} {
    set y [expr {$yo + $ot($c,$n)}]
    set x0 [expr {$side eq "l" ? $xo_l : $xo_r}]
    hwire metal2 $y $x0 $xv($j) 0.3
    land $j $y metal2
}
# cmfb's two stubs repeated on the right, ending open: fbn then crosses
# cmfb where fbp does, and both couple to it alike
hwire metal2 [expr {$yo + $ot(ch3,cmfb)}] $xo_r [expr {-$xv(cmfb)}] 0.3
reach c_mid cmfb [expr {-$xv(cmfb)}]
foreach n {vbn vbnc vbp vbpc} c {ch5 ch2 ch0 ch1} {
    set y [expr {$yo + $ot($c,$n)}]
    hwire metal2 $y [expr {$xo_l + 0.2}] [expr {$xo_l - 1.2}] 0.3
    pin $n metal2 [expr {$xo_l - 1.0}] $y
}

# gate and signal tracks out to the left edge for their labels
foreach n $ens { reach m_low $n $xedge_l }
foreach n $enbs { reach m_high $n $xedge_l }
foreach n {vinp vrefp vrefn} { reach m_mid $n $xedge_l }
reach m_mid vinn $xedge_r
foreach n {phi1 phi2} { reach c_low $n $xedge_l }
foreach n {phi1b phi2b} { reach c_high $n $xedge_l }
reach c_mid vbref $xedge_l

paint_tracks
paint_joins

foreach n $ens { pin $n metal2 [expr {$xedge_l + 0.15}] $track(m_low,$n) }
foreach n $enbs { pin $n metal2 [expr {$xedge_l + 0.15}] $track(m_high,$n) }
foreach n {vinp vrefp vrefn} { pin $n metal2 [expr {$xedge_l + 0.15}] $track(m_mid,$n) }
pin vinn metal2 [expr {$xedge_r - 0.15}] $track(m_mid,vinn)
foreach n {phi1 phi2} { pin $n metal2 [expr {$xedge_l + 0.15}] $track(c_low,$n) }
foreach n {phi1b phi2b} { pin $n metal2 [expr {$xedge_l + 0.15}] $track(c_high,$n) }
pin vbref metal2 [expr {$xedge_l + 0.15}] $track(c_mid,vbref)
foreach n {vcm fbp fbn vdd} { pin $n metal3 $xv($n) $track(c_mid,vcm) }
pin vss metal3 $xv(vssl) $track(m_low,vss)

# OTA outputs: metal3 over its output joins
foreach n {outp outn} {
    set x [expr {$n eq "outp" ? 25.8 : -25.8}]
    set y [expr {$yo + $ot(ch2,$n)}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    pin $n metal3 $x $y
}

# ======================================================================
# Check and write
# ======================================================================
select top cell
set bb [box values]
puts "MDAC_BBOX $bb"
box -60um -10um 60um 260um
drc on
drc style drc(full)
drc check
drc catchup
puts "DRC_COUNT selra_mdac [drc list count total]"
writeall force
quit -noprompt
