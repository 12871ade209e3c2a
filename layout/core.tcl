# core: capacitor array, mdac and cmfb switches, OTA (batch Magic, kit magicrc)

set gds_out build/layout/core.gds

# Geometry helpers, all in um on the 5 nm grid

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Via cut areas and the metal pads around them, by lower metal level
set via_size {1 0.2 2 0.2 3 0.2 4 0.2 5 0.72 6 1.9}
set pad_size {1 0.3 2 0.3 3 0.3 4 0.3 5 1.0 6 2.0}
set top_pad {1 0.3 2 0.3 3 0.4 4 0.3 5 1.7 6 3.0}

proc via {level x y} {
    global via_size pad_size top_pad
    set pad [dict get $pad_size $level]
    set upper [dict get $top_pad $level]
    centred metal$level $x $y $pad $pad
    centred metal[expr {$level + 1}] $x $y $upper $upper
    set size [dict get $via_size $level]
    centred via$level $x $y $size $size
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

proc pin {name layer x y} {
    centred $layer $x $y 0.3 0.3
    box values [snap [expr {$x - 0.1}]] [snap [expr {$y - 0.1}]] \
        [snap [expr {$x + 0.1}]] [snap [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

# Device cells

proc tag {value} {
    return [string map {. p} [format %g $value]]
}

proc device_cell {name device parameters} {
    global made
    if {![info exists made($name)]} {
        load $name -silent
        box values 0 0 0 0
        sg13g2::${device}_draw [dict merge [sg13g2::${device}_defaults] $parameters]
        set made($name) 1
        load core -silent
    }
    return $name
}

proc mos_cell {kind w l nf} {
    set name core_${kind}_w[tag $w]_l[tag $l]_f$nf
    return [device_cell $name sg13_lv_$kind \
        [list w $w l $l nf $nf topc 0 botc 1 conn_gates 1 viagate 0 doports 0]]
}

proc cap_cell {side} {
    return [device_cell core_cap_[tag $side] cap_cmim [list w $side l $side doports 0]]
}

proc rsil_cell {length} {
    return [device_cell core_rsil_l[tag $length] rsil \
        [list w 0.5 l $length guard 0 bar 0 doports 0]]
}

proc place {cell x y {orientation 0}} {
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent [snap $x] [snap $y]
}

# Channels: horizontal Metal3 lines, one a net. Device terminals reach them in
# Metal2, risers from other blocks in Metal4. Each line runs between its outermost
# connections.

set line_pitch 0.7
set line_width 0.3

proc channel {name y nets {pitch 0}} {
    global lines line_pitch
    if {$pitch == 0} {set pitch $line_pitch}
    set index 0
    foreach net $nets {
        dict set lines $name $net [expr {$y + $index * $pitch}]
        incr index
    }
    return [expr {$y + ($index - 1) * $pitch}]
}

proc line_y {name net} {
    global lines
    return [dict get $lines $name $net]
}

proc touch {name net x} {
    global reach
    lappend reach($name,$net) $x
}

proc drop {name net x y} {
    set line [line_y $name $net]
    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $line
    via 2 $x $line
    touch $name $net $x
}

# Metal4 runs vertically only, so every riser is kept apart from the others
# that share its height.
set verticals {}

proc vertical {x y1 y2} {
    global verticals
    rect metal4 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    lappend verticals [list $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
}

proc free_x {x y1 y2} {
    global verticals
    set low [expr {min($y1, $y2) - 1.0}]
    set high [expr {max($y1, $y2) + 1.0}]
    for {set step 0} {$step < 400} {incr step} {
        set trial [expr {$x + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.7}]
        set clear 1
        foreach used $verticals {
            lassign $used ux uy1 uy2
            if {abs($ux - $trial) < 0.7 && $uy1 < $high && $uy2 > $low} {
                set clear 0
                break
            }
        }
        if {$clear} {return [snap $trial]}
    }
    error "no free Metal4 track near $x"
}

proc riser {name net x y} {
    set line [line_y $name $net]
    vertical $x $y $line
    via 3 $x $line
    touch $name $net $x
}

# A riser from a device terminal on Metal2, for example a resistor end
proc terminal_riser {channel net x y} {
    via 2 $x $y
    centred metal3 $x $y 0.4 0.4
    via 3 $x $y
    riser $channel $net $x $y
}

proc draw_lines {} {
    global lines reach line_width
    dict for {name nets} $lines {
        dict for {net y} $nets {
            if {![info exists reach($name,$net)]} continue
            set xs $reach($name,$net)
            set left [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
            set right [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $left + 0.6)}]
            rect metal3 $left [expr {$y - $line_width / 2}] $right [expr {$y + $line_width / 2}]
        }
    }
}

# MOS rows sit above their channel with the gate contacts facing it. Every
# finger reaches the channel on its own, so interdigitated devices need no
# extra wiring.

set gap 1.3

proc finger_pitch {l} {
    return [expr {$l + 0.38}]
}

proc mos {kind channel x ygate w l nf drain gate source {tap_net ""} {tap_y 0}} {
    set pitch [finger_pitch $l]
    set origin_x [expr {$x + $nf / 2.0 * $pitch}]
    set origin_y [expr {$ygate + $w / 2.0 + 0.125}]
    place [mos_cell $kind $w $l $nf] $origin_x $origin_y
    set strip_end [expr {$origin_y - $w / 2.0 + 0.125}]

    for {set finger 0} {$finger <= $nf} {incr finger} {
        set xs [expr {$x + $finger * $pitch}]
        set net [expr {$finger % 2 == 0 ? $drain : $source}]
        if {$net eq $tap_net} {
            rect metal1 [expr {$xs - 0.15}] [expr {$ygate + 0.125 + $w / 2.0}] [expr {$xs + 0.15}] $tap_y
        } else {
            drop $channel $net $xs $strip_end
        }

        # the generator's contact strips on narrow fingers fall short of the Metal1 area rule
        if {$w < 0.5} {
            rect metal1 [expr {$xs - 0.15}] [expr {$strip_end + 0.04}] [expr {$xs + 0.15}] [expr {$strip_end + 0.4}]
        }
    }

    # gate contact row out to a via on the left
    set xg [expr {$x - 0.6}]
    rect metal1 [expr {$xg - 0.15}] [expr {$ygate - 0.08}] $x [expr {$ygate + 0.08}]
    via 1 $xg $ygate
    drop $channel $gate $xg $ygate
    return [expr {$x + $nf * $pitch}]
}

# A row is a list of devices {drain gate source bulk w l nf}, left to right.
# Devices that share a bulk share one well and one tap strip. Fingers on the
# bulk net (supply sources, the input pair's source) go up to the tap strip in
# Metal1 rather than down to the channel, which keeps their drops from running
# beside the outputs and crossing the first-stage lines.
proc mos_row {kind channel x ygate devices} {
    global gap
    set groups {}
    set bulk ""
    foreach device $devices {
        set this [lindex $device 3]
        if {$this ne $bulk} {
            lappend groups [list $this [list $device]]
            set bulk $this
        } else {
            set last [lindex $groups end]
            lset groups end [list $bulk [concat [lindex $last 1] [list $device]]]
        }
    }

    set right $x
    foreach group $groups {
        lassign $group bulk members
        set tallest 0
        set raised 0
        foreach device $members {
            lassign $device drain - source - w
            set tallest [expr {max($tallest, $w)}]
            if {$drain eq $bulk || $source eq $bulk} {set raised 1}
        }
        set tap_y [expr {$ygate + 0.125 + $tallest + 0.9}]

        set left [expr {$right + ($right == $x ? 0 : 4.5)}]
        set xs [expr {$left + 1.35}]
        foreach device $members {
            lassign $device drain gate source - w l nf
            set end [mos $kind $channel $xs $ygate $w $l $nf $drain $gate $source $bulk $tap_y]
            set xs [expr {$end + $gap}]
        }
        set right [expr {$xs - $gap + 0.4}]
        well_taps $kind $channel $bulk $left $right $ygate $tap_y $raised
    }
    return $right
}

# Tap strip above the tallest device, tied to its bulk line at the left end.
# A strip that carries source current gets a Metal2 strap and a second tie at
# its right end.
proc well_taps {kind channel bulk left right ygate y raised} {
    set tap [expr {$kind eq "nmos" ? "ptap" : "ntap"}]
    rect $tap $left [expr {$y - 0.25}] $right [expr {$y + 0.25}]
    rect metal1 $left [expr {$y - 0.17}] $right [expr {$y + 0.17}]
    rect ${tap}c [expr {$left + 0.1}] [expr {$y - 0.12}] [expr {$right - 0.1}] [expr {$y + 0.12}]
    if {$kind eq "pmos"} {
        rect nwell [expr {$left - 0.4}] [expr {$ygate - 0.5}] [expr {$right + 0.4}] [expr {$y + 0.6}]
    }
    set xt [expr {$left + 0.15}]
    via 1 $xt $y
    drop $channel $bulk $xt $y

    if {$raised} {
        rect metal2 $left [expr {$y - 0.3}] $right [expr {$y + 0.3}]
        for {set xv [expr {$left + 2.0}]} {$xv < $right - 1.0} {set xv [expr {$xv + 4.0}]} {
            via 1 $xv $y
        }
        set xr [expr {$right - 0.3}]
        via 1 $xr $y
        via 2 $xr $y
        centred metal3 $xr $y 0.4 0.4
        via 3 $xr $y
        riser $channel $bulk $xr $y
    }
}

# A capacitor whose plates drop to a channel in Metal4: the bottom plate from a
# tab below it at x + shift, the top plate through TopVia1 at x_top beside it.
proc capacitor {side x y top bottom channel shift x_top} {
    place [cap_cell $side] $x $y
    set plate [expr {$side / 2.0 + 0.6}]
    set xb [expr {$x + $shift}]
    rect metal5 [expr {$xb - 0.3}] [expr {$y - $plate - 1.0}] [expr {$xb + 0.3}] [expr {$y - $plate}]
    via 4 $xb [expr {$y - $plate - 0.6}]
    riser $channel $bottom $xb [expr {$y - $plate - 0.6}]
    rect metal6 [expr {$x + $side / 2.0 - 0.4}] [expr {$y - 0.85}] [expr {$x_top + 0.85}] [expr {$y + 0.85}]
    via 5 $x_top $y
    via 4 $x_top $y
    riser $channel $top $x_top $y
}

# A net that two channels share, joined by a Metal4 riser. Without a given x it
# goes where the two lines overlap, or in the gap between them, so that
# neither line grows more than it must.
proc link {net lower upper {x ""}} {
    global reach
    set low [line_y $lower $net]
    set high [line_y $upper $net]
    if {$x eq ""} {
        set a $reach($lower,$net)
        set b $reach($upper,$net)
        set inner [expr {max([tcl::mathfunc::min {*}$a], [tcl::mathfunc::min {*}$b])}]
        set outer [expr {min([tcl::mathfunc::max {*}$a], [tcl::mathfunc::max {*}$b])}]
        set x [free_x [expr {($inner + $outer) / 2.0}] $low $high]
    }
    vertical $x $low $high
    via 3 $x $low
    via 3 $x $high
    touch $lower $net $x
    touch $upper $net $x
}

load core -silent
box values 0 0 0 0

# Switch channels for the mdac and cmfb switches, pmos row below the nmos row

set shared_nets {b2 cmc b1 vinn vinp bbn a2 bbp ban a1 bap bfn vcmb bfp voutn vcm voutp}
set pswitch_top [channel pswitch 0 [concat {vdd vrefp ap_n an_n bp_n bn_n ph1n ph2n} $shared_nets]]
set switch_bottom [expr {$pswitch_top + 9.0}]
set switch_top [channel switch $switch_bottom [concat {vrefn ap an bp bn bsp bsn ph1 ph2 vss} $shared_nets]]

set nmos_switches {
    {vinp bsp bfp vss 5 0.13 4}
    {vinp bsp bap vss 5 0.13 2}
    {vinp bsp bbp vss 5 0.13 2}
    {voutp ph2 bfp vss 5 0.13 12}
    {bap an vrefn vss 6 0.13 2}
    {bbp bn vrefn vss 6 0.13 2}
    {bbn bp vrefn vss 6 0.13 2}
    {ban ap vrefn vss 6 0.13 2}
    {voutn ph2 bfn vss 5 0.13 12}
    {vinn bsn bbn vss 5 0.13 2}
    {vinn bsn ban vss 5 0.13 2}
    {vinn bsn bfn vss 5 0.13 4}
    {a1 ph2 vcm vss 0.5 0.13 1}
    {a2 ph2 vcm vss 0.5 0.13 1}
    {b1 ph2 vcmb vss 0.5 0.13 1}
    {b2 ph2 vcmb vss 0.5 0.13 1}
    {a1 ph1 voutp vss 0.5 0.13 1}
    {a2 ph1 voutn vss 0.5 0.13 1}
    {b1 ph1 cmc vss 0.5 0.13 1}
    {b2 ph1 cmc vss 0.5 0.13 1}
}
set pmos_switches {
    {vinp ph1n bfp vdd 5 0.13 4}
    {vinp ph1n bap vdd 5 0.13 2}
    {vinp ph1n bbp vdd 5 0.13 2}
    {bap ap_n vrefp vdd 5 0.13 4}
    {bbp bp_n vrefp vdd 5 0.13 4}
    {voutp ph2n bfp voutp 5 0.13 12}
    {voutn ph2n bfn voutn 5 0.13 12}
    {bbn bn_n vrefp vdd 5 0.13 4}
    {ban an_n vrefp vdd 5 0.13 4}
    {vinn ph1n bbn vdd 5 0.13 2}
    {vinn ph1n ban vdd 5 0.13 2}
    {vinn ph1n bfn vdd 5 0.13 4}
    {a1 ph2n vcm vdd 0.5 0.13 1}
    {a2 ph2n vcm vdd 0.5 0.13 1}
    {b1 ph2n vcmb vdd 0.5 0.13 1}
    {b2 ph2n vcmb vdd 0.5 0.13 1}
    {a1 ph1n voutp vdd 0.5 0.13 1}
    {a2 ph1n voutn vdd 0.5 0.13 1}
    {b1 ph1n cmc vdd 0.5 0.13 1}
    {b2 ph1n cmc vdd 0.5 0.13 1}
}
set nmos_right [mos_row nmos switch 0 [expr {$switch_top + 1.2}] $nmos_switches]
set pmos_right [mos_row pmos pswitch 0 [expr {$pswitch_top + 1.2}] $pmos_switches]

# Capacitor array: 4 x 4 units inside a ring of dummies. Columns alternate
# sides as p n n p, and within a side Cf sits at the corners and each Cs half
# on a diagonal, so every capacitor of both sides has its centroid at the centre.
# Letters are read bottom row first: F, A, B on the p side, f, a, b on the n side.

set pitch 12.0
set array_x 10.0
set array_y 72.0
set unit 6.4
set pattern {
    {F f f F}
    {A b a B}
    {B a b A}
    {F f f F}
}
set unit_net {F bfp A bap B bbp f bfn a ban b bbn}
set unit_offset {F 0 A -2 B 2 f 0 a -2 b 2}

proc unit_x {column} {
    global array_x pitch
    return [expr {$array_x + $column * $pitch}]
}
proc unit_y {row} {
    global array_y pitch
    return [expr {$array_y + $row * $pitch}]
}

set unit_cell [cap_cell $unit]
for {set column 0} {$column < 6} {incr column} {
    for {set row 0} {$row < 6} {incr row} {
        place $unit_cell [unit_x $column] [unit_y $row]
    }
}

# bottom plates: a tab below each unit drops to its line in Metal4
for {set row 1} {$row <= 4} {incr row} {
    set letters [lindex $pattern [expr {$row - 1}]]
    for {set column 1} {$column <= 4} {incr column} {
        set letter [lindex $letters [expr {$column - 1}]]
        set x [expr {[unit_x $column] + [dict get $unit_offset $letter]}]
        set y [unit_y $row]
        rect metal5 [expr {$x - 0.3}] [expr {$y - 4.8}] [expr {$x + 0.3}] [expr {$y - 3.8}]
        via 4 $x [expr {$y - 4.4}]
        riser switch [dict get $unit_net $letter] $x [expr {$y - 4.4}]
    }
}

# top plates: one TopMetal1 strip a column, up through TopVia2 at the top end
set via_row [expr {[unit_y 4] + 4.6}]
for {set column 1} {$column <= 4} {incr column} {
    set x [unit_x $column]
    rect metal6 [expr {$x - 1.5}] [unit_y 1] [expr {$x + 1.5}] [expr {[unit_y 4] + 5.6}]
    via 6 $x $via_row
}

# dummies: each top plate strapped to its own bottom plate outside the MIM, and
# the bottom plates joined in a Metal5 ring that goes to vss
proc dummy_tie {x y dx dy} {
    set ex [expr {$x + 5.0 * $dx}]
    set ey [expr {$y + 5.0 * $dy}]
    set half_x [expr {$dx == 0 ? 1.0 : 1.4}]
    set half_y [expr {$dy == 0 ? 1.0 : 1.4}]
    centred metal5 [expr {$x + 4.4 * $dx}] [expr {$y + 4.4 * $dy}] \
        [expr {2 * $half_x}] [expr {2 * $half_y}]
    set tx [expr {$dx == 0 ? 2.0 : 3.2}]
    set ty [expr {$dy == 0 ? 2.0 : 3.2}]
    centred metal6 [expr {$x + 4.2 * $dx}] [expr {$y + 4.2 * $dy}] $tx $ty
    via 5 $ex $ey
}

for {set column 0} {$column < 6} {incr column} {
    for {set row 0} {$row < 6} {incr row} {
        if {$column > 0 && $column < 5 && $row > 0 && $row < 5} continue
        set x [unit_x $column]
        set y [unit_y $row]
        if {$column == 0} {
            dummy_tie $x $y -1 0
        } elseif {$column == 5} {
            dummy_tie $x $y 1 0
        } elseif {$row == 0} {
            dummy_tie $x $y 0 -1
        } else {
            dummy_tie $x $y 0 1
        }
        if {($row == 0 || $row == 5) && $column < 5} {
            rect metal5 [expr {$x + 3.8}] [expr {$y - 1.0}] [expr {$x + $pitch - 3.8}] [expr {$y + 1.0}]
        }
        if {($column == 0 || $column == 5) && $row < 5} {
            rect metal5 [expr {$x - 1.0}] [expr {$y + 3.8}] [expr {$x + 1.0}] [expr {$y + $pitch - 3.8}]
        }
    }
}
via 4 [expr {[unit_x 0] - 5.0}] [unit_y 0]
riser switch vss [expr {[unit_x 0] - 5.0}] [unit_y 0]

# summing nodes: TopMetal2 up from each column, joined in TopMetal1 above the
# array, sumn nearer the array than sump; both leave the array at the same
# distance either side of its centre
set array_middle [expr {([unit_x 2] + [unit_x 3]) / 2.0}]
set sumn_join [expr {[unit_y 5] + 10.0}]
set sump_join [expr {[unit_y 5] + 16.0}]
foreach {column join} [list 1 $sump_join 2 $sumn_join 3 $sumn_join 4 $sump_join] {
    set x [unit_x $column]
    rect metal7 [expr {$x - 1.5}] $via_row [expr {$x + 1.5}] [expr {$join + 1.5}]
    via 6 $x $join
}
rect metal6 [expr {[unit_x 2] - 1.5}] [expr {$sumn_join - 1.5}] \
    [expr {[unit_x 3] + 1.5}] [expr {$sumn_join + 1.5}]
rect metal6 [expr {[unit_x 1] - 1.5}] [expr {$sump_join - 1.5}] \
    [expr {[unit_x 4] + 1.5}] [expr {$sump_join + 1.5}]
set sumn_x [expr {$array_middle - 3.0}]
set sump_x [expr {$array_middle + 3.0}]
via 6 $sumn_x $sumn_join
via 6 $sump_x $sump_join

# cmfb capacitors beside the array: sense pair below, refresh pair above. The
# risers of stacked capacitors step right so that they never meet.
set cmfb_caps {
    {5.8 voutp cmc}
    {5.8 voutn cmc}
    {8.2 b1 a1}
    {8.2 b2 a2}
}
set y [unit_y 0]
set index 0
foreach cap $cmfb_caps {
    lassign $cap side top bottom
    capacitor $side 92.0 $y $top $bottom switch [expr {$index - 2.0}] [expr {96.6 + $index}]
    set y [expr {$y + 14.0}]
    incr index
}

foreach net $shared_nets {
    link $net pswitch switch
}

# OTA: sizes from ota.sch, as finger width, length and fingers

set tail {2.4 0.3 20}
set input_pair {4 0.13 10}
set pcascode {3.6 0.3 20}
set top_source {2.4 0.2 6}
set second_stage {2.4 0.2 28}
set reset_p {4 0.13 8}
set first_reset_p {4 0.13 6}
set fold_sink {3.08 0.5 10}
set ncascode {2.4 0.3 10}
set load {1 0.8 28}
set reset_n {4 0.13 4}
set first_reset_n {3 0.13 12}
set top_switch {4 0.13 2}
set clamp {1 4 1}
set gate_clamp {1 4 1}
set inverter_p {1 0.13 1}
set inverter_n {1 0.13 1}
set miller 18.6
set nulling_length 112.0
set nulling_segments 4

# devices {drain gate source bulk w l nf} for a size and a finger count
proc sized {drain gate source bulk size {fingers 0}} {
    lassign $size w l nf
    if {$fingers == 0} {set fingers $nf}
    return [list $drain $gate $source $bulk $w $l $fingers]
}

# A B B A halves of a matched pair
proc pair {a b bulk size} {
    set half [expr {[lindex $size 2] / 2}]
    set first [sized {*}$a $bulk $size $half]
    set second [sized {*}$b $bulk $size $half]
    return [list $first $second $second $first]
}

# The OTA channels are spaced wider. The first-stage nodes and the outputs take
# the lines nearest the rows, to keep their drops short, the summing nodes the
# farthest ones, and quiet lines (supplies, biases, the tail node, clocks that
# hold still in p2) sit between the two halves of each pair. A line nearer the
# row is crossed by more drops, so the two channels put opposite halves nearest.
# No clock runs beside a summing line: the summing nodes float in p2 and keep
# whatever a clock edge couples onto one of them and not the other.
set ota_pitch 0.8
set otap_bottom [expr {$sump_join + 6.5}]
set otap_top [channel otap $otap_bottom {
    pd pdn sump vbp sumn vdd f1 s f2 t1 outn ph1n outp t2 x1 vbpc x2
} $ota_pitch]
set otan_bottom [expr {$otap_top + 10.0}]
set otan_top [channel otan $otan_bottom {
    pdn sumn vcmi sump ph1e pd z1 vss z2 f1 cmi cms f2 outp ph1 outn vbn x2 vbnc x1
} $ota_pitch]

# pmos row: tail, input pair in its own well with dummies, cascodes,
# first-stage reset, cross-coupled top sources interleaved in pieces (A B C D,
# then the odd finger of each, then D C B A), second stage, the power-down
# clamps of x1 and x2, output reset, and the pd inverter
set dummy [sized s s s s $input_pair 1]
set pmos_ota [list [sized s vbp vdd vdd $tail] $dummy]
lappend pmos_ota {*}[pair {f1 sumn s} {f2 sump s} s $input_pair] $dummy
lappend pmos_ota {*}[pair {x1 vbpc t1} {x2 vbpc t2} vdd $pcascode]
lappend pmos_ota [sized x1 ph1n x2 vdd $first_reset_p]
set sources [list {t1 x1 vdd} {t1 x2 vdd} {t2 x1 vdd} {t2 x2 vdd}]
set outer [expr {[lindex $top_source 2] / 2}]
set odd [expr {[lindex $top_source 2] - 2 * $outer}]
foreach {order count} [list {0 1 2 3} $outer {0 1 2 3} $odd {3 2 1 0} $outer] {
    if {$count == 0} continue
    foreach index $order {
        lappend pmos_ota [sized {*}[lindex $sources $index] vdd $top_source $count]
    }
}

# The cascodes put x1 at the ends of their group, so the second stage puts x2
# there, and the two first-stage lines span the same stretch.
lappend pmos_ota {*}[pair {outn x2 vdd} {outp x1 vdd} vdd $second_stage]
lappend pmos_ota [sized x1 pdn vdd vdd $gate_clamp] [sized x2 pdn vdd vdd $gate_clamp]
lappend pmos_ota [sized outp ph1n outn vdd $reset_p]
lappend pmos_ota [sized pdn pd vdd vdd $inverter_p]
set ota_pmos_right [mos_row pmos otap 0 [expr {$otap_top + 1.2}] $pmos_ota]

# nmos row: top-plate switches, folding sinks, cascodes, first-stage reset,
# loads, the power-down clamp of cmi beside them, output reset, pd inverter
# Each top-plate switch has its summing node on the middle strip, so the gate
# via of the second switch sits beside vcmi, not beside the first one's
# summing node. That clock coupling alone was 1.2 fF, one side only.
set nmos_ota [list [sized vcmi ph1e sump vss $top_switch] [sized vcmi ph1e sumn vss $top_switch]]
lappend nmos_ota {*}[pair {f1 vbn vss} {f2 vbn vss} vss $fold_sink]
lappend nmos_ota {*}[pair {x1 vbnc f1} {x2 vbnc f2} vss $ncascode]
lappend nmos_ota [sized x1 ph1 x2 vss $first_reset_n]
lappend nmos_ota {*}[pair {outp cmi vss} {outn cmi vss} vss $load]
lappend nmos_ota [sized cmi pd cms vss $clamp] [sized cms pd vss vss $clamp]
lappend nmos_ota [sized outp ph1 outn vss $reset_n]
lappend nmos_ota [sized pdn pd vss vss $inverter_n]
set ota_nmos_right [mos_row nmos otan 0 [expr {$otan_top + 1.2}] $nmos_ota]

# summing nodes land on the pmos channel
foreach {net x join} [list sumn $sumn_x $sumn_join sump $sump_x $sump_join] {
    rect metal7 [expr {$x - 1.5}] [expr {$join - 1.5}] [expr {$x + 1.5}] [line_y otap $net]
    stack $x [line_y otap $net] 3 7
    lappend verticals [list $x [line_y otap $net] [line_y otap $net]]
    touch otap $net $x
}

# Nulling resistors and Miller capacitors sit above the nmos row, the resistors
# over the cascodes whose drains they join and the capacitors over the loads, so
# that x1, x2 and the outputs keep to the stretch of the channel they already
# use. Their risers cross the row in Metal4.
set tallest 0
foreach device $nmos_ota {
    set tallest [expr {max($tallest, [lindex $device 4])}]
}
set strip_bottom [expr {$otan_top + 1.2 + $tallest + 2.5}]

# straight rsil segments in series, joined by Metal1 at alternate ends; the
# count must be even so that both terminals end at the bottom
set segment [expr {$nulling_length / $nulling_segments}]
set rsil [rsil_cell $segment]
set bottom [expr {$strip_bottom + 0.3}]
set middle [expr {$bottom + 0.2 + $segment / 2.0}]
set top [expr {$bottom + 0.4 + $segment}]
set x [tcl::mathfunc::min {*}$reach(otan,x1)]
foreach {start finish} {x1 z1 x2 z2} {
    terminal_riser otan $start $x $bottom
    for {set index 0} {$index < $nulling_segments} {incr index} {
        place $rsil $x $middle
        foreach end [list $bottom $top] {
            centred metal2 $x $end 0.36 0.42
        }
        if {$index < $nulling_segments - 1} {
            set end [expr {$index % 2 == 0 ? $top : $bottom}]
            rect metal1 [expr {$x - 0.23}] [expr {$end - 0.1}] [expr {$x + 2.23}] [expr {$end + 0.1}]
            set x [expr {$x + 2.0}]
        }
    }
    terminal_riser otan $finish $x $bottom
    set x [expr {$x + 4.0}]
}

# Miller capacitors side by side: top plate on z, bottom plate on the output
set half [expr {$miller / 2.0 + 0.6}]
set y [expr {$strip_bottom + 1.5 + $half}]
set centre [expr {$x + $half}]
capacitor $miller $centre $y z1 outp otan -2.0 [expr {$centre + $half + 1.0}]
set centre [expr {$centre + 2 * $half + 3.0}]
capacitor $miller $centre $y z2 outn otan 2.0 [expr {$centre + $half + 1.0}]

foreach net {sumn sump f1 f2 x1 x2 outp outn pd pdn} {
    link $net otap otan
}

# Supplies and clocks between the switch channels and the OTA
set x -15.0
foreach {net lower upper} {vdd pswitch otap ph1n pswitch otap vss switch otan ph1 switch otan} {
    link $net $lower $upper $x
    set x [expr {$x - 0.7}]
}

# Port pairs that the stage joins, on the right edge. The residue net rises
# from the switch channel and the OTA net comes down from its own channel to
# end 1 um above it, so the strap between them is that short. The common-mode
# pair sits between the two outputs.
set edge [expr {max($ota_pmos_right, $ota_nmos_right) + 2.0}]
set port_y [expr {$otap_bottom - 10.0}]
set column 0
foreach {residue ota channel} {voutn outn otap cmc cmi otan voutp outp otap} {
    set x [expr {$edge + 2.0 * $column}]
    touch switch $residue $x
    vertical $x [line_y switch $residue] $port_y
    via 3 $x [line_y switch $residue]
    pin $residue metal4 $x $port_y

    touch $channel $ota $x
    vertical $x [line_y $channel $ota] [expr {$port_y + 1.0}]
    via 3 $x [line_y $channel $ota]
    pin $ota metal4 $x [expr {$port_y + 1.0}]
    incr column
}

# Other ports, each on its channel line at the line's left end. ph1en reaches
# no device in the mdac, and half none in the core, so each is a lone stub.
set ports {
    pswitch {vdd vrefp ap_n an_n bp_n bn_n ph1n ph2n}
    switch {vinp vinn vcm vcmb vrefn ap an bp bn bsp bsn ph1 ph2 vss}
    otap {sump sumn vbp vbpc}
    otan {vbn vbnc ph1e vcmi pd}
}
dict for {channel nets} $ports {
    foreach net $nets {
        pin $net metal3 [tcl::mathfunc::min {*}$reach($channel,$net)] [line_y $channel $net]
    }
}
rect metal3 -20.0 -0.15 -19.4 0.15
pin ph1en metal3 -19.7 0.0
rect metal3 -20.0 1.85 -19.4 2.15
pin half metal3 -19.7 2.0

draw_lines
gds write $gds_out
quit -noprompt
