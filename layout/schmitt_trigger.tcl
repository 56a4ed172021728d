# Schmitt trigger without its copy XMC, which sits beside M9 in loop_pmos

# name, W, L, fingers, gate, drain, source
set schmitt_pmos {
    gap  1.025
    XMK  2    0.15 1 kg    x     xc
    gap  0.1
    XKB  0.42 8    1 kg    kg    vdd
    XPB  2    1    1 pb    pb    vdd
    XPK  2    1    1 pb    kn    vdd
    XPI  2    1    1 pb    g     vdd
    XLS  2    1    1 pb    y     vdd
    XPH  1    1    1 pb    vh    vdd
    gap  0.1
    XSFP 0.42 0.15 1 dir   sfg   kn
    gap  0.1
    XI1P 1    0.15 1 y     p     vdd
    XI2P 3    0.35 1 p     dir   vdd
    XI3P 3    0.35 1 dir   dirb  vdd
    XI4P 2    0.35 1 p     sq    vdd
}
set schmitt_logic {
    XSFN 0.42 0.15 1 dir   sfg   xr
    gap  0.1
    XSC  1    0.5  1 kn    y     ys
    gap  0.1
    XI1N 0.5  0.15 1 y     p     vss
    XI2N 1.5  0.35 1 p     dir   vss
    XI3N 1.5  0.35 1 dir   dirb  vss
    XI4N 1    0.35 1 p     sq    vss
}
# XSG and XSGC, and XFN and XHR, are listed so that each pair conducts in
# the same direction, which puts gs on facing contacts.
set schmitt_nmos {
    gap  0.1
    XSG  0.84 0.5  1 x     vss   gs
    XSGC 1    0.5  1 kn    gs    g
    gap  0.1
    XFN  1    0.15 1 vh    vdd   x
    gap  0.1
    XHR  1    0.15 1 vh    vh    xr
    gap  0.1
    XK1  2    0.15 1 kn    x     t1
    gap  0.1
    XON  2    0.15 1 g     x     s4
    gap  0.1
    XFD  2    0.15 1 x     x     s4
    gap  0.1
    XSF  2    0.15 1 sfg   vdd   s4
    gap  0.1
    XCS  2    2    1 sfg   vss   vss
    XGD  0.42 16   1 g     g     vss
    XKS  2    2    1 ibias kg    vss
    XNB  4    2    1 ibias ibias vss
    XNP  2    2    1 ibias pb    vss
}

# Threshold units, nfet L = 10 um, from the left: W, name, drain. The diode
# XNR and the fixed unit XN1 share the middle, the four steered units sit
# two either side, and a dummy of the steered size closes each end.
set schmitt_units {
    4.04 {}   vss
    4.04 XN4A s4
    4.04 XN4B s4
    4    XNR  ith
    3.96 XN1  t1
    4.04 XN4C s4
    4.04 XN4D s4
    4.04 {}   vss
}

# rows of a table, with "gap WIDTH" kept as it is
proc entries {table} {
    set result {}
    while {[llength $table]} {
        if {[lindex $table 0] eq "gap"} {
            lappend result [lrange $table 0 1]
            set table [lrange $table 2 end]
        } else {
            lappend result [lrange $table 0 6]
            set table [lrange $table 7 end]
        }
    }
    return $result
}

# Units block: one substrate ring with the sense pair below and the
# threshold units above.
#
# The sense pair XSE and XSR is turned by 90 degrees, so each device lies
# across the block with its gate pad on the right, its source along the
# bottom (m1 plate down to the ring) and its drain along the top. XSE is on
# the left, over the nodes of x in the nMOS row.
#
# The units and XKN are turned by 270 degrees, so each gate runs up the
# block with its pad on the left, the drain contact at the bottom and the
# source at the top. The sources go up to the ring in m1, the drains down to
# an m2 track of their net, and one m2 track across the middle joins the
# unit gate pads. XKN sits at the right end with a pad of its own.
proc schmitt_units {} {
    global schmitt_units
    set ring 0.4
    set inner [expr {$ring + 0.85}]
    set pitch 5.0
    set length 10
    set contact [expr {$length / 2.0 + 0.145}]
    set sense_y 2.2
    set sense_contact 0.645
    set sense_top [expr {$sense_y + $sense_contact}]
    set tracks [dict create t1 3.75 s4 4.45]
    set centre_y [expr {5.2 + $contact}]
    set height [expr {$centre_y + $length / 2.0 + 0.29 + 0.85 + $ring}]

    # sense pair: x of the cell origins
    set se_x [expr {$inner + 0.285 + 0.21 + 0.05}]
    set se_pad [expr {$se_x + 0.33}]
    set se_via [expr {$se_pad + 0.6}]
    set sr_x [expr {$se_via + 0.6 + 20.16 + 0.155}]
    set sr_pad [expr {$sr_x + 20.28}]
    set sense_right [expr {$sr_x + 20.465}]

    # units and XKN: x of the cell origins
    set half [expr {[tcl::mathfunc::max {*}[lmap {w name net} $schmitt_units {set w}]] / 2}]
    set first [expr {$inner + $half + 0.305}]
    set count [expr {[llength $schmitt_units] / 3}]
    set last [expr {$first + ($count - 1) * $pitch}]
    set kn_x [expr {$last + $half + 0.285 + 0.6 + 0.21 + 0.305}]
    set kn_pad [expr {$kn_x - 0.33}]
    set width [expr {max($sense_right, $kn_x + 0.5) + 0.85 + $ring}]

    mos_cell schmitt_sense_e nfet 0.42 1 1
    mos_cell schmitt_sense_r nfet 40.32 1 1
    mos_cell schmitt_keeper nfet 0.42 8 1
    foreach w [lsort -unique [lmap {w name net} $schmitt_units {set w}]] {
        mos_cell schmitt_unit_[string map {. _} $w] nfet $w $length 1
    }
    load schmitt_units
    tap_ring nfet $ring $ring [expr {$width - $ring}] [expr {$height - $ring}]
    set pins [dict create vss [list [list $ring [expr {$width - $ring}] $ring]]]
    foreach y [list $ring [expr {$height - $ring}]] {
        ring_pin $ring [expr {$width - $ring}] $y
    }

    # sense pair: sources down to the ring, drains on m2
    place schmitt_sense_e $se_x $sense_y 90
    place schmitt_sense_r $sr_x $sense_y 90
    set source_y [expr {$sense_y - $sense_contact}]
    foreach {x w} [list $se_x 0.42 $sr_x 40.32] {
        rect m1 [expr {$x - $w / 2 - 0.155}] $ring [expr {$x + $w / 2 - 0.355}] [expr {$source_y + 0.115}]
    }
    set se_drain [expr {$se_x - 0.155}]
    via via1 $se_drain $sense_top
    track [expr {$se_drain - 0.3}] [expr {$se_drain + 0.2}] $sense_top
    dict set pins ys [list [list [expr {$se_drain - 0.3}] [expr {$se_drain + 0.2}] $sense_top]]
    rect m1 [expr {$se_pad - 0.115}] [expr {$sense_y - 0.115}] [expr {$se_via + 0.16}] [expr {$sense_y + 0.115}]
    via via1 $se_via $sense_y
    track [expr {$se_via - 0.2}] [expr {$se_via + 0.2}] $sense_y
    dict set pins x [list [list [expr {$se_via - 0.2}] [expr {$se_via + 0.2}] $sense_y]]

    # XSR: drain over to the gate pad in m1, xr on an m2 track along the drain
    rect m1 [expr {$sr_pad - 0.38}] $sense_y [expr {$sr_pad + 0.115}] [expr {$sense_top + 0.115}]
    set xr_left [expr {$sr_x - 10.0}]
    set xr_right [expr {$sr_x + 10.0}]
    foreach x [list $xr_left $sr_x $xr_right] {
        via via1 $x $sense_top
    }
    track [expr {$xr_left - 0.2}] [expr {$xr_right + 0.2}] $sense_top
    dict set pins xr [list [list [expr {$xr_left - 0.2}] [expr {$xr_right + 0.2}] $sense_top]]

    # units
    set index 0
    set drains {}
    set gate_left ""
    foreach {w name net} $schmitt_units {
        set x [expr {$first + $index * $pitch}]
        incr index
        place schmitt_unit_[string map {. _} $w] $x $centre_y 270
        set xd [expr {$x + 0.155}]
        set pad [expr {$x - $w / 2 - 0.12}]
        set bottom [expr {$centre_y - $contact}]
        set top [expr {$centre_y + $contact}]
        if {$name eq ""} {
            # dummy: one m1 plate from the drain contact to the ring
            rect m1 [expr {$pad - 0.115}] [expr {$bottom - 0.115}] [expr {$xd + $w / 2}] [expr {$height - $ring}]
            continue
        }
        if {$gate_left eq ""} { set gate_left [expr {$pad - 0.2}] }
        set gate_right [expr {$pad + 0.2}]
        rect m1 [expr {$xd - 0.2}] $top [expr {$xd + 0.2}] [expr {$height - $ring}]
        via via1 $pad $centre_y
        if {$net eq "ith"} {
            # diode: drain contact over to the gate pad in m1
            rect m1 [expr {$pad - 0.115}] [expr {$bottom - 0.2}] $xd [expr {$bottom + 0.2}]
            set ith_x [expr {$x + $pitch / 2}]
            continue
        }
        set y [dict get $tracks $net]
        rect m1 [expr {$xd - 0.2}] $y [expr {$xd + 0.2}] $bottom
        via via1 $xd $y
        dict lappend drains $net $xd
    }
    track $gate_left $gate_right $centre_y
    dict set pins ith [list [list $gate_left $gate_right $centre_y]]
    dict for {net xs} $drains {
        set y [dict get $tracks $net]
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        track $left $right $y
        dict set pins $net [list [list $left $right $y]]
    }

    # XKN: diode like XNR, kn on an m2 stub right of the pad
    place schmitt_keeper $kn_x $centre_y 270
    set xd [expr {$kn_x + 0.155}]
    set kn_contact 4.145
    rect m1 [expr {$xd - 0.2}] [expr {$centre_y + $kn_contact}] [expr {$xd + 0.2}] [expr {$height - $ring}]
    rect m1 [expr {$kn_pad - 0.115}] [expr {$centre_y - $kn_contact - 0.2}] $xd [expr {$centre_y - $kn_contact + 0.2}]
    set kn_y [expr {$centre_y - 2.0}]
    via via1 $kn_pad $kn_y
    track [expr {$kn_pad - 0.2}] [expr {$kn_pad + 0.2}] $kn_y
    dict set pins kn [list [list [expr {$kn_pad - 0.2}] [expr {$kn_pad + 0.2}] $kn_y]]

    label_pins $pins
    select top cell
    dict create width $width height $height pins $pins ith $ith_x xr $sr_x
}

# pins of a placed part: {x1 x2 y}
proc part_pin {parts part net {index 0}} {
    lassign [dict get $parts $part origin] dx dy
    lassign [lindex [dict get $parts $part pins $net] $index] x1 x2 y
    list [expr {$x1 + $dx}] [expr {$x2 + $dx}] [expr {$y + $dy}]
}

proc schmitt_parts {} {
    global schmitt_pmos schmitt_logic schmitt_nmos
    set parts [dict create]
    dict set parts units [schmitt_units]
    dict set parts pmos [mos_row schmitt_p pfet vdd [entries $schmitt_pmos]]
    dict set parts logic [mos_row schmitt_l nfet vss [entries $schmitt_logic]]
    dict set parts nmos [mos_row schmitt_n nfet vss [entries $schmitt_nmos]]
    return $parts
}

# x of a device terminal's riser: the gate in the middle, drain and source
# contacts at least 0.75 um either side, so that the three risers of a short
# device keep the m3 spacing
proc terminal_x {parts part device role} {
    set row [dict get $parts $part]
    set table [set ::schmitt_$part]
    set centre [expr {[lindex [dict get $row devices $device] 0] + [lindex [dict get $row origin] 0]}]
    set index [lsearch -exact $table $device]
    set l [lindex $table [expr {$index + 2}]]
    set reach [expr {max(0.75, ($l + 0.29) / 2)}]
    switch $role {
        gate { return $centre }
        drain { return [expr {$centre - $reach}] }
        source { return [expr {$centre + $reach}] }
    }
}

# m2 segment of a net in a placed part nearest to x (then to the height
# toward), in trigger coordinates, stretched to reach x
proc reach {parts part net x {toward ""}} {
    lassign [dict get $parts $part origin] dx dy
    set best ""
    foreach segment [dict get $parts $part pins $net] {
        lassign $segment x1 x2 y
        set x1 [expr {$x1 + $dx}]
        set x2 [expr {$x2 + $dx}]
        set distance [expr {max(0, $x1 - $x, $x - $x2)}]
        if {$toward ne ""} {
            set distance [expr {1000 * $distance + abs($y + $dy - $toward)}]
        }
        if {$best eq "" || $distance < [lindex $best 0]} {
            set best [list $distance $x1 $x2 [expr {$y + $dy}]]
        }
    }
    lassign $best distance x1 x2 y
    track [expr {min($x1, $x - 0.2)}] [expr {max($x2, $x + 0.2)}] $y
    return $y
}

# m3 riser of a net, kept in a list so that schmitt_crossings can find two
# nets on one column
proc net_riser {net x y1 end1 y2 end2} {
    global schmitt_risers
    lappend schmitt_risers [list $net $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
    riser $x $y1 $end1 $y2 $end2
}

proc schmitt_crossings {} {
    global schmitt_risers
    set found {}
    foreach a $schmitt_risers {
        foreach b $schmitt_risers {
            lassign $a net1 x1 low1 high1
            lassign $b net2 x2 low2 high2
            if {[string compare $net1 $net2] >= 0} continue
            if {abs($x1 - $x2) < 0.7 && $low1 < $high2 + 0.3 && $low2 < $high1 + 0.3} {
                lappend found "$net1 at $x1 and $net2 at $x2"
            }
        }
    }
    if {[llength $found]} { error "m3 risers too close: [join $found {; }]" }
}

# Joins taps of one net on an m4 trunk at level, which also reaches any x
# in extra. A tap is either {part device role} in a row of devices or
# {part net x} elsewhere.
proc link {parts net level taps {extra {}}} {
    set xs $extra
    foreach tap $taps {
        lassign $tap part what role
        if {$role in {gate drain source}} {
            set x [terminal_x $parts $part $what $role]
        } else {
            set x $role
        }
        set y [reach $parts $part $net $x $level]
        net_riser $net $x $y m2 $level m4
        if {abs($y - $level) < 0.6} {
            # short riser: m3 least area
            set middle [expr {($y + $level) / 2}]
            rect m3 [expr {$x - 0.2}] [expr {$middle - 0.3}] [expr {$x + 0.2}] [expr {$middle + 0.3}]
        }
        lappend xs $x
    }
    rect m4 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$level - 0.2}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$level + 0.2}]
}

# m2 bridge between two pins of a row at their own heights
proc bridge {parts part net first second} {
    lassign [part_pin $parts $part $net $first] x1 - y1
    lassign [part_pin $parts $part $net $second] - x2 y2
    rect m2 $x1 [expr {min($y1, $y2) - 0.2}] $x2 [expr {max($y1, $y2) + 0.2}]
}

# pin index of a net over a device in a row, the lowest or the highest
proc pin_at {parts part net device {which lowest}} {
    set x [lindex [dict get $parts $part devices $device] 0]
    set found ""
    set index 0
    foreach segment [dict get $parts $part pins $net] {
        lassign $segment x1 x2 y
        if {$x1 - 0.8 <= $x && $x <= $x2 + 0.8} {
            if {$found eq "" || ($which eq "lowest") == ($y < $best)} {
                set found $index
                set best $y
            }
        }
        incr index
    }
    if {$found eq ""} { error "no $net pin at $device" }
    return $found
}

# Floorplan of the trigger, from the bottom: the pMOS row with the logic
# nMOS row on its right, a channel of m4 trunks, the nMOS row, and the units
# block with the sense pair along its bottom edge. The nodes of x sit at the
# left end of the nMOS row, over XMK at the left end of the pMOS row and
# under XSE, so x needs one short trunk at the top of the channel.
proc schmitt_trigger {} {
    global schmitt_risers
    set schmitt_risers {}
    set parts [schmitt_parts]
    set pmos_width [dict get $parts pmos width]
    set logic_x [expr {$pmos_width + 1.5}]
    set nmos_y 16.0
    set units_y [expr {$nmos_y + [dict get $parts nmos height] + 0.5}]
    set width [tcl::mathfunc::max [expr {$logic_x + [dict get $parts logic width]}] \
        [dict get $parts nmos width] [dict get $parts units width]]
    set height [expr {$units_y + [dict get $parts units height]}]
    dict set parts pmos origin {0 0}
    dict set parts logic origin [list $logic_x 0]
    dict set parts nmos origin [list 0 $nmos_y]
    dict set parts units origin [list 0 $units_y]

    load schmitt_trigger
    foreach {part cell} {pmos schmitt_p logic schmitt_l nmos schmitt_n units schmitt_units} {
        place $cell {*}[dict get $parts $part origin]
    }

    # local joins in the rows
    # pb over the loads, down to XPH's lower pads; ibias over the bias row;
    # vh over XFN and XHR; gs between XSG and XSGC; x along XK1, XON and
    # XFD; s4 along XON, XFD and XSF
    lassign [part_pin $parts pmos pb [pin_at $parts pmos pb XPB highest]] left - pb_y
    lassign [part_pin $parts pmos pb [pin_at $parts pmos pb XPH]] - right xph_y
    set xph_x [lindex [dict get $parts pmos devices XPH] 0]
    track $left [expr {$xph_x + 0.2}] $pb_y
    jog $xph_x $xph_y $pb_y
    lassign [part_pin $parts nmos ibias [pin_at $parts nmos ibias XKS]] left - ibias_y
    lassign [part_pin $parts nmos ibias [pin_at $parts nmos ibias XNP]] - right
    track $left $right $ibias_y
    bridge $parts nmos vh [pin_at $parts nmos vh XFN highest] [pin_at $parts nmos vh XHR highest]
    bridge $parts nmos gs [pin_at $parts nmos gs XSG] [pin_at $parts nmos gs XSGC]
    bridge $parts nmos x [pin_at $parts nmos x XK1] [pin_at $parts nmos x XFD]
    bridge $parts nmos s4 [pin_at $parts nmos s4 XON] [pin_at $parts nmos s4 XSF]

    # trunks in the channel, lowest first
    # x has the top track, under the nMOS row, with the bias trunks pb and kg
    # between it and the swinging nets below. xr, a diode node, sits next to
    # dirb instead of kn or kg, which set the unit and copy currents.
    set right_edge [expr {$width - 0.6}]
    link $parts ys 6.0 [list {logic XSC source} {units ys 10.5}]
    link $parts y 6.7 {{pmos XLS drain} {pmos XI1P gate} {logic XSC drain} {logic XI1N gate}}
    link $parts sq 7.4 {{pmos XI4P drain} {logic XI4N drain}} $right_edge
    link $parts p 8.1 {{pmos XI1P drain} {pmos XI2P gate} {pmos XI4P gate} {logic XI1N drain}
        {logic XI2N gate} {logic XI4N gate}}
    link $parts g 8.8 [list {pmos XPI drain} {nmos XSGC source} {nmos XON gate} \
        [list nmos g [expr {[terminal_x $parts nmos XGD gate] - 2.6}]]]
    link $parts sfg 9.5 {{pmos XSFP drain} {logic XSFN drain} {nmos XSF gate} {nmos XCS gate}}
    link $parts dir 10.2 {{pmos XSFP gate} {pmos XI2P drain} {pmos XI3P gate} {logic XSFN gate}
        {logic XI2N drain} {logic XI3N gate}} 0
    link $parts dirb 11.0 {{pmos XI3P drain} {logic XI3N drain}} 0
    link $parts xr 11.7 [list {nmos XHR source} {logic XSFN source} \
        [list units xr [expr {[dict get $parts units xr] + 9.0}]]]
    link $parts kn 12.4 [list {pmos XPK drain} {pmos XSFP source} {nmos XSGC gate} {nmos XK1 gate} \
        {logic XSC gate} [list units kn [terminal_x $parts logic XSC gate]]]
    link $parts vh 13.1 {{pmos XPH drain} {nmos XFN gate}}
    link $parts kg 13.8 {{pmos XMK gate} {pmos kg 8.2} {nmos XKS drain}}
    link $parts pb 14.5 [list [list pmos pb [lindex [dict get $parts pmos devices XPB] 0]] {nmos XNP drain}]
    link $parts x 15.2 {{pmos XMK drain} {nmos XSG gate} {nmos XFN source} {nmos XFD gate}}

    # x: XSG's gate up to XSE's
    set x [terminal_x $parts nmos XSG gate]
    set y [reach $parts units x $x]
    net_riser x $x [reach $parts nmos x $x] m2 $y m2

    # s4 and t1 up to the units' tracks
    foreach {net device role} {s4 XON source t1 XK1 source} {
        set x [terminal_x $parts nmos $device $role]
        net_riser $net $x [reach $parts nmos $net $x] m2 [reach $parts units $net $x] m2
    }

    # xc: XMK's source out to the left edge under the channel
    set xc_x [terminal_x $parts pmos XMK source]
    set y [reach $parts pmos xc $xc_x]
    net_riser xc $xc_x $y m2 4.6 m4
    rect m4 0 4.4 $xc_x 4.8

    # vdd: rail over the units from the left edge, down to the pMOS ring and
    # up from the drains of XFN and XSF
    set vdd_rail {31.1 33.1}
    set vdd_x 0.6
    lassign [part_pin $parts pmos vdd 1] - - pmos_top
    net_riser vdd $vdd_x 0.4 m2 [expr {[lindex $vdd_rail 0] + 1.0}] m4
    via via2 $vdd_x $pmos_top
    set rail_right $vdd_x
    foreach device {XFN XSF} {
        set x [terminal_x $parts nmos $device drain]
        net_riser vdd $x [reach $parts nmos vdd $x] m2 [expr {[lindex $vdd_rail 0] + 1.0}] m4
        set rail_right [expr {$x + 0.3}]
    }
    rect m4 0 {*}[lindex $vdd_rail 0] $rail_right [lindex $vdd_rail 1]

    # vss: a stub at the bottom edge into the logic ring, a column between
    # the pMOS row and the logic ring up to the nMOS ring, and the units'
    # ring over the nMOS ring
    set column_x [expr {$pmos_width + 0.75}]
    lassign [part_pin $parts nmos vss 0] - - nmos_bottom
    lassign [part_pin $parts logic vss 0] logic_left - logic_bottom
    set vss_x [expr {$logic_left + 0.35}]
    net_riser vss $vss_x 0 m3 $logic_bottom m2
    net_riser vss $column_x $logic_bottom m2 $nmos_bottom m2
    track [expr {$column_x - 0.2}] [expr {$logic_left + 0.5}] $logic_bottom
    lassign [part_pin $parts nmos vss 1] - - nmos_top
    lassign [part_pin $parts units vss 0] - - units_bottom
    net_riser vss 36.0 $nmos_top m2 $units_bottom m2

    # ith, ibias and sq up to the top edge
    set edges {}
    set ith_x [dict get $parts units ith]
    set ibias_x [terminal_x $parts nmos XNB gate]
    net_riser ith $ith_x [reach $parts units ith $ith_x] m2 $height m3
    net_riser ibias $ibias_x [reach $parts nmos ibias $ibias_x] m2 $height m3
    net_riser sq $right_edge 7.4 m4 $height m3
    dict set edges ith $ith_x
    dict set edges ibias $ibias_x
    dict set edges sq $right_edge
    schmitt_crossings

    select top cell
    dict create width $width height $height edges $edges vdd_rail $vdd_rail xc 4.6 \
        vss $vss_x dir 10.2 dirb 11.0
}
