# Bipolar array layout

# Units as in BIPOLARS of xschem/gen_arrays.py: name, count, collector, base, emitter, place
set devices {
    {Q1  4 a2 a2 a1  centre}
    {Q2  6 a1 a1 vss centre}
    {Q3 32 b2 b2 b1  outer}
    {Q4 48 b1 b1 vss outer}
    {Q5  4 a2 b2 e5  centre}
}
set nets {a2 a1 b2 b1 e5 vss}
set field_columns 12

# Pitches, tracks and spines (um)
set pitch_x 7.2
set pitch_y 7.6
set track_base 1.6
set track_pitch 0.8
set track_half 0.19
set spine_pitch 0.8
set spine_half 0.19
set stub_half 0.15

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

# Size the field
set total 0
foreach device $devices {
    lassign $device name count
    if {$count % 2} {
        puts "bipolar_array: $name has $count units, and a mirrored placement needs an even count"
        quit -noprompt
    }
    incr total $count
}
set field_rows [expr {($total + $field_columns - 1) / $field_columns}]
incr field_rows [expr {$field_rows % 2}]
set spares [expr {$field_rows * $field_columns - $total}]

# Rank mirrored slot pairs by distance from the centre
set pairs {}
for {set row 0} {$row < $field_rows} {incr row} {
    for {set column 0} {$column < $field_columns} {incr column} {
        set index [expr {$row * $field_columns + $column}]
        set mirror [expr {($field_rows - 1 - $row) * $field_columns + $field_columns - 1 - $column}]
        if {$index < $mirror} {
            set dx [expr {(2 * $column - $field_columns + 1) * $pitch_x}]
            set dy [expr {(2 * $row - $field_rows + 1) * $pitch_y}]
            lappend pairs [list [expr {round(100 * ($dx * $dx + $dy * $dy))}] $index $mirror]
        }
    }
}
set pairs [lsort -integer -index 1 $pairs]
set pairs [lsort -integer -index 0 $pairs]

# Fill from the centre: one-unit devices, then the stacks' large devices, then spare dummies
set order {}
foreach place {centre outer} {
    set names {}
    set counts {}
    foreach device $devices {
        lassign $device name count collector base emitter where
        if {$where eq $place} {
            lappend names $name
            lappend counts [expr {$count / 2}]
        }
    }
    lappend order {*}[interleave $names $counts]
}
lappend order {*}[lrepeat [expr {$spares / 2}] D]
set field [lrepeat [expr {$field_rows * $field_columns}] D]
foreach pair $pairs name $order {
    lset field [lindex $pair 1] $name
    lset field [lindex $pair 2] $name
}

# Add the dummy ring
set rows [expr {$field_rows + 2}]
set columns [expr {$field_columns + 2}]
set grid {}
for {set row 0} {$row < $rows} {incr row} {
    set line {}
    for {set column 0} {$column < $columns} {incr column} {
        set inside [expr {$row > 0 && $row < $rows - 1 && $column > 0 && $column < $columns - 1}]
        if {$inside} {
            lappend line [lindex $field [expr {($row - 1) * $field_columns + $column - 1}]]
        } else {
            lappend line D
        }
    }
    lappend grid $line
}

# Print the map, top row first, and each centroid
puts "bipolar_array: $total units in $field_rows x $field_columns, [expr {2 * ($rows + $columns) - 4 + $spares}] dummies"
for {set row [expr {$rows - 1}]} {$row >= 0} {incr row -1} {
    puts "  [join [lmap name [lindex $grid $row] {format %-3s $name}] {}]"
}
foreach device $devices {
    lassign $device name count
    set sum_x 0.0
    set sum_y 0.0
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            if {[lindex $grid $row $column] eq $name} {
                set sum_x [expr {$sum_x + ($column - ($columns - 1) / 2.0) * $pitch_x}]
                set sum_y [expr {$sum_y + ($row - ($rows - 1) / 2.0) * $pitch_y}]
            }
        }
    }
    set offset_x [expr {round(1000 * $sum_x / $count) / 1000.0}]
    set offset_y [expr {round(1000 * $sum_y / $count) / 1000.0}]
    puts [format "  %s centroid off the centre by (%.3f, %.3f) um" $name $offset_x $offset_y]
}

# Look up terminals by name
foreach device $devices {
    lassign $device name count collector base emitter
    set terminals($name) [list $collector $base $emitter]
}
set terminals(D) {vss vss vss}

proc track_y {channel net} {
    global nets pitch_y track_base track_pitch
    expr {($channel - 1) * $pitch_y + $track_base + [lsearch $nets $net] * $track_pitch}
}

proc spine_x {net} {
    global nets spine_pitch
    expr {-4.4 - [lsearch $nets $net] * $spine_pitch}
}

# Read the kit's npn13G2 cell unchanged, because GDS from Magic's own npn generator fails the kit's deck
gds readonly true
gds rescale false
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load bipolar_array

# Place every unit; channel k runs between rows k-1 and k
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        box values $x $y $x $y
        getcell npn13G2 child 0 0

        # Contact both sides of the unit's own substrate ring
        foreach side {-1 1} {
            set inner [expr {$x + $side * 2.72}]
            set outer [expr {$x + $side * 3.08}]
            rect psc [expr {min($inner, $outer)}] [expr {$y - 2.9}] [expr {max($inner, $outer)}] [expr {$y + 3.35}]
        }

        lassign $terminals([lindex $grid $row $column]) collector base emitter
        set used([expr {$row + 1}],$collector) 1
        set used($row,$base) 1
        set used([expr {$row + 1}],$emitter) 1

        # Run the collector up
        set top [track_y [expr {$row + 1}] $collector]
        rect m1 [expr {$x - 0.75}] [expr {$y + 1.01}] [expr {$x - 0.45}] [expr {$top + $stub_half}]
        via via1 [expr {$x - 0.6}] $top

        # Run the base down
        set bottom [track_y $row $base]
        rect m1 [expr {$x + 0.45}] [expr {$bottom - $stub_half}] [expr {$x + 0.75}] [expr {$y - 1.02}]
        via via1 [expr {$x + 0.6}] $bottom

        # Lift the emitter to Metal3 and run it up
        set top [track_y [expr {$row + 1}] $emitter]
        via via2 $x $y
        rect m3 [expr {$x - $stub_half}] [expr {$y - $stub_half}] [expr {$x + $stub_half}] [expr {$top + $stub_half}]
        via via2 $x $top
    }
}

# Draw the Metal2 tracks
set right [expr {($columns - 1) * $pitch_x + 3.15}]
for {set channel 0} {$channel <= $rows} {incr channel} {
    set used($channel,vss) 1
    foreach net $nets {
        if {![info exists used($channel,$net)]} continue
        set y [track_y $channel $net]
        set left [expr {[spine_x $net] - $spine_half}]
        rect m2 $left [expr {$y - $track_half}] $right [expr {$y + $track_half}]
        via via2 [spine_x $net] $y
        lappend reach($net) $y
    }
}

# Strap the ring contacts to every vss track
set low [track_y 0 vss]
set high [track_y $rows vss]
for {set column 0} {$column < $columns} {incr column} {
    foreach side {-2.9 2.9} {
        set x [expr {$column * $pitch_x + $side}]
        rect m1 [expr {$x - 0.25}] [expr {$low - $stub_half}] [expr {$x + 0.25}] [expr {$high + $stub_half}]
        for {set channel 0} {$channel <= $rows} {incr channel} {
            via via1 $x [track_y $channel vss]
        }
    }
}

# Draw the Metal3 spines and label the ports
foreach net $nets {
    set x [spine_x $net]
    set low [tcl::mathfunc::min {*}$reach($net)]
    set high [tcl::mathfunc::max {*}$reach($net)]
    rect m3 [expr {$x - $spine_half}] [expr {$low - $spine_half}] [expr {$x + $spine_half}] [expr {$high + $spine_half}]
    box values [expr {$x - $spine_half}] [expr {$high - $spine_half}] [expr {$x + $spine_half}] [expr {$high + $spine_half}]
    label $net c m3
}

# Write the GDS
file mkdir build/gds
gds write build/gds/bipolar_array.gds
puts "bipolar_array: wrote build/gds/bipolar_array.gds"
quit -noprompt
