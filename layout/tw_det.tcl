# tw_det layout: the envelope detector, its replica, the sink array, the
# threshold select and the rfb generator of teawake.
#
# Rows are stacked from vss up to vdd as in tw_ota: the follower pair in a
# ring of its own, the rfb generator and the small devices, the sink array in
# a ring of its own, then the PMOS region, and the source capacitors in their
# own array on top. The follower pair sits at the bottom so that the loop's
# error and charge_gate trunks, which run from the rfb generator up to the
# PMOS region, do not pass its tall rows. Gate contacts sit at
# the bottom of each device, stripes rise in metal1 to metal2 buses in the
# channel above, and the buses run out to metal3 trunks left and right of
# the rings. The capacitor array takes vdm, vdr and vss from the extended
# trunks on metal4 lines in its column gaps.
#
# Run from the project root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tw_det.tcl
# Writes build/layout/tw_det.gds.

# Unit sizes in um. The kit generator's w is the width of one finger.
set follower       {w 52.5 l 2.1 nf 1}   ;# MD, MR as four units a side
set follower_dummy {w 52.5 l 2.1 nf 1}   ;# same finger, so the end units see the same edges
set follower_gap   2.0                   ;# room for a tap column
set sink           {w 1.2 l 7.33 nf 1}   ;# MKD1..10, MKR1..9 and their dummies
set decouple       {w 20 l 12 nf 1}      ;# MCB1..9
set clamp          {w 20 l 0.5 nf 1}     ;# MCLD, MCLU
set level_follower {w 15 l 2.1 nf 2}     ;# MGF
set level_unit     {w 2 l 4 nf 1}        ;# MGL, MS
set error_unit     {w 0.42 l 1 nf 1}     ;# MED, MEM1..4
set pull           {w 0.42 l 0.15 nf 1}  ;# MPD, MPR, MZD, MZR, MIN, MOF
set pull_wide      {w 1 l 0.15 nf 1}     ;# MPB
set pass           {w 0.42 l 0.5 nf 1}   ;# MSW0, MSW1
set drain_switch   {w 1 l 0.15 nf 1}     ;# MSD, MSR
set reference      {w 1.6 l 4 nf 1}      ;# MT
set mirror_diode   {w 2 l 1 nf 1}        ;# MCD
set charge         {w 2 l 1 nf 5}        ;# MC, fingers as MCD, since the two are a mirror
set pfet_pull      {w 0.42 l 0.15 nf 1}  ;# MCP, MIP0, MIP1
set string_l       75                    ;# RGL1..8, RS1..8, 0.35 wide
set cap_w          25                    ;# CD1..8, CR1..8
set cap_l          28.125

set nfet    sky130_fd_pr__nfet_01v8
set nfetlvt sky130_fd_pr__nfet_01v8_lvt
set pfet    sky130_fd_pr__pfet_01v8

source layout/draw.tcl

# Trunk side of each net that leaves its channel. vss and vdd also join
# their region's tap ring; vss, vdm and vdr run on up to the capacitors.
# The loop's error, charge_gate and level trunks have a quiet one on either
# side, since any coupling between them is a Miller capacitance of the loop.
set left_nets  {rfin pdb vbn vbp thr1 thr0 thr1b thr0b select1 select0 drain_md drain_mr levelsource sensesource}
set right_nets {vdm vdr vss error rfb charge_gate pd level}
set ports      {vdd vss pd pdb vbn vbp rfin rfb vdm vdr thr1 thr0}

# Top cell

set top tw_det
load $top
select top cell
set regions [dict create]

# Follower pair in its own ring

region_begin follower vss
# Follower pair: ABBA over BAAB, dummies at the ends. Each unit is one
# finger 52.5 um wide, so the tap strips above and below are too far from
# the middle of its diffusion for the latch-up rule, and a tap column runs
# up every gap of the row.
array set names {A 0 B 0 X 0}
foreach p {{X A B B A X} {X B A A B X}} {
    set r {}
    foreach s $p {
        set i [incr names($s)]
        switch $s {
            X {lappend r [list DFOLLOWER$i $nfetlvt $follower_dummy vss vss vss]}
            A {lappend r [list MD$i $nfetlvt $follower vdm drain_md rfin]}
            B {lappend r [list MR$i $nfetlvt $follower vdr drain_mr rfb]}
        }
    }
    channel {rfin rfb vss} p
    set strip_y [lindex $strips end 1]
    row $r $follower_gap
    tap_columns p [lmap u $r {lindex $u 0}] [expr {$strip_y - 0.25}] $level
}
channel {}
region_end

# NMOS region

region_begin nmos vss

# Level and sense strings as two meanders of eight, interleaved ABBA so
# that both share one centroid, dummies at both ends
array set element {}
foreach prefix {RGL RS} top_net {levelsource sensesource} {
    set nets [list $top_net]
    for {set k 1} {$k < 8} {incr k} {lappend nets $top_net$k}
    lappend nets vss
    for {set k 1} {$k <= 8} {incr k} {
        set upper [lindex $nets [expr {$k - 1}]]
        set lower [lindex $nets $k]
        # the string turns at alternate ends
        if {$k % 2} {
            set element($prefix,$k) [list $prefix$k $upper $lower]
        } else {
            set element($prefix,$k) [list $prefix$k $lower $upper]
        }
    }
}
set strings {{RDUMMY1 vss vss}}
array set string_count {RGL 0 RS 0}
foreach s {A B B A A B B A A B B A A B B A} {
    set prefix [expr {$s eq "A" ? "RGL" : "RS"}]
    lappend strings $element($prefix,[incr string_count($prefix)])
}
lappend strings {RDUMMY2 vss vss}
resistors $strings $string_l

# rfb decoupling, three rows of three
set k 0
foreach i {1 4 7} {
    channel {rfb} p
    set r {}
    foreach j {0 1 2} {
        lappend r [list MCB[expr {$i + $j}] $nfet $decouple vss vss rfb]
    }
    row $r
}

# Clamp, rfb pull and error mirror
channel {rfin rfb pd error} p
row [list \
    [list MCLD $nfet $clamp rfin rfb rfb] \
    [list MCLU $nfet $clamp rfb rfin rfin] \
    [list MPB $nfet $pull_wide vss rfb pd] \
    [list MED $nfet $error_unit vss error error] \
    [list MEM1 $nfet $error_unit vss charge_gate error] \
    [list MEM2 $nfet $error_unit vss charge_gate error] \
    [list MEM3 $nfet $error_unit vss charge_gate error] \
    [list MEM4 $nfet $error_unit vss charge_gate error]]

# Level follower, level diode and its sense copy side by side
channel {rfb level} p
row [list \
    [list MGF $nfetlvt $level_follower level rfb rfb] \
    [list MGL $nfetlvt $level_unit levelsource level level] \
    [list MS $nfetlvt $level_unit sensesource error level]]

# Power-down pulls and threshold select
channel {pd thr0 thr1 thr0b thr1b} p
row [list \
    [list MZD $nfet $pull vss drain_md pd] \
    [list MPD $nfet $pull vss vdm pd] \
    [list MPR $nfet $pull vss vdr pd] \
    [list MZR $nfet $pull vss drain_mr pd] \
    [list MIN0 $nfet $pull vss thr0b thr0] \
    [list MSW0 $nfet $pass select0 vbn thr0b] \
    [list MOF0 $nfet $pull vss select0 thr0] \
    [list MIN1 $nfet $pull vss thr1b thr1] \
    [list MSW1 $nfet $pass select1 vbn thr1b] \
    [list MOF1 $nfet $pull vss select1 thr1]]
channel {} p
region_end

# Sink array in its own ring

region_begin sinks vss
# Sink array: 3 x 7 common centroid in a ring of dummies. MKR7 (thr0) is
# the centre, MKR8 and MKR9 (thr1) sit on either side of it, and the
# detector and fixed replica units are point symmetric about it. The ring
# leaves out its corners, and the middle row's own end dummies close its
# sides, so every unit has a dummy or a unit of its size on all four sides.
set sink_pattern {
    {D R D R D R D}
    {X D T S T D X}
    {D R D R D R D}
}
set sink_nets [dict create]
for {set k 1} {$k <= 10} {incr k} {dict set sink_nets MKD$k {vss vdm vbn}}
for {set k 1} {$k <= 6} {incr k} {dict set sink_nets MKR$k {vss vdr vbn}}
dict set sink_nets MKR7 {vss vdr select0}
dict set sink_nets MKR8 {vss vdr select1}
dict set sink_nets MKR9 {vss vdr select1}

array set count {D 0 R 0 T 7}
set dummies 0
set sink_rows {}
set r {}
for {set c 0} {$c < 7} {incr c} {lappend r [list DSINK[incr dummies] $nfet $sink vss vss vss]}
lappend sink_rows $r
foreach p $sink_pattern {
    set closed [expr {[lindex $p 0] eq "X"}]
    set r {}
    if {!$closed} {lappend r [list DSINK[incr dummies] $nfet $sink vss vss vss]}
    foreach s $p {
        switch $s {
            D {set name MKD[incr count(D)]}
            R {set name MKR[incr count(R)]}
            S {set name MKR7}
            T {set name MKR[incr count(T)]}
            X {set name DSINK[incr dummies]}
        }
        if {$s eq "X"} {
            lappend r [list $name $nfet $sink vss vss vss]
        } else {
            lappend r [list $name $nfet $sink {*}[dict get $sink_nets $name]]
        }
    }
    if {!$closed} {lappend r [list DSINK[incr dummies] $nfet $sink vss vss vss]}
    lappend sink_rows $r
}
set r {}
for {set c 0} {$c < 7} {incr c} {lappend r [list DSINK[incr dummies] $nfet $sink vss vss vss]}
lappend sink_rows $r

set k 0
foreach r $sink_rows {
    channel [lsort -unique [lmap u $r {lindex $u 5}]] [expr {$k % 2 == 0 ? "p" : ""}]
    row $r
    incr k
}
channel {}
region_end

# PMOS region

region_begin pmos vdd
channel {pd vbp charge_gate pdb thr0 thr1 vdd}
row [list \
    [list MSD $pfet $drain_switch vdd drain_md pd] \
    [list MSR $pfet $drain_switch vdd drain_mr pd] \
    [list MT $pfet $reference vdd error vbp] \
    [list MCD $pfet $mirror_diode vdd charge_gate charge_gate] \
    [list MC $pfet $charge vdd rfb charge_gate] \
    [list MCP $pfet $pfet_pull vdd charge_gate pdb] \
    [list MIP0 $pfet $pfet_pull vdd thr0b thr0] \
    [list MIP1 $pfet $pfet_pull vdd thr1b thr1]]
channel {} n
region_end

# Rings, wells and tap strips

set ring_x [expr {ceil($half_width + 1.5)}]
rings $ring_x

# Meander turns in metal2, between neighbouring ends of one string net
set turns [dict create]
dict for {key b} $buses {
    lassign $b net y x1 x2
    if {[regexp {^(level|sense)source[0-9]$} $net]} {dict lappend turns $net [list $x1 $y]}
}
# A turn between neighbours is straight; one that passes the other
# string's two ends steps 1 um outwards to clear their pads.
dict for {net ends} $turns {
    lassign $ends a b
    lassign $a x ya
    set yb [lindex $b 1]
    set y1 [expr {min($ya, $yb)}]
    set y2 [expr {max($ya, $yb)}]
    if {$y2 - $y1 < 1.0} {
        rect m2 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
    } else {
        set jog [expr {$x + ($x > 0 ? 1.0 : -1.0)}]
        rect m2 [expr {min($x, $jog) - 0.16}] [expr {$y1 - 0.16}] [expr {max($x, $jog) + 0.16}] [expr {$y1 + 0.16}]
        rect m2 [expr {min($x, $jog) - 0.16}] [expr {$y2 - 0.16}] [expr {max($x, $jog) + 0.16}] [expr {$y2 + 0.16}]
        rect m2 [expr {$jog - 0.16}] $y1 [expr {$jog + 0.16}] $y2
    }
}

# Buses out to the trunks and rings

set trunk_first 1.5
set trunk [dict create]
foreach side {-1 1} nets [list $left_nets $right_nets] {
    set i 0
    foreach n $nets {dict set trunk $n [expr {$side * ($ring_x + $trunk_first + $i * $trunk_pitch)}]; incr i}
}
set reach [dict create]
set ybot [lindex [dict get $regions follower] 1]

dict for {key b} $buses {
    lassign $b net y x1 x2 reg
    set ringnet [lindex [dict get $regions $reg] 0]
    if {$net eq $ringnet} {
        set x1 [expr {min($x1, -$ring_x + 0.3)}]
        set x2 [expr {max($x2, $ring_x - 0.3)}]
        via1 [expr {-$ring_x + 0.3}] $y
        via1 [expr {$ring_x - 0.3}] $y
    }
    if {[dict exists $trunk $net]} {
        set trunk_x [dict get $trunk $net]
        set x1 [expr {min($x1, $trunk_x)}]
        set x2 [expr {max($x2, $trunk_x)}]
        via2 $trunk_x $y
        # close the notch between the pads of two buses one pitch apart
        if {[dict exists $reach $net]} {
            foreach other [dict get $reach $net] {
                if {abs($other - $y) < 0.6} {
                    rect m2 [expr {$trunk_x - 0.19}] [expr {min($other, $y)}] [expr {$trunk_x + 0.19}] [expr {max($other, $y)}]
                }
            }
        }
        dict lappend reach $net $y
    }
    rect m2 [expr {$x1 - 0.16}] [expr {$y - $bus_half}] [expr {$x2 + 0.16}] [expr {$y + $bus_half}]
}

# Capacitor array: CD and CR as a 4 x 4 checkerboard of equal units above
# the PMOS region, bottom plates on one vss metal3 sheet
set cap_gap 2.0
set cap_y0 [expr {[lindex [dict get $regions pmos] 2] + 4.0}]
set cap_units {}
array set cap_count {D 0 R 0}
for {set row_index 0} {$row_index < 4} {incr row_index} {
    for {set column 0} {$column < 4} {incr column} {
        set s [expr {($row_index + $column) % 2 ? "R" : "D"}]
        set name C$s[incr cap_count($s)]
        set x [expr {-5000 - 100 * [incr parking]}]
        box ${x}um -5000um ${x}um -5000um
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $cap_w l $cap_l bconnect 0 tconnect 1 guard 0
        expand
        set outline [box_um]
        lappend cap_units [list $name $s $row_index $column $outline [probe mimcc]]
    }
}
lassign [lindex $cap_units 0 4] ox1 oy1 ox2 oy2
set cap_pitch_x [expr {$ox2 - $ox1 + $cap_gap}]
set cap_pitch_y [expr {$oy2 - $oy1 + $cap_gap}]
set cap_width [expr {4 * $cap_pitch_x + $cap_gap}]
set cap_x0 [expr {-$cap_width / 2.0}]
set cap_top [expr {$cap_y0 + 4 * $cap_pitch_y + $cap_gap}]
# column gap lines: vdr outside and in the middle, vdm between
set gap_net {vdr vdm vdr vdm vdr}
foreach u $cap_units {
    lassign $u name s row_index column outline plate
    set ux [expr {$cap_x0 + $cap_gap + $column * $cap_pitch_x}]
    set uy [expr {$cap_y0 + $cap_gap + $row_index * $cap_pitch_y}]
    set dx [expr {$ux - [lindex $outline 0]}]
    set dy [expr {$uy - [lindex $outline 1]}]
    move_use $name $outline $dx $dy
    lassign $outline ox1 oy1 ox2 oy2
    lassign $plate m1 m2 m3 m4
    set pad_y [expr {$uy + ($m2 + $m4) / 2.0 - $oy1}]
    # top plate out to the neighbouring gap line of its net
    set net [expr {$s eq "D" ? "vdm" : "vdr"}]
    if {[lindex $gap_net $column] eq $net} {
        set gx [expr {$ux - $cap_gap / 2.0}]
        set px [expr {$ux + $m1 - $ox1 + 0.5}]
    } else {
        # Flipped, so that its bottom plate contact faces the other gap
        select cell $name
        sideways
        select clear
        set gx [expr {$ux + $cap_pitch_x - $cap_gap / 2.0}]
        set px [expr {$ux + $ox2 - $m1 - 0.5}]
    }
    rect m4 [expr {min($gx, $px)}] [expr {$pad_y - 1.0}] [expr {max($gx, $px)}] [expr {$pad_y + 1.0}]
}
rect m3 $cap_x0 $cap_y0 [expr {$cap_x0 + $cap_width}] $cap_top
# Gap lines on metal4. vdm's drop to a metal3 line under the array, and
# vdr's pass it down to a metal4 line below that one.
set line_half 0.4
set vdm_line [expr {$cap_y0 - 1.0}]
set vdr_line [expr {$cap_y0 - 2.5}]
set vdm_x [dict get $trunk vdm]
set vdr_x [dict get $trunk vdr]
set vss_x [dict get $trunk vss]
set vdm_gaps {}
for {set g 0} {$g <= 4} {incr g} {
    set gx [expr {$cap_x0 + $cap_gap / 2.0 + $g * $cap_pitch_x}]
    if {[lindex $gap_net $g] eq "vdm"} {
        rect m4 [expr {$gx - $line_half}] [expr {$vdm_line - 0.2}] [expr {$gx + $line_half}] [expr {$cap_top - 0.5}]
        via3 $gx $vdm_line
        lappend vdm_gaps $gx
    } else {
        rect m4 [expr {$gx - $line_half}] [expr {$vdr_line - $line_half}] [expr {$gx + $line_half}] [expr {$cap_top - 0.5}]
    }
}
rect m3 [lindex $vdm_gaps 0] [expr {$vdm_line - 0.3}] $vdm_x [expr {$vdm_line + 0.3}]
rect m4 [expr {$cap_x0 + $cap_gap / 2.0 - $line_half}] [expr {$vdr_line - $line_half}] \
    [expr {max($vdr_x, $cap_x0 + $cap_width - $cap_gap / 2.0) + $line_half}] [expr {$vdr_line + $line_half}]
via3 $vdr_x $vdr_line

# Port trunks down to the lower edge, inner ones only over their buses;
# vdm, vdr and vss run on up to the array
dict for {net trunk_x} $trunk {
    set y1 $ybot
    set y2 [expr {$ybot + 2.0}]
    if {[dict exists $reach $net]} {
        set y2 [expr {max($y2, [tcl::mathfunc::max {*}[dict get $reach $net]] + 0.3)}]
        if {$net ni $ports} {
            set y1 [expr {[tcl::mathfunc::min {*}[dict get $reach $net]] - 0.3}]
        }
    }
    switch $net {
        vdm {set y2 [expr {$vdm_line + 0.3}]}
        vdr {set y2 [expr {$vdr_line + 0.3}]}
        vss {set y2 [expr {$cap_y0 + 1.0}]}
    }
    rect m3 [expr {$trunk_x - $trunk_half}] $y1 [expr {$trunk_x + $trunk_half}] $y2
}

paint_vias

# Port labels in schematic order
label_ports $ports pmos $ybot $trunk

write_gds $top
