# Unit array layout

# Convert um to Magic's 5 nm grid
proc grid {value} { return [expr {round($value * 200)}] }

# Paint one rectangle given in um
proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# Drop vias with their metal pads
# Pads are wide along x and no taller than a drain track, so pads of
# one net side by side on a track leave no notch.
proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m4 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc stack {x y} { via1 $x $y; via2 $x $y }

# Tap stripe across the ring, tied to vssa
proc stripe {y} {
    global ring_x
    set x [expr {$ring_x + 0.6}]
    rect psd -$x [expr {$y - 0.55}] $x [expr {$y + 0.55}]
    rect psc [expr {0.4 - $x}] [expr {$y - 0.085}] [expr {$x - 0.4}] [expr {$y + 0.085}]
    rect li -$x [expr {$y - 0.35}] $x [expr {$y + 0.35}]
    rect mcon [expr {0.4 - $x}] [expr {$y - 0.085}] [expr {$x - 0.4}] [expr {$y + 0.085}]
    rect m1 -$x [expr {$y - 0.6}] $x [expr {$y + 0.6}]
}

# Label a port on metal
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    port make
}

# Place a device cell by its centre
proc place {cell orientation x y} {
    getcell $cell $orientation child 0 0 parent [grid $x] [grid $y]
}

# Make one device cell from the kit's generator
proc device {w l} {
    load scratch
    box 0 0 0 0
    set before [cellname list children scratch]
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 dev[incr ::devices] \
        w $w l $l nf 1 guard 0 topc 1 botc 0 full_metal 1
    foreach name [cellname list children scratch] {
        if {$name ni $before} { set cell $name }
    }
    load unit_array
    return $cell
}

# Start the top cell and its devices
if {[info exists ::env(LAYOUT_OUT)]} { set out $::env(LAYOUT_OUT) } else { set out build/layout/unit_array.gds }
drc off
snap internal
set devices 0
load unit_array -force

set segment [device 2 4]
set trim $segment
set cascode [device 4 0.5]
set switch [device 0.42 0.15]

# Assign units to quadrant positions, row b and column a
# A unit takes the four mirror images (a, b), (7-a, b), (a, 7-b) and
# (7-a, 7-b), so its centroid is the array centre in both axes and linear
# gradients cancel. Units follow each other so that the running sum of
# their quadratic gradient error stays small along the thermometer code.
# The spare (unit 0) takes the centre.
set quadrant {
    {14 10  6  1}
    {12  3  2  7}
    { 8  5 11 13}
    { 4  9 15  0}
}

# Set pitches and row positions in um
# Offsets such as 2.145 (drain strip) and 1.005 to 1.235 (gate strip) are
# the generator's own geometry for a W = 2, L = 4 segment.
set pitch_x 5.2
set pitch_y 4.0
set column_pitch 3.4
set ring_x 27.3
set slot_y {-0.9 -0.4 0.1 0.6}
set trim_y {-5.3 -11.8 -18.3}
set cascode_y -24.7
set switch_y -30.3
set bottom_y -33.3
set top_y 39.3

proc grid_x {column} { return [expr {($column - 4.5) * $::pitch_x}] }
proc grid_y {row} { return [expr {$row * $::pitch_y}] }
proc unit_x {k} { return [expr {($k - 7.5) * $::column_pitch}] }

# Expand the quadrant table into the 8 x 8 placement table
for {set j 0} {$j < 8} {incr j} {
    for {set i 0} {$i < 8} {incr i} {
        set a [expr {min($i, 7 - $i)}]
        set k [lindex $quadrant [expr {min($j, 7 - $j)}] $a]
        set owner($i,$j) $k
        set slot($k) $a
        lappend segments($k) $i $j
    }
}

# Report each unit's centroid from the placement table
puts "unit centroids in segment pitches from the array centre"
for {set k 0} {$k < 16} {incr k} {
    set cx 0.0
    set cy 0.0
    foreach {i j} $segments($k) {
        set cx [expr {$cx + ($i - 3.5) / 4.0}]
        set cy [expr {$cy + ($j - 3.5) / 4.0}]
    }
    puts [format "  unit %d: %+.2f %+.2f from (%s)" $k $cx $cy $segments($k)]
}

# Draw the segment grid with its dummy ring
puts "drawing the segment grid"
for {set row 0} {$row < 10} {incr row} {
    set y [grid_y $row]
    for {set column 0} {$column < 10} {incr column} {
        set x [grid_x $column]
        place $segment 0 $x $y
        rect m1 [expr {$x - 2.26}] [expr {$y - 1.5}] [expr {$x - 2.03}] [expr {$y - 1.155}]
        if {$row == 0 || $row == 9 || $column == 0 || $column == 9} {
            rect m1 [expr {$x + 2.03}] [expr {$y - 1.5}] [expr {$x + 2.26}] [expr {$y - 1.155}]
            rect m1 [expr {$x + 1.9}] [expr {$y + 0.8}] [expr {$x + 2.26}] [expr {$y + 1.235}]
        }
    }
    stripe [expr {$y - 2.0}]
}
stripe [expr {[grid_y 9] + 2.0}]

# Join the gates of each main row to the vbn spine at the centre line
for {set row 1} {$row <= 8} {incr row} {
    set y [grid_y $row]
    rect m1 [expr {[grid_x 1] - 1.98}] [expr {$y + 1.005}] [expr {[grid_x 8] + 1.98}] [expr {$y + 1.235}]
    stack 0 [expr {$y + 1.12}]
}
rect m3 -0.15 [expr {[grid_y 1] + 1.12}] 0.15 $top_y
pin vbn m3 -0.15 [expr {$top_y - 0.4}] 0.15 $top_y

# Collect the drains of each unit in a row on its own track
for {set j 0} {$j < 8} {incr j} {
    set drains [dict create]
    for {set i 0} {$i < 8} {incr i} {
        dict lappend drains $owner($i,$j) [expr {[grid_x [expr {$i + 1}]] + 2.145}]
    }
    dict for {k xs} $drains {
        set y [expr {[grid_y [expr {$j + 1}]] + [lindex $slot_y $slot($k)]}]
        set x [expr {[unit_x $k] - 1.0}]
        set x1 [expr {min($x, [tcl::mathfunc::min {*}$xs]) - 0.2}]
        set x2 [expr {max($x, [tcl::mathfunc::max {*}$xs]) + 0.2}]
        rect m2 $x1 [expr {$y - 0.14}] $x2 [expr {$y + 0.14}]
        foreach drain $xs { via1 $drain $y }
        via2 $x $y
        set top($k) $y
    }
}

# Draw one column of trim sources, cascode and switches per unit
puts "drawing the unit columns"
foreach y $trim_y { stripe [expr {$y - 3.2}] }
stripe [expr {$cascode_y - 3.4}]
stripe [expr {$switch_y - 1.7}]
for {set k 0} {$k < 16} {incr k} {
    set x [unit_x $k]

    # Place trim sources, one for t1 and two for t2
    foreach y $trim_y tap {-0.28 0.28 0.28} {
        place $trim 90 [expr {$x + 0.155}] $y
        via1 [expr {$x + $tap}] [expr {$y + 2.145}]
        rect m1 [expr {$x - 1.0}] [expr {$y - 2.65}] [expr {$x + 1.0}] [expr {$y - 2.03}]
    }
    rect m2 [expr {$x - 0.38}] [expr {$switch_y + 0.46}] [expr {$x - 0.18}] [expr {[lindex $trim_y 0] + 2.145}]
    rect m2 [expr {$x + 0.18}] [expr {$switch_y + 0.46}] [expr {$x + 0.38}] [expr {[lindex $trim_y 1] + 2.145}]

    # Place the cascode between s and c
    set y $cascode_y
    place $cascode 0 $x $y
    rect m1 [expr {$x - 1.16}] [expr {$y - 1.66}] [expr {$x - 0.28}] [expr {$y - 1.34}]
    rect m1 [expr {$x + 0.28}] [expr {$y - 1.66}] [expr {$x + 1.16}] [expr {$y - 1.34}]
    stack [expr {$x - 1.0}] [expr {$y - 1.5}]
    stack [expr {$x + 1.0}] [expr {$y - 1.5}]

    # Place the trim switches with their gates facing the pins
    set y $switch_y
    place $switch v [expr {$x - 0.5}] $y
    place $switch v [expr {$x + 0.5}] $y
    rect m1 [expr {$x - 0.44}] [expr {$y + 0.3}] [expr {$x - 0.12}] [expr {$y + 0.62}]
    rect m1 [expr {$x + 0.12}] [expr {$y + 0.3}] [expr {$x + 0.44}] [expr {$y + 0.62}]
    via1 [expr {$x - 0.28}] [expr {$y + 0.46}]
    via1 [expr {$x + 0.28}] [expr {$y + 0.46}]
    rect m1 [expr {$x - 0.835}] [expr {$y + 0.3}] [expr {$x - 0.605}] [expr {$y + 1.1}]
    rect m1 [expr {$x + 0.605}] [expr {$y + 0.3}] [expr {$x + 0.835}] [expr {$y + 1.1}]
    rect m1 [expr {$x - 1.16}] [expr {$y + 0.78}] [expr {$x + 0.835}] [expr {$y + 1.1}]
    stack [expr {$x - 1.0}] [expr {$y + 0.94}]
    foreach side {-0.5 0.5} {
        rect m1 [expr {$x + $side - 0.16}] [expr {$y - 0.8}] [expr {$x + $side + 0.16}] [expr {$y - 0.3}]
        via1 [expr {$x + $side}] [expr {$y - 0.64}]
        rect m2 [expr {$x + $side - 0.1}] $bottom_y [expr {$x + $side + 0.1}] [expr {$y - 0.64}]
    }

    # Run s from the grid to the switches and c from the cascode to its pin
    rect m3 [expr {$x - 1.15}] [expr {$switch_y + 0.94}] [expr {$x - 0.85}] $top($k)
    rect m3 [expr {$x + 0.85}] $bottom_y [expr {$x + 1.15}] [expr {$cascode_y - 1.5}]
    set pin_y [expr {$bottom_y + 0.4}]
    pin c\[$k\] m3 [expr {$x + 0.85}] $bottom_y [expr {$x + 1.15}] $pin_y
    pin t1\[$k\] m2 [expr {$x - 0.6}] $bottom_y [expr {$x - 0.4}] $pin_y
    pin t2\[$k\] m2 [expr {$x + 0.4}] $bottom_y [expr {$x + 0.6}] $pin_y
}

# Join the trim gates to vbt, which leaves on metal4
set first [expr {[unit_x 0] + 1.16}]
set last [expr {[unit_x 15] + 1.39}]
foreach y $trim_y {
    rect m1 $first [expr {$y - 0.115}] $last [expr {$y + 0.115}]
    stack 0 $y
}
rect m3 -0.15 [lindex $trim_y 2] 0.15 [lindex $trim_y 0]
via3 0 [lindex $trim_y 1]
set y [lindex $trim_y 1]
rect m4 0 [expr {$y - 0.19}] [expr {$ring_x + 2.0}] [expr {$y + 0.19}]
pin vbt m4 [expr {$ring_x + 1.6}] [expr {$y - 0.19}] [expr {$ring_x + 2.0}] [expr {$y + 0.19}]

# Join the cascode gates to vbnc, fed at the centre line from below
set y $cascode_y
rect m1 [expr {[unit_x 0] - 0.23}] [expr {$y + 2.005}] [expr {[unit_x 15] + 0.23}] [expr {$y + 2.235}]
stack 0 [expr {$y + 2.12}]
rect m3 -0.15 $bottom_y 0.15 [expr {$y + 2.12}]
pin vbnc m3 -0.15 $bottom_y 0.15 [expr {$bottom_y + 0.4}]

# Close the guard ring
set y1 [expr {$switch_y - 2.25}]
set y2 [expr {[grid_y 9] + 2.55}]
foreach side {-1 1} {
    set x1 [expr {$side * $ring_x}]
    set x2 [expr {$side * ($ring_x + 1.2)}]
    rect psd [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2
    rect li [expr {min($x1, $x2) + 0.2}] $y1 [expr {max($x1, $x2) - 0.2}] $y2
    rect m1 [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2
    set xc [expr {$side * ($ring_x + 0.6)}]
    rect psc [expr {$xc - 0.085}] [expr {$y1 + 0.4}] [expr {$xc + 0.085}] [expr {$y2 - 0.4}]
    rect mcon [expr {$xc - 0.085}] [expr {$y1 + 0.4}] [expr {$xc + 0.085}] [expr {$y2 - 0.4}]
}
pin vssa m1 [expr {-$ring_x - 1.2}] [expr {$y1 + 1.0}] -$ring_x [expr {$y1 + 2.0}]

# Count errors under Magic's full rules, then write
select top cell
drc style drc(full)
drc on
drc check
drc catchup
puts "magic drc errors: [drc list count total]"
file mkdir [file dirname $out]
gds write $out
puts "wrote $out"
quit -noprompt
