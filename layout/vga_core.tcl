# ------------------------------------------------------------------------------
# vga_core.tcl  drawn VGA core from the kit device generators
# ------------------------------------------------------------------------------

# paths from the project root
set out_dir build/layout
file mkdir $out_dir
cd $out_dir
snap internal

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
# Coordinates are in um, snapped to the 5 nm grid.
proc um {value} {
    return [expr {round($value / 0.005)}]i
}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc hwire {layer y x0 x1 {width 0.32}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1) - $half}] [expr {$y - $half}] \
        [expr {max($x0, $x1) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y0 y1 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1) - $half}] \
        [expr {$x + $half}] [expr {max($y0, $y1) + $half}]
}

# via1 with its metal pads, taller on wide columns
proc via1 {x y {height 0.26}} {
    set half [expr {$height / 2.0}]
    rect m1 [expr {$x - 0.16}] [expr {$y - $half - 0.03}] [expr {$x + 0.16}] [expr {$y + $half + 0.03}]
    rect m2 [expr {$x - 0.16}] [expr {$y - $half - 0.03}] [expr {$x + 0.16}] [expr {$y + $half + 0.03}]
    rect via1 [expr {$x - 0.13}] [expr {$y - $half}] [expr {$x + 0.13}] [expr {$y + $half}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# m1 up to an m3 trunk at x, the via1 offset to the m1 side
# li column up to m2, for columns drawn without their own m1
proc via_li {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via1 $x $y
}

proc stack12 {x y offset} {
    set x1 [expr {$x + $offset}]
    via1 $x1 $y
    via2 $x $y
    rect m2 [expr {min($x, $x1) - 0.19}] [expr {$y - 0.19}] [expr {max($x, $x1) + 0.19}] [expr {$y + 0.19}]
}

# Tap strip along a centre line. The cuts stop at the line ends and the
# implant, li and m1 run on past them, which covers the one-sided end rules.
proc tap {implant contact x0 y0 x1 y1 {inset 0.0}} {
    set along [expr {($x1 - $x0) >= ($y1 - $y0) ? "x" : "y"}]
    set cut [expr {-$inset}]
    foreach {layer side run} [list $implant 0.13 0.215 $contact 0.085 $cut li 0.085 0.165 \
                                   mcon 0.085 $cut m1 0.115 0.145] {
        if {$along eq "x"} {
            rect $layer [expr {$x0 - $run}] [expr {$y0 - $side}] [expr {$x1 + $run}] [expr {$y1 + $side}]
        } else {
            rect $layer [expr {$x0 - $side}] [expr {$y0 - $run}] [expr {$x1 + $side}] [expr {$y1 + $run}]
        }
    }
}

proc ptap {x0 y0 x1 y1 {inset 0.0}} { tap psd psc $x0 $y0 $x1 $y1 $inset }
proc ntap {x0 y0 x1 y1 {inset 0.0}} { tap nsd nsc $x0 $y0 $x1 $y1 $inset }

proc ring {x0 y0 x1 y1} {
    ptap $x0 $y0 $x1 $y0
    ptap $x0 $y1 $x1 $y1
    ptap $x0 $y0 $x0 $y1 0.3
    ptap $x1 $y0 $x1 $y1 0.3
}

# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------
# place centres a generated device on (x, y) and returns the centre it got
proc place {name type x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    set bounds [box values]
    set width  [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
    set height [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
    set llx [expr {round($x / 0.005 - $width / 2.0)}]
    set lly [expr {round($y / 0.005 - $height / 2.0)}]
    move to ${llx}i ${lly}i
    select clear
    return [list [expr {($llx + $width / 2.0) * 0.005}] [expr {($lly + $height / 2.0) * 0.005}]]
}

# nfet or pfet, with column 0 (a drain) on the left as the generator draws it
proc mos {name type x y w l nf args} {
    global dev
    set centre [place $name sky130_fd_pr__${type}_01v8 $x $y w $w l $l nf $nf guard 0 {*}$args]
    # the generator rounds each half pitch to the grid
    set effective [expr {($nf > 1 && $l < 0.185) ? 0.185 : $l}]
    set pitch [expr {2 * round(($effective / 2.0 + 0.145) / 0.005) * 0.005}]
    set cx [lindex $centre 0]
    set cy [lindex $centre 1]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$cx + ($k - $nf / 2.0) * $pitch}]
    }
    set dev($name) [dict create cx $cx cy $cy w $w l $l nf $nf columns $columns \
        top [expr {$cy + $w / 2.0 + 0.275}] bottom [expr {$cy - $w / 2.0 - 0.275}]]
    return $dev($name)
}

proc get {name key} {
    global dev
    return [dict get $dev($name) $key]
}

# Gate bar over the top contacts. Below 0.26 um the generator alternates the
# contacts top and bottom, so those devices get a closed m1 ring instead.
proc gate_bar {name} {
    set columns [get $name columns]
    if {[get $name l] < 0.26 && [get $name nf] > 1} {
        set left  [expr {[lindex $columns 0] - 0.55}]
        set right [expr {[lindex $columns end] + 0.55}]
        hwire m1 [get $name top] $left $right 0.23
        hwire m1 [get $name bottom] $left $right 0.23
        rect m1 $left [get $name bottom] [expr {$left + 0.25}] [get $name top]
        rect m1 [expr {$right - 0.25}] [get $name bottom] $right [get $name top]
    } else {
        set inset [expr {([lindex $columns 1] - [lindex $columns 0]) / 2.0 - 0.23}]
        hwire m1 [get $name top] [expr {[lindex $columns 0] + $inset}] \
            [expr {[lindex $columns end] - $inset}] 0.23
    }
}

# Gate out on m2 from the end finger nearest the trunk. The via is raised
# 50 nm so that its m1 pad clears the drain and source columns below the bar.
proc gate_route {name x_trunk} {
    set columns [get $name columns]
    set half_pitch [expr {([lindex $columns 1] - [lindex $columns 0]) / 2.0}]
    if {$x_trunk < [get $name cx]} {
        set x [expr {[lindex $columns 0] + $half_pitch}]
    } else {
        set x [expr {[lindex $columns end] - $half_pitch}]
    }
    set y [expr {[get $name top] + 0.05}]
    via1 $x $y
    hwire m2 $y $x $x_trunk
    via2 $x_trunk $y
}

# Shorted dummy at distance offset from the end column, tied down to the tap
# strip at tap_y
proc dummy {name end offset tap_y} {
    set columns [get $name columns]
    set x [expr {$end eq "left" ? [lindex $columns 0] - $offset : [lindex $columns end] + $offset}]
    set y [get $name cy]
    set w [get $name w]
    set l [get $name l]
    mos ${name}_$end nfet $x $y $w $l 1
    set half_width [expr {$l / 2.0 + 0.145 + 0.16}]
    set half_height [expr {$w / 2.0 + 0.39}]
    rect m1 [expr {$x - $half_width}] [expr {min($y - $half_height, $tap_y)}] \
        [expr {$x + $half_width}] [expr {$y + $half_height}]
}

# m2 track across the device at offset dy, with a via on every even (drain)
# or odd (source) column, run out to x_end
proc strap {name parity dy x_end {height 0.6}} {
    set y [expr {[get $name cy] + $dy}]
    set columns [get $name columns]
    for {set k $parity} {$k < [llength $columns]} {incr k 2} {
        via1 [lindex $columns $k] $y [expr {$height - 0.06}]
    }
    set x0 [expr {min([lindex $columns 0], $x_end)}]
    set x1 [expr {max([lindex $columns end], $x_end)}]
    hwire m2 $y $x0 $x1 $height
}

# ==============================================================================
# gm_cell
# ==============================================================================
cellname create gm_cell
load gm_cell

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Trunks run on m3 in a lane at each side, each lane position one net.
set gm_width  44.0
set gm_height 59.1
set middle    22.0
array set lane {gp 1.0 vbn 1.8 tail 2.6 srcp 3.4 dp 4.2 sn 5.0}
array set lane [list gn  [expr {$gm_width - 1.0}] vss  [expr {$gm_width - 1.8}] \
                     ntail [expr {$gm_width - 2.6}] srcn [expr {$gm_width - 3.4}] \
                     dn  [expr {$gm_width - 4.2}] sp   [expr {$gm_width - 5.0}]]

# row centres, bottom to top, and the tap strips between the rows
set y_tail_b  6.7
set y_tail_a  19.1
set y_switch  29.0
set y_res_b   35.76
set y_res_a   41.42
set y_pair    47.9
set y_cascode 55.0
set tap_ring  0.4
set tap_tail  12.9
set tap_res   25.3
set tap_mid   32.7
set tap_pair  44.5
set tap_top   51.44

# ------------------------------------------------------------------------------
# Tail mirror and enable switch
# ------------------------------------------------------------------------------
# The 66 tail fingers are drawn as two rows of 33.
foreach {name y} [list Mta $y_tail_a Mtb $y_tail_b] {
    mos $name nfet $middle $y 10 0.5 33
    gate_bar $name
    gate_route $name $lane(vbn)
    strap $name 0  2.0 $lane(ntail) 0.8
    strap $name 1 -2.0 $lane(vss) 0.8
    via2 $lane(ntail) [expr {$y + 2.0}]
    via2 $lane(vss) [expr {$y - 2.0}]
}

mos Men nfet $middle $y_switch 5 0.15 20
gate_bar Men
gate_route Men $middle
strap Men 0  1.2 $lane(tail)
strap Men 1 -1.2 $lane(ntail)
via2 $lane(tail) [expr {$y_switch + 1.2}]
via2 $lane(ntail) [expr {$y_switch - 1.2}]

# ------------------------------------------------------------------------------
# Degeneration
# ------------------------------------------------------------------------------
# Two rows of five strips, p and n alternating so the sides share a centroid.
set strip_pitch 6.5
foreach {row y order} [list a $y_res_a {p n p n p} b $y_res_b {n p n p n}] {
    for {set k 0} {$k < 5} {incr k} {
        set side [lindex $order $k]
        set x [expr {$middle + ($k - 2) * $strip_pitch}]
        place R${row}$k sky130_fd_pr__res_high_po_5p73 $x $y w 5.73 l 0.51 guard 0
        set dy [expr {$side eq "p" ? 0.75 : 1.75}]
        set via_y [expr {$y + $dy}]
        rect via1 [expr {$x - 2.4}] [expr {$via_y - 0.13}] [expr {$x + 2.4}] [expr {$via_y + 0.13}]
        rect via1 [expr {$x - 2.4}] [expr {$y - 1.38}] [expr {$x + 2.4}] [expr {$y - 1.12}]
    }
    set x0 [expr {$middle - 2 * $strip_pitch - 2.9}]
    set x1 [expr {$middle + 2 * $strip_pitch + 2.9}]
    hwire m2 [expr {$y + 0.75}] $lane(srcp) $x1
    hwire m2 [expr {$y + 1.75}] $x0 $lane(srcn)
    hwire m2 [expr {$y - 1.25}] $lane(tail) $x1
    via2 $lane(srcp) [expr {$y + 0.75}]
    via2 $lane(srcn) [expr {$y + 1.75}]
    via2 $lane(tail) [expr {$y - 1.25}]
}

# ------------------------------------------------------------------------------
# Input pair and cascode switches
# ------------------------------------------------------------------------------
set x_left  [expr {$middle - 8.0}]
set x_right [expr {$middle + 8.0}]

mos M1 nfet $x_left  $y_pair 5 0.15 30
mos M2 nfet $x_right $y_pair 5 0.15 30
gate_bar M1
gate_bar M2
gate_route M1 $lane(gp)
gate_route M2 $lane(gn)
strap M1 0  1.2 $lane(dp)
strap M1 1 -1.2 $lane(srcp)
strap M2 0  1.2 $lane(dn)
strap M2 1 -1.2 $lane(srcn)
via2 $lane(dp)   [expr {$y_pair + 1.2}]
via2 $lane(srcp) [expr {$y_pair - 1.2}]
via2 $lane(dn)   [expr {$y_pair + 1.2}]
via2 $lane(srcn) [expr {$y_pair - 1.2}]

mos M3 nfet $x_left  $y_cascode 5 0.15 12
mos M4 nfet $x_right $y_cascode 5 0.15 12
gate_bar M3
gate_bar M4
gate_route M3 $middle
gate_route M4 $middle
strap M3 0  1.2 $lane(sn)
strap M3 1 -1.2 $lane(dp)
strap M4 0  1.2 $lane(sp)
strap M4 1 -1.2 $lane(dn)
via2 $lane(sn) [expr {$y_cascode + 1.2}]
via2 $lane(dp) [expr {$y_cascode - 1.2}]
via2 $lane(sp) [expr {$y_cascode + 1.2}]
via2 $lane(dn) [expr {$y_cascode - 1.2}]

# ------------------------------------------------------------------------------
# Dummies
# ------------------------------------------------------------------------------
# Each row ends in a shorted dummy of its own size, outside the gate ring.
# The pair rows meet in the middle, so only their outer ends get one.
foreach {name ends tap_y} [list Mtb {left right} $tap_ring Mta {left right} $tap_tail \
                               Men {left right} $tap_res M1 left $tap_pair M2 right $tap_pair \
                               M3 {left right} $tap_top M4 {left right} $tap_top] {
    set offset [expr {[get $name l] < 0.26 ? 1.3 : 1.0}]
    foreach end $ends { dummy $name $end $offset $tap_y }
}

# ------------------------------------------------------------------------------
# Trunks and guard ring
# ------------------------------------------------------------------------------
vwire m3 $lane(gp)    0.0 [expr {[get M1 top] + 0.05}]
vwire m3 $lane(gn)    0.0 [expr {[get M2 top] + 0.05}]
vwire m3 $lane(vbn)   0.0 [expr {[get Mta top] + 0.05}]
vwire m3 $lane(vss)   0.0 $gm_height
vwire m3 $lane(ntail) [expr {$y_tail_b + 2.0}] [expr {$y_switch - 1.2}]
vwire m3 $lane(tail)  [expr {$y_switch + 1.2}] [expr {$y_res_a - 1.25}]
vwire m3 $lane(srcp)  [expr {$y_res_b + 0.75}] [expr {$y_pair - 1.2}]
vwire m3 $lane(srcn)  [expr {$y_res_b + 1.75}] [expr {$y_pair - 1.2}]
vwire m3 $lane(dp)    [expr {$y_pair + 1.2}] [expr {$y_cascode - 1.2}]
vwire m3 $lane(dn)    [expr {$y_pair + 1.2}] [expr {$y_cascode - 1.2}]
vwire m3 $lane(sn)    [expr {$y_cascode + 1.2}] $gm_height
vwire m3 $lane(sp)    [expr {$y_cascode + 1.2}] $gm_height
vwire m3 $middle 0.0 [expr {[get M3 top] + 0.05}]

ring 0.5 $tap_ring [expr {$gm_width - 0.5}] [expr {$gm_height - 0.4}]
foreach y [list $tap_tail $tap_res $tap_mid $tap_pair $tap_top] {
    ptap 0.5 $y [expr {$gm_width - 0.5}] $y
}
foreach y [list $tap_ring [expr {$gm_height - 0.4}]] {
    via1 [expr {$lane(vss) - 0.35}] $y
    via2 $lane(vss) $y
    hwire m2 $y [expr {$lane(vss) - 0.35}] $lane(vss) 0.38
}

save gm_cell

# ==============================================================================
# split_array
# ==============================================================================
cellname create split_array
load split_array

# ------------------------------------------------------------------------------
# Placement table
# ------------------------------------------------------------------------------
# Each row lists slots 0 to 9 of the p half-row and then the centre slot 10;
# slots 11 to 20 mirror 9 to 0. Code 0 is Ma0, aK is MaK, bK is MbK. The n
# array is the mirror image of the p array about the centre line.
set placement {
    {0 0 0  a1 b1 a2 b2 a5 b5 a7  a2}
    {0 a3 b3 a5 b5 a7 b7 a7 b7 a4  a4}
    {0 a3 a4 b4 a6 b6 a6 b6 a6 b7  a7}
    {0 b3 b4 b4 a6 b6 b6 a6 b6 b7  b7}
    {0 a3 b3 a5 b5 a7 b7 a7 b7 a4  b4}
    {0 0 0  a1 b1 a2 b2 a5 b5 a7  b2}
}

proc slot_code {row slot} {
    set half [expr {$slot <= 10 ? $slot : 20 - $slot}]
    return [lindex $row $half]
}

proc gate_net {code} {
    if {$code eq "0"} { return vcas }
    return g$code
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
set slot_pitch 1.2
set row_pitch  8.8
set row_base   3.0
set x_slot0    6.2
set axis       47.0
set ring_left  3.6
set ring_right 32.6
set track_base 2.0
set track_step 0.6

# source, output and supply tracks over each row, spread to cut their coupling
set sd_offset  0.78

# outer trunks of the p side, mirrored on the n side
array set outer {vdd 1.0 out 1.8 src 2.6}

# one inverter a driver column, its output trunk 0.22 left of the centre
set driver_x0 36.2
set driver_pitch 1.8
set vcas_x 34.4
set gate_x(vcas) $vcas_x
for {set k 1} {$k <= 7} {incr k} {
    set gate_x(gb$k) [expr {$driver_x0 + (2 * $k - 2) * $driver_pitch - 0.22}]
    set gate_x(ga$k) [expr {$driver_x0 + (2 * $k - 1) * $driver_pitch - 0.22}]
}

proc mirror {x} {
    global axis
    return [expr {2 * $axis - $x}]
}

# ------------------------------------------------------------------------------
# Unit rows
# ------------------------------------------------------------------------------
set top_row_y [expr {$row_base + 5 * $row_pitch}]
foreach net [array names gate_x] { set gate_low($net) 1e9 }

for {set r 0} {$r < 6} {incr r} {
    set row [lindex $placement $r]
    set y [expr {$row_base + $r * $row_pitch}]

    # one gate track per net in the row, in order of first use
    set tracks {}
    for {set c 0} {$c <= 10} {incr c} {
        set net [gate_net [lindex $row $c]]
        if {[lsearch $tracks $net] < 0} { lappend tracks $net }
    }

    foreach side {p n} {
        for {set c -1} {$c <= 21} {incr c} {
            set x [expr {$x_slot0 + $c * $slot_pitch}]
            if {$side eq "n"} { set x [mirror $x] }
            set name U${side}_${r}_[expr {$c + 1}]

            # dummies close the row, every terminal on the ring
            if {$c < 0 || $c > 20} {
                mos $name nfet $x $y 2 0.3 1
                rect m1 [expr {$x - 0.44}] [expr {$y - 1.39}] [expr {$x + 0.44}] [expr {$y + 1.39}]
                set ring_x [expr {$c < 0 ? $ring_left : $ring_right}]
                if {$side eq "n"} { set ring_x [mirror $ring_x] }
                hwire m1 $y $x $ring_x 0.6
                continue
            }

            # Units keep their drain and source columns on li, with m1 only at
            # the vias. Full m1 columns put about 0.25 fF from each output
            # drain to the source beside it.
            mos $name nfet $x $y 2 0.3 1 viasrc 0 viadrn 0
            # the bottom gate contact is unused and needs m1 area
            rect m1 [expr {$x - 0.145}] [expr {$y - 1.5}] [expr {$x + 0.145}] [expr {$y - 1.16}]

            set code [slot_code $row $c]
            set drain_net [expr {$code eq "0" || [string index $code 0] eq "a" ? "out" : "vdd"}]
            set drain_x [expr {$side eq "p" ? $x - 0.295 : $x + 0.295}]
            set source_x [expr {$side eq "p" ? $x + 0.295 : $x - 0.295}]
            via_li $source_x [expr {$y - $sd_offset}]
            via_li $drain_x [expr {$drain_net eq "out" ? $y : $y + $sd_offset}]

            set net [gate_net $code]
            set track_y [expr {$y + $track_base + [lsearch $tracks $net] * $track_step}]
            rect m1 [expr {$x - 0.145}] [expr {$y + 1.16}] [expr {$x + 0.145}] [expr {$track_y + 0.16}]
            via1 $x $track_y
        }

        # drain and source tracks out to the trunks
        set x_in  [expr {$x_slot0 + 21 * $slot_pitch}]
        set x_out $outer(vdd)
        if {$side eq "n"} {
            set x_in  [mirror $x_in]
            set x_out [mirror $x_out]
        }
        hwire m2 [expr {$y - $sd_offset}] $x_out $x_in
        hwire m2 $y                       $x_out $x_in
        hwire m2 [expr {$y + $sd_offset}] $x_out $x_in
        foreach {net dy} [list src -$sd_offset out 0.0 vdd $sd_offset] {
            set x [expr {$side eq "p" ? $outer($net) : [mirror $outer($net)]}]
            via2 $x [expr {$y + $dy}]
        }
    }

    # gate tracks run across both arrays and the trunk zone
    set i 0
    foreach net $tracks {
        set track_y [expr {$y + $track_base + $i * $track_step}]
        set first 21
        for {set c 0} {$c <= 10} {incr c} {
            if {[gate_net [slot_code $row $c]] eq $net} { set first [expr {min($first, $c)}] }
        }
        set x0 [expr {$x_slot0 + $first * $slot_pitch}]
        hwire m2 $track_y $x0 [mirror $x0]
        via2 $gate_x($net) $track_y
        set gate_low($net) [expr {min($gate_low($net), $track_y)}]
        incr i
    }
}

# ------------------------------------------------------------------------------
# Rings and outer trunks
# ------------------------------------------------------------------------------
set ring_bottom 1.0
set ring_top [expr {$top_row_y + 7.6}]
foreach side {p n} {
    set x0 $ring_left
    set x1 $ring_right
    if {$side eq "n"} {
        set x0 [mirror $ring_right]
        set x1 [mirror $ring_left]
    }
    ring $x0 $ring_bottom $x1 $ring_top
}
# join the rings under the trunk zone
ptap $ring_right $ring_bottom [mirror $ring_right] $ring_bottom

# ------------------------------------------------------------------------------
# Gate drivers
# ------------------------------------------------------------------------------
# Two inverters for each fine bit on the vcas rail. Ia gives gbK from fK and
# Ib gives gaK from gbK.
set y_nmos [expr {$ring_top + 2.6}]
set y_pmos [expr {$y_nmos + 3.2}]
set y_ntap [expr {$y_pmos + 2.0}]
set y_gate [expr {$y_pmos - 1.9}]
set y_ptap [expr {$y_nmos - 1.55}]
set x_last [expr {$driver_x0 + 13 * $driver_pitch}]

rect nwell [expr {$vcas_x - 0.6}] [expr {$y_pmos - 1.6}] [expr {$x_last + 1.2}] [expr {$y_ntap + 0.6}]
ntap [expr {$vcas_x}] $y_ntap [expr {$x_last + 0.6}] $y_ntap
ptap $ring_right $y_ptap [expr {$x_last + 0.6}] $y_ptap
ptap $ring_right $ring_top $ring_right $y_ptap 0.3

for {set i 0} {$i < 14} {incr i} {
    set k [expr {$i / 2 + 1}]
    set x [expr {$driver_x0 + $i * $driver_pitch}]
    mos P$i pfet $x $y_pmos 2 0.15 1
    mos N$i nfet $x $y_nmos 1 0.15 1
    rect m1 [expr {$x - 0.145}] [expr {$y_pmos + 1.205}] [expr {$x + 0.145}] [expr {$y_pmos + 1.55}]
    rect m1 [expr {$x - 0.145}] [expr {$y_nmos - 1.05}] [expr {$x + 0.145}] [expr {$y_nmos - 0.66}]

    # gate strip and input stub
    rect m1 [expr {$x - 0.145}] [expr {$y_nmos + 0.66}] [expr {$x + 0.145}] [expr {$y_pmos - 1.205}]
    hwire m1 $y_gate [expr {$x - 0.9}] $x 0.32
    via1 [expr {$x - 0.9}] $y_gate

    # sources to the tap strips
    rect m1 [expr {$x + 0.30}] [expr {$y_pmos + 0.5}] [expr {$x + 0.53}] $y_ntap
    rect m1 [expr {$x + 0.30}] $y_ptap [expr {$x + 0.53}] [expr {$y_nmos - 0.3}]

    # output on m2 from drain to drain, then down on its trunk
    via1 [expr {$x - 0.22}] [expr {$y_pmos - 0.6}]
    via1 [expr {$x - 0.22}] [expr {$y_nmos + 0.2}]
    vwire m2 [expr {$x - 0.22}] [expr {$y_nmos - 0.25}] [expr {$y_pmos - 0.6}] 0.32
    via2 [expr {$x - 0.22}] [expr {$y_nmos - 0.25}]

    if {$i % 2 == 0} {
        # fK input up to the top edge
        via2 [expr {$x - 0.9}] $y_gate
        set input_x(f$k) [expr {$x - 0.9}]
    } else {
        # gbK from the previous output stub
        hwire m2 $y_gate [expr {$x - $driver_pitch - 0.22}] [expr {$x - 0.9}] 0.32
    }
}

# ------------------------------------------------------------------------------
# Gate trunks
# ------------------------------------------------------------------------------
foreach net [array names gate_x] {
    if {$net eq "vcas"} continue
    vwire m3 $gate_x($net) $gate_low($net) [expr {$y_nmos - 0.25}]
}

# ------------------------------------------------------------------------------
# Loads and vcas decoupling
# ------------------------------------------------------------------------------
set y_load [expr {$ring_top + 6.0}]
set x_load 29.0
foreach side {p n} {
    set x [expr {$side eq "p" ? $x_load : [mirror $x_load]}]
    place RL$side sky130_fd_pr__res_high_po_5p73 $x $y_load w 5.73 l 5.06 guard 0
    foreach {net dy} {out -3.4 vdd 3.4} {
        set y [expr {$y_load + $dy}]
        rect via1 [expr {$x - 2.4}] [expr {$y - 0.13}] [expr {$x + 2.4}] [expr {$y + 0.13}]
        set trunk_x [expr {$side eq "p" ? $outer($net) : [mirror $outer($net)]}]
        hwire m2 $y $trunk_x [expr {$side eq "p" ? $x + 2.5 : $x - 2.5}]
        via2 $trunk_x $y
    }
}

set y_mim [expr {$ring_top + 11.5}]
place Cvcas sky130_fd_pr__cap_mim_m3_1 15.0 $y_mim w 20 l 20
# bottom plate down to the ring
vwire m3 15.0 $ring_top [expr {$y_mim - 9.0}]
via2 15.0 $ring_top
via1 15.0 $ring_top
set top_edge [expr {$y_mim + 13.0}]

# ------------------------------------------------------------------------------
# Supply and output trunks
# ------------------------------------------------------------------------------
foreach {net y0 y1} [list vdd [expr {$row_base + $sd_offset}] [expr {$top_edge - 0.5}] \
                          out $row_base [expr {$y_load - 3.4}] \
                          src 0.0 [expr {$top_row_y - $sd_offset}]] {
    vwire m3 $outer($net) $y0 $y1
    vwire m3 [mirror $outer($net)] $y0 $y1
}

# vcas trunk: Ma0 gates, driver tap strip and the MIM top plate
vwire m3 $vcas_x $gate_low(vcas) [expr {$y_mim + 11.0}]
stack12 $vcas_x $y_ntap 0.35
via3 $vcas_x [expr {$y_mim + 11.0}]
vwire m4 15.0 $y_mim [expr {$y_mim + 11.0}] 0.8
hwire m4 [expr {$y_mim + 11.0}] 15.0 $vcas_x 0.8

# vdd across the top
foreach x [list $outer(vdd) [mirror $outer(vdd)]] { via3 $x [expr {$top_edge - 0.5}] }
hwire m4 [expr {$top_edge - 0.5}] $outer(vdd) [mirror $outer(vdd)] 0.8

# fK inputs up to the top edge
foreach net [array names input_x] {
    vwire m3 $input_x($net) $y_gate $top_edge
}

# vss down to the bus under the array
stack12 $ring_left $ring_bottom 0.6
vwire m3 $ring_left 0.0 $ring_bottom

save split_array
cellname delete (UNNAMED)

# ==============================================================================
# vga_core
# ==============================================================================
cellname create vga_core
load vga_core

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
set bus_vbn   1.0
set bus_vss   2.2
set gm_y      3.4
# the vss bus runs between the summing-node buses to keep sp off sn
set bus_sn    [expr {$gm_y + $gm_height + 1.0}]
set bus_vss_top [expr {$bus_sn + 1.2}]
set bus_sp    [expr {$bus_vss_top + 1.2}]
set split_y   [expr {$bus_sp + 1.0}]

# the array axis sits over the middle of the four Gm cells
set split_x   [expr {2 * $gm_width - $axis}]

for {set k 0} {$k < 4} {incr k} {
    getcell gm_cell child 0 0 parent [um [expr {$k * $gm_width}]] [um $gm_y]
}
getcell split_array child 0 0 parent [um $split_x] [um $split_y]

# ------------------------------------------------------------------------------
# Buses
# ------------------------------------------------------------------------------
set right_end [expr {4 * $gm_width}]
hwire m4 $bus_vbn 0.0 $right_end 0.8
hwire m4 $bus_vss 0.0 $right_end 0.8
hwire m4 $bus_sn  0.0 $right_end 0.8
hwire m4 $bus_sp  0.0 $right_end 0.8
hwire m4 $bus_vss_top 0.0 $right_end 0.8

for {set k 0} {$k < 4} {incr k} {
    set x0 [expr {$k * $gm_width}]
    vwire m3 [expr {$x0 + $lane(vbn)}] $bus_vbn $gm_y
    via3 [expr {$x0 + $lane(vbn)}] $bus_vbn
    vwire m3 [expr {$x0 + $lane(vss)}] $bus_vss $gm_y
    via3 [expr {$x0 + $lane(vss)}] $bus_vss
    foreach net {sn sp vss} bus [list $bus_sn $bus_sp $bus_vss_top] {
        set x [expr {$x0 + $lane($net)}]
        vwire m3 $x [expr {$gm_y + $gm_height}] $bus
        via3 $x $bus
    }
}

# the split array source trunks and ring tap
foreach {x bus} [list [expr {$split_x + $outer(src)}] $bus_sp \
                      [expr {$split_x + [mirror $outer(src)]}] $bus_sn \
                      [expr {$split_x + $ring_left}] $bus_vss_top] {
    vwire m3 $x $bus $split_y
    via3 $x $bus
}

# ------------------------------------------------------------------------------
# Port labels
# ------------------------------------------------------------------------------
proc port_label {net layer x y} {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    label $net c $layer
}

for {set k 0} {$k < 4} {incr k} {
    set x0 [expr {$k * $gm_width}]
    port_label g${k}p m3 [expr {$x0 + $lane(gp)}] [expr {$gm_y + 0.2}]
    port_label g${k}n m3 [expr {$x0 + $lane(gn)}] [expr {$gm_y + 0.2}]
    port_label c[expr {3 - $k}] m3 [expr {$x0 + $middle}] [expr {$gm_y + 0.2}]
}
port_label vbn  m4 0.4 $bus_vbn
port_label vss  m4 0.4 $bus_vss
port_label outp m3 [expr {$split_x + $outer(out)}] [expr {$split_y + $row_base}]
port_label outn m3 [expr {$split_x + [mirror $outer(out)]}] [expr {$split_y + $row_base}]
port_label vdd  m3 [expr {$split_x + $outer(vdd)}] [expr {$split_y + $row_base + $sd_offset}]
port_label vcas m3 [expr {$split_x + $vcas_x}] [expr {$split_y + $gate_low(vcas)}]
for {set k 1} {$k <= 7} {incr k} {
    port_label f$k m3 [expr {$split_x + $input_x(f$k)}] [expr {$split_y + $top_edge - 0.2}]
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
writeall force
gds write vga_core.gds
quit -noprompt
