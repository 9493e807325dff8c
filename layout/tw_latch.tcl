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
# trunks. The reset delay and the keeper sit by the standard cells, clear of
# the pairs. RD lies in segments under the tracks, CD in the corner left of
# the cells, and MK1 and MK2 on the right of the cells.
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
set keeper        {w 0.42 l 0.15 nf 1}   ;# MK1, MK2
set delay_length  200    ;# RD, 0.35 wide
set delay_segments 7      ;# in series, under the tracks
set delay_cap     {w 3.5 l 3.5}   ;# CD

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
# slowdone rises from its pin to a metal4 line instead of a track.
set cell_path $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
addpath $cell_path
set std_cells {
    {tapleft  tapvpwrvgnd_1 0.46 {}}
    {xenable  inv_1   1.38 {{0.445 1.19 pd} {0.905 1.19 enable}}}
    {xreset   nand3_1 1.84 {{1.615 1.19 lclk} {1.155 1.19 enable} {0.235 1.19 slowdone} {0.695 1.87 reset}}}
    {xtail    nand3_1 1.84 {{1.615 1.19 lclk} {1.155 1.19 enable} {0.235 1.19 done} {0.695 1.87 tailgate}}}
    {xdec     inv_1   1.38 {{0.445 1.19 decb} {0.905 1.19 dec}}}
    {xdecb    inv_1   1.38 {{0.445 1.19 dec} {0.905 1.19 decb}}}
    {xdoneb   inv_1   1.38 {{0.445 1.19 done} {0.905 1.19 doneb}}}
    {tapright tapvpwrvgnd_1 0.46 {}}
}

# Metal3 tracks under the cells, lowest first. On each side a trunk nearer
# the ring has a higher track, so no track crosses another net's trunk.
# enable and doneb share a height, as their spans do not meet.
set std_tracks {{enable doneb} pd tailgate done reset decb lclk dec}
set track_pitch 0.8
set track_y [dict create]
set y 0.6
foreach nets $std_tracks {
    foreach n $nets {dict set track_y $n $y}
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
set up_pins [dict create]
foreach p $std_pins {
    lassign $p net x y
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via1 $x $y
    if {![dict exists $track_y $net]} {
        # up to metal4
        via2 $x $y
        via3 $x $y
        dict set up_pins $net [list $x $y]
        continue
    }
    set ty [dict get $track_y $net]
    rect m2 [expr {$x - 0.1}] $ty [expr {$x + 0.1}] $y
    via2 $x $ty
    dict lappend track_span $net $x
}

# VGND up to the NMOS ring, VPWR on metal3 to the vdd trunk
set level [expr {$vgnd_y + 1.2}]
foreach x $tap_x {
    via1 $x $vpwr_y
    via2 $x $vpwr_y
}
dict set track_y vdd $vpwr_y
dict set track_span vdd $tap_x

# Reset delay and keeper

# CD in the corner left of the cells, its top 2 um under the first bus of
# the NMOS region. Its bottom plate strip is flipped to the left, so that
# the top plate leaves on metal4 to the right. The tracks to the left
# trunks that it covers pass under it on metal2 from the left tap's column.
set cap_edge [lindex $tap_x 0]
set first_bus [expr {$level + $ring_band + 0.8 + 0.45}]
set cap_top [expr {$first_bus - $bus_half - 2.05}]
set x [expr {-5000 - 100 * [incr parking]}]
box ${x}um -5000um ${x}um -5000um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CD {*}$delay_cap bconnect 0 tconnect 1 guard 0
expand
set outline [box_um]
lassign $outline ox1 oy1 ox2 oy2
# 1.2 um from the tracks' metal3 (capm.2b)
move_use CD $outline [expr {$cap_edge - 1.45 - $ox2}] [expr {$cap_top - $oy2}]
select cell CD
sideways
set cap_box [lmap v [select bbox] {magic::i2u $v}]
select clear
set plate [probe mimcc]
lassign $cap_box cap_x1 cap_y1 cap_x2 cap_y2
set under_cap {}
dict for {net y} $track_y {
    if {$net in $left_nets && $y > $cap_y1 - 0.5 && $y < $cap_y2 + 0.5} {lappend under_cap $net}
}
# bottom plate to the VGND strap, between its strip and the plate
set x [expr {$cap_x1 + 1.0}]
set y [expr {$cap_top - 0.45}]
via1 $x $y
via2 $x $y

# RD in segments along x under the tracks, joined at alternate ends, its
# slowdone end on the right. Their implant (rpm) reaches 0.46 um past the
# poly, so the lowest is no lower than the lowest track and the highest
# keeps 0.38 um of psdm spacing to the cells.
set delay_y {}
for {set k 0} {$k < $delay_segments} {incr k} {lappend delay_y [expr {1.035 + $k * $res_pitch}]}
set k 0
foreach y $delay_y {
    lassign [resistor_at RD[incr k] [on_grid [expr {double($delay_length) / $delay_segments}]] $y] \
        delay_left delay_right
}
for {set k 1} {$k < $delay_segments} {incr k} {
    set x [expr {$k % 2 ? $delay_left : $delay_right}]
    rect m1 [expr {$x - 0.115}] [lindex $delay_y [expr {$k - 1}]] [expr {$x + 0.115}] [lindex $delay_y $k]
}
set delay_first [lindex $delay_y 0]
set delay_last [lindex $delay_y end]
# slowdone up to the metal4 line, done to its track
set slow_x [expr {$delay_right + 0.68}]
set slow_y [lindex [dict get $up_pins slowdone] 1]
via1 $slow_x $delay_first
rect m2 [expr {$slow_x - 0.1}] $delay_first [expr {$slow_x + 0.1}] $slow_y
via2 $slow_x $slow_y
via3 $slow_x $slow_y
rect m4 [expr {[lindex $plate 2] - 1.0}] [expr {$slow_y - 0.2}] [expr {$slow_x + 0.2}] [expr {$slow_y + 0.2}]
set x [expr {$delay_segments % 2 ? $delay_left + 0.72 : $delay_right - 0.72}]
via1 $x $delay_last
rect m2 [expr {$x - 0.1}] [dict get $track_y done] [expr {$x + 0.1}] $delay_last
via2 $x [dict get $track_y done]
dict lappend track_span done $x

# Keeper right of the cells: MK1 (done, keep) then MK2 (keep, vss), gate
# contacts below, each lead dropped on metal2 to its track
set keep_y [expr {$vgnd_y - 0.9}]
set x [expr {$std_half + 2.0}]
set keeper_pins {}
foreach name {MK1 MK2} {
    set d [generate $name $nfet $keeper]
    lassign [dict get $d chan] c1 c2 c3 c4
    set dx [on_grid [expr {$x - ($c1 + $c3) / 2.0}]]
    set dy [on_grid [expr {$keep_y - ($c2 + $c4) / 2.0}]]
    move_use $name [dict get $d bbox] $dx $dy
    lassign [shift [dict get $d cont] $dx $dy] k1 k2 k3 k4
    lassign [shift [dict get $d poly] $dx $dy] p1 p2 p3 p4
    lappend keeper_pins [list [expr {$k1 + 0.085}] [expr {$k3 - 0.085}] $x [expr {($p2 + $p4) / 2.0}]]
    set x [expr {$x + 1.5}]
}
lassign $keeper_pins mk1 mk2
lassign $mk1 done_x keep1_x gate1_x pad1_y
lassign $mk2 keep2_x vss_x gate2_x pad2_y
# keep between the two, vss up to the strap
rect m1 $keep1_x [expr {$keep_y - 0.115}] $keep2_x [expr {$keep_y + 0.115}]
rect m1 [expr {$vss_x - 0.115}] $keep_y [expr {$vss_x + 0.115}] [expr {$vgnd_y + 0.3}]
# done out to the left, clear of the gate's via
set x [expr {$done_x - 0.7}]
rect m1 $x [expr {$keep_y - 0.115}] $done_x [expr {$keep_y + 0.115}]
via1 $x $keep_y
rect m2 [expr {$x - 0.1}] [dict get $track_y done] [expr {$x + 0.1}] $keep_y
via2 $x [dict get $track_y done]
dict lappend track_span done $x
foreach net {doneb lclk} gate_x [list $gate1_x $gate2_x] pad_y [list $pad1_y $pad2_y] {
    # via under the gate contact, clear of the stripes
    rect m1 [expr {$gate_x - 0.115}] [expr {$pad_y - 0.5}] [expr {$gate_x + 0.115}] $pad_y
    set pad_y [expr {$pad_y - 0.5}]
    via1 $gate_x $pad_y
    rect m2 [expr {$gate_x - 0.1}] [dict get $track_y $net] [expr {$gate_x + 0.1}] $pad_y
    via2 $gate_x [dict get $track_y $net]
    dict lappend track_span $net $gate_x
}

# VGND strap, out over the corner and the keeper
rect m1 [expr {$cap_x1 + 0.5}] $vgnd_y [expr {$vss_x + 0.3}] [expr {$level + 0.3}]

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

# Metal3 tracks of the standard cells out to their trunks, those under CD
# on metal2 from the left tap's column
dict for {net xs} $track_span {
    set y [dict get $track_y $net]
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    if {[dict exists $trunk $net]} {
        set trunk_x [lindex [dict get $trunk $net] 0]
        dict lappend reach $trunk_x $y
        if {$net in $under_cap} {
            set x1 [expr {min($x1, $cap_edge)}]
            via2 $x1 $y
            via2 $trunk_x $y
            rect m2 $trunk_x [expr {$y - 0.19}] $x1 [expr {$y + 0.19}]
        } else {
            set x1 [expr {min($x1, $trunk_x)}]
            set x2 [expr {max($x2, $trunk_x)}]
        }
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
