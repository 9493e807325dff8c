# Drawing helpers shared by the teawake layout scripts.
#
# Boxes and vias on the 5 nm grid, the kit's devices placed with
# magic::gencell, rows of units centred on x = 0 with their stripes and gates
# on metal2 buses in the channels between rows, regions in their tap rings,
# and the GDS written at the end. Each script sources this file from the
# project root, draws its own rows and its own trunks and labels its ports.

# Drawing pitches in um, which a script may set again after sourcing
set unit_gap   0.7    ;# between unit outlines in a row
set bus_pitch  0.5
set bus_half   0.17
set trunk_pitch 0.8
set trunk_half 0.2
set ring_band  0.6
set res_pitch  0.83   ;# the kit generator's own pitch for nx > 1

# Boxes and vias

# Not named snap, which would replace Magic's own command that the generator uses.
proc on_grid {v} {
    # 5 nm grid
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

# Vias are painted last, since metal painted over a via erases it.
set vias {}
proc via1 {x y} {
    global vias
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    lappend vias [list via1 $x $y 0.13]
}
proc via2 {x y} {
    global vias
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    lappend vias [list via2 $x $y 0.14]
}

proc via3 {x y} {
    global vias
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    lappend vias [list via3 $x $y 0.16]
}

proc box_um {} {
    # box in um
    return [lmap v [box values] {magic::i2u $v}]
}

proc probe {types} {
    # outline in um of layers under the box; subcells must be expanded
    select clear
    select area $types
    set b [lmap v [select bbox] {magic::i2u $v}]
    select clear
    return $b
}

# Devices

set parking 0
proc generate {name model params} {
    # Generated away from the drawing and measured there, since the
    # generator's origin moves with the contacts drawn.
    global parking
    set x [expr {-5000 - 100 * [incr parking]}]
    box ${x}um -5000um ${x}um -5000um
    magic::gencell sky130::$model $name {*}$params guard 0 topc 0 botc 1
    expand
    set outline [box_um]
    set d [dict create name $name nf [dict get $params nf] bbox $outline]
    dict set d chan [probe "nfet,nfetlvt,pfet,pfetlvt"]
    dict set d cont [probe "ndc,pdc"]
    dict set d poly [probe "pc"]
    return $d
}

proc shift {b dx dy} {
    lassign $b x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc move_use {name outline dx dy} {
    select clear
    select cell $name
    lassign $outline x1 y1 x2 y2
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    move to [on_grid [expr {$x1 + $dx}]]um [on_grid [expr {$y1 + $dy}]]um
    select clear
}

# Rows, channels and buses

set level 0          ;# top of what is drawn so far
set pending {}     ;# stripes waiting for the next channel: net x y
set gate_bus [dict create]
set buses [dict create]
set strips {}
set region {}
set half_width 0

proc bus_add {net y x} {
    global buses region
    set key "$net@$y"
    if {[dict exists $buses $key]} {
        lassign [dict get $buses $key] n yy x1 x2 r
        dict set buses $key [list $net $y [expr {min($x1, $x)}] [expr {max($x2, $x)}] $r]
    } else {
        dict set buses $key [list $net $y $x $x $region]
    }
}

proc channel {gates {tap ""} {shield 0}} {
    # buses between two rows
    global level pending gate_bus bus_pitch strips region regions
    # Stripes end on the lower buses and gates on the upper ones, so no two
    # stubs overlap. A net on both sides gets two buses.
    set y [expr {$level + 0.45}]
    if {$shield} {
        # Bare supply bus over the clocked poly ends of the row below
        bus_add [lindex [dict get $regions $region] 0] $y 0
        set y [expr {$y + $bus_pitch}]
    }
    set stripe_bus [dict create]
    foreach n [lsort -unique [lmap p $pending {lindex $p 0}]] {
        dict set stripe_bus $n $y
        set y [expr {$y + $bus_pitch}]
    }
    set gate_bus [dict create]
    foreach n [lsort -unique $gates] {
        dict set gate_bus $n $y
        set y [expr {$y + $bus_pitch}]
    }
    set top [expr {$y - $bus_pitch}]
    if {$tap ne ""} {
        # tap strip under the buses
        if {$top < $level + 1.6} {set top [expr {$level + 1.6}]}
        lappend strips [list $tap [expr {($level + $top + 0.45) / 2.0}]]
    }
    set last [dict create]
    foreach p [lsort -real -index 1 $pending] {
        lassign $p net x y0
        set bus_y [dict get $stripe_bus $net]
        rect m1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $bus_y
        via1 $x $bus_y
        bus_add $net $bus_y $x
        # merged pads of close stripes
        if {[dict exists $last $net] && $x - [dict get $last $net] < 0.7} {
            rect m1 [dict get $last $net] [expr {$bus_y - 0.16}] $x [expr {$bus_y + 0.16}]
        }
        dict set last $net $x
    }
    set pending {}
    set level [expr {$top + 0.5}]
    return $level
}

proc row {units {gap ""}} {
    # Units: {name model params even odd gate}, where even and odd are the
    # nets of the stripes counted from the left. Centred on x = 0.
    global level pending gate_bus unit_gap half_width
    if {$gap eq ""} {set gap $unit_gap}
    set shapes {}
    set width 0
    foreach u $units {
        lassign $u name model params
        set d [generate $name $model $params]
        lappend shapes $d
        lassign [dict get $d bbox] x1 y1 x2 y2
        set width [expr {max($width, $x2 - $x1)}]
    }
    set pitch [expr {$width + $gap}]
    set n [llength $units]
    set pad_level $level
    set top $level
    set i 0
    foreach u $units d $shapes {
        lassign $u name model params even odd gate
        set centre [expr {($i - ($n - 1) / 2.0) * $pitch}]
        lassign [dict get $d chan] c1 c2 c3 c4
        lassign [dict get $d poly] p1 p2 p3 p4
        set dx [on_grid [expr {$centre - ($c1 + $c3) / 2.0}]]
        set dy [on_grid [expr {$pad_level - ($p2 + $p4) / 2.0}]]
        move_use $name [dict get $d bbox] $dx $dy
        lassign [shift [dict get $d bbox] $dx $dy] b1 b2 b3 b4
        set half_width [expr {max($half_width, abs($b1), abs($b3))}]
        lassign [shift [dict get $d chan] $dx $dy] c1 c2 c3 c4
        lassign [shift [dict get $d poly] $dx $dy] p1 p2 p3 p4
        lassign [shift [dict get $d cont] $dx $dy] k1 k2 k3 k4
        set top [expr {max($top, $c4)}]
        # gate down to its bus
        set pad_y [expr {($p2 + $p4) / 2.0}]
        rect m1 $p1 [expr {$pad_y - 0.115}] $p3 [expr {$pad_y + 0.115}]
        set bus_y [dict get $gate_bus $gate]
        rect m1 [expr {$centre - 0.115}] $bus_y [expr {$centre + 0.115}] $pad_y
        via1 $centre $bus_y
        bus_add $gate $bus_y $centre
        # stripes up to the next channel
        set nf [dict get $d nf]
        set step [expr {($k3 - $k1 - 0.17) / $nf}]
        for {set k 0} {$k <= $nf} {incr k} {
            set x [expr {$k1 + 0.085 + $k * $step}]
            lappend pending [list [expr {$k % 2 ? $odd : $even}] $x [expr {($c2 + $c4) / 2.0}]]
        }
        incr i
    }
    set level $top
}

# One resistor along x, 0.35 wide, centred on x = 0 at height y. Returns the
# x of its two contacts and of its two outer edges.
proc resistor_at {name length y} {
    global parking
    set x [expr {-5000 - 100 * [incr parking]}]
    box ${x}um -5000um ${x}um -5000um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $length guard 0
    select clear
    select cell $name
    rotate 90
    set outline [lmap v [select bbox] {magic::i2u $v}]
    lassign $outline x1 y1 x2 y2
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    expand
    lassign [probe "xpc"] k1 k2 k3 k4
    set dx [on_grid [expr {-($k1 + $k3) / 2.0}]]
    set dy [on_grid [expr {$y - ($k2 + $k4) / 2.0}]]
    move_use $name $outline $dx $dy
    return [list [expr {$k1 + $dx + 1.08}] [expr {$k3 + $dx - 1.08}] [expr {$k1 + $dx}] [expr {$k3 + $dx}]]
}

# Resistors along x, one above the other
set to_ring {}
proc resistors {list length} {
    # {name left right}, nets of the two ends; a vss end goes to the ring
    global level res_pitch to_ring half_width
    set y [expr {$level + 0.8}]
    foreach r $list {
        lassign $r name left right
        lassign [resistor_at $name $length $y] left_x right_x edge_left edge_right
        set half_width [expr {max($half_width, abs($edge_left), abs($edge_right))}]
        foreach net [list $left $right] x [list $left_x $right_x] side {-1 1} {
            if {$net eq "vss"} {
                lappend to_ring [list $x $y $side]
            } else {
                via1 $x $y
                bus_add $net $y $x
            }
        }
        set y [expr {$y + $res_pitch}]
    }
    set level [expr {$y - $res_pitch + 0.8}]
}

proc region_begin {name net} {
    global level region ring_band regions
    set region $name
    dict set regions $name [list $net $level 0]
    set level [expr {$level + $ring_band + 0.8}]
}
proc region_end {} {
    global level region ring_band regions
    set level [expr {$level + 0.8 + $ring_band}]
    lassign [dict get $regions $region] net y0
    dict set regions $region [list $net $y0 $level]
    set level [expr {$level + 2.5}]
}

# Rings, wells and tap strips

proc frame {layer x1 y1 x2 y2 w} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $w}]
    rect $layer $x1 [expr {$y2 - $w}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $w}] $y2
    rect $layer [expr {$x2 - $w}] $y1 $x2 $y2
}
proc ring {kind x1 y1 x2 y2} {
    global ring_band
    set w $ring_band
    set c [expr {($w - 0.17) / 2.0}]
    frame ${kind}sd $x1 $y1 $x2 $y2 $w
    frame li $x1 $y1 $x2 $y2 $w
    frame ${kind}sc [expr {$x1 + $c}] [expr {$y1 + $c}] [expr {$x2 - $c}] [expr {$y2 - $c}] 0.17
    frame m1 $x1 $y1 $x2 $y2 $w
    frame mcon [expr {$x1 + $c}] [expr {$y1 + $c}] [expr {$x2 - $c}] [expr {$y2 - $c}] 0.17
}
proc rings {ring_x} {
    # every region in its ring, n-wells, tap strips and ties to the ring
    global regions strips to_ring
    dict for {name info} $regions {
        lassign $info net y0 y1
        set kind [expr {$net eq "vss" ? "p" : "n"}]
        if {$kind eq "n"} {
            rect nwell [expr {-$ring_x - 0.4}] [expr {$y0 - 0.4}] [expr {$ring_x + 0.4}] [expr {$y1 + 0.4}]
        }
        ring $kind -$ring_x $y0 $ring_x $y1
    }
    foreach s $strips {
        lassign $s kind y
        set x [expr {$ring_x - 0.3}]
        rect ${kind}sd -$x [expr {$y - 0.25}] $x [expr {$y + 0.25}]
        rect li -$x [expr {$y - 0.165}] $x [expr {$y + 0.165}]
        rect ${kind}sc -$x [expr {$y - 0.085}] $x [expr {$y + 0.085}]
    }
    foreach t $to_ring {
        lassign $t x y side
        rect m1 [expr {min($x, $side * ($ring_x - 0.3))}] [expr {$y - 0.125}] \
            [expr {max($x, $side * ($ring_x - 0.3))}] [expr {$y + 0.125}]
    }
}

proc paint_vias {} {
    global vias
    foreach v $vias {
        lassign $v type x y h
        rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

proc label_ports {ports vdd_region ybot trunk {clock_trunk {}}} {
    # Ports in schematic order: vdd on the top ring of vdd_region and vss on
    # the lowest ring in metal1, the rest on their trunks' lower ends, in
    # metal4 for a clock trunk and metal3 otherwise.
    global regions ring_band trunk_half
    set index 0
    foreach p $ports {
        incr index
        if {$p eq "vdd"} {
            set y1 [lindex [dict get $regions $vdd_region] 2]
            box -1um [on_grid [expr {$y1 - $ring_band}]]um 1um [on_grid $y1]um
            set layer metal1
        } elseif {$p eq "vss"} {
            box -1um [on_grid $ybot]um 1um [on_grid [expr {$ybot + $ring_band}]]um
            set layer metal1
        } else {
            if {[dict exists $clock_trunk $p]} {
                set x [dict get $clock_trunk $p]
                set layer metal4
            } else {
                set x [dict get $trunk $p]
                set layer metal3
            }
            box [on_grid [expr {$x - $trunk_half}]]um [on_grid $ybot]um \
                [on_grid [expr {$x + $trunk_half}]]um [on_grid [expr {$ybot + 0.4}]]um
        }
        label $p c $layer
        port make $index
    }
}

proc write_gds {top} {
    select top cell
    puts "$top: [box_um] um"
    file mkdir build/layout
    gds write build/layout/$top.gds
    quit -noprompt
}

# Added for tw_det

# Tap columns in the gaps between neighbouring units of the last row, from
# y1 up to y2. A column that reaches down into a channel's tap strip is
# tied to the ring through it.
proc tap_columns {kind names y1 y2} {
    foreach left [lrange $names 0 end-1] right [lrange $names 1 end] {
        select clear
        select cell $left
        set x1 [lindex [lmap v [select bbox] {magic::i2u $v}] 2]
        select clear
        select cell $right
        set x2 [lindex [lmap v [select bbox] {magic::i2u $v}] 0]
        select clear
        set x [on_grid [expr {($x1 + $x2) / 2.0}]]
        rect ${kind}sd [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
        rect li [expr {$x - 0.165}] $y1 [expr {$x + 0.165}] $y2
        rect ${kind}sc [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
    }
}

# Added for tw_latch

# A row drawn upside down, its gate contacts on top. Each stripe runs down to
# the channel below, to the gate bus of its name there or else to the highest
# bus of its name, which a row under the channel may share. Each gate pad
# waits for the next channel as a stripe does. With equal set, every stripe
# stub runs on to the lowest of the row's buses, so each stub crosses the
# same buses.
proc row_flipped {units {equal 0} {gap ""}} {
    global level pending unit_gap half_width buses gate_bus
    if {$gap eq ""} {set gap $unit_gap}
    # highest bus of each name under the row
    set below [dict create]
    dict for {key b} $buses {
        lassign $b name y
        if {$y < $level && (![dict exists $below $name] || [dict get $below $name] < $y)} {
            dict set below $name $y
        }
    }
    set below [dict merge $below $gate_bus]
    set shapes {}
    set width 0
    foreach u $units {
        lassign $u name model params
        set d [generate $name $model $params]
        # flipped and measured again
        select clear
        select cell $name
        upsidedown
        set outline [lmap v [select bbox] {magic::i2u $v}]
        lassign $outline x1 y1 x2 y2
        box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
        dict set d bbox $outline
        dict set d chan [probe "nfet,nfetlvt,pfet,pfetlvt"]
        dict set d cont [probe "ndc,pdc"]
        dict set d poly [probe "pc"]
        lappend shapes $d
        set width [expr {max($width, $x2 - $x1)}]
    }
    set pitch [expr {$width + $gap}]
    set n [llength $units]
    set bottom [expr {$level + 0.1}]    ;# channel edge
    set top $level
    set stubs {}
    set i 0
    foreach u $units d $shapes {
        lassign $u name model params even odd gate
        set centre [expr {($i - ($n - 1) / 2.0) * $pitch}]
        lassign [dict get $d chan] c1 c2 c3 c4
        set dx [on_grid [expr {$centre - ($c1 + $c3) / 2.0}]]
        set dy [on_grid [expr {$bottom - $c2}]]
        move_use $name [dict get $d bbox] $dx $dy
        lassign [shift [dict get $d bbox] $dx $dy] b1 b2 b3 b4
        set half_width [expr {max($half_width, abs($b1), abs($b3))}]
        lassign [shift [dict get $d chan] $dx $dy] c1 c2 c3 c4
        lassign [shift [dict get $d poly] $dx $dy] p1 p2 p3 p4
        lassign [shift [dict get $d cont] $dx $dy] k1 k2 k3 k4
        # gate pad, up to the next channel
        set pad_y [expr {($p2 + $p4) / 2.0}]
        rect m1 $p1 [expr {$pad_y - 0.115}] $p3 [expr {$pad_y + 0.115}]
        lappend pending [list $gate $centre $pad_y]
        set top [expr {max($top, $pad_y + 0.2)}]
        # stripes down to their buses
        set nf [dict get $d nf]
        set step [expr {($k3 - $k1 - 0.17) / $nf}]
        for {set k 0} {$k <= $nf} {incr k} {
            set x [expr {$k1 + 0.085 + $k * $step}]
            set net [expr {$k % 2 ? $odd : $even}]
            set bus_y [dict get $below $net]
            rect m1 [expr {$x - 0.115}] $bus_y [expr {$x + 0.115}] [expr {($c2 + $c4) / 2.0}]
            via1 $x $bus_y
            bus_add $net $bus_y $x
            lappend stubs [list $x $bus_y]
        }
        incr i
    }
    if {$equal} {
        set low [tcl::mathfunc::min {*}[lmap s $stubs {lindex $s 1}]]
        foreach s $stubs {
            lassign $s x y
            if {$y > $low} {rect m1 [expr {$x - 0.115}] $low [expr {$x + 0.115}] $y}
        }
    }
    set level $top
}
