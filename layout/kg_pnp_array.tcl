# kg_pnp_array layout

set unit sky130_fd_pr__rf_pnp_05v5_W3p40L3p40
set unit_size 6.70
set gds build/layout/kg_pnp_array.gds

# The kit's own step, 0.26 um under the unit size, makes neighbouring collector rings abut.
set pitch 6.44
set width [expr {7 * $pitch + $unit_size}]
set height [expr {4 * $pitch + $unit_size}]

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc track {layer x1 y1 x2 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
}

proc pin {name layer index x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

proc centre {place} {
    return [expr {$place * $::pitch + $::unit_size / 2.0}]
}

cellname create kg_pnp_array
load kg_pnp_array

# Place the units, bottom row first
# QA1 and QA2 (e1) take the two middle places of the middle row and QB1 to
# QB16 (e8) fill the rest of the 3 x 6 block, so both devices share one
# centroid in x and y and linear gradients cancel. The ring of dummies (D)
# gives every active unit the same neighbours.
set plan {
    {D  D    D    D    D    D    D    D}
    {D  QB1  QB2  QB3  QB4  QB5  QB6  D}
    {D  QB7  QB8  QA1  QA2  QB9  QB10 D}
    {D  QB11 QB12 QB13 QB14 QB15 QB16 D}
    {D  D    D    D    D    D    D    D}
}
set dummies 0
for {set row 0} {$row < 5} {incr row} {
    for {set column 0} {$column < 8} {incr column} {
        set name [lindex $plan $row $column]
        set x [expr {$column * $pitch}]
        set y [expr {$row * $pitch}]
        box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
        getcell $unit

        # Strap base to collector on locali, and a dummy's emitter as well
        if {$name eq "D"} {
            identify D[incr dummies]
            rect locali [expr {$x + 0.40}] [expr {$y + 3.20}] [expr {$x + 1.80}] [expr {$y + 3.50}]
        } else {
            identify $name
            rect locali [expr {$x + 0.40}] [expr {$y + 3.20}] [expr {$x + 1.20}] [expr {$y + 3.50}]
        }
    }
}

# Join the e8 emitters with a metal1 loop through their pads
set left [centre 1]
set right [centre 6]
set bottom [centre 1]
set middle [centre 2]
set top [centre 3]
track metal1 $left $bottom $right $bottom 1.0
track metal1 $left $top $right $top 1.0
track metal1 $left $bottom $left $top 1.0
track metal1 $right $bottom $right $top 1.0
track metal1 $left $middle [centre 2] $middle 1.0
track metal1 [centre 5] $middle $right $middle 1.0

# Join the two e1 emitters
track metal1 [centre 3] $middle [centre 4] $middle 1.0

# Take e1 up and e8 down the centre line on metal2
# Both nets leave on the array's axis, so every e1 and e8 wire is mirrored
# left to right about the shared centroid.
set axis [expr {$width / 2.0}]
track via1 $axis $middle $axis $middle 0.8
track metal2 $axis $middle $axis [expr {$height - 0.5}] 1.0
pin e1 metal2 1 [expr {$axis - 0.5}] [expr {$height - 1.0}] [expr {$axis + 0.5}] $height
track via1 $axis $bottom $axis $bottom 0.8
track metal2 $axis 0.5 $axis $bottom 1.0
pin e8 metal2 2 [expr {$axis - 0.5}] 0 [expr {$axis + 0.5}] 1.0

# Contact the outer collector ring as the vss ring
set near 0.375
set right_edge [expr {$width - $near}]
set top_edge [expr {$height - $near}]
track mcon $near $near $right_edge $near 0.35
track mcon $near $top_edge $right_edge $top_edge 0.35
track mcon $near $near $near $top_edge 0.35
track mcon $right_edge $near $right_edge $top_edge 0.35
pin vss metal1 3 0.17 0.17 0.58 [expr {$height - 0.17}]

# Write the GDS
file mkdir [file dirname $gds]
gds write $gds
quit -noprompt
