# Devices of the translinear loop outside the common-centroid array

# nMOS: name, W and L of a finger, fingers, gate, drain, source
set loop_nmos_devices {
    MG3  1   1   1  guard vtri     vss
    MG2  1.2 4   1  iref2 guard    vss
    M5   4.8 2   1  iref2 iref2    vss
    M6   8   1   5  iref1 s1       vss
    M7   10  1   2  itun  s2       vss
    MC4  8   0.5 44 icas  tri_gate d4
    MB   2   4   1  icas  icas     s2
    MC2  8   0.5 5  icas  ic_gate  d2
    MC2B 8   0.5 5  icas  idn      d2b
}

# The up copy M8C of the current switch is interleaved with M8, one drain
# contact at a time from the left, with a dummy on either side. M9 sits at
# the right edge with the Schmitt trigger's copy XMC beside it, in the same
# orientation, five of M9's 10 um fingers.
# M9 and XMC are listed with vdd as the drain, so both start with a vdd
# contact. A vdd stripe then lies between M9's tri_gate contacts and XMC's xc
# contacts, which would otherwise face each other over 10 um.
set loop_pmos_devices {
    DL   8   2   1  vdd      vdd      vdd
    M8   8   2   25 ic_gate  {ic_gate up ic_gate up ic_gate up ic_gate ic_gate up ic_gate up ic_gate vdd} vdd
    DR   8   2   1  vdd      vdd      vdd
    MG1  1   1.5 1  tri_gate guard    vdd
    M9   10  1   10 tri_gate vdd      tri_gate
    XMC  10  1   5  tri_gate vdd      xc
}

proc loop_nmos {} {
    global loop_nmos_devices
    set entries {}
    foreach {name w l nf gate drain source} $loop_nmos_devices {
        lappend entries [list $name $w $l $nf $gate $drain $source]
    }
    set row [mos_row loop_nmos nfet vss $entries]

    # icas: cascode gates joined over MB, whose own gate is lower
    lassign [dict get $row devices MC4] mc4_x gate_y
    lassign [dict get $row devices MB] mb_x mb_y
    lassign [dict get $row devices MC2B] mc2b_x
    track $mc4_x $mc2b_x $gate_y
    jog $mb_x $mb_y $gate_y

    # iref2: MG2's gate up to the gate of M5 on its right
    lassign [dict get $row devices M5] m5_x m5_y
    lassign [dict get $row devices MG2] mg2_x mg2_y
    track $m5_x $mg2_x $m5_y
    jog $mg2_x $mg2_y $m5_y
    return $row
}

proc loop_pmos {} {
    global loop_pmos_devices
    set entries {}
    foreach {name w l nf gate drain source} $loop_pmos_devices {
        lappend entries [list $name $w $l $nf $gate $drain $source]
    }
    set row [mos_row loop_pmos pfet vdd $entries]

    # tri_gate: MG1's gate over to the contact track of M9
    lassign [dict get $row devices MG1] mg1_x mg1_y
    lassign [dict get $row pins tri_gate] - m9_track
    lassign $m9_track m9_left - m9_y
    track $mg1_x [expr {$m9_left + 0.4}] $mg1_y
    jog [expr {$m9_left + 0.2}] $mg1_y $m9_y

    # The m2 track across M9 and XMC couples to the gate fingers under it,
    # which for XMC put about 0.9 fF from xc onto tri_gate. Each source stripe
    # gets a 3 um tall vdd m1 plate under the track, covering the fingers on
    # either side up to 0.14 um from the next drain stripe. M9 gets the same
    # plates to keep the pair alike.
    foreach {name net index} {M9 tri_gate 1 XMC xc 0} {
        set centre [lindex [dict get $row devices $name] 0]
        set y [lindex [dict get $row pins $net] $index 2]
        set entry [lsearch -exact $loop_pmos_devices $name]
        lassign [lrange $loop_pmos_devices [expr {$entry + 2}] [expr {$entry + 3}]] l nf
        set pitch [expr {$l + 0.29}]
        set first [expr {$centre - $nf * $pitch / 2.0}]
        set reach [expr {$pitch - 0.18 - 0.14}]
        for {set j 0} {$j <= $nf} {incr j 2} {
            set x [expr {$first + $j * $pitch}]
            set left [expr {$j > 0 ? $x - $reach : $x - 0.18}]
            set right [expr {$j < $nf ? $x + $reach : $x + 0.18}]
            rect m1 $left [expr {$y - 1.5}] $right [expr {$y + 1.5}]
        }
    }

    # tri_gate: M9's gate track over to XMC's
    lassign [lindex [dict get $row pins tri_gate] end-1] - m9_right m9_gate_y
    lassign [lindex [dict get $row pins tri_gate] end] xmc_left - xmc_gate_y
    rect m2 [expr {$m9_right - 0.4}] [expr {$m9_gate_y - 0.2}] [expr {$xmc_left + 0.4}] [expr {$xmc_gate_y + 0.2}]
    return $row
}

set loop_compensation_side 23
set loop_compensation_length 25

# CC1 and CC3 side by side on one bottom plate, their top-plate contacts
# facing each other in the middle, with RZ1 and RZ3 lying above them. The
# c1 and c3 ends of the resistors sit over the top-plate contacts, and the
# iref1 and itun ends stick out on the right as m2 pins.
proc loop_compensation {} {
    global loop_compensation_side loop_compensation_length
    lassign [mim_cell compensation_cap $loop_compensation_side] half_width half_height
    load compensation_resistor
    box values 0 0 0 0
    sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge \
        [sky130::sky130_fd_pr__res_high_po_0p35_defaults] [list l $loop_compensation_length guard 0]]

    # end contacts from the resistor's centre
    set reach [expr {$loop_compensation_length / 2.0 + 1.0}]
    set dx [expr {$half_width + 0.4}]
    set x0 [expr {$dx + $half_width}]
    set cap_top [expr {2 * $half_height}]

    load loop_compensation
    place compensation_cap [expr {$x0 - $dx}] $half_height h
    place compensation_cap [expr {$x0 + $dx}] $half_height
    rect m3 0 0 [expr {2 * $x0}] $cap_top

    set pins {}
    set right 0
    foreach {net plate offset lift} {iref1 c1 -1.5 1.5 itun c3 1.5 4.0} {
        set y [expr {$cap_top + $lift}]
        set left_end [expr {$x0 + $offset}]
        set right_end [expr {$left_end + 2 * $reach}]
        place compensation_resistor [expr {$left_end + $reach}] $y 90

        # plate end: stack up to m4 and down onto the top-plate contact
        via_stack $left_end $y
        rect m4 [expr {$left_end - 0.4}] [expr {$cap_top - 3.0}] [expr {$left_end + 0.4}] [expr {$y + 0.165}]
        box values [um [expr {$left_end - 0.4}]] [um [expr {$cap_top - 1.0}]] \
            [um [expr {$left_end + 0.4}]] [um $cap_top]
        label $plate c m4

        # loop end: m2 pin out to the right
        via via1 $right_end $y
        set right [expr {max($right, $right_end + 1.0)}]
        dict lappend pins $net [list [expr {$right_end - 0.18}] $right $y]
    }
    dict for {net segments} $pins {
        lassign [lindex $segments 0] x1 - y
        track $x1 $right $y
        box values [um [expr {$right - 0.5}]] [um [expr {$y - 0.15}]] [um $right] [um [expr {$y + 0.15}]]
        label $net c m2
    }
    box values [um 1.0] [um 1.0] [um 2.0] [um 2.0]
    label vss c m3

    select top cell
    dict create width $right height [expr {$cap_top + 5.0}] pins $pins
}
