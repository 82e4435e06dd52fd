# ============================================================================
# integrator1.tcl          drawn leaf cells of the first integrator
# ============================================================================
# Run by Magic from build/gds (make layout). Every cell is drawn from the
# kit's device generators and written as CELL.gds with its ports labelled on
# metal in the top cell. Each cell is a procedure of its own name, and
# `cells` lists those written. Coordinates are in um.

set cells {int1_resistors int1_capacitors}

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

# snaps to the 5 nm grid, which also keeps Tcl's rounding out of the rules
proc grid {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc place_box {x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
}

proc rectangle {layer x1 y1 x2 y2} {
    place_box $x1 $y1 $x2 $y2
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rectangle $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Places a generated device with its origin at x, y. The generator centres
# every drawing on its origin, and one definition serves every equal device.
proc device {generator name x y parameters} {
    global definitions
    set key [list $generator {*}$parameters]
    if {![info exists definitions($key)]} {
        set definitions($key) [magic::gencell_makecell sg13g2::$generator {*}$parameters]
    }
    place_box $x $y $x $y
    getcell $definitions($key) child 0 0
    identify $name
    select clear
}

proc via2_at {x y} {
    place_box [expr {$x - 0.105}] [expr {$y - 0.105}] [expr {$x + 0.105}] [expr {$y + 0.105}]
    # the kit's via procedures read the box in internal units
    units internal
    sg13g2::via2_draw
    units microns
}

proc new_cell {name} {
    cellname create $name
    load $name
    box values 0 0 0 0
}

# ----------------------------------------------------------------------------
# int1_resistors
# ----------------------------------------------------------------------------
# R1 and Rdac1 are chains of four 1.35u/3.6u sg13_hv_nmos units a side. Each
# chain is split into halves of two units (one two-finger device, whose middle
# contact is the inner node), and the eight halves form one common-centroid
# row, so every chain has its centroid at x = 0. Every end contact drops on
# Metal2 to its own Metal3 track below the row, and every gate rises on Metal2
# to one VG strip above it.

# unit device and row pitch
set unit_width  1.35
set unit_length 3.6
set contact_pitch [expr {$unit_length + 0.38}]
set half_width    [expr {2 * $contact_pitch + 0.3}]
set dummy_width   [expr {$contact_pitch + 0.3}]
set device_gap    1.0

# halves from left to right: chain, half, left end, right end
set row {
    r1p  a  inp    r1p_2
    r1n  a  inn    r1n_2
    rdp  a  dacp   rdp_2
    rdn  a  dacn   rdn_2
    rdn  b  sumn   rdn_2
    rdp  b  sump   rdp_2
    r1n  b  sumn   r1n_2
    r1p  b  sump   r1p_2
}

# Metal3 tracks below the row, top to bottom
set tracks {inp inn dacp dacn r1p_2 r1n_2 rdp_2 rdn_2 sump sumn}
set track_top   -2.0
set track_pitch 1.0
set track_width 0.4

proc int1_resistors {} {
    global unit_width unit_length contact_pitch half_width dummy_width device_gap
    global row tracks track_top track_pitch track_width
    new_cell int1_resistors

    set active  [list w $unit_width l $unit_length nf 2 guard 0 topc 1 botc 0 doports 0]
    set dummy   [list w $unit_width l $unit_length nf 1 guard 0 topc 1 botc 0 doports 0 \
                     viasrc 0 viadrn 0 viagate 0]

    # The bounding box reaches 0.37 um above the channel's top edge for the
    # gate contact and 0.18 um below its bottom edge, so each device is placed
    # 0.095 um up to put its channel centre on y = 0.
    set lift    0.095
    set pitch   [expr {$half_width + $device_gap}]
    set halves  [expr {[llength $row] / 4}]
    set start   [expr {-($halves - 1) * $pitch / 2.0}]

    # Gate pads rise to the strip only over their own finger, because Metal2
    # across the pad row would sit 0.105 um above the source and drain vias.
    set gate_bottom 0.75
    set gate_top    1.5

    # track positions
    set index 0
    foreach net $tracks {
        set track_y($net) [expr {$track_top - $index * $track_pitch}]
        set track_x1($net) 1e9
        set track_x2($net) -1e9
        incr index
    }

    # active halves, their end contacts and gates
    set x $start
    foreach {chain half left right} $row {
        device sg13_hv_nmos ${chain}_$half $x $lift $active
        foreach {net contact_x} [list $left [expr {$x - $contact_pitch}] \
                                      $right [expr {$x + $contact_pitch}]] {
            set y $track_y($net)
            rectangle m2 [expr {$contact_x - 0.15}] [expr {$y - $track_width / 2}] \
                [expr {$contact_x + 0.15}] 0
            via2_at $contact_x $y
            set track_x1($net) [expr {min($track_x1($net), $contact_x - 0.3)}]
            set track_x2($net) [expr {max($track_x2($net), $contact_x + 0.3)}]
        }
        foreach finger {-1 1} {
            set gate_x [expr {$x + $finger * $contact_pitch / 2.0}]
            set reach  [expr {$unit_length / 2.0 - 0.11}]
            rectangle m2 [expr {$gate_x - $reach}] $gate_bottom [expr {$gate_x + $reach}] $gate_top
        }
        set x [expr {$x + $pitch}]
    }

    # shared gate strip on VG
    set row_left  [expr {$start - $half_width / 2.0}]
    set row_right [expr {$x - $pitch + $half_width / 2.0}]
    pin vg m2 $row_left 1.4 $row_right 1.9

    # Metal3 tracks, inner nodes unlabelled
    foreach net $tracks {
        set y $track_y($net)
        set y1 [expr {$y - $track_width / 2}]
        set y2 [expr {$y + $track_width / 2}]
        if {[string match *_2 $net]} {
            rectangle m3 $track_x1($net) $y1 $track_x2($net) $y2
        } else {
            pin $net m3 $track_x1($net) $y1 $track_x2($net) $y2
        }
    }

    # substrate tap strip below the tracks
    set tap_y [expr {$track_top - [llength $tracks] * $track_pitch - 0.5}]
    set tap_left  [expr {$row_left - $device_gap - $dummy_width - 0.5}]
    set tap_right [expr {$row_right + $device_gap + $dummy_width + 0.5}]
    rectangle psd $tap_left [expr {$tap_y - 0.3}] $tap_right [expr {$tap_y + 0.3}]
    rectangle psc [expr {$tap_left + 0.1}] [expr {$tap_y - 0.15}] \
        [expr {$tap_right - 0.1}] [expr {$tap_y + 0.15}]
    pin vss m1 $tap_left [expr {$tap_y - 0.3}] $tap_right [expr {$tap_y + 0.3}]

    # Dummies at both ends have source, drain and gate on VSS, so LVS drops
    # them. Their gate contact joins the end contacts on Metal1 above the
    # channel, and the outer contact runs down to the tap.
    foreach side {-1 1} {
        set x [expr {$side * ($row_right + $device_gap + $dummy_width / 2.0)}]
        device sg13_hv_nmos dummy_[expr {$side < 0 ? "left" : "right"}] $x $lift $dummy
        rectangle m1 [expr {$x - $dummy_width / 2.0}] 0.5 [expr {$x + $dummy_width / 2.0}] 1.0
        set outer [expr {$x + $side * $contact_pitch / 2.0}]
        rectangle m1 [expr {$outer - 0.15}] $tap_y [expr {$outer + 0.15}] 0
    }

    select top cell
}

# ----------------------------------------------------------------------------
# int1_capacitors
# ----------------------------------------------------------------------------
# C1 is two columns of four 50.5u x 50.5u cap_cmim units, one a side, mirrored
# about the vertical centre line. The top plate (TopMetal1) of each column is
# its summing node and the bottom plate (Metal5) the opposite output.

set cap_size    50.5
set cap_columns 12.0

proc int1_capacitors {} {
    global cap_size cap_columns
    new_cell int1_capacitors

    # Magic's device check clamps a cap_cmim at 30 um a side while the kit's
    # rule allows 75 um, so the units are made without that check.
    set unit [list w $cap_size l $cap_size nx 1 ny 4 doports 0]
    set offset [expr {($cap_size + $cap_columns) / 2.0}]
    device cap_cmim c1p [expr {-$offset}] 0 $unit
    device cap_cmim c1n $offset 0 $unit
    select cell c1n
    sideways
    select clear

    # Each top plate is labelled on a TopMetal1 tab above its column, and each
    # bottom plate on a Metal5 tab below it. A unit takes its plate, 0.6 um of
    # Metal5 around it and 0.6 um of space.
    set column_top [expr {2 * ($cap_size + 1.8)}]
    foreach {x top bottom} [list [expr {-$offset}] sump outn $offset sumn outp] {
        pin $top m6 [expr {$x - 0.82}] [expr {$column_top - 0.5}] \
            [expr {$x + 0.82}] [expr {$column_top + 2.0}]
        pin $bottom m5 [expr {$x - 0.5}] [expr {-$column_top - 2.0}] \
            [expr {$x + 0.5}] [expr {-$column_top + 0.2}]
    }
    select top cell
}

# ----------------------------------------------------------------------------
# Write every cell
# ----------------------------------------------------------------------------

foreach cell $cells {
    $cell
    load $cell
    gds write $cell
}
quit -noprompt
