# ----------------------------------------------------------------------------
# qvco_core.tcl    QVCO core layout, kit devices and hand wiring
# ----------------------------------------------------------------------------

set out   [file normalize build/layout]
set kit   $env(PDK_ROOT)/ihp-sg13g2
file mkdir $out
cd $out
file delete qvco_core.gds

drc off
units microns
gds readonly true
gds read $kit/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

cellname create qvco_core
load qvco_core
box values 0 0 0 0

# ---------------------------------------------------------------- frames
# Every drawing call takes local coordinates. A frame maps them to the cell
# as x' = ox + sx x and y' = oy + sy y, so one procedure draws a row, its
# mirror across the channel and the mirrored Q core.

set frame {0 0 1 1}

proc frame {ox oy sx sy} {
    set ::frame [list $ox $oy $sx $sy]
}

proc gx {x} { lassign $::frame ox oy sx sy; expr {$ox + $sx * $x} }
proc gy {y} { lassign $::frame ox oy sx sy; expr {$oy + $sy * $y} }

proc rect {layer x1 y1 x2 y2} {
    set a [gx $x1]; set b [gx $x2]; set c [gy $y1]; set d [gy $y2]
    box values [expr {min($a, $b)}] [expr {min($c, $d)}] [expr {max($a, $b)}] [expr {max($c, $d)}]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# ---------------------------------------------------------------- vias
set metal {0 metal1 metal2 metal3 metal4 metal5 metal6}

proc via {level x y} {
    square [lindex $::metal $level] $x $y 0.3
    square [lindex $::metal [expr {$level + 1}]] $x $y 0.3
    square via$level $x $y 0.2
}

# Inner pads of a stack stand alone, so they are grown to the metal minimum area.
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
        if {$level > $from} { square [lindex $::metal $level] $x $y 0.4 }
    }
}

# TopVia1 needs 0.42 um of TopMetal1 around its cut, and TopMetal1 is 1.64 um wide.
proc topvia {x y} {
    square metal5 $x $y 0.8
    square metal6 $x $y 1.64
    square via5 $x $y 0.62
}

# Metal4 at yv up to TopMetal1 at yt. Via4 sits beside TopVia1, not under
# it, on one Metal5 pad.
proc rise {x yv yt} {
    rect metal5 [expr {$x - 0.4}] [expr {min($yv, $yt) - 0.4}] [expr {$x + 0.4}] [expr {max($yv, $yt) + 0.4}]
    topvia $x $yt
    via 4 $x $yv
}

# ---------------------------------------------------------------- drops
# Drops are vertical Metal4 lines from a device terminal to its net's track.
# Every drop is kept in global coordinates for the overlap check at the end.

set drops {}

proc drop {net x y1} {
    set y2 [track $net]
    set over [expr {$y2 < $y1 ? -0.15 : 0.15}]
    rect metal4 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] [expr {$y2 + $over}]
    via 3 $x $y2
    lappend ::drops [list [fullnet $net] [gx $x] [gy $y1] [gy $y2]]
    dict lappend ::tracks [list $::core [expr {$::side * $y2}] [fullnet $net]] [gx $x]
}

proc pin {net layer x y {port 1}} {
    box values [gx $x] [gy $y] [gx $x] [gy $y]
    label $net c $layer
    if {$port} { port make }
}

# ---------------------------------------------------------------- device cells
set made [dict create]

proc device {type args} {
    set key [list $type {*}$args]
    if {[dict exists $::made $key]} { return [dict get $::made $key] }
    set name [magic::gencell_makecell sg13g2::$type {*}$args]
    load $name
    select top cell
    set cell [list $name [box values]]
    load qvco_core
    dict set ::made $key $cell
    return $cell
}

proc place {cell x y} {
    lassign $cell name bbox
    box values 0 0 0 0
    getcell $name child 0 0 parent [gx $x] [gy $y]
}

proc width {cell} {
    lassign [lindex $cell 1] x1 y1 x2 y2
    expr {$x2 - $x1}
}

proc height {cell} {
    lassign [lindex $cell 1] x1 y1 x2 y2
    expr {$y2 - $y1}
}

# A resistor's guard ring is tied to vss at its lower left corner.
proc guard {cell x y} {
    lassign [lindex $cell 1] bx1 by1 bx2 by2
    set xr [expr {$x + $bx1 + 0.46}]
    set yr [expr {$y + $by1 + 0.46}]
    square metal1 $xr $yr 0.3
    stack $xr $yr 1 4
    drop vss $xr $yr
}

# ---------------------------------------------------------------- channel tracks
# Core frame, channel centre at 0, p row above. The n row's own nets mirror
# the p row's, the shared nets have one track each.

set shared {vss 2.8 vctrl 2.1 vb 1.4 b2 0.7 b1 0.0 b0 -0.7 pb2 -1.4 pb1 -2.1 pb0 -2.8}
set own    {c2 3.8 c1 5.0 c0 6.2 g 7.6 s 9.2 t 6.2 r 5.0}
set wide   {g 0.5 s 0.6 t 0.6}

# The bank's plate tracks end at the bank capacitors, so the device source
# t, the varactor node r and the divider supply reuse their heights further
# right, away from the source track.
set fixed  {vdd 3.8}

# Nets of a row: shared ones by name, own ones (s, t, c0 ...) of this side,
# and base@other of the opposite side of the same core. Nets in direct
# (the cross-coupling band's) keep their names and fixed tracks.
set core   i
set side   1
set tracks [dict create]
set direct [dict create]

proc fullnet {net} {
    if {[dict exists $::shared $net] || [dict exists $::direct $net] || [dict exists $::fixed $net]} { return $net }
    set pair [expr {$::side > 0 ? {p n} : {n p}}]
    if {[regexp {^(.*)@other$} $net all base]} {
        set net $base
        set pair [lreverse $pair]
    }
    if {[regexp {^c([0-9])$} $net all bit]} { return c$::core[lindex $pair 0]$bit }
    return $net$::core[lindex $pair 0]
}

# track y of a net in the row's own frame
proc track {net} {
    if {[dict exists $::direct $net]} { return [expr {$::side * [dict get $::direct $net]}] }
    if {[dict exists $::shared $net]} { return [expr {$::side * [dict get $::shared $net]}] }
    if {[dict exists $::fixed $net]} { return [dict get $::fixed $net] }
    if {[regexp {^(.*)@other$} $net all base]} { return [expr {-[dict get $::own $base]}] }
    return [dict get $::own $net]
}

set rowbase  11.5
set capbase  14.5

# ---------------------------------------------------------------- mos with straps
# Fingers are 2 um wide. The kit's Metal2 pads on every source, drain and
# gate contact are left out, since they couple drain, source and gate.
# Each row gets a Metal2 bar for its sources and one for its drains, and a
# Metal1 bar along each row of gate pads, which reaches the gate riser
# through a short Metal2 stub. Metal4 lines on a few strips only (dstrips,
# sstrips) join the rows and leave the device, so that drain and source
# lines never run side by side. A drain named strap rises to the TopMetal1
# strap over the row instead of dropping.

# Finger pitch (l + 0.38 um), row pitch (2.92 um) and gate pad offset
# (1.22 um) are those of the kit generator for 2 um fingers. Its guard ring
# runs 0.46 um inside the cell's edge.

proc mos {type l nf rows xl drain source gate ring dstrips sstrips} {
    set cell [device $type w 2 l $l nf $nf m $rows guard 1 viasrc 0 viadrn 0 viagate 0]
    set half [expr {[width $cell] / 2.0}]
    set x [expr {$xl + $half}]
    set y [expr {$::rowbase + [height $cell] / 2.0}]
    place $cell $x $y

    set pitch [expr {$l + 0.38}]
    set x0 [expr {$x - $nf * $pitch / 2.0}]
    set xn [expr {$x + $nf * $pitch / 2.0}]
    set xg [expr {$xn + 0.8}]
    set top [expr {$y + ($rows - 1) * 1.46}]
    set bottom [expr {$y - ($rows - 1) * 1.46}]

    # gate bars and the gate riser
    for {set row 0} {$row < $rows} {incr row} {
        set yc [expr {$bottom + $row * 2.92}]
        foreach edge {-1.22 1.22} {
            set yp [expr {$yc + $edge}]
            set xp [expr {$xn - $pitch / 2.0}]
            rect metal1 [expr {$x0 + $pitch / 2.0 - 0.215}] [expr {$yp - 0.105}] [expr {$xp + 0.215}] [expr {$yp + 0.105}]
            rect metal2 [expr {$xp - 0.15}] [expr {$yp - 0.12}] [expr {$xg + 0.15}] [expr {$yp + 0.12}]
            square via1 $xp $yp 0.2
        }
    }
    set gbottom [expr {$bottom - 1.22}]
    rect metal2 [expr {$xg - 0.15}] $gbottom [expr {$xg + 0.15}] [expr {$top + 1.22}]
    stack $xg $gbottom 2 4
    drop $gate $xg $gbottom

    # source and drain bars
    for {set row 0} {$row < $rows} {incr row} {
        set yc [expr {$bottom + $row * 2.92}]
        rect metal2 [expr {$x0 - 0.25}] [expr {$yc - 0.6}] [expr {$xn + 0.25}] [expr {$yc - 0.3}]
        rect metal2 [expr {$x0 - 0.25}] [expr {$yc + 0.3}] [expr {$xn + 0.25}] [expr {$yc + 0.6}]
    }
    if {$drain eq $source} {
        rect metal2 [expr {$x0 - 0.55}] [expr {$bottom - 0.6}] [expr {$x0 - 0.25}] [expr {$top + 0.6}]
    }
    for {set strip 0} {$strip <= $nf} {incr strip} {
        set xs [expr {$x0 + $strip * $pitch}]
        if {$strip % 2 == 0} {
            set net $drain; set offset 0.45; set lines $dstrips
        } else {
            set net $source; set offset -0.45; set lines $sstrips
        }
        for {set row 0} {$row < $rows} {incr row} {
            square via1 $xs [expr {$bottom + $row * 2.92 + $offset}] 0.2
        }
        if {$strip ni $lines} continue
        for {set row 0} {$row < $rows} {incr row} {
            stack $xs [expr {$bottom + $row * 2.92 + $offset}] 2 4
        }
        set ytop [expr {$top + $offset}]
        if {$net eq "strap"} {
            rect metal4 [expr {$xs - 0.15}] [expr {$bottom + $offset - 0.15}] [expr {$xs + 0.15}] [expr {$ytop + 0.15}]
            rise $xs $ytop [expr {$ytop - 0.95}]
        } else {
            drop $net $xs [expr {$ytop + 0.15}]
        }
    }

    # guard ring to its net at the lower left corner
    lassign [lindex $cell 1] bx1 by1 bx2 by2
    set xr [expr {$x + $bx1 + 0.46}]
    set yr [expr {$y + $by1 + 0.46}]
    square metal1 $xr $yr 0.3
    stack $xr $yr 1 4
    drop $ring $xr $yr
    return [expr {$xl + [width $cell]}]
}

# ---------------------------------------------------------------- rppd
# Terminals are small Metal2 pads, grown here to the Metal2 minimum area.
# The far terminal steps 0.7 um aside in Metal3 and drops past the near one.

proc rppd {w l xl near far} {
    set cell [device rppd w $w l $l bar 0]
    set half [expr {[width $cell] / 2.0}]
    set x [expr {$xl + $half}]
    set y [expr {$::rowbase + [height $cell] / 2.0}]
    place $cell $x $y
    # terminal pads
    set end [expr {$l / 2.0 + 0.24}]
    square metal2 $x [expr {$y - $end}] 0.4
    square metal2 $x [expr {$y + $end}] 0.4

    stack $x [expr {$y - $end}] 2 4
    drop $near $x [expr {$y - $end}]

    via 2 $x [expr {$y + $end}]
    rect metal3 [expr {$x - 0.15}] [expr {$y + $end - 0.15}] [expr {$x + 0.85}] [expr {$y + $end + 0.15}]
    via 3 [expr {$x + 0.7}] [expr {$y + $end}]
    drop $far [expr {$x + 0.7}] [expr {$y + $end}]

    guard $cell $x $y
    return [expr {$xl + [width $cell]}]
}

# ---------------------------------------------------------------- cap_cmim
# The bottom plate leaves through a Metal5 tab and the top plate through a
# TopMetal1 strip, both on the edge that faces the channel. at names the tap
# positions from the left edge, bottom plate first, or is "reversed" for the
# top plate's tap at the left.

proc cmim {w xl top bottom {at {}}} {
    set cell [device cap_cmim w $w l $w]
    set size [width $cell]
    set x [expr {$xl + $size / 2.0}]
    set y [expr {$::capbase + $size / 2.0}]
    place $cell $x $y
    if {$at eq {}} { set at [list 1.0 [expr {$size - 1.62}]] }
    if {$at eq "reversed"} { set at [list [expr {$size - 1.0}] 1.62] }
    lassign $at xb xt
    set xb [expr {$xl + $xb}]
    set xt [expr {$xl + $xt}]

    rect metal5 [expr {$xb - 0.5}] [expr {$::capbase - 1.0}] [expr {$xb + 0.5}] [expr {$::capbase + 0.1}]
    via 4 $xb [expr {$::capbase - 0.6}]
    drop $bottom $xb [expr {$::capbase - 0.6}]

    if {$top eq "strap"} { return [expr {$xl + $size}] }
    set yt [expr {$::capbase - 2.0}]
    set yv [expr {$yt - 0.95}]
    rect metal6 [expr {$xt - 0.82}] [expr {$yt - 0.82}] [expr {$xt + 0.82}] [expr {$::capbase + 1.6}]
    rise $xt $yv $yt
    drop $top $xt $yv
    return [expr {$xl + $size}]
}

# ---------------------------------------------------------------- one row
# The p row of a core; the n row is its mirror across the channel, less the
# bank switches, which sit in the p row and reach the n side's plates. The
# drain strap runs from the first bank capacitor to the device and covers
# the drain side capacitors only, since it would short any other top plate
# it crossed. Its left end is the coil port. The device sits between the
# drain side and the source side, which keeps t short, and the coil-node
# varactors sit at the left edge, next to the source column.

proc row {} {
    set p $::side
    set x 11.0
    set gap 1.5

    # coil-node varactors
    set x [expr {[mos sg13_lv_pmos 0.15 16 4 $x vctrl vctrl s vctrl {0 16} {}] + $gap}]

    # bank
    foreach bit {2 1 0} nf {29 16 8} {
        if {$p > 0} {
            set last [expr {$nf - 1 + $nf % 2}]
            set x [expr {[mos sg13_lv_nmos 0.13 $nf 1 $x c$bit c$bit@other b$bit vss {0} [list $last]] + $gap}]
        } else {
            set x [expr {$x + [dict get $::switchwidth $bit] + $gap}]
        }
    }
    foreach bit {2 1 0} {
        set x [expr {[rppd 0.5 10 $x c$bit pb$bit] + $gap}]
    }
    set start $x
    foreach bit {2 1 0} w {8.66 6.22 4.52} {
        set x [expr {[cmim $w $x strap c$bit] + $gap}]
    }

    # drain side and device
    set x [expr {[cmim 17.3 $x strap s] + $gap}]
    set x [expr {[rppd 0.5 6.5 $x g vb] + $gap}]
    set left $x
    set x [mos sg13_lv_nmos 0.13 20 2 $x strap t g vss {0 10 20} {5 15}]
    set drain [expr {($left + $x) / 2.0 + 20 * 0.51 / 2.0 + 0.82}]
    rect metal6 $start 15.5 $drain 17.5
    pin [fullnet d] metal6 [expr {$start + 0.5}] 16.5
    set x [expr {$x + $gap}]

    # source side
    set x [expr {[rppd 5 6 $x s t] + $gap}]
    set x [expr {[cmim 25.8 $x t s] + $gap}]
    set x [expr {[cmim 42 $x t r reversed] + $gap}]

    # varactors behind the coupling capacitor and their divider
    set ::varactors $x
    set x [expr {[mos sg13_lv_pmos 0.15 16 6 $x vctrl vctrl r vctrl {0 16} {}] + $gap}]
    set x [expr {[rppd 0.5 9.5 $x vdd r] + $gap}]
    return [rppd 0.5 4 $x r vss]
}

# ---------------------------------------------------------------- the two cores
set corey 62.0
set switchwidth [dict create]
foreach bit {2 1 0} nf {29 16 8} {
    dict set switchwidth $bit [width [device sg13_lv_nmos w 2 l 0.13 nf $nf m 1 guard 1 viasrc 0 viadrn 0 viagate 0]]
}

foreach core {i q} sign {1 -1} {
    foreach side {1 -1} {
        frame 0 [expr {$sign * $corey}] 1 [expr {$sign * $side}]
        set rowend [row]
    }
}
set right [expr {$rowend + 2.0}]

# ---------------------------------------------------------------- columns
# Gate and source nets run down the left edge to the band of cross-coupling
# capacitors, and the shared nets run down the right edge between the two
# channels. I and Q columns alternate, so that both see the same neighbours.

set column [dict create]
foreach net {gip gqp gin gqn sip sqp sin sqn} step {0 1 2 3 4 5 6 7} {
    dict set column $net [expr {1.0 + 1.2 * $step}]
}
foreach net {vss vctrl vb b0 b1 b2 pb0 pb1 pb2 b0n b1n b2n vdd} step {0 1 2 3 4 5 6 7 8 9 10 11 12} {
    dict set column $net [expr {$right + 0.9 * $step}]
}
set band {gip 4.6 gin 3.3 sqn 2.0 sqp 0.7 sip -0.7 sin -2.0 gqn -3.3 gqp -4.6}

# ---------------------------------------------------------------- cross-coupling band
# Upper row: the I gate capacitors, lower row: the Q gate capacitors. Each
# gate has its quadrature capacitor from the other core (I gates take the Q
# sources crossed, Q gates take the I sources straight) and its gm
# enhancement capacitor from the opposite source of its own core. The
# enhancement capacitors sit farthest from the column, which gives every
# gate and source track the same length as its twin in the other core. The
# lower row's enhancement taps sit aside, where the upper row's cross.

set direct $band
set capbase 6.5
set core b
foreach side {1 -1} gates {{gip gin} {gqp gqn}} quadrature {{sqn sqp} {sip sin}} enhance {{sin sip} {sqn sqp}} {
    frame 0 0 1 $side
    set x 11.0
    foreach gate $gates from $quadrature {
        set x [expr {[cmim 10.5 $x $from $gate] + 1.5}]
    }
    set at [expr {$side > 0 ? {} : {1.0 8.0}}]
    foreach gate $gates from $enhance {
        set x [expr {[cmim 12.9 $x $from $gate $at] + 1.5}]
    }
}
set direct [dict create]
frame 0 0 1 1
set side 1

# ---------------------------------------------------------------- band controls
# The three kit inverters sit at the right of the band, one above the other,
# and reach the right column in Metal3.

set lines {}
foreach bit {0 1 2} {
    set x0 [expr {$right - 4.0}]
    set y0 [expr {-7.5 + 5.0 * $bit}]
    box values $x0 $y0 $x0 $y0
    getcell sg13g2_inv_1 child 0 0 parent $x0 $y0
    foreach net [list vss b$bit b${bit}n vdd] dx {1.2 0.47 0.97 1.2} dy {0.0 1.685 2.9 3.78} {
        set x [expr {$x0 + $dx}]
        set y [expr {$y0 + $dy}]
        square metal1 $x $y 0.3
        stack $x $y 1 3
        rect metal3 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {[dict get $column $net] + 0.2}] [expr {$y + 0.2}]
        lappend lines [list $net $y]
    }
}

# ---------------------------------------------------------------- plate dividers
# Each bit's divider sits in the band below the varactors of r, rpa above the
# centre and rpb below it. The pads of the three pairs are staggered by
# 0.75 um, so that every Metal3 line passes the others' pads to the column.

proc divider {l x yc near far} {
    set cell [device rppd w 0.5 l $l bar 0]
    set xc [expr {$x + [width $cell] / 2.0}]
    place $cell $xc $yc
    set end [expr {$l / 2.0 + 0.24}]
    lassign [lindex $cell 1] bx1 by1 bx2 by2
    set xr [expr {$xc + $bx1 + 0.46}]
    set yr [expr {$yc + $by1 + 0.46}]
    square metal2 $xc [expr {$yc - $end}] 0.4
    square metal2 $xc [expr {$yc + $end}] 0.4
    square metal1 $xr $yr 0.3
    foreach net [list $near $far vss] xp [list $xc $xc $xr] yp [list [expr {$yc - $end}] [expr {$yc + $end}] $yr] level {2 2 1} {
        stack $xp $yp $level 3
        rect metal3 [expr {$xp - 0.2}] [expr {$yp - 0.2}] [expr {[dict get $::column $net] + 0.2}] [expr {$yp + 0.2}]
        lappend ::lines [list $net $yp]
    }
}

foreach bit {0 1 2} {
    set x [expr {$varactors + 0.3 + 3.3 * $bit}]
    divider 8 $x [expr {14.0 + 1.5 * $bit}] b${bit}n pb$bit
    divider 12 $x [expr {-16.0 - 1.5 * $bit}] pb$bit vss
}

# ---------------------------------------------------------------- tracks
set origin [list i [list 0 $corey 1 1] q [list 0 -$corey 1 -1] b {0 0 1 1}]
set verticals [dict create]

# Every band track runs to the end of the longest, so that each source and
# gate track has the length of its twin in the other core. The tanks follow
# a source node's capacitance at about 0.2 deg for each fF of difference.
set bandend 0.0
dict for {key xs} $tracks {
    if {[lindex $key 0] eq "b"} { set bandend [expr {max($bandend, [tcl::mathfunc::max {*}$xs])}] }
}

dict for {key xs} $tracks {
    lassign $key core y net
    frame {*}[dict get $origin $core]
    set w 0.4
    if {$core eq "b"} {
        set w 0.5
        lappend xs $bandend
    } elseif {[regexp {^([gst])[iq][pn]$} $net all base]} {
        set w [dict get $wide $base]
        if {$base eq "s"} { lappend xs 0.0 }
    }
    if {[dict exists $column $net]} {
        lappend xs [dict get $column $net]
        dict lappend verticals $net [gy $y]
    }
    set x1 [expr {max(0.0, [tcl::mathfunc::min {*}$xs] - 0.2)}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    rect metal3 $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
    if {$x1 == 0.0} { pin $net metal3 0.2 $y }
}

# ---------------------------------------------------------------- band shields
# A vss line runs between every I and Q track of the band and outside both
# gate tracks, so each track sees one neighbour of its own core and one
# shield, and the cross capacitance that is left is the same for I and Q.
# With I and Q tracks side by side the tanks settled 0.7 deg from quadrature.
set reach [dict create]
dict for {key xs} $tracks {
    lassign $key core y net
    if {$core ne "b"} continue
    lappend xs [dict get $column $net] $bandend
    dict set reach $net [list [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]]
}
set outer 0.65
set shields [list \
    [list gip [expr {[dict get $band gip] + $outer}]] \
    [list gin [expr {([dict get $band gin] + [dict get $band sqn]) / 2.0}] sqn] \
    [list sqp [expr {([dict get $band sqp] + [dict get $band sip]) / 2.0}] sip] \
    [list sin [expr {([dict get $band sin] + [dict get $band gqn]) / 2.0}] gqn] \
    [list gqp [expr {[dict get $band gqp] - $outer}]]]
set tie 0.0
dict for {net span} $reach { set tie [expr {max($tie, [lindex $span 1] + 1.5)}] }

frame 0 0 1 1
set ties {}
foreach shield $shields {
    set y [lindex $shield 1]
    set x1 $tie
    foreach net [lreplace $shield 1 1] { set x1 [expr {min($x1, [lindex [dict get $reach $net] 0])}] }
    rect metal3 $x1 [expr {$y - 0.15}] [expr {$tie + 0.15}] [expr {$y + 0.15}]
    via 3 $tie $y
    lappend ties $y
}
rect metal4 [expr {$tie - 0.15}] [expr {[tcl::mathfunc::min {*}$ties] - 0.15}] [expr {$tie + 0.15}] [expr {[tcl::mathfunc::max {*}$ties] + 0.15}]
lappend drops [list vss $tie [tcl::mathfunc::min {*}$ties] [tcl::mathfunc::max {*}$ties]]

# the tie reaches vss along the shield between gin and sqn
set y [lindex $shields 1 1]
rect metal3 $tie [expr {$y - 0.15}] [dict get $column vss] [expr {$y + 0.15}]
via 3 [dict get $column vss] $y

foreach item $lines {
    lassign $item net y
    dict lappend verticals $net $y
}
dict for {net ys} $verticals {
    set x [dict get $column $net]
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    rect metal4 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
    foreach y $ys { via 3 $x $y }
    lappend drops [list $net $x $y1 $y2]
    if {$x > $right - 1.0} { pin $net metal4 $x $y2 [expr {$net in {vss vctrl vb b0 b1 b2 vdd}}] }
}

# ---------------------------------------------------------------- overlap check
set clashes 0
foreach a $drops {
    lassign $a na xa ya1 ya2
    foreach b $drops {
        lassign $b nb xb yb1 yb2
        if {$na eq $nb || abs($xa - $xb) >= 0.5} continue
        if {max($ya1, $ya2) < min($yb1, $yb2) || max($yb1, $yb2) < min($ya1, $ya2)} continue
        puts "clash: $na and $nb at x = $xa and $xb"
        incr clashes
    }
}
if {$clashes > 0} {
    puts stderr "$clashes Metal4 lines of different nets overlap"
    exit 1
}

# ---------------------------------------------------------------- write
select top cell
puts "qvco_core: [box values] um"
# The library read brings every standard cell along, so the cells that the
# core does not use are dropped before the .mag files are written.
set used [list qvco_core {*}[cellname list children qvco_core]]
foreach cell [cellname list allcells] {
    if {$cell ni $used} { catch {cellname delete $cell} }
}
writeall force
gds write qvco_core.gds

# Magic's GDS output leaves out EXTBlock (111/0) on rppd and rhigh, and nSD
# (7/0) on rhigh, which the kit's decks need for the devices. They are added
# to every such cell as the resistors' bodies and heads grown by 0.18 um,
# closed over the gaps between the strips of one cell.
exec python3 - << {
import klayout.db as db
layout = db.Layout()
layout.read("qvco_core.gds")
poly, marker, block, nsd = (layout.layer(n, 0) for n in (5, 128, 111, 7))
for cell in layout.each_cell():
    if cell.name.startswith(("rppd", "rhigh")):
        body = db.Region(cell.shapes(marker))
        heads = db.Region(cell.shapes(poly)).interacting(body)
        cover = (body + heads).merged().sized(180).sized(300).sized(-300)
        cell.shapes(block).insert(cover)
        if cell.name.startswith("rhigh"):
            cell.shapes(nsd).insert(cover)
layout.write("qvco_core.gds")
}
quit -noprompt
