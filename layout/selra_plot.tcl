# ----------------------------------------------------------------------
# selra_plot.tcl    Layout picture of the MDAC core
# ----------------------------------------------------------------------

set scale 4.0
set out selra_mdac_layout

# ---- flatten ----
# Magic's own pnm plot draws no layer colours without a display, so the
# flattened cell is read back and painted here, bottom layer first
load selra_mdac -silent
select top cell
flatten -nolabels ${out}_flat
load ${out}_flat -silent
save ${out}_flat

# ---- layers and colours (r g b), in painting order ----
set layers {
    nwell        {222 236 196}
    pwell        {240 240 240}
    ndiff        {64 160 64}
    pdiff        {150 110 40}
    psubdiff     {120 190 120}
    nsubdiff     {190 160 110}
    poly         {200 40 40}
    nmos         {200 40 40}
    nmoslvt      {200 40 40}
    pmos         {200 40 40}
    pmoslvt      {200 40 40}
    ppolyres     {230 120 60}
    metal1       {70 100 220}
    metal2       {200 70 200}
    metal3       {40 180 190}
    mimcap       {120 70 30}
    metal4       {250 170 40}
    mimcapcontact {250 170 40}
}
set draw {}
foreach {l c} $layers { dict set draw $l [binary format c3 $c] }

# ---- read the rectangles (5 nm units) ----
set rects {}
set xmin 1e9; set ymin 1e9; set xmax -1e9; set ymax -1e9
set f [open ${out}_flat.mag r]
set layer ""
while {[gets $f line] >= 0} {
    if {[regexp {^<< (\S+) >>} $line -> layer]} continue
    if {![dict exists $draw $layer] || ![string match "rect *" $line]} continue
    lassign $line - x1 y1 x2 y2
    lappend rects $layer $x1 $y1 $x2 $y2
    set xmin [expr {min($xmin, $x1)}]; set xmax [expr {max($xmax, $x2)}]
    set ymin [expr {min($ymin, $y1)}]; set ymax [expr {max($ymax, $y2)}]
}
close $f

# ---- paint ----
set k [expr {$scale * 0.005}]
set w [expr {int(ceil(($xmax - $xmin) * $k)) + 1}]
set h [expr {int(ceil(($ymax - $ymin) * $k)) + 1}]
set white [binary format c3 {255 255 255}]
set img [lrepeat $h [string repeat $white $w]]
foreach {l c} $layers {
    set px [dict get $draw $l]
    foreach {rl x1 y1 x2 y2} $rects {
        if {$rl ne $l} continue
        set c0 [expr {int(($x1 - $xmin) * $k)}]
        set c1 [expr {max($c0 + 1, int(($x2 - $xmin) * $k))}]
        set r0 [expr {$h - int(($y2 - $ymin) * $k) - 1}]
        set r1 [expr {$h - int(($y1 - $ymin) * $k) - 1}]
        set run [string repeat $px [expr {$c1 - $c0}]]
        for {set r [expr {max($r0, 0)}]} {$r < min($r1 + 1, $h)} {incr r} {
            lset img $r [string replace [lindex $img $r] [expr {3 * $c0}] [expr {3 * $c1 - 1}] $run]
        }
    }
}

# ---- write ----
set f [open ${out}.ppm w]
fconfigure $f -translation binary
puts -nonewline $f "P6\n$w $h\n255\n"
foreach row $img { puts -nonewline $f $row }
close $f
exec convert -comment "made by layout/selra_plot.tcl (make plot)" ${out}.ppm \
    -define png:exclude-chunks=date,time ${out}.png
puts "PLOT ${out}.png ${w} x ${h}"
quit -noprompt
