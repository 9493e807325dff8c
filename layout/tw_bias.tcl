# tw_bias layout: the beta-multiplier bias of teawake with its start-up and power-on reset.
#
# Regions are stacked from vss up to vdd, each in its own tap ring: the
# degeneration resistors, the K = 4 array, the other NMOS, the other PMOS and
# the vbp mirror row. Stripes rise to metal2 buses in the channel above each
# row and gates drop to buses in the channel below. Buses that leave their
# channel run out to metal3 trunks left and right of the rings.
#
# Run from the project root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tw_bias.tcl
# Writes build/layout/tw_bias.gds.

# Unit sizes in um. The kit generator's w is the width of one finger.
set core        {w 10 l 2 nf 2}      ;# MN1, MN2A..D and their dummies, W 20 each
set mirror      {w 4 l 4 nf 1}       ;# MP1, MP2, MP3 and the mirror dummies
set mirror_thin {w 1 l 4 nf 1}       ;# MP4, MPS, MPD
set unit_n      {w 2 l 4 nf 1}       ;# MN3, MN5
set sense_gate  {w 4 l 4 nf 1}       ;# MNG
set sense_sink  {w 7 l 2 nf 2}       ;# MNS, W 14
set hold_sink   {w 7 l 2 nf 1}       ;# MNH
set catch_sink  {w 5 l 2 nf 1}       ;# MNQ
set pull        {w 0.42 l 2 nf 1}    ;# MN10
set stack_n     {w 0.42 l 12 nf 1}   ;# MN4A, MN4B
set stack_p     {w 0.42 l 16 nf 1}   ;# MP5A..MP5B4, MPK
set gate_half   {w 0.42 l 0.5 nf 1}  ;# start-up and reset logic
set switch      {w 0.42 l 0.15 nf 1} ;# pd switches, MPC, MNQC
set degen_l     45                   ;# R1..R4, 0.35 wide

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

source layout/draw.tcl

# Trunk side of each net that leaves its channel
set left_nets  {degen degen2 gate vbp sense kickb kick pdb pd}
set right_nets {degen1 degen3 vbn catch catchb vbnc vbpc reset}
set ports      {vdd vss pd pdb vbn vbp vbnc vbpc reset}

proc gated_row {units {tap ""}} {
    # channel for the gates of the units, then their row
    channel [lsort -unique [lmap u $units {lindex $u 5}]] $tap
    row $units
}

# Top cell

set top tw_bias
load $top
select top cell
set regions [dict create]

# Degeneration: four equal bars in series, a dummy bar at each end

region_begin degen vss
resistors {
    {RDUMMY1 vss vss}
    {R1 degen degen1}
    {R2 degen2 degen1}
    {R3 degen2 degen3}
    {R4 vss degen3}
    {RDUMMY2 vss vss}
} $degen_l
region_end

# K = 4 array: MN1 at the centre, two MN2 units on each side

region_begin core vss
gated_row [list \
    [list DCORE1 $nfet $core vss vss vss] \
    [list MN2A $nfet $core degen vbp gate] \
    [list MN2B $nfet $core degen vbp gate] \
    [list MN1 $nfet $core vss gate gate] \
    [list MN2C $nfet $core degen vbp gate] \
    [list MN2D $nfet $core degen vbp gate] \
    [list DCORE2 $nfet $core vss vss vss]] p
channel {}
region_end

# Bias stacks, start-up and reset, NMOS

region_begin nlogic vss
gated_row [list \
    [list MN3 $nfet $unit_n vss vbn vbn] \
    [list MN5 $nfet $unit_n vss vbpc vbn] \
    [list MNG $nfet $sense_gate sense senselow vbn] \
    [list MNS $nfet $sense_sink vss senselow gate] \
    [list MNH $nfet $hold_sink vss hyst gate] \
    [list MNHS $nfet $gate_half hyst sense kickb] \
    [list MNQ $nfet $catch_sink vss catch gate]] p
gated_row [list \
    [list MN13 $nfet $switch vss vbn pd] \
    [list MN14 $nfet $switch vss vbnc pd] \
    [list MN15 $nfet $switch vss gate pd] \
    [list MNQC $nfet $switch vss catch pd] \
    [list MNB $nfet $gate_half vss nand1 pdb] \
    [list MNA $nfet $gate_half nand1 kickb sense] \
    [list MNI $nfet $gate_half vss kick kickb] \
    [list MNQI $nfet $gate_half vss catchb catch] \
    [list MN10B $nfet $gate_half vss pull pdb] \
    [list MN10 $nfet $pull pull vbp catchb] \
    [list MNR2 $nfet $gate_half vss nand2 pdb] \
    [list MNR1 $nfet $gate_half nand2 reset kickb]]
gated_row [list \
    [list MN4B $nfet $stack_n vss vbnc_stack vbnc] \
    [list MN4A $nfet $stack_n vbnc_stack vbnc vbnc]] p
channel {}
region_end

# Start-up, reset and pd switches, PMOS

region_begin plogic vdd
gated_row [list \
    [list MP11 $pfet $switch vdd vbp pdb] \
    [list MP12 $pfet $switch vdd vbpc pdb] \
    [list MPC $pfet $switch vdd sense pdb] \
    [list MPB $pfet $gate_half vdd kickb pdb] \
    [list MPA $pfet $gate_half vdd kickb sense] \
    [list MPI $pfet $gate_half vdd kick kickb] \
    [list MPQI $pfet $gate_half vdd catchb catch] \
    [list MPR1 $pfet $gate_half vdd reset kickb] \
    [list MPR2 $pfet $gate_half vdd reset pdb]] n

# vbpc stacks, two a row
foreach {a b} {MP5A MP5B MP5A2 MP5B2 MP5A3 MP5B3 MP5A4 MP5B4} stage {"" 2 3 4} {
    gated_row [list \
        [list $a $pfet $stack_p vdd vbpc_stack$stage vbpc] \
        [list $b $pfet $stack_p vbpc_stack$stage vbpc vbpc]]
}
gated_row [list [list MPK $pfet $stack_p vdd gate kickb]]
channel {}
region_end

# vbp mirror: MP1 and MP2 side by side at the centre

region_begin mirror vdd
gated_row [list \
    [list DMIRROR1 $pfet $mirror vdd vdd vdd] \
    [list MPS $pfet $mirror_thin vdd sense vbp] \
    [list MP3 $pfet $mirror vdd vbn vbp] \
    [list MP1 $pfet $mirror vdd vbp vbp] \
    [list MP2 $pfet $mirror gate vdd vbp] \
    [list MP4 $pfet $mirror_thin vbnc vdd vbp] \
    [list MPD $pfet $mirror_thin catch vdd vbp] \
    [list DMIRROR2 $pfet $mirror vdd vdd vdd]] n
channel {}
region_end

# Rings, wells and tap strips

set ring_x [expr {ceil($half_width + 1.5)}]
rings $ring_x

# Rings of one net joined across the gaps between regions
set previous {}
dict for {name info} $regions {
    lassign $info net y0 y1
    if {$previous ne "" && [lindex $previous 0] eq $net} {
        foreach side {-1 1} {
            set x [expr {$side * $ring_x}]
            rect m1 [expr {min($x, $x - $side * $ring_band)}] [lindex $previous 2] \
                [expr {max($x, $x - $side * $ring_band)}] $y0
        }
    }
    set previous $info
}

# Buses out to the trunks and rings

set trunk_first 1.2
set trunk [dict create]
foreach side {-1 1} nets [list $left_nets $right_nets] {
    set i 0
    foreach n $nets {dict set trunk $n [expr {$side * ($ring_x + $trunk_first + $i * $trunk_pitch)}]; incr i}
}
set reach [dict create]
set count [dict create]

dict for {key b} $buses {
    lassign $b net y x1 x2 reg
    dict incr count $net
    set ringnet [lindex [dict get $regions $reg] 0]
    if {$net eq $ringnet} {
        set x1 [expr {min($x1, -$ring_x + 0.3)}]
        set x2 [expr {max($x2, $ring_x - 0.3)}]
        via1 [expr {-$ring_x + 0.3}] $y
        via1 [expr {$ring_x - 0.3}] $y
    } elseif {[dict exists $trunk $net]} {
        set trunk_x [dict get $trunk $net]
        set x1 [expr {min($x1, $trunk_x)}]
        set x2 [expr {max($x2, $trunk_x)}]
        via2 $trunk_x $y
        dict lappend reach $net $y
    }
    rect m2 [expr {$x1 - 0.16}] [expr {$y - $bus_half}] [expr {$x2 + 0.16}] [expr {$y + $bus_half}]
}

# A net on two buses without a trunk would be left open
dict for {net n} $count {
    if {$n > 1 && $net ni {vss vdd} && ![dict exists $trunk $net]} {
        error "net $net has $n buses and no trunk"
    }
}

# Trunks up from the lower edge
set ybot [lindex [dict get $regions degen] 1]
dict for {net trunk_x} $trunk {
    set y2 [expr {$ybot + 2.0}]
    if {[dict exists $reach $net]} {
        set y2 [expr {max($y2, [tcl::mathfunc::max {*}[dict get $reach $net]] + 0.3)}]
    }
    rect m3 [expr {$trunk_x - $trunk_half}] $ybot [expr {$trunk_x + $trunk_half}] $y2
}

paint_vias

# Port labels in schematic order
label_ports $ports mirror $ybot $trunk

write_gds $top
