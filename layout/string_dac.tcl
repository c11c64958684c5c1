set gds_file build/gds/string_dac.gds
set placement_file build/gds/string_dac.placement

source layout/common.tcl

# GEOMETRY HELPERS

# centres are snapped first, so that a cut's enclosure never loses a grid step to rounding
proc on_grid {x} {return [expr {round($x * 200.0) / 200.0}]}
proc pad {layer x y hx hy} {
    set x [on_grid $x]
    set y [on_grid $y]
    rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# from metal1 up to the given metal at one point
proc stack {x y top} {
    via1 $x $y
    if {$top >= 3} {via2 $x $y}
    if {$top >= 4} {
        via3 $x $y
        pad metal3 $x $y 0.19 0.35
    }
}

# arrays of cuts over an area, each layer enclosing the cuts
proc cuts {contact x1 y1 x2 y2} {
    set below [dict get {m2contact metal1 m3contact metal2 via3 metal3 via4 metal4} $contact]
    set above [dict get {m2contact metal2 m3contact metal3 via3 metal4 via4 metal5} $contact]
    set grow [dict get {m2contact 0.03 m3contact 0.03 via3 0.03 via4 0.12} $contact]
    rect $below [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    rect $above [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    rect $contact $x1 $y1 $x2 $y2
}

proc vline {layer x y1 y2 {half 0.07}} {
    set x [on_grid $x]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}
proc hline {layer y x1 x2 {half 0.07}} {
    set y [on_grid $y]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

set ports {vdd vss refp refn pd pd_b sel4 sel3 sel2 sel1 sel0 sel4_b sel3_b sel2_b sel1_b sel0_b
    trim15 trim14 trim13 trim12 trim11 trim10 trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
    trim15_b trim14_b trim13_b trim12_b trim11_b trim10_b trim9_b trim8_b trim7_b trim6_b trim5_b trim4_b
    trim3_b trim2_b trim1_b trim0_b dac_p dac_n th3 th2 th1 th0 vmid vcmi}

proc tag {net layer x1 y1 x2 y2} {
    global ports
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $net c $layer
    set position [lsearch $ports $net]
    if {$position >= 0} {port make [expr {$position + 1}]}
}

# DEVICE CELLS
# Strips wider than the 5.73 um variant take its generator with wmax raised to their width.
# The generator centres the body on the origin, so a width or drawn length (l - 0.16) that is an
# odd number of grid steps comes out one step larger. One step is trimmed off the body's right
# side or turned into head at its top, so that the extracted w and l equal the netlist's.
proc strip {w l} {
    global trimmed
    set cell [device sky130_fd_pr__res_high_po_5p73 [list w $w l $l guard 0 wmax [expr {max($w, 5.73)}]]]
    if {[info exists trimmed($cell)]} {return $cell}
    set trimmed($cell) 1
    pushstack $cell
    box -40um -40um 40um 40um
    select area ppres
    lassign [lmap v [select bbox] {expr {$v * 0.005}}] x1 y1 x2 y2
    select clear
    if {$x2 - $x1 > $w + 0.001} {
        box [um [expr {$x2 - 0.005}]] [um [expr {$y1 - 3.0}]] [um $x2] [um [expr {$y2 + 3.0}]]
        erase ppres
        erase xpc
    }
    if {$y2 - $y1 > $l - 0.16 + 0.001} {
        box [um $x1] [um [expr {$y2 - 0.005}]] [um $x2] [um $y2]
        paint xpc
    }
    popstack
    return $cell
}

set placed {}
proc resistor {name w l x y} {
    global placed
    place [strip $w $l] $x $y
    lappend placed [format "%s %.3f %.3f" $name $x $y]
}

# head centre of a strip from its body centre, metal1 from 0.1 to 1.9 um past the body
proc head {l} {return [expr {$l / 2.0 + 1.0}]}

# NETLIST
# Widths of the main units and the chain of pieces of each sub-string, in netlist order.
set netlist [open cells/string_dac.spice]
foreach line [split [read $netlist] \n] {
    set fields [regexp -all -inline {\S+} $line]
    if {[lindex $fields 4] ne "sky130_fd_pr__res_high_po"} continue
    set name [lindex $fields 0]
    regexp {w=([0-9.]+)} $line -> w
    regexp {l=([0-9.]+)} $line -> l
    if {[regexp {^xu(\d+)_0$} $name -> unit]} {set unit_width($unit) $w; set unit_length $l}
    if {[regexp {^xs([a-z]+)_} $name -> sub]} {lappend pieces($sub) [list $name [lindex $fields 1] $l $w]}
    if {[string match xl* $name]} {set leg($name) [list [lindex $fields 1] [lindex $fields 2] $w $l]}
}
close $netlist

# Main nodes that the ends of each sub-string land on.
set sub_ends {
    tn {1 3}
    hn {16 18}
    hp {46 48}
    tp {61 63}
}

# FLOOR PLAN
# The main array is mirrored about y = 0, where the centre band holds the sub-strings and switches.
# dummy strips take the width that most units have
foreach unit [array names unit_width] {dict incr width_count $unit_width($unit)}
set width [lindex [lsort -stride 2 -index 1 -integer -decreasing $width_count] 0]
set pitch 7.7        ;# strip columns
set row [expr {$unit_length + 5.0}]   ;# sub-rows
set track_pitch 0.72  ;# node tracks
set unit_head [head $unit_length]
# the first sub-row's lower heads keep 3.2 um above the last node track
set lift [expr {1.0 + 31 * $track_pitch + 3.2 + $unit_head - 1.5 * $row}]
set piece_pitch 14.5
set piece_row 6.4
set per_row 9
set block_gap 8.0
set block_rows 8
set block_x [expr {$block_gap / 2.0 + $per_row * $piece_pitch / 2.0}]
set block_top [expr {1.0 + $block_rows * $piece_row}]
set rail_y [expr {$block_top + 1.8}]
set switch_y [expr {$rail_y + 4.6}]
set track_y0 [expr {$switch_y + 4.4}]
set qdac_y [expr {$track_y0 + 26.2}]
set band [expr {$qdac_y + 6.3}]   ;# half height of the centre band
set edge [expr {16.5 * $pitch + 3.6}]   ;# outer edge of the dummy columns
set vss_x [expr {$edge + 1.3}]
set exit_x [expr {$block_x + $per_row * $piece_pitch / 2.0 + 1.5}]
set bar_inner [expr {$exit_x + 5.0}]
set bar_outer [expr {$bar_inner + 5.0}]
set port_x [expr {$bar_outer + 26.0}]

proc column_x {c} {global pitch; return [expr {($c - 15.5) * $pitch}]}
proc boundary_x {b} {global pitch; return [expr {($b - 16) * $pitch}]}
proc row_y {r} {
    global band row lift
    if {$r < 4} {return [expr {$band + $lift + 1.5 * $row + (3 - $r) * $row}]}
    return [expr {-($band + $lift + 1.5 * $row + ($r - 4) * $row)}]
}

# unit in column c of sub-row r: copies A, B, C, D fold the string as a U over two sub-rows each
proc unit_at {r c} {
    switch $r {
        0 - 7 {return [expr {$c + 1}]}
        1 - 6 {return [expr {64 - $c}]}
        2 - 5 {return [expr {33 + $c}]}
        3 - 4 {return [expr {32 - $c}]}
    }
}
proc copy_of {r} {return [lindex {0 0 1 1 2 2 3 3} $r]}

# Odd boundaries join at the upper heads in even sub-rows and at the lower heads in odd ones,
# which leaves both free ends of a sub-row on the side of its partner in the U.
proc bar_y {r b} {
    set up [expr {($b % 2 == 1) == ($r % 2 == 0)}]
    global unit_head
    return [expr {[row_y $r] + ($up ? 1 : -1) * $unit_head}]
}
proc free_y {r} {
    global unit_head
    return [expr {[row_y $r] + ($r % 2 == 0 ? -1 : 1) * $unit_head}]
}

load string_dac
box values 0 0 0 0

# MAIN ARRAY
foreach r {0 1 2 3 4 5 6 7} {
    set y [row_y $r]
    for {set c 0} {$c < 32} {incr c} {
        set unit [unit_at $r $c]
        resistor xu${unit}_[copy_of $r] $unit_width($unit) $unit_length [column_x $c] $y
    }
    for {set b 1} {$b < 32} {incr b} {
        rect metal1 [expr {[boundary_x $b] - 4.7}] [expr {[bar_y $r $b] - 0.9}] \
            [expr {[boundary_x $b] + 4.7}] [expr {[bar_y $r $b] + 0.9}]
    }
}

# U-turns: A and D at the right, B and C at the left
foreach {upper lower c} {0 1 31   6 7 31   2 3 0   4 5 0} {
    set x [column_x $c]
    rect metal1 [expr {$x - 3.0}] [free_y $lower] [expr {$x + 3.0}] [free_y $upper]
}

# DUMMIES
# A dummy column at both ends of every sub-row and a dummy row at both sides of each half,
# all tied to vss on metal1 and strapped to a substrate rail outside the dummy columns.
proc rail {x1 y1 x2 y2 diff contact} {
    rect $diff $x1 $y1 $x2 $y2
    set vertical [expr {$y2 - $y1 > $x2 - $x1}]
    set hx [expr {$vertical ? 0.085 : 0.2}]
    set hy [expr {$vertical ? 0.2 : 0.085}]
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    if {$vertical} {
        rect $contact [expr {$cx - 0.085}] [expr {$y1 + 0.2}] [expr {$cx + 0.085}] [expr {$y2 - 0.2}]
        rect locali [expr {$cx - 0.085}] [expr {$y1 + 0.12}] [expr {$cx + 0.085}] [expr {$y2 - 0.12}]
        rect viali [expr {$cx - 0.085}] [expr {$y1 + 0.3}] [expr {$cx + 0.085}] [expr {$y2 - 0.3}]
        rect metal1 [expr {$cx - 0.16}] [expr {$y1 + 0.2}] [expr {$cx + 0.16}] [expr {$y2 - 0.2}]
    } else {
        rect $contact [expr {$x1 + 0.2}] [expr {$cy - 0.085}] [expr {$x2 - 0.2}] [expr {$cy + 0.085}]
        rect locali [expr {$x1 + 0.12}] [expr {$cy - 0.085}] [expr {$x2 - 0.12}] [expr {$cy + 0.085}]
        rect viali [expr {$x1 + 0.3}] [expr {$cy - 0.085}] [expr {$x2 - 0.3}] [expr {$cy + 0.085}]
        rect metal1 [expr {$x1 + 0.2}] [expr {$cy - 0.16}] [expr {$x2 - 0.2}] [expr {$cy + 0.16}]
    }
}

set dummy [strip $width $unit_length]
foreach side {1 -1} {
    set inner [expr {$side * ($band + $lift + 0.5 * $row)}]
    set outer [expr {$side * ($band + $lift + 5.5 * $row)}]
    foreach y [list $inner $outer] {
        for {set c -1} {$c <= 32} {incr c} {place $dummy [column_x $c] $y}
        foreach h [list $unit_head -$unit_head] {rect metal1 [expr {-$vss_x}] [expr {$y + $h - 0.9}] $vss_x [expr {$y + $h + 0.9}]}
    }
    foreach r [expr {$side > 0 ? {0 1 2 3} : {4 5 6 7}}] {
        set y [row_y $r]
        foreach c {-1 32} {
            place $dummy [column_x $c] $y
            set x [column_x $c]
            set far [expr {$c < 0 ? -$vss_x : $vss_x}]
            foreach h [list $unit_head -$unit_head] {rect metal1 $x [expr {$y + $h - 0.9}] $far [expr {$y + $h + 0.9}]}
        }
    }
    foreach x [list $vss_x [expr {-$vss_x}]] {
        set y1 [expr {min($inner, $outer) - 12.0}]
        set y2 [expr {max($inner, $outer) + 12.0}]
        rect metal1 [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] $y2
        rail [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2 psubstratepdiff psubstratepcontact
    }
}

# NODE TIES
# Node k sits at one column boundary in copies A and D and at the mirrored one in B and C. A
# metal4 line joins each pair of appearances, and a metal3 track over the inner dummy row of
# its half joins the two lines. No current flows in them while the four copies match.
proc node_track {node} {
    global band track_pitch
    if {$node < 32} {return [expr {$band + 1.0 + $node * $track_pitch}]}
    return [expr {-($band + 1.0 + ($node - 32) * $track_pitch)}]
}
proc reach {node x} {global node_reach; lappend node_reach($node) $x}

set offsets {0 -1.5 1 -0.5 2 0.5 3 1.5}
for {set b 1} {$b < 32} {incr b} {
    foreach r {0 1 2 3} {
        set node [expr {min([unit_at $r [expr {$b - 1}]], [unit_at $r $b])}]
        set x [expr {[boundary_x $b] + [dict get $offsets $r]}]
        set y1 [bar_y $r $b]
        set y2 [bar_y [expr {7 - $r}] $b]
        stack $x $y1 4
        stack $x $y2 4
        vline metal4 $x $y2 $y1 0.15
        via3 $x [node_track $node]
        reach $node $x
    }
}
foreach {upper lower x} [list 0 1 [expr {[boundary_x 32] - 1.5}] 2 3 [expr {[boundary_x 0] + 1.5}]] {
    set y1 [expr {([free_y $upper] + [free_y $lower]) / 2.0}]
    stack $x $y1 4
    stack $x [expr {-$y1}] 4
    vline metal4 $x [expr {-$y1}] $y1 0.15
    via3 $x [node_track 32]
    reach 32 $x
}

# STRING ENDS AND CUT SWITCHES
# bot and top leave the array at both sides on metal2 to a wide bar per side, and each side
# has half of each cut switch, so every copy sees the same path to its reference.
proc end_exit {r c x_bar} {
    set x [column_x $c]
    set y [free_y $r]
    cuts m2contact [expr {$x - 2.0}] [expr {$y - 0.8}] [expr {$x + 2.0}] [expr {$y + 0.8}]
    rect metal2 $x [expr {$y - 0.9}] $x_bar [expr {$y + 0.9}]
}
foreach {net c r_upper r_lower bar} [list \
        bot 0 0 7 [expr {-$bar_outer}]   top 0 1 6 [expr {-$bar_inner}] \
        top 31 2 5 $bar_outer   bot 31 3 4 $bar_inner] {
    set far [expr {$bar > 0 ? $bar + 1.5 : $bar - 1.5}]
    end_exit $r_upper $c $far
    end_exit $r_lower $c $far
    rect metal2 [expr {$bar - 1.5}] [expr {[free_y $r_lower] - 0.9}] [expr {$bar + 1.5}] [expr {[free_y $r_upper] + 0.9}]
    via2 $bar [node_track [expr {$net eq "bot" ? 0 : 64}]]
    reach [expr {$net eq "bot" ? 0 : 64}] $bar
    if {![info exists labelled($net)]} {
        set labelled($net) 1
        tag $net metal2 [expr {$bar - 1.5}] -1.0 [expr {$bar + 1.5}] 1.0
    }
}

# Multi-finger switch with straps on both gate ends. Sources fill the half of each column
# towards the reference rail and drains the other half, each half joined by a metal2 plate.
proc cut_switch {gen w nf x y drain_bar direct gate_net side} {
    global track
    set cell [device $gen [list w $w l 0.15 nf $nf guard 0]]
    place $cell $x $y
    set pmos [string match *pfet* $gen]
    set gy [expr {$w / 2.0 + ($pmos ? 0.32 : 0.275)}]
    set spacing 0.48
    set left [expr {$x - $nf * $spacing / 2.0}]
    set right [expr {$x + $nf * $spacing / 2.0}]
    set toward [expr {$drain_bar > $x ? 1 : -1}]
    for {set k 0} {$k <= $nf} {incr k} {
        set cx [expr {$left + $k * $spacing}]
        if {$k % 2 == 0} {
            rect m2contact [expr {$cx - 0.13}] [expr {$y - $w / 2.0 + 0.3}] [expr {$cx + 0.13}] [expr {$y - 0.4}]
        } else {
            rect m2contact [expr {$cx - 0.13}] [expr {$y + 0.4}] [expr {$cx + 0.13}] [expr {$y + $w / 2.0 - 0.3}]
        }
    }
    set source_y1 [expr {$y - $w / 2.0 + 0.3}]
    rect metal2 [expr {$left - 0.13}] $source_y1 [expr {$right + 0.13}] [expr {$y - 0.4}]
    cuts m3contact [expr {$left}] [expr {$source_y1 + 0.1}] $right [expr {$y - 0.5}]
    cuts via3 [expr {$left}] [expr {$source_y1 + 0.2}] $right [expr {$y - 0.6}]
    cuts via4 [expr {$left + 0.2}] [expr {$source_y1 + 0.4}] [expr {$right - 0.2}] [expr {$y - 0.8}]

    set drain_y2 [expr {$y + $w / 2.0 - 0.3}]
    rect metal2 [expr {$left - 0.13}] [expr {$y + 0.4}] [expr {$right + 0.13}] $drain_y2
    set edge [expr {$toward > 0 ? $right + 0.13 : $left - 0.13}]
    if {$direct} {
        rect metal2 $edge [expr {$y + 0.4}] [expr {$drain_bar - 1.5 * $toward}] $drain_y2
    } else {
        cuts m3contact [expr {$left}] [expr {$y + 0.5}] $right [expr {$drain_y2 - 0.1}]
        rect metal3 $x [expr {$y + 0.5}] $drain_bar [expr {$drain_y2 - 0.1}]
        cuts m3contact [expr {$drain_bar - 1.2}] [expr {$y + 0.5}] [expr {$drain_bar + 1.2}] [expr {$drain_y2 - 0.1}]
    }

    # gate straps joined on metal2 at the outer end, then up or down to the gate track
    set strap_x [expr {$toward > 0 ? $left - 0.9 : $right + 0.9}]
    foreach s {1 -1} {
        set gyy [expr {$y + $s * $gy}]
        rect metal1 [expr {min($strap_x, $left)}] [expr {$gyy - 0.115}] [expr {max($strap_x, $right)}] [expr {$gyy + 0.115}]
        via1 $strap_x $gyy 1
    }
    set t $track($side,$gate_net)
    vline metal2 $strap_x [expr {$y - $side * $gy}] $t
    via2 $strap_x $t
    lappend ::track_reach($side,$gate_net) $strap_x
}

# band tracks, metal3, from the switch row towards the main array; tn/hn and tp/hp share a slot
set band_nets(1) {trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15
    pd_b common sel0 sel1 sel2 sel3 sel4 dac_p dac_n vmid}
set band_nets(-1) {trim0_b trim1_b trim2_b trim3_b trim4_b trim5_b trim6_b trim7_b trim8_b trim9_b trim10_b
    trim11_b trim12_b trim13_b trim14_b trim15_b pd common sel0_b sel1_b sel2_b sel3_b sel4_b dac_p dac_n vmid vdd}
foreach side {1 -1} {
    set i 0
    foreach net $band_nets($side) {
        set track($side,$net) [expr {$side * ($track_y0 + 0.8 * $i)}]
        incr i
    }
    foreach common {tn hn tp hp} {set track($side,$common) $track($side,common)}
}

set nstd sky130_fd_pr__nfet_01v8
set pstd sky130_fd_pr__pfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set plvt sky130_fd_pr__pfet_01v8_lvt

foreach sx {1 -1} {
    set xn [expr {$sx * ($bar_outer + 11.0)}]
    set xp [expr {$sx * ($bar_outer + 13.0)}]
    set bot_bar [expr {$sx < 0 ? -$bar_outer : $bar_inner}]
    set top_bar [expr {$sx < 0 ? -$bar_inner : $bar_outer}]
    cut_switch $nstd 12.5 8 $xn 20.0 $bot_bar [expr {$sx < 0}] pd_b 1
    cut_switch $pstd 12.5 24 $xp -20.0 $top_bar [expr {$sx > 0}] pd -1

    # cut PMOS well tap
    set tap_x [expr {$xp + $sx * 8.0}]
    rect nwell [expr {$xp - 8.6}] -27.6 [expr {$xp + 8.6}] -12.4
    rail [expr {$tap_x - 0.3}] -26.5 [expr {$tap_x + 0.3}] -13.5 nsubstratendiff nsubstratencontact
    via1 $tap_x -20.0
    vline metal2 $tap_x -20.0 $track(-1,vdd)
    via2 $tap_x $track(-1,vdd)
    lappend track_reach(-1,vdd) $tap_x

    # cut NMOS substrate tap
    set tap_x [expr {$xn + $sx * 4.0}]
    rail [expr {$tap_x - 0.3}] 13.5 [expr {$tap_x + 0.3}] 26.5 psubstratepdiff psubstratepcontact
}

# reference rails on metal5 across the band
foreach {net y} {refn 20.0 refp -20.0} {
    set x [expr {$bar_outer + 13.0 + 6.0}]
    rect metal5 [expr {-$x}] [expr {$y - 3.0}] $x [expr {$y + 3.0}]
    tag $net metal5 -2 [expr {$y - 1}] 2 [expr {$y + 1}]
}

# SUB-STRINGS
# Pieces side by side in rows of nine, serpentine by rows, tn and hn in the upper half and hp and
# tp point-symmetric to them in the lower half. Every chain climbs in y from its low end, which
# offsets much of what a gradient in y does to the taps through the blocks' distance from the centre.
set blocks {tn {1 1} hn {-1 1} hp {1 -1} tp {-1 -1}}
proc piece_xy {sx sy i} {
    global block_x piece_pitch piece_row per_row block_top
    set r [expr {$i / $per_row}]
    set p [expr {$i % $per_row}]
    set c [expr {$r % 2 == 0 ? $p : $per_row - 1 - $p}]
    set x [expr {$sx * ($block_x + (($per_row - 1) / 2.0 - $c) * $piece_pitch)}]
    set y [expr {($sy > 0 ? 1.0 : -$block_top) + ($r + 0.5) * $piece_row}]
    return [list $x $y $p]
}

proc switch_finger {gen w l x y s left right gate side} {
    global track
    set cell [device $gen [list w $w l $l nf 1 guard 0]]
    place $cell $x $y
    set pmos [string match *pfet* $gen]
    set gy [expr {$w / 2.0 + ($pmos ? 0.32 : 0.275)}]
    set column [expr {($l + ($gen eq "sky130_fd_pr__pfet_01v8" ? 0.33 : 0.29)) / 2.0}]
    foreach k {-1 1} net [list $left $right] {
        set cx [expr {$x + $k * $column}]
        set line [expr {$x + $k * 0.75}]
        via1 $cx $y
        rect metal2 $cx [expr {$y - 0.07}] $line [expr {$y + 0.07}]
        pad metal2 $line $y 0.07 0.07
        if {$net ne ""} {
            vline metal2 $line $y $track($side,$net)
            via2 $line $track($side,$net)
            lappend ::track_reach($side,$net) $line
        }
    }
    set gyy [expr {$y + $s * $gy}]
    set half [expr {$l < 0.5 ? 0.145 : $l / 2.0 - 0.02}]
    rect metal1 [expr {$x - $half}] [expr {$gyy - 0.115}] [expr {$x + $half}] [expr {$gyy + 0.115}]
    via1 $x $gyy 1
    vline metal2 $x $gyy $track($side,$gate)
    via2 $x $track($side,$gate)
    lappend ::track_reach($side,$gate) $x
    pad metal1 $x [expr {$y - $s * $gy}] 0.2 0.115
}

set switch_sizes {
    tn {sky130_fd_pr__nfet_01v8 2 0.15 1}
    hn {sky130_fd_pr__nfet_01v8_lvt 6 0.15 1}
    hp {sky130_fd_pr__pfet_01v8_lvt 6 0.35 2}
    tp {sky130_fd_pr__pfet_01v8 4 0.15 1}
}

foreach {sub signs} $blocks {
    lassign $signs sx sy
    set chain $pieces($sub)
    set count [llength $chain]
    set taps {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $chain $i] name upper l w
        lassign [piece_xy $sx $sy $i] x y p
        resistor $name $w $l $x $y
        set entry [expr {$y - [head $l]}]
        set exit [expr {$y + [head $l]}]
        if {$i == 0} {set low_end [list $x $entry]}
        if {$i == $count - 1} {
            set high_end [list $x [expr {$p % 2 == 0 ? $exit : $entry}]]
            break
        }

        # link to the next piece: along the row at alternate heads, or up to the next row
        set next_l [lindex [lindex $chain [expr {$i + 1}]] 2]
        lassign [piece_xy $sx $sy [expr {$i + 1}]] next_x next_y
        if {$p == $per_row - 1} {
            set link_y $exit
            rect metal1 [expr {$x - 6.9}] $exit [expr {$x + 6.9}] [expr {$next_y - [head $next_l]}]
        } else {
            set s [expr {$p % 2 == 0 ? 1 : -1}]
            set link_y [expr {$y + $s * [head [expr {max($l, $next_l)}]]}]
            set y1 [expr {$y + $s * ([expr {max($l, $next_l)}] / 2.0 + 0.1)}]
            set y2 [expr {$y + $s * ([expr {min($l, $next_l)}] / 2.0 + 1.9)}]
            rect metal1 [expr {min($x, $next_x) - 6.9}] $y1 [expr {max($x, $next_x) + 6.9}] $y2
        }
        if {[string match ${sub}_k* $upper]} {
            lappend taps [list [string range $upper [string length ${sub}_k] end] $x $next_x $link_y]
        }
    }

    # ends to the main nodes, out to the band's side on metal3 and along it on metal2
    lassign [dict get $sub_ends $sub] low high
    foreach end [list $low_end $high_end] node [list $low $high] step {0 1.5} {
        lassign $end x y
        set line [expr {$sx * ($exit_x + $step)}]
        stack $x $y 3
        hline metal3 $y $x $line 0.15
        via2 $line $y
        vline metal2 $line $y [node_track $node]
        via2 $line [node_track $node]
        reach $node $line
    }

    # tap switches in a row at the band side of the block, each over its own tap
    lassign [dict get $switch_sizes $sub] gen w l fingers
    set inner_limit [expr {$block_gap / 2.0 + 2.0}]
    set outer_limit [expr {$exit_x - 4.0 - 2.5 * $fingers}]
    # Each switch sits over its own tap's link, at least one switch width from the last one, the
    # taps taken in order of the outer end of their links.
    set spacing [expr {1.0 + 2.5 * $fingers}]
    set low_u [expr {$sx * [lindex $low_end 0]}]
    set high_u [expr {$sx * [lindex $high_end 0]}]
    set order {}
    foreach tap $taps {
        lassign $tap code x1 x2 link_y
        set centre [expr {$sx * ($x1 + $x2) / 2.0}]
        set span [expr {abs($x2 - $x1) / 2.0 + 6.0}]
        set lo [expr {max($centre - $span, $inner_limit)}]
        set hi [expr {min($centre + $span, $outer_limit, $low_u - 1.5)}]
        lappend order [list $hi $lo $tap]
    }
    set last -1e9
    foreach item [lsort -real -index 0 [lsort -real -index 1 $order]] {
        lassign $item hi lo tap
        lassign $tap code x1 x2 link_y
        set u [expr {max($lo, $last + $spacing)}]
        if {abs($u - $high_u) < 1.5 + 2.5 * ($fingers - 1)} {set u [expr {$high_u + 1.5}]}
        if {$u > $hi} {error "no room for the switch of ${sub}_k$code"}
        set last $u
        set x [on_grid [expr {$sx * $u}]]
        set ys [expr {$sy * $switch_y}]
        set join [expr {$ys - $sy * ($w / 2.0 + 0.9)}]
        vline metal2 $x $link_y $join
        stack $x $link_y 2
        set gate trim$code[expr {$sy < 0 ? "_b" : ""}]
        for {set f 0} {$f < $fingers} {incr f} {
            set fx [expr {$x + 0.75 + 2.5 * $f}]
            switch_finger $gen $w $l $fx $ys $sy "" $sub $gate $sy
            vline metal2 [expr {$fx - 0.75}] $join $ys
        }
        hline metal2 $join [expr {$x - 0.07}] [expr {$x + 2.5 * ($fingers - 1) + 0.07}]
    }
}

# substrate rail beside the NMOS switches, well rail and well for the PMOS switches
rail [expr {-$exit_x + 1.0}] [expr {$rail_y - 0.25}] [expr {$exit_x - 1.0}] [expr {$rail_y + 0.25}] psubstratepdiff psubstratepcontact
tag vss metal1 -4 [expr {$rail_y - 0.16}] 4 [expr {$rail_y + 0.16}]
rail [expr {-$exit_x + 1.0}] [expr {-$rail_y - 0.25}] [expr {$exit_x - 1.0}] [expr {-$rail_y + 0.25}] nsubstratendiff nsubstratencontact
rect nwell [expr {-$exit_x + 0.4}] [expr {-$switch_y - 7.4}] [expr {$exit_x - 0.4}] [expr {-$rail_y + 1.0}]

# taps beside the level-select rows, which are too far from the rails for latch-up
rail -23.0 [expr {$qdac_y + 5.15}] 23.0 [expr {$qdac_y + 5.65}] psubstratepdiff psubstratepcontact
rail -23.0 [expr {-$qdac_y - 5.65}] 23.0 [expr {-$qdac_y - 5.15}] nsubstratendiff nsubstratencontact
rect nwell -26.0 [expr {-$qdac_y - 6.4}] 26.0 [expr {-$switch_y - 7.0}]

set x [expr {$exit_x - 2.5}]
via1 $x -$rail_y
vline metal2 $x -$rail_y $track(-1,vdd)
via2 $x $track(-1,vdd)
lappend track_reach(-1,vdd) $x

# LEVEL SELECT AND LEGS
# Each row at the far side of the band's tracks: the switch of a sub-string on its side of the
# centre, the mid-level switches next to the centre, the legs further out.
set level_switches {
    1 {xqdac_p_mn sky130_fd_pr__nfet_01v8_lvt 4 0.15 1 vmid dac_p sel2 -6
       xqdac_n_hn sky130_fd_pr__nfet_01v8_lvt 6 0.15 2 hn dac_n sel3 -10
       xqdac_p_hn sky130_fd_pr__nfet_01v8_lvt 6 0.15 2 hn dac_p sel1 -17
       xqdac_n_mn sky130_fd_pr__nfet_01v8_lvt 4 0.15 1 vmid dac_n sel2 6
       xqdac_p_tn sky130_fd_pr__nfet_01v8 8 0.15 1 tn dac_p sel0 10
       xqdac_n_tn sky130_fd_pr__nfet_01v8 8 0.15 1 tn dac_n sel4 14}
    -1 {xqdac_p_mp sky130_fd_pr__pfet_01v8_lvt 8 0.35 1 vmid dac_p sel2_b -6
        xqdac_p_tp sky130_fd_pr__pfet_01v8 8 0.15 2 tp dac_p sel4_b -10
        xqdac_n_tp sky130_fd_pr__pfet_01v8 8 0.15 2 tp dac_n sel0_b -17
        xqdac_n_mp sky130_fd_pr__pfet_01v8_lvt 8 0.35 1 vmid dac_n sel2_b 6
        xqdac_p_hp sky130_fd_pr__pfet_01v8_lvt 8 0.35 3 hp dac_p sel3_b 10
        xqdac_n_hp sky130_fd_pr__pfet_01v8_lvt 8 0.35 3 hp dac_n sel1_b 18.5}
}
foreach {side list} $level_switches {
    foreach {name gen w l fingers common out gate x} $list {
        for {set f 0} {$f < $fingers} {incr f} {
            set fx [expr {$x + ($x < 0 ? -2.5 : 2.5) * $f}]
            switch_finger $gen $w $l $fx [expr {$side * $qdac_y}] [expr {-$side}] $common $out $gate $side
        }
    }
}

# legs: name, x, half, the port or track at the inner head
set legs {
    xlth1 40 1 th1   xlth0 -40 1 th0
    xlvmid -40 -1 vmid   xlvcmi 40 -1 vcmi   xlth3 -60 -1 th3   xlth2 60 -1 th2
}
foreach {name x side port} $legs {
    lassign $leg($name) output node w l
    set y [expr {$side * $qdac_y}]
    resistor $name $w $l $x $y
    set node [string range $node 1 end]
    set outer [expr {$y + $side * [head $l]}]
    set inner [expr {$y - $side * [head $l]}]
    stack $x $outer 2
    vline metal2 $x $outer [node_track $node]
    via2 $x [node_track $node]
    reach $node $x
    if {$port eq "vmid"} {
        stack $x $inner 2
        vline metal2 $x $inner $track($side,vmid)
        via2 $x $track($side,vmid)
        lappend track_reach($side,vmid) $x
    } else {
        tag $port metal1 [expr {$x - 1}] [expr {$inner - 0.5}] [expr {$x + 1}] [expr {$inner + 0.5}]
    }
}

# outputs and mid level between the halves, down the gap between the blocks
foreach net {dac_p dac_n vmid} x {-2.0 0.0 2.0} {
    vline metal2 $x $track(-1,$net) $track(1,$net)
    foreach side {1 -1} {
        via2 $x $track($side,$net)
        lappend track_reach($side,$net) $x
    }
}

# TRACKS AND LABELS
# Gate tracks run out to the left side, where their ports are labelled.
foreach node [array names node_reach] {
    set xs [lsort -real $node_reach($node)]
    set t [node_track $node]
    hline metal3 $t [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] 0.16
}
foreach key [array names track_reach] {
    lassign [split $key ,] side net
    set xs [lsort -real $track_reach($key)]
    set t $track($side,$net)
    set x1 [expr {[lindex $xs 0] - 0.2}]
    set x2 [expr {[lindex $xs end] + 0.2}]
    set outside [regexp {^(trim|sel|pd|vdd)} $net]
    if {$outside} {set x1 [expr {-$port_x}]}
    hline metal3 $t $x1 $x2 0.2
    if {$outside || ($side == 1 && $net in {dac_p dac_n vmid})} {
        tag $net metal3 $x1 [expr {$t - 0.2}] [expr {$x1 + 0.3}] [expr {$t + 0.2}]
    }
}

# OUTPUT
set placement [open $placement_file w]
puts $placement "# resistor body centres in um, cell coordinates"
puts $placement [join $placed \n]
close $placement

select top cell
set bounds [lmap v [box values] {expr {$v * 0.005}}]
puts "string_dac bounding box: $bounds um"
file mkdir [file dirname $gds_file]
gds write $gds_file
quit -noprompt
