# tw_latch layout: the StrongARM latch of teawake with its hold stage.
#
# The kit's devices are placed with magic::gencell in rows centred on the
# latch's axis, x = 0. The input pair and the two cross-coupled pairs are
# common-centroid rows with dummies, and the reset switches, the decision
# detect and the hold stage's inputs are mirror-symmetric pairs. Each pair
# of nets (outp and outn, midp and midn, inp and inn) gets buses of equal
# span and metal3 spines at mirrored places. The kit's standard cells sit
# upside down in one row under the NMOS region, VGND up against its ring,
# with their pins dropped on metal2 to metal3 tracks that run out to the
# trunks.
#
# Run from the project root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tw_latch.tcl
# Writes build/layout/tw_latch.gds.

# Unit sizes in um. The kit generator's w is the width of one finger. The
# stripes of the input pair, the cross-coupled pairs and the out resets carry
# metal1 only on the half towards their bus, which takes stripe coupling off
# the mid and out nodes.
set pair          {w 6 l 1.5 nf 2 viasrc -50 viadrn -50}    ;# M1, M2 as four units a side
set pair_dummy    {w 6 l 1.5 nf 1 viasrc -50 viadrn -50}
set cross_p       {w 2 l 0.5 nf 1 viasrc -50 viadrn -50}    ;# M3, M4 as two units a side
set cross_n       {w 1 l 0.5 nf 1 viasrc -50 viadrn -50}    ;# M5, M6 as two units a side
set mid_reset     {w 0.42 l 0.15 nf 1}   ;# M7, M8
set out_reset     {w 2 l 1 nf 1 viasrc -50 viadrn -50}      ;# M9, M10
set tail_switch   {w 0.42 l 1 nf 1}   ;# MT
set precharge     {w 0.42 l 0.15 nf 1}   ;# M11
set detect        {w 0.42 l 0.5 nf 1}    ;# M12, M13
set hold          {w 1 l 0.15 nf 1}   ;# M14, M15, M16

set nfet    sky130_fd_pr__nfet_01v8
set pfet    sky130_fd_pr__pfet_01v8
set pfetlvt sky130_fd_pr__pfet_01v8_lvt

source layout/draw.tcl

# Trunks outside the rings, from the ring outwards, and spines inside them,
# placed once the rows are drawn.
set left_nets  {inp vdd lclk reset}
set right_nets {inn dec decb done tailgate pd}
set trunk_first 1.2
set pairs {outp outn midp midn inp inn}
set ports {vdd vss pd inp inn lclk dec}

set top tw_latch
load $top
select top cell
set regions [dict create]

# Standard cells, upside down: name, cell, pins {pin net} at the cell's own
# x and y. The nand3 output is taken on its upper drain strip, clear of C.
set cell_path $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
addpath $cell_path
set std_cells {
    {tapleft  tapvpwrvgnd_1 0.46 {}}
    {xenable  inv_1   1.38 {{0.445 1.19 pd} {0.905 1.19 enable}}}
    {xreset   nand2_1 1.38 {{1.145 1.19 lclk} {0.225 1.19 enable} {0.685 1.19 reset}}}
    {xtail    nand3_1 1.84 {{1.615 1.19 lclk} {1.155 1.19 enable} {0.235 1.19 done} {0.695 1.87 tailgate}}}
    {xdec     inv_1   1.38 {{0.445 1.19 decb} {0.905 1.19 dec}}}
    {xdecb    inv_1   1.38 {{0.445 1.19 dec} {0.905 1.19 decb}}}
    {tapright tapvpwrvgnd_1 0.46 {}}
}

# Metal3 tracks under the cells, lowest first. On each side a trunk nearer
# the ring has a higher track, so no track crosses another net's trunk.
set std_tracks {enable pd tailgate done reset decb lclk dec}
set track_pitch 0.8
set track_y [dict create]
set y 0.6
foreach n $std_tracks {
    dict set track_y $n $y
    set y [expr {$y + $track_pitch}]
}
set vpwr_y [expr {$y + 0.2}]
set vgnd_y [expr {$vpwr_y + 2.72}]

set row_width 0
foreach c $std_cells {set row_width [expr {$row_width + [lindex $c 2]}]}
set x [expr {-$row_width / 2.0}]
set std_pins {}
set tap_x {}
foreach c $std_cells {
    lassign $c name cell width pins
    box [on_grid $x]um [on_grid $vpwr_y]um [on_grid $x]um [on_grid $vpwr_y]um
    getcell sky130_fd_sc_hd__$cell
    identify $name
    select cell $name
    lassign [lmap v [select bbox] {magic::i2u $v}] b1 b2 b3 b4
    upsidedown
    # flipped about the middle of its outline
    set shift [on_grid [expr {$vpwr_y - ($b2 + $b4 - $vpwr_y - 2.72)}]]
    if {$shift > 0} {move n ${shift}um} elseif {$shift < 0} {move s [expr {-$shift}]um}
    select clear
    foreach p $pins {
        lassign $p u v net
        lappend std_pins [list $net [expr {$x + $u}] [expr {$vpwr_y + 2.72 - $v}]]
    }
    if {$cell eq "tapvpwrvgnd_1"} {lappend tap_x [expr {$x + $width / 2.0}]}
    set x [expr {$x + $width}]
}
set std_half [expr {$row_width / 2.0}]

# Pins dropped to their tracks
set track_span [dict create]
foreach p $std_pins {
    lassign $p net x y
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via1 $x $y
    set ty [dict get $track_y $net]
    rect m2 [expr {$x - 0.1}] $ty [expr {$x + 0.1}] $y
    via2 $x $ty
    dict lappend track_span $net $x
}

# VGND up to the NMOS ring, VPWR on metal3 to the vdd trunk
set level [expr {$vgnd_y + 1.2}]
rect m1 -$std_half $vgnd_y $std_half [expr {$level + 0.3}]
foreach x $tap_x {
    via1 $x $vpwr_y
    via2 $x $vpwr_y
}
dict set track_y vdd $vpwr_y
dict set track_span vdd $tap_x

# Bus order in a channel

# A channel stacks its buses in the order of their names. Each row names its
# stripe and gate nets rank/net, so a pair's buses nest about a supply or
# tail bus and each member of a pair has the same neighbours. The top bus of
# one channel would couple to the bottom bus of the next, which no order can
# make the same for both members of a pair, so stripes and gates get
# channels of their own with a wider gap between them, and the mids take
# the top of alternate channels.
set group_gap 1.5
proc flush {{gap ""}} {
    global level group_gap
    if {$gap eq ""} {set gap $group_gap}
    paired_channel {}
    set level [expr {$level + $gap}]
}
proc ranked {net order} {
    return "[lsearch -exact $order $net]/$net"
}
proc ranked_row {units stripes gates} {
    lmap u $units {
        lassign $u name model params even odd gate
        list $name $model $params [ranked $even $stripes] [ranked $odd $stripes] [ranked $gate $gates]
    }
}
proc ranked_gates {gates} {
    lmap n $gates {ranked $n $gates}
}

# Equal stubs

# A stub rising to its bus crosses only the buses below it, so in a 1-D stack
# one member of a pair would always cross more than the other. Where a
# channel holds a pair, every stripe stub is carried on in metal1 to the top
# bus of the channel, and every gate stub down to the bottom bus, so each
# stub crosses every bus and the pairs see the same crossings.
proc net_of {name} {
    return [lindex [split $name /] end]
}
proc holds_pair {names} {
    global pairs
    foreach n $names {
        if {[net_of $n] in $pairs} {return 1}
    }
    return 0
}
proc paired_channel {gates {tap ""}} {
    global pending buses level
    set stubs $pending
    set bottom $level
    channel $gates $tap
    set names [lsort -unique [lmap s $stubs {lindex $s 0}]]
    if {![holds_pair $names]} return
    set height [dict create]
    dict for {key b} $buses {
        lassign $b name y
        if {$y > $bottom && $y < $level && $name in $names} {dict set height $name $y}
    }
    set top [tcl::mathfunc::max {*}[dict values $height]]
    foreach s $stubs {
        lassign $s name x
        set y [dict get $height $name]
        if {$y < $top} {rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $top}
    }
}
proc paired_row {units} {
    global gate_bus unit_gap
    row $units
    set names [lsort -unique [lmap u $units {lindex $u 5}]]
    if {![holds_pair $names]} return
    set width 0
    foreach u $units {
        select cell [lindex $u 0]
        lassign [lmap v [select bbox] {magic::i2u $v}] x1 y1 x2 y2
        set width [expr {max($width, $x2 - $x1)}]
    }
    select clear
    set bottom [tcl::mathfunc::min {*}[lmap n $names {dict get $gate_bus $n}]]
    set n [llength $units]
    set i 0
    foreach u $units {
        set y [dict get $gate_bus [lindex $u 5]]
        set x [expr {($i - ($n - 1) / 2.0) * ($width + $unit_gap)}]
        if {$y > $bottom} {rect m1 [expr {$x - 0.115}] $bottom [expr {$x + 0.115}] $y}
        incr i
    }
}

# NMOS region

region_begin nmos vss

# Regenerative NMOS pair in ABBA with dummies outside, and beyond them the
# detect and hold devices, whose gates share the pair's out buses. M14 and
# M12 on outp are mirrored by M15 and M13 on outn, and a dummy mirrors M16.
# pd is low in operation, so outn sees its bus as outp sees the vss bus,
# and dec beside outp mirrors decb beside outn.
# The row takes the pitch of the PMOS cross-coupled row, so that the out
# spines pass both rows in the gaps between outn and outp stripes.
set gates {outn pd vss outp}
paired_channel [ranked_gates $gates] p
set unit_gap [expr {1.44 + 0.7 - 1.08}]
paired_row [ranked_row [list \
    [list M16 $nfet $hold vss dec pd] \
    [list M14 $nfet $hold vss decb outp] \
    [list M12 $nfet $detect vss done outp] \
    [list DCROSSN1 $nfet $cross_n vss vss vss] \
    [list M5A $nfet $cross_n vss outn outp] \
    [list M6A $nfet $cross_n outp vss outn] \
    [list M6B $nfet $cross_n vss outp outn] \
    [list M5B $nfet $cross_n outn vss outp] \
    [list DCROSSN2 $nfet $cross_n vss vss vss] \
    [list M13 $nfet $detect done vss outn] \
    [list M15 $nfet $hold dec vss outn] \
    [list DHOLD $nfet $hold vss vss vss]] {done decb outn vss outp dec} $gates]
set unit_gap 0.7
paired_channel {}
flush

# Reset switches, mirror symmetric, on top so that the mid nodes stop here
paired_channel [ranked_gates {reset}]
paired_row [ranked_row [list \
    [list M9 $nfet $out_reset vss outn reset] \
    [list M7 $nfet $mid_reset vss midn reset] \
    [list M8 $nfet $mid_reset midp vss reset] \
    [list M10 $nfet $out_reset outp vss reset]] {midp outp vss outn midn} {reset}]
paired_channel {} p
region_end

# PMOS region

region_begin pmos vdd

# Regenerative PMOS pair: ABBA, dummies outside, outn facing outp and midp
# facing midp
set gates {outn vdd outp}
paired_channel [ranked_gates $gates] n
paired_row [ranked_row [list \
    [list DCROSSP1 $pfet $cross_p vdd vdd vdd] \
    [list M3A $pfet $cross_p midn outn outp] \
    [list M4A $pfet $cross_p outp midp outn] \
    [list M4B $pfet $cross_p midp outp outn] \
    [list M3B $pfet $cross_p outn midn outp] \
    [list DCROSSP2 $pfet $cross_p vdd vdd vdd]] {midp outp vdd outn midn} $gates]
flush

# Input pair: ABBA over BAAB, dummies on tail outside. The upper row is
# drawn upside down, so both rows' drains meet in one channel between them
# and the mid nodes go no higher. Each row keeps its own buses there, the
# lower row's under the upper row's, since a stub from below and one from
# above at the same place must not overlap. A bare vdd bus parts the two
# sets, and each set has a mid bus at its outer edge, midp in the lower set
# and midn in the upper. The channel's pitch of 0.8 um keeps the mid buses
# further from the tail buses.
set count [dict create 1 0 2 0]
set dummies 0
set stripes {midp tail midn}
set pair_rows {}
foreach pattern {{1 2 2 1} {2 1 1 2}} {
    set r [list [list DPAIR[incr dummies] $pfetlvt $pair_dummy tail tail tail]]
    foreach device $pattern {
        dict incr count $device
        set unit M$device[string index ABCD [expr {[dict get $count $device] - 1}]]
        if {$device == 1} {
            lappend r [list $unit $pfetlvt $pair tail midn inp]
        } else {
            lappend r [list $unit $pfetlvt $pair tail midp inn]
        }
    }
    lappend r [list DPAIR[incr dummies] $pfetlvt $pair_dummy tail tail tail]
    lappend pair_rows $r
}
set gates {inp tail inn}
paired_channel [ranked_gates $gates]
paired_row [ranked_row [lindex $pair_rows 0] $stripes $gates]
set bus_pitch 0.8
paired_channel {}
set level [expr {$level - 0.15}]
channel [ranked_gates {midp tail midn}] "" 1
set bus_pitch 0.5
set gates {inp tail inn}
row_flipped [ranked_row [lindex $pair_rows 1] $stripes $gates] 1
paired_channel {} n
flush 4.0

# Tail switch on the axis, precharge beside it
set gates {vdd tailgate lclk}
paired_channel [ranked_gates $gates]
paired_row [ranked_row [list \
    [list DTAIL $pfet $tail_switch vdd vdd vdd] \
    [list MT $pfet $tail_switch vdd tail tailgate] \
    [list M11 $pfet $precharge vdd done lclk]] {vdd tail done} $gates]
paired_channel {} n
region_end

# Rings, wells and tap strips

set ring_x [expr {ceil($half_width + 1.5)}]
rings $ring_x

# Trunk and spine places, a list a net
set trunk [dict create]
foreach side {-1 1} nets [list $left_nets $right_nets] {
    set i 0
    foreach n $nets {
        dict lappend trunk $n [expr {$side * ($ring_x + $trunk_first + $i * $trunk_pitch)}]
        incr i
    }
}
# Spines of a pair run where both members pass the same nets, since the units
# at mirrored places in a common-centroid row are the same device. The mid
# spines run in the gaps between M1 and M2 units of the input pair, between
# two tail stripes, and over the dummies of the PMOS cross-coupled row. The
# out spines run in the gaps between M3 and M4 units and between M5 and M6
# units, each between an outn and an outp stripe, and beside the out resets.
# The tail spine runs on the axis, between two tail stripes of the input pair.
proc outline {name} {
    select cell $name
    set b [lmap v [select bbox] {magic::i2u $v}]
    select clear
    return $b
}
set mid_x [expr {([lindex [outline M2B] 2] + [lindex [outline M1B] 0]) / 2.0}]
set out_x [expr {([lindex [outline M4B] 2] + [lindex [outline M3B] 0]) / 2.0}]
set tail_x 0
# The midn spine runs on past its last bus, between two tail stripes of the
# upper pair row. Without it the extracted latch favoured outn by more than
# 0.375 mV at fast with ideal inputs after a decision for outn, and with it the
# trip point lies within 0.125 mV of zero after a decision of either sign.
# The length is a trim found by simulation.
set midn_trim 2.4
set spines [list tail $tail_x midn -$mid_x midp $mid_x outn -$out_x outp $out_x]
dict for {n x} $spines {dict lappend trunk $n $x}
set reach [dict create]

# Buses out to the rings, trunks and spines

set spans [dict create]
dict for {key b} $buses {
    lassign $b name y x1 x2 reg
    set net [net_of $name]
    set ringnet [lindex [dict get $regions $reg] 0]
    if {$net eq $ringnet} {
        set x1 [expr {min($x1, -$ring_x + 0.3)}]
        set x2 [expr {max($x2, $ring_x - 0.3)}]
        via1 [expr {-$ring_x + 0.3}] $y
        via1 [expr {$ring_x - 0.3}] $y
    }
    if {[dict exists $trunk $net]} {
        foreach trunk_x [dict get $trunk $net] {
            set x1 [expr {min($x1, $trunk_x)}]
            set x2 [expr {max($x2, $trunk_x)}]
            via2 $trunk_x $y
            dict lappend reach $trunk_x $y
        }
    }
    dict set spans $key [list $net $y $x1 $x2]
}

# Within a channel, every bus of a pair runs over the widest span of either
# member there, mirrored, so the two members are equal in length and in what
# they pass. Buses closer than a unit in height share a channel.
set channel_of [dict create]
set channel 0
set last -100
foreach y [lsort -real -unique [lmap {key b} $spans {lindex $b 1}]] {
    if {$y - $last > 1.0} {incr channel}
    dict set channel_of $y $channel
    set last $y
}
set pair_reach [dict create]
dict for {key b} $spans {
    lassign $b net y x1 x2
    if {$net ni $pairs} continue
    set other [lindex $pairs [expr {[lsearch -exact $pairs $net] ^ 1}]]
    set x [expr {max(-$x1, $x2)}]
    set c [dict get $channel_of $y]
    foreach n [list $net $other] {
        if {![dict exists $pair_reach $c/$n] || [dict get $pair_reach $c/$n] < $x} {dict set pair_reach $c/$n $x}
    }
}
dict for {key b} $spans {
    lassign $b net y x1 x2
    if {$net in $pairs} {
        set x2 [dict get $pair_reach [dict get $channel_of $y]/$net]
        set x1 [expr {-$x2}]
    }
    rect m2 [expr {$x1 - 0.16}] [expr {$y - $bus_half}] [expr {$x2 + 0.16}] [expr {$y + $bus_half}]
}

# Metal3 tracks of the standard cells out to their trunks
dict for {net xs} $track_span {
    set y [dict get $track_y $net]
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    if {[dict exists $trunk $net]} {
        set trunk_x [lindex [dict get $trunk $net] 0]
        set x1 [expr {min($x1, $trunk_x)}]
        set x2 [expr {max($x2, $trunk_x)}]
        dict lappend reach $trunk_x $y
    }
    rect m3 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
}

# Trunks over the heights that they reach
dict for {net places} $trunk {
    foreach trunk_x $places {
        set ys [dict get $reach $trunk_x]
        if {$net in $pairs} {
            # the pair's two trunks equal in length
            lappend ys {*}[dict get $reach [expr {-$trunk_x}]]
        }
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
        if {$net eq "midn"} {set y2 [expr {$y2 + $midn_trim}]}
        rect m3 [expr {$trunk_x - $trunk_half}] $y1 [expr {$trunk_x + $trunk_half}] $y2
    }
}

paint_vias

# Port labels in schematic order

set index 0
foreach p $ports {
    incr index
    if {$p eq "vdd"} {
        set y1 [lindex [dict get $regions pmos] 2]
        box -1um [on_grid [expr {$y1 - $ring_band}]]um 1um [on_grid $y1]um
        set layer metal1
    } elseif {$p eq "vss"} {
        set y0 [lindex [dict get $regions nmos] 1]
        box [on_grid [expr {-$ring_x}]]um [on_grid $y0]um [on_grid [expr {-$ring_x + $ring_band}]]um \
            [on_grid [expr {$y0 + $ring_band}]]um
        set layer metal1
    } else {
        set x [lindex [dict get $trunk $p] 0]
        set y [tcl::mathfunc::min {*}[dict get $reach $x]]
        box [on_grid [expr {$x - $trunk_half}]]um [on_grid [expr {$y - 0.3}]]um \
            [on_grid [expr {$x + $trunk_half}]]um [on_grid [expr {$y + 0.1}]]um
        set layer metal3
    }
    label $p c $layer
    port make $index
}

write_gds $top
