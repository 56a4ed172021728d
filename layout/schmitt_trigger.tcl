# Schmitt trigger without its copy XMC, which sits beside M9 in loop_pmos

# name, W, L, fingers, gate, drain, source
set schmitt_pmos {
    XKB  1 2    1 kg    kg   vdd
    XG1  4 1    1 pb    rgn  vdd
    XL1A 4 1    1 pb    y    vdd
    XL2A 4 1    1 pb    z    vdd
    XPB  4 1    1 pb    pb   vdd
    XL2B 4 1    1 pb    z    vdd
    XL1B 4 1    1 pb    y    vdd
    XG2  4 1    1 pb    xr   vdd
    XG3  4 1    1 pb    xr   vdd
    gap  1.7
    XFP  2 0.15 1 y     vss  x
    gap  0.8
    XIAP 1 0.15 1 z     p    vdd
    gap  0.1
    XIBP 3 0.15 1 p     dirb vdd
    gap  0.1
    XICP 3 0.15 1 dirb  dir  vdd
    gap  0.1
    XISP 1 0.15 1 p     q    vdd
    gap  0.1
    XITP 2 0.15 1 q     sq   vdd
}
set schmitt_nmos {
    XKS  4   2    1 ibias kg    vss
    XNB  4   2    1 ibias ibias vss
    XNP  4   2    1 ibias pb    vss
    XGS  4   2    1 ibias rgp   vss
    XA3  1   0.5  1 xr    xr    vss
    XA1  1   0.5  1 x     y     vss
    XA2  1   0.5  1 y     z     vss
    gap  0.1
    XFBN 1   0.5  1 rgn   x     m
    gap  0.8
    XKD  4   0.5  1 dirb  x     x
    gap  0.8
    XS8  4   0.15 1 dir   x     s8
    gap  0.8
    XD8  4   0.15 1 dirb  vdd   s8
    gap  0.8
    XFN  4   0.15 1 y     vdd   x
    gap  0.8
    XIAN 0.5 0.15 1 z     p     vss
    gap  0.1
    XIBN 1.5 0.15 1 p     dirb  vss
    gap  0.1
    XICN 1.5 0.15 1 dirb  dir   vss
    gap  0.1
    XISN 0.5 0.15 1 p     q     vss
    gap  0.1
    XITN 1   0.15 1 q     sq    vss
}

# pfets whose body is not vdd, each in an n-well of its own: cell, body, device
set schmitt_wells {
    schmitt_gf  rgn {XGF  2   0.15 1 x   vss rgn}
    schmitt_gp  xr  {XGP  2   0.15 1 rgp rgp xr}
    schmitt_fbp m   {XFBP 0.5 0.15 1 rgp y   m}
}
set schmitt_copy {XMK 10 0.15 4 kg x xc}

# Threshold units, nfet W = 2 um and L = 20 um, from the left. The diode XNR
# is in the middle with the two x units two places either side, and a dummy
# closes each end.
set schmitt_units {
    {}   vss
    XN8A s8  XN8B s8  XN8C s8  XN2A x  XN8D s8
    XNR  ith
    XN8E s8  XN2B x   XN8F s8  XN8G s8  XN8H s8
    {}   vss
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

# The units are turned by 270 degrees, so each gate runs up the cell with
# its pad on the left, the drain contact at the bottom and the source at the
# top. The sources go up to the ring in m1, the drains down to an m2 track
# of their net, and one m2 track across the middle joins the gate pads.
proc schmitt_units {} {
    global schmitt_units
    set ring 0.4
    set pitch 3.0
    set length 20
    # from the generator cell: half its size, diffusion centre and gate pad
    set half_width 1.285
    set half_length 10.29
    set diffusion 0.155
    set pad -1.12
    set contact [expr {$length / 2.0 + 0.145}]
    set tracks {x 1.2 s8 1.9}
    set centre_y [expr {2.8 + $contact}]
    set first [expr {$ring + 0.85 + $half_width}]
    set count [expr {[llength $schmitt_units] / 2}]
    set width [expr {$first + ($count - 1) * $pitch + $half_width + 0.85 + $ring}]
    set height [expr {$centre_y + $half_length + 0.85 + $ring}]

    mos_cell schmitt_unit nfet 2 $length 1
    load schmitt_units
    tap_ring nfet $ring $ring [expr {$width - $ring}] [expr {$height - $ring}]
    foreach y [list $ring [expr {$height - $ring}]] {
        ring_pin $ring [expr {$width - $ring}] $y
    }

    set index 0
    set drains {}
    foreach {name net} $schmitt_units {
        set x [expr {$first + $index * $pitch}]
        incr index
        place schmitt_unit $x $centre_y 270
        set xd [expr {$x + $diffusion}]
        set bottom [expr {$centre_y - $contact}]
        set top [expr {$centre_y + $contact}]
        if {$name eq ""} {
            # dummy: one m1 plate from ring to ring
            rect m1 [expr {$x + $pad - 0.115}] $ring [expr {$xd + 1.0}] [expr {$height - $ring}]
            continue
        }
        rect m1 [expr {$xd - 0.2}] $top [expr {$xd + 0.2}] [expr {$height - $ring}]
        via via1 [expr {$x + $pad}] $centre_y
        if {$net eq "ith"} {
            # diode: drain contact over to the gate pad in m1
            rect m1 [expr {$x + $pad - 0.115}] [expr {$bottom - 0.2}] $xd [expr {$bottom + 0.2}]
            continue
        }
        set y [dict get $tracks $net]
        rect m1 [expr {$xd - 0.2}] $y [expr {$xd + 0.2}] $bottom
        via via1 $xd $y
        dict lappend drains $net $xd
    }

    set pins [dict create vss [list [list $ring [expr {$width - $ring}] $ring]]]
    set gate_y $centre_y
    set left [expr {$first + $pad - 0.2}]
    set right [expr {$first + ($count - 1) * $pitch + $pad + 0.2}]
    track $left $right $gate_y
    dict set pins ith [list [list $left $right $gate_y]]
    dict for {net xs} $drains {
        set y [dict get $tracks $net]
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        track $left $right $y
        dict set pins $net [list [list $left $right $y]]
    }
    label_pins $pins
    select top cell
    dict create width $width height $height pins $pins
}

# XMK in a ring of its own. Below about 0.4 um of length the generator puts
# the gate pads of a fingered device alternately at the top and the bottom,
# so both rows get an m1 bar and the two are joined in m2 on the left.
proc schmitt_copy {} {
    global schmitt_copy
    lassign $schmitt_copy name w l nf gate drain source
    set ring 0.4
    set pitch [expr {$l + 0.29}]
    set span [expr {$nf * $pitch + 0.29}]
    set x0 [expr {$ring + 0.85 + $span / 2}]
    set y0 [expr {$ring + 0.85 + 0.5 + $w / 2}]
    set pad [expr {$w / 2 + 0.32}]
    set width [expr {2 * $x0}]
    set height [expr {$y0 + $pad + 0.8 + $ring}]
    set first [expr {$x0 - $nf * $pitch / 2}]
    set jog_x [expr {$ring + 0.35}]

    mos_cell schmitt_k_$name pfet $w $l $nf
    load schmitt_k
    tap_ring pfet $ring $ring [expr {$width - $ring}] [expr {$height - $ring}]
    set pins {}
    foreach y [list $ring [expr {$height - $ring}]] {
        ring_pin $ring [expr {$width - $ring}] $y
        dict lappend pins vdd [list $ring [expr {$width - $ring}] $y]
    }
    place schmitt_k_$name $x0 $y0

    # gate: both pad rows
    foreach y [list [expr {$y0 - $pad}] [expr {$y0 + $pad}]] {
        rect m1 [expr {$x0 - $span / 2 + 0.45}] [expr {$y - 0.115}] [expr {$x0 + $span / 2 - 0.45}] [expr {$y + 0.115}]
        via via1 $x0 $y
        track [expr {$jog_x - 0.2}] [expr {$x0 + 0.2}] $y
    }
    jog $jog_x [expr {$y0 - $pad}] [expr {$y0 + $pad}]
    dict set pins $gate [list [list [expr {$jog_x - 0.2}] [expr {$x0 + 0.2}] [expr {$y0 + $pad}]]]

    # Drain contacts on a track above the middle, source contacts below. The
    # contacts are too close for the usual via1 pads, so the m1 under each
    # via1 is drawn only as wide as the rule asks.
    foreach net [list $drain $source] level [list [expr {$y0 + 1.0}] [expr {$y0 - 1.0}]] parity {0 1} {
        set xs {}
        for {set j $parity} {$j <= $nf} {incr j 2} {
            set x [expr {$first + $j * $pitch}]
            box values [um [expr {$x - 0.13}]] [um [expr {$level - 0.13}]] [um [expr {$x + 0.13}]] [um [expr {$level + 0.13}]]
            paint via1
            rect m1 [expr {$x - 0.13}] [expr {$level - 0.18}] [expr {$x + 0.13}] [expr {$level + 0.18}]
            lappend xs $x
        }
        set left [expr {[lindex $xs 0] - 0.18}]
        set right [expr {[lindex $xs end] + 0.18}]
        track $left $right $level
        dict set pins $net [list [list $left $right $level]]
    }
    label_pins $pins
    select top cell
    dict create width $width height $height pins $pins
}

# pins of a placed part: {x1 x2 y}
proc part_pin {parts part net {index 0}} {
    lassign [dict get $parts $part origin] dx dy
    lassign [lindex [dict get $parts $part pins $net] $index] x1 x2 y
    list [expr {$x1 + $dx}] [expr {$x2 + $dx}] [expr {$y + $dy}]
}

proc schmitt_parts {} {
    global schmitt_pmos schmitt_nmos schmitt_wells
    set parts [dict create]
    dict set parts units [schmitt_units]
    dict set parts pmos [mos_row schmitt_p pfet vdd [entries $schmitt_pmos]]
    dict set parts nmos [mos_row schmitt_n nfet vss [entries $schmitt_nmos]]
    dict set parts copy [schmitt_copy]
    foreach {cell body device} $schmitt_wells {
        dict set parts $cell [mos_row $cell pfet $body [list $device]]
    }
    return $parts
}

# x of a device terminal's riser: the gate in the middle, drain and source
# contacts at least 0.75 um either side, so that the three risers of a short
# device keep the m3 spacing
proc terminal_x {row table device role} {
    set centre [lindex [dict get $row devices $device] 0]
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

# Joins taps of one net on an m4 trunk at level, which also reaches any x
# in extra. A tap is either {part device role} in a row of devices or
# {part net x} elsewhere.
proc link {parts net level taps {extra {}}} {
    global schmitt_pmos schmitt_nmos
    set tables [dict create pmos $schmitt_pmos nmos $schmitt_nmos]
    set xs $extra
    foreach tap $taps {
        lassign $tap part what role
        if {$role in {gate drain source}} {
            set row [dict get $parts $part]
            set x [expr {[terminal_x $row [dict get $tables $part] $what $role] \
                + [lindex [dict get $row origin] 0]}]
        } else {
            set x $role
        }
        set y [reach $parts $part $net $x $level]
        riser $x $y m2 $level m4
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

# Floorplan of the trigger, from the bottom: the pMOS row with the XMK copy
# and the three wells on its right, a channel of m4 trunks, the nMOS row and
# the threshold units. The wells of XGF, XGP and XFBP are stacked 6.05 um
# apart for the n-well spacing of different nets.
proc schmitt_trigger {} {
    set parts [schmitt_parts]
    set pmos_width [dict get $parts pmos width]
    set copy_x [expr {$pmos_width + 1.5}]
    set well_x [expr {$copy_x + [dict get $parts copy width] + 1.55}]
    set width [expr {$well_x + [dict get $parts schmitt_gf width]}]
    set nmos_y 16.0
    set units_y [expr {$nmos_y + [dict get $parts nmos height] + 0.5}]
    set height [expr {$units_y + [dict get $parts units height]}]
    set units_x [expr {$width - [dict get $parts units width]}]
    dict set parts pmos origin {0 0}
    dict set parts copy origin [list $copy_x 0]
    dict set parts schmitt_gf origin [list $well_x 0]
    dict set parts schmitt_gp origin [list $well_x 6.05]
    dict set parts schmitt_fbp origin [list $well_x 12.1]
    dict set parts nmos origin [list 0 $nmos_y]
    dict set parts units origin [list $units_x $units_y]

    load schmitt_trigger
    foreach {part cell} {pmos schmitt_p copy schmitt_k schmitt_gf schmitt_gf
            schmitt_gp schmitt_gp schmitt_fbp schmitt_fbp nmos schmitt_n units schmitt_units} {
        place $cell {*}[dict get $parts $part origin]
    }

    # shared gates: pb over the loads, ibias over the bias row, xr over XG2 and XG3
    lassign [part_pin $parts pmos pb 0] left - pb_y
    lassign [part_pin $parts pmos pb end] - right
    track $left $right $pb_y
    lassign [part_pin $parts nmos ibias 0] left - ibias_y
    lassign [part_pin $parts nmos ibias end] - right
    track $left $right $ibias_y
    lassign [part_pin $parts pmos xr 0] left - xr_y
    lassign [part_pin $parts pmos xr 1] - right
    track $left $right $xr_y

    # risers straight from the pMOS row to the nMOS row
    set well_middle [expr {$well_x + 1.615}]
    set well_left [expr {$well_middle - 0.75}]
    set well_right [expr {$well_middle + 0.985}]
    foreach net {kg pb} device {XKS XNP} {
        set x [terminal_x [dict get $parts nmos] [set ::schmitt_nmos] $device drain]
        riser $x [reach $parts pmos $net $x] m2 [reach $parts nmos $net $x] m2
    }

    # trunks in the channel, lowest first
    # kg sits between the quiet bias trunks xr and rgp. Next to dirb it took
    # 4.7 fF of dirb's swing at every decision, which kicked the copy's
    # cascode and stepped every copy of I_tri. y takes the top track, a
    # track away from m, to keep its load off the decision.
    set copy_gate [expr {$copy_x + 0.925}]
    set copy_drain [expr {$copy_x + 2.5}]
    set copy_source [expr {$copy_x + 2.3}]
    link $parts sq 6.0 {{pmos XITP drain} {nmos XITN drain}}
    link $parts q 6.7 {{pmos XISP drain} {pmos XITP gate} {nmos XISN drain} {nmos XITN gate}}
    link $parts x 7.4 [list {pmos XFP source} {nmos XA1 gate} {nmos XFBN drain} {nmos XKD drain} \
        {nmos XS8 drain} {nmos XFN source} [list copy x $copy_drain] [list schmitt_gf x $well_middle]]
    link $parts z 8.1 {{pmos XL2A drain} {pmos XL2B drain} {pmos XIAP gate} {nmos XA2 drain} {nmos XIAN gate}}
    link $parts p 8.8 {{pmos XIAP drain} {pmos XIBP gate} {pmos XISP gate} {nmos XIAN drain}
        {nmos XIBN gate} {nmos XISN gate}}
    link $parts rgn 9.5 [list {pmos XG1 drain} {nmos XFBN gate} [list schmitt_gf rgn $well_right]]
    link $parts dir 10.2 {{pmos XICP drain} {nmos XS8 gate} {nmos XICN drain}} 0
    link $parts dirb 11.0 {{pmos XIBP drain} {pmos XICP gate} {nmos XKD gate} {nmos XD8 gate}
        {nmos XIBN drain} {nmos XICN gate}} 0
    link $parts xr 11.7 [list {nmos XA3 drain} [list pmos xr [expr {($left + $right) / 2}]] \
        [list schmitt_gp xr $well_right]]
    link $parts kg 12.4 [list {nmos XKS drain} [list copy kg $copy_gate]]
    link $parts rgp 13.1 [list {nmos XGS drain} [list schmitt_gp rgp $well_middle] \
        [list schmitt_fbp rgp $well_middle]]
    link $parts m 13.8 [list {nmos XFBN source} [list schmitt_fbp m $well_right]]
    link $parts y 15.2 [list {pmos XL1A drain} {pmos XL1B drain} {pmos XFP gate} {nmos XA1 drain} \
        {nmos XA2 gate} {nmos XFN gate} [list schmitt_fbp y $well_left]]

    # xc: the copy's source out to the left edge under the pMOS row
    set y [reach $parts copy xc $copy_source]
    riser $copy_source $y m2 4.6 m4
    rect m4 0 4.4 $copy_source 4.8

    # vdd: rail over the units from the left edge, down to both pMOS rings,
    # and up from the drains of XD8 and XFN
    set vdd_rail {31.1 33.1}
    set vdd_x 0.6
    lassign [part_pin $parts pmos vdd 1] - - pmos_top
    riser $vdd_x 0.4 m2 [expr {[lindex $vdd_rail 0] + 1.0}] m4
    via via2 $vdd_x $pmos_top
    lassign [part_pin $parts copy vdd 0] copy_left
    lassign [part_pin $parts pmos vdd 0] - pmos_right
    track $pmos_right $copy_left 0.4
    set rail_right $vdd_x
    foreach device {XD8 XFN} {
        set x [terminal_x [dict get $parts nmos] [set ::schmitt_nmos] $device drain]
        riser $x [reach $parts nmos vdd $x] m2 [expr {[lindex $vdd_rail 0] + 1.0}] m4
        set rail_right [expr {$x + 0.3}]
    }
    rect m4 0 {*}[lindex $vdd_rail 0] $rail_right [lindex $vdd_rail 1]

    # vss: the column from the bottom edge to the nMOS ring, XFP's drain and
    # XGF's drain on a trunk over the pMOS row, and the units' ring
    set vss_x [expr {$pmos_width + 0.195}]
    lassign [part_pin $parts nmos vss 0] - - nmos_bottom
    riser $vss_x 0 m3 $nmos_bottom m2
    link $parts vss 5.3 [list {pmos XFP drain} [list schmitt_gf vss [expr {$well_x + 0.15}]]]
    via via3 $vss_x 5.3
    lassign [part_pin $parts nmos vss 1] - - nmos_top
    lassign [part_pin $parts units vss 0] - - units_bottom
    riser [expr {$width - 3.93}] $nmos_top m2 $units_bottom m2

    # x and s8 up to the units' tracks
    foreach {net device role} {x XS8 drain s8 XS8 source s8 XD8 source} {
        set x [terminal_x [dict get $parts nmos] [set ::schmitt_nmos] $device $role]
        riser $x [reach $parts nmos $net $x] m2 [reach $parts units $net $x] m2
    }

    # ith, ibias and sq up to the top edge
    set edges {}
    set ith_x [expr {$units_x + 11.24}]
    set ibias_x [terminal_x [dict get $parts nmos] [set ::schmitt_nmos] XGS gate]
    set sq_x [terminal_x [dict get $parts nmos] [set ::schmitt_nmos] XITN drain]
    riser $ith_x [reach $parts units ith $ith_x] m2 $height m3
    riser $ibias_x [reach $parts nmos ibias $ibias_x] m2 $height m3
    riser $sq_x [reach $parts nmos sq $sq_x] m2 $height m3
    dict set edges ith $ith_x
    dict set edges ibias $ibias_x
    dict set edges sq $sq_x

    select top cell
    dict create width $width height $height edges $edges vdd_rail $vdd_rail xc 4.6 \
        vss $vss_x dir 10.2 dirb 11.0
}
