# ==============================================================================
# huia_core.tcl  drawn power core, Magic batch script
# ==============================================================================
# Run from the output folder with the kit's magicrc. HUIA_CELL names the cell
# to draw (huia_core by default, or one of its subcircuits for a piecewise
# check). Sizes are in um.
#
# Devices sit in rows. Drains and gates leave upward and sources and bodies
# downward on Metal2 lines, each to a Metal3 track of its net in the channel
# above or below the row. Every net has one Metal4 spine left of the rows
# that joins its tracks, and a port is labelled on its spine.

drc off
crashbackups stop
snap internal

if {[info exists env(HUIA_CELL)]} {
    set top $env(HUIA_CELL)
} else {
    set top huia_core
}
box 0 0 0 0
load $top

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

set grid        0.005
set device_gap  2.5   ;# ring to ring, keeps separate wells apart
set channel_gap 0.8   ;# from a row's outer metal to its first track
set track_gap   1.0   ;# between tracks of one channel
set spine_gap   1.2   ;# between Metal4 spines
set res_seg     80.0

# Strap widths of the high-current nets, tracks and spines alike
set strap_width [dict create \
    vin 6.0  gnd 6.0  vout 4.0  vhi 2.0  vmid 2.0 \
    x1t 6.0  x1b 6.0  v1 4.0  x2t 4.0  x2b 4.0  vdd 2.0]

# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------

proc on_grid {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

proc rect {layer x0 y0 x1 y1} {
    set xa [on_grid [expr {min($x0, $x1)}]]
    set xb [on_grid [expr {max($x0, $x1)}]]
    set ya [on_grid [expr {min($y0, $y1)}]]
    set yb [on_grid [expr {max($y0, $y1)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc vline {layer x y0 y1 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

proc hline {layer y x0 x1 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

# One cut of 0.2 um with the kit's enclosures, lower metal long in x
proc via {level x y} {
    set lower [dict get {1 metal1 2 metal2 3 metal3 4 metal4} $level]
    set upper [dict get {1 metal2 2 metal3 3 metal4 4 metal5} $level]
    rect $lower [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    rect $upper [expr {$x - 0.105}] [expr {$y - 0.15}] [expr {$x + 0.105}] [expr {$y + 0.15}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# ------------------------------------------------------------------------------
# Generated cells
# ------------------------------------------------------------------------------
# A generated cell is written out and read back, so that its contacts give
# the places of its terminals. The cell's lower left corner is put at x, y.

proc generate {name generator x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$args
    select cell $name
    move to ${x}um ${y}um
    set placed [box values]
    select clear
    set def [instance list celldef $name]
    writeall force $def
    set file [open $def.mag]
    set text [read $file]
    close $file

    set unit 0.01
    set layer ""
    set shapes [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {
            set unit [expr {0.01 * $a / $b}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            if {$layer ne "checkpaint"} {
                dict lappend shapes $layer [list $x0 $y0 $x1 $y1]
            }
        }
    }

    # child to parent, from the lower left corners of both
    set low_x 1e9
    set low_y 1e9
    dict for {layer boxes} $shapes {
        foreach b $boxes {
            set low_x [expr {min($low_x, [lindex $b 0])}]
            set low_y [expr {min($low_y, [lindex $b 1])}]
        }
    }
    set dx [expr {[lindex $placed 0] - $low_x * $unit}]
    set dy [expr {[lindex $placed 1] - $low_y * $unit}]
    set result [dict create]
    dict for {layer boxes} $shapes {
        set moved {}
        foreach b $boxes {
            lassign $b x0 y0 x1 y1
            lappend moved [list [expr {$x0 * $unit + $dx}] [expr {$y0 * $unit + $dy}] \
                [expr {$x1 * $unit + $dx}] [expr {$y1 * $unit + $dy}]]
        }
        dict set result $layer $moved
    }
    return $result
}

proc extent {shapes pattern} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    dict for {layer boxes} $shapes {
        if {![regexp $pattern $layer]} continue
        foreach b $boxes {
            set x0 [expr {min($x0, [lindex $b 0])}]
            set y0 [expr {min($y0, [lindex $b 1])}]
            set x1 [expr {max($x1, [lindex $b 2])}]
            set y1 [expr {max($y1, [lindex $b 3])}]
        }
    }
    return [list $x0 $y0 $x1 $y1]
}

# ------------------------------------------------------------------------------
# Taps
# ------------------------------------------------------------------------------
# A tap is a line from a terminal to its channel, {net side x y width}. Side
# up or down is a Metal2 line, mim5 and mim6 are straps of a MIM plate.

set taps {}

proc tap {net side x y {width 0.3}} {
    global taps
    lappend taps [list $net $side $x $y $width]
}

# ------------------------------------------------------------------------------
# Transistor
# ------------------------------------------------------------------------------
# Fingers alternate drain and source from the left. The drain columns rise on
# Metal3 to a drain bar above the ring, the sources fall on Metal2 to a source
# bar below it. Each column's via sits at its lower end, clear of the gate
# stub, which leaves on Metal2 from the rightmost top gate contact to the
# right of the ring. The ring leaves from its lower left corner. Both gate
# contacts are drawn, because with the bottom one left out the generator's
# implants break pSD.i and pSD.j.

proc mos {x y name type w l nf drain gate source body} {
    set finger [on_grid [expr {double($w) / $nf}]]
    set options [list w $finger l $l nf $nf m 1 guard 1 topc 1 botc 1 \
        viasrc 0 viadrn 0 viagate 0 doports 0]
    lappend options conn_gates [expr {$nf > 1 ? 1 : 0}]
    set narrow [expr {$nf == 1 && $finger < 0.45}]
    if {$narrow} {
        lappend options set_x_to_guard 1.0
    }
    set shapes [generate $name sg13_$type $x $y {*}$options]

    set columns {}
    dict for {layer boxes} $shapes {
        if {![regexp {^(hv)?[np]diffc$} $layer]} continue
        foreach b $boxes {
            lappend columns [list [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}] \
                [lindex $b 1] [lindex $b 3]]
        }
    }
    set columns [lsort -real -index 0 $columns]
    lassign [extent $shapes {subdiffcont$}] ring_x0 ring_y0 ring_x1 ring_y1
    set centre_y    [expr {($ring_y0 + $ring_y1) / 2.0}]
    set ring_top    [expr {$ring_y1 + 0.2}]
    set ring_bottom [expr {$ring_y0 - 0.2}]
    set bar_width   [expr {min(2.0, max(0.3, $w / 40.0))}]
    set drain_y     [expr {$ring_top + 0.3 + $bar_width / 2.0}]
    set source_y    [expr {$ring_bottom - 0.3 - $bar_width / 2.0}]

    set drains {}
    set sources {}
    set index 0
    foreach column $columns {
        lassign $column cx cy0 cy1
        set vy [expr {min($cy0 + 0.105, ($cy0 + $cy1) / 2.0)}]
        via 1 $cx $vy
        if {$narrow} {
            set reach [expr {$index % 2 == 0 ? -0.3 : 0.3}]
            rect metal1 [expr {$cx - 0.15}] [expr {$vy - 0.105}] [expr {$cx + $reach}] [expr {$vy + 0.105}]
        }
        if {$index % 2 == 0} {
            rect metal2 [expr {$cx - 0.105}] [expr {$vy - 0.55}] [expr {$cx + 0.105}] [expr {$vy + 0.15}]
            via 2 $cx $vy
            vline metal3 $cx $vy $drain_y 0.3
            lappend drains $cx
        } else {
            vline metal2 $cx [expr {$vy + 0.15}] $source_y [expr {$narrow ? 0.21 : 0.3}]
            lappend sources $cx
        }
        incr index
    }
    hline metal3 $drain_y [expr {[lindex $drains 0] - 0.15}] \
        [expr {[lindex $drains end] + 0.15}] $bar_width
    hline metal2 $source_y [expr {[lindex $sources 0] - 0.15}] \
        [expr {[lindex $sources end] + 0.15}] $bar_width

    # A switch carries tens of mA, so every column of it gets its own line
    # to the channel, not just the first.
    if {$nf >= 4} {
        set drain_taps $drains
        set source_taps $sources
    } else {
        set drain_taps [lrange $drains 0 0]
        set source_taps [lrange $sources 0 0]
    }
    foreach cx $drain_taps {
        via 2 $cx $drain_y
        tap $drain up $cx $drain_y
    }
    foreach cx $source_taps {
        tap $source down $cx $source_y
    }

    # gate stub from the rightmost top contact
    set contacts {}
    foreach b [dict get $shapes polycont] {
        if {[lindex $b 1] > $centre_y} {
            lappend contacts $b
        }
        if {$nf == 1} {
            set px [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}]
            rect metal1 [expr {$px - 0.3}] [lindex $b 1] [expr {$px + 0.3}] [lindex $b 3]
        }
    }
    set last [lindex [lsort -real -index 0 $contacts] end]
    set contact_x [expr {([lindex $last 0] + [lindex $last 2]) / 2.0}]
    set gate_y    [expr {([lindex $last 1] + [lindex $last 3]) / 2.0}]
    set gate_x    [expr {$ring_x1 + 0.6}]

    # A narrow finger leaves no room for a via over its gate contact, so the
    # via moves right of the last column inside a widened ring.
    if {$narrow} {
        set via_x [expr {[lindex $columns end 0] + 0.55}]
        rect metal1 $contact_x [expr {$gate_y - 0.06}] $via_x [expr {$gate_y + 0.1}]
        set contact_x $via_x
    }
    via 1 $contact_x $gate_y
    hline metal2 $gate_y $contact_x [expr {$gate_x + 0.105}] 0.21
    tap $gate up $gate_x $gate_y

    # body from the ring's lower left corner
    set body_x [expr {$ring_x0 + 0.08}]
    set body_y [expr {$ring_y0 + 0.08}]
    rect metal1 [expr {$body_x - 0.15}] [expr {$body_y - 0.15}] \
        [expr {$body_x + 0.15}] [expr {$body_y + 0.15}]
    via 1 $body_x $body_y
    tap $body down $body_x $body_y

    return [list $ring_x0 [expr {$source_y - $bar_width / 2.0}] $gate_x \
        [expr {$drain_y + $bar_width / 2.0}]]
}

# ------------------------------------------------------------------------------
# Resistor
# ------------------------------------------------------------------------------
# Straight segments of at most res_seg, joined in series on Metal1 across
# alternate heads. The first segment's lower head is one end.

proc resistor_ends {l} {
    global res_seg
    set count [expr {int(ceil($l / $res_seg - 1e-9))}]
    return [list $count [expr {$count % 2 == 1 ? "up" : "down"}]]
}

proc res {x y name type l w plus minus bulk} {
    lassign [resistor_ends $l] count far_side
    set piece [on_grid [expr {double($l) / $count}]]
    set shapes [generate $name $type $x $y w $w l $piece nx $count m 1 bar 0 \
        guard 1 vias 0 doports 0]

    set heads {}
    foreach b [dict get $shapes polycont] {
        lappend heads [list [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}] \
            [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]]
    }
    set columns [dict create]
    foreach head $heads {
        lassign $head hx hy
        set key [format %.2f $hx]
        dict lappend columns $key $hy
    }
    set xs [lsort -real [dict keys $columns]]
    for {set i 0} {$i < $count - 1} {incr i} {
        set ys [dict get $columns [lindex $xs $i]]
        set hy [expr {$i % 2 == 0 ? [tcl::mathfunc::max {*}$ys] : [tcl::mathfunc::min {*}$ys]}]
        rect metal1 [expr {[lindex $xs $i] - 0.15}] [expr {$hy - 0.1}] \
            [expr {[lindex $xs [expr {$i + 1}]] + 0.15}] [expr {$hy + 0.1}]
    }
    set first_y [tcl::mathfunc::min {*}[dict get $columns [lindex $xs 0]]]
    set ys [dict get $columns [lindex $xs end]]
    set last_y [expr {$far_side eq "up" ? [tcl::mathfunc::max {*}$ys] : [tcl::mathfunc::min {*}$ys]}]
    foreach {ex ey net side} [list [lindex $xs 0] $first_y $plus down \
            [lindex $xs end] $last_y $minus $far_side] {
        rect metal1 [expr {$ex - 0.15}] [expr {$ey - 0.15}] [expr {$ex + 0.15}] [expr {$ey + 0.15}]
        via 1 $ex $ey
        tap $net $side $ex $ey
    }

    lassign [extent $shapes {subdiffcont$}] ring_x0 ring_y0 ring_x1 ring_y1
    set body_x [expr {$ring_x0 + 0.08}]
    set body_y [expr {$ring_y0 + 0.08}]
    rect metal1 [expr {$body_x - 0.15}] [expr {$body_y - 0.15}] \
        [expr {$body_x + 0.15}] [expr {$body_y + 0.15}]
    via 1 $body_x $body_y
    tap $bulk down $body_x $body_y

    lassign [extent $shapes {subdiff$|metal1}] x0 y0 x1 y1
    return [list $x0 [expr {$y0 - 0.3}] [expr {$x1 + 0.6}] [expr {$y1 + 0.3}]]
}

# ------------------------------------------------------------------------------
# MIM array
# ------------------------------------------------------------------------------
# Units of side no more than 75 um. Metal5 joins the bottom plates and
# TopMetal1 the top plates, and both leave upward from the array's top edge.
# No Metal2 to Metal4 is drawn under an array.

proc mim {x y name side columns rows top bottom} {
    global strap_width
    set shapes [generate $name cap_cmim $x $y w $side l $side nx $columns ny $rows \
        wmax 75 lmax 75 doports 0]
    lassign [extent $shapes {^metal5$}] x0 y0 x1 y1
    bridge metal5 [dict get $shapes metal5] $x0 $y0 $x1 $y1
    lassign [extent $shapes {^mimcapcontact$}] cx0 cy0 cx1 cy1
    bridge metal6 [dict get $shapes mimcapcontact] $cx0 $cy0 $cx1 $cy1

    set quarter      [expr {($x1 - $x0) / 4.0}]
    set bottom_width [expr {min($quarter, max(1.0, [dict_get $strap_width $bottom 1.0]))}]
    set top_width    [expr {min($quarter, max(1.8, [dict_get $strap_width $top 1.8]))}]
    set bottom_x [expr {$x0 + 0.2 + $bottom_width / 2.0}]
    set top_x    [expr {$cx1 - $top_width / 2.0}]

    # The generator's plate tabs stick out past the plates, so the straps
    # start inside the plate margins instead of at the outer edge.
    lassign [extent $shapes {^mimcap$}] mx0 my0 mx1 my1
    tap $bottom mim5 $bottom_x [expr {$my1 + 0.3}] $bottom_width
    tap $top mim6 $top_x [expr {$cy1 - 0.3}] $top_width
    return [list $x0 $y0 $x1 [expr {$y1 + 0.5}]]
}

# The generator's tabs join the units of one column only, so the gaps
# between columns and rows are filled here, and nothing over the plates.
proc bridge {layer boxes x0 y0 x1 y1} {
    foreach axis {0 1} {
        set edges {}
        foreach b $boxes {
            lappend edges [list [lindex $b $axis] [lindex $b [expr {$axis + 2}]]]
        }
        set edges [lsort -unique -real -index 0 $edges]
        for {set i 0} {$i < [llength $edges] - 1} {incr i} {
            set gap0 [lindex $edges $i 1]
            set gap1 [lindex $edges [expr {$i + 1}] 0]
            if {$gap1 <= $gap0} continue
            if {$axis == 0} {
                rect $layer $gap0 $y0 $gap1 $y1
            } else {
                rect $layer $x0 $gap0 $x1 $gap1
            }
        }
    }
}

proc dict_get {table key default} {
    if {[dict exists $table $key]} {
        return [dict get $table $key]
    }
    return $default
}

# ------------------------------------------------------------------------------
# Rows and channels
# ------------------------------------------------------------------------------
# A spec is {kind name arguments...}. The channel below a row is laid out
# before the row, from the nets that its specs send down.

set cursor_y 0.0
set tracks   [dict create]  ;# net -> {y width x_max} for every track
set spines   {}             ;# nets in order of first use

proc down_nets {spec} {
    set kind [lindex $spec 0]
    switch $kind {
        mos { return [lrange $spec 8 9] }
        res {
            lassign [resistor_ends [lindex $spec 3]] count far_side
            set nets [list [lindex $spec 5] [lindex $spec 7]]
            if {$far_side eq "down"} { lappend nets [lindex $spec 6] }
            return $nets
        }
        default { return {} }
    }
}

proc channel {nets y_start direction} {
    global spines track_gap strap_width
    set places [dict create]
    set y $y_start
    foreach net $nets {
        if {[dict exists $places $net]} continue
        set width [dict_get $strap_width $net 0.3]
        if {$direction eq "up"} {
            set centre [expr {$y + $width / 2.0}]
        } else {
            set centre [expr {$y - $width / 2.0}]
        }
        dict set places $net [list $centre $width]
        set y [expr {$direction eq "up" ? $y + $width + $track_gap : $y - $width - $track_gap}]
        if {[lsearch -exact $spines $net] < 0} {
            lappend spines $net
        }
    }
    return [list $places $y]
}

proc connect_taps {places taps_here} {
    global tracks strap_width
    set x_max [dict create]
    foreach item $taps_here {
        lassign $item net side x y w
        lassign [dict get $places $net] ty width
        switch $side {
            mim5 {
                vline metal5 $x $y [expr {$ty + $width / 2.0}] $w
                via 4 $x $ty
                via 3 $x $ty
                rect metal4 [expr {$x - 0.3}] [expr {$ty - 0.3}] [expr {$x + 0.3}] [expr {$ty + 0.3}]
            }
            mim6 {
                vline metal6 $x $y [expr {$ty + 0.63}] $w
                rect metal5 [expr {$x - 0.5}] [expr {$ty - 0.5}] [expr {$x + 0.5}] [expr {$ty + 0.5}]
                rect metal6 [expr {$x - 0.63}] [expr {$ty - 0.63}] [expr {$x + 0.63}] [expr {$ty + 0.63}]
                rect via5 [expr {$x - 0.31}] [expr {$ty - 0.31}] [expr {$x + 0.31}] [expr {$ty + 0.31}]
                via 4 $x $ty
                via 3 $x $ty
                rect metal4 [expr {$x - 0.3}] [expr {$ty - 0.3}] [expr {$x + 0.3}] [expr {$ty + 0.3}]
            }
            default {
                vline metal2 $x $y $ty 0.3
                via 2 $x $ty
            }
        }
        set old [dict_get $x_max $net -1e9]
        dict set x_max $net [expr {max($old, $x + 0.6)}]
    }
    dict for {net place} $places {
        lassign $place ty width
        dict lappend tracks $net [list $ty $width [dict_get $x_max $net 0.0]]
    }
}

proc row {specs} {
    global cursor_y taps device_gap channel_gap
    set below {}
    foreach spec $specs {
        lappend below {*}[down_nets $spec]
    }
    lassign [channel $below [expr {$cursor_y + $channel_gap}] up] down_places y_row
    set y_row [expr {$y_row + $channel_gap + 2.0}]

    set taps {}
    set x 0.0
    set top $y_row
    foreach spec $specs {
        set kind [lindex $spec 0]
        set bounds [$kind $x $y_row {*}[lrange $spec 1 end]]
        lassign $bounds bx0 by0 bx1 by1
        set x [expr {$bx1 + $device_gap}]
        set top [expr {max($top, $by1)}]
    }

    set up_taps {}
    set down_taps {}
    set above {}
    foreach item $taps {
        if {[lindex $item 1] eq "down"} {
            lappend down_taps $item
        } else {
            lappend up_taps $item
            lappend above [lindex $item 0]
        }
    }
    connect_taps $down_places $down_taps
    lassign [channel $above [expr {$top + $channel_gap + 0.5}] up] up_places y_end
    connect_taps $up_places $up_taps
    set cursor_y [expr {$y_end + 1.0}]
}

# Metal4 spines left of the rows, each joining its net's tracks
proc draw_spines {ports} {
    global tracks spines spine_gap strap_width
    set x -2.0
    foreach net $spines {
        set width [dict_get $strap_width $net 0.3]
        set sx [expr {$x - $width / 2.0}]
        set x [expr {$x - $width - $spine_gap}]
        set ys {}
        foreach track [dict get $tracks $net] {
            lassign $track ty tw x_max
            hline metal3 $ty [expr {$sx - $width / 2.0}] $x_max $tw
            set across [expr {max(1, int($width / 0.5))}]
            set along  [expr {max(1, int($tw / 0.5))}]
            for {set i 0} {$i < $across} {incr i} {
                set vx [expr {$sx - $width / 2.0 + ($i + 0.5) * $width / $across}]
                for {set j 0} {$j < $along} {incr j} {
                    via 3 $vx [expr {$ty - $tw / 2.0 + ($j + 0.5) * $tw / $along}]
                }
            }
            lappend ys [expr {$ty - $tw / 2.0}] [expr {$ty + $tw / 2.0}]
        }
        set y0 [tcl::mathfunc::min {*}$ys]
        set y1 [tcl::mathfunc::max {*}$ys]
        if {$y1 - $y0 < 1.0} {
            set y1 [expr {$y0 + 1.0}]
        }
        vline metal4 $sx $y0 $y1 $width
        if {[lsearch -exact $ports $net] >= 0} {
            box [on_grid [expr {$sx - 0.1}]]um [on_grid $y0]um \
                [on_grid [expr {$sx + 0.1}]]um [on_grid [expr {$y0 + 0.5}]]um
            label $net c metal4
            port make
        }
    }
}

# ------------------------------------------------------------------------------
# Subcircuits
# ------------------------------------------------------------------------------
# Each returns the specs of one subcircuit, with its inner nets named under
# its instance. Copies of one subcircuit are drawn alike, so the two halves
# of a level shifter, the two dead-time delays and the three hold delays
# match.

proc fingers {w unit} {
    return [expr {max(1, int(floor($w / $unit + 1e-9)))}]
}

proc level_shifter {p in out outb vdd vp gnd} {
    return [list \
        [list mos ${p}ni lv_nmos 0.5 0.13 1 $p/inb $in  $gnd $gnd] \
        [list mos ${p}pi lv_pmos 1.0 0.13 1 $p/inb $in  $vdd $vdd] \
        [list mos ${p}n1 hv_nmos 20  0.6  5 $outb  $in    $gnd $gnd] \
        [list mos ${p}n2 hv_nmos 20  0.6  5 $out   $p/inb $gnd $gnd] \
        [list mos ${p}p1 hv_pmos 0.5 0.5  1 $outb  $out  $vp $vp] \
        [list mos ${p}p2 hv_pmos 0.5 0.5  1 $out   $outb $vp $vp]]
}

proc level_shifter_dual {p in inb out outb vp gnd} {
    return [list \
        [list mos ${p}n1 hv_nmos 32 0.6 8 $outb $in   $gnd $gnd] \
        [list mos ${p}n2 hv_nmos 32 0.6 8 $out  $inb  $gnd $gnd] \
        [list mos ${p}p1 hv_pmos 1  0.5 1 $outb $out  $vp $vp] \
        [list mos ${p}p2 hv_pmos 1  0.5 1 $out  $outb $vp $vp]]
}

proc taper {w divisor} {
    return [expr {max(ceil(double($w) / $divisor / 0.01 - 0.001) * 0.01, 0.15)}]
}

proc driver_lv {p in out vdd gnd wn wp} {
    return [list \
        [list mos ${p}nd1 lv_nmos 1.8 1.0 1 $p/d1 $in   $gnd $gnd] \
        [list mos ${p}pd1 lv_pmos 3.6 1.0 1 $p/d1 $in   $vdd $vdd] \
        [list mos ${p}nd2 lv_nmos 1.8 1.0 1 $p/d2 $p/d1 $gnd $gnd] \
        [list mos ${p}pd2 lv_pmos 3.6 1.0 1 $p/d2 $p/d1 $vdd $vdd] \
        [list mos ${p}n1 lv_nmos [taper $wn 16] 0.13 1 $p/n1 $p/d2 $gnd $gnd] \
        [list mos ${p}p1 lv_pmos [taper $wp 16] 0.13 1 $p/n1 $p/d2 $vdd $vdd] \
        [list mos ${p}n2 lv_nmos [taper $wn 4]  0.13 1 $p/n2 $p/n1 $gnd $gnd] \
        [list mos ${p}p2 lv_pmos [taper $wp 4]  0.13 1 $p/n2 $p/n1 $vdd $vdd] \
        [list mos ${p}n3 lv_nmos $wn 0.13 [fingers $wn 2] $out $p/n2 $gnd $gnd] \
        [list mos ${p}p3 lv_pmos $wp 0.13 [fingers $wp 2] $out $p/n2 $vdd $vdd]]
}

proc driver_hv2 {p in out vhi gnd low wn wp} {
    set n1 [expr {max($wn / 5.0, 0.3)}]
    set p1 [expr {max($wp / 5.0, 0.3)}]
    return [list \
        [list mos ${p}n1 hv_nmos $n1 0.6 1 $p/n1 $in $gnd $gnd] \
        [list mos ${p}p1 hv_pmos $p1 0.5 1 $p/n1 $in $vhi $vhi] \
        [list mos ${p}n2 hv_nmos $wn 0.6 [fingers $wn 4] $out $p/n1 $low $gnd] \
        [list mos ${p}p2 hv_pmos $wp 0.5 [fingers $wp 4] $out $p/n1 $vhi $vhi]]
}

proc driver_split {p in out vhi vlast gnd wn1 wp1 wn2 wp2 wn3 wp3} {
    return [list \
        [list mos ${p}n1 hv_nmos $wn1 0.6 [fingers $wn1 4] $p/n1 $in   $gnd   $gnd] \
        [list mos ${p}p1 hv_pmos $wp1 0.5 [fingers $wp1 4] $p/n1 $in   $vhi   $vhi] \
        [list mos ${p}n2 hv_nmos $wn2 0.6 [fingers $wn2 4] $p/n2 $p/n1 $gnd   $gnd] \
        [list mos ${p}p2 hv_pmos $wp2 0.5 [fingers $wp2 4] $p/n2 $p/n1 $vlast $vlast] \
        [list mos ${p}n3 hv_nmos $wn3 0.6 [fingers $wn3 4] $out  $p/n2 $gnd   $gnd] \
        [list mos ${p}p3 hv_pmos $wp3 0.5 [fingers $wp3 4] $out  $p/n2 $vlast $vlast]]
}

proc driver_and {p in en out mid vhi vlast gnd wn1 wp1 wn2 wp2 wn3 wp3} {
    return [list \
        [list mos ${p}n1a hv_nmos $wn1 0.6 [fingers $wn1 4] $p/n1 $in  $p/m1  $gnd] \
        [list mos ${p}n1b hv_nmos $wn1 0.6 [fingers $wn1 4] $p/m1 $en  $gnd   $gnd] \
        [list mos ${p}p1  hv_pmos $wp1 0.5 [fingers $wp1 4] $p/n1 $in  $vhi   $vhi] \
        [list mos ${p}n2  hv_nmos $wn2 0.6 [fingers $wn2 4] $mid  $p/n1 $gnd  $gnd] \
        [list mos ${p}p2  hv_pmos $wp2 0.5 [fingers $wp2 4] $mid  $p/n1 $vhi  $vhi] \
        [list mos ${p}n3  hv_nmos $wn3 0.6 [fingers $wn3 4] $out  $mid  $gnd   $gnd] \
        [list mos ${p}p3  hv_pmos $wp3 0.5 [fingers $wp3 4] $out  $mid  $vlast $vlast]]
}

proc inverter {p in out vdd gnd wn wp} {
    return [list \
        [list mos ${p}n lv_nmos $wn 0.13 1 $out $in $gnd $gnd] \
        [list mos ${p}p lv_pmos $wp 0.13 1 $out $in $vdd $vdd]]
}

proc delay_rc {p in out vdd gnd {rl 30}} {
    return [concat \
        [inverter ${p}1 $in $p/r1 $vdd $gnd 1.5 3] \
        [list [list res ${p}r rppd $rl 0.5 $p/r1 $p/r2 $gnd]] \
        [list [list mim ${p}c 6.22 1 1 $p/r2 $gnd]] \
        [inverter ${p}2 $p/r2 $out $vdd $gnd 1.5 3]]
}

proc nonoverlap {p pa pb pc pd en s3s a an b bn c cn d vdd gnd} {
    set inputs [concat \
        [inverter ${p}i1 $pa $p/pan $vdd $gnd 1.5 3] \
        [inverter ${p}i3 $en $p/enn $vdd $gnd 1.5 3] \
        [list \
            [list res ${p}rk rhigh 368 0.5 $s3s $gnd $gnd] \
            [list mos ${p}ns hv_nmos 2   0.6  1 $p/s3nb $s3s   $gnd $gnd] \
            [list mos ${p}np lv_nmos 0.9 0.13 1 $p/s3nb $p/pan $gnd $gnd] \
            [list mos ${p}ps lv_pmos 1.5 0.13 1 $p/s3nb $p/pan $vdd $vdd]] \
        [inverter ${p}t $p/s3nb $p/s3on $vdd $gnd 1.5 3]]

    set gates [list \
        [list mos ${p}na1 lv_nmos 1.5 0.13 1 $p/ar  $p/pan  $gnd  $gnd] \
        [list mos ${p}na2 lv_nmos 1.5 0.13 1 $p/ar  $p/bfd  $gnd  $gnd] \
        [list mos ${p}na3 lv_nmos 1.5 0.13 1 $p/ar  $p/s3on $gnd  $gnd] \
        [list mos ${p}na4 lv_nmos 1.5 0.13 1 $p/ar  $p/enn  $gnd  $gnd] \
        [list mos ${p}pa1 lv_pmos 9   0.13 1 $p/pa1 $p/enn  $vdd  $vdd] \
        [list mos ${p}pa2 lv_pmos 9   0.13 1 $p/pa2 $p/pan  $p/pa1 $vdd] \
        [list mos ${p}pa3 lv_pmos 9   0.13 1 $p/pa3 $p/bfd  $p/pa2 $vdd] \
        [list mos ${p}pa4 lv_pmos 9   0.13 1 $p/ar  $p/s3on $p/pa3 $vdd] \
        [list mos ${p}nx1 lv_nmos 1.5 0.13 1 $p/pbn $pb     $gnd  $gnd] \
        [list mos ${p}nx2 lv_nmos 1.5 0.13 1 $p/pbn $p/pbd  $gnd  $gnd] \
        [list mos ${p}px1 lv_pmos 6   0.13 1 $p/px1 $pb     $vdd  $vdd] \
        [list mos ${p}px2 lv_pmos 6   0.13 1 $p/pbn $p/pbd  $p/px1 $vdd] \
        [list mos ${p}nb1 lv_nmos 1.5 0.13 1 $p/br  $p/pbn  $gnd  $gnd] \
        [list mos ${p}nb2 lv_nmos 1.5 0.13 1 $p/br  $p/afd  $gnd  $gnd] \
        [list mos ${p}nb3 lv_nmos 1.5 0.13 1 $p/br  $p/enn  $gnd  $gnd] \
        [list mos ${p}pb1 lv_pmos 4.5 0.13 1 $p/pb1 $p/pbn  $vdd  $vdd] \
        [list mos ${p}pb2 lv_pmos 4.5 0.13 1 $p/pb2 $p/afd  $p/pb1 $vdd] \
        [list mos ${p}pb3 lv_pmos 4.5 0.13 1 $p/br  $p/enn  $p/pb2 $vdd]]

    set holds [concat \
        [delay_rc ${p}dpb $pb $p/pbd $vdd $gnd 45] \
        [delay_rc ${p}dpc $pc $p/pcd $vdd $gnd 45] \
        [delay_rc ${p}dpd $pd $p/pdd $vdd $gnd 45]]

    set delays [concat \
        [delay_rc ${p}da $p/ar $p/afd $vdd $gnd] \
        [delay_rc ${p}db $p/br $p/bfd $vdd $gnd]]

    set outputs [list \
        [list mos ${p}nc1 lv_nmos 3 0.13 1 $cn    $pc    $p/nc1 $gnd] \
        [list mos ${p}nc3 lv_nmos 3 0.13 1 $cn    $p/pcd $p/nc1 $gnd] \
        [list mos ${p}nc2 lv_nmos 3 0.13 1 $p/nc1 $p/br  $gnd   $gnd] \
        [list mos ${p}pc1 lv_pmos 6 0.13 1 $p/pc1 $pc    $vdd   $vdd] \
        [list mos ${p}pc3 lv_pmos 6 0.13 1 $cn    $p/pcd $p/pc1 $vdd] \
        [list mos ${p}pc2 lv_pmos 3 0.13 1 $cn    $p/br  $vdd   $vdd] \
        [list mos ${p}nd1 lv_nmos 3 0.13 1 $p/dn  $pd    $p/nd1 $gnd] \
        [list mos ${p}nd3 lv_nmos 3 0.13 1 $p/dn  $p/pdd $p/nd1 $gnd] \
        [list mos ${p}nd2 lv_nmos 3 0.13 1 $p/nd1 $p/br  $gnd   $gnd] \
        [list mos ${p}pd1 lv_pmos 6 0.13 1 $p/pd1 $pd    $vdd   $vdd] \
        [list mos ${p}pd3 lv_pmos 6 0.13 1 $p/dn  $p/pdd $p/pd1 $vdd] \
        [list mos ${p}pd2 lv_pmos 3 0.13 1 $p/dn  $p/br  $vdd   $vdd]]
    set buffers [concat \
        [inverter ${p}o1 $p/ar $an $vdd $gnd 6 6] \
        [inverter ${p}o2 $an   $a  $vdd $gnd 3 12] \
        [inverter ${p}o3 $p/br $bn $vdd $gnd 6 12] \
        [inverter ${p}o4 $bn   $b  $vdd $gnd 3 6] \
        [inverter ${p}o5 $cn   $c  $vdd $gnd 3 6] \
        [inverter ${p}o6 $p/dn $d  $vdd $gnd 3 6]]
    return [list $inputs $holds $gates $delays $outputs $buffers]
}

proc power_stage {p vin vdd vout vhi vmid gnd g1 a2 a2h g3 g4 g5 c6h g7 e8 h8 flag s3s} {
    set stage1 [list \
        [list mos ${p}s1 lv_pmos 1200 0.13 240 x1b $g1 $vin $vin] \
        [list mos ${p}s4 lv_nmos 700  0.13 140 x1b $g4 $gnd $gnd] \
        [list mos ${p}s2 lv_pmos 1200 0.13 240 x1t g2  $vin x1t]]

    set stack [list \
        [list mos ${p}s3  hv_pmos 896 0.5 224 v1   $g3  x1t  w3] \
        [list mos ${p}mr  hv_pmos 40  0.5 8   $s3s $g3  x1t  w3] \
        [list mos ${p}mk  hv_nmos 2   0.6 1   $s3s $g3  $gnd $gnd] \
        [list mos ${p}w3a hv_pmos 2   0.5 1   w3   v1   x1t  w3] \
        [list mos ${p}w3b hv_pmos 2   0.5 1   w3   x1t  v1   w3] \
        [list mos ${p}w3c hv_pmos 10  0.5 2   w3   $g3  x1t  w3] \
        [list mos ${p}mm  hv_pmos 60  0.5 12  $vmid $g3 x1t  $vmid] \
        [list mos ${p}mma hv_nmos 4   0.6 1   $vin $vin $vmid $gnd] \
        [list mos ${p}mmd hv_pmos 10  0.5 2   $vmid $vmid x1t $vmid]]

    set stage2 [list \
        [list mos ${p}s5  hv_pmos 840 0.5 168 x2b $g5 v1  v1] \
        [list mos ${p}s6  hv_pmos 840 0.5 168 x2t g6  v1  w6] \
        [list mos ${p}w6a hv_pmos 2   0.5 1   w6  x2t v1  w6] \
        [list mos ${p}w6b hv_pmos 2   0.5 1   w6  v1  x2t w6] \
        [list mos ${p}w6c hv_pmos 10  0.5 2   w6  g6  v1  w6] \
        [list mos ${p}w6d hv_pmos 20  0.5 4   w6  g8  x2t w6]]

    set output [list \
        [list mos ${p}s7  hv_nmos 280 0.6 40  x2b   $g7 $gnd $gnd] \
        [list mos ${p}s8  hv_pmos 900 0.5 180 $vout g8  x2t  w8] \
        [list mos ${p}w8a hv_pmos 10  0.5 2   w8    $vout x2t w8] \
        [list mos ${p}w8b hv_pmos 10  0.5 2   w8    x2t $vout w8] \
        [list mos ${p}w8c hv_pmos 10  0.5 2   w8    g8  $vout w8] \
        [list mos ${p}n8  hv_nmos 120 0.6 24  g8    $h8 $vin $gnd]]

    set local [concat \
        [list \
            [list mos ${p}nc hv_nmos 16  0.6 4  g2 $a2h x1b $gnd] \
            [list mos ${p}pc hv_pmos 200 0.5 40 g2 $a2  x1t x1t] \
            [list mos ${p}ncs hv_nmos 8  0.6 2  g2 $a2  x1b $gnd]] \
        [driver_hv2 ${p}d6p $c6h c6p $vhi $gnd x2b 3 8] \
        [list \
            [list mos ${p}n6a hv_nmos 16 0.6 4 g6 $vhi n6  $gnd] \
            [list mos ${p}n6b hv_nmos 16 0.6 4 n6 c6p  x2b $gnd] \
            [list mos ${p}p6  hv_pmos 16 0.5 4 g6 c6p  x2t x2t]]]

    set s8_drive [list \
        [list mos ${p}p8v hv_pmos 80  0.5 16 p8  $h8 $vhi $vhi] \
        [list mos ${p}p8u hv_pmos 80  0.5 16 g8  $e8 p8   $vhi] \
        [list mos ${p}mc8 hv_pmos 120 0.5 24 k8  vr8 g8   g8] \
        [list mos ${p}mq8 hv_nmos 60  0.6 12 k8  $e8 $vin $gnd] \
        [list mos ${p}pr1 hv_pmos 8   0.5 2  r8  r8  $vout $vout] \
        [list mos ${p}pr2 hv_pmos 8   0.5 2  vr8 vr8 r8   r8]]

    set selector [concat \
        [level_shifter ${p}lf $flag fh fhb $vdd $vhi $gnd] \
        [list \
            [list mos ${p}ma  hv_pmos 20  0.5 4  $vhi $vhi $vin $vhi] \
            [list mos ${p}md  hv_pmos 20  0.5 4  $vhi $vhi x1t  $vhi] \
            [list mos ${p}mc1 hv_pmos 20  0.5 4  mc   $g3  x1t  $vhi] \
            [list mos ${p}mc2 hv_pmos 20  0.5 4  $vhi fh   mc   $vhi] \
            [list mos ${p}mb  hv_pmos 100 0.5 20 $vhi fhb  $vout $vhi]]]

    set leakers1 [list \
        [list res ${p}rl1 rhigh 3680 0.5 $vhi $vin  $gnd] \
        [list res ${p}rl2 rhigh 3680 0.5 x1b  $gnd  $gnd] \
        [list res ${p}rl3 rhigh 3680 0.5 x1t  x1b   $gnd] \
        [list res ${p}rl4 rhigh 3680 0.5 v1   x1t   $gnd] \
        [list res ${p}rl5 rhigh 3680 0.5 x2b  $gnd  $gnd] \
        [list res ${p}rl6 rhigh 3680 0.5 x2t  x2b   $gnd] \
        [list res ${p}rl7 rhigh 3680 0.5 mc   $vhi  $gnd]]
    set leakers2 [list \
        [list res ${p}rl8 rhigh 3680 0.5 $vmid x1t  $gnd] \
        [list res ${p}rw3 rhigh 3680 0.5 w3    v1   $gnd] \
        [list res ${p}rw6 rhigh 3680 0.5 w6    x2t  $gnd] \
        [list res ${p}rw8 rhigh 3680 0.5 w8    $vout $gnd] \
        [list res ${p}rr8 rhigh 1840 0.5 vr8   $gnd $gnd] \
        [list res ${p}rs  rhigh 61   0.5 g2    x1b  $gnd] \
        [list res ${p}rs6 rhigh 92   0.5 g6    x2b  $gnd]]

    set reservoirs [list \
        [list mim ${p}ch  74.55 3 2 $vhi  $gnd] \
        [list mim ${p}cm  66.67 3 2 $vmid $gnd] \
        [list mim ${p}cr8 36    1 1 vr8   $gnd]]
    set flying [list \
        [list mim ${p}c1 74.84 10 5 x1t x1b] \
        [list mim ${p}c2 74.32 7  5 x2b x2t]]

    return [list $stage1 $stack $stage2 $output $local $s8_drive $selector \
        $leakers1 $leakers2 $reservoirs $flying]
}

proc core {} {
    set rows [nonoverlap nov pa pb pc pd en s3s a an b bn c cn d vdd gnd]
    lappend rows [concat \
        [driver_lv d1 b  g1 vdd gnd 10  30] \
        [driver_lv d4 an g4 vdd gnd 6.6 20] \
        [driver_lv d2 an a2 vdd gnd 9   27]]
    lappend rows [concat \
        [level_shifter la a ah ahb vdd vhi gnd] \
        [level_shifter_dual lb b bn bh bhb vhi gnd] \
        [level_shifter lc c ch chb vdd vhi gnd] \
        [level_shifter ld d dh dhb vdd vhi gnd]]
    lappend rows [concat \
        [driver_hv2 d2h ah a2h vhi gnd gnd 2 4] \
        [driver_hv2 d7  ch g7  vhi gnd gnd 5 15] \
        [driver_hv2 d8  dh e8  vhi gnd gnd 6 16]]
    lappend rows [concat \
        [driver_split d3 bh g3 vhi vmid gnd 12 8 16 48 48 192] \
        [driver_and d5 e8 s3s g5 h8 vhi vmid gnd 12 1 8 48 16 48]]
    lappend rows {*}[power_stage ps vin vdd vout vhi vmid gnd g1 a2 a2h g3 g4 g5 \
        ch g7 e8 h8 flag s3s]
    return $rows
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
# Besides the core, each subcircuit can be drawn alone under its own name.

switch $top {
    huia_level_shifter {
        set ports {in out outb vdd vp gnd}
        set rows [list [level_shifter x in out outb vdd vp gnd]]
    }
    huia_level_shifter_dual {
        set ports {in inb out outb vp gnd}
        set rows [list [level_shifter_dual x in inb out outb vp gnd]]
    }
    huia_gate_driver_hv2 {
        set ports {in out vhi gnd low}
        set rows [list [driver_hv2 x in out vhi gnd low 4 12]]
    }
    huia_delay_rc {
        set ports {in out vdd gnd}
        set rows [list [delay_rc x in out vdd gnd]]
    }
    huia_nonoverlap {
        set ports {pa pb pc pd en s3s a an b bn c cn d vdd gnd}
        set rows [nonoverlap x pa pb pc pd en s3s a an b bn c cn d vdd gnd]
    }
    huia_power_stage {
        set ports {vin vdd vout vhi vmid gnd g1 a2 a2h g3 g4 g5 c6h g7 e8 h8 flag s3s}
        set rows [power_stage x vin vdd vout vhi vmid gnd g1 a2 a2h g3 g4 g5 c6h \
            g7 e8 h8 flag s3s]
    }
    default {
        set ports {vin vdd vout vhi gnd pa pb pc pd en flag}
        set rows [core]
    }
}

foreach specs $rows {
    row $specs
}
draw_spines $ports

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
set bounds [box values]
puts [format "AREA %.1f x %.1f um" [expr {[lindex $bounds 2] - [lindex $bounds 0]}] \
    [expr {[lindex $bounds 3] - [lindex $bounds 1]}]]
gds write $top.gds
quit -noprompt
