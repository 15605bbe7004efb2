# opal_bandgap_core from the kit's device generators, run by make from the project root

set out build/gds/opal_bandgap_core.gds
set pitch 3.33

# drawing helpers, coordinates in um

proc grid {value} { return [expr {round($value * 200.0)}] }

proc rect {layer x0 y0 x1 y1} {
    box values [grid [expr {min($x0, $x1)}]] [grid [expr {min($y0, $y1)}]] \
        [grid [expr {max($x0, $x1)}]] [grid [expr {max($y0, $y1)}]]
    paint $layer
}

proc pad {layer x y half} { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }

# a straight wire between two points on one axis
proc wire {layer x0 y0 x1 y1 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
        [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
}

proc via1 {x y} { pad m1 $x $y 0.3; pad m2 $x $y 0.3; pad via1 $x $y 0.2 }
proc via2 {x y} { pad m2 $x $y 0.35; pad m3 $x $y 0.35; pad via2 $x $y 0.25 }
proc stack {x y} { via1 $x $y; via2 $x $y }

proc place {cell name x y} {
    getcell $cell child 0 0 parent [expr {[grid $x] / 200.0}]um [expr {[grid $y] / 200.0}]um
    identify $name
}

# a generator cell made once, its instance removed, so that copies can be placed by centre
proc device {name args} {
    box values 0 0 0 0
    magic::gencell sky130::$name probe_device {*}$args
    set cell [instance list celldef probe_device]
    select cell probe_device
    delete
    select clear
    return $cell
}

proc port_label {name layer x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
    port make
}

proc net_label {name layer x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
}

cellname create opal_bandgap_core
load opal_bandgap_core
tech unlock *
snap internal

# devices
set bar [device sky130_fd_pr__res_high_po_2p85 w 2.85 l 46.21 nx 9 m 1 guard 1 viagl 100 viagr 100]
# R1's group shares its side rings with the groups beside it, whose ring contacts serve both
set r1 [device sky130_fd_pr__res_high_po_2p85 w 2.85 l 47.39 nx 3 m 1 guard 1]
set taps [device sky130_fd_pr__res_high_po_2p85 w 2.85 l 5.30 nx 18 m 1 guard 1 viagl 100 viagr 100]
set switch [device sky130_fd_pr__nfet_g5v0d10v5 w 1 l 0.5 nf 1 guard 1 botc 0]
set pair [device sky130_fd_pr__pfet_g5v0d10v5 w 42.5 l 20 nf 1 guard 1 botc 0 viagl 100]
set mirror [device sky130_fd_pr__nfet_g5v0d10v5 w 42.5 l 20 nf 1 guard 1 botc 0 viagl 100]
set pnp [device sky130_fd_pr__pnp_05v5_W3p40L3p40]

# ---------------------------------------------------------------- R2 bars and R1
# Positions 1 to 17 from the left: branch 1 (A) at 1 3 5 7 11 13 15 17, branch 2 (B) at the even ones, R1 at 9,
# so both strings share R1's centroid. Each group has a dummy bar at its outer ends.
place $bar bars_left 0 0
place $r1 bars_r1 20.63 0
place $bar bars_right 41.26 0

proc barx {position} {
    global pitch
    if {$position <= 8} { return [expr {($position - 4) * $pitch}] }
    if {$position == 9} { return 20.63 }
    return [expr {41.26 + ($position - 14) * $pitch}]
}

# head spans: the R1 group is 1.18 um longer
set head_in 23.08
set head_out 25.125
set r1_shift 0.59

proc head_y {position side} {
    global head_in head_out r1_shift
    set shift [expr {$position == 9 ? $r1_shift : 0.0}]
    set middle [expr {($head_in + $head_out) / 2.0 + $shift}]
    return [expr {$side eq "top" ? $middle : -$middle}]
}

# stub from a head to a met2 track
proc stub {position side track} {
    set x [barx $position]
    wire m1 $x [head_y $position $side] $x $track 0.5
    via1 $x $track
}

set t1 27.2
set t2 28.6
set t3 30.0
set b1 -27.2
set b2 -28.6
set b3 -30.0

# top: A2 A4 A6 on t1, B2 B4 B6 on t2, B node on t3
foreach {left right track} {3 5 t1  7 11 t1  13 15 t1  4 6 t2  8 10 t2  12 14 t2} {
    set y [set $track]
    stub $left top $y
    stub $right top $y
    wire m2 [barx $left] $y [barx $right] $y 0.5
}
stub 1 top $t1
stub 2 top $t3
stub 9 top $t3

# bottom: A1 A3 A5 A7 on b1, B1 B3 B5 B7 on b2, E8 from R1 on b3
foreach {left right track} {1 3 b1  5 7 b1  11 13 b1  15 17 b1  2 4 b2  6 8 b2  10 12 b2  14 16 b2} {
    set y [set $track]
    stub $left bottom $y
    stub $right bottom $y
    wire m2 [barx $left] $y [barx $right] $y 0.5
}
stub 9 bottom $b3

# dummy bars tied at both heads to the ring beside them
foreach {x ring} {-13.32 -15.31  17.30 15.31  23.96 25.95  54.58 56.57} {
    set shift [expr {abs($x - 20.63) < 4.0 ? $r1_shift : 0.0}]
    foreach sign {1 -1} {
        set y0 [expr {$sign * ($head_in + $shift)}]
        set y1 [expr {$sign * ($head_out + $shift)}]
        rect m1 $ring $y0 $x $y1
    }
}

# ---------------------------------------------------------------- tap rows
# Row B (branch 2) above the bars, row A (branch 1, the TRIM_REF taps) above it, sharing a ring.
set row_x 22.945
set row_b_y 37.0
set row_a_y 47.59
set tap_in 2.625
set tap_out 4.67
place $taps taps_b $row_x $row_b_y
place $taps taps_a $row_x $row_a_y

proc tapx {index} { global row_x pitch; return [expr {$row_x + ($index - 8.5) * $pitch}] }

proc tap_head {row_y side} {
    global tap_in tap_out
    set middle [expr {($tap_in + $tap_out) / 2.0}]
    return [expr {$side eq "top" ? $row_y + $middle : $row_y - $middle}]
}

# join the heads of two neighbouring bars
proc bridge {row_y side left} {
    global tap_in tap_out
    set x0 [expr {[tapx $left] - 1.405}]
    set x1 [expr {[tapx [expr {$left + 1}]] + 1.405}]
    if {$side eq "top"} {
        rect m1 $x0 [expr {$row_y + $tap_in}] $x1 [expr {$row_y + $tap_out}]
    } else {
        rect m1 $x0 [expr {$row_y - $tap_out}] $x1 [expr {$row_y - $tap_in}]
    }
}

# row B: U0 at bar 16 bottom, VBG at bar 1 bottom
for {set left 1} {$left < 16} {incr left} {
    bridge $row_b_y [expr {$left % 2 ? "top" : "bottom"}] $left
}
# row A: VBG at bar 1 bottom, T15 to T1 alternating top and bottom, T0 at bar 16 bottom
for {set left 1} {$left < 16} {incr left} {
    bridge $row_a_y [expr {$left % 2 ? "top" : "bottom"}] $left
}

# dummies at both ends of both rows
foreach row_y [list $row_b_y $row_a_y] {
    foreach {index ring} [list 0 [expr {$row_x - 30.295}] 17 [expr {$row_x + 30.295}]] {
        foreach sign {1 -1} {
            rect m1 $ring [expr {$row_y + $sign * $tap_in}] [tapx $index] [expr {$row_y + $sign * $tap_out}]
        }
    }
}

# ring sides of the two rows as one strip
foreach ring [list [expr {$row_x - 30.295}] [expr {$row_x + 30.295}]] {
    rect m1 [expr {$ring - 0.115}] [expr {$row_b_y - 5.2}] [expr {$ring + 0.115}] [expr {$row_a_y + 5.2}]
}

# U0 straight up from bar 16 of the array to bar 16 of row B
wire m1 [barx 16] [head_y 16 top] [barx 16] [tap_head $row_b_y bottom] 0.5

# VBG joins bar 1 of both rows
set vbg_x [expr {[tapx 1] - 0.7}]
stack $vbg_x [tap_head $row_a_y bottom]
stack $vbg_x [tap_head $row_b_y bottom]
wire m3 $vbg_x [tap_head $row_b_y bottom] $vbg_x [tap_head $row_a_y bottom] 0.6

# ---------------------------------------------------------------- TRIM_REF selector
set level_y {57.5 63.7 69.9 76.1}
set sd 0.395
set stripe_low -0.655
set gate_top 0.735

# level-1 switch for tap k sits above its junction; pairs (T2m+1 left, T2m right) share the drain
proc tap_switch_x {k} { global row_x pitch; return [expr {$row_x + (8 - $k) * $pitch}] }

# one level: sources at the given x, left device of each pair first; returns the drain joins
proc selector_level {level sources gates} {
    global switch level_y sd
    set y [lindex $level_y $level]
    set joins {}
    foreach {left right} $sources {gate_left gate_right} $gates {
        set x_left [expr {$left + $sd}]
        set x_right [expr {$right - $sd}]
        place $switch sw_${level}_[llength $joins] $x_left $y
        place $switch sw_${level}_[llength $joins]b $x_right $y
        set drain_y [expr {$y - 0.3}]
        rect m1 [expr {$x_left + $sd - 0.115}] [expr {$drain_y - 0.2}] [expr {$x_right - $sd + 0.115}] [expr {$drain_y + 0.2}]
        set middle [expr {($left + $right) / 2.0}]
        lappend joins $middle
        gate_stub $level $x_left $gate_left
        gate_stub $level $x_right $gate_right
    }
    return $joins
}

# gate contact up to one of the two buses above the level
proc gate_stub {level x bus} {
    global level_y gate_top
    set y [lindex $level_y $level]
    set bus_y [expr {$y + ($bus ? 3.4 : 2.4)}]
    wire m1 $x [expr {$y + $gate_top - 0.1}] $x $bus_y 0.3
    via1 $x $bus_y
}

# riser from a drain join up to the source stripe of the next level
proc riser {level x} {
    global level_y stripe_low
    set y0 [expr {[lindex $level_y $level] - 0.3}]
    set y1 [expr {[lindex $level_y [expr {$level + 1}]] + $stripe_low + 0.1}]
    wire m1 $x $y0 $x $y1 0.3
}

# level 1: gate bus 0 is TRxB, bus 1 is TRx
set sources {}
set gates {}
for {set m 7} {$m >= 0} {incr m -1} {
    set odd [expr {2 * $m + 1}]
    set even [expr {2 * $m}]
    lappend sources [expr {[tap_switch_x $odd] - $sd}] [expr {[tap_switch_x $even] + $sd}]
    lappend gates 1 0
}
set s1 [selector_level 0 $sources $gates]

# taps into the level-1 sources
set first_y [lindex $level_y 0]
set landing [expr {$first_y - 3.3}]
for {set k 1} {$k <= 15} {incr k} {
    set x [tap_switch_x $k]
    if {$k % 2} {
        # odd taps: junctions on the top side of row A, straight up into the left stripe
        set source [expr {$x - $sd}]
        wire m1 $source [tap_head $row_a_y top] $source [expr {$first_y + $stripe_low + 0.1}] 0.3
    } else {
        # even taps: junctions on the bottom side, over row A on met3
        set source [expr {$x + $sd}]
        stack $source [tap_head $row_a_y bottom]
        wire m3 $source [tap_head $row_a_y bottom] $source $landing 0.6
        stack $source $landing
        wire m1 $source $landing $source [expr {$first_y + $stripe_low + 0.1}] 0.3
    }
}

# T0 from bar 17 of the array: into bar 16 of row A and the T0 switch
set t0_x [barx 17]
set t0_source [expr {[tap_switch_x 0] + $sd}]
stack $t0_x [head_y 17 top]
wire m3 $t0_x [head_y 17 top] $t0_x $landing 0.6
set t0_row [tap_head $row_a_y bottom]
via2 $t0_x $t0_row
wire m2 $t0_x $t0_row [tapx 16] $t0_row 0.5
via1 [tapx 16] $t0_row
stack $t0_x $landing
wire m1 $t0_x $landing $t0_source $landing 0.5
wire m1 $t0_source $landing $t0_source [expr {$first_y + $stripe_low + 0.1}] 0.3

# levels 2 to 4, joins in rising x
foreach join $s1 { riser 0 $join }
set s2 [selector_level 1 $s1 {1 0 1 0 1 0 1 0}]
foreach join $s2 { riser 1 $join }
set s3 [selector_level 2 $s2 {1 0 1 0}]
foreach join $s3 { riser 2 $join }
set vtap [selector_level 3 $s3 {1 0}]
set top_y [expr {[lindex $level_y 3] + 5.0}]
wire m1 $vtap [expr {[lindex $level_y 3] - 0.3}] $vtap $top_y 0.3
via1 $vtap $top_y
wire m2 $vtap $top_y [expr {$vtap + 2.0}] $top_y 0.4
port_label VTAP m2 [expr {$vtap + 1.5}] $top_y

# gate buses, TRxB below TRx, ports at the left end
set bus_left -3.0
set bus_right 52.0
foreach level {0 1 2 3} {
    set y [lindex $level_y $level]
    foreach bus {0 1} name [list TR${level}B TR${level}] {
        set bus_y [expr {$y + ($bus ? 3.4 : 2.4)}]
        wire m2 $bus_left $bus_y $bus_right $bus_y 0.4
        port_label $name m2 [expr {$bus_left + 0.3}] $bus_y
    }
}

# ---------------------------------------------------------------- pnp array
# 3 x 3 at the kit cell's own pitch, Q1 in the centre, in a ring of dummies whose emitters are tied to the
# base. Every base is tied to the collector ring of its cell.
set q_x -35.5
set q_step 6.44
set q_half 3.35
for {set i -2} {$i <= 2} {incr i} {
    for {set j -2} {$j <= 2} {incr j} {
        set x0 [expr {$q_x - $q_half + $i * $q_step}]
        set y0 [expr {-$q_half + $j * $q_step}]
        place $pnp q_[expr {$i + 2}]_[expr {$j + 2}] $x0 $y0
        set dummy [expr {abs($i) == 2 || abs($j) == 2}]
        set inner [expr {$dummy ? 0.6 : 0.0}]
        foreach {bx0 bx1} [list 0.3 [expr {1.2 + $inner}] [expr {5.5 - $inner}] 6.4] {
            rect li [expr {$x0 + $bx0}] [expr {$y0 + 3.1}] [expr {$x0 + $bx1}] [expr {$y0 + 3.6}]
        }
    }
}

# E8: a met2 ring through the eight outer emitters
set ring_width 1.2
foreach {x0 y0 x1 y1} [list -1 -1 1 -1  -1 1 1 1  -1 -1 -1 1  1 -1 1 1] {
    wire m2 [expr {$q_x + $x0 * $q_step}] [expr {$y0 * $q_step}] [expr {$q_x + $x1 * $q_step}] [expr {$y1 * $q_step}] $ring_width
}
foreach {i j} {-1 -1  0 -1  1 -1  -1 0  1 0  -1 1  0 1  1 1} {
    pad m1 [expr {$q_x + $i * $q_step}] [expr {$j * $q_step}] 0.6
    pad via1 [expr {$q_x + $i * $q_step}] [expr {$j * $q_step}] 0.5
}

# E8 from R1's lower head
set e8_x [expr {$q_x + $q_step}]
wire m2 [barx 9] $b3 $e8_x $b3 0.5
wire m2 $e8_x $b3 $e8_x [expr {-$q_step}] 0.5

# A: from Q1's emitter on met3, and from bar 1 on t1 towards the input pair
set a_x -54.3
set b_x -55.7
stack $q_x 0
wire m3 $q_x 0 $q_x $t1 0.6
via2 $q_x $t1
wire m2 [barx 1] $t1 $a_x $t1 0.5
via2 $a_x $t1
net_label A m2 -12.0 $t1

# B: R1's upper head and bar 2 on t3
wire m2 [barx 9] $t3 $b_x $t3 0.5
via2 $b_x $t3
net_label B m2 -12.0 $t3

# ---------------------------------------------------------------- input pair and mirror
# ABBA in one row each, 42.5 um fingers; every device mirrored about the row centre
# the mirror row is spread by 1 um, because its shared rings would put the HVNTM of two units too close
set unit 21.63
set mirror_unit 22.63
set ota_x -103.0
set pair_y 24.0
set mirror_y -22.5
set stripe 10.145
set da_x -58.5
set vo_x -57.1

proc unit_x {index {row pair}} {
    global ota_x unit mirror_unit
    set step [expr {$row eq "pair" ? $unit : $mirror_unit}]
    return [expr {$ota_x + ($index - 1.5) * $step}]
}

# stripe x of a unit: its source and drain
proc unit_stripe {index role {row pair}} {
    global stripe
    set x [unit_x $index $row]
    set left [expr {$index < 2 ? $role eq "source" : $role eq "drain"}]
    return [expr {$left ? $x - $stripe : $x + $stripe}]
}

proc stripe_via {x y} {
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.4}] [expr {$x + 0.2}] [expr {$y + 0.4}]
    via1 $x $y
}

for {set index 0} {$index < 4} {incr index} {
    place $pair pair_$index [unit_x $index] $pair_y
    place $mirror mirror_$index [unit_x $index mirror] $mirror_y
}

# pair: XMP11 (gate A, drain DA) at the ends, XMP12 (gate B, drain VO) in the middle, sources and well on TAIL
set tail_y [expr {$pair_y + 12.0}]
set pair_da_y $pair_y
set pair_vo_y [expr {$pair_y - 12.0}]
set ring_left [expr {[unit_x 0] - $unit / 2.0}]
wire m2 [unit_stripe 0 source] $tail_y [unit_stripe 3 source] $tail_y 0.6
rect m1 [expr {$ring_left - 0.115}] [expr {$tail_y - 0.3}] [unit_stripe 0 source] [expr {$tail_y + 0.3}]
wire m2 [unit_stripe 0 drain] $pair_da_y $da_x $pair_da_y 0.6
wire m2 [unit_stripe 1 drain] $pair_vo_y $vo_x $pair_vo_y 0.6
foreach index {0 1 2 3} {
    stripe_via [unit_stripe $index source] $tail_y
}
foreach index {0 3} { stripe_via [unit_stripe $index drain] $pair_da_y }
foreach index {1 2} { stripe_via [unit_stripe $index drain] $pair_vo_y }
port_label TAIL m2 [expr {$ring_left + 1.0}] $tail_y

# pair gates to the A and B buses above the row
set gate_pad [expr {$pair_y + 21.39}]
set bus_a [expr {$pair_y + 23.6}]
set bus_b [expr {$pair_y + 25.0}]
foreach index {0 1 2 3} bus [list $bus_a $bus_b $bus_b $bus_a] {
    wire m1 [unit_x $index] $gate_pad [unit_x $index] $bus 0.4
    via1 [unit_x $index] $bus
}
wire m2 [unit_x 0] $bus_a $a_x $bus_a 0.5
wire m2 [unit_x 1] $bus_b $b_x $bus_b 0.5
via2 $a_x $bus_a
via2 $b_x $bus_b
wire m3 $a_x $t1 $a_x $bus_a 0.6
wire m3 $b_x $t3 $b_x $bus_b 0.6

# mirror: XMN1 (drain and gates on DA) at the ends, XMN2 (drain VO) in the middle, sources on VSS
set m_vo_y [expr {$mirror_y + 12.0}]
set m_da_y $mirror_y
set vss_y [expr {$mirror_y - 12.0}]
set vss_x -18.0
set m_ring_left [expr {[unit_x 0 mirror] - $unit / 2.0}]
wire m2 [unit_stripe 0 source mirror] $vss_y $vss_x $vss_y 0.6
rect m1 [expr {$m_ring_left - 0.115}] [expr {$vss_y - 0.3}] [unit_stripe 0 source mirror] [expr {$vss_y + 0.3}]
wire m2 [unit_stripe 0 drain mirror] $m_da_y $da_x $m_da_y 0.6
wire m2 [unit_stripe 1 drain mirror] $m_vo_y $vo_x $m_vo_y 0.6
foreach index {0 1 2 3} {
    stripe_via [unit_stripe $index source mirror] $vss_y
}
foreach index {0 3} { stripe_via [unit_stripe $index drain mirror] $m_da_y }
foreach index {1 2} { stripe_via [unit_stripe $index drain mirror] $m_vo_y }

set m_gate_pad [expr {$mirror_y + 21.37}]
set m_gate_bus [expr {$mirror_y + 23.1}]
foreach index {0 1 2 3} {
    wire m1 [unit_x $index mirror] $m_gate_pad [unit_x $index mirror] $m_gate_bus 0.4
    via1 [unit_x $index mirror] $m_gate_bus
}
wire m2 [unit_x 0 mirror] $m_gate_bus $da_x $m_gate_bus 0.6

# DA and VO between the rows
foreach y [list $pair_da_y $m_gate_bus $m_da_y] { via2 $da_x $y }
wire m3 $da_x $pair_da_y $da_x $m_da_y 0.6
foreach y [list $pair_vo_y $m_vo_y] { via2 $vo_x $y }
wire m3 $vo_x $pair_vo_y $vo_x $m_vo_y 0.6
port_label VO m3 $vo_x 0.0

# ---------------------------------------------------------------- VSS
# a met3 spine joins the rings of the bars, the tap rows and the mirror
set vss_top 47.0
wire m3 $vss_x $vss_y $vss_x $vss_top 0.8
via2 $vss_x $vss_y
foreach {ring y} [list -15.31 0.0 [expr {$row_x - 30.295}] $vss_top] {
    pad m1 $ring $y 0.3
    via1 $ring $y
    wire m2 $ring $y $vss_x $y 0.6
    via2 $vss_x $y
}
port_label VSS m3 $vss_x 20.0
port_label VBG m3 $vbg_x 38.5

# ---------------------------------------------------------------- output
select top cell
file mkdir [file dirname $out]
gds write $out
quit -noprompt
