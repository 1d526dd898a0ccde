# kg_pnp_array layout

set unit sky130_fd_pr__rf_pnp_05v5_W3p40L3p40
set unit_size 6.70
set gds build/layout/kg_pnp_array.gds

# The kit's own step, 0.26 um under the unit size, makes neighbouring collector rings abut.
set pitch 6.44
set size [expr {4 * $pitch + $unit_size}]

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
# Q1 (e1) sits in the centre and Q2 to Q9 (e8) surround it, so both devices
# share one centroid and linear gradients cancel. The outer ring of dummies (D)
# gives every active unit the same neighbours.
set plan {
    {D  D  D  D  D}
    {D  Q2 Q3 Q4 D}
    {D  Q5 Q1 Q6 D}
    {D  Q7 Q8 Q9 D}
    {D  D  D  D  D}
}
set dummies 0
for {set row 0} {$row < 5} {incr row} {
    for {set column 0} {$column < 5} {incr column} {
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

# Join the e8 emitters with a metal1 ring through their pads
set low [centre 1]
set high [centre 3]
track metal1 $low $low $high $low 1.0
track metal1 $low $high $high $high 1.0
track metal1 $low $low $low $high 1.0
track metal1 $high $low $high $high 1.0

# Bring e1 from Q1 and e8 from Q9 to the top edge on metal2
foreach {port index place} {e1 1 2 e8 2 3} {
    set x [centre $place]
    track via1 $x $x $x $x 0.8
    track metal2 $x $x $x [expr {$size - 0.5}] 1.0
    pin $port metal2 $index [expr {$x - 0.5}] [expr {$size - 1.0}] [expr {$x + 0.5}] $size
}

# Contact the outer collector ring as the vss ring
set near 0.375
set far [expr {$size - $near}]
track mcon $near $near $far $near 0.35
track mcon $near $far $far $far 0.35
track mcon $near $near $near $far 0.35
track mcon $far $near $far $far 0.35
pin vss metal1 3 0.17 0.17 [expr {$size - 0.17}] 0.58

# Write the GDS
file mkdir [file dirname $gds]
gds write $gds
quit -noprompt
