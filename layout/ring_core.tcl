# Drawn ring core of the DCO (make layout: Magic writes build/layout/ring_core.gds)

# Device sizes: width per finger (um), length (um), fingers. The schematics give
# the total width, so w here is the schematic's w over ng.
array set size {
    inv_p      {2.5  0.13 4}
    inv_n      {3.85 0.13 2}
    latch_p    {0.45 0.13 1}
    latch_n    {0.3  0.13 1}
    kick       {1.2  0.13 1}
    in_n       {0.8  0.13 2}
    supply_p   {0.48 0.13 1}
    load_p     {0.48 0.13 1}
    first_p    {1.0  0.13 1}
    first_n    {0.3  0.13 1}
    out_p      {1.6  0.13 2}
    out_n      {0.8  0.13 2}
    keeper_n   {0.2  0.5  1}
    driver_p   {2.0  0.13 1}
    driver_n   {1.0  0.13 1}
    decap      {5.0  4.0  2}
}
# inv_p, inv_n      ring_stage M1 M3, M2 M4 (one instance per finger there)
# latch_p, latch_n  ring_stage M5 M7, M6 M8
# kick              kick_switch M1 (two kicks and 14 dummy drains)
# in_n              dcvs_restorer MN1 MN2
# supply_p, load_p  dcvs_restorer MS1 MS2, MP1 MP2
# first_p, first_n  dcvs_restorer MP3 MP5, MN3 MN5
# out_p, out_n      dcvs_restorer MP4 MP6, MN4 MN6
# keeper_n          dcvs_restorer MX1 MX2
# driver_p/n        kick_driver M1, M2
# decap             ring_decap M1

# Cell width and wiring pitch (um)
set cell_w    13.5
set track     0.45
set gap_pitch 1.0
set gap_edge  0.4

# Stage pins (x in the drawn stage)
# Each output spine drops straight onto its restorer input's gate riser, so
# pin_outn and pin_outp are the restorer's inb and in gate x (draw_restorer
# sets them). The inputs follow in draw_stage: inp lands on the inp
# inverter's gates, and outn - inn must equal outp - inp + 2 gap_pitch (p runs
# one track further out in the ring channel), which makes every ring wire the
# same length. Complementary nodes swing in opposite directions, so coupling
# between them counts twice: their tracks in the ring channel are 1 um apart.
set pin_outn 0
set pin_outp 0
set pin_inn  0
set pin_inp  0
set pin_kp   0

# Geometry helpers
proc snap {v} {return [format %.3f [expr {round($v * 200.0) / 200.0}]]}

proc rect {layer x0 y0 x1 y1} {
    box [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc label_at {text layer x0 y0 x1 y1} {
    box [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    label $text FreeSans 0.2 0 0 0 c $layer
    port make
}

# Device placement
# A device is one kit PCell with its gate contacts on one side (gate top or
# bottom). The returned dict holds the diffusion box, the strip centres and
# the gate bar, all in the parent's coordinates.
proc device {name type w l nf x y gate {own_contact 0}} {
    if {$type eq "p"} {
        set p [sg13g2::sg13_lv_pmos_defaults]
    } else {
        set p [sg13g2::sg13_lv_nmos_defaults]
    }
    set topc [expr {$gate eq "top"}]
    set botc [expr {!$topc}]
    if {$own_contact} {
        set topc 0
        set botc 0
    }
    foreach {k v} [list w $w l $l nf $nf topc $topc botc $botc \
            conn_gates 1 viasrc 0 viadrn 0 viagate 0 doports 0] {
        dict set p $k $v
    }
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    if {$type eq "p"} {
        magic::gencell sg13g2::sg13_lv_pmos $name {*}$p
    } else {
        magic::gencell sg13g2::sg13_lv_nmos $name {*}$p
    }
    select cell $name
    set bb [box values]
    select clear
    set well [expr {$type eq "p" ? 0.31 : 0.0}]
    set ax0 [expr {[lindex $bb 0] + $well}]
    set ax1 [expr {[lindex $bb 2] - $well}]
    if {$own_contact} {
        set ay0 [expr {[lindex $bb 1] + ($type eq "p" ? 0.31 : 0.18)}]
        set ay1 [expr {$ay0 + $w}]
    } elseif {$gate eq "top"} {
        set ay0 [expr {[lindex $bb 1] + ($type eq "p" ? 0.31 : 0.18)}]
        set ay1 [expr {$ay0 + $w}]
        set gy0 [expr {$ay1 + 0.14}]
        set gy1 [expr {$ay1 + 0.30}]
    } else {
        set ay0 [expr {[lindex $bb 1] + 0.37}]
        set ay1 [expr {$ay0 + $w}]
        set gy0 [expr {$ay0 - 0.30}]
        set gy1 [expr {$ay0 - 0.14}]
    }
    set pitch [expr {($ax1 - $ax0 - 0.3) / $nf}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$ax0 + 0.15 + $i * $pitch}]
    }
    set half [expr {max(0.08, $w / 2.0 - 0.07)}]
    set mid [expr {($ay0 + $ay1) / 2.0}]
    set gx0 [expr {$ax0 + 0.15}]
    set gx1 [expr {$ax1 - 0.15}]

    # The kit's gate bar on a narrow, long device (the keepers) spans the
    # dogbone contacts 0.16 um away, under M1.b. Such a device gets one poly
    # contact of its own in the middle of its gate, clear of both contacts.
    if {$own_contact} {
        set gx0 [expr {$ax0 + 0.15 + $pitch / 2.0}]
        set gx1 $gx0
        rect poly [expr {$gx0 - 0.15}] $ay1 [expr {$gx0 + 0.15}] [expr {$ay1 + 0.44}]
        rect pc [expr {$gx0 - 0.08}] [expr {$ay1 + 0.21}] [expr {$gx0 + 0.08}] [expr {$ay1 + 0.37}]
        set gy0 [expr {$ay1 + 0.14}]
        set gy1 [expr {$ay1 + 0.30}]
    }
    return [dict create bb $bb ax0 $ax0 ax1 $ax1 ay0 $ay0 ay1 $ay1 \
        sy0 [expr {$mid - $half}] sy1 [expr {$mid + $half}] \
        gx0 $gx0 gx1 $gx1 gy0 $gy0 gy1 $gy1 \
        strips $strips gate $gate type $type]
}

# Cell wiring
# Gates rise on Metal2 to their net's Metal3 track in the gate channel
# between the rows, drains are joined by a Metal2 bar across each row, and
# nets that span both rows or leave the cell run on Metal4 at a fixed x.
proc cell_reset {} {
    global tracks m2 m3 m4 hits
    array unset tracks
    set m2 {}
    set m3 {}
    set m4 {}
    array unset hits
}

# track y of NET in a channel
proc track_y {channel net} {
    global tracks
    return $tracks($channel,$net)
}

proc hit {channel net x} {
    global hits
    lappend hits($channel,$net) $x
}

# vertical Metal2 from a terminal at (x, y) to the net's track
proc riser {channel net x y} {
    global m2
    set ty [track_y $channel $net]
    set y0 [expr {min($y, $ty) - 0.15}]
    set y1 [expr {max($y, $ty) + 0.15}]
    if {$y1 - $y0 < 0.75} {
        if {$ty < $y} {set y0 [expr {$y1 - 0.75}]} else {set y1 [expr {$y0 + 0.75}]}
    }
    rect metal2 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1
    via via2 $x $ty
    lappend m2 [list $x $y0 $y1 $net]
    hit $channel $net $x
}

# strip I of device D to the rail at RAIL_Y, on Metal1
proc strip {d i rail_y} {
    set x [lindex [dict get $d strips] $i]
    if {[dict get $d gate] eq "top"} {
        set end [dict get $d sy0]
    } else {
        set end [dict get $d sy1]
    }
    rect metal1 [expr {$x - 0.13}] [expr {min($end, $rail_y)}] [expr {$x + 0.13}] [expr {max($end, $rail_y)}]
}

# gate of device D to NET, at a fraction of its gate bar or at @X
proc gate {d net channel {pos 0.5}} {
    if {[string index $pos 0] eq "@"} {
        set x [string range $pos 1 end]
    } else {
        set x [expr {[dict get $d gx0] + $pos * ([dict get $d gx1] - [dict get $d gx0])}]
    }
    if {[dict get $d gate] eq "top"} {
        set y0 [dict get $d gy0]
        set y1 [expr {$y0 + 0.32}]
    } else {
        set y1 [dict get $d gy1]
        set y0 [expr {$y1 - 0.32}]
    }
    rect metal1 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
    set vy [expr {($y0 + $y1) / 2.0}]
    via via1 $x $vy
    riser $channel $net $x $vy
}

# Metal2 bar at Y over the strips of DEVICES, each given with its first
# strip (every second one from there), met by a Metal4 pin at X
proc bar {y x devices} {
    set xs [list $x]
    foreach {d first} $devices {
        set strips [dict get $d strips]
        for {set i $first} {$i < [llength $strips]} {incr i 2} {
            set sx [lindex $strips $i]
            if {[dict get $d gate] eq "top"} {
                rect metal1 [expr {$sx - 0.15}] [expr {$y - 0.2}] [expr {$sx + 0.15}] [expr {$y + 0.11}]
            } else {
                rect metal1 [expr {$sx - 0.15}] [expr {$y - 0.11}] [expr {$sx + 0.15}] [expr {$y + 0.2}]
            }
            via via1 $sx $y
            lappend xs $sx
        }
    }
    set xs [lsort -real $xs]
    set x0 [expr {[lindex $xs 0] - 0.15}]
    set x1 [expr {[lindex $xs end] + 0.15}]
    # short bars grow about their middle, rounded outwards to the grid so
    # that mirrored bars stay mirror images
    if {$x1 - $x0 < 0.75} {
        set middle [expr {($x0 + $x1) / 2.0}]
        set x0 [expr {floor(($middle - 0.375) * 200.0 + 1e-6) / 200.0}]
        set x1 [expr {ceil(($middle + 0.375) * 200.0 - 1e-6) / 200.0}]
    }
    rect metal2 $x0 [expr {$y - 0.1}] $x1 [expr {$y + 0.1}]
    via via2 $x $y
    rect metal3 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
    via via3 $x $y
}

proc gate_x {d} {
    return [expr {([dict get $d gx0] + [dict get $d gx1]) / 2.0}]
}

# gate of device D tied to strip I in Metal1 (dummies and kick drains)
proc gate_tie {d i} {
    set x [lindex [dict get $d strips] $i]
    if {[dict get $d gate] eq "top"} {
        rect metal1 [expr {$x - 0.13}] [dict get $d sy1] [expr {$x + 0.13}] [dict get $d gy1]
    } else {
        rect metal1 [expr {$x - 0.13}] [dict get $d gy0] [expr {$x + 0.13}] [dict get $d sy0]
    }
}

# Metal4 riser of NET at X from Y0 to Y1, with Via3 on each of its tracks
proc spine {net x y0 y1} {
    global m4 tracks
    rect metal4 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1
    lappend m4 [list $x $y0 $y1 $net]
    foreach key [array names tracks *,$net] {
        set channel [lindex [split $key ,] 0]
        via via3 $x $tracks($key)
        hit $channel $net $x
    }
}

# draw every track from its first to its last contact
proc draw_tracks {} {
    global tracks hits
    foreach key [array names hits] {
        set xs [lsort -real $hits($key)]
        set x0 [expr {[lindex $xs 0] - 0.15}]
        set x1 [expr {max([lindex $xs end] + 0.15, $x0 + 0.8)}]
        rect metal3 $x0 [expr {$tracks($key) - 0.1}] $x1 [expr {$tracks($key) + 0.1}]
    }
}

# Stop on two risers of different nets that would touch or short.
proc check_risers {what} {
    global m2 m4
    foreach {layer list space} [list metal2 $m2 0.42 metal4 $m4 0.42] {
        set n [llength $list]
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $list $i] xa a0 a1 na
            for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                lassign [lindex $list $j] xb b0 b1 nb
                set dx [expr {abs($xa - $xb)}]
                if {$na eq $nb && $dx < 0.001} continue
                if {$dx < $space && $a0 < $b1 + 0.21 && $b0 < $a1 + 0.21} {
                    error "$what: $layer risers of $na and $nb collide at x $xa, $xb"
                }
            }
        }
    }
}

# Rails: Metal1 on a tap strip across the whole cell width
proc rail {kind x0 x1 y0 y1} {
    rect metal1 $x0 $y0 $x1 $y1
    set cy [expr {($y0 + $y1) / 2.0}]
    if {$kind eq "n"} {
        rect nsd [expr {$x0 + 0.3}] [expr {$cy - 0.15}] [expr {$x1 - 0.3}] [expr {$cy + 0.15}]
        rect nsc [expr {$x0 + 0.37}] [expr {$cy - 0.08}] [expr {$x1 - 0.37}] [expr {$cy + 0.08}]
    } else {
        rect psd [expr {$x0 + 0.2}] [expr {$cy - 0.15}] [expr {$x1 - 0.2}] [expr {$cy + 0.15}]
        rect psc [expr {$x0 + 0.27}] [expr {$cy - 0.08}] [expr {$x1 - 0.27}] [expr {$cy + 0.08}]
    }
}

# width of the kit cell of device KIND (type p carries its well margins)
proc cell_width {kind type} {
    global size
    lassign $size($kind) w l nf
    set pitch [expr {$l + ($w < 0.3 ? 0.44 : 0.38)}]
    return [expr {$nf * $pitch + 0.3 + ($type eq "p" ? 0.62 : 0.0)}]
}

# tallest device of KINDS
proc tallest {kinds} {
    global size
    return [tcl::mathfunc::max {*}[lmap k $kinds {lindex $size($k) 0}]]
}

# Stop when two devices of a row come closer than Activ spacing (after a size change)
proc check_row {what devices} {
    set boxes [lsort -real -index 0 [lmap d $devices {dict get $d bb}]]
    for {set i 1} {$i < [llength $boxes]} {incr i} {
        set gap [expr {[lindex $boxes $i 0] - [lindex $boxes [expr {$i - 1}] 2]}]
        if {$gap < 0.21} {
            error "$what: devices [expr {$i - 1}] and $i of the row overlap or touch; move them in the row list"
        }
    }
    if {[lindex $boxes 0 0] < 0.3 || [lindex $boxes end 2] > $::cell_w - 0.3} {
        error "$what: the row is wider than the cell"
    }
}

proc channel {name y0 nets} {
    global tracks track
    set y [expr {$y0 + 0.1}]
    foreach group $nets {
        foreach net $group {set tracks($name,$net) $y}
        set y [expr {$y + $track}]
    }
    return [expr {$y - $track + 0.1}]
}

# Ring stage
# Drawn with vss at the bottom and vring at the top. The n side (inn to outn)
# sits on the left and the p side on the right, with the latch between them.
# Outputs leave on Metal4 at both edges (down into the restorer, up into the
# ring channel), inputs only at the top. KIND is ring, kick (the outp drain's
# gate is a pin, kp) or dummy (every terminal on its rail).
proc draw_stage {name kind} {
    global cell_w stage_h pin_outn pin_outp pin_inn pin_inp pin_kp size
    load $name
    cell_reset
    set w $cell_w

    # rows and the gate channel, bottom to top
    set n_y 1.1
    # An inverter's output and its own input swing opposite ways, so outn and
    # inn are kept two tracks apart where they overlap.
    set mid_y [expr {$n_y + [tallest {inv_n latch_n kick}] + 0.45}]
    set mid_top [channel mid $mid_y {outn {inp kp} inn outp}]
    set p_y [expr {$mid_top + 0.5}]
    set h [expr {$p_y + [tallest {inv_p latch_p}] + 1.1}]
    set stage_h $h

    # rails and well; the vring rail carries the whole ring current
    rail p 0 $w 0 0.6
    rail n 0 $w [expr {$h - 0.8}] [expr {$h - 0.2}]
    set vss_y 0.3
    set vring_y [expr {$h - 0.5}]
    rect nwell 0 [expr {$p_y - 0.31}] $w $h

    # p row: inverters at the ends, the latch pair in the middle; each n
    # device sits under its p partner, so that their gates line up
    set py [expr {$p_y - 0.37}]
    set m3 [device m3 p {*}$size(inv_p) 0.7 $py bot]
    set m7 [device m7 p {*}$size(latch_p) [expr {$w / 2.0 - [cell_width latch_p p]}] $py bot]
    set m5 [device m5 p {*}$size(latch_p) [expr {$w / 2.0}] $py bot]
    set m1 [device m1 p {*}$size(inv_p) [expr {$w - 0.7 - [cell_width inv_p p]}] $py bot]
    set ny [expr {$n_y - 0.18}]
    foreach {dev type partner} {m4 inv_n m3 m8 latch_n m7 m6 latch_n m5 m2 inv_n m1} {
        set x [expr {[gate_x [set $partner]] - [cell_width $type n] / 2.0}]
        set $dev [device $dev n {*}$size($type) $x $ny top]
    }
    set kn [device kn n {*}$size(kick) [expr {[lindex [dict get $m4 bb] 0] - 0.25 - [cell_width kick n]}] $ny top]
    set kp [device kp n {*}$size(kick) [expr {[lindex [dict get $m2 bb] 2] + 0.25}] $ny top]
    set nrow [list $kn $m4 $m8 $m6 $m2 $kp]
    check_row $name $nrow

    # input pins: inp right over its gates, inn by the equal-length rule
    set pin_inp [gate_x $m1]
    set pin_inn [expr {$pin_inp - ($pin_outp - $pin_outn) - 2 * $::gap_pitch}]
    set pin_kp [gate_x $kp]

    if {$kind eq "dummy"} {
        foreach d [list $m3 $m7 $m5 $m1] {
            set n [llength [dict get $d strips]]
            for {set i 0} {$i < $n} {incr i} {strip $d $i $vring_y}
            gate_tie $d 0
        }
        foreach d [list $kn $m4 $m8 $m6 $m2 $kp] {
            set n [llength [dict get $d strips]]
            for {set i 0} {$i < $n} {incr i} {strip $d $i $vss_y}
            gate_tie $d 0
        }
        return
    }

    # Drains joined by a Metal2 bar across each half of each row; the output
    # pins pick the bars up on their way through. The latch drains face
    # their own half, away from the inn pin.
    foreach {d first} [list $m3 1 $m7 0 $m5 1 $m1 1] {
        set n [llength [dict get $d strips]]
        for {set i [expr {1 - $first}]} {$i < $n} {incr i 2} {strip $d $i $vring_y}
    }
    bar [expr {$p_y + 0.3}] $pin_outn [list $m3 1 $m7 0]
    bar [expr {$p_y + 0.3}] $pin_outp [list $m5 1 $m1 1]
    gate $m3 inn mid
    gate $m7 outp mid
    gate $m5 outn mid
    gate $m1 inp mid

    foreach {d first} [list $kn 1 $m4 1 $m8 0 $m6 1 $m2 1 $kp 0] {
        set n [llength [dict get $d strips]]
        for {set i [expr {1 - $first}]} {$i < $n} {incr i 2} {strip $d $i $vss_y}
    }
    bar [expr {$n_y + 0.1}] $pin_outn [list $kn 1 $m4 1 $m8 0]
    bar [expr {$n_y + 0.1}] $pin_outp [list $m6 1 $m2 1 $kp 0]
    gate_tie $kn 0
    gate $m4 inn mid @[gate_x $m3]
    gate $m8 outp mid @[gate_x $m7]
    gate $m6 outn mid @[gate_x $m5]
    gate $m2 inp mid @[gate_x $m1]
    if {$kind eq "kick"} {
        gate $kp kp mid
        spine kp $pin_kp [expr {[track_y mid kp] - 0.15}] $h
    } else {
        gate_tie $kp 1
    }

    # pins on Metal4
    spine outn $pin_outn 0 $h
    spine outp $pin_outp 0 $h
    spine inn $pin_inn [expr {[track_y mid inn] - 0.15}] $h
    spine inp $pin_inp [expr {[track_y mid inp] - 0.15}] $h

    check_risers $name
    draw_tracks
}

# DCVS restorer
# Drawn mirror-symmetric about its centre line, with vss at the bottom and vdd
# at the top: the in half (in, x, y, outb) on the right and the inb half
# (inb, xb, yb, out) on the left. Each half runs from the centre outwards:
# input-gated supply, cross-coupled load, first inverter, output inverter.
# Inputs arrive on Metal4 at the bottom edge, in line with the stage outputs.
# Drains are joined by Metal2 bars within each row and tied across rows on
# Metal4; the outputs get a Via4 pad for the phase wires.
#
# x and xb must both cross the centre line to reach the other half's load and
# keeper gates, which no mirror image can do on one layer. They cross in a
# twist: x runs on the cross track left of the centre and on the own track
# right of it, xb the other way round, and xb steps over x's Metal4 jog on a
# track of its own. Both nets then carry the same length of each layer.
set pin_out  0
set pin_outb 0

# device of KIND with its gate at X (p with its gate bar at the bottom, n at the top)
proc centred {name type kind x y} {
    global size
    lassign $size($kind) w l nf
    set x0 [expr {$x - [cell_width $kind $type] / 2.0}]
    if {$type eq "p"} {
        set d [device $name p $w $l $nf $x0 [expr {$y - 0.37}] bot]
    } else {
        set d [device $name n $w $l $nf $x0 [expr {$y - 0.18}] top [string match keeper* $kind]]
    }
    if {abs([gate_x $d] - $x) > 0.003} {
        error "$name: gate at [gate_x $d] um, not $x um"
    }
    return $d
}

# strip index of device D, counted from the cell's centre line outwards
proc outward {d i} {
    set strips [dict get $d strips]
    if {[lindex $strips 0] > $::cell_w / 2.0} {
        return $i
    }
    return [expr {[llength $strips] - 1 - $i}]
}

proc outward_x {d i} {
    return [lindex [dict get $d strips] [outward $d $i]]
}

proc draw_restorer {name} {
    global cell_w rest_h rest_well rest_via_y pin_outn pin_outp pin_out pin_outb size
    load $name
    cell_reset
    set w $cell_w
    set c [expr {$w / 2.0}]

    # From the bottom of the gate channel: the inputs, the cross-gate track,
    # xb's step, the own track, y
    set n_y 1.1
    set mid_y [expr {$n_y + [tallest {in_n keeper_n first_n out_n}] + 0.6}]
    set mid_top [channel mid $mid_y {{in inb} {x_cross xb_cross} xb_step {x xb} {y yb}}]
    set p_y [expr {$mid_top + 0.65}]
    set h [expr {$p_y + [tallest {supply_p load_p first_p out_p}] + 1.3}]
    set rest_h $h
    set rest_well [expr {$p_y - 0.31}]
    set rest_via_y [expr {($mid_y + $mid_top) / 2.0}]

    rail p 0 $w 0 0.6
    rail n 0 $w [expr {$h - 0.98}] [expr {$h - 0.38}]
    set vss_y 0.3
    set vdd_y [expr {$h - 0.68}]
    rect nwell 0 $rest_well $w $h

    # Gate columns, as distances from the centre line. The p devices abut
    # from 0.485 um out, which puts the input gates 1.2 um either side of the
    # centre, under the stage's output spines. The keeper moves out far
    # enough to clear the input pair, and its load rises in the same column.
    set reach 0.485
    foreach kind {supply_p load_p first_p out_p} {
        set width [cell_width $kind p]
        set column($kind) [expr {$reach + $width / 2.0}]
        set reach [expr {$reach + $width}]
    }
    if {$reach > $c} {error "$name: the p row is wider than the cell"}
    set column(keeper_n) [expr {max($column(load_p), $column(supply_p) + ([cell_width in_n n] + [cell_width keeper_n n]) / 2.0 + 0.25)}]

    # devices, the in half (sign 1) and its mirror image (sign -1)
    foreach side {1 -1} suffix {1 2} {
        set col_in [expr {$c + $side * $column(supply_p)}]
        set col_load [expr {$c + $side * $column(load_p)}]
        set col_first [expr {$c + $side * $column(first_p)}]
        set col_out [expr {$c + $side * $column(out_p)}]
        set col_keeper [expr {$c + $side * $column(keeper_n)}]
        set dev(ms$suffix) [centred ms$suffix p supply_p $col_in $p_y]
        set dev(ml$suffix) [centred ml$suffix p load_p $col_load $p_y]
        set dev(mf$suffix) [centred mf$suffix p first_p $col_first $p_y]
        set dev(mo$suffix) [centred mo$suffix p out_p $col_out $p_y]
        set dev(ni$suffix) [centred ni$suffix n in_n $col_in $n_y]
        set dev(nk$suffix) [centred nk$suffix n keeper_n $col_keeper $n_y]
        set dev(nf$suffix) [centred nf$suffix n first_n $col_first $n_y]
        set dev(no$suffix) [centred no$suffix n out_n $col_out $n_y]
    }
    check_row $name [lmap k {ni1 nk1 nf1 no1 ni2 nk2 nf2 no2} {set dev($k)}]
    set pin_outn [gate_x $dev(ms2)]
    set pin_outp [gate_x $dev(ms1)]

    # nets of each half: in, x (its drain node), the other half's drain node,
    # y and the output; the first inverter's output spine sits on its drains
    foreach suffix {1 2} in {in inb} x {x xb} other {xb x} y {y yb} out {outb out} {
        set ms $dev(ms$suffix)
        set ml $dev(ml$suffix)
        set mf $dev(mf$suffix)
        set mo $dev(mo$suffix)
        set ni $dev(ni$suffix)
        set nk $dev(nk$suffix)
        set nf $dev(nf$suffix)
        set no $dev(no$suffix)

        # sources
        foreach {d i} [list $ms 0 $mf 0 $mo 0 $mo 2] {strip $d [outward $d $i] $vdd_y}
        foreach {d i} [list $ni 0 $ni 2 $nk 1 $nf 0 $no 0 $no 2] {strip $d [outward $d $i] $vss_y}

        # series node of the load stack, bridged in Metal1 above the p row
        set xa [outward_x $ms 1]
        set xb [outward_x $ml 0]
        set yc [expr {max([dict get $ms sy1], [dict get $ml sy1])}]
        rect metal1 [expr {$xa - 0.13}] [expr {$yc - 0.2}] [expr {$xa + 0.13}] [expr {$yc + 0.4}]
        rect metal1 [expr {$xb - 0.13}] [expr {$yc - 0.2}] [expr {$xb + 0.13}] [expr {$yc + 0.4}]
        rect metal1 [expr {min($xa, $xb) - 0.13}] [expr {$yc + 0.14}] [expr {max($xa, $xb) + 0.13}] [expr {$yc + 0.4}]

        # drains: one bar per net in each row, tied on Metal4
        set nbar [expr {$n_y + 0.1}]
        set pbar [expr {$p_y + 0.3}]
        set spine_x [outward_x $nk 0]
        bar $nbar $spine_x [list $ni 1 $nk [outward $nk 0]]
        bar $pbar $spine_x [list $ml [outward $ml 1]]
        spine $x $spine_x [expr {$nbar - 0.4}] [expr {$pbar + 0.4}]
        set spine_y [outward_x $mf 1]
        bar $nbar $spine_y [list $nf [outward $nf 1]]
        bar $pbar $spine_y [list $mf [outward $mf 1]]
        spine $y $spine_y [expr {$nbar - 0.4}] [expr {$pbar + 0.4}]
        set spine_out [expr {[gate_x $mo] + 0.5 * ([outward_x $mo 2] - [gate_x $mo])}]
        bar $nbar $spine_out [list $no 1]
        bar $pbar $spine_out [list $mo 1]
        spine $out $spine_out [expr {$nbar - 0.4}] [expr {$pbar + 0.4}]
        if {$out eq "out"} {
            set pin_out $spine_out
        } else {
            set pin_outb $spine_out
        }

        # gates; the cross-coupled pair lands on the cross track. The output
        # inverter's gates rise over its inner finger, off the output spine.
        set col_keeper [gate_x $nk]
        set col_y [expr {([outward_x $mo 0] + [outward_x $mo 1]) / 2.0}]
        gate $ms $in mid
        gate $ni $in mid @[gate_x $ms]
        gate $nk ${other}_cross mid
        gate $ml ${other}_cross mid @$col_keeper
        gate $mf $x mid
        gate $nf $x mid @[gate_x $mf]
        gate $mo $y mid @$col_y
        gate $no $y mid @$col_y

        # input spine from the bottom edge, its track centred on it
        set col_in [gate_x $ms]
        spine $in $col_in 0 [expr {[track_y mid $in] + 0.15}]
        hit mid $in [expr {$col_in - 0.25}]
        hit mid $in [expr {$col_in + 0.25}]

        # output pad for the phase wire
        via via4 $spine_out $rest_via_y
        rect metal5 [expr {$spine_out - 0.1}] [expr {$rest_via_y - 0.4}] [expr {$spine_out + 0.1}] [expr {$rest_via_y + 0.4}]
    }

    # the twist on the centre line
    set step 0.55
    set y_cross [track_y mid x_cross]
    set y_step [track_y mid xb_step]
    set y_own [track_y mid x]
    foreach {net x y0 y1} [list x $c $y_cross $y_own \
            xb [expr {$c - $step}] $y_step $y_own \
            xb [expr {$c + $step}] $y_cross $y_step] {
        set ya [expr {min($y0, $y1) - 0.15}]
        set yb [expr {max($y0, $y1) + 0.15}]
        rect metal4 [expr {$x - 0.1}] $ya [expr {$x + 0.1}] $yb
        lappend ::m4 [list $x $ya $yb $net]
        via via3 $x $y0
        via via3 $x $y1
    }
    hit mid x_cross $c
    hit mid x $c
    hit mid xb [expr {$c - $step}]
    hit mid xb_step [expr {$c - $step}]
    hit mid xb_step [expr {$c + $step}]
    hit mid xb_cross [expr {$c + $step}]

    check_risers $name
    draw_tracks
}

# Kick driver, in the restorer row's spot of the left dummy column
# vdd at the bottom, vss at the top, as in the bottom restorer row.
proc draw_driver {x0 vdd_y vss_y well} {
    global size
    lassign $size(driver_p) w l nf
    set p [device driver_p p $w $l $nf [expr {$x0 + 4.0}] 1.29 top]
    lassign $size(driver_n) w l nf
    set n [device driver_n n $w $l $nf [expr {$x0 + 4.31}] [expr {$well + 0.6 - 0.37}] bot]
    strip $p 0 $vdd_y
    strip $n 0 $vss_y

    # gates joined in Metal1, en leaves at the left edge
    set gx [gate_x $p]
    rect metal1 [expr {$gx - 0.15}] [dict get $p gy0] [expr {$gx + 0.15}] [dict get $n gy1]
    set ey [expr {[dict get $p gy1] + 0.5}]
    rect metal1 $x0 $ey [expr {$gx + 0.15}] [expr {$ey + 0.3}]
    label_at en metal1 $x0 $ey [expr {$x0 + 0.3}] [expr {$ey + 0.3}]

    # drains: Via1 at the far ends, joined on Metal2, up to Metal4
    set dx [lindex [dict get $p strips] 1]
    set py [expr {[dict get $p sy0] - 0.1}]
    set ny [expr {[dict get $n sy1] + 0.1}]
    rect metal1 [expr {$dx - 0.13}] [expr {$py - 0.15}] [expr {$dx + 0.13}] [dict get $p sy0]
    rect metal1 [expr {$dx - 0.13}] [dict get $n sy1] [expr {$dx + 0.13}] [expr {$ny + 0.15}]
    via via1 $dx $py
    via via1 $dx $ny
    set top [expr {$ny + 0.5}]
    rect metal2 [expr {$dx - 0.1}] [expr {$py - 0.15}] [expr {$dx + 0.1}] [expr {$top + 0.15}]
    via via2 $dx $top
    rect metal3 [expr {$dx - 0.15}] [expr {$top - 0.25}] [expr {$dx + 0.15}] [expr {$top + 0.25}]
    via via3 $dx $top
    return [list $dx $top]
}

# Decap, in the restorer row's spot of the right dummy column
proc draw_decap {x0 vss_y vring_y} {
    global size
    lassign $size(decap) w l nf
    set d [device decap n $w $l $nf [expr {$x0 + 2.2}] [expr {$vss_y - 0.7 - $w - 0.37}] bot]
    set n [llength [dict get $d strips]]
    for {set i 0} {$i < $n} {incr i} {strip $d $i $vss_y}
    set gx [gate_x $d]
    set y1 [dict get $d gy1]
    set y0 [expr {$y1 - 0.32}]
    rect metal1 [expr {$gx - 0.15}] $y0 [expr {$gx + 0.15}] $y1
    via via1 $gx [expr {($y0 + $y1) / 2.0}]
    rect metal2 [expr {$gx - 0.1}] [expr {$y0 - 0.05}] [expr {$gx + 0.1}] [expr {$vring_y + 0.2}]
    via via1 $gx $vring_y
}

# Core
# Two facing rows of stage and restorer columns. The bottom row is drawn as
# is (restorer below its stage, flipped upside down, sharing its vss rail),
# the top row is the same turned by 180 degrees, so the vring rails of both
# rows face the ring channel between them. Columns 0 and 5 hold dummy
# stages; their restorer spots hold the kick driver (left) and the decap
# (right). The ring runs 0 to 3 along the top row, 4 to 7 back along the
# bottom row; the two folds and the end cross sit in the ring channel.
proc place {cell orient x y name} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $cell $orient
    identify $name
    select clear
}

# pin x of stage k in the core: bottom row as drawn, top row turned
proc pin_x {k offset} {
    global cell_w
    if {$k < 4} {
        return [expr {($k + 1) * $cell_w + $cell_w - $offset}]
    }
    return [expr {(8 - $k) * $cell_w + $offset}]
}

# ring node on an output of stage k: outp carries p(k) on even stages
proc node {k side} {
    set own [expr {($k % 2 == 0) == ($side eq "p")}]
    return p[expr {$own ? $k : $k + 8}]
}

proc draw_core {} {
    global cell_w stage_h rest_h rest_well gap_pitch gap_edge
    global pin_outn pin_outp pin_inn pin_inp pin_kp pin_out pin_outb rest_via_y
    global wires phase_wires
    set w $cell_w
    set s0 $gap_edge
    set t $gap_pitch
    set gap [expr {2 * ($s0 + 2 * $t) + 1.0}]

    draw_restorer rc_restorer
    draw_stage rc_stage ring
    draw_stage rc_stage_kick kick
    draw_stage rc_stage_dummy dummy
    set hs $stage_h
    set hr $rest_h
    puts [format "stage pins (um): outn %.3f outp %.3f inn %.3f inp %.3f kp %.3f" $pin_outn $pin_outp $pin_inn $pin_inp $pin_kp]
    load ring_core
    cell_reset

    set yg0 [expr {$hr + $hs}]
    set yg1 [expr {$yg0 + $gap}]
    set yt0 [expr {$yg1 + $hs}]
    set ye [expr {$yt0 + $hr}]
    set xe [expr {6 * $w}]

    # cells; column j holds stage j-1 on top and stage 8-j below
    for {set j 0} {$j < 6} {incr j} {
        set x [expr {$j * $w}]
        if {$j == 0 || $j == 5} {
            place rc_stage_dummy 0 $x $hr dummy_b$j
            place rc_stage_dummy 180 $x $yg1 dummy_t$j
            continue
        }
        set top [expr {$j - 1}]
        set bottom [expr {8 - $j}]
        place [expr {$top == 0 ? "rc_stage_kick" : "rc_stage"}] 180 $x $yg1 stage$top
        place [expr {$bottom == 7 ? "rc_stage_kick" : "rc_stage"}] 0 $x $hr stage$bottom
        place rc_restorer h $x $yt0 restore$top
        place rc_restorer v $x 0 restore$bottom
    }

    # dummy-column spots: rails continued; taps and well where the kick
    # driver's pmos needs them (bottom left) and along the top row
    set spot_well 5.0
    foreach x [list 0 [expr {5 * $w}]] {
        if {$x == 0} {
            rail n $x [expr {$x + $w}] 0.38 0.98
            rect nwell $x 0 [expr {$x + $w}] $spot_well
        } else {
            rect metal1 $x 0.38 [expr {$x + $w}] 0.98
        }
        rail p $x [expr {$x + $w}] [expr {$hr - 0.6}] $hr
        rail n $x [expr {$x + $w}] [expr {$ye - 0.98}] [expr {$ye - 0.38}]
        rail p $x [expr {$x + $w}] $yt0 [expr {$yt0 + 0.6}]
        rect nwell $x [expr {$yt0 + $rest_well}] [expr {$x + $w}] $ye
    }
    set driver [draw_driver 0 0.68 [expr {$hr - 0.3}] $spot_well]
    draw_decap [expr {5 * $w}] [expr {$hr - 0.3}] [expr {$yg0 - 0.5}]

    # ring channel: one well over both rows' vring rails. The rails are tied
    # by Metal2 straps in the dummy columns only; a plate under the ring
    # wires would load every ring node.
    rect nwell 0 [expr {$yg0 - 1.0}] $xe [expr {$yg1 + 1.0}]
    foreach x [list 3.0 [expr {$xe - 3.0}]] {
        rect metal2 [expr {$x - 0.5}] [expr {$yg0 - 1.2}] [expr {$x + 0.5}] [expr {$yg1 + 1.2}]
        foreach y [list [expr {$yg0 - 0.5}] [expr {$yg1 + 0.5}]] {
            foreach dx {-0.25 0.25} {
                via via1 [expr {$x + $dx}] $y
            }
        }
    }
    label_at vring metal2 2.6 $yg0 3.4 $yg1

    # tracks of the ring channel
    set near_b [expr {$yg0 + $s0}]
    set far_b [expr {$near_b + $t}]
    set kick_b [expr {$far_b + $t}]
    set near_t [expr {$yg1 - $s0}]
    set far_t [expr {$near_t - $t}]
    set kick_t [expr {$far_t - $t}]

    set wires {}
    # stage k output to stage k+1 input, n on the near track, p on the far one
    for {set k 0} {$k < 8} {incr k} {
        if {$k == 3 || $k == 7} continue
        set edge [expr {$k < 4 ? $yg1 : $yg0}]
        foreach {side out in near far} [list n $pin_outn $pin_inn $near_t $near_b p $pin_outp $pin_inp $far_t $far_b] {
            set y [expr {$k < 4 ? $near : $far}]
            set xa [pin_x $k $out]
            set xb [pin_x [expr {$k + 1}] $in]
            gap_wire [node $k $side] [list [list $xa $edge] [list $xa $y] [list $xb $y] [list $xb $edge]]
        }
    }

    # kick gates of stages 0 and 7 on enb, from the driver
    lassign $driver dx dy
    rect metal4 [expr {$dx - 0.1}] [expr {$dy - 0.15}] [expr {$dx + 0.1}] [expr {$kick_t + 0.15}]
    lappend m4 [list $dx [expr {$dy - 0.15}] [expr {$kick_t + 0.15}] enb]
    foreach y [list $kick_b $kick_t] edge [list $yg0 $yg1] k {7 0} {
        set kx [pin_x $k $pin_kp]
        via via3 $dx $y
        rect metal3 [expr {$dx - 0.15}] [expr {$y - 0.1}] [expr {$kx + 0.15}] [expr {$y + 0.1}]
        lappend m3 [list $y [expr {$dx - 0.15}] [expr {$kx + 0.15}] enb]
        set ya [expr {min($y, $edge) - 0.15}]
        set yb [expr {max($y, $edge) + 0.15}]
        rect metal4 [expr {$kx - 0.1}] $ya [expr {$kx + 0.1}] $yb
        lappend m4 [list $kx $ya $yb enb]
        via via3 $kx $y
    }

    # folds: along the channel to a riser whose x makes the length equal, on
    # whichever side keeps clear of the wires already drawn. The vertical
    # length is the channel height on any pair of tracks, as long as the path
    # keeps going one way, so other tracks are tried when the first pair is
    # taken.
    set length [expr {2 * $s0 + $pin_outn - $pin_inn + $w}]
    set reach [expr {$length - $gap}]
    set levels [list $near_t $far_t $kick_t $kick_b $far_b $near_b]
    foreach {from to pair out in y_from y_to} [list \
            3 4 p $pin_outp $pin_inp $far_t $far_b \
            3 4 n $pin_outn $pin_inn $near_t $near_b \
            7 0 p $pin_outp $pin_inn $far_b $near_t \
            7 0 n $pin_outn $pin_inp $near_b $far_t] {
        set xa [pin_x $from $out]
        set xb [pin_x $to $in]
        set ea [expr {$from < 4 ? $yg1 : $yg0}]
        set eb [expr {$to < 4 ? $yg1 : $yg0}]
        set name [node $from $pair]
        set pairs [list [list $y_from $y_to]]
        foreach ya $levels {
            foreach yb $levels {
                if {($ea - $ya) * ($ya - $yb) >= 0 && ($ya - $yb) * ($yb - $eb) >= 0} {
                    lappend pairs [list $ya $yb]
                }
            }
        }
        set done 0
        foreach pair_y $pairs {
            lassign $pair_y ya yb
            foreach side {1 -1} {
                set xf [expr {($xa + $xb + $side * $reach) / 2.0}]
                if {$side * ($xf - $xa) < 0 || $side * ($xf - $xb) < 0} continue
                set points [list [list $xa $ea] [list $xa $ya] [list $xf $ya] [list $xf $yb] [list $xb $yb] [list $xb $eb]]
                if {[gap_clear $name $points]} {
                    gap_wire $name $points
                    set done 1
                    break
                }
            }
            if {$done} break
        }
        if {!$done} {error "ring channel: no room for the fold of $name"}
    }

    check_risers "ring channel"

    # supplies: Metal2 straps in the dummy columns tie the rails of both rows
    foreach {x net} [list 0.6 vdd 1.6 vss [expr {$xe - 0.6}] vdd [expr {$xe - 1.6}] vss] {
        if {$net eq "vdd"} {
            set ya 0.68
            set yb [expr {$ye - 0.68}]
        } else {
            set ya [expr {$hr - 0.3}]
            set yb $yt0
        }
        rect metal2 [expr {$x - 0.35}] [expr {$ya - 0.2}] [expr {$x + 0.35}] [expr {$yb + 0.2}]
        via via1 $x $ya
        via via1 $x $yb
    }
    label_at vdd metal1 0 0.38 0.4 0.98
    label_at vss metal1 0 [expr {$hr - 0.6}] 0.4 [expr {$hr + 0.6}]

    # phase outputs: all the same length to the top edge. Bottom-row wires
    # rise to just above their restorer and move in to their riser; top-row
    # wires first fold down to the middle of the core, then move in to a
    # riser of their own, so both wires of a restorer stay mirror images
    # within their column. The fold height makes the lengths equal.
    # The risers keep 1.2 um from each other and about 0.8 um from the
    # stages' Metal4, because a phase wire over a ring node slows the ring.
    set c [expr {$w / 2.0}]
    set pad [expr {$pin_outb - $c}]
    set riser_top 3.8
    set riser_bottom 2.6
    set yb_via [expr {$hr - $rest_via_y}]
    set yt_via [expr {$yt0 + $rest_via_y}]
    set ymid [expr {($yb_via + $yt_via + ($pad - $riser_top) - ($pad - $riser_bottom)) / 2.0}]
    set phase_wires {}
    for {set k 0} {$k < 8} {incr k} {
        # the restorer's in meets the stage's outp, which is p(k+8) on odd stages
        set odd [expr {$k % 2}]
        foreach {offset name} [list $pin_out [expr {$odd ? $k + 8 : $k}] $pin_outb [expr {$odd ? $k : $k + 8}]] {
            if {$k < 4} {
                set x [expr {($k + 1) * $w + $w - $offset}]
                set centre [expr {($k + 1.5) * $w}]
                set xr [expr {$centre + ($x < $centre ? -$riser_top : $riser_top)}]
                set path [list [list $x $yt_via] [list $x $ymid] [list $xr $ymid] [list $xr $ye]]
            } else {
                set x [expr {(8 - $k) * $w + $offset}]
                set centre [expr {(8.5 - $k) * $w}]
                set xr [expr {$centre + ($x < $centre ? -$riser_bottom : $riser_bottom)}]
                set ya [expr {$yb_via + 1.0}]
                set path [list [list $x $yb_via] [list $x $ya] [list $xr $ya] [list $xr $ye]]
            }
            set len [metal_path metal5 0.3 $path]
            lappend phase_wires [list ph$name $len]
            set xl [lindex $path end 0]
            label_at ph$name metal5 [expr {$xl - 0.15}] [expr {$ye - 0.6}] [expr {$xl + 0.15}] $ye
        }
    }
}

# Manhattan path of WIDTH on LAYER through POINTS; returns its centre length
proc metal_path {layer width points} {
    set h [expr {$width / 2.0}]
    set length 0.0
    for {set i 1} {$i < [llength $points]} {incr i} {
        lassign [lindex $points [expr {$i - 1}]] x0 y0
        lassign [lindex $points $i] x1 y1
        rect $layer [expr {min($x0, $x1) - $h}] [expr {min($y0, $y1) - $h}] [expr {max($x0, $x1) + $h}] [expr {max($y0, $y1) + $h}]
        set length [expr {$length + abs($x1 - $x0) + abs($y1 - $y0)}]
    }
    return $length
}

# points of a path without repeated or collinear ones
proc simplify {points} {
    set out {}
    foreach p $points {
        if {[llength $out] && [lindex $out end] eq $p} continue
        if {[llength $out] >= 2} {
            lassign [lindex $out end-1] x0 y0
            lassign [lindex $out end] x1 y1
            lassign $p x2 y2
            if {($x0 == $x1 && $x1 == $x2) || ($y0 == $y1 && $y1 == $y2)} {
                set out [lreplace $out end end $p]
                continue
            }
        }
        lappend out $p
    }
    return $out
}

# legs of a ring wire: vertical ones on Metal4, horizontal ones on Metal3
proc legs {points} {
    set points [simplify $points]
    set out {}
    for {set i 1} {$i < [llength $points]} {incr i} {
        lassign [lindex $points [expr {$i - 1}]] x0 y0
        lassign [lindex $points $i] x1 y1
        if {$x0 == $x1} {
            lappend out [list metal4 $x0 [expr {min($y0, $y1) - 0.15}] [expr {max($y0, $y1) + 0.15}]]
        } else {
            set xa [expr {min($x0, $x1) - 0.15}]
            set xb [expr {max($x0, $x1) + 0.15}]
            if {$xb - $xa < 0.8} {
                set xm [expr {($xa + $xb) / 2.0}]
                set xa [expr {$xm - 0.4}]
                set xb [expr {$xm + 0.4}]
            }
            lappend out [list metal3 $y0 $xa $xb]
        }
    }
    return $out
}

# Does a wire of NAME through POINTS keep clear of the other nets' legs?
proc gap_clear {name points} {
    global m4 m3
    set own [legs $points]
    foreach leg $own {
        lassign $leg layer c a0 a1
        set list [expr {$layer eq "metal4" ? $m4 : $m3}]
        foreach other $own {
            lassign $other olayer oc b0 b1
            if {$olayer eq $layer && abs($c - $oc) > 0.001 && abs($c - $oc) < 0.42 && $a0 < $b1 + 0.21 && $b0 < $a1 + 0.21} {
                return 0
            }
        }
        foreach other $list {
            lassign $other oc b0 b1 net
            set dc [expr {abs($c - $oc)}]
            if {$net eq $name && $dc < 0.001} continue
            if {$dc < 0.42 && $a0 < $b1 + 0.21 && $b0 < $a1 + 0.21} {return 0}
        }
    }
    return 1
}

# ring wire in the channel; the node's name goes on its first Metal3 leg,
# so benches can probe it
proc gap_wire {name points} {
    global wires m4 m3
    if {![gap_clear $name $points]} {error "ring channel: wire $name collides"}
    set points [simplify $points]
    set length 0.0
    for {set i 1} {$i < [llength $points]} {incr i} {
        lassign [lindex $points [expr {$i - 1}]] x0 y0
        lassign [lindex $points $i] x1 y1
        set length [expr {$length + abs($x1 - $x0) + abs($y1 - $y0)}]
    }
    foreach leg [legs $points] {
        lassign $leg layer c a0 a1
        if {$layer eq "metal4"} {
            rect metal4 [expr {$c - 0.1}] $a0 [expr {$c + 0.1}] $a1
            lappend m4 [list $c $a0 $a1 $name]
        } else {
            rect metal3 $a0 [expr {$c - 0.1}] $a1 [expr {$c + 0.1}]
            lappend m3 [list $c $a0 $a1 $name]
        }
    }
    for {set i 1} {$i < [llength $points] - 1} {incr i} {
        via via3 {*}[lindex $points $i]
    }
    lassign [lindex $points 1] x0 y0
    lassign [lindex $points 2] x1 y1
    set xm [expr {($x0 + $x1) / 2.0}]
    box [snap [expr {$xm - 0.1}]]um [snap [expr {$y0 - 0.1}]]um [snap [expr {$xm + 0.1}]]um [snap [expr {$y0 + 0.1}]]um
    label $name FreeSans 0.2 0 0 0 c metal3
    lappend wires [list $name $length]
}

draw_core
puts "ring wires (um): [lmap p [lsort -dictionary -index 0 $wires] {format %s=%.2f {*}$p}]"
puts "phase wires (um): [lmap p $phase_wires {format %s=%.2f {*}$p}]"
select top cell
puts "ring_core size (um): [box width] x [box height]"
file mkdir build/layout
gds write build/layout/ring_core.gds
quit -noprompt
