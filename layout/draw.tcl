# Drawing helpers shared by the blocks of the core

# Coordinates sit on the 5 nm grid, finer than the magicrc's lambda snap.
# Setting the units first keeps Magic from warning about the snap.
units internal
snap internal

proc um {value} {
    format %.3fum $value
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# contact of the kind's least size, centred on (x, y)
proc via {kind x y} {
    set half [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16} $kind]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
        [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::${kind}_draw
}

# from m1 up to m4 at (x, y), with pads for the m3 and m4 least area
proc via_stack {x y} {
    via via1 $x $y
    via via2 $x $y
    via via3 $x $y
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# Places a drawn cell with its origin at (x, y), optionally turned or
# mirrored (Magic's orientations, such as h or 90).
proc place {cell x y {orientation 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell $orientation child 0 0
}

# size of the current cell in um
proc cell_size {} {
    select top cell
    lassign [box values] left bottom right top
    set scale [cif scale out]
    list [expr {($right - $left) * $scale}] [expr {($top - $bottom) * $scale}]
}

# Tap ring of the row's supply around (x1, y1, x2, y2), measured to the
# contact centres. The mcon of the sides stops 0.4 um short of the corners
# for ct.2 and mcon.2.
proc tap_ring {kind x1 y1 x2 y2} {
    box values [um [expr {($x1 + $x2) / 2}]] [um [expr {($y1 + $y2) / 2}]] \
        [um [expr {($x1 + $x2) / 2}]] [um [expr {($y1 + $y2) / 2}]]
    if {$kind eq "nfet"} {
        set types {plus_diff_type psd plus_contact_type psc sub_type psub}
    } else {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    }
    set side [expr {int(100 * (1 - 0.8 / ($y2 - $y1 - 0.17)))}]
    set ring [dict merge $sky130::ruleset $types \
        [list full_metal 1 viagb 100 viagt 100 viagl $side viagr $side]]
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $ring
}

# m2 track from x1 to x2 and jog from y1 to y2, 0.4 um wide so that via1
# and via2 stay inside them and leave no notches
proc track {x1 x2 y} {
    rect m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

proc jog {x y1 y2} {
    rect m2 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

# m3 riser at x from y1 to y2; an end on an m2 pin gets a via2, an end on an
# m4 trunk a via3, and an end on m3 nothing
proc riser {x y1 end1 y2 end2} {
    rect m3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    foreach y [list $y1 $y2] end [list $end1 $end2] {
        switch $end {
            m2 { via via2 $x $y }
            m4 { via via3 $x $y }
        }
    }
}

# m2 pin over a ring side, with a via1 every 2 um
proc ring_pin {x1 x2 y} {
    rect m1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    track $x1 $x2 $y
    set count [expr {int(($x2 - $x1 - 0.6) / 2.0) + 1}]
    for {set k 0} {$k < $count} {incr k} {
        via via1 [expr {$x1 + 0.3 + $k * ($x2 - $x1 - 0.6) / max(1, $count - 1)}] $y
    }
}

# One square cap_mim_m3_1 centred on the origin of its own cell, with its
# bottom-plate contact on the right. The top-plate contact covers only the
# left tenth, because Magic counts m4 over the m3 plate as wiring capacitance
# even where capm lies between them. Returns the cell's half width and half
# height.
proc mim_cell {cell side} {
    load $cell
    box values 0 0 0 0
    set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $side l $side nx 1 ny 1 ccov +10]]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters
    lassign [cell_size] width height
    list [expr {$width / 2}] [expr {$height / 2}]
}

# One generator device, gate contacts on top only, in a cell of its own
proc mos_cell {cell kind w l nf} {
    load $cell
    box values 0 0 0 0
    set parameters [dict merge [sky130::sky130_fd_pr__${kind}_01v8_defaults] \
        [list w $w l $l nf $nf m 1 guard 0 topc 1 botc 0 viasrc 100 viadrn 100 viagate 100]]
    sky130::sky130_fd_pr__${kind}_01v8_draw $parameters
}

# Row of devices of one kind inside one tap ring. Each entry is
#     name w l nf gate drain source
# and contacts alternate drain and source from the left. A list of nets in
# drain is dealt out over successive drain contacts (interdigitation), a
# list in gate over successive fingers, and a device with every terminal on
# the supply is a dummy. "gap WIDTH" leaves room for a later device.
# Every other net gets an m2 track over its contacts or gate pads. Returns
# a dict of the cell's width and height, its pins (net to a list of {x1 x2 y}
# m2 segments) and, for each device, the x of its centre and the y of its
# gate pads.
proc mos_row {cell kind supply entries} {
    set pad_offset [dict get {nfet 0.275 pfet 0.32} $kind]
    # diffusion centre of a generator cell drawn with top gate contacts only
    set cell_offset [dict get {nfet -0.155 pfet -0.18} $kind]
    set ring 0.4
    set clearance 0.85
    set spacing 0.7

    set x [expr {$ring + $clearance}]
    set tallest 0
    set devices {}
    foreach entry $entries {
        if {[lindex $entry 0] eq "gap"} {
            set x [expr {$x + [lindex $entry 1] + $spacing}]
            continue
        }
        lassign $entry name w l nf
        set span [expr {$nf * ($l + 0.29) + 0.29}]
        lappend devices [list {*}$entry [expr {$x + $span / 2}]]
        set x [expr {$x + $span + $spacing}]
        set tallest [expr {max($tallest, $w)}]
    }
    set width [expr {$x - $spacing + $clearance + $ring}]
    set bottom [expr {$ring + $clearance}]
    set height [expr {$bottom + $tallest + $pad_offset + 0.8 + $ring}]

    foreach device $devices {
        lassign $device name w l nf
        mos_cell ${cell}_$name $kind $w $l $nf
    }
    load $cell
    tap_ring $kind $ring $ring [expr {$width - $ring}] [expr {$height - $ring}]
    set pins {}
    set placed {}
    foreach y [list $ring [expr {$height - $ring}]] {
        ring_pin $ring [expr {$width - $ring}] $y
        dict lappend pins $supply [list $ring [expr {$width - $ring}] $y]
    }

    foreach device $devices {
        lassign $device name w l nf gate drain source centre
        set pitch [expr {$l + 0.29}]
        set yc [expr {$bottom + $w / 2.0}]
        set top [expr {$yc + $w / 2.0}]
        set pad_y [expr {$top + $pad_offset}]
        place ${cell}_$name $centre [expr {$yc - $cell_offset}]
        dict set placed $name [list $centre $pad_y]
        set first [expr {$centre - $nf * $pitch / 2.0}]
        set last [expr {$centre + $nf * $pitch / 2.0}]

        # nets of the contacts and fingers
        set contacts {}
        for {set j 0} {$j <= $nf} {incr j} {
            if {$j % 2} {
                lappend contacts $source
            } else {
                lappend contacts [lindex $drain [expr {$j / 2 % [llength $drain]}]]
            }
        }
        set gates {}
        for {set k 0} {$k < $nf} {incr k} {
            lappend gates [lindex $gate [expr {$k % [llength $gate]}]]
        }

        # dummy: one m1 plate over the device, down to the ring
        if {[lsort -unique [list {*}$contacts {*}$gates]] eq [list $supply]} {
            rect m1 [expr {$first - 0.115}] $ring [expr {$last + 0.115}] [expr {$pad_y + 0.115}]
            continue
        }

        # supply contacts reach the bottom of the ring in m1
        for {set j 0} {$j <= $nf} {incr j} {
            if {[lindex $contacts $j] eq $supply} {
                set x [expr {$first + $j * $pitch}]
                rect m1 [expr {$x - 0.115}] $ring [expr {$x + 0.115}] [expr {$yc - $w / 2.0 + 0.1}]
            }
        }

        # gate: one m1 bar over the pads when the fingers share a net
        set half_pad [expr {($l - 0.04) / 2}]
        set gate_left [expr {$first + $pitch / 2 - $half_pad}]
        set gate_right [expr {$last - $pitch / 2 + $half_pad}]
        if {[llength [lsort -unique $gates]] == 1} {
            rect m1 $gate_left [expr {$pad_y - 0.115}] $gate_right [expr {$pad_y + 0.115}]
        }

        # tracks: a net shared with the gate on top, then drains, then sources
        set nets {}
        foreach net [list $gate {*}$drain $source] {
            if {$net in $contacts && $net ne $supply && $net ni $nets} { lappend nets $net }
        }
        set count [llength $nets]
        set step [expr {$count > 1 ? min(2.0, ($w - 0.6) / ($count - 1)) : 0}]
        # a single finger's contacts never share a track, so one level does
        if {$count > 1 && $step < 0.5} {
            if {$nf > 1} { error "$name: no room for $count tracks" }
            set step 0
        }
        # a narrow nfet's track would come too close to its gate track
        set level [expr {min($yc + ($count - 1) * $step / 2, $pad_y - 0.55)}]
        # Two via1 on the contacts of a single short finger leave under
        # 0.14 um of m1 between them, so the source takes its via 0.75 um
        # right of the device's centre, at the source riser, over an m1 stub.
        set shifted ""
        if {$nf == 1 && $count == 2 && $step == 0 && $l < 0.3} {
            set shifted [lindex $nets end]
        }
        foreach net $nets {
            if {$net eq $shifted} {
                set x [expr {$centre + 0.75}]
                rect m1 [expr {$first + $pitch - 0.115}] [expr {$level - 0.115}] $x [expr {$level + 0.115}]
                via via1 $x $level
                track [expr {$x - 0.18}] [expr {$x + 0.18}] $level
                dict lappend pins $net [list [expr {$x - 0.18}] [expr {$x + 0.18}] $level]
                continue
            }
            set left ""
            for {set j 0} {$j <= $nf} {incr j} {
                if {[lindex $contacts $j] ne $net} continue
                set x [expr {$first + $j * $pitch}]
                via via1 $x $level
                if {$left eq ""} { set left $x }
                set right $x
            }
            track [expr {$left - 0.18}] [expr {$right + 0.18}] $level
            dict lappend pins $net [list [expr {$left - 0.18}] [expr {$right + 0.18}] $level]
            if {$net eq $gate} {
                # diode: m2 from the drain track up to the gate track
                jog $left $level $pad_y
                set gate_left [expr {min($gate_left, $left - 0.2)}]
                set gate_right [expr {max($gate_right, $left + 0.2)}]
            }
            set level [expr {$level - $step}]
        }

        # gate tracks, one per net
        foreach net [lsort -unique $gates] {
            if {$net eq $supply} continue
            set left ""
            for {set k 0} {$k < $nf} {incr k} {
                if {[lindex $gates $k] ne $net} continue
                set x [expr {$first + ($k + 0.5) * $pitch}]
                via via1 $x $pad_y
                if {$left eq ""} { set left [expr {$x - $half_pad}] }
                set right [expr {$x + $half_pad}]
            }
            if {[llength [lsort -unique $gates]] == 1} {
                set left $gate_left
                set right $gate_right
            }
            track $left $right $pad_y
            dict lappend pins $net [list $left $right $pad_y]
        }
    }
    label_pins $pins
    select top cell
    dict create width $width height $height pins $pins devices $placed
}

# label each net on the first m2 segment of its pin
proc label_pins {pins} {
    dict for {net segments} $pins {
        lassign [lindex $segments 0] x1 x2 y
        box values [um $x1] [um [expr {$y - 0.15}]] [um $x2] [um [expr {$y + 0.15}]]
        label $net c m2
    }
}
