# Resistor array layout

# Strings as in STRINGS of xschem/gen_arrays.py: name, top, bottom, whole units, half units, place
set strings {
    {R1 b3 b2   4 0 centre}
    {R2 e5 y    4 0 centre}
    {R3 x  y    8 0 centre}
    {R4 r4 x   14 1 outer}
    {R5 x  vss 92 0 outer}
}
set ports {b3 b2 e5 y x r4 vss}
set unit_width 1.0
set unit_length 21.3

# Generator pitch, head pads, tracks and spines (um)
set pitch 1.48
set pad_inner 10.85
set pad_outer 11.01
set track_clearance 0.4
set track_space 0.42
set link_half 0.19
set port_half 0.6
set stub_half 0.15
set spine_pitch 1.6

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Share out slots in proportion to each count
proc interleave {names counts} {
    set total [tcl::mathop::+ {*}$counts]
    set given [lrepeat [llength $names] 0]
    set order {}
    for {set step 1} {$step <= $total} {incr step} {
        set best -1
        set lead -1e9
        foreach name $names count $counts done $given index [lsearch -all $names *] {
            set behind [expr {double($step) * $count / $total - $done}]
            if {$done < $count && $behind > $lead} {
                set best $index
                set lead $behind
            }
        }
        lset given $best [expr {[lindex $given $best] + 1}]
        lappend order [lindex $names $best]
    }
    return $order
}

# Split every resistor over two equal rows, each mirrored about its centre
set active 0
foreach string $strings {
    lassign $string name top bottom units halves
    set count [expr {$units + 2 * $halves}]
    if {$count % 4} {
        puts "resistor_array: $name has $count strips, and two mirrored rows need a multiple of 4"
        quit -noprompt
    }
    incr active [expr {$count / 2}]
}
set strips [expr {$active + 2}]

# Fill the row from the centre: R1 to R3, then R4 and R5, then one dummy at each end
set order {}
foreach place {centre outer} {
    set names {}
    set counts {}
    foreach string $strings {
        lassign $string name top bottom units halves where
        if {$where eq $place} {
            lappend names $name
            lappend counts [expr {($units + 2 * $halves) / 4}]
        }
    }
    lappend order {*}[interleave $names $counts]
}
set row [lrepeat $strips D]
foreach name $order offset [lsearch -all $order *] {
    set left [expr {$strips / 2 - 1 - $offset}]
    lset row $left $name
    lset row [expr {$strips - 1 - $left}] $name
    lappend positions($name) $left [expr {$strips - 1 - $left}]
}
puts "resistor_array: two rows of $strips strips"
puts "  [join $row { }]"
foreach string $strings {
    set name [lindex $string 0]
    set sum 0.0
    foreach position $positions($name) {
        set sum [expr {$sum + ($position - ($strips - 1) / 2.0) * $pitch}]
    }
    set offset [expr {round(1000 * $sum / [llength $positions($name)]) / 1000.0}]
    puts [format "  %s centroid off the centre by %.3f um along the rows" $name $offset]
}

proc opposite {side} {
    expr {$side eq "top" ? "bottom" : "top"}
}

# Walk each string along row 0 and back along row 1, alternating the end that each link uses
foreach string $strings {
    lassign $string name top bottom units halves
    set sequence {}
    foreach position [lsort -integer $positions($name)] {
        lappend sequence [list 0 $position]
    }
    foreach position [lsort -integer -decreasing $positions($name)] {
        lappend sequence [list 1 $position]
    }
    set steps {}
    for {set k 0} {$k < $units} {incr k} {
        lappend steps [list [lindex $sequence $k]]
    }
    for {set k 0} {$k < $halves} {incr k} {
        lappend steps [lrange $sequence [expr {$units + 2 * $k}] [expr {$units + 2 * $k + 1}]]
    }
    set nodes [list $top]
    for {set k 1} {$k < [llength $steps]} {incr k} {
        lappend nodes "[string tolower $name]_$k"
        set owner([lindex $nodes end]) $name
    }
    lappend nodes $bottom

    # Enter row 0 at the end that leaves its last unit linked at the top, facing row 1
    set first_row_steps [llength [lsearch -all -index {0 0} $steps 0]]
    set side [expr {$first_row_steps % 2 ? "bottom" : "top"}]
    set current 0
    foreach step $steps k [lsearch -all $steps *] {
        if {[lindex $step 0 0] != $current} {
            set current [lindex $step 0 0]
            set side bottom
        }
        foreach unit $step {
            lassign $unit line position
            lappend heads($line,$side,[lindex $nodes $k]) $position
            lappend heads($line,[opposite $side],[lindex $nodes [expr {$k + 1}]]) $position
        }
        set side [opposite $side]
    }
}

# Tie both ends of every dummy to vss
foreach line {0 1} {
    foreach side {top bottom} {
        lappend heads($line,$side,vss) 0 [expr {$strips - 1}]
    }
}

# Stack the tracks of each channel, a narrow one for each resistor's links and a wide one per port
# Port tracks are 1.2 um wide because their run to the spines otherwise
# added about 0.1 % to R2 against R1 in an rc extraction.
set keys [concat [lmap string $strings {lindex $string 0}] $ports]
foreach head [array names heads] {
    lassign [split $head ,] line side net
    set key [expr {[info exists owner($net)] ? $owner($net) : $net}]
    set used($line,$side,$key) 1
}
foreach line {0 1} {
    foreach side {top bottom} {
        set edge [expr {$pad_outer + $track_clearance}]
        foreach key $keys {
            if {[info exists used($line,$side,$key)]} {
                set half [expr {$key in $ports ? $port_half : $link_half}]
                set reach($line,$side,$key) [expr {$edge + $half}]
                set width($key) $half
                set edge [expr {$edge + 2 * $half + $track_space}]
            }
        }
        set depth($line,$side) $edge
    }
}

# Stack row 1 above row 0
set row_y(0) 0.0
set row_y(1) [expr {$depth(0,top) + $depth(1,bottom)}]

proc strip_x {index} {
    global strips pitch
    expr {($index - ($strips - 1) / 2.0) * $pitch}
}

proc track_y {line side key} {
    global row_y reach
    set offset $reach($line,$side,$key)
    expr {$side eq "top" ? $row_y($line) + $offset : $row_y($line) - $offset}
}

proc pad_y {line side} {
    global row_y pad_inner
    expr {$side eq "top" ? $row_y($line) + $pad_inner : $row_y($line) - $pad_inner}
}

# Place the ties 1 um outside the rows' pSD, and the spines beyond them
set tie_x [expr {[strip_x [expr {$strips - 1}]] + $unit_width / 2 + 0.18 + 1.25}]
proc spine_x {net} {
    global ports spine_pitch tie_x
    expr {-$tie_x - 1.6 - [lsearch $ports $net] * $spine_pitch}
}

# Draw one row with the kit's rppd generator and place it twice
load resistor_array
box values 0 0 0 0
magic::gencell sg13g2::rppd row w $unit_width l $unit_length nx $strips guard 0 bar 0 vias 0 doports 0
select cell row
set unit_row [instance list celldef row]
delete
foreach line {0 1} {
    box values 0 $row_y($line) 0 $row_y($line)
    getcell $unit_row child 0 0
}

# Link the heads, joining the rows with straight Metal1
foreach head [lsort [array names heads]] {
    lassign [split $head ,] line side net
    set key [expr {[info exists owner($net)] ? $owner($net) : $net}]
    set xs [lmap index $heads($head) {strip_x $index}]
    set crossing [expr {[info exists owner($net)] && [info exists heads(0,top,$net)] && [info exists heads(1,bottom,$net)]}]
    if {$crossing && $line == 0} {
        set x [lindex $xs 0]
        rect m1 [expr {$x - $stub_half}] [pad_y 0 top] [expr {$x + $stub_half}] [pad_y 1 bottom]
        continue
    }
    if {$crossing} continue

    set y [track_y $line $side $key]
    set half $width($key)
    foreach x $xs {
        set near [pad_y $line $side]
        set far [expr {$side eq "top" ? $y + $stub_half : $y - $stub_half}]
        rect m1 [expr {$x - $stub_half}] [expr {min($near, $far)}] [expr {$x + $stub_half}] [expr {max($near, $far)}]
        via via1 $x $y
    }
    set left [expr {[tcl::mathfunc::min {*}$xs] - $stub_half}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + $stub_half}]
    if {$net in $ports} {
        set x [spine_x $net]
        set left [expr {$x - $port_half}]
        rect via2 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
        lappend spans($net) $y
    }
    if {$net eq "vss"} {
        set right [expr {$tie_x + 0.25}]
    }
    rect m2 $left [expr {$y - $half}] $right [expr {$y + $half}]
}

# Tie the substrate at both ends of each row
foreach line {0 1} {
    set low [track_y $line bottom vss]
    set high [track_y $line top vss]
    foreach x [list -$tie_x $tie_x] {
        rect psd [expr {$x - 0.25}] [expr {$row_y($line) - 10.5}] [expr {$x + 0.25}] [expr {$row_y($line) + 10.5}]
        rect psc [expr {$x - 0.18}] [expr {$row_y($line) - 10.3}] [expr {$x + 0.18}] [expr {$row_y($line) + 10.3}]
        rect m1 [expr {$x - 0.25}] [expr {$low - $stub_half}] [expr {$x + 0.25}] [expr {$high + $stub_half}]
        via via1 $x $low
        via via1 $x $high
    }
}

# Draw the Metal3 spines and label the ports
foreach net $ports {
    set x [spine_x $net]
    set low [expr {[tcl::mathfunc::min {*}$spans($net)] - $port_half}]
    set high [expr {[tcl::mathfunc::max {*}$spans($net)] + $port_half}]
    rect m3 [expr {$x - $port_half}] $low [expr {$x + $port_half}] $high
    box values [expr {$x - $port_half}] [expr {$high - 2 * $port_half}] [expr {$x + $port_half}] $high
    label $net c m3
}

# Write the GDS
file mkdir build/gds
gds write build/gds/resistor_array.gds

# Add EXTBlock over the resistor poly, merged per row, because this Magic leaves it out of its GDS
set extblock {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.cell("resistor_array")
poly = db.Region()
for layer in ((5, 0), (128, 0)):
    poly += db.Region(top.begin_shapes_rec(layout.layer(*layer)))
block = poly.sized(180).sized(250).sized(-250)
top.shapes(layout.layer(111, 0)).insert(block)
layout.write(sys.argv[1])
print(f"resistor_array: EXTBlock added in {block.count()} piece(s)")
}
if {[catch {exec python3 -c $extblock build/gds/resistor_array.gds} message]} {
    puts "resistor_array: EXTBlock not added, GDS removed: $message"
    file delete build/gds/resistor_array.gds
    quit -noprompt
}
puts $message
puts "resistor_array: wrote build/gds/resistor_array.gds"
quit -noprompt
