# ============================================================================
# integrator1.tcl          drawn leaf cells of the first integrator
# ============================================================================
# Run by Magic from build/gds (make layout). Every cell is drawn from the
# kit's device generators and written as CELL.gds with its ports labelled on
# metal in the top cell. Each cell is a procedure of its own name, and
# `cells` lists those written. Coordinates are in um.

set cells {int1_resistors int1_capacitors ota1}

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
        # The middle contact is labelled, not a port, so the extraction keeps
        # the schematic's name for the node that dac_step probes.
        place_box [expr {$x - 0.1}] [expr {$lift - 0.1}] [expr {$x + 0.1}] [expr {$lift + 0.1}]
        label ${chain}_[expr {$half eq "a" ? 1 : 3}] c m1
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
# ota1
# ----------------------------------------------------------------------------
# Devices stand in rows from the bottom up: NMOS first, then one row or more
# for each PMOS well, the rppd row and the cap_cmim row. Every source, drain
# and resistor end drops on Metal2 to a Metal3 track of its net in the
# channel below its row, and every gate rises to a track in the channel
# above. Each net has one Metal4 trunk left of the rows, which joins its
# tracks, its tap and its port label. The input pair and the first-stage
# loads are split into halves and set as cross-coupled quads (P, N over
# N, P), so that both sides of each quad share its centre as centroid.

# rows from the bottom: kind, bulk, then each device with its values
#   nmos, pmos   fingers, finger width, length, gate, source, drain
#   res          width, segment length, segments, first end, last end
#   cap          side, top plate, bottom plate
# Each Miller capacitor is one 62u unit from its output to the cascode
# source of its side.
set ota_rows {
    {nmos vss {
        xnlp_a  {13 10 10 bg vss sp}
        xnln_a  {13 10 10 bg vss sn}
    }}
    {nmos vss {
        xnln_b  {13 10 10 bg vss sn}
        xnlp_b  {13 10 10 bg vss sp}
    }}
    {nmos vss {
        xnkp    {3 10 10 cmc vss sp}
        xnkn    {3 10 10 cmc vss sn}
        xnbl    {5 10 10 bc vss bc}
        xnbc    {1 10 2 vcas bc vcas}
    }}
    {nmos vss {
        xnks    {9 9.1 10 cmc vss cmc}
        xnkr    {9 9.1 10 cr vss cr}
        xncp    {12 10 2 vcas sp xp}
        xncn    {12 10 2 vcas sn xn}
        xnop    {4 6 3 xp vss outp}
        xnon    {4 6 3 xn vss outn}
    }}
    {nmos vss {
        xnbx    {15 10 10 bx vss bx}
        xncx    {3 10 2 vx bx vx}
    }}
    {nmos vss {
        xnsx    {1 4 2 su bx bc}
        xnsu    {1 4 0.5 sul bc bg}
        xnsi    {1 1 0.5 su vss sub}
        xnue    {1 1 0.5 sub dl sul}
        xnul    {1 0.5 10 bc vss dl}
        xnpi    {1 1 0.5 pd vss pdb}
        xndc    {1 0.5 10 pd vss bc}
        xndv    {1 0.5 10 pd vss vcas}
        xndk    {1 0.5 10 pd vss cmc}
        xndr    {1 0.5 10 pd vss cr}
    }}
    {pmos vdd {
        xpb     {1 10 1 ibias vdd ibias}
        xpt     {12 10 1 ibias vdd tail}
        xpbn    {1 10 1 ibias vdd vcas}
        xpop    {16 10 2 ibias vdd outp}
        xpon    {16 10 2 ibias vdd outn}
        xpct    {6 5.25 1 ibias vdd ctail}
    }}
    {pmos vdd {
        xpsu    {3 10 1 ibias vdd sufeed}
        xpsw    {1 8 1 sub sufeed vx}
        xpsi    {1 2 0.5 su vdd sub}
        xpul    {1 1 0.5 sub vdd sul}
        xppi    {1 2 0.5 pd vdd pdb}
        xppd    {1 1 0.5 pdb vdd ibias}
    }}
    {pmos vdd {
        xpip_a  {20 10 4 inp tail xp}
        xpin_a  {20 10 4 inn tail xn}
    }}
    {pmos vdd {
        xpin_b  {20 10 4 inn tail xn}
        xpip_b  {20 10 4 inp tail xp}
    }}
    {pmos vdd {
        xpap    {1 10 2 vcm tail xp}
        xpan    {1 10 2 vcm tail xn}
    }}
    {pmos ctail {
        xpcs    {1 6 2 cms ctail cmc}
        xpcr    {1 6 2 vcm ctail cr}
    }}
    {res vss {
        xrsp    {0.5 160 6 outp cms}
        xrsn    {0.5 160 6 outn cms}
        xrbg    {0.5 160 24 cmc bg}
        xrbc    {0.5 120 3 bc bg}
    }}
    {cap {} {
        xcsp    {11.5 outp cms}
        xcsn    {11.5 outn cms}
        xccp    {62 sp outp}
        xccn    {62 sn outn}
        xcul    {14 sul vss}
        xcbg1   {58 bg vss}
        xcbg2   {58 bg vss}
    }}
}

set ota_ports     {inp inn outp outn vcm ibias su pd vdd vss}
set track_step    0.8
set trunk_step    1.0
set device_space  2.0
set resistor_step 2.0
set channel_edge  2.0

proc via_at {level x y} {
    place_box [expr {$x - 0.105}] [expr {$y - 0.105}] [expr {$x + 0.105}] [expr {$y + 0.105}]
    units internal
    sg13g2::via${level}_draw
    units microns
}

# Metal1 up to Metal4, with pads of minimum area between the vias
proc via_stack {x y} {
    foreach level {1 2 3} {
        via_at $level $x $y
    }
    foreach layer {m2 m3} {
        rectangle $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# Returns the width and height of one device and its pins, each as
# {x y net side layer} about the device's centre. Side is down or up.
proc ota_footprint {kind values} {
    global resistor_step
    set pins {}
    switch $kind {
        mos {
            lassign $values fingers w l gate source drain
            set pitch [expr {$l + 0.38}]
            for {set i 0} {$i <= $fingers} {incr i} {
                set x [expr {($i - $fingers / 2.0) * $pitch}]
                set net [expr {$i % 2 ? $drain : $source}]
                lappend pins [list $x [expr {-$w / 2.0 + 0.2}] $net down m2]
            }
            # the gate's via sits over a finger, clear of the drain columns
            set gate_x [expr {$fingers % 2 ? 0 : $pitch / 2.0}]
            lappend pins [list $gate_x [expr {$w / 2.0 + 0.22}] $gate up m1]
            set width  [expr {$fingers * $pitch + 0.3}]
            set height [expr {$w + 0.45}]
        }
        res {
            lassign $values w l segments first last
            set end [expr {$l / 2.0 + 0.24}]
            set left [expr {-($segments - 1) * $resistor_step / 2.0}]
            lappend pins [list $left [expr {-$end}] $first down m2]
            set x [expr {$left + ($segments - 1) * $resistor_step}]
            if {$segments % 2} {
                lappend pins [list $x $end $last up m2]
            } else {
                lappend pins [list $x [expr {-$end}] $last down m2]
            }
            set width  [expr {$segments * $resistor_step}]
            set height [expr {$l + 1.0}]
        }
        cap {
            lassign $values side top bottom
            set plate [expr {$side / 2.0 + 0.6}]
            lappend pins [list [expr {-$side / 2.0 + 0.75}] [expr {2.5 - $plate - 3.0}] $bottom down m4]
            lappend pins [list [expr {$side / 2.0 - 2.0}] [expr {2.5 - $plate - 4.4}] $top down m4]
            set width  [expr {2 * $plate + 2.0}]
            set height [expr {2 * $plate + 10.0}]
        }
    }
    return [list $width $height $pins]
}

# Draws one device about its centre, with the wiring inside it
proc ota_device {kind name x y values} {
    global resistor_step
    switch $kind {
        mos {
            lassign $values fingers w l
            set type [expr {[string match xp* $name] ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
            device $type $name $x [expr {$y + 0.095}] \
                [list w $w l $l nf $fingers guard 0 topc 1 botc 0 conn_gates 1 viagate 0 doports 0]
        }
        res {
            lassign $values w l segments
            set end [expr {$l / 2.0 + 0.24}]
            set left [expr {$x - ($segments - 1) * $resistor_step / 2.0}]

            # Segments join alternately at the top and the bottom, so the
            # chain is one series resistor of the schematic's length.
            for {set i 0} {$i < $segments} {incr i} {
                set segment_x [expr {$left + $i * $resistor_step}]
                device rppd ${name}_$i $segment_x $y [list w $w l $l guard 0 bar 0 doports 0]
                if {$i + 1 < $segments} {
                    set pad_y [expr {$i % 2 ? $y - $end : $y + $end}]
                    rectangle m2 [expr {$segment_x - 0.15}] [expr {$pad_y - 0.15}] \
                        [expr {$segment_x + $resistor_step + 0.15}] [expr {$pad_y + 0.15}]
                }
            }
        }
        cap {
            lassign $values side
            set y [expr {$y + 2.5}]
            device cap_cmim $name $x $y [list w $side l $side nx 1 ny 1 doports 0]
            set plate [expr {$side / 2.0 + 0.6}]

            # bottom plate tab
            set tab_x [expr {$x - $side / 2.0 + 0.75}]
            rectangle m5 [expr {$tab_x - 0.75}] [expr {$y - $plate - 3.5}] \
                [expr {$tab_x + 0.75}] [expr {$y - $plate + 0.1}]
            via_at 4 $tab_x [expr {$y - $plate - 3.0}]

            # The top plate leaves on TopMetal1 past the bottom plate and
            # comes down through TopVia1 onto a Metal5 pad of its own.
            set tab_x [expr {$x + $side / 2.0 - 2.0}]
            set via_y [expr {$y - $plate - 3.0}]
            rectangle m6 [expr {$tab_x - 1.0}] [expr {$via_y - 0.8}] \
                [expr {$tab_x + 1.0}] [expr {$y - $side / 2.0 + 1.5}]
            rectangle m5 [expr {$tab_x - 0.7}] [expr {$via_y - 1.8}] \
                [expr {$tab_x + 0.7}] [expr {$via_y + 0.7}]
            place_box [expr {$tab_x - 0.31}] [expr {$via_y - 0.31}] \
                [expr {$tab_x + 0.31}] [expr {$via_y + 0.31}]
            units internal
            sg13g2::via5_draw
            units microns
            via_at 4 $tab_x [expr {$via_y - 1.4}]
        }
    }
}

proc ota1 {} {
    global ota_rows ota_ports track_step trunk_step device_space channel_edge
    new_cell ota1

    # footprints and pins of every row
    set row_count [llength $ota_rows]
    set nets {}
    for {set r 0} {$r < $row_count} {incr r} {
        lassign [lindex $ota_rows $r] kind bulk devices
        set device_kind [expr {$kind in {nmos pmos} ? "mos" : $kind}]
        set x 0
        set height 0
        set row_pins($r) {}
        set row_devices($r) {}
        foreach {name values} $devices {
            lassign [ota_footprint $device_kind $values] width device_height pins
            set centre [expr {$x + $width / 2.0}]
            lappend row_devices($r) [list $device_kind $name $centre $device_height $values]
            foreach pin $pins {
                lassign $pin pin_x pin_y net side layer
                lappend row_pins($r) [list [expr {$centre + $pin_x}] $pin_y $net $side $layer $device_height]
                if {$net ni $nets} {lappend nets $net}
            }
            set height [expr {max($height, $device_height)}]
            set x [expr {$x + $width + $device_space}]
        }
        set row_width($r) [expr {$x - $device_space}]
        set row_height($r) $height
        if {$bulk ne "" && $bulk ni $nets} {lappend nets $bulk}
    }

    # trunks, ports first
    set trunk_nets $ota_ports
    foreach net $nets {
        if {$net ni $trunk_nets} {lappend trunk_nets $net}
    }
    set index 0
    foreach net $trunk_nets {
        set trunk_x($net) [expr {-3.0 - $index * $trunk_step}]
        set trunk_y1($net) 1e9
        set trunk_y2($net) -1e9
        incr index
    }

    # Channel r lies below row r. From the bottom up it holds the rising
    # tracks of row r - 1, the falling tracks of row r and the tap of row r.
    set y 0
    for {set r 0} {$r <= $row_count} {incr r} {
        set y [expr {$y + $channel_edge}]
        if {$r > 0} {
            foreach pin $row_pins([expr {$r - 1}]) {
                lassign $pin pin_x pin_y net side
                if {$side eq "up" && ![info exists track($r,up,$net)]} {
                    set track($r,up,$net) $y
                    set y [expr {$y + $track_step}]
                }
            }
        }
        set y [expr {$y + 1.0}]
        if {$r < $row_count} {
            foreach pin $row_pins($r) {
                lassign $pin pin_x pin_y net side
                if {$side eq "down" && ![info exists track($r,down,$net)]} {
                    set track($r,down,$net) $y
                    set y [expr {$y + $track_step}]
                }
            }
            set tap_y($r) [expr {$y + 0.8}]
            set y [expr {$y + 3.0}]
            set row_base($r) $y
            set y [expr {$y + $row_height($r)}]
        }
    }

    # devices, and each pin's wire to its track
    for {set r 0} {$r < $row_count} {incr r} {
        foreach entry $row_devices($r) {
            lassign $entry device_kind name centre device_height values
            ota_device $device_kind $name $centre [expr {$row_base($r) + $device_height / 2.0}] $values
        }
        foreach pin $row_pins($r) {
            lassign $pin pin_x pin_y net side layer device_height
            set y [expr {$row_base($r) + $device_height / 2.0 + $pin_y}]
            set key [expr {$side eq "down" ? $r : $r + 1}],$side,$net
            set track_y $track($key)
            if {$layer eq "m1"} {
                via_at 1 $pin_x $y
                set layer m2
            }
            if {$layer eq "m2"} {
                set half 0.1
                set level 2
            } else {
                set half 0.2
                set level 3
            }
            rectangle $layer [expr {$pin_x - $half}] [expr {min($y, $track_y)}] \
                [expr {$pin_x + $half}] [expr {max($y, $track_y)}]
            via_at $level $pin_x $track_y
            if {![info exists track_end($key)] || $track_end($key) < $pin_x} {
                set track_end($key) $pin_x
            }
        }
    }

    # Metal3 tracks out to their trunks
    foreach key [array names track_end] {
        set net [lindex [split $key ,] 2]
        set track_y $track($key)
        rectangle m3 [expr {$trunk_x($net) - 0.15}] [expr {$track_y - 0.15}] \
            [expr {$track_end($key) + 0.15}] [expr {$track_y + 0.15}]
        via_at 3 $trunk_x($net) $track_y
        set trunk_y1($net) [expr {min($trunk_y1($net), $track_y)}]
        set trunk_y2($net) [expr {max($trunk_y2($net), $track_y)}]
    }

    # taps and wells
    for {set r 0} {$r < $row_count} {incr r} {
        lassign [lindex $ota_rows $r] kind bulk
        if {$bulk eq ""} continue
        set y $tap_y($r)
        set left -0.5
        set right [expr {$row_width($r) + 0.5}]
        if {$kind eq "pmos"} {
            set diffusion nsd
            set contact nsc
        } else {
            set diffusion psd
            set contact psc
        }
        rectangle $diffusion $left [expr {$y - 0.5}] $right [expr {$y + 0.5}]
        rectangle $contact [expr {$left + 0.2}] [expr {$y - 0.2}] [expr {$right - 0.2}] [expr {$y + 0.2}]
        rectangle m1 [expr {$trunk_x($bulk) - 0.2}] [expr {$y - 0.2}] $right [expr {$y + 0.2}]
        via_stack $trunk_x($bulk) $y
        set trunk_y1($bulk) [expr {min($trunk_y1($bulk), $y)}]
        set trunk_y2($bulk) [expr {max($trunk_y2($bulk), $y)}]

        # rows of one well are joined across their channel
        if {$kind eq "pmos"} {
            set well_bottom [expr {$y - 1.0}]
            set below [expr {$r - 1}]
            if {$r > 0 && [lrange [lindex $ota_rows $below] 0 1] eq [list pmos $bulk]} {
                set well_bottom [expr {$row_base($below) + $row_height($below)}]
            }
            set well_top [expr {$row_base($r) + $row_height($r) + 0.5}]
            rectangle nwell [expr {$left - 1.0}] $well_bottom [expr {$right + 1.0}] $well_top
        }
    }

    # Metal4 trunks, labels at their tops
    # Internal nets are labelled too, not as ports, so the extraction keeps
    # their schematic names (ota1_loop injects at cms).
    foreach net $trunk_nets {
        if {$trunk_y1($net) > $trunk_y2($net)} continue
        set x $trunk_x($net)
        set y1 [expr {$trunk_y1($net) - 0.3}]
        set y2 [expr {$trunk_y2($net) + 0.3}]
        rectangle m4 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
        if {$net in $ota_ports} {
            pin $net m4 [expr {$x - 0.2}] [expr {$y2 - 0.6}] [expr {$x + 0.2}] $y2
        } else {
            place_box [expr {$x - 0.2}] [expr {$y2 - 0.6}] [expr {$x + 0.2}] $y2
            label $net c m4
        }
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
