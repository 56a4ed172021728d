# Drawn core: loop array, loop devices, current switch, Schmitt trigger and
# ramp capacitor

set here [file dirname [file normalize [info script]]]
foreach part {draw loop_array ramp_cap loop_devices current_switch schmitt_trigger} {
    source [file join $here $part.tcl]
}

# corner of the Schmitt trigger, whose nets end on its edges: xc, dir, dirb
# and vdd on the left, vss at the bottom, and ith, ibias and sq at the top
set core_trigger_origin {100 81.5}

# m4 trunks: channel over the array, over the nMOS row, and channel above it
set core_levels {
    vss_rail 58.4  s2 60.2  iref1 61.0  d2b 61.0  itun 61.8  iref2 62.6  vtri 69.0
    guard 78.2  icas 78.2  ic_gate 79.0  idn 79.8
    itun_comp 80.9  iref1_comp 81.6  tri_gate 82.4
    dir 91.7  dirb 92.5  up 95.5  vdd_rail 113.6
}

# global pin of a placed block: {x1 x2 y}
proc pin {block net {index 0}} {
    global core_blocks
    lassign [dict get $core_blocks $block origin] dx dy
    lassign [lindex [dict get $core_blocks $block pins $net] $index] x1 x2 y
    list [expr {$x1 + $dx}] [expr {$x2 + $dx}] [expr {$y + $dy}]
}

proc pin_y {block net {index 0}} {
    lindex [pin $block $net $index] 2
}

proc pin_middle {block net {index 0}} {
    lassign [pin $block $net $index] x1 x2
    expr {($x1 + $x2) / 2}
}

# x of the array's strap of a net (the first one, or the index-th)
proc strap {net {index 0}} {
    global core_blocks
    lassign [dict get $core_blocks loop_array origin] dx
    set found [lmap {name x} [dict get $core_blocks loop_array straps] {
        if {$name ne $net} continue
        expr {$x + $dx}
    }]
    lindex $found $index
}

proc level {name} {
    global core_levels
    dict get $core_levels $name
}

proc trunk {name x1 x2 {width 0.4}} {
    set y [level $name]
    rect m4 $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

proc port {name layer x y} {
    box values [um [expr {$x - 0.15}]] [um [expr {$y - 0.15}]] [um [expr {$x + 0.15}]] [um [expr {$y + 0.15}]]
    label $name c $layer
}

proc draw_blocks {} {
    global core_blocks
    set array [loop_array]
    set ramp [ramp_cap]
    set nmos [loop_nmos]
    set pmos [loop_pmos]
    set switch [current_switch]
    set compensation [loop_compensation]
    set trigger [schmitt_trigger]

    # ramp capacitor and array side by side, the nMOS row flush right above
    # the array, compensation over the capacitor and the pMOS row on top.
    # The vtri trunk runs between the capacitors, since no other m3 may come
    # within 1.2 um of a bottom plate (capm.2b).
    set array_x 71.0
    set right [expr {$array_x + [dict get $array width]}]
    dict set array origin [list $array_x 0]
    dict set ramp origin {0 0}
    dict set nmos origin [list [expr {$right - [dict get $nmos width]}] 68.0]
    dict set compensation origin {0 70.0}
    dict set pmos origin {0 99.2}
    dict set switch origin {89.0 84.0}
    dict set trigger origin $::core_trigger_origin
    set core_blocks [dict create loop_array $array ramp_cap $ramp loop_nmos $nmos \
        loop_pmos $pmos current_switch $switch loop_compensation $compensation \
        schmitt_trigger $trigger]
}

proc core {cell} {
    global core_blocks
    load $cell
    dict for {block result} $core_blocks {
        place $block {*}[dict get $result origin]
    }
    set array_top [dict get $core_blocks loop_array height]
    set ramp_top [dict get $core_blocks ramp_cap height]
    lassign [dict get $core_blocks current_switch origin] switch_x switch_y
    set array_x [lindex [dict get $core_blocks loop_array origin] 0]
    set right [expr {$array_x + [dict get $core_blocks loop_array width]}]
    set trigger [dict get $core_blocks schmitt_trigger]
    lassign [dict get $trigger origin] trigger_left trigger_bottom
    set trigger_top [expr {$trigger_bottom + [dict get $trigger height]}]
    set top [expr {$trigger_top + 1.5}]

    # vss: wide rail over the array, links from the array's ring to the rail
    # and the nMOS ring, both capacitor plates joined in m3, the switch and
    # the trigger's bottom edge
    rect m4 $array_x [expr {[level vss_rail] - 1.0}] $right [expr {[level vss_rail] + 1.0}]
    set array_ring [lindex [pin loop_array vss] 2]
    set nmos_ring [pin_y loop_nmos vss]
    foreach x {75.0 102.5 117.0 138.5} {
        riser $x $array_ring m2 $nmos_ring m2
        via via3 $x [level vss_rail]
    }
    rect m3 67.8 [expr {$ramp_top - 0.5}] 69.3 $nmos_ring
    via via2 68.55 $nmos_ring
    rect m3 2.0 [expr {$ramp_top - 0.5}] 50.0 [expr {[lindex [dict get $core_blocks loop_compensation origin] 1] + 0.5}]
    set nmos_top [pin_y loop_nmos vss 1]
    riser [expr {$switch_x + 7.0}] $nmos_top m2 [pin_y current_switch vss] m2
    riser [expr {$trigger_left + [dict get $trigger vss]}] $nmos_top m2 $trigger_bottom m3
    port vss m4 [expr {$right - 0.5}] [level vss_rail]

    # vdd: wide rail over the pMOS row out to the trigger's left edge
    set pmos_top [pin_y loop_pmos vdd 1]
    rect m4 0 [expr {[level vdd_rail] - 1.0}] $trigger_left [expr {[level vdd_rail] + 1.0}]
    foreach x {5.0 25.0 45.0 65.0 85.0} {
        riser $x $pmos_top m2 [level vdd_rail] m4
    }
    # The pMOS row ends left of the switch's free columns, so the switch
    # takes vdd from the rail just left of the trigger.
    lassign [pin current_switch vdd 1] - switch_vdd_end switch_vdd_y
    set switch_vdd_x [expr {$trigger_left - 0.6}]
    track $switch_vdd_end [expr {$switch_vdd_x + 0.2}] $switch_vdd_y
    riser $switch_vdd_x $switch_vdd_y m2 [level vdd_rail] m4
    port vdd m4 0.5 [level vdd_rail]

    # vtri: capacitor's middle strip, the array, MG3 and the switch
    set vtri_strap [strap vtri]
    lassign [dict get $core_blocks ramp_cap origin] ramp_x
    set ramp_vtri [expr {$ramp_x + [dict get $core_blocks ramp_cap vtri]}]
    rect m4 [expr {$ramp_vtri - 0.8}] [expr {$ramp_top - 1.0}] [expr {$ramp_vtri + 0.8}] [expr {[level vtri] + 0.2}]
    trunk vtri $ramp_vtri $vtri_strap
    riser $vtri_strap $array_top m3 [level vtri] m4
    riser [pin_middle loop_nmos vtri] [level vtri] m4 [pin_y loop_nmos vtri] m2
    riser [expr {$switch_x + [dict get $core_blocks current_switch risers vtri]}] \
        [level vtri] m4 $switch_y m3

    # s1, d4 and d2 go straight up from their straps
    riser [strap s1] $array_top m3 [pin_y loop_nmos s1] m2
    riser [strap d4] $array_top m3 [pin_y loop_nmos d4] m2
    riser [strap d2] $array_top m3 [pin_y loop_nmos d2] m2

    # s2: M7 and MB with three straps
    set mb_x [pin_middle loop_nmos s2 1]
    trunk s2 [strap s2] $mb_x
    foreach index {0 1 2} {
        riser [strap s2 $index] $array_top m3 [level s2] m4
    }
    riser 85.3 [level s2] m4 [pin_y loop_nmos s2] m2
    riser $mb_x [level s2] m4 [pin_y loop_nmos s2 1] m2

    # d2b
    trunk d2b [strap d2b] 136.0
    riser [strap d2b] $array_top m3 [level d2b] m4
    riser 136.0 [level d2b] m4 [pin_y loop_nmos d2b] m2

    # iref2: MG2 and M5 gates to the g1 strap
    trunk iref2 72.5 [strap g1]
    riser 72.5 [level iref2] m4 [pin_y loop_nmos iref2] m2
    riser [strap g1] $array_top m3 [level iref2] m4
    port iref2 m4 73.0 [level iref2]

    # iref1: RZ1 over to M6's gate and down to the d1 strap
    lassign [pin loop_compensation iref1] - rz1_end rz1_y
    track $rz1_end 56.4 $rz1_y
    riser 56.2 [level iref1_comp] m4 $rz1_y m2
    trunk iref1_comp 56.2 83.6
    riser 83.6 [level iref1] m4 [level iref1_comp] m4
    via via2 83.6 [pin_y loop_nmos iref1]
    trunk iref1 83.6 [strap d1]
    riser [strap d1] $array_top m3 [level iref1] m4
    port iref1 m4 57.0 [level iref1_comp]

    # itun: RZ3 over to M7's gate and down to the d3 strap
    lassign [pin loop_compensation itun] - rz3_end rz3_y
    track $rz3_end 57.8 $rz3_y
    riser 57.6 [level itun_comp] m4 $rz3_y m2
    trunk itun_comp 57.6 87.2
    riser 87.2 [level itun] m4 [level itun_comp] m4
    via via2 87.2 [pin_y loop_nmos itun]
    trunk itun 87.2 [strap d3]
    riser [strap d3] $array_top m3 [level itun] m4
    port itun m4 58.4 [level itun_comp]

    # icas: cascode gates out to the right edge
    riser 124.0 [pin_y loop_nmos icas] m2 [level icas] m4
    trunk icas 124.0 $right
    port icas m4 [expr {$right - 0.5}] [level icas]

    # guard: MG3 and MG2 over the nMOS row, up to MG1
    set mg1_x [pin_middle loop_pmos guard]
    set mg2_x [pin_middle loop_nmos guard 1]
    trunk guard $mg1_x $mg2_x
    riser [pin_middle loop_nmos guard] [pin_y loop_nmos guard] m2 [level guard] m4
    riser $mg2_x [pin_y loop_nmos guard 1] m2 [level guard] m4
    riser $mg1_x [level guard] m4 [pin_y loop_pmos guard] m2

    # ic_gate: MC2's drain over to the gate track of M8 and M8C
    riser 131.0 [pin_y loop_nmos ic_gate] m2 [level ic_gate] m4
    # lands over the last gate pad of the M8 group
    lassign [pin loop_pmos ic_gate 1] - m8_gate_end m8_gate_y
    set m8_x [expr {$m8_gate_end - 0.98}]
    trunk ic_gate $m8_x 131.0
    riser $m8_x [level ic_gate] m4 $m8_gate_y m2

    # tri_gate: MC4's drain to M9, whose gate track reaches XMC
    trunk tri_gate 80.0 94.5
    riser 94.5 [pin_y loop_nmos tri_gate] m2 [level tri_gate] m4
    riser 80.0 [level tri_gate] m4 [pin_y loop_pmos tri_gate 1] m2
    port tri_gate m4 94.0 [level tri_gate]

    # xc: XMC's drain out of the pMOS ring and down to the trigger's left edge
    lassign [pin loop_pmos xc] - xc_end xc_y
    set xc_x [expr {$trigger_left - 1.5}]
    set xc_level [expr {$trigger_bottom + [dict get $trigger xc]}]
    track $xc_end [expr {$xc_x + 0.2}] $xc_y
    riser $xc_x $xc_y m2 $xc_level m4
    rect m4 [expr {$xc_x - 0.2}] [expr {$xc_level - 0.2}] $trigger_left [expr {$xc_level + 0.2}]

    # idn and up leave the switch on its left, past the vtri riser
    set exit [expr {$switch_x - 0.6}]
    foreach net {idn up} {
        lassign [pin current_switch $net] x1 x2 y
        track [expr {$exit - 0.2}] $x1 $y
    }
    trunk idn $exit 136.5
    riser 136.5 [pin_y loop_nmos idn] m2 [level idn] m4
    riser $exit [level idn] m4 [pin_y current_switch idn] m2
    set up_x [expr {[lindex [pin loop_pmos up] 1] - 0.4}]
    trunk up $up_x $exit
    riser $exit [pin_y current_switch up 1] m2 [level up] m4
    riser $up_x [level up] m4 [pin_y loop_pmos up] m2

    # dir and dirb to the trigger's left edge, dump up to a pin
    set switch_top [expr {$switch_y + [dict get $core_blocks current_switch height]}]
    foreach net {dir dirb} {
        set x [expr {$switch_x + [dict get $core_blocks current_switch risers $net]}]
        via via3 $x [level $net]
        trunk $net $x $trigger_left
        port $net m4 [expr {$trigger_left - 0.5}] [level $net]
    }
    set dump_x [expr {$switch_x + [dict get $core_blocks current_switch risers dump]}]
    riser $dump_x $switch_top m3 [expr {$switch_top + 1.5}] m3
    port dump m3 $dump_x [expr {$switch_top + 1.2}]

    # trigger inputs and output at the core's top edge
    dict for {net x} [dict get $trigger edges] {
        set x [expr {$trigger_left + $x}]
        riser $x $trigger_top m3 $top m3
        port $net m3 $x [expr {$top - 0.3}]
    }

    select top cell
}

# Magic writes the resistors' rpm layer only the first time a cell goes out
# to GDS in a session, so each run writes one cell, named in LAYOUT_CELL.
proc write_cell {cell folder} {
    global core_blocks
    file mkdir $folder
    draw_blocks
    if {$cell eq "luntri_core"} {
        core $cell
        lassign [cell_size] width height
        puts stderr [format "%s: %.2f by %.2f um, %.0f um2" $cell $width $height [expr {$width * $height}]]
    } elseif {![dict exists $core_blocks $cell]} {
        error "no cell $cell"
    }
    load $cell
    gds write [file join $folder $cell.gds]
}

# Magic exits with status 0 after an uncaught error, so report it ourselves.
set folder build/layout
set cell luntri_core
if {[info exists env(LAYOUT_DIR)]} { set folder $env(LAYOUT_DIR) }
if {[info exists env(LAYOUT_CELL)]} { set cell $env(LAYOUT_CELL) }
if {[catch {write_cell $cell $folder} problem]} {
    puts stderr "layout/luntri_core.tcl: $problem"
    exit 1
}
quit -noprompt
