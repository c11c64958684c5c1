set out build/gds/comparator.gds

source layout/common.tcl

# GEOMETRY HELPERS

# a straight wire with square ends, so that two of them meet at a corner without a notch
proc wire {layer x1 y1 x2 y2 half} {
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# stack from metal2 to metal4, its metal3 stretched away from the neighbour below or above
proc stack {x y {toward 1}} {
    via2 $x $y
    via3 $x $y
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19 * $toward}] [expr {$x + 0.19}] [expr {$y + 0.45 * $toward}]
}

# NETS AND TRACKS
# Each group below is one metal3 track in the channel between the NMOS row and the PMOS row,
# listed from the bottom. Nets in one group lie on opposite sides of the axis and never meet,
# so each side of the comparator sees its own net at the same height. The latch nodes are kept
# from any track that one side's nodes meet and the other's do not, as such a neighbour gave
# several millivolts of offset.
set groups {
    vss {inp inn} {hold_inp hold_inn} {thn thp} {hold_thn hold_thp}
    tail sample {da db} shield outa outb shield {sa sb} q qb
    latch sample_up sample_b {qb_mid q_mid} vdd latch_late sample_mid latch_late_b
    latch_tail_b latch_tail
}
set pitch 0.8
set channel 3.4
set shields {}
set nets {}
set i 0
foreach group $groups {
    set y [expr {$channel + $pitch * $i}]
    if {$group eq "shield"} {
        lappend shields $y
    } else {
        foreach net $group {
            set track($net) $y
            set reach($net) {}
            lappend nets $net
        }
    }
    incr i
}
set top_track [expr {$channel + $pitch * ($i - 1)}]
set upper [expr {$top_track + 3.2}]

# a vertical line from (x, y) to the net's track: metal2 up from the NMOS row, metal4 down from above
# The latch nodes sit on two tracks, so each of their lines runs on past its own track to the other's,
# and every line beside them meets outa's as long as outb's.
proc drop {net x y layer} {
    global track reach
    set t $track($net)
    set end $t
    if {$net in {outa outb}} {
        set end [expr {$layer eq "metal2" ? max($track(outa), $track(outb)) : min($track(outa), $track(outb))}]
    }
    if {$layer eq "metal2"} {
        rect metal2 [expr {$x - 0.07}] $y [expr {$x + 0.07}] $end
        via2 $x $t
    } else {
        rect metal4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $end
        via3 $x $t
    }
    lappend reach($net) $x
}

# TRANSISTORS
# One finger each, centred at x. columns: the nets of the left and the right diffusion column.
# A short-channel device has its columns closer than two drops may run, so both jog out on metal2 first.
# In the PMOS row a supply column goes up on metal2 to the rail over the row rather than down across
# the clock's tracks.
proc mos {row gen w l x columns gate} {
    global upper
    set cell [device $gen [list w $w l $l nf 1 guard 0]]
    set spacing [expr {$l + 0.29}]
    set pmos [string match *pfet* $gen]
    set offset [expr {$w / 2.0 + ($pmos ? 0.32 : 0.275)}]
    set short [expr {$l < 0.5}]
    if {$row eq "lower"} {
        set cy 0.0; set layer metal2; set gy $offset; set out 0.75; set h 0.07
    } else {
        set cy $upper; set layer metal4; set gy [expr {$upper - $offset}]; set out 0.62; set h 0.185
    }
    place $cell $x $cy

    # source and drain columns
    foreach net $columns side {-1 1} {
        set cx [expr {$x + $side * $spacing / 2.0}]
        via1 $cx $cy
        if {$short} {
            set line [expr {$x + $side * $out}]
            rect metal2 $cx [expr {$cy - $h}] $line [expr {$cy + $h}]
            pad metal2 $line $cy 0.07 0.07
            set cx $line
        }
        if {$row eq "upper" && $net in {vdd vss}} {
            set rail [expr {$upper + 3.7}]
            rect metal2 [expr {$cx - 0.07}] $cy [expr {$cx + 0.07}] $rail
            via1 $cx $rail
            continue
        }
        if {$row eq "upper"} {stack $cx $cy}
        drop $net $cx $cy $layer
    }

    # gate, taken from the pad facing the channel
    # A 0.5 um gate leaves too little room between its columns for the wide via1 pad. In the PMOS row
    # the gate's stack sits a little lower, clear of the column stacks of a narrow device.
    set half [expr {$l < 0.5 ? 0.145 : $l / 2.0 - 0.02}]
    rect metal1 [expr {$x - $half}] [expr {$gy - 0.115}] [expr {$x + $half}] [expr {$gy + 0.115}]
    via1 $x $gy [expr {$short || $l > 0.9}]
    set y $gy
    if {$row eq "upper"} {
        set y [expr {$gy - 0.25}]
        stack $x $y -1
    }
    drop $gate $x $y $layer

    # the pad left unused on a short gate is below the minimum metal1 area
    if {$short} {pad metal1 $x [expr {2 * $cy - $gy}] 0.2 0.115}
}

# SLOTS
# Devices are placed outward from the cell's axis at x = 0. Side a lies left of the axis, side b right.
proc slot {l} {expr {$l < 0.5 ? 2.0 : $l + 1.29}}

# a mirrored pair: columns are given inner first, gates likewise for side a and side b
proc pair {row gen w l a_columns a_gate b_columns b_gate} {
    global edge
    set width [slot $l]
    set x [expr {max($edge($row,a), $edge($row,b)) + $width / 2.0}]
    mos $row $gen $w $l [expr {-$x}] [lreverse $a_columns] $a_gate
    mos $row $gen $w $l $x $b_columns $b_gate
    set edge($row,a) [expr {$x + $width / 2.0}]
    set edge($row,b) $edge($row,a)
    return $x
}

proc single {row side gen w l columns gate} {
    global edge
    set width [slot $l]
    set x [expr {$edge($row,$side) + $width / 2.0}]
    if {$side eq "a"} {mos $row $gen $w $l [expr {-$x}] [lreverse $columns] $gate} \
    else {mos $row $gen $w $l $x $columns $gate}
    set edge($row,$side) [expr {$x + $width / 2.0}]
}

# TAPS
proc rail {x1 x2 y diff contact} {
    rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect viali [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect metal1 [expr {$x1 + 0.2}] [expr {$y - 0.16}] [expr {$x2 - 0.2}] [expr {$y + 0.16}]
}

set nstd sky130_fd_pr__nfet_01v8
set pstd sky130_fd_pr__pfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set plvt sky130_fd_pr__pfet_01v8_lvt

load comparator
box values 0 0 0 0

# INPUT QUAD
# Two rows of two between dummies: xinp and xinn above, xthp and xthn below, so side a (xinp, xthn)
# and side b (xinn, xthp) each hold one diagonal. Every source faces outward. The lower row's
# sources reach the upper row's on metal2, and its drains and gates cross to their own side: the
# drains through lanes at the centre (one of them over a metal3 hop), the gates below the quad
# (one of them over a metal1 hop) to lanes beside it. Each side's held nodes then lie on that side,
# where its charge-sharing switch joins them. The dummies are covered in metal1, tied to the
# substrate rail below them.
set column 1.395
set dummy 3.385
set lower_row -5.4
set inner [expr {$column - 0.395}]
set outer [expr {$column + 0.395}]
set lane_drain 0.45
# The gate lanes run beside the tail's metal2 column over the whole quad, and the tail's fall at
# LATCH pulls the held thresholds down through that coupling. Keep them as far out as the dummies'
# vss drops allow (1.58 fF to the tail, 1.95 fF at 0.6 um, 0.60 fF on a held signal node).
set lane_gate [expr {$outer + 1.0}]
set quad_gate [expr {$lower_row - 2.275}]
set quad_rail [expr {$quad_gate - 1.9}]

mos lower $nstd 4 0.5 [expr {-$column}] {tail da} hold_inp
mos lower $nstd 4 0.5 $column {db tail} hold_inn

set quad [device $nstd {w 4 l 0.5 nf 1 guard 0}]
foreach side {-1 1} {
    set x [expr {$side * $column}]
    place $quad $x $lower_row
    set source [expr {$side * $outer}]
    via1 $source $lower_row
    rect metal2 [expr {$source - 0.07}] $lower_row [expr {$source + 0.07}] 0
    rect metal1 [expr {$x - 0.23}] [expr {$quad_gate - 0.115}] [expr {$x + 0.23}] [expr {$quad_gate + 0.115}]
}

# xthp's gate (hold_thp) crosses right on metal2, xthn's (hold_thn) left on metal2 below it, each
# after a metal1 hop down from its pad. The gates take the tail's fall and the drains' through
# their summed capacitance, so both crossings keep clear of the quad's drains, and hold_thp gets
# hold_thn's hop and lane length as stubs.
set cross(hold_thp) [expr {$quad_gate - 0.7}]
set cross(hold_thn) [expr {$quad_gate - 1.2}]
foreach side {-1 1} {
    wire metal1 [expr {$side * $column}] $quad_gate [expr {$side * $column}] $cross(hold_thn) 0.07
}
via1 [expr {-$column}] $cross(hold_thp)
wire metal2 [expr {-$column}] $cross(hold_thp) $lane_gate $cross(hold_thp) 0.07
wire metal2 $lane_gate $cross(hold_thn) $lane_gate $cross(hold_thp) 0.07
drop hold_thp $lane_gate $cross(hold_thp) metal2
via1 $column $cross(hold_thn)
wire metal2 $column $cross(hold_thn) [expr {-$lane_gate}] $cross(hold_thn) 0.07
drop hold_thn [expr {-$lane_gate}] $cross(hold_thn) metal2

# xthp's drain (db) crosses right on metal3, xthn's (da) left on metal3 above it. Each rises on
# metal2 to the upper crossing and each lane starts at the lower one, so that both drains lie alike
# over their own device and the gates beside them.
set cross(db) [expr {$lower_row + 0.6}]
set cross(da) [expr {$lower_row + 1.3}]
foreach side {-1 1} {
    via1 [expr {$side * $inner}] $lower_row
    wire metal2 [expr {$side * $inner}] $lower_row [expr {$side * $inner}] $cross(da) 0.07
}
via2 [expr {-$inner}] $cross(db)
rect metal3 [expr {-$inner}] [expr {$cross(db) - 0.19}] $lane_drain [expr {$cross(db) + 0.19}]
via2 $lane_drain $cross(db)
drop db $lane_drain $cross(db) metal2
via2 $inner $cross(da)
rect metal3 [expr {-$lane_drain}] [expr {$cross(da) - 0.19}] $inner [expr {$cross(da) + 0.19}]
via2 [expr {-$lane_drain}] $cross(da)
wire metal2 [expr {-$lane_drain}] $cross(db) [expr {-$lane_drain}] $cross(da) 0.07
drop da [expr {-$lane_drain}] $cross(da) metal2

foreach side {-1 1} {
    set x [expr {$side * $dummy}]
    place $quad $x 0
    place $quad $x $lower_row
    rect metal1 [expr {$x - 0.54}] $quad_rail [expr {$x + 0.54}] 2.39
    via1 $x 2.275
    drop vss $x 2.275 metal2
}
rail [expr {-$dummy - 0.8}] [expr {$dummy + 0.8}] $quad_rail psubstratepdiff psubstratepcontact
set quad_edge [expr {$dummy + 1.4}]

# NMOS ROW
set edge(lower,a) $quad_edge
set edge(lower,b) $quad_edge
pair lower $nstd 2 0.3 {da outa} outb {db outb} outa
pair lower $nlvt 0.55 0.15 {hold_inp inp} sample {hold_inn inn} sample
pair lower $nlvt 0.55 0.15 {thn hold_thn} sample {thp hold_thp} sample
pair lower $nlvt 2 0.15 {hold_inp hold_thn} sample_b {hold_inn hold_thp} sample_b
pair lower $nstd 0.5 0.15 {vss sa} outa {vss sb} outb
pair lower $nstd 0.5 0.15 {qb vss} sa {q vss} sb
pair lower $nstd 0.5 0.15 {qb vss} q {q vss} qb

set pairs_edge $edge(lower,b)
single lower b $nstd 1 0.15 {tail vss} latch_tail

# PMOS ROW
set edge(upper,a) 0.0
set edge(upper,b) 0.0
pair upper $pstd 2 0.15 {outa vdd} outb {outb vdd} outa
pair upper $pstd 0.42 0.15 {outa vdd} latch {outb vdd} latch
pair upper $pstd 0.42 0.15 {da vdd} latch {db vdd} latch
set switch(inputs) [pair upper $plvt 0.42 0.35 {hold_inp inp} sample_b {hold_inn inn} sample_b]
set switch(thresholds) [pair upper $plvt 0.42 0.35 {thn hold_thn} sample_b {thp hold_thp} sample_b]
pair upper $plvt 1.68 0.35 {hold_inp hold_thn} sample {hold_inn hold_thp} sample
pair upper $pstd 1 0.15 {vdd sa} outa {vdd sb} outb
pair upper $pstd 2 0.15 {qb_mid vdd} sa {q_mid vdd} sb
pair upper $pstd 2 0.15 {qb qb_mid} q {q q_mid} qb

set pairs_edge [expr {max($pairs_edge, $edge(upper,b))}]

# SAMPLING CLOCK
# Its NMOS devices sit in the PMOS row beyond the well, so that no net of the clock crosses the
# channel but sample, once, at the well's edge. Drawn in the NMOS row, the clock's wiring made
# SAMPLE rise 5 ns after LATCH fell at slow_cold, against 3 ns here and 0.7 ns in the schematic.
single upper b $pstd 0.84 0.15 {sample_b vdd} sample_up
single upper b $pstd 0.84 0.15 {sample_up sample_mid} latch_late
single upper b $pstd 0.84 0.15 {sample_mid vdd} latch
single upper b $pstd 0.42 0.15 {latch_late vdd} latch_late_b
single upper b $pstd 0.42 0.45 {latch_late_b vdd} latch
single upper b $pstd 0.42 0.15 {latch_tail_b vdd} latch
single upper b $pstd 0.84 0.15 {latch_tail vdd} latch_tail_b
set well_edge [expr {$edge(upper,b) + 1.2}]
set link [expr {$well_edge + 0.5}]
set edge(upper,b) [expr {$well_edge + 1.5}]
single upper b $nstd 0.42 0.45 {latch_late_b vss} latch
single upper b $nstd 0.42 0.15 {latch_late vss} latch_late_b
single upper b $nstd 0.42 0.15 {sample_up vss} latch
single upper b $nstd 0.42 0.15 {sample_up vss} latch_late
single upper b $nstd 0.42 0.15 {sample_b vss} sample_up
single upper b $nstd 0.42 4 {latch_tail_b vss} latch
single upper b $nstd 0.42 0.15 {latch_tail vss} latch_tail_b

rect metal4 [expr {$link - 0.15}] $track(sample) [expr {$link + 0.15}] $track(sample_up)
foreach net {sample sample_up} {
    via3 $link $track($net)
    lappend reach($net) $link
}

# SUBSTRATE AND WELL RAILS
# Each rail runs past the row's ends, where its drops reach the track clear of the devices.
set left(lower) [expr {-$edge(lower,a) - 1.2}]
set right(lower) [expr {$edge(lower,b) + 1.2}]
set left(upper) [expr {-$edge(upper,a) - 1.2}]
set right(upper) [expr {$edge(upper,b) + 1.2}]

set y -3.7
rail $left(lower) [expr {-$quad_edge}] $y psubstratepdiff psubstratepcontact
rail $quad_edge $right(lower) $y psubstratepdiff psubstratepcontact
foreach x [list [expr {$left(lower) + 0.5}] [expr {$right(lower) - 0.5}]] {
    via1 $x $y
    drop vss $x $y metal2
}

set y [expr {$upper + 3.7}]
rect nwell [expr {$left(upper) - 0.5}] [expr {$upper - 3.4}] [expr {$well_edge + 0.5}] [expr {$y + 0.6}]
rail $left(upper) $well_edge $y nsubstratendiff nsubstratencontact
foreach x [list [expr {$left(upper) + 0.5}] [expr {$well_edge - 0.5}]] {
    via1 $x $y
    stack $x $y
    drop vdd $x $y metal4
}

# HOLD CAPACITORS
# Above the PMOS row, mirrored about the axis, inputs inner and thresholds outer. The generator puts
# the plate 0.73 um left of the cell's origin, and its via3 column on the other side. Each plate
# is reached on metal4 straight up from the PMOS switch's hold column, so the held node carries
# no wire of its own through the channel. Routed round the NMOS row, the plates' wiring gave each
# held node 15 fF, against 10 to 12 fF here.
set size 4.0
set cy [expr {$upper + 6.7}]
set low [expr {$cy - $size / 2.0}]
set under [expr {$cy - 2.85}]
set cap [device sky130_fd_pr__cap_mim_m3_1 [list w $size l $size]]
foreach {a b origin flip column} [list hold_inp hold_inn 5.0 1 [expr {$switch(inputs) - 0.62}] \
                                       hold_thn hold_thp 12.1 0 [expr {$switch(thresholds) + 0.62}]] {
    foreach side {-1 1} net [list $a $b] {
        set cx [expr {$side * $origin}]
        set mirrored [expr {$flip == ($side > 0)}]
        place $cap $cx $cy [expr {$mirrored ? "h" : "0"}]
        set plate [expr {$cx + ($mirrored ? 0.73 : -0.73)}]
        set x [expr {$side * $column}]
        if {abs($plate - $x) < 0.5} {
            wire metal4 $x $upper $x [expr {$low + 0.5}] 0.15
        } else {
            wire metal4 $x $upper $x $under 0.15
            wire metal4 $x $under $plate $under 0.15
            wire metal4 $plate $under $plate [expr {$low + 0.5}] 0.15
        }
    }
}

# bottom plates joined on metal3 along their top edge, taken down to the shields past the PMOS row
set bus_x [expr {$right(upper) + 0.3}]
set y [expr {$cy + $size / 2.0 + 0.5}]
rect metal3 [expr {$left(upper) - 0.5}] [expr {$cy + $size / 2.0}] [expr {$bus_x + 0.2}] [expr {$y + 0.2}]
set outside {}
foreach x [list [expr {$left(upper) - 0.3}] $bus_x] {
    via3 $x $y
    rect metal4 [expr {$x - 0.15}] [lindex $shields end] [expr {$x + 0.15}] $y
    via3 $x [lindex $shields end]
    lappend outside $x
}

# substrate rail of the clock's NMOS devices, tied to that drop on the right
set y [expr {$upper + 3.7}]
rail [expr {$well_edge + 1.5}] [expr {$bus_x + 0.5}] $y psubstratepdiff psubstratepcontact
via1 $bus_x $y
stack $bus_x $y

# TRACKS AND LABELS
# A net of both sides runs as far left as right over the paired devices, so every drop of one side
# crosses the same tracks as its mirror image. Tail and sample tracks that ran right only put
# 0.02 to 0.1 fF more of them on side a's gates, and up to a millivolt of offset.
set ports {vdd vss inp inn thp thn latch q qb}
foreach group $groups {
    if {$group eq "shield"} continue
    set spans {}
    foreach net $group {
        set xs [lsort -real $reach($net)]
        set x1 [expr {[lindex $xs 0] - 0.2}]
        set x2 [expr {[lindex $xs end] + 0.2}]
        if {[llength $group] == 1 && $x1 < 0 && $x2 > 0} {
            set x1 [expr {min($x1, -min($x2, $pairs_edge))}]
            set x2 [expr {max($x2, min(-$x1, $pairs_edge))}]
        }
        set t $track($net)
        foreach {other o1 o2} $spans {
            if {$x1 < $o2 + 0.3 && $o1 < $x2 + 0.3} {error "$net and $other meet on their shared track"}
        }
        lappend spans $net $x1 $x2
        rect metal3 $x1 [expr {$t - 0.2}] $x2 [expr {$t + 0.2}]
        box [um $x1] [um [expr {$t - 0.2}]] [um [expr {$x1 + 0.3}]] [um [expr {$t + 0.2}]]
        label [string map {sample_up sample} $net] c metal3
        set position [lsearch $ports $net]
        if {$position >= 0} {port make [expr {$position + 1}]}
    }
}

# vss shields across the whole channel, strapped on metal2 over the substrate rail's drops
set x1 [expr {min($left(lower), [tcl::mathfunc::min {*}$outside]) - 0.2}]
set x2 [expr {max($right(lower), [tcl::mathfunc::max {*}$outside]) + 0.2}]
foreach t $shields {rect metal3 $x1 [expr {$t - 0.2}] $x2 [expr {$t + 0.2}]}
foreach x [list [expr {$left(lower) + 0.5}] [expr {$right(lower) - 0.5}]] {
    foreach t $shields {via2 $x $t}
    rect metal2 [expr {$x - 0.07}] $track(vss) [expr {$x + 0.07}] [lindex $shields end]
}

# OUTPUT
select top cell
puts "comparator bounding box: [box values]"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
