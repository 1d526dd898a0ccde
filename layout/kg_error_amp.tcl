# kg_error_amp layout

set gds build/layout/kg_error_amp.gds

# The rows are centred on x = 75 um, NMOS below and PMOS in one n-well above.
# Metal2 tracks over each row end on metal1 lines in a channel at each edge,
# every net at the same slot on both sides. Slots 1 and 2 carry c1 and c2
# below the cascode row and kick and mirror above it. nbias runs on the left
# only, which frees right slot 3 to bring kick down to the enable switch.
# Both MIM caps cover the devices, so nothing under them uses metal3 or via2.
set centre 75.0

# The load rows set the height, and the output row and the vdd rail sit on top
set load_rows 4
set load_row_pitch 14.0
set out_rail [expr {53.0 + $load_rows * $load_row_pitch}]
set vdd_rail [expr {$out_rail + 6.55}]
set cell_top [expr {$vdd_rail + 0.65}]

# Matching
# M1 (A) and M2 (B) are each cut into four pieces of ten 5 um fingers, set in
# four rows of two as the columns ABBA and BAAB, so both share one centroid.
# Each row ends in a dummy finger on vss, and every piece takes its drain and
# gate to its own side in the same way, so the two drains and the two gates
# are wired alike. The load rows alternate M3 and M4 drain by drain (AABB,
# since each drain serves two fingers), between dummies on vdd, and the four
# rows start with M3, M4, M4 and M3. The cascodes MC1 (A) and MC2 (B) are
# four two-finger units in one row as ABBA, between dummies on vss. M7 and
# M8 share one row at the same finger, with M8's two fingers at the two ends
# to keep the centroid of each. M9, the tail units and M5f share one row,
# the five units together between dummy fingers, M9 and M5f at the two ends
# of the row, and a dummy beyond each.

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc track {layer x1 y1 x2 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
}

proc cut {layer x y size} {
    track $layer $x $y $x $y $size
}

# Via1 with metal pads wide enough for the cut's enclosure rules
proc via12 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    cut via1 $x $y 0.26
}

proc pin {name layer index x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Place one generated device with its origin at (x, y)
# Each parameter set is generated once and then reused.
set cells [dict create]
proc device {name type params x y {orient ""}} {
    global cells
    set key [list $type $params]
    if {![dict exists $cells $key]} {
        box values 0 0 0 0
        magic::gencell sky130::$type scratch {*}$params
        dict set cells $key [instance list celldef scratch]
        select cell scratch
        delete
    }
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell [dict get $cells $key] child 0 0 parent [um $x] [um $y]
    } else {
        getcell [dict get $cells $key] $orient child 0 0 parent [um $x] [um $y]
    }
    identify $name
}

# Substrate or well tap under a metal1 rail
proc tap_rail {kind x1 y1 x2 y2} {
    set middle [expr {($y1 + $y2) / 2.0}]
    rect ${kind}d $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect ${kind}c [expr {$x1 + 0.12}] [expr {$middle - 0.085}] [expr {$x2 - 0.12}] [expr {$middle + 0.085}]
    rect mcon [expr {$x1 + 0.12}] [expr {$middle - 0.085}] [expr {$x2 - 0.12}] [expr {$middle + 0.085}]
    rect metal1 $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
}

# Channel line positions, slot 0 nearest the rows
proc slot {side index} {
    if {$side eq "left"} {
        return [expr {7.8 - $index}]
    }
    return [expr {142.2 + $index}]
}

proc channel {side index y1 y2} {
    set x [slot $side $index]
    rect metal1 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
}

# Horizontal metal2 from a via at x to a channel line, with a via1 on the line
proc to_slot {side index x y width} {
    set target [slot $side $index]
    set half [expr {$width / 2.0}]
    if {$side eq "left"} {
        rect metal2 [expr {$target - 0.25}] [expr {$y - $half}] [expr {$x + 0.2}] [expr {$y + $half}]
    } else {
        rect metal2 [expr {$x - 0.2}] [expr {$y - $half}] [expr {$target + 0.25}] [expr {$y + $half}]
    }
    via12 $target $y
}

# Metal2 track across a row between the two lines of one slot
proc span {index y width} {
    set half [expr {$width / 2.0}]
    rect metal2 [expr {[slot left $index] - 0.25}] [expr {$y - $half}] [expr {[slot right $index] + 0.25}] [expr {$y + $half}]
    via12 [slot left $index] $y
    via12 [slot right $index] $y
}

# Strip x of a multi-finger device centred on the centre line
proc strip {fingers pitch index} {
    return [expr {$::centre + ($index - $fingers / 2.0) * $pitch}]
}

# Centre of a separate dummy finger, one diffusion space beyond a row
proc beside {fingers pitch length} {
    return [expr {$fingers / 2.0 * $pitch + 0.145 + 0.27 + $length / 2.0 + 0.29}]
}

# Origin y of a device whose diffusion starts at bottom
# With gate contacts on one side only, the generator centres the poly rather
# than the diffusion on the origin.
proc origin {bottom width contacts} {
    set shift [dict get {ntop 0.155 ptop 0.18 pbottom -0.18} $contacts]
    return [expr {$bottom + $width / 2.0 + $shift}]
}

# Tie a dummy finger's gate pad to its strips: strips from the diffusion top
# to the pad top, and a bar across at pad height.
proc dummy_tie {x1 x2 top pad} {
    rect metal1 [expr {$x1 - 0.115}] $top [expr {$x1 + 0.115}] [expr {$top + $pad + 0.23}]
    rect metal1 [expr {$x2 - 0.115}] $top [expr {$x2 + 0.115}] [expr {$top + $pad + 0.23}]
    rect metal1 [expr {$x1 - 0.115}] [expr {$top + $pad}] [expr {$x2 + 0.115}] [expr {$top + $pad + 0.23}]
}

cellname create kg_error_amp
load kg_error_amp

# Draw the supply rails
tap_rail ps 0.5 0.4 149.5 1.2
rect metal1 0.2 0.2 149.8 1.4
tap_rail ns 7.55 $vdd_rail 142.45 [expr {$vdd_rail + 0.6}]

# Place the tail row, M9, the units and M5f as one 16-finger device
# Finger 0 is M9 with its drain on strip 0 (nbias). Fingers 3 to 12 are the
# five units with their drains on strips 4 to 12 (tail), and finger 15 is
# M5f with its drain on strip 16 (tail), so M9 and M5f sit at the two ends.
# Fingers 1, 2, 13 and 14 are dummies. Every other strip is a source on vss.
set tail_fingers 16
set tail_pitch 2.29
set tail_bottom 1.8
set tail_top [expr {$tail_bottom + 10.0}]
set tail_y [origin $tail_bottom 10 ntop]
device XM5 sky130_fd_pr__nfet_01v8 [list w 10 l 2 nf $tail_fingers guard 0 botc 0] $centre $tail_y
set dummy_offset [beside $tail_fingers $tail_pitch 2]
device DT1 sky130_fd_pr__nfet_01v8 {w 10 l 2 nf 1 guard 0 botc 0} [expr {$centre - $dummy_offset}] $tail_y
device DT2 sky130_fd_pr__nfet_01v8 {w 10 l 2 nf 1 guard 0 botc 0} [expr {$centre + $dummy_offset}] $tail_y
foreach x [list [expr {$centre - $dummy_offset}] [expr {$centre + $dummy_offset}]] {
    set left [expr {$x - 1.145}]
    set right [expr {$x + 1.145}]
    dummy_tie $left $right $tail_top 0.16
    rect metal1 [expr {$left - 0.115}] 1.4 [expr {$left + 0.115}] $tail_bottom
    rect metal1 [expr {$right - 0.115}] 1.4 [expr {$right + 0.115}] $tail_bottom
}
set tail_track 2.9
set tail_drains {4 6 8 10 12 16}
for {set index 1} {$index <= $tail_fingers} {incr index} {
    set x [strip $tail_fingers $tail_pitch $index]
    if {$index in $tail_drains} {
        via12 $x $tail_track
    } else {
        rect metal1 [expr {$x - 0.115}] 1.4 [expr {$x + 0.115}] $tail_bottom
    }
}

# Take the tail track to the right line only
# The left line gets tail through the pair rows, and the gap left of the
# row lets kick climb to M10.
to_slot right 6 [strip $tail_fingers $tail_pitch 4] $tail_track 1.0

# Tie M9's gate to its drain and take nbias out to the left line
set gate_low [expr {$tail_top + 0.16}]
set gate_high [expr {$tail_top + 0.56}]
set tail_gate_y [expr {$tail_top + 0.36}]
set first [strip $tail_fingers $tail_pitch 0]
rect metal1 [expr {$first - 0.115}] $gate_low [expr {[strip $tail_fingers $tail_pitch 1] - 0.165}] $gate_high
rect metal1 [expr {$first - 0.115}] $tail_top [expr {$first + 0.115}] $gate_high
via12 [expr {$first + 0.4}] $tail_gate_y
to_slot left 3 [expr {$first + 0.4}] $tail_gate_y 0.4

# Tie each pair of inner dummies to the source strip between them
foreach middle {2 14} {
    set x [strip $tail_fingers $tail_pitch $middle]
    rect metal1 [expr {$x - $tail_pitch + 0.165}] $gate_low [expr {$x + $tail_pitch - 0.165}] [expr {$tail_top + 0.39}]
    rect metal1 [expr {$x - 0.115}] $tail_top [expr {$x + 0.115}] [expr {$tail_top + 0.39}]
}

# Join M5f's gate to M9's over the unit gate strap
set link_low [expr {$tail_top + 1.0}]
set link_high [expr {$tail_top + 1.3}]
set m9_gate [expr {[strip $tail_fingers $tail_pitch 0] + 0.3}]
set m5f_left [expr {[strip $tail_fingers $tail_pitch 15] + 0.165}]
set m5f_right [expr {[strip $tail_fingers $tail_pitch 16] - 0.165}]
rect metal1 $m5f_left $gate_low $m5f_right $gate_high
rect metal1 [expr {$m9_gate - 0.15}] $gate_low [expr {$m9_gate + 0.15}] $link_high
rect metal1 [expr {$m5f_left + 0.3}] $gate_low [expr {$m5f_left + 0.6}] $link_high
rect metal1 [expr {$m9_gate - 0.15}] $link_low [expr {$m5f_left + 0.6}] $link_high

# Strap the unit gates and take ntail out at the right edge
set first [strip $tail_fingers $tail_pitch 3]
set last [strip $tail_fingers $tail_pitch 13]
rect metal1 [expr {$first + 0.165}] $gate_low [expr {$last - 0.165}] $gate_high
via12 [expr {$last - 0.4}] $tail_gate_y
rect metal2 [expr {$last - 0.6}] [expr {$tail_gate_y - 0.2}] 149.7 [expr {$tail_gate_y + 0.2}]

# Place the input pair, each row a 20-finger device between two dummies
# Even strips are tail and odd strips drains. Fingers 0 to 9 form the left
# piece and 10 to 19 the right piece.
set pair_fingers 20
set pair_pitch 4.29
set pair_plan {{A B} {B A} {B A} {A B}}
set pair_dummy [beside $pair_fingers $pair_pitch 4]
set inp_reach {left 0 right 0}
set inn_reach {left 0 right 0}
set c1_reach {left 999 right 5.7}
set c2_reach {left 999 right 999}
for {set row 0} {$row < 4} {incr row} {
    set rail [expr {15.0 + 7.0 * $row}]
    set bottom [expr {$rail + 0.95}]
    set top [expr {$bottom + 5.0}]
    tap_rail ps 7.55 $rail 142.45 [expr {$rail + 0.6}]
    set y [origin $bottom 5 ntop]
    device XP[expr {$row + 1}] sky130_fd_pr__nfet_01v8_lvt {w 5 l 4 nf 20 guard 0 botc 0} $centre $y
    foreach side {left right} sign {-1 1} {
        set x [expr {$centre + $sign * $pair_dummy}]
        device DP[expr {$row + 1}]$side sky130_fd_pr__nfet_01v8_lvt {w 5 l 4 nf 1 guard 0 botc 0} $x $y
        dummy_tie [expr {$x - 2.145}] [expr {$x + 2.145}] $top 0.16
        foreach strip_x [list [expr {$x - 2.145}] [expr {$x + 2.145}]] {
            rect metal1 [expr {$strip_x - 0.115}] [expr {$rail + 0.6}] [expr {$strip_x + 0.115}] $bottom
        }
    }

    # Strap every source to the tail track
    set source_y [expr {$bottom + 1.6}]
    if {$row == 0} {
        set tail_low [expr {$source_y - 0.5}]
    }
    for {set index 0} {$index <= $pair_fingers} {incr index 2} {
        via12 [strip $pair_fingers $pair_pitch $index] $source_y
    }
    span 6 $source_y 1.0
    set tail_reach [expr {$source_y + 0.5}]

    # Take each piece's drain and gate out to its own side
    set drain_y [expr {$bottom + 3.4}]
    set gate_low [expr {$top + 0.16}]
    set gate_high [expr {$top + 0.56}]
    set gate_y [expr {$top + 0.36}]
    foreach side {left right} piece [lindex $pair_plan $row] first {0 10} {
        set last [expr {$first + 10}]
        set x1 [strip $pair_fingers $pair_pitch $first]
        set x2 [strip $pair_fingers $pair_pitch $last]
        for {set index [expr {$first + 1}]} {$index < $last} {incr index 2} {
            via12 [strip $pair_fingers $pair_pitch $index] $drain_y
        }
        rect metal1 [expr {$x1 + 0.165}] $gate_low [expr {$x2 - 0.165}] $gate_high
        if {$piece eq "A"} {
            set drain_slot 1
            set gate_slot 4
            dict set inp_reach $side [expr {max([dict get $inp_reach $side], $gate_y)}]
            dict set c1_reach $side [expr {min([dict get $c1_reach $side], $drain_y)}]
        } else {
            set drain_slot 2
            set gate_slot 5
            dict set inn_reach $side [expr {max([dict get $inn_reach $side], $gate_y)}]
            dict set c2_reach $side [expr {min([dict get $c2_reach $side], $drain_y)}]
        }
        if {$side eq "left"} {
            to_slot left $drain_slot [strip $pair_fingers $pair_pitch [expr {$last - 1}]] $drain_y 1.0
            via12 [expr {$x1 + 0.365}] $gate_y
            to_slot left $gate_slot [expr {$x1 + 0.365}] $gate_y 0.4
        } else {
            to_slot right $drain_slot [strip $pair_fingers $pair_pitch [expr {$first + 1}]] $drain_y 1.0
            via12 [expr {$x2 - 0.365}] $gate_y
            to_slot right $gate_slot [expr {$x2 - 0.365}] $gate_y 0.4
        }
    }
}
tap_rail ps 7.55 43.0 142.45 43.6

# Join the two sides' inn and inp lines below the pair
set inn_y 13.15
set inp_y 14.15
rect metal2 [expr {[slot left 5] - 0.25}] [expr {$inn_y - 0.25}] [expr {[slot right 5] + 0.25}] [expr {$inn_y + 0.25}]
via12 [slot left 5] $inn_y
via12 [slot right 5] $inn_y
rect metal2 1.3 [expr {$inp_y - 0.25}] [expr {[slot right 4] + 0.25}] [expr {$inp_y + 0.25}]
via12 [slot left 4] $inp_y
via12 [slot right 4] $inp_y

# Place the cascodes, four two-finger units as ABBA between two dummies
# MC1 and MC2 share no terminal but the gate, so every unit is a device of
# its own. Its outer strips are sources (c1 or c2), the middle one the drain.
set cascode_bottom 44.45
set cascode_top [expr {$cascode_bottom + 5.0}]
set cascode_y [origin $cascode_bottom 5 ntop]
set unit_pitch 3.14
set c1_track [expr {$cascode_bottom + 0.8}]
set c2_track [expr {$cascode_bottom + 2.0}]
set kick_track [expr {$cascode_bottom + 3.2}]
set mirror_track [expr {$cascode_bottom + 4.4}]
set count {A 0 B 0}
foreach piece {A B B A} index {0 1 2 3} {
    set x [expr {$centre + ($index - 1.5) * $unit_pitch}]
    dict incr count $piece
    device XC$piece[dict get $count $piece] sky130_fd_pr__nfet_01v8_lvt {w 5 l 1 nf 2 guard 0 botc 0} $x $cascode_y
    if {$piece eq "A"} {
        set source $c1_track
        set drain $kick_track
    } else {
        set source $c2_track
        set drain $mirror_track
    }
    via12 [expr {$x - 1.29}] $source
    via12 [expr {$x + 1.29}] $source
    via12 $x $drain
}
foreach side {left right} sign {-1 1} {
    set x [expr {$centre + $sign * (1.5 * $unit_pitch + 2.495)}]
    device DC$side sky130_fd_pr__nfet_01v8_lvt {w 5 l 1 nf 1 guard 0 botc 0} $x $cascode_y
    dummy_tie [expr {$x - 0.645}] [expr {$x + 0.645}] $cascode_top 0.16
    foreach strip_x [list [expr {$x - 0.645}] [expr {$x + 0.645}]] {
        rect metal1 [expr {$strip_x - 0.115}] 43.6 [expr {$strip_x + 0.115}] $cascode_bottom
    }
}

# Run the four tracks out to both channels, and kick on to right line 3
span 1 $c1_track 0.5
span 2 $c2_track 0.5
span 1 $kick_track 0.5
to_slot right 3 [slot right 1] $kick_track 0.5
span 2 $mirror_track 0.5

# Strap the cascode gates (vcas)
set first [expr {$centre - 1.5 * $unit_pitch - 1.29}]
set last [expr {$centre + 1.5 * $unit_pitch + 1.29}]
set vcas_y [expr {$cascode_top + 0.36}]
rect metal1 [expr {$first + 0.165}] [expr {$cascode_top + 0.16}] [expr {$last - 0.165}] [expr {$cascode_top + 0.56}]
via12 [expr {$first + 0.365}] $vcas_y
via12 [expr {$last - 0.365}] $vcas_y

# Place MR left of the cascodes with its gates at the bottom
# Its own n-well reaches up into the load well, and its sources rise to the
# first load rail.
set mr_x 45.0
set mr_bottom 44.65
set mr_top [expr {$mr_bottom + 8.0}]
set mr_pitch 4.29
device XMR sky130_fd_pr__pfet_01v8_lvt {w 8 l 4 nf 4 guard 0 topc 0} $mr_x [origin $mr_bottom 8 pbottom]
for {set index 0} {$index <= 4} {incr index} {
    set x [expr {$mr_x + ($index - 2) * $mr_pitch}]
    if {$index % 2} {
        via12 $x $vcas_y
    } else {
        rect metal1 [expr {$x - 0.115}] $mr_top [expr {$x + 0.115}] 53.0
    }
}

# Strap MR's gates and take pflat out at the left edge
set first [expr {$mr_x - 2 * $mr_pitch}]
set last [expr {$mr_x + 2 * $mr_pitch}]
set pflat_y [expr {$mr_bottom - 0.405}]
rect metal1 [expr {$first + 0.165}] [expr {$mr_bottom - 0.605}] [expr {$last - 0.165}] [expr {$mr_bottom - 0.205}]
via12 [expr {$first + 0.365}] $pflat_y
rect metal2 0.4 [expr {$pflat_y - 0.2}] [expr {$first + 0.565}] [expr {$pflat_y + 0.2}]

# Place MCB right of the cascodes, a diode on vcas with its source on tail
set mcb_x 90.0
set mcb_top [expr {$cascode_bottom + 0.5}]
set mcb_tail_y 44.2
device XMCB sky130_fd_pr__nfet_01v8 {w 0.5 l 4 nf 1 guard 0 botc 0} $mcb_x [origin $cascode_bottom 0.5 ntop]
set source [expr {$mcb_x - 2.145}]
set drain [expr {$mcb_x + 2.145}]
rect metal1 [expr {$source - 0.115}] [expr {$mcb_tail_y - 0.2}] [expr {$source + 0.115}] $mcb_top
via12 $source $mcb_tail_y
to_slot right 6 $source $mcb_tail_y 0.4
rect metal1 [expr {$source + 0.165}] [expr {$mcb_top + 0.16}] [expr {$drain + 0.115}] [expr {$mcb_top + 0.39}]
rect metal1 [expr {$drain - 0.115}] $mcb_top [expr {$drain + 0.115}] [expr {$vcas_y + 0.2}]
via12 $drain $vcas_y

# Join MR's drains, the cascode gates and MCB on one vcas track
rect metal2 [expr {$mr_x - $mr_pitch - 0.2}] [expr {$vcas_y - 0.2}] [expr {$drain + 0.2}] [expr {$vcas_y + 0.2}]

# Draw the n-well for the load and output rows
rect nwell 6.0 51.0 144.0 [expr {$cell_top + 0.3}]

# Place the mirror load, four rows of 16 fingers with dummies 0 and 15
# Even strips 2 to 14 are drains, A (mirror, M3) and B (kick, M4) in turn.
# Seven drains give one device four and the other three in a row, so the rows
# start with A, B, B and A to keep both centroids at the middle. The other
# strips go down to the row's vdd rail.
set load_fingers 16
set load_pitch 8.29
set load_width 12
foreach row {0 1 2 3} start {0 1 1 0} {
    set rail [expr {53.0 + $load_row_pitch * $row}]
    set bottom [expr {$rail + 0.95}]
    set top [expr {$bottom + $load_width}]
    tap_rail ns 7.55 $rail 142.45 [expr {$rail + 0.6}]
    device XL[expr {$row + 1}] sky130_fd_pr__pfet_01v8_lvt [list w $load_width l 8 nf $load_fingers guard 0 botc 0] $centre [origin $bottom $load_width ptop]
    set kick_y [expr {$bottom + 0.8}]
    set mirror_y [expr {$bottom + 2.2}]
    for {set index 0} {$index <= $load_fingers} {incr index} {
        set x [strip $load_fingers $load_pitch $index]
        if {$index % 2 || $index == 0 || $index == $load_fingers} {
            rect metal1 [expr {$x - 0.115}] [expr {$rail + 0.6}] [expr {$x + 0.115}] $bottom
        } elseif {($index / 2 + $start) % 2} {
            via12 $x $mirror_y
        } else {
            via12 $x $kick_y
        }
    }
    span 1 $kick_y 0.8
    span 2 $mirror_y 0.8

    # Strap the gates down to the mirror track every fourth finger
    set first [strip $load_fingers $load_pitch 1]
    set last [strip $load_fingers $load_pitch [expr {$load_fingers - 1}]]
    set gate_low [expr {$top + 0.205}]
    set gate_high [expr {$top + 0.605}]
    rect metal1 [expr {$first + 0.165}] $gate_low [expr {$last - 0.165}] $gate_high
    for {set finger 2} {$finger < $load_fingers - 1} {incr finger 4} {
        set x [expr {[strip $load_fingers $load_pitch $finger] + $load_pitch / 2.0}]
        rect metal2 [expr {$x - 0.2}] [expr {$mirror_y + 0.4}] [expr {$x + 0.2}] $gate_high
        via12 $x [expr {$top + 0.405}]
    }

    # Tie each dummy's gate pad to its outer strip
    set outer [strip $load_fingers $load_pitch 0]
    rect metal1 [expr {$outer - 0.115}] $top [expr {$outer + 0.115}] [expr {$top + 0.435}]
    rect metal1 [expr {$outer - 0.115}] $gate_low [expr {$first - 0.165}] [expr {$top + 0.435}]
    set outer [strip $load_fingers $load_pitch $load_fingers]
    rect metal1 [expr {$outer - 0.115}] $top [expr {$outer + 0.115}] [expr {$top + 0.435}]
    rect metal1 [expr {$last + 0.165}] $gate_low [expr {$outer + 0.115}] [expr {$top + 0.435}]
}

# Place the output row, 54 fingers between two dummies
# Strips 0 and 54 are M8's drains (nbias), the other even strips M7's (vbg)
# and the odd strips sources.
set out_fingers 54
set out_pitch 2.29
set rail $out_rail
set bottom [expr {$rail + 0.95}]
set top [expr {$bottom + 4.5}]
tap_rail ns 7.55 $rail 142.45 [expr {$rail + 0.6}]
set out_y [origin $bottom 4.5 ptop]
device XO sky130_fd_pr__pfet_01v8_lvt {w 4.5 l 2 nf 54 guard 0 botc 0} $centre $out_y
set dummy_offset [beside $out_fingers $out_pitch 2]
foreach side {left right} sign {-1 1} {
    set x [expr {$centre + $sign * $dummy_offset}]
    device DO$side sky130_fd_pr__pfet_01v8_lvt {w 4.5 l 2 nf 1 guard 0 botc 0} $x $out_y
    dummy_tie [expr {$x - 1.145}] [expr {$x + 1.145}] $top 0.205
    foreach strip_x [list [expr {$x - 1.145}] [expr {$x + 1.145}]] {
        rect metal1 [expr {$strip_x - 0.115}] [expr {$rail + 0.6}] [expr {$strip_x + 0.115}] $bottom
    }
}
set nbias_y [expr {$bottom + 0.9}]
set vbg_y [expr {$bottom + 2.9}]
for {set index 0} {$index <= $out_fingers} {incr index} {
    set x [strip $out_fingers $out_pitch $index]
    if {$index % 2} {
        rect metal1 [expr {$x - 0.115}] [expr {$rail + 0.6}] [expr {$x + 0.115}] $bottom
    } elseif {$index == 0 || $index == $out_fingers} {
        via12 $x $nbias_y
    } else {
        via12 $x $vbg_y
    }
}

# Join both M8 drains to the left nbias line and run vbg out to the right
to_slot left 3 [strip $out_fingers $out_pitch $out_fingers] $nbias_y 0.8
rect metal2 [expr {[strip $out_fingers $out_pitch 2] - 0.2}] [expr {$vbg_y - 0.6}] 148.7 [expr {$vbg_y + 0.6}]

# Take the output gates out to both kick lines
set first [strip $out_fingers $out_pitch 0]
set last [strip $out_fingers $out_pitch $out_fingers]
set gate_high [expr {$top + 0.605}]
set gate_y [expr {$top + 0.405}]
rect metal1 [expr {$first + 0.165}] [expr {$top + 0.205}] [expr {$last - 0.165}] $gate_high
via12 [expr {$first + 0.365}] $gate_y
via12 [expr {$last - 0.365}] $gate_y
to_slot left 1 [expr {$first + 0.365}] $gate_y 0.4
to_slot right 1 [expr {$last - 0.365}] $gate_y 0.4
set kick_top $gate_high

# Place the enable logic at the lower left
# The columns are M11, inverter 1 (MEP1, MEN1), inverter 2 (MEP2, MEN2) and
# M10 from left to right, so that en_n and en_p never cross. The gates face a
# shared channel, right strips are drains and left strips go to the rails.
set logic_n 5.1
set logic_p 7.5
set logic_gate 6.78
tap_rail ps 7.55 4.0 22.0 4.6
tap_rail ns 12.5 10.0 22.0 10.6
rect nwell 12.3 6.95 22.4 10.9
set m11 11.5
set inverters {14.5 17.5}
set m10 20.5
set n_y [origin $logic_n 1 ntop]
device XM11 sky130_fd_pr__nfet_01v8 {w 1 l 0.15 nf 1 guard 0 botc 0} $m11 $n_y
device XMEN1 sky130_fd_pr__nfet_01v8 {w 1 l 0.15 nf 1 guard 0 botc 0} [lindex $inverters 0] $n_y
device XMEN2 sky130_fd_pr__nfet_01v8 {w 1 l 0.15 nf 1 guard 0 botc 0} [lindex $inverters 1] $n_y
device XMEP1 sky130_fd_pr__pfet_01v8 {w 2 l 0.15 nf 1 guard 0 topc 0} [lindex $inverters 0] [origin $logic_p 2 pbottom]
device XMEP2 sky130_fd_pr__pfet_01v8 {w 2 l 0.15 nf 1 guard 0 topc 0} [lindex $inverters 1] [origin $logic_p 2 pbottom]
device XM10 sky130_fd_pr__pfet_01v8 {w 1 l 0.15 nf 1 guard 0 topc 0} $m10 [origin $logic_p 1 pbottom]

# Run the sources to the rails
foreach x [list $m11 {*}$inverters] {
    rect metal1 [expr {$x - 0.335}] 4.6 [expr {$x - 0.105}] $logic_n
}
foreach x $inverters {
    rect metal1 [expr {$x - 0.335}] [expr {$logic_p + 2.0}] [expr {$x - 0.105}] 10.0
}
rect metal1 [expr {$m10 - 0.335}] [expr {$logic_p + 1.0}] [expr {$m10 - 0.105}] 10.0

# Bridge each inverter's gates and join its drains on metal2
foreach x $inverters {
    rect metal1 [expr {$x - 0.145}] [expr {$logic_n + 1.16}] [expr {$x + 0.145}] [expr {$logic_p - 0.205}]
    rect metal1 [expr {$x - 0.65}] [expr {$logic_gate - 0.18}] $x [expr {$logic_gate + 0.18}]
    via12 [expr {$x + 0.22}] [expr {$logic_n + 0.5}]
    via12 [expr {$x + 0.22}] [expr {$logic_p + 1.0}]
    rect metal2 [expr {$x + 0.07}] [expr {$logic_n + 0.35}] [expr {$x + 0.37}] [expr {$logic_p + 1.15}]
}

# Route en_n to inverter 2 and M11, and en_p to M10
rect metal1 [expr {$m11 - 0.145}] [expr {$logic_n + 1.16}] [expr {$m11 + 0.145}] [expr {$logic_gate + 0.18}]
rect metal1 [expr {$m10 - 0.145}] [expr {$logic_gate - 0.18}] [expr {$m10 + 0.145}] [expr {$logic_p - 0.205}]
set inverter2 [lindex $inverters 1]
via12 $m11 $logic_gate
via12 [expr {$inverter2 - 0.45}] $logic_gate
via12 $m10 $logic_gate
rect metal2 [expr {$m11 - 0.2}] [expr {$logic_gate - 0.15}] [expr {$inverter2 - 0.25}] [expr {$logic_gate + 0.15}]
rect metal2 [expr {$inverter2 + 0.07}] [expr {$logic_gate - 0.15}] [expr {$m10 + 0.2}] [expr {$logic_gate + 0.15}]

# Connect M11's drain to nbias and the island's tap to vdd
via12 [expr {$m11 + 0.22}] [expr {$logic_n + 0.5}]
to_slot left 3 [expr {$m11 + 0.22}] [expr {$logic_n + 0.5}] 0.3
via12 12.8 10.3
to_slot left 7 12.8 10.3 0.3

# Bring kick to M10's drain from right line 3, under the tail track
set kick_x 21.5
set kick_low 1.9
via12 [expr {$m10 + 0.22}] [expr {$logic_p + 0.5}]
rect metal2 [expr {$m10 + 0.02}] [expr {$logic_p + 0.3}] [expr {$kick_x + 0.2}] [expr {$logic_p + 0.7}]
rect metal2 [expr {$kick_x - 0.2}] [expr {$kick_low - 0.2}] [expr {$kick_x + 0.2}] [expr {$logic_p + 0.7}]
to_slot right 3 $kick_x $kick_low 0.4

# Tie CC's bottom plate (c1) to the right c1 line below the cap
set cc_bottom [expr {$out_rail - 60.0}]
set c1_x 99.0
to_slot right 1 $c1_x 5.7 0.8
rect metal2 [expr {$c1_x - 0.4}] 5.3 [expr {$c1_x + 0.4}] 6.1
cut via2 $c1_x 5.7 0.4
rect metal3 [expr {$c1_x - 0.5}] 5.2 [expr {$c1_x + 0.5}] [expr {$cc_bottom + 0.3}]

# Draw the channel lines
# Slot 0 is vss beside the NMOS rows and vdd beside the PMOS rows, and slot 7
# brings vdd to the logic.
foreach side {left right} {
    channel $side 0 0.2 43.6
    channel $side 0 53.0 $cell_top
    channel $side 1 [expr {[dict get $c1_reach $side] - 0.5}] [expr {$c1_track + 0.25}]
    channel $side 1 [expr {$kick_track - 0.25}] $kick_top
    channel $side 2 [expr {[dict get $c2_reach $side] - 0.5}] [expr {$c2_track + 0.25}]
    channel $side 2 [expr {$mirror_track - 0.25}] [expr {$mirror_y + 0.4}]
    channel $side 4 13.9 [expr {[dict get $inp_reach $side] + 0.2}]
    channel $side 5 12.9 [expr {[dict get $inn_reach $side] + 0.2}]
}
channel left 6 $tail_low $tail_reach
channel right 6 2.4 [expr {$mcb_tail_y + 0.25}]
channel left 3 5.45 [expr {$nbias_y + 0.4}]
channel right 3 [expr {$kick_low - 0.25}] [expr {$kick_track + 0.25}]
channel left 7 10.15 $cell_top
rect metal1 0.55 [expr {$cell_top - 0.7}] [slot left 0] $cell_top

# Place the MIM caps over the devices
# The generator's check clamps a side to 30 um, which no rule requires, so
# the cells are made without it. getcell puts the corner of a cap's plate,
# less its bottom-plate strip, at the box corner. CC is mirrored so that the
# two bottom-plate strips face each other, and it sits at the top of the cell
# so that the vbg stub at the output row lands on its plate.
set cb [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 73 l 73]
set cc [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 66 l 66]
box values [um 3.3] [um 1.0] [um 3.3] [um 1.0]
getcell $cb
identify XCB
box values [um 80.3] [um $cc_bottom] [um 80.3] [um $cc_bottom]
getcell $cc h
identify XCC

# Join CB's bottom plate to the vss rail below the cap
rect metal3 3.3 0.2 78.0 1.1
for {set x 5.0} {$x < 77.0} {set x [expr {$x + 6.0}]} {
    rect metal2 [expr {$x - 0.4}] 0.25 [expr {$x + 0.4}] 0.95
    via12 $x 0.6
    cut via2 $x 0.6 0.4
}

# Bring CB's top plate (inp) down at the left edge and CC's (vbg) at the right
foreach {x y left right} [list 1.7 $inp_y 1.3 5.0 148.3 $vbg_y 146.0 148.7] {
    rect metal2 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    cut via2 $x $y 0.4
    rect metal3 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    cut via3 $x $y 0.4
    rect metal4 $left [expr {$y - 0.25}] $right [expr {$y + 0.25}]
}

# Label the ports
pin inp metal2 1 1.3 [expr {$inp_y - 0.4}] 2.1 [expr {$inp_y + 0.4}]
pin inn metal2 2 [expr {[slot left 5] - 0.25}] [expr {$inn_y - 0.25}] 4.0 [expr {$inn_y + 0.25}]
pin vbg metal2 3 147.9 [expr {$vbg_y - 0.4}] 148.7 [expr {$vbg_y + 0.4}]
pin kick metal1 4 [expr {[slot left 1] - 0.25}] 50.5 [expr {[slot left 1] + 0.25}] 51.5
pin nbias metal1 5 [expr {[slot left 3] - 0.25}] 8.0 [expr {[slot left 3] + 0.25}] 9.0
pin ntail metal2 6 148.9 [expr {$tail_gate_y - 0.2}] 149.7 [expr {$tail_gate_y + 0.2}]
pin pflat metal2 7 0.4 [expr {$pflat_y - 0.2}] 1.2 [expr {$pflat_y + 0.2}]
pin en metal1 8 [expr {[lindex $inverters 0] - 0.145}] [expr {$logic_n + 1.16}] [expr {[lindex $inverters 0] + 0.145}] [expr {$logic_p - 0.205}]
pin vdd metal1 9 60.0 [expr {$cell_top - 0.7}] 90.0 $cell_top
pin vss metal1 10 60.0 0.2 90.0 1.4

# Write the GDS
file mkdir [file dirname $gds]
gds write $gds
quit -noprompt
