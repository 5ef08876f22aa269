# ============================================================================
# mdac1_core.tcl
# Layout of the first-stage MDAC core
# ============================================================================

# ----------------------------------------------------------------------------
# Drawing primitives (microns)
# ----------------------------------------------------------------------------

proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# metal levels by number, 6 being TopMetal1
proc metal {level} {
    return [lindex {none metal1 metal2 metal3 metal4 metal5 metal6} $level]
}

# wire centred on a line, width w
proc hwire {level y x1 x2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect [metal $level] $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {level x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect [metal $level] [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# One cut between level and level + 1. The pads carry the 0.05 end caps
# along x and stay inside a 0.21 track along y.
proc via {level x y} {
    if {$level == 5} {
        rect via5   [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        rect metal6 [expr {$x - 0.85}] [expr {$y - 0.85}] [expr {$x + 0.85}] [expr {$y + 0.85}]
        return
    }
    if {$level == 3} {
        lappend ::via3_points [list $x $y]
    }
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    foreach m [list $level [expr {$level + 1}]] {
        rect [metal $m] [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    }
}

# via stack from level a up to level b; the landings in between are
# widened to the minimum metal area
proc stack {a b x y} {
    for {set m $a} {$m < $b} {incr m} {
        via $m $x $y
        if {$m > $a} {
            rect [metal $m] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
}

# port label on metal, in the cell being edited
proc pin {name level x1 y1 x2 y2} {
    rect [metal $level] $x1 $y1 $x2 $y2
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    label $name c [metal $level]
    port make
}

# net name on metal that is not a port
proc name_net {name level x1 y1 x2 y2} {
    rect [metal $level] $x1 $y1 $x2 $y2
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name c [metal $level]
}

# place a cell with its origin at x y
proc place {cell name x y {orient 0}} {
    set x [snap $x]
    set y [snap $y]
    box ${x}um ${y}um ${x}um ${y}um
    set inst [getcell $cell $orient child 0 0 parent ${x}um ${y}um]
    identify $name
    return $name
}

proc new_cell {name} {
    load $name -silent
    box 0um 0um 0um 0um
    set ::via3_points {}
}

# ----------------------------------------------------------------------------
# Taps
# ----------------------------------------------------------------------------

# substrate tie, at least 0.36 wide
proc ptap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}

# n-well tie; the well itself is drawn by the caller
proc ntap {x1 y1 x2 y2} {
    rect nsd $x1 $y1 $x2 $y2
    rect nsc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}

# ----------------------------------------------------------------------------
# Transistor with its finger straps
# ----------------------------------------------------------------------------

# The generator's own vias break the Metal2 rules on narrow devices, so
# it draws bare fingers and the straps are added here: drain and source
# bars on Metal3 under the device, a gate bar above it. w is per finger.
proc mos {type w l nf} {
    global mos_geometry
    set tag [string map {. p} "${type}_w${w}_l${l}_nf${nf}"]
    if {[info exists mos_geometry($tag,pitch)]} {
        return $tag
    }
    if {$type eq "n"} {
        set device sg13g2::sg13_lv_nmos
    } else {
        set device sg13g2::sg13_lv_pmos
    }
    set gates [expr {$nf > 1 ? 1 : 0}]
    set core [magic::gencell_makecell $device w $w l $l nf $nf m 1 guard 0 \
        topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 conn_gates $gates]

    new_cell $tag
    place $core core 0 0

    set pitch [expr {$l + 0.38}]
    set bottom [expr {-$w / 2.0 - 0.095}]
    set top [expr {$w / 2.0 - 0.095}]
    set drain_y [expr {$bottom - 0.75}]
    set source_y [expr {$bottom - 1.25}]
    set via_y [expr {$bottom - 0.2}]
    set gate_y [expr {$top + 0.275}]

    # source and drain strips
    set drains {}
    set sources {}
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {($i - $nf / 2.0) * $pitch}]
        rect metal1 [expr {$x - 0.13}] [expr {$bottom - 0.35}] [expr {$x + 0.13}] [expr {$top - 0.07}]
        rect via1 [expr {$x - 0.1}] [expr {$via_y - 0.1}] [expr {$x + 0.1}] [expr {$via_y + 0.1}]
        if {$i % 2 == 0} {
            set end $drain_y
            lappend drains $x
        } else {
            set end $source_y
            lappend sources $x
        }
        rect metal2 [expr {$x - 0.12}] [expr {$end - 0.15}] [expr {$x + 0.12}] [expr {$via_y + 0.15}]
        rect via2 [expr {$x - 0.1}] [expr {$end - 0.1}] [expr {$x + 0.1}] [expr {$end + 0.1}]
    }
    hwire 3 $drain_y [expr {[lindex $drains 0] - 0.3}] [expr {[lindex $drains end] + 0.3}] 0.28
    hwire 3 $source_y [expr {[lindex $sources 0] - 0.3}] [expr {[lindex $sources end] + 0.3}] 0.28

    # gates, with pads large enough for the minimum-area rules
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        set x [expr {($i + 0.5 - $nf / 2.0) * $pitch}]
        lappend gates $x
        rect via1 [expr {$x - 0.1}] [expr {$gate_y - 0.1}] [expr {$x + 0.1}] [expr {$gate_y + 0.1}]
        rect via2 [expr {$x - 0.1}] [expr {$gate_y - 0.1}] [expr {$x + 0.1}] [expr {$gate_y + 0.1}]
    }
    set g1 [expr {[lindex $gates 0] - 0.3}]
    set g2 [expr {[lindex $gates end] + 0.3}]
    foreach m {1 2 3} {
        rect [metal $m] $g1 [expr {$top + 0.125}] $g2 [expr {$top + 0.425}]
    }

    set mos_geometry($tag,pitch) $pitch
    set mos_geometry($tag,drains) $drains
    set mos_geometry($tag,sources) $sources
    set mos_geometry($tag,gates) $gates
    set mos_geometry($tag,drain_y) $drain_y
    set mos_geometry($tag,source_y) $source_y
    set mos_geometry($tag,gate_y) $gate_y
    set mos_geometry($tag,top) $top
    set mos_geometry($tag,bottom) $bottom
    return $tag
}

# Interdigitated pair in one diffusion, pattern giving the gate (A or B)
# of each finger. Every drain strip must lie between fingers of the same
# gate, because A and B have separate drain bars.
proc mos_pattern {type w l pattern} {
    global mos_geometry
    set tag [string map {. p} "${type}_w${w}_l${l}_$pattern"]
    if {[info exists mos_geometry($tag,pitch)]} {
        return $tag
    }
    set nf [string length $pattern]
    set device [expr {$type eq "n" ? "sg13g2::sg13_lv_nmos" : "sg13g2::sg13_lv_pmos"}]
    set core [magic::gencell_makecell $device w $w l $l nf $nf m 1 guard 0 \
        topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 conn_gates 0]

    new_cell $tag
    place $core core 0 0
    set pitch [expr {$l + 0.38}]
    set bottom [expr {-$w / 2.0 - 0.095}]
    set top [expr {$w / 2.0 - 0.095}]
    set via_y [expr {$bottom - 0.2}]
    set y(A) [expr {$bottom - 0.75}]
    set y(B) [expr {$bottom - 1.25}]
    set y(S) [expr {$bottom - 1.75}]
    set strips(A) {}
    set strips(B) {}
    set strips(S) {}

    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {($i - $nf / 2.0) * $pitch}]
        if {$i % 2 == 1} {
            set name S
        } else {
            set left [string index $pattern [expr {$i - 1}]]
            set right [string index $pattern $i]
            if {$left ne "" && $right ne "" && $left ne $right} {
                error "mos_pattern: drain strip $i lies between $left and $right"
            }
            set name [expr {$left ne "" ? $left : $right}]
        }
        lappend strips($name) $x
        rect metal1 [expr {$x - 0.13}] [expr {$bottom - 0.35}] [expr {$x + 0.13}] [expr {$top - 0.07}]
        rect via1 [expr {$x - 0.1}] [expr {$via_y - 0.1}] [expr {$x + 0.1}] [expr {$via_y + 0.1}]
        rect metal2 [expr {$x - 0.12}] [expr {$y($name) - 0.15}] [expr {$x + 0.12}] [expr {$via_y + 0.15}]
        rect via2 [expr {$x - 0.1}] [expr {$y($name) - 0.1}] [expr {$x + 0.1}] [expr {$y($name) + 0.1}]
    }
    foreach name {A B S} {
        hwire 3 $y($name) [expr {[lindex $strips($name) 0] - 0.3}] [expr {[lindex $strips($name) end] + 0.3}] 0.28
    }

    # gate pads, Metal2 risers to the bar of each name
    set gy(A) [expr {$top + 0.275}]
    set gy(B) [expr {$top + 0.875}]
    set gates(A) {}
    set gates(B) {}
    for {set i 0} {$i < $nf} {incr i} {
        set x [expr {($i + 0.5 - $nf / 2.0) * $pitch}]
        set name [string index $pattern $i]
        lappend gates($name) $x
        rect metal1 [expr {$x - 0.2}] [expr {$top + 0.125}] [expr {$x + 0.2}] [expr {$top + 0.425}]
        rect via1 [expr {$x - 0.1}] [expr {$gy(A) - 0.1}] [expr {$x + 0.1}] [expr {$gy(A) + 0.1}]
        rect metal2 [expr {$x - 0.2}] [expr {$top + 0.095}] [expr {$x + 0.2}] [expr {$gy($name) + 0.18}]
        rect via2 [expr {$x - 0.1}] [expr {$gy($name) - 0.1}] [expr {$x + 0.1}] [expr {$gy($name) + 0.1}]
    }
    foreach name {A B} {
        hwire 3 $gy($name) [expr {[lindex $gates($name) 0] - 0.3}] [expr {[lindex $gates($name) end] + 0.3}] 0.3
    }

    set mos_geometry($tag,pitch) $pitch
    set mos_geometry($tag,bottom) $bottom
    set mos_geometry($tag,top) $top
    foreach name {A B S} {
        set mos_geometry($tag,strips$name) $strips($name)
        set mos_geometry($tag,y$name) $y($name)
    }
    foreach name {A B} {
        set mos_geometry($tag,gates$name) $gates($name)
        set mos_geometry($tag,gy$name) $gy($name)
    }
    return $tag
}

# ----------------------------------------------------------------------------
# Placement and channel wiring
# ----------------------------------------------------------------------------

# Place a transistor so that the bottom of its diffusion sits at row_y
# (upright) or the top of it does (orient v, bars above). Returns the
# terminal bars {y x1 x2} of d, s and g in absolute coordinates.
proc dev {name cell x row_y {orient 0}} {
    global mos_geometry
    set bottom $mos_geometry($cell,bottom)
    if {$orient eq "v"} {
        set origin [expr {$row_y + $bottom}]
        set sign -1
    } else {
        set origin [expr {$row_y - $bottom}]
        set sign 1
    }
    place $cell $name $x $origin $orient
    set drains $mos_geometry($cell,drains)
    set sources $mos_geometry($cell,sources)
    set gates $mos_geometry($cell,gates)
    set result [dict create]
    dict set result d [list [expr {$origin + $sign * $mos_geometry($cell,drain_y)}] \
        [expr {$x + [lindex $drains 0] - 0.3}] [expr {$x + [lindex $drains end] + 0.3}]]
    dict set result s [list [expr {$origin + $sign * $mos_geometry($cell,source_y)}] \
        [expr {$x + [lindex $sources 0] - 0.3}] [expr {$x + [lindex $sources end] + 0.3}]]
    dict set result g [list [expr {$origin + $sign * $mos_geometry($cell,gate_y)}] \
        [expr {$x + [lindex $gates 0] - 0.3}] [expr {$x + [lindex $gates end] + 0.3}]]
    dict set result top [expr {$origin + $sign * ($mos_geometry($cell,top) + 0.425)}]
    return $result
}

# Metal4 jumper with a via to Metal3 at each end
proc jump {x y1 y2} {
    vwire 4 $x $y1 $y2
    via 3 $x $y1
    via 3 $x $y2
}

# jumper from a terminal bar of a placed device to a track, at offset
# dx from the bar's centre
proc link {terminal dx track_y} {
    lassign $terminal y x1 x2
    jump [expr {($x1 + $x2) / 2.0 + $dx}] $y $track_y
}

# tap tie: Metal1 up to Metal4, then down or up to a track
proc tie {x y track_y} {
    stack 1 4 $x $y
    vwire 4 $x $y $track_y
    via 3 $x $track_y
}

# Metal3 track
proc track {y x1 x2} {
    hwire 3 $y $x1 $x2
}

# Metal3 track just long enough for the vias already placed on it
proc track_span {y} {
    set xs {}
    foreach point $::via3_points {
        lassign $point x py
        if {abs($py - $y) < 0.001} {
            lappend xs $x
        }
    }
    set xs [lsort -real $xs]
    set x1 [expr {[lindex $xs 0] - 0.15}]
    set x2 [expr {max([lindex $xs end] + 0.15, $x1 + 0.5)}]
    hwire 3 $y $x1 $x2
}

# Metal4 stub from a terminal bar to y, ending in a port or a later via
proc stub {terminal dx y} {
    lassign $terminal ty x1 x2
    set x [expr {($x1 + $x2) / 2.0 + $dx}]
    vwire 4 $x $ty $y
    via 3 $x $ty
    return $x
}

# ----------------------------------------------------------------------------
# Levels of the sampling band
# ----------------------------------------------------------------------------

# Capacitor row at y = 0, channels A, B and D above it with the switch
# rows between them, channels E and F below. The vss lines (shield,
# guard) keep the p and n sides of each sensitive pair alike.

set plate_via_top      6.2
set plate_via_bottom  -6.2
set nmos_row          15.5
set pmos_row          23.45
set bottom_row       -13.64

set index 0
foreach net {cs cfp cfn shield outp shield3 outn shield2 vrefn inp inn} {
    set chan_a($net) [expr {7.6 + 0.6 * $index}]
    incr index
}
set index 0
foreach net {vss gp vdda gn vrefp bh} {
    set chan_b($net) [expr {18.6 + 0.6 * $index}]
    incr index
}
set index 0
foreach net {ph ph_b ps ps_b vdda vcm inp inn vss gp gn bh bs br pr pr_b} {
    set chan_d($net) [expr {26.6 + 0.6 * $index}]
    incr index
}
set index 0
foreach net {sump vss sumn vcmx latp guard latn guard2} {
    set chan_e($net) [expr {-7.6 - 0.6 * $index}]
    incr index
}
set index 0
foreach net {pse vss} {
    set chan_f($net) [expr {-16.64 - 0.6 * $index}]
    incr index
}

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------

proc mim {size} {
    global mim_cells
    if {[info exists mim_cells($size)]} {
        return $mim_cells($size)
    }
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $size l $size]
    # The generator leaves out the TopVia1 of a plate under 1.64 um, so one
    # cut is added here at the 0.36 um MIM enclosure.
    if {$size < 1.64} {
        load $cell
        rect mimcc -0.57 -0.57 0.57 0.57
    }
    set mim_cells($size) $cell
    return $cell
}

# ----------------------------------------------------------------------------
# compnet: comparator sampling network
# ----------------------------------------------------------------------------

# Two halves, p then n, 12.8 um apart. Ca is the 4.03 um plate in the
# middle of each half and the two Cb plates flank it. The bottom plates
# go up to the switches, the top plates down to the bottom-plate switch.
proc compnet_cell {} {
    global nmos_row pmos_row bottom_row plate_via_top plate_via_bottom
    global chan_a chan_b chan_d chan_e chan_f
    set ca [mim 4.03]
    set cb [mim 1.39]
    set sample [mos n 0.5 0.13 1]
    set reset [mos n 2 0.13 1]
    set flip_n [mos n 0.5 0.13 1]
    set flip_p [mos p 1 0.13 1]
    set bottom [mos n 0.3 0.13 1]

    new_cell compnet
    set width 25.6
    set stub_top [expr {$chan_d(vdda) + 0.2}]

    foreach side {p n} x0 {0 12.8} {
        set in [expr {$side eq "p" ? "inp" : "inn"}]

        # capacitors: flip1, Ca, flip2
        place $cb c_flip1$side [expr {$x0 + 1.6}] 0
        place $ca c_a$side [expr {$x0 + 6.3}] 0
        place $cb c_flip2$side [expr {$x0 + 11.0}] 0

        # top plates joined on TopMetal1 and taken down to the latch side
        rect metal6 [expr {$x0 + 0.78}] -0.82 [expr {$x0 + 11.82}] 0.82
        rect metal6 [expr {$x0 + 5.3}] [expr {$plate_via_bottom + 0.5}] [expr {$x0 + 7.3}] 0
        via 5 [expr {$x0 + 6.3}] $plate_via_bottom
        via 4 [expr {$x0 + 6.3}] $plate_via_bottom
        vwire 4 [expr {$x0 + 6.3}] $plate_via_bottom $chan_e(lat$side)
        via 3 [expr {$x0 + 6.3}] $chan_e(lat$side)

        # bottom plates up to channel A
        foreach x {1.6 6.3 11.0} net [list flip1 plate flip2] {
            set xa [expr {$x0 + $x}]
            rect metal5 [expr {$xa - 0.3}] 0 [expr {$xa + 0.3}] [expr {$plate_via_top + 0.3}]
            via 4 $xa $plate_via_top
            set level [dict get {flip1 cfp plate cs flip2 cfn} $net]
            vwire 4 $xa $plate_via_top $chan_a($level)
            via 3 $xa $chan_a($level)
        }

        # input switch, plate and flip switches to vrefn
        set m1 [dev x${side}_sample $sample [expr {$x0 + 2.6}] $nmos_row]
        set m3 [dev x${side}_reset $reset [expr {$x0 + 5.2}] $nmos_row]
        set m8 [dev x${side}_flip1d $flip_n [expr {$x0 + 8.0}] $nmos_row]
        set m10 [dev x${side}_flip2d $flip_n [expr {$x0 + 10.8}] $nmos_row]
        link [dict get $m1 d] -0.1 $chan_a(cs)
        link [dict get $m1 s] 0.1 $chan_a($in)
        link [dict get $m3 d] -0.1 $chan_a(cs)
        link [dict get $m3 s] 0.1 $chan_a(vrefn)
        link [dict get $m8 d] -0.1 $chan_a(cfp)
        link [dict get $m8 s] 0.1 $chan_a(vrefn)
        link [dict get $m10 d] -0.1 $chan_a(cfn)
        link [dict get $m10 s] 0.1 $chan_a(vrefn)
        link [dict get $m1 g] 0 $chan_b(g$side)
        stub [dict get $m3 g] 0 $chan_d(ph)
        via 3 [expr {$x0 + 5.2}] $chan_d(ph)
        set stubs(d1$side) [stub [dict get $m8 g] 0 $stub_top]
        set stubs(d2$side) [stub [dict get $m10 g] 0 $stub_top]

        # flip switches to vrefp
        set m7 [dev x${side}_flip1u $flip_p [expr {$x0 + 3.8}] $pmos_row]
        set m9 [dev x${side}_flip2u $flip_p [expr {$x0 + 9.4}] $pmos_row]
        link [dict get $m7 d] -0.05 $chan_a(cfp)
        link [dict get $m7 s] 0.1 $chan_b(vrefp)
        link [dict get $m9 d] -0.05 $chan_a(cfn)
        link [dict get $m9 s] 0.1 $chan_b(vrefp)
        set stubs(u1$side) [stub [dict get $m7 g] 0 $stub_top]
        set stubs(u2$side) [stub [dict get $m9 g] 0 $stub_top]
        rect nwell [expr {$x0 + 2.8}] [expr {$pmos_row - 0.45}] [expr {$x0 + 10.4}] [expr {$pmos_row + 1.45}]
        ntap [expr {$x0 + 6.4}] [expr {$pmos_row - 0.05}] [expr {$x0 + 6.8}] [expr {$pmos_row + 1.05}]
        tie [expr {$x0 + 6.6}] [expr {$pmos_row + 0.5}] $chan_b(vdda)

        # bottom-plate switch, flipped, gate down to pse
        set m5 [dev x${side}_bottom $bottom [expr {$x0 + 5.0}] $bottom_row v]
        link [dict get $m5 d] -0.1 $chan_e(lat$side)
        link [dict get $m5 s] 0.1 $chan_e(vcmx)
        link [dict get $m5 g] 0 $chan_f(pse)

        # substrate ties of the switch rows
        set xt [expr {$x0 + ($side eq "p" ? -0.2 : 0.0)}]
        ptap [expr {$xt - 0.2}] $nmos_row [expr {$xt + 0.2}] [expr {$nmos_row + 1.0}]
        tie $xt [expr {$nmos_row + 0.5}] $chan_b(vss)
    }

    # vss spine down the left edge to the bottom-plate row tie
    ptap -0.4 [expr {$bottom_row - 0.6}] 0.0 [expr {$bottom_row + 0.4}]
    stack 1 4 -0.2 [expr {$bottom_row - 0.1}]
    vwire 4 -0.2 [expr {$bottom_row - 0.1}] $chan_b(vss)
    foreach level {vss guard guard2} {
        via 3 -0.2 $chan_e($level)
    }

    # tracks across the cell
    set x1 -0.5
    set x2 [expr {$width - 0.3}]
    foreach net {vrefn inp inn} {
        track $chan_a($net) $x1 $x2
    }
    foreach side {p n} x0 {0 12.8} {
        foreach level {cs cfp cfn} {
            track $chan_a($level) [expr {$x0 + 0.9}] [expr {$x0 + 12.0}]
        }
    }
    foreach net {vss gp gn vdda vrefp} {
        track $chan_b($net) $x1 $x2
    }
    track $chan_d(ph) $x1 $x2
    foreach net {vcmx vss latp guard latn guard2} {
        track $chan_e($net) $x1 $x2
    }
    track $chan_f(pse) $x1 $x2

    # ports, for checking the cell on its own
    pin inp 3 $x1 [expr {$chan_a(inp) - 0.15}] [expr {$x1 + 0.4}] [expr {$chan_a(inp) + 0.15}]
    pin inn 3 $x1 [expr {$chan_a(inn) - 0.15}] [expr {$x1 + 0.4}] [expr {$chan_a(inn) + 0.15}]
    pin vrefn 3 $x1 [expr {$chan_a(vrefn) - 0.15}] [expr {$x1 + 0.4}] [expr {$chan_a(vrefn) + 0.15}]
    pin vss 3 $x1 [expr {$chan_b(vss) - 0.15}] [expr {$x1 + 0.4}] [expr {$chan_b(vss) + 0.15}]
    pin gp 3 $x1 [expr {$chan_b(gp) - 0.15}] [expr {$x1 + 0.4}] [expr {$chan_b(gp) + 0.15}]
    pin gn 3 $x1 [expr {$chan_b(gn) - 0.15}] [expr {$x1 + 0.4}] [expr {$chan_b(gn) + 0.15}]
    pin vdda 3 $x1 [expr {$chan_b(vdda) - 0.15}] [expr {$x1 + 0.4}] [expr {$chan_b(vdda) + 0.15}]
    pin vrefp 3 $x1 [expr {$chan_b(vrefp) - 0.15}] [expr {$x1 + 0.4}] [expr {$chan_b(vrefp) + 0.15}]
    pin ph 3 $x1 [expr {$chan_d(ph) - 0.15}] [expr {$x1 + 0.4}] [expr {$chan_d(ph) + 0.15}]
    pin vcmx 3 $x1 [expr {$chan_e(vcmx) - 0.15}] [expr {$x1 + 0.4}] [expr {$chan_e(vcmx) + 0.15}]
    pin latp 3 $x1 [expr {$chan_e(latp) - 0.15}] [expr {$x1 + 0.4}] [expr {$chan_e(latp) + 0.15}]
    pin latn 3 $x1 [expr {$chan_e(latn) - 0.15}] [expr {$x1 + 0.4}] [expr {$chan_e(latn) + 0.15}]
    pin pse 3 $x1 [expr {$chan_f(pse) - 0.15}] [expr {$x1 + 0.4}] [expr {$chan_f(pse) + 0.15}]
    foreach name {d1p d2p u1p u2p d1n d2n u1n u2n} {
        set x $stubs($name)
        pin $name 4 [expr {$x - 0.15}] [expr {$stub_top - 0.4}] [expr {$x + 0.15}] $stub_top
    }
    return [array get stubs]
}

# ----------------------------------------------------------------------------
# bootstrap: clock-bootstrapped gate drive
# ----------------------------------------------------------------------------

# NMOS row over channel 0, PMOS row over channel 1, gate lines of the
# PMOS row in channel 2 and the 22 um capacitor on top. Connections
# between channels run in four columns at each side. Every port leaves
# the bottom edge on Metal4.
proc bootstrap_cell {} {
    global bootstrap_ports
    set cap [mim 22]
    set n05 [mos n 0.5 0.13 1]
    set n1 [mos n 1 0.13 1]
    set n2 [mos n 2 0.13 1]
    set n03 [mos n 0.3 0.13 1]
    set n03long [mos n 0.3 2 1]
    set n25 [mos n 2.5 0.13 2]
    set n3 [mos n 3 0.13 2]
    set p1 [mos p 1 0.13 1]
    set p2 [mos p 2 0.13 1]
    set p05 [mos p 0.5 0.13 1]
    set p03 [mos p 0.3 0.5 1]

    new_cell bootstrap
    set row_n 6.7
    set row_p 16.25
    set index 0
    foreach net {bot x in gate mid slow release vss} {
        set c0($net) [expr {$row_n - 1.9 - 0.6 * $index}]
        incr index
    }
    set index 0
    foreach net {ph gate release vdda ph_b top x} {
        set c1($net) [expr {$row_n + 4.1 + 0.6 * $index}]
        incr index
    }
    set index 0
    foreach net {gate x ph} {
        set c2($net) [expr {$row_p + 3.1 + 0.6 * $index}]
        incr index
    }
    set plate_bottom 22.15

    # NMOS row
    set m9 [dev xm9 $n3 3.5 $row_n]
    set m8 [dev xm8 $n25 5.9 $row_n]
    set m6 [dev xm6 $n2 8.1 $row_n]
    set m5 [dev xm5 $n05 10.0 $row_n]
    set m4 [dev xm4 $n05 11.9 $row_n]
    set m7 [dev xm7 $n1 13.8 $row_n]
    set m10 [dev xm10 $n03 15.7 $row_n]
    set m12 [dev xm12 $n03long 18.2 $row_n]
    link [dict get $m9 d] -0.6 $c0(mid)
    link [dict get $m9 s] 0.1 $c0(vss)
    link [dict get $m8 d] -0.6 $c0(gate)
    link [dict get $m8 s] 0.1 $c0(mid)
    link [dict get $m6 d] -0.1 $c0(in)
    link [dict get $m6 s] 0.1 $c0(bot)
    link [dict get $m5 d] -0.1 $c0(x)
    link [dict get $m5 s] 0.1 $c0(bot)
    link [dict get $m4 d] -0.1 $c0(x)
    link [dict get $m4 s] 0.1 $c0(bot)
    link [dict get $m7 d] -0.1 $c0(bot)
    link [dict get $m7 s] 0.1 $c0(vss)
    link [dict get $m10 d] -0.1 $c0(release)
    link [dict get $m10 s] 0.1 $c0(slow)
    link [dict get $m12 d] 0.0 $c0(slow)
    link [dict get $m12 s] 0.0 $c0(vss)
    link [dict get $m9 g] 0 $c1(ph_b)
    link [dict get $m8 g] 0 $c1(vdda)
    link [dict get $m6 g] 0 $c1(gate)
    link [dict get $m5 g] 0 $c1(gate)
    link [dict get $m4 g] 0 $c1(ph)
    link [dict get $m7 g] 0 $c1(release)
    link [dict get $m10 g] 0 $c1(ph)
    link [dict get $m12 g] 0 $c1(vdda)
    ptap 8.85 $row_n 9.25 [expr {$row_n + 1.0}]
    tie 9.05 [expr {$row_n + 0.5}] $c0(vss)

    # PMOS row: M1 and M2 in the well of the boosted plate, M3 and M11 in vdda
    set m2 [dev xm2 $p2 4.6 $row_p]
    set m1 [dev xm1 $p1 7.0 $row_p]
    set m3 [dev xm3 $p05 12.0 $row_p]
    set m11 [dev xm11 $p03 14.4 $row_p]
    link [dict get $m2 d] -0.1 $c1(gate)
    link [dict get $m2 s] 0.1 $c1(top)
    link [dict get $m1 d] -0.1 $c1(top)
    link [dict get $m1 s] 0.1 $c1(vdda)
    link [dict get $m3 d] -0.1 $c1(x)
    link [dict get $m3 s] 0.1 $c1(vdda)
    link [dict get $m11 d] -0.1 $c1(release)
    link [dict get $m11 s] 0.1 $c1(vdda)
    link [dict get $m2 g] 0 $c2(x)
    link [dict get $m1 g] 0 $c2(gate)
    link [dict get $m3 g] 0 $c2(ph)
    link [dict get $m11 g] 0 $c2(ph)
    rect nwell 3.6 [expr {$row_p - 0.45}] 8.0 [expr {$row_p + 2.45}]
    ntap 5.6 [expr {$row_p - 0.05}] 6.0 [expr {$row_p + 1.05}]
    tie 5.8 [expr {$row_p + 0.5}] $c1(top)
    rect nwell 11.0 [expr {$row_p - 0.45}] 15.8 [expr {$row_p + 0.95}]
    ntap 12.9 [expr {$row_p - 0.05}] 13.3 [expr {$row_p + 0.55}]
    tie 13.1 [expr {$row_p + 0.25}] $c1(vdda)

    # capacitor; the top plate comes down on TopMetal1 past the bottom
    # plate to a TopVia1 at 0.7 um from it, and the bottom plate reaches
    # its Via4 on a tab, because no via may touch the plate near the MIM
    place $cap xc1 11.6 [expr {$plate_bottom + 11.6}]
    set landing [expr {$plate_bottom - 1.01}]
    rect metal6 20.75 $landing 22.45 [expr {$plate_bottom + 1.0}]
    via 5 21.6 $landing
    via 4 21.6 $landing
    rect metal5 22.3 [expr {$plate_bottom - 1.15}] 22.7 [expr {$plate_bottom + 0.05}]
    via 4 22.5 [expr {$plate_bottom - 0.85}]

    # columns
    vwire 4 0.5 0 $c1(ph_b)
    via 3 0.5 $c1(ph_b)
    vwire 4 1.1 0 $c1(vdda)
    via 3 1.1 $c1(vdda)
    vwire 4 1.7 0 $c2(ph)
    via 3 1.7 $c1(ph)
    via 3 1.7 $c2(ph)
    vwire 4 2.3 0 $c2(gate)
    foreach y [list $c0(gate) $c1(gate) $c2(gate)] {
        via 3 2.3 $y
    }
    vwire 4 20.0 $c0(x) $c2(x)
    foreach y [list $c0(x) $c1(x) $c2(x)] {
        via 3 20.0 $y
    }
    jump 20.8 $c0(release) $c1(release)
    vwire 4 21.6 $c1(top) $landing
    via 3 21.6 $c1(top)
    vwire 4 22.5 $c0(bot) [expr {$plate_bottom - 0.85}]
    via 3 22.5 $c0(bot)

    # ports below channel 0: in and vss continue the M6 and M7 jumpers
    set x_in [expr {8.1 - 0.255 - 0.1}]
    set x_vss [expr {13.8 + 0.255 + 0.1}]
    vwire 4 $x_in 0 $c0(in)
    vwire 4 $x_vss 0 $c0(vss)

    foreach group [list [array get c0] [array get c1] [array get c2]] {
        foreach {net y} $group {
            track_span $y
        }
    }

    foreach name {ph_b vdda ph gate in vss} x [list 0.5 1.1 1.7 2.3 $x_in $x_vss] {
        pin $name 4 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.4
        set bootstrap_ports($name) $x
    }
}

# ----------------------------------------------------------------------------
# Flip-around array with its switches (drawn in the top cell)
# ----------------------------------------------------------------------------

# One row of ten 100 fF units with a dummy at each end. The p and n
# halves of Cf and Cs each have their centroid in the middle of the row:
#   D  Fp Fn Sap San Sbn Sbp Fn Fp D
# Each unit has its switches straight above it and its bottom plate
# drops into channel E below.
set unit_pitch 10.3
set columns {
    {dummy -  -    -}
    {f     p  cfp  -}
    {f     n  cfn  -}
    {s     p  csap pa}
    {s     n  csan na}
    {s     n  csbn nb}
    {s     p  csbp pb}
    {f     n  cfn  -}
    {f     p  cfp  -}
    {dummy -  -    -}
}

proc column_x {k} {
    global unit_pitch
    return [expr {5.15 + $unit_pitch * $k}]
}

proc mdac_array {} {
    global columns plate_via_top plate_via_bottom nmos_row pmos_row bottom_row
    global chan_a chan_b chan_e chan_f
    set unit [mim 8.11]
    set switch_n [mos n 2 0.13 1]
    set switch_p [mos p 2 0.13 2]
    set bottom_n [mos n 2 0.13 2]
    load mdac1_core

    for {set k 0} {$k < 10} {incr k} {
        lassign [lindex $columns $k] role side plate dac
        set x [column_x $k]
        set in [expr {$side eq "p" ? "inp" : "inn"}]
        set gate [expr {$side eq "p" ? "gp" : "gn"}]
        set out [expr {$side eq "p" ? "outp" : "outn"}]
        set sum [expr {$side eq "p" ? "sump" : "sumn"}]

        # unit, top plate up through TopVia1, bottom plate down
        place $unit c_unit$k $x 0
        rect metal6 [expr {$x - 1.0}] 3.0 [expr {$x + 1.0}] $plate_via_top
        via 5 $x $plate_via_top
        via 4 $x $plate_via_top
        rect metal5 [expr {$x - 0.3}] [expr {$plate_via_bottom - 0.3}] [expr {$x + 0.3}] -4.0
        via 4 $x $plate_via_bottom

        # substrate tie in the switch row
        ptap [expr {$x - 0.2}] $nmos_row [expr {$x + 0.2}] [expr {$nmos_row + 1.0}]
        tie $x [expr {$nmos_row + 0.5}] $chan_b(vss)

        switch $role {
            dummy {
                # dummy plates both go to vss
                vwire 4 $x $plate_via_top [expr {$nmos_row + 0.5}]
                foreach level {shield shield2 shield3} {
                    via 3 $x $chan_a($level)
                }
                vwire 4 $x $plate_via_bottom $chan_e(vss)
                via 3 $x $chan_e(vss)
            }
            f {
                vwire 4 $x $plate_via_top $chan_a($plate)
                via 3 $x $chan_a($plate)
                vwire 4 $x $plate_via_bottom $chan_e($sum)
                via 3 $x $chan_e($sum)
                set sample [dev xs$k $switch_n [expr {$x - 2.0}] $nmos_row]
                set feedback [dev xfb$k $switch_n [expr {$x + 2.0}] $nmos_row]
                link [dict get $sample d] -0.1 $chan_a($in)
                link [dict get $sample s] 0.1 $chan_a($plate)
                link [dict get $sample g] 0 $chan_b($gate)
                link [dict get $feedback d] -0.1 $chan_a($plate)
                link [dict get $feedback s] 0.1 $chan_a($out)
                link [dict get $feedback g] 0 $chan_b(bh)
            }
            s {
                vwire 4 $x $plate_via_top $chan_a(cs)
                via 3 $x $chan_a(cs)
                track $chan_a(cs) [expr {$x - 2.5}] [expr {$x + 2.5}]
                vwire 4 $x $plate_via_bottom $chan_e($sum)
                via 3 $x $chan_e($sum)
                set sample [dev xs$k $switch_n [expr {$x - 2.0}] $nmos_row]
                set down [dev xdd$k $switch_n [expr {$x + 2.0}] $nmos_row]
                set up [dev xdu$k $switch_p $x $pmos_row]
                link [dict get $sample d] -0.1 $chan_a($in)
                link [dict get $sample s] 0.1 $chan_a(cs)
                link [dict get $sample g] 0 $chan_b($gate)
                link [dict get $down d] -0.1 $chan_a(cs)
                link [dict get $down s] 0.1 $chan_a(vrefn)
                link [dict get $up d] -0.6 $chan_a(cs)
                link [dict get $up s] 0.1 $chan_b(vrefp)

                # DAC controls are ports on their gate stubs
                set xd [stub [dict get $down g] 0 [expr {$nmos_row + 2.8}]]
                pin ${dac}_d 4 [expr {$xd - 0.15}] [expr {$nmos_row + 2.3}] [expr {$xd + 0.15}] [expr {$nmos_row + 2.8}]
                set xu [stub [dict get $up g] 0 [expr {$pmos_row + 2.75}]]
                pin ${dac}_u 4 [expr {$xu - 0.15}] [expr {$pmos_row + 2.35}] [expr {$xu + 0.15}] [expr {$pmos_row + 2.75}]

                ntap [expr {$x + 1.4}] [expr {$pmos_row - 0.05}] [expr {$x + 1.8}] [expr {$pmos_row + 1.05}]
                tie [expr {$x + 1.6}] [expr {$pmos_row + 0.5}] $chan_b(vdda)
            }
        }
    }
    rect nwell [expr {[column_x 3] - 1.3}] [expr {$pmos_row - 0.45}] \
        [expr {[column_x 6] + 2.1}] [expr {$pmos_row + 2.45}]

    # plate lines across the switch row
    set x1 [expr {[column_x 1] - 3.0}]
    set x2 [expr {[column_x 8] + 3.0}]
    foreach net {cfp cfn outp outn} {
        track $chan_a($net) $x1 $x2
    }
    track $chan_e(sump) [expr {[column_x 0] - 1.0}] [expr {[column_x 9] + 1.0}]
    track $chan_e(sumn) [expr {[column_x 0] - 1.0}] [expr {[column_x 9] + 1.0}]

    # vss line over sump, so that both summing lines see the same
    # neighbours; it lands on the dummy drops
    set shield [expr {$chan_e(sump) + 0.6}]
    track $shield [expr {[column_x 0] - 0.15}] [expr {[column_x 9] + 0.15}]
    via 3 [column_x 0] $shield
    via 3 [column_x 9] $shield

    # bottom-plate switches on pse, either side of the middle
    set middle [expr {([column_x 4] + [column_x 5]) / 2.0}]
    foreach side {p n} x [list [expr {$middle - 3.0}] [expr {$middle + 3.0}]] {
        set sw [dev xbp$side $bottom_n $x $bottom_row v]
        link [dict get $sw d] -0.6 $chan_e(sum$side)
        link [dict get $sw s] 0.1 $chan_e(vcmx)
        link [dict get $sw g] 0 $chan_f(pse)
        set xt [expr {$x + ($side eq "p" ? -1.6 : 1.6)}]
        ptap [expr {$xt - 0.2}] [expr {$bottom_row - 1.0}] [expr {$xt + 0.2}] $bottom_row
        tie $xt [expr {$bottom_row - 0.5}] $chan_f(vss)
    }
}

# ----------------------------------------------------------------------------
# cmfb1: switched-capacitor common-mode feedback
# ----------------------------------------------------------------------------

set cmfb1_ca 6.3
set cmfb1_cs 12.6

# Nine switches with their gate lines above and their plate and source
# lines below, the two Ca over them with bridged bottom plates, and the
# two Cs on top. Every plate comes down between two switches, and the Cs
# plates pass beside the Ca row. The middle switch is the dummy on cmfb.
proc cmfb1_cell {} {
    global cmfb1_ports cmfb1_ca cmfb1_cs
    set ca [mim $cmfb1_ca]
    set cs [mim $cmfb1_cs]
    set sw [mos n 0.6 0.13 1]

    new_cell cmfb1
    set row 8.0
    set index 0
    foreach net {tp tn bp bn vcm vbref outp shield outn vss cmfb vdda} {
        set line($net) [expr {$row - 1.9 - 0.6 * $index}]
        incr index
    }
    set line(phh) [expr {$row + 1.4}]
    set line(phs) [expr {$row + 2.0}]
    set plate_bottom [expr {$row + 4.35}]
    set landing [expr {$plate_bottom - 1.0}]
    set ca_half [expr {$cmfb1_ca / 2.0 + 0.6}]
    set cs_half [expr {$cmfb1_cs / 2.0 + 0.6}]
    set ca_y [expr {$plate_bottom + $ca_half}]
    set cs_bottom [expr {$plate_bottom + 2.0 * $ca_half + 0.8}]
    set cs_y [expr {$cs_bottom + $cs_half}]

    # switches: drain, gate, source
    set switches {
        {tp phs outp} {tp phh vcm} {bp phh vbref} {bp phs cmfb} {cmfb phh cmfb}
        {bn phs cmfb} {bn phh vbref} {tn phh vcm} {tn phs outn}
    }
    set x 2.0
    foreach terminals $switches {
        lassign $terminals d g s
        set m [dev xms[expr {int($x)}] $sw $x $row]
        link [dict get $m d] -0.1 $line($d)
        link [dict get $m s] 0.1 $line($s)
        link [dict get $m g] 0 $line($g)
        set x [expr {$x + 3.0}]
    }
    foreach xt {0.4 27.6} {
        ptap [expr {$xt - 0.2}] $row [expr {$xt + 0.2}] [expr {$row + 1.0}]
        tie $xt [expr {$row + 0.5}] $line(vss)
        via 3 $xt $line(shield)
    }

    # capacitors
    place $ca xca1 [expr {14.15 - $ca_half - 0.25}] $ca_y
    place $ca xca2 [expr {14.15 + $ca_half + 0.25}] $ca_y
    rect metal5 13.9 $plate_bottom 14.4 [expr {$plate_bottom + 2.0 * $ca_half}]
    place $cs xcs1 [expr {14.15 - $cs_half - 0.4}] $cs_y
    place $cs xcs2 [expr {14.15 + $cs_half + 0.4}] $cs_y

    # top plates down through TopVia1, the Cs ones beside the Ca row
    foreach x {3.5 9.5 18.5 24.5} net {tp outp outn tn} {
        set top [expr {$net eq "tp" || $net eq "tn" ? $cs_bottom + 1.2 : $plate_bottom + 1.2}]
        rect metal6 [expr {$x - 0.85}] $landing [expr {$x + 0.85}] $top
        via 5 $x $landing
        via 4 $x $landing
        vwire 4 $x $line($net) $landing
        via 3 $x $line($net)
    }

    # bottom plates on Metal5 tabs, away from the MIM edges
    rect metal5 5.0 [expr {$plate_bottom - 1.5}] 5.5 [expr {$cs_bottom + 0.05}]
    rect metal5 5.0 [expr {$plate_bottom - 1.5}] 6.8 [expr {$plate_bottom - 0.9}]
    rect metal5 13.9 [expr {$plate_bottom - 1.5}] 14.4 $plate_bottom
    rect metal5 13.9 [expr {$plate_bottom - 1.5}] 15.8 [expr {$plate_bottom - 0.9}]
    rect metal5 22.8 [expr {$plate_bottom - 1.5}] 23.3 [expr {$cs_bottom + 0.05}]
    rect metal5 21.2 [expr {$plate_bottom - 1.5}] 23.3 [expr {$plate_bottom - 0.9}]
    foreach x {6.5 15.5 21.5} net {bp cmfb bn} {
        set y [expr {$plate_bottom - 1.2}]
        via 4 $x $y
        vwire 4 $x $line($net) $y
        via 3 $x $line($net)
    }

    foreach net [array names line] {
        track $line($net) 0.0 28.0
    }
    foreach net {outp outn vcm vbref cmfb vss vdda phh phs} {
        pin $net 3 0.0 [expr {$line($net) - 0.15}] 0.4 [expr {$line($net) + 0.15}]
        set cmfb1_ports($net) $line($net)
    }
    set cmfb1_ports(top) [expr {$cs_y + $cs_half}]
    set cmfb1_ports(bottom) $line(vdda)
}

# ----------------------------------------------------------------------------
# ota1: two-stage Miller amplifier
# ----------------------------------------------------------------------------

# Mirror-symmetric about x = 0, with the NMOS row flipped so that both
# rows land in one middle channel. Its PMOS-only lines lie at the top and
# its NMOS-only lines at the bottom, so jumpers from the two rows never
# meet.
set ota_lines {
    vss 8.4 vcmtail 9.0 local 9.6 xpn 10.2 outpn 10.8 dpdn 11.4 tail 12.0 vdda 12.6
    vbn 0.6 vbncas 1.2 xbot 1.8 vbp 20.1 vsst 20.7
}

# name type w l nf x, then line and x of the d, s and g jumpers (- when
# wired apart). Each output load is split in two with a well tie between
# the halves, because one 30 um device leaves its middle beyond the 20 um
# latch-up distance.
set ota_pmos {
    mol1a p 4  1    8  -54.9 {outpn -58.0} {vdda -51.0}  {vbp -54.9}
    mol1b p 4  1    8  -38.0 {outpn -41.0} {vdda -35.0}  {vbp -38.0}
    md   p 1   0.5  2  -28.4 {vcmtail -27.6} {vdda -28.5} {- -}
    mt2  p 1   0.5  6  -24.0 {tail -21.7} {vdda -25.0}   {- -}
    mq1  p 3   0.3  4  -15.4 {xpn -14.4} {dpdn -15.9}    {vsst -15.4}
    mq2  p 3   0.3  4   15.4 {xpn 16.4}  {dpdn 14.9}     {vsst 15.4}
    mt1  p 4   1    4   23.3 {tail 21.0} {vdda 24.3}     {vbp 23.3}
    mol2a p 4  1    8   38.0 {outpn 41.0} {vdda 35.0}    {vbp 38.0}
    mol2b p 4  1    8   54.9 {outpn 58.0} {vdda 51.0}    {vbp 54.9}
}
set ota_nmos {
    ml1  n 2    4    5  -33.0 {local -35.0} {vss -30.5}  {vbn -33.0}
    mk1  n 2    0.15 5  -18.5 {xpn -19.3} {local -17.3}  {vbncas -18.5}
    mo1  n 3.6  0.3  10 -11.0 {local -8.5} {vss -13.0}   {xbot -11.0}
    moc1 n 3.67 0.4  7  -3.8  {outpn -1.8} {local -5.3}  {vbncas -3.8}
    mr   n 1    0.13 1   0.0  {xpn -0.355} {xpn 0.355}   {- -}
    moc2 n 3.67 0.4  7   3.8  {outpn 1.8} {local 5.3}    {vbncas 3.8}
    mo2  n 3.6  0.3  10  11.0 {local 8.5} {vss 13.0}     {xbot 11.0}
    mk2  n 2    0.15 5   18.5 {xpn 19.3} {local 17.7}    {vbncas 18.5}
    ml2  n 2    4    5   33.0 {local 35.0} {vss 30.5}    {vbn 33.0}
    mcc  n 2    0.5  2   47.0 {vcmtail 46.2} {local 47.1} {vbncas 47.0}
    mc   n 2    4    2   53.5 {local 50.5} {vss 53.6}    {- -}
}

proc ota1_cell {} {
    global ota_lines ota_pmos ota_nmos mos_geometry
    array set line $ota_lines
    set row_p 14.95
    set row_n 6.35
    set cells {}
    foreach {name type w l nf x d s g} [concat $ota_pmos $ota_nmos] {
        dict set cells $name [mos $type $w $l $nf]
    }
    set pair [mos_pattern p 2.5 0.4 ABBAABBAABBAABBAABBA]
    set dummy [mos p 2.5 0.4 1]
    set miller [mim 11]
    set zero [magic::gencell_makecell sg13g2::rppd w 0.5 l 7 bar 0]

    new_cell ota1

    # transistor rows; jumpers run from each bar to its line
    foreach {name type w l nf x d s g} [concat $ota_pmos $ota_nmos] {
        if {$type eq "p"} {
            set m [dev x$name [dict get $cells $name] $x $row_p]
        } else {
            set m [dev x$name [dict get $cells $name] $x $row_n v]
        }
        foreach terminal {d s g} spec [list $d $s $g] {
            lassign $spec target xj
            if {$target eq "-"} {
                continue
            }
            lassign [dict get $m $terminal] y
            jump $xj $y $line($target)
        }
        set bars($name) $m
    }

    # diode and tail current source: gates joined by a Metal3 link and
    # taken down to vcmtail beside the diode
    set gmd [lindex [dict get $bars(md) g] 0]
    rect metal3 -29.85 [expr {$gmd - 0.15}] [expr {[lindex [dict get $bars(mt2) g] 1] + 0.1}] [expr {$gmd + 0.15}]
    jump -29.7 $gmd $line(vcmtail)

    # reset switch and common-mode input are ports on stubs to the bottom edge
    set yg [lindex [dict get $bars(mr) g] 0]
    vwire 4 0.0 0.0 $yg
    via 3 0.0 $yg
    pin rst 4 -0.15 0.0 0.15 0.4
    set yg [lindex [dict get $bars(mc) g] 0]
    vwire 4 53.5 0.0 $yg
    via 3 53.5 $yg
    pin cmfb 4 53.35 0.0 53.65 0.4

    # input pair with a dummy at each end, all dummy terminals on tail
    place $pair xpair 0 [expr {$row_p - $mos_geometry($pair,bottom)}]
    set origin [expr {$row_p - $mos_geometry($pair,bottom)}]
    jump -5.0 [expr {$origin + $mos_geometry($pair,yA)}] $line(dpdn)
    jump 5.0 [expr {$origin + $mos_geometry($pair,yB)}] $line(dpdn)
    jump 0.4 [expr {$origin + $mos_geometry($pair,yS)}] $line(tail)
    set gate_a [expr {$origin + $mos_geometry($pair,gyA)}]
    set gate_b [expr {$origin + $mos_geometry($pair,gyB)}]
    foreach side {-1 1} {
        set m [dev xdummy$side $dummy [expr {9.3 * $side}] $row_p]
        jump [expr {$side * 9.3 - 0.3}] [lindex [dict get $m d] 0] $line(tail)
        jump [expr {$side * 9.3 + 0.3}] [lindex [dict get $m s] 0] $line(tail)
        set yg [lindex [dict get $m g] 0]
        hwire 3 $yg [expr {$side * 9.0}] [expr {$side * 10.55}]
        jump [expr {$side * 10.4}] $yg $line(tail)
    }

    # wells and their ties
    foreach {x1 x2 top net tap} {
        -63.1 -20.2 4   vdda {-46.4 -20.7}
        -18.0 -13.5 3   dpdn {-17.5}
        -11.5  11.5 2.5 tail {-11.0 11.0}
         13.5  18.0 3   dpdn {17.5}
         20.0  63.1 4   vdda {27.1 46.4}
    } {
        rect nwell $x1 [expr {$row_p - 0.45}] $x2 [expr {$row_p + $top + 0.45}]
        foreach xt $tap {
            ntap [expr {$xt - 0.2}] [expr {$row_p - 0.05}] [expr {$xt + 0.2}] [expr {$row_p + 1.05}]
            tie $xt [expr {$row_p + 0.5}] $line($net)
        }
    }
    foreach xt {-44.9 -21.3 -15.0 15.0 21.3 45.1 58.6} {
        ptap [expr {$xt - 0.2}] [expr {$row_n - 1.0}] [expr {$xt + 0.2}] $row_n
        tie $xt [expr {$row_n - 0.5}] $line(vss)
    }
    foreach x {-12.3 12.3} {
        jump $x $line(vsst) $line(vss)
    }

    # second-stage gates from the bottom line up to xp and xn
    jump -15.7 $line(xbot) $line(xpn)
    jump 15.7 $line(xbot) $line(xpn)

    # Miller capacitors and nulling resistors at the ends
    foreach side {-1 1} {
        set xc [expr {69.0 * $side}]
        set xr [expr {78.0 * $side}]
        set xl [expr {76.2 * $side}]
        place $miller xcc$side $xc 10.8
        place $zero xrz$side $xr 10.8

        # bottom plate to the output line
        rect metal5 [expr {$xc - 0.3}] 3.6 [expr {$xc + 0.3}] 4.75
        via 4 $xc 3.9
        vwire 4 $xc 3.9 $line(outpn)
        via 3 $xc $line(outpn)

        # top plate through TopVia1 to the resistor's upper end
        rect metal6 [expr {min($xl - 0.85 * $side, $xc - 5.2 * $side)}] 13.73 \
            [expr {max($xl - 0.85 * $side, $xc - 5.2 * $side)}] 15.43
        via 5 $xl 14.58
        rect metal5 [expr {min($xr, $xl) - 0.3}] 14.28 [expr {max($xr, $xl) + 0.3}] 14.88
        rect metal2 [expr {$xr - 0.25}] 14.28 [expr {$xr + 0.25}] 14.88
        stack 2 5 $xr 14.58

        # lower end to xp or xn
        rect metal2 [expr {$xr - 0.25}] 6.72 [expr {$xr + 0.25}] 7.32
        stack 2 4 $xr 7.02
        vwire 4 $xr 7.02 $line(xpn)
        via 3 $xr $line(xpn)

        # guard ring to vss
        stack 1 4 [expr {$xr + 0.7 * $side}] 6.31
        vwire 4 [expr {$xr + 0.7 * $side}] 6.31 $line(vss)
        via 3 [expr {$xr + 0.7 * $side}] $line(vss)
    }

    # lines
    foreach {net x1 x2} {
        vss     -80.5 80.5
        vdda    -80.5 80.5
        tail    -21.85 21.85
        vcmtail -29.85 46.35
        vbp     -55.05 55.05
        vsst    -15.55 15.55
        vbn     -34.5 33.15
        vbncas  -18.65 47.15
    } {
        track $line($net) $x1 $x2
    }
    foreach {net x1 x2} {
        dpdn  -17.65 -4.85   dpdn  4.85 17.65
        outpn -69.15 -1.65   outpn 1.65 69.15
        xpn   -78.15 -0.205  xpn   0.205 78.15
        local -35.15 -16.85  local 16.85 35.15
        local -8.65 -5.15    local 5.15 8.65
        local 46.95 50.65
        xbot  -15.85 -10.85  xbot  10.85 15.85
    } {
        track $line($net) $x1 $x2
    }

    # ports
    vwire 4 -34.3 0.0 $line(vbn)
    via 3 -34.3 $line(vbn)
    pin vbn 4 -34.45 0.0 -34.15 0.4
    pin inp 3 -7.5 [expr {$gate_a - 0.15}] -7.1 [expr {$gate_a + 0.15}]
    pin inn 3 -6.0 [expr {$gate_b - 0.15}] -5.6 [expr {$gate_b + 0.15}]
    pin outp 3 -60.0 [expr {$line(outpn) - 0.15}] -59.6 [expr {$line(outpn) + 0.15}]
    pin outn 3 59.6 [expr {$line(outpn) - 0.15}] 60.0 [expr {$line(outpn) + 0.15}]
    pin vbncas 3 -18.65 [expr {$line(vbncas) - 0.15}] -18.25 [expr {$line(vbncas) + 0.15}]
    pin vbp 3 -55.05 [expr {$line(vbp) - 0.15}] -54.65 [expr {$line(vbp) + 0.15}]
    pin vdda 3 -80.5 [expr {$line(vdda) - 0.15}] -80.1 [expr {$line(vdda) + 0.15}]
    pin vss 3 -80.5 [expr {$line(vss) - 0.15}] -80.1 [expr {$line(vss) + 0.15}]
    pin vbpcas 3 -80.5 [expr {$line(vbp) - 0.15}] -80.0 [expr {$line(vbp) + 0.15}]
}

# ----------------------------------------------------------------------------
# Top cell
# ----------------------------------------------------------------------------

# Comparator networks: hi on the left, lo on the right, 25.8 um apart so
# that the shared lines of neighbours touch. Each flip stub gets a via on
# the line named here.
set compnet_x {h1 -65.1 h2 -39.3 l1 106.0 l2 131.8}
set compnet_stubs {
    h {u1p ph_b d1p ps u1n ps_b d1n ph u2p vdda d2p vdda u2n vdda d2n vdda}
    l {u1p ps_b d1p ph u1n ph_b d1n ps u2p vdda d2p vdda u2n vdda d2n vdda}
}

# Bootstraps over the array, with the lines that their ports take
set bootstrap_x0    -13.0
set bootstrap_pitch  24.0
set bootstraps {
    xbootp {in inp gate gp ph ps ph_b ps_b}
    xboots {in vcm gate bs ph ps ph_b ps_b}
    xbooth {in vcm gate bh ph ph ph_b ph_b}
    xbootr {in vcm gate br ph pr ph_b pr_b}
    xbootn {in inn gate gn ph ps ph_b ps_b}
}

# Lines under the band (channel G) and under the amplifier (channel H)
set index 0
foreach net {outp shield outn vss vdda vcm bs bh br} {
    set chan_g($net) [expr {-18.1 - 0.6 * $index}]
    incr index
}

# Vertical links beside the array: x, net and the lines they join
set spines {
    -1.0  gp   {d gp b gp}
    -1.6  inp  {d inp a inp}
    -2.2  bs   {d bs g bs}
    -2.8  bh   {d bh b bh g bh}
    -3.4  vcm  {d vcm g vcm}
    -4.0  vss  {d vss a shield a shield2 a shield3 b vss e vss f vss g vss g shield}
    -4.6  outp {a outp g outp}
    -5.3  outn {a outn g outn}
    -5.9  vdda {d vdda b vdda g vdda}
    -6.5  br   {d br g br}
    103.5 gn   {d gn b gn}
    104.1 inn  {d inn a inn}
    104.7 vss  {d vss b vss e vss f vss g vss}
}

# Leaf origins below the band
set ota_origin   {51.5 -44.5}
set cmfb1_x      -60.0
set short_x      -63.0
set short_row    -24.74

proc channel_y {channel net} {
    global chan_a chan_b chan_d chan_e chan_f chan_g chan_h
    return [set chan_${channel}($net)]
}

# Metal4 drop from y1 to y2 with a via to Metal3 at each listed end
proc drop {x y1 y2} {
    vwire 4 $x $y1 $y2
    via 3 $x $y1
    via 3 $x $y2
}

proc mdac1_core_cell {} {
    global compnet_x compnet_stubs bootstraps bootstrap_x0 bootstrap_pitch
    global bootstrap_ports cmfb1_ports spines ota_origin cmfb1_x
    global short_x short_row ota_lines
    global chan_a chan_b chan_d chan_e chan_f chan_g chan_h

    # leaves
    array set stubs [compnet_cell]
    bootstrap_cell
    cmfb1_cell
    ota1_cell
    # output short, one 8 um finger as in the schematic
    set short [mos n 8 0.13 1]
    new_cell mdac1_core

    # ------------------------------------------------------------------
    # Sampling band
    # ------------------------------------------------------------------

    mdac_array
    foreach {name x} $compnet_x {
        place compnet xcn$name $x 0
        set kind [string index $name 0]
        foreach {port net} [dict get $compnet_stubs $kind] {
            via 3 [expr {$x + $stubs($port)}] $chan_d($net)
        }
    }
    set left [expr {[lindex $compnet_x 1] - 0.5}]
    set right [expr {[lindex $compnet_x end] + 25.3}]

    # bootstraps, ports taken down to their lines in channel D
    set bottom [expr {$chan_d(pr_b) + 0.6}]
    set x0 $bootstrap_x0
    foreach {name nets} $bootstraps {
        place bootstrap $name $x0 $bottom
        foreach port {in gate ph ph_b vdda vss} {
            set x [expr {$x0 + $bootstrap_ports($port)}]
            switch $port {
                vdda    {set net vdda}
                vss     {set net vss}
                default {set net [dict get $nets $port]}
            }
            if {$net eq "pr" || $net eq "pr_b"} {
                pin $net 4 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$bottom + 0.4}]
                continue
            }
            vwire 4 $x $chan_d($net) $bottom
            via 3 $x $chan_d($net)
        }
        set x0 [expr {$x0 + $bootstrap_pitch}]
    }

    # vertical links
    foreach {x net joins} $spines {
        set ys {}
        foreach {channel target} $joins {
            set y [channel_y $channel $target]
            via 3 $x $y
            lappend ys $y
        }
        set ys [lsort -real $ys]
        vwire 4 $x [lindex $ys 0] [lindex $ys end]
    }

    # lines across the band
    foreach net {vrefn inp inn} {
        track $chan_a($net) $left $right
    }
    track $chan_a(outp) -4.75 [expr {[column_x 8] + 3.0}]
    track $chan_a(outn) -5.45 [expr {[column_x 8] + 3.0}]
    foreach net {shield shield2 shield3} {
        track $chan_a($net) -4.15 [expr {[column_x 9] + 0.15}]
    }
    foreach net {vss gp gn vdda vrefp} {
        track $chan_b($net) $left $right
    }
    track $chan_b(bh) -2.95 [expr {[column_x 8] + 3.0}]
    foreach net {ph ph_b ps ps_b vdda vss} {
        track $chan_d($net) $left $right
    }
    foreach {net x1 x2} {
        gp  -10.85 -0.85
        inp -5.405 -1.45
        bs  -2.35  13.45
        bh  -2.95  37.45
        br  -6.65  61.45
        vcm -3.55  66.9
        gn  85.15  103.65
        inn 90.6   104.25
    } {
        track $chan_d($net) $x1 $x2
    }
    foreach net {vcmx vss} {
        track $chan_e($net) $left $right
    }
    foreach net {pse vss} {
        track $chan_f($net) $left $right
    }

    # ------------------------------------------------------------------
    # Amplifier, common-mode feedback and output short
    # ------------------------------------------------------------------

    lassign $ota_origin ox oy
    set cx $cmfb1_x
    set cy [expr {$chan_g(br) - 0.75 - $cmfb1_ports(top)}]

    # lines under the amplifier section, below the lowest line of cmfb1
    set index 0
    foreach net {cmfb shield br} {
        set chan_h($net) [expr {$cy + $cmfb1_ports(bottom) - 0.9 - 0.6 * $index}]
        incr index
    }
    array set line $ota_lines
    place ota1 xota $ox $oy
    place cmfb1 xcmfb $cx $cy

    # summing nodes straight down onto the gate lines of the input pair
    set pair_a [expr {$oy + 14.95 + 2.5 + 0.275}]
    set pair_b [expr {$pair_a + 0.6}]
    drop [expr {$ox - 1.0}] $chan_e(sumn) $pair_a
    drop [expr {$ox + 1.0}] $chan_e(sump) $pair_b

    # cmfb1 ports from channel G, and down to channel H
    foreach {port net x} {
        vss  vss  2.9
        vdda vdda 5.9
        vcm  vcm  8.9
        phs  bs   11.9
        phh  bh   14.9
        outp outp 17.9
        outn outn 20.9
    } {
        drop [expr {$cx + $x}] $chan_g($net) [expr {$cy + $cmfb1_ports($port)}]
    }
    drop [expr {$cx + 20.9}] [expr {$cy + $cmfb1_ports(cmfb)}] $chan_h(cmfb)
    set y [expr {$cy + $cmfb1_ports(vbref)}]
    vwire 4 [expr {$cx + 8.9}] [expr {$y - 0.9}] $y
    via 3 [expr {$cx + 8.9}] $y
    pin vbref 4 [expr {$cx + 8.75}] [expr {$y - 0.9}] [expr {$cx + 9.05}] [expr {$y - 0.5}]

    # amplifier supplies at its left edge, stubs down to channel H
    drop [expr {$ox - 80.3}] $chan_g(vdda) [expr {$oy + $line(vdda)}]
    drop [expr {$ox - 79.7}] $chan_g(vss) [expr {$oy + $line(vss)}]
    foreach {x net} {0.0 br 53.5 cmfb} {
        vwire 4 [expr {$ox + $x}] $chan_h($net) $oy
        via 3 [expr {$ox + $x}] $chan_h($net)
    }
    pin vbn 4 [expr {$ox - 34.45}] $oy [expr {$ox - 34.15}] [expr {$oy + 0.4}]
    drop -30.4 $chan_g(br) $chan_h(br)

    # vss line between cmfb and br, so that the reset edges do not reach
    # the common-mode control node
    drop [expr {$cx + 23.9}] [expr {$cy + $cmfb1_ports(vss)}] $chan_h(shield)

    # output short, flipped, its gate brought out to the side
    set sw [dev xshort $short $short_x $short_row v]
    link [dict get $sw d] -0.1 $chan_g(outp)
    link [dict get $sw s] 0.1 $chan_g(outn)
    set yg [lindex [dict get $sw g] 0]
    hwire 3 $yg [expr {$short_x - 1.35}] [expr {$short_x - 0.2}]
    drop [expr {$short_x - 1.2}] $yg $chan_g(br)
    ptap [expr {$short_x + 1.4}] [expr {$short_row - 1.0}] [expr {$short_x + 1.8}] $short_row
    tie [expr {$short_x + 1.6}] [expr {$short_row - 0.5}] $chan_g(vss)

    foreach net [array names chan_g] {
        if {$net ne "shield"} {
            track_span $chan_g($net)
        }
    }
    track $chan_g(shield) -63.65 -3.85
    foreach net {cmfb br} {
        track_span $chan_h($net)
    }
    track $chan_h(shield) [expr {$cx + 20.75}] [expr {$ox + 53.65}]

    # ------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------

    set x1 $left
    set x2 [expr {$left + 0.5}]
    foreach {name channel net} {
        inp a inp  inn a inn  vrefn a vrefn
        vrefp b vrefp
        ph d ph  ph_b d ph_b  ps d ps  ps_b d ps_b  vdda d vdda  vss d vss
        vcmx e vcmx  pse f pse  hilatp e latp  hilatn e latn
    } {
        set y [channel_y $channel $net]
        pin $name 3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    }
    foreach {name net} {lolatp latp lolatn latn} {
        set y $chan_e($net)
        pin $name 3 [expr {$right - 0.5}] [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    }
    pin vcm 3 -3.55 [expr {$chan_d(vcm) - 0.15}] -3.05 [expr {$chan_d(vcm) + 0.15}]
    pin outp 3 -63.5 [expr {$chan_g(outp) - 0.15}] -63.0 [expr {$chan_g(outp) + 0.15}]
    pin outn 3 -62.8 [expr {$chan_g(outn) - 0.15}] -62.3 [expr {$chan_g(outn) + 0.15}]
    set y [expr {$oy + $line(outpn)}]
    pin otap 3 [expr {$ox - 60.0}] [expr {$y - 0.15}] [expr {$ox - 59.5}] [expr {$y + 0.15}]
    pin otan 3 [expr {$ox + 59.5}] [expr {$y - 0.15}] [expr {$ox + 60.0}] [expr {$y + 0.15}]
    set y [expr {$oy + $line(vbncas)}]
    pin vbncas 3 [expr {$ox - 18.65}] [expr {$y - 0.15}] [expr {$ox - 18.15}] [expr {$y + 0.15}]
    set y [expr {$oy + $line(vbp)}]
    pin vbp 3 [expr {$ox - 55.05}] [expr {$y - 0.15}] [expr {$ox - 54.55}] [expr {$y + 0.15}]
    pin vbpcas 3 [expr {$ox - 80.5}] [expr {$y - 0.15}] [expr {$ox - 80.0}] [expr {$y + 0.15}]

    # internal nodes named for probes
    foreach {name channel net} {sump e sump sumn e sumn gp b gp gn b gn bh b bh cmfb h cmfb} {
        set y [channel_y $channel $net]
        name_net $name 3 [expr {[column_x 0] - 0.9}] [expr {$y - 0.15}] [expr {[column_x 0] - 0.4}] [expr {$y + 0.15}]
    }

    # The four networks are alike, so LVS cannot tell their inner nodes
    # apart; their sampled plates are named here.
    foreach {name x} $compnet_x {
        foreach side {p n} x0 {1.0 13.8} {
            set xl [expr {$x + $x0}]
            name_net xcn${name}_plate$side 3 $xl [expr {$chan_a(cs) - 0.15}] [expr {$xl + 0.5}] [expr {$chan_a(cs) + 0.15}]
        }
    }
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

mdac1_core_cell
load mdac1_core
select top cell
gds write build/layout/mdac1_core.gds
quit -noprompt
