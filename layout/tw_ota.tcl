# tw_ota layout: the chopped folded-cascode OTA core of teawake.
#
# Places the kit's devices with magic::gencell and draws every wire as a box.
# Rows are stacked from vss up to vdd. Each device has its gate contact at the
# bottom. Source and drain stripes rise in metal1 to metal2 buses in the
# channel above the row, and gates drop to buses in the channel below.
# The buses run out to metal3 trunks left and right of the rings. The clock
# trunks are metal4 over a grounded metal3 shield, nearest the rings.
#
# Run from the project root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tw_ota.tcl
# Writes build/layout/tw_ota.gds.

# Unit sizes in um. The kit generator's w is the width of one finger.
set pair        {w 10 l 1.5 nf 4}   ;# MINA, MINB as four units a side
set pair_dummy  {w 10 l 1.5 nf 2}
set source      {w 4 l 4 nf 1}      ;# MTAIL1..12, MTOPA1..4, MTOPB1..4, MTOPDIODE
set topref      {w 2 l 4 nf 1}      ;# MTOPREF
set sink        {w 2 l 4 nf 1}      ;# MSINKA1..10, MSINKB1..10
set casn        {w 8 l 4 nf 2}      ;# MCASNA, MCASNB as two units a side
set casn_dummy  {w 8 l 4 nf 1}
set casp        {w 8 l 2 nf 1}      ;# MCASPA, MCASPB as two units a side
set switch      {w 0.84 l 0.15 nf 1}
set switch_half {w 0.42 l 0.15 nf 1}
set demod       {w 1 l 0.15 nf 1}
set modul       {w 2 l 0.15 nf 1}
set pdown       {w 0.42 l 0.15 nf 1}   ;# MPDOUT, MPDSINK, MPDTOP
set sink_res_l  75                  ;# RSINKA1, A2, B1, B2, 0.35 wide

set nfet    sky130_fd_pr__nfet_01v8
set nfetlvt sky130_fd_pr__nfet_01v8_lvt
set pfet    sky130_fd_pr__pfet_01v8
set pfetlvt sky130_fd_pr__pfet_01v8_lvt

source layout/draw.tcl

# Trunk side of each net that leaves its channel. vdd, vss and tail also
# join their region's tap ring.
set left_nets  {tail sourcea caspa vbp diode folda casna vbnc sinksourcea gatea inp pdb}
set right_nets {sourceb caspb vbpc out foldb casnb sinksourceb gateb inn topgate vbn pd}
set left_clocks  {c1 c1b}
set right_clocks {c2 c2b}
set ports      {vdd vss pd pdb vbn vbp vbnc vbpc c1 c1b c2 c2b inp inn out}

# Top cell

set top tw_ota
load $top
select top cell
set regions [dict create]

# NMOS region

region_begin nmos vss
resistors {
    {RDUMMY1 vss vss}
    {RSINKA1 sinksourcea vss}
    {RSINKB1 vss sinksourceb}
    {RSINKB2 vss sinksourceb}
    {RSINKA2 sinksourcea vss}
    {RDUMMY2 vss vss}
} $sink_res_l

# Sinks: 4 x 5 common centroid, dummy ring
set pattern {{A B A B A} {B A B A B} {B A B A B} {A B A B A}}
set count [dict create A 0 B 0]
set dummies 0
set sink_rows {}
set r [list]
for {set c 0} {$c < 7} {incr c} {lappend r [list DSINK[incr dummies] $nfetlvt $sink vss vss vss]}
lappend sink_rows $r
foreach p $pattern {
    set r [list [list DSINK[incr dummies] $nfetlvt $sink vss vss vss]]
    foreach s $p {
        dict incr count $s
        set k [dict get $count $s]
        set side [string tolower $s]
        lappend r [list MSINK$s$k $nfetlvt $sink sinksource$side fold$side diode]
    }
    lappend r [list DSINK[incr dummies] $nfetlvt $sink vss vss vss]
    lappend sink_rows $r
}
set r [list]
for {set c 0} {$c < 7} {incr c} {lappend r [list DSINK[incr dummies] $nfetlvt $sink vss vss vss]}
lappend sink_rows $r

set k 0
foreach r $sink_rows {
    set gates [lsort -unique [lmap u $r {lindex $u 5}]]
    channel $gates [expr {$k % 3 == 0 ? "p" : ""}]
    row $r
    incr k
}

channel {vbnc vbn vss} p
row [list \
    [list DCASN1 $nfet $casn_dummy vss vss vss] \
    [list MCASNA1 $nfet $casn casna diode vbnc] \
    [list MCASNB1 $nfet $casn casnb out vbnc] \
    [list MCASNB2 $nfet $casn casnb out vbnc] \
    [list MCASNA2 $nfet $casn casna diode vbnc] \
    [list DCASN2 $nfet $casn_dummy vss vss vss] \
    [list MTOPREF $nfet $topref vss topgate vbn]]

# Demodulator make before break: each switch takes the other phase's complement
channel {c1b c2b pd vss}
row [list \
    [list MPDSINK $nfet $pdown diode vss pd] \
    [list DDM1 $nfet $demod vss vss vss] \
    [list MDM1 $nfet $demod folda casna c2b] \
    [list MDM3 $nfet $demod folda casnb c1b] \
    [list MDM4 $nfet $demod casna foldb c1b] \
    [list MDM2 $nfet $demod casnb foldb c2b] \
    [list DDM2 $nfet $demod vss vss vss] \
    [list MPDOUT $nfet $pdown vss out pd]]

# Input chopper, mirror symmetric
channel {c1 c2 c1b c2b vss} "" 1
row [list \
    [list DSW1 $nfetlvt $switch vss vss vss] \
    [list MSW1DL $nfetlvt $switch_half inp inp c1b] \
    [list MSW1 $nfetlvt $switch inp gatea c1] \
    [list MSW1DR $nfetlvt $switch_half gatea gatea c1b] \
    [list MSW3DL $nfetlvt $switch_half inp inp c2b] \
    [list MSW3 $nfetlvt $switch inp gateb c2] \
    [list MSW3DR $nfetlvt $switch_half gateb gateb c2b] \
    [list MSW4DR $nfetlvt $switch_half gatea gatea c2b] \
    [list MSW4 $nfetlvt $switch gatea inn c2] \
    [list MSW4DL $nfetlvt $switch_half inn inn c2b] \
    [list MSW2DR $nfetlvt $switch_half gateb gateb c1b] \
    [list MSW2 $nfetlvt $switch gateb inn c1] \
    [list MSW2DL $nfetlvt $switch_half inn inn c1b] \
    [list DSW2 $nfetlvt $switch vss vss vss]]
channel {} "" 1
region_end

# Input pair: ABBA over BAAB, own n-well on tail

region_begin pair tail
channel {gatea gateb tail}
row [list \
    [list DPAIR1 $pfetlvt $pair_dummy tail tail tail] \
    [list MINA1 $pfetlvt $pair tail folda gatea] \
    [list MINB1 $pfetlvt $pair tail foldb gateb] \
    [list MINB2 $pfetlvt $pair tail foldb gateb] \
    [list MINA2 $pfetlvt $pair tail folda gatea] \
    [list DPAIR2 $pfetlvt $pair_dummy tail tail tail]]
channel {gatea gateb tail} n
row [list \
    [list DPAIR3 $pfetlvt $pair_dummy tail tail tail] \
    [list MINB3 $pfetlvt $pair tail foldb gateb] \
    [list MINA3 $pfetlvt $pair tail folda gatea] \
    [list MINA4 $pfetlvt $pair tail folda gatea] \
    [list MINB4 $pfetlvt $pair tail foldb gateb] \
    [list DPAIR4 $pfetlvt $pair_dummy tail tail tail]]
channel {}
region_end

# PMOS region

region_begin pmos vdd
channel {vbpc vdd}
row [list \
    [list DCASP1 $pfet $casp vdd vdd vdd] \
    [list MCASPA1 $pfet $casp caspa diode vbpc] \
    [list MCASPB1 $pfet $casp caspb out vbpc] \
    [list MCASPB2 $pfet $casp caspb out vbpc] \
    [list MCASPA2 $pfet $casp caspa diode vbpc] \
    [list DCASP2 $pfet $casp vdd vdd vdd]] 1.0

# Output chopper, mirror symmetric
channel {c1b c2b pdb vdd}
row [list \
    [list DMC1 $pfet $modul vdd vdd vdd] \
    [list MMC1 $pfet $modul sourcea caspa c1b] \
    [list MMC3 $pfet $modul sourcea caspb c2b] \
    [list MMC4 $pfet $modul caspa sourceb c2b] \
    [list MMC2 $pfet $modul caspb sourceb c1b] \
    [list DMC2 $pfet $modul vdd vdd vdd] \
    [list MPDTOP $pfet $pdown vdd topgate pdb]]

# Sources: ABBA over BAAB, tail units outside
set names [dict create T 0 A 0 B 0 D 0]
set k 0
foreach p {{D T T T A B G B A T T T D} {D T T T B A D A B T T T D}} {
    set r {}
    foreach s $p {
        dict incr names $s
        set i [dict get $names $s]
        switch $s {
            D {lappend r [list DSOURCE$i $pfet $source vdd vdd vdd]}
            T {lappend r [list MTAIL$i $pfet $source vdd tail vbp]}
            A {lappend r [list MTOPA$i $pfet $source vdd sourcea topgate]}
            B {lappend r [list MTOPB$i $pfet $source vdd sourceb topgate]}
            G {lappend r [list MTOPDIODE $pfet $source vdd topgate topgate]}
        }
    }
    channel {vbp topgate vdd} [expr {$k == 0 ? "n" : ""}] [expr {$k == 0}]
    row $r
    incr k
}
channel {}
region_end

# Rings, wells and tap strips

set ring_x [expr {ceil($half_width + 1.5)}]
rings $ring_x

# Buses out to the trunks and rings

# Offsets from the ring in um
set shield_in   0.7
set shield_out  3.5
set shield_via  0.95
set clock_first 1.7
set wall_in     0.95
set wall_out    3.25
set trunk_first 4.2

set trunk [dict create]
set clock_trunk [dict create]
foreach side {-1 1} nets [list $left_nets $right_nets] clocks [list $left_clocks $right_clocks] {
    set i 0
    foreach n $nets {dict set trunk $n [expr {$side * ($ring_x + $trunk_first + $i * $trunk_pitch)}]; incr i}
    set i 0
    foreach n $clocks {dict set clock_trunk $n [expr {$side * ($ring_x + $clock_first + $i * $trunk_pitch)}]; incr i}
}
set reach [dict create]   ;# bus heights on each trunk
set shield_ties {}

# Clock shields, cut open around the clock vias
set ybot [lindex [dict get $regions nmos] 1]
set holes {}
set shield_top $ybot
dict for {key b} $buses {
    lassign $b net y
    if {[dict exists $clock_trunk $net]} {
        lappend holes [list [dict get $clock_trunk $net] $y]
        set shield_top [expr {max($shield_top, $y + 1.0)}]
    }
}
foreach side {-1 1} {
    set xa [expr {$side * ($ring_x + $shield_in)}]
    set xb [expr {$side * ($ring_x + $shield_out)}]
    rect m3 [expr {min($xa, $xb)}] $ybot [expr {max($xa, $xb)}] $shield_top
}
# metal4 walls beside the clock trunks, tied to the shield
foreach side {-1 1} {
    foreach offset [list $wall_in $wall_out] {
        set x [expr {$side * ($ring_x + $offset)}]
        rect m4 [expr {$x - 0.2}] $ybot [expr {$x + 0.2}] $shield_top
        for {set y [expr {$ybot + 1.0}]} {$y < $shield_top - 1.0} {set y [expr {$y + 5.0}]} {
            via3 $x $y
        }
    }
}
foreach h $holes {
    lassign $h x y
    box [on_grid [expr {$x - 0.5}]]um [on_grid [expr {$y - 0.6}]]um [on_grid [expr {$x + 0.5}]]um [on_grid [expr {$y + 0.6}]]um
    erase m3
}

dict for {key b} $buses {
    lassign $b net y x1 x2 reg
    set ringnet [lindex [dict get $regions $reg] 0]
    if {$net eq $ringnet} {
        set x1 [expr {min($x1, -$ring_x + 0.3)}]
        set x2 [expr {max($x2, $ring_x - 0.3)}]
        via1 [expr {-$ring_x + 0.3}] $y
        via1 [expr {$ring_x - 0.3}] $y
    }
    if {$net in {vss vdd}} {
        # Supply buses run on past the clock vias, guarding the clock buses.
        set x1 [expr {min($x1, -$ring_x - $shield_out)}]
        set x2 [expr {max($x2, $ring_x + $shield_out)}]
    }
    if {$net eq "vss" && [lsearch -exact [lmap t $shield_ties {expr {abs($t - $y) < 0.6}}] 1] < 0} {
        # vss ties the shields down, skipping buses too close for two vias
        via2 [expr {-$ring_x - $shield_via}] $y
        via2 [expr {$ring_x + $shield_via}] $y
        lappend shield_ties $y
    }
    if {[dict exists $clock_trunk $net]} {
        set trunk_x [dict get $clock_trunk $net]
        set x1 [expr {min($x1, $trunk_x)}]
        set x2 [expr {max($x2, $trunk_x)}]
        via2 $trunk_x $y
        via3 $trunk_x $y
        dict lappend reach $net $y
    }
    if {[dict exists $trunk $net]} {
        set trunk_x [dict get $trunk $net]
        set x1 [expr {min($x1, $trunk_x)}]
        set x2 [expr {max($x2, $trunk_x)}]
        via2 $trunk_x $y
        dict lappend reach $net $y
    }
    rect m2 [expr {$x1 - 0.16}] [expr {$y - $bus_half}] [expr {$x2 + 0.16}] [expr {$y + $bus_half}]
}

# Trunks down to the lower edge
dict for {net trunk_x} $clock_trunk {
    set y2 [expr {[tcl::mathfunc::max {*}[dict get $reach $net]] + 0.3}]
    rect m4 [expr {$trunk_x - $trunk_half}] $ybot [expr {$trunk_x + $trunk_half}] $y2
}
dict for {net trunk_x} $trunk {
    set y2 [expr {$ybot + 2.0}]
    if {[dict exists $reach $net]} {
        set y2 [expr {max($y2, [tcl::mathfunc::max {*}[dict get $reach $net]] + 0.3)}]
    }
    rect m3 [expr {$trunk_x - $trunk_half}] $ybot [expr {$trunk_x + $trunk_half}] $y2
}

paint_vias

# Port labels in schematic order
label_ports $ports pmos $ybot $trunk $clock_trunk

write_gds $top
