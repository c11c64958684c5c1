set out build/gds/ota.gds

source layout/common.tcl

# NETS AND TRACKS
# Every net has one metal3 track in a channel between the NMOS row and the PMOS row. The NMOS
# row and the zero resistors reach their tracks on metal2 from below, the PMOS row and the
# capacitors on metal4 from above, so vertical wires of different nets never cross.
# The p and n nets of a pair lie on adjacent tracks between two vss tracks, so any other track
# couples to both sides of the pair alike. The outputs sit at the bottom of the channel and the
# feedback plates at the top, which keeps the drops of a feedback switch's two sides short where
# they run side by side: the output swing then moves the held plates of the other integrator less.
set lower_pairs {
    outp outn   inpi inni   xp xn   zp zn   sum1p sum1n   sum2p sum2n
    csap csan   csab csab2   csbp csbn   csbb csbb2
}
set singles {vbn pd tail vcmr cmfb vmid p1e p1e_b p2e p2e_b p1 p1_b p2 p2_b ib vcp pd_b vdd}
set upper_pairs {cf1p cf1n   cf2p cf2n}
set pairs [concat $lower_pairs $upper_pairs]
set nets vss
foreach {p n} $lower_pairs {lappend nets $p $n shield[llength $nets]}
set nets [concat $nets $singles shield[llength $nets]]
foreach {p n} $upper_pairs {lappend nets $p $n shield[llength $nets]}
set pitch 0.8
set channel 4.2
set i 0
foreach net $nets {
    set track($net) [expr {$channel + $pitch * $i}]
    set reach($net) {}
    incr i
}
set top_track [expr {$channel + $pitch * ([llength $nets] - 1)}]
set upper [expr {$top_track + 4.4}]

# a vertical line from (x, y) to the net's track: metal2 up from the NMOS row, metal4 down from above
proc drop {net x y layer} {
    global track reach
    set t $track($net)
    if {$layer eq "metal2"} {
        rect metal2 [expr {$x - 0.07}] $y [expr {$x + 0.07}] $t
        via2 $x $t
    } else {
        rect metal4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $t
        via3 $x $t
    }
    lappend reach($net) $x
}

# stack from metal2 to metal4, its metal3 stretched away from the neighbour below or above
proc stack {x y {toward 1}} {
    via2 $x $y
    via3 $x $y
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19 * $toward}] [expr {$x + 0.19}] [expr {$y + 0.45 * $toward}]
}

# FENCES
# A grounded vertical wire on each side of a switch keeps its drops from coupling to the next
# switch's, which no order of the switches could make the same for the p and n sides. Metal2
# from the substrate rail in the NMOS row, metal4 from the well rail in the PMOS row, whose
# drops are drawn closer to the gate to leave room for it.
set fences(lower) {}
set fences(upper) {}
proc fence {row x} {
    global upper top_track channel fences
    foreach other [lindex [array get fences $row] 1] {
        if {abs($other - $x) < 1.0} {return}
    }
    lappend fences($row) $x
    if {$row eq "lower"} {
        via1 $x -3.7
        rect metal2 [expr {$x - 0.07}] -3.7 [expr {$x + 0.07}] [expr {$top_track + 0.2}]
    } else {
        set y [expr {$upper + 3.7}]
        via1 $x $y
        stack $x $y
        rect metal4 [expr {$x - 0.15}] [expr {$channel - 0.2}] [expr {$x + 0.15}] $y
    }
}

# TRANSISTORS
# nets: one per diffusion column from the left, then the gate. A short-channel device
# with one finger has its columns 0.44 um apart, so both columns jog out on metal2 first.
set cursor(lower) 2.0
set cursor(upper) 2.0
proc mos {row gen w l nf columns gate {tap first}} {
    global cursor upper
    set cell [device $gen [list w $w l $l nf $nf guard 0]]
    set spacing [expr {$l + 0.29}]
    set pmos [string match *pfet* $gen]
    set gy [expr {$w / 2.0 + ($pmos ? 0.32 : 0.275)}]
    set short [expr {$nf == 1 && $l < 0.5}]
    if {$short} {
        set cx [expr {$cursor($row) + 0.75}]
        set out [expr {$row eq "upper" ? 0.62 : 0.75}]
        set lines [list [expr {$cx - $out}] [expr {$cx + $out}]]
        set next [expr {$cx + 1.75}]
        fence $row [expr {$cx - 1.25}]
        fence $row [expr {$cx + 1.25}]
    } else {
        set cx [expr {$cursor($row) + $nf * $spacing / 2.0}]
        set next [expr {$cx + $nf * $spacing / 2.0 + 1.0}]
    }
    set cursor($row) $next
    if {$row eq "lower"} {set cy 0.0; set layer metal2; set gy [expr {$cy + $gy}]} \
    else {set cy $upper; set layer metal4; set gy [expr {$cy - $gy}]}
    place $cell $cx $cy

    # source and drain columns
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$cx + ($k - $nf / 2.0) * $spacing}]
        via1 $x $cy
        set net [lindex $columns $k]
        if {$short} {
            set line [lindex $lines $k]
            set h [expr {$row eq "upper" ? 0.185 : 0.07}]
            rect metal2 $x [expr {$cy - $h}] $line [expr {$cy + $h}]
            pad metal2 $line $cy 0.07 0.07
            set x $line
        }
        if {$row eq "upper"} {stack $x $cy}
        drop $net $x $cy $layer
    }

    # gate, strapped across the fingers on the pads facing the channel
    set x0 [expr {$cx - $nf * $spacing / 2.0 + $spacing / 2.0}]
    set x1 [expr {$cx + $nf * $spacing / 2.0 - $spacing / 2.0}]
    set half [expr {$l < 0.5 ? 0.145 : $l / 2.0 - 0.02}]
    rect metal1 [expr {$x0 - $half}] [expr {$gy - 0.115}] [expr {$x1 + $half}] [expr {$gy + 0.115}]
    set xg [expr {$tap eq "last" ? $x1 : $x0}]
    via1 $xg $gy 1
    if {$row eq "upper"} {stack $xg $gy -1}
    drop $gate $xg $gy $layer

    # the pad left unused on a short gate is below the minimum metal1 area
    if {$l < 0.5} {pad metal1 $x0 [expr {2 * $cy - $gy}] 0.2 0.115}
    return $cx
}

proc gap {row d} {global cursor; set cursor($row) [expr {$cursor($row) + $d}]}

set nlvt sky130_fd_pr__nfet_01v8_lvt
set plvt sky130_fd_pr__pfet_01v8_lvt
set nstd sky130_fd_pr__nfet_01v8
set pstd sky130_fd_pr__pfet_01v8

load ota
box values 0 0 0 0

# NMOS ROW
set start(lower) $cursor(lower)
gap lower 1.5
mos lower $nstd 4 1 1 {vss vbn} vbn
mos lower $nstd 4 1 1 {vss vcmr} vcmr   ;# CMFB pair 4 um wide for gm, the diode a copy of the CMFB device
mos lower $nstd 4 1 1 {vss vcp} cmfb

# input pair, common centroid A B B A between dummies
mos lower $nlvt 4 1 1 {vss vss} vss
mos lower $nlvt 4 1 2 {tail xp tail} inpi
mos lower $nlvt 4 1 2 {tail xn tail} inni
mos lower $nlvt 4 1 2 {tail xn tail} inni
mos lower $nlvt 4 1 2 {tail xp tail} inpi
mos lower $nlvt 4 1 1 {vss vss} vss
mos lower $nstd 4 1 2 {vss tail vss} vbn

# second-stage sinks
mos lower $nstd 5 1 4 {vss outp vss outp vss} vbn
mos lower $nstd 5 1 4 {vss outn vss outn vss} vbn

# power-down clamps
gap lower 0.5
mos lower $nstd 1 0.15 1 {vss vbn} pd
mos lower $nstd 1 0.15 1 {vss vcmr} pd
mos lower $nstd 1 0.15 1 {vss cmfb} pd
gap lower 0.5

# transmission gates: a b on off width
set gates {
    csap vmid p1 p1_b 1   csan vmid p1 p1_b 1   csab vcmr p1 p1_b 1   csab2 vcmr p1 p1_b 1
    csap outp p2 p2_b 1   csan outn p2 p2_b 1   csab cmfb p2 p2_b 1   csab2 cmfb p2 p2_b 1
    csbp vmid p2 p2_b 1   csbn vmid p2 p2_b 1   csbb vcmr p2 p2_b 1   csbb2 vcmr p2 p2_b 1
    csbp outp p1 p1_b 1   csbn outn p1 p1_b 1   csbb cmfb p1 p1_b 1   csbb2 cmfb p1 p1_b 1
    sum1p inpi p1e p1e_b 4   sum1n inni p1e p1e_b 4   sum2p inpi p2e p2e_b 4   sum2n inni p2e p2e_b 4
    outp cf1p p1 p1_b 8   outn cf1n p1 p1_b 8   outp cf2p p2 p2_b 8   outn cf2n p2 p2_b 8
}
# The 8 um switches are drawn as two 4 um halves in parallel.
foreach {a b on off width} $gates {
    foreach part [expr {$width > 4 ? {4 4} : $width}] {
        mos lower $nlvt $part 0.15 1 [list $b $a] $on
    }
}
set end(lower) $cursor(lower)

# zero resistors, xp to zp and xn to zn, turned to lie along the row
gap lower 2.0
foreach {a b} {xp zp xn zn} {
    set cell [device sky130_fd_pr__res_high_po_1p41 {w 1.41 l 26 guard 0}]
    set cx [expr {$cursor(lower) + 15.0}]
    place $cell $cx 0 90
    via1 [expr {$cx - 14.0}] 0
    drop $a [expr {$cx - 14.0}] 0 metal2
    via1 [expr {$cx + 14.0}] 0
    drop $b [expr {$cx + 14.0}] 0 metal2
    set cursor(lower) [expr {$cx + 17.0}]
}

# PMOS ROW
set start(upper) $cursor(upper)
gap upper 1.5
mos upper $plvt 4 1 1 {vdd ib} ib
mos upper $plvt 4 1 1 {vdd vbn} ib
mos upper $plvt 1.6 1 1 {vdd vcmr} ib
mos upper $plvt 1.6 1 1 {vdd vcp} vcp

# first-stage loads, common centroid between dummies: fixed pair 1.7 um and CMFB pair 1.6 um, each in halves
# The fixed pair was 2.2 um, which left the CMFB share short of its diode's current and cmfb 28 mV under vcmr.
mos upper $plvt 1.1 1 1 {vdd vdd} vdd
mos upper $plvt 0.85 1 1 {vdd xp} ib
mos upper $plvt 0.8 1 1 {vdd xp} vcp
mos upper $plvt 0.85 1 1 {vdd xn} ib
mos upper $plvt 0.8 1 1 {vdd xn} vcp
mos upper $plvt 0.8 1 1 {vdd xn} vcp
mos upper $plvt 0.85 1 1 {vdd xn} ib
mos upper $plvt 0.8 1 1 {vdd xp} vcp
mos upper $plvt 0.85 1 1 {vdd xp} ib
mos upper $plvt 1.1 1 1 {vdd vdd} vdd

# second stage, each gate taken down at the finger next to the other side, so the two are mirror images
mos upper $plvt 5 1 4 {vdd outp vdd outp vdd} xp last
mos upper $plvt 5 1 4 {vdd outn vdd outn vdd} xn

# power-down clamps, standard threshold
gap upper 0.5
mos upper $pstd 1 0.15 1 {vdd ib} pd_b
mos upper $pstd 1 0.15 1 {vdd vcp} pd_b
mos upper $pstd 1 0.15 1 {vdd xp} pd_b
mos upper $pstd 1 0.15 1 {vdd xn} pd_b
gap upper 0.5

foreach {a b on off width} $gates {
    foreach part [expr {$width > 4 ? {4 4} : $width}] {
        mos upper $plvt $part 0.35 1 [list $b $a] $off
    }
}
set end(upper) $cursor(upper)

# CAPACITORS
# Top plate first. Each plate comes down on metal4: the top plate from its lower edge,
# the bottom plate from the via3 column the generator puts at its right side. A metal4 fence
# on the vss tracks each side of a capacitor keeps its bottom plate column from the next
# capacitor's top plate.
set caps {
    zp outp 22.4   zn outn 22.4
    outp cmfb 5.65   outn cmfb 5.65
    csap csab 5.65   csan csab2 5.65   csbp csbb 5.65   csbn csbb2 5.65
}
gap upper 3.0
set cap_fences {}
foreach {plate bottom size} $caps {
    set cell [device sky130_fd_pr__cap_mim_m3_1 [list w $size l $size]]
    set cx [expr {$cursor(upper) + $size / 2.0 + 1.0}]
    set cy [expr {$upper - 3.0 + $size / 2.0 + 0.2}]
    place $cell $cx $cy
    set low [expr {$cy - $size / 2.0}]
    drop $plate [expr {$cx - 0.73}] [expr {$low + 0.5}] metal4
    drop $bottom [expr {$cx + $size / 2.0 + 0.67}] [expr {$low - 0.1}] metal4
    foreach x [list [expr {$cx - $size / 2.0 - 1.4}] [expr {$cx + $size / 2.0 + 2.1}]] {
        set x [expr {round($x * 200.0) / 200.0}]
        rect metal4 [expr {$x - 0.15}] [expr {$channel - 0.2}] [expr {$x + 0.15}] [expr {$cy + $size / 2.0}]
        if {[lsearch -real $cap_fences $x] < 0} {lappend cap_fences $x}
    }
    set cursor(upper) [expr {$cx + $size / 2.0 + 2.5}]
}

# TAPS
# A substrate rail under the NMOS row and a well rail over the PMOS row, each taken to its track.
proc rail {x1 x2 y diff contact} {
    rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect viali [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect metal1 [expr {$x1 + 0.2}] [expr {$y - 0.16}] [expr {$x2 - 0.2}] [expr {$y + 0.16}]
}

set y [expr {-3.7}]
rail $start(lower) $end(lower) $y psubstratepdiff psubstratepcontact
via1 [expr {$start(lower) + 0.5}] $y
drop vss [expr {$start(lower) + 0.5}] $y metal2

set y [expr {$upper + 3.7}]
rect nwell [expr {$start(upper) - 0.5}] [expr {$upper - 3.4}] [expr {$end(upper) + 0.5}] [expr {$y + 0.6}]
rail $start(upper) $end(upper) $y nsubstratendiff nsubstratencontact
via1 [expr {$start(upper) + 0.5}] $y
stack [expr {$start(upper) + 0.5}] $y
drop vdd [expr {$start(upper) + 0.5}] $y metal4

# TRACKS AND LABELS
set ports {vdd vss sum1p sum1n sum2p sum2n outp outn cf1p cf1n cf2p cf2n p1e p1e_b p1 p1_b p2e p2e_b p2 p2_b vmid ib pd pd_b}
# The tracks of a pair span both its nets' reach, so both sides see the same shields and fences.
set partner [dict create]
foreach {p n} $pairs {dict set partner $p $n; dict set partner $n $p}
set shields [list $track(vss)]
set right 0.0
foreach net $nets {
    if {[string match shield* $net]} {
        lappend shields $track($net)
        continue
    }
    set xs [lsort -real $reach($net)]
    if {[dict exists $partner $net]} {set xs [lsort -real [concat $xs $reach([dict get $partner $net])]]}
    set x1 [expr {[lindex $xs 0] - 0.2}]
    set x2 [expr {[lindex $xs end] + 0.2}]
    set right [expr {max($right, $x2)}]
    set t $track($net)
    rect metal3 $x1 [expr {$t - 0.2}] $x2 [expr {$t + 0.2}]
    box [um $x1] [um [expr {$t - 0.2}]] [um [expr {$x1 + 0.3}]] [um [expr {$t + 0.2}]]
    label $net c metal3
    set position [lsearch $ports $net]
    if {$position >= 0} {port make [expr {$position + 1}]}
}

# vss shields along the whole channel, strapped on metal2 above the substrate rail's drop
foreach x $cap_fences {set right [expr {max($right, $x + 0.2)}]}
set x [expr {$start(lower) + 0.5}]
foreach t $shields {
    rect metal3 [expr {$x - 0.2}] [expr {$t - 0.2}] $right [expr {$t + 0.2}]
    via2 $x $t
}
rect metal2 [expr {$x - 0.07}] $track(vss) [expr {$x + 0.07}] [lindex $shields end]
foreach x $cap_fences {
    foreach t $shields {via3 $x $t}
}

# OUTPUT
select top cell
puts "ota bounding box: [box values]"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
