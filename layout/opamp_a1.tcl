# opamp_a1 layout

drc off
snap internal
file mkdir build/gds
load opamp_a1 -silent
puts "opamp_a1: placing devices"

# Paint one rectangle, coordinates in um
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}
proc pad {layer x y sx {sy ""}} {
    if {$sy eq ""} {set sy $sx}
    rect $layer [expr {$x - $sx / 2.0}] [expr {$y - $sy / 2.0}] [expr {$x + $sx / 2.0}] [expr {$y + $sy / 2.0}]
}
proc hwire {layer y x1 x2 {w 0.3}} {
    rect $layer [expr {min($x1, $x2) - $w / 2.0}] [expr {$y - $w / 2.0}] [expr {max($x1, $x2) + $w / 2.0}] [expr {$y + $w / 2.0}]
}
proc vwire {layer x y1 y2 {w 0.3}} {
    rect $layer [expr {$x - $w / 2.0}] [expr {min($y1, $y2) - $w / 2.0}] [expr {$x + $w / 2.0}] [expr {max($y1, $y2) + $w / 2.0}]
}

# Drop a via with a pad on each metal; a gate contact pad is only 0.21 um tall
proc via12 {x y} { pad m1 $x $y 0.3 0.4; pad via1 $x $y 0.3; pad m2 $x $y 0.4 }
proc via12g {x y} { pad via1 $x $y 0.3 0.21; pad m2 $x $y 0.4 0.3 }
proc via23 {x y} { pad m2 $x $y 0.4; pad via2 $x $y 0.3; pad m3 $x $y 0.4 }
proc via34 {x y} { pad m3 $x $y 0.4; pad via3 $x $y 0.3; pad m4 $x $y 0.4 }
proc via45 {x y} { pad m4 $x $y 0.4; pad via4 $x $y 0.3; pad m5 $x $y 0.4 }

# Place a kit device with its lower-left corner at x y and note where its terminals are
array set pin {}
proc place {name gen x y args} {
    global pin
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sg13g2::$gen $name {*}$args
    select cell $name
    set b [box values]
    load [instance list celldef $name]
    select top cell
    set cb [box values]
    for {set i [port first]} {$i != -1} {set i [port $i next]} {
        set term [port $i name]
        findlabel $term
        set lb [box values]
        set pin($name.$term) [list [expr {[lindex $lb 0] - [lindex $cb 0] + [lindex $b 0]}] \
                                   [expr {[lindex $lb 1] - [lindex $cb 1] + [lindex $b 1]}]]
    }
    load opamp_a1
    set pin($name.box) $b
    return $b
}

# List the devices row by row: name, kind, w, l and the nets on drain, gate and source.
# The input pair and MS take two rows each and MB one, in common centroid with a dummy at each end.
# Multi-finger devices are drawn as single fingers side by side, which LVS merges.
set mos {topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 nf 1}
set rows {
    nmos {
        {MI_D1 n 10 8 vss vss vss} {MI1_1 n 10 8 f1 inn tail} {MI2_1 n 10 8 f2 inp tail}
        {MI2_2 n 10 8 f2 inp tail} {MI1_2 n 10 8 f1 inn tail} {MI1_3 n 10 8 f1 inn tail}
        {MI2_3 n 10 8 f2 inp tail} {MI2_4 n 10 8 f2 inp tail} {MI1_4 n 10 8 f1 inn tail}
        {MI1_5 n 10 8 f1 inn tail} {MI2_5 n 10 8 f2 inp tail} {MI_D2 n 10 8 vss vss vss}
    }
    nmos {
        {MI_D3 n 10 8 vss vss vss} {MI2_6 n 10 8 f2 inp tail} {MI1_6 n 10 8 f1 inn tail}
        {MI1_7 n 10 8 f1 inn tail} {MI2_7 n 10 8 f2 inp tail} {MI2_8 n 10 8 f2 inp tail}
        {MI1_8 n 10 8 f1 inn tail} {MI1_9 n 10 8 f1 inn tail} {MI2_9 n 10 8 f2 inp tail}
        {MI2_10 n 10 8 f2 inp tail} {MI1_10 n 10 8 f1 inn tail} {MI_D4 n 10 8 vss vss vss}
    }
    nmos {
        {MB_D1 n 4 20 vss vss vss} {MB1_1 n 4 20 s1 d1 vss} {MB2_1 n 4 20 s2 d1 vss}
        {MB2_2 n 4 20 s2 d1 vss} {MB1_2 n 4 20 s1 d1 vss} {MB_D2 n 4 20 vss vss vss}
        {MN1 n 10 1 d1 nc s1} {MN2 n 10 1 gn nc s2}
    }
    nmos {
        {MT n 3 2 tail rn vss} {MRN n 1.5 2 rn rn vss} {MAN_1 n 2 2 abn abn rn} {MAN_2 n 2 2 abn abn rn}
        {MFN n 1.2 2 gp abn gn} {MON_1 n 3 2 out gn vss} {MON_2 n 3 2 out gn vss} {MNB n 1 14 nc nc vss}
    }
    nmos {
        {MYS1 n 1 8 yb nbias yk1} {MYS2 n 1 8 yk1 nbias yk2} {MYS3 n 1 8 yk2 nbias yk3} {MYS4 n 1 8 yk3 nbias vss}
        {MYC1 n 1 8 yc nbias ck1} {MYC2 n 1 8 ck1 nbias ck2} {MYC3 n 1 8 ck2 nbias ck3} {MYC4 n 1 8 ck3 nbias vss}
        {MPS1 n 2 8 abp nbias pk1} {MPS2 n 2 8 pk1 nbias pk2} {MPS3 n 2 8 pk2 nbias pk3} {MPS4 n 2 8 pk3 nbias vss}
    }
    pmos {
        {MS_D1 p 16 16 vdd vdd vdd} {MS1_1 p 16 16 f1 yb vdd} {MS2_1 p 16 16 f2 yb vdd}
        {MS2_2 p 16 16 f2 yb vdd} {MS1_2 p 16 16 f1 yb vdd} {MS_D2 p 16 16 vdd vdd vdd}
    }
    pmos {
        {MS_D3 p 16 16 vdd vdd vdd} {MS2_3 p 16 16 f2 yb vdd} {MS1_3 p 16 16 f1 yb vdd}
        {MS1_4 p 16 16 f1 yb vdd} {MS2_4 p 16 16 f2 yb vdd} {MS_D4 p 16 16 vdd vdd vdd}
    }
    pmos {
        {MSR p 20 16 yr yb vdd} {MCR p 8 1 yb yc yr} {MC1 p 10 1 d1 yc f1} {MC2 p 10 1 gp yc f2}
        {MCB p 1 7.5 yc yc vdd} {MOP_1 p 4 1 out gp vdd} {MOP_2 p 4 1 out gp vdd} {MFP p 2.4 2 gn abp gp}
        {MRP p 2 1 rp rp vdd} {MAP_1 p 4 2 abp abp rp} {MAP_2 p 4 2 abp abp rp}
    }
    pmos {
        {MNS4 p 4 4 abn pbias nk3} {MNS3 p 4 4 nk3 pbias nk2} {MNS2 p 4 4 nk2 pbias nk1} {MNS1 p 4 4 nk1 pbias vdd}
        {MNC4 p 2 4 nc pbias qk3} {MNC3 p 2 4 qk3 pbias qk2} {MNC2 p 2 4 qk2 pbias qk1} {MNC1 p 2 4 qk1 pbias vdd}
    }
}

# Join the inner nodes of a stack by a metal2 hop from one source to the next drain
set hops {yk1 yk2 yk3 ck1 ck2 ck3 pk1 pk2 pk3 nk1 nk2 nk3 qk1 qk2 qk3}

# Order the metal3 tracks above each row, bottom to top. F1 and F2 never run side by side, and
# neither input runs beside the other or beside F1 or F2. Above the input rows the order is mirrored
# about TAIL with VSS outside each input, so both inputs carry the same capacitance. The second VSS
# there is a shield and takes no stubs.
# GP rests on vdd, so it never runs beside VSS, where coupling lets supply ripple in.
set channels {
    {f1 vss inp tail inn vss f2}
    {f1 vss inp tail inn vss f2}
    {d1 nc s1 vss s2 gn}
    {tail rn vss gn nc abn out gp}
    {vss nbias yb yc abp}
    {f1 vdd f2 yb}
    {f1 vdd f2 yb}
    {f1 yr f2 yb d1 yc rp vdd gp out gn abp}
    {vdd pbias abn nc}
}

# Give metal4 trunks at the left edge to nets that span several channels, and two at the right
set trunks {inn vss inp tail f1 vdd f2 yb d1 nbias nc pbias gn yc abn abp}
set rtrunks {gp out}
set x0 [expr {1.0 + [llength $trunks] * 0.8 + 1.5}]

# Place the rows bottom to top, each with a tap strip below and its tracks above
set pitch 0.8
set y 1.0
set rowidx 0
array set track {}
set shields {}
array set stubs {}
set rightmost 0
foreach {kind devs} $rows {
    set taps($rowidx) [list $kind $y]
    set y [expr {$y + 2.0}]
    set x $x0
    set top $y
    foreach dev $devs {
        lassign $dev name type w l d g s
        set gen [expr {$type eq "n" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
        set b [place $name $gen $x $y w $w l $l {*}$mos]
        set x [expr {[lindex $b 2] + 1.0}]
        set top [expr {max($top, [lindex $b 3])}]
        set nets($name) [list $d $g $s]
    }
    set rowend($rowidx) [expr {$x - 1.0}]
    set rightmost [expr {max($rightmost, $x)}]
    set base [expr {$top + 1.2}]
    set k 0
    foreach net [lindex $channels $rowidx] {
        set ty [expr {$base + $k * $pitch}]
        if {[info exists track($rowidx.$net)]} {
            lappend shields [list $rowidx $net $ty]
        } else {
            set track($rowidx.$net) $ty
        }
        incr k
    }
    set rowdevs($rowidx) $devs
    set y [expr {$base + $k * $pitch + 1.0}]
    incr rowidx
}
set ytop $y
puts "opamp_a1: wiring"

# Run each terminal up on metal2 to its net's track above its row
for {set r 0} {$r < $rowidx} {incr r} {
    foreach dev $rowdevs($r) {
        set name [lindex $dev 0]
        foreach term {D G S} net $nets($name) {
            lassign $pin($name.$term) px py
            if {$net in $hops} {
                lappend hopends($net) [list $px $py]
                via12 $px $py
                continue
            }
            if {$term eq "G"} { via12g $px $py } else { via12 $px $py }
            set yt $track($r.$net)
            vwire m2 $px $py $yt
            via23 $px $yt
            lappend stubs($r.$net) $px
        }
    }
}
foreach net $hops {
    lassign $hopends($net) a b
    hwire m2 [lindex $a 1] [lindex $a 0] [lindex $b 0]
}

# Draw each track from its first stub, or its trunk, to its last stub, then the trunks
set trunkx {}
set k 0
foreach net $trunks {
    dict set trunkx $net [expr {1.0 + $k * 0.8}]
    incr k
}
set k 0
foreach net $rtrunks {
    dict set trunkx $net [expr {$rightmost + 0.5 + $k * 0.8}]
    incr k
}
foreach key [array names stubs] {
    lassign [split $key .] r net
    set xs $stubs($key)
    set xa [tcl::mathfunc::min {*}$xs]
    set xb [tcl::mathfunc::max {*}$xs]
    if {$net in $trunks} {
        set xa [dict get $trunkx $net]
    }
    if {$net in $rtrunks} {
        set xb [dict get $trunkx $net]
    }
    if {$net in $trunks || $net in $rtrunks} {
        via34 [dict get $trunkx $net] $track($key)
        lappend trunky($net) $track($key)
    }
    hwire m3 $track($key) $xa $xb
}

# Run each shield track from its trunk to the end of its row
foreach shield $shields {
    lassign $shield r net ty
    set sx [dict get $trunkx $net]
    hwire m3 $ty $sx $rowend($r)
    via34 $sx $ty
    lappend trunky($net) $ty
}

# Draw the trunks
foreach net [concat $trunks $rtrunks] {
    if {![info exists trunky($net)]} continue
    set ys $trunky($net)
    vwire m4 [dict get $trunkx $net] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# Tie substrate taps under the NMOS rows and well taps under the PMOS rows to their supply tracks
puts "opamp_a1: taps, well, passives"
for {set r 0} {$r < $rowidx} {incr r} {
    lassign $taps($r) kind ty
    set xa [expr {$x0 - 2.5}]
    set xb $rowend($r)
    if {$kind eq "nmos"} {
        box [format %.3fum $xa] [format %.3fum [expr {$ty - 0.15}]] [format %.3fum $xb] [format %.3fum [expr {$ty + 0.15}]]
        sg13g2::hvsubconn_draw
        set net vss
    } else {
        rect hvnsd $xa [expr {$ty - 0.5}] $xb [expr {$ty + 0.5}]
        rect hvnsc [expr {$xa + 0.07}] [expr {$ty - 0.15}] [expr {$xb - 0.07}] [expr {$ty + 0.15}]
        rect m1 $xa [expr {$ty - 0.2}] $xb [expr {$ty + 0.2}]
        set net vdd
    }
    set sx [expr {$xa + 0.5}]
    via12 $sx $ty
    vwire m2 $sx $ty $track($r.$net)
    via23 $sx $track($r.$net)
}

# Cover the PMOS rows with one n-well
set wmid [expr {[lindex $taps(7) 1] - 1.5}]
rect nwell [expr {$x0 - 3.5}] [expr {[lindex $taps(5) 1] - 1.5}] [expr {max($rowend(5), $rowend(6)) + 1.5}] $wmid
rect nwell [expr {$x0 - 3.5}] $wmid [expr {max($rowend(7), $rowend(8)) + 1.5}] [expr {$ytop - 1.0}]

# Place the Miller capacitor as four MIM squares beside the small PMOS rows.
# Magic's PCell clips a side to 30 um, so its limits are raised to the side drawn. MIM.g allows 5625 um2.
set capside 34.0
set cappitch [expr {$capside + 4.0}]
set cx0 [expr {max($rowend(7), $rowend(8)) + 6.0}]
set cy0 [expr {[lindex $taps(7) 1] + 1.0}]
foreach {name dx dy} {CC1 0 0 CC2 1 0 CC3 0 1 CC4 1 1} {
    place $name cap_cmim [expr {$cx0 + $dx * $cappitch}] [expr {$cy0 + $dy * $cappitch}] w $capside l $capside wmax $capside lmax $capside
}

# Stand RZ upright at the right edge, clear of the array, its top end level with the lower squares
set rzx [expr {max([dict get $trunkx out], [lindex $pin(CC2.box) 2]) + 2.5}]
set rzy [expr {[lindex $pin(CC1.box) 1] - 20.0}]

# Magic leaves EXTBlock (111/0) out of an rppd in its GDS, so the resistor is drawn in a cell of its own,
# given EXTBlock over its poly and body grown by 0.18 um, and read back read-only, which keeps the layer
load opamp_a1_rzgen -silent
box 0 0 0 0
magic::gencell sg13g2::rppd rz_device w 0.5 l 60 bar 0
select top cell
gds write build/gds/opamp_a1_rz.gds
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
exec $python -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
cell = [c for c in layout.each_cell() if c.name.startswith("rppd")][0]
cell.name = "opamp_a1_rz"
poly = db.Region(cell.shapes(layout.layer(5, 0))) + db.Region(cell.shapes(layout.layer(128, 0)))
grown = poly.merged().sized(int(round(0.18 / layout.dbu)))
cell.shapes(layout.layer(111, 0)).insert(grown)
options = db.SaveLayoutOptions()
options.select_cell(cell.cell_index())
layout.write(sys.argv[1], options)
} build/gds/opamp_a1_rz.gds
gds readonly true
gds read build/gds/opamp_a1_rz.gds
load opamp_a1
box [format %.3fum $rzx] [format %.3fum $rzy] [format %.3fum $rzx] [format %.3fum $rzy]
getcell opamp_a1_rz
identify RZ
select cell RZ
set rzb [box values]

# Take its ends down to metal4; they sit 1.17 um inside the ends, with via1 and metal2 drawn
set rx [expr {([lindex $rzb 0] + [lindex $rzb 2]) / 2.0}]
set r1y [expr {[lindex $rzb 3] - 1.17}]
set r2y [expr {[lindex $rzb 1] + 1.17}]
foreach y [list $r1y $r2y] {
    via23 $rx $y
    via34 $rx $y
}

# Join the bottom plates to CZ on metal5: left tab to the right plate, right tab over to RZ
foreach {left right} {CC1 CC2 CC3 CC4} {
    lassign $pin($left.C2) tx ty
    hwire m5 $ty $tx [expr {[lindex $pin($right.box) 0] + 2.0}] 1.0
    lassign $pin($right.C2) tx ty
    hwire m5 $ty $tx $rx 1.0
    via45 $rx $ty
    lappend czy $ty
}
lappend czy $r1y
vwire m4 $rx [tcl::mathfunc::min {*}$czy] [tcl::mathfunc::max {*}$czy]

# Join the top plates on TopMetal1 and bring them down to the GP trunk above the array
lassign $pin(CC1.C1) ax ay
lassign $pin(CC2.C1) bx by
lassign $pin(CC3.C1) cx cy
lassign $pin(CC4.C1) dx dy
hwire m6 $ay $ax $bx 2.0
hwire m6 $cy $cx $dx 2.0
vwire m6 $bx $by $dy 2.0
set gpx [dict get $trunkx gp]
set gpy [expr {[lindex $pin(CC4.box) 3] + 2.5}]
vwire m6 $dx $dy $gpy 2.0
hwire m6 $gpy $dx $gpx 2.0
pad via5 $gpx $gpy 0.9
pad m5 $gpx $gpy 1.4
via45 $gpx $gpy
lappend trunky(gp) $gpy
vwire m4 $gpx [tcl::mathfunc::min {*}$trunky(gp)] [tcl::mathfunc::max {*}$trunky(gp)]

# Tie the bottom of RZ to the OUT trunk
set outx [dict get $trunkx out]
hwire m3 $r2y $outx $rx
via34 $outx $r2y
lappend trunky(out) $r2y
vwire m4 $outx [tcl::mathfunc::min {*}$trunky(out)] [tcl::mathfunc::max {*}$trunky(out)]

# Label the ports on the metal4 trunks
puts "opamp_a1: ports and GDS"
foreach net {inp inn out pbias nbias vdd vss} {
    set x [dict get $trunkx $net]
    set y [expr {([tcl::mathfunc::min {*}$trunky($net)] + [tcl::mathfunc::max {*}$trunky($net)]) / 2.0}]
    box [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$y - 0.1}]] [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
    label $net c m4
    port make
}

select top cell
gds write build/gds/opamp_a1.gds

puts "opamp_a1: wrote build/gds/opamp_a1.gds"
quit -noprompt
