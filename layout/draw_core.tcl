# Read path core layout
#
# Devices come from the kit's Magic generators, one finger each, placed in rows.
# Below each row runs its body tap, and above it a routing channel: every
# terminal rises on its own Metal2 strap (Metal4 for capacitor plates) to a
# Metal3 track of its net. Nets that reach more than one channel, or leave the
# cell, climb a Metal4 riser right of the rows.

units microns
drc off
set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir
cd $out_dir

# Geometry in microns
set wire 0.3
set pitch 0.8
set track_pitch 0.6
set lane 0.8
set pad 0.42

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc vertical {layer x y0 y1} {
    set h [expr {$::wire / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y0, $y1) - $h}] [expr {$x + $h}] [expr {max($y0, $y1) + $h}]
}

proc horizontal {layer y x0 x1} {
    set h [expr {$::wire / 2.0}]
    rect $layer [expr {min($x0, $x1) - $h}] [expr {$y - $h}] [expr {max($x0, $x1) + $h}] [expr {$y + $h}]
}

# Via stack between two metals, with pads large enough for metal area
proc stack {x y from to} {
    for {set k $from} {$k < $to} {incr k} {
        square metal$k $x $y $::pad
        square via$k $x $y $::wire
    }
    square metal$to $x $y $::pad
}

# Via where a vertical strap meets a horizontal track
# The pads stretch only along their own wire, so they leave no notch beside it.
proc junction {x y via lower upper} {
    set h [expr {$::wire / 2.0}]
    set p [expr {$::pad / 2.0}]
    rect $lower [expr {$x - $h}] [expr {$y - $p}] [expr {$x + $h}] [expr {$y + $p}]
    rect $upper [expr {$x - $p}] [expr {$y - $h}] [expr {$x + $p}] [expr {$y + $h}]
    square $via $x $y $::wire
}

# Generated device and its terminals relative to its origin
# A device faces up (gate contact on top) or down (gate contact below).
proc make_device {type w l {facing up}} {
    set key "$type/$w/$l/$facing"
    if {![info exists ::device_cache($key)]} {
        set top [expr {$facing eq "up"}]
        set cell [magic::gencell_makecell sg13g2::$type w $w l $l nf 1 guard 0 \
                      viagate 0 viasrc 0 viadrn 0 topc $top botc [expr {1 - $top}]]
        load $cell
        select top cell
        set terminals [dict create bbox [box values]]
        foreach name {D G S} {
            findlabel $name
            dict set terminals $name [lrange [box values] 0 1]
        }
        set ::device_cache($key) [list $cell $terminals]
        load $::top
    }
    return $::device_cache($key)
}

# Start a cell
proc begin_cell {name} {
    set ::top $name
    load $name -silent
    select top cell
    set ::channels {}
    set ::taps {}
    set ::x_right 0
    set ::y_next 0
    set ::capacitor_rows 0
    set ::pairs {}
    unset -nocomplain ::axis
}

# Straps of one row's terminals to the tracks of the channel above it
# The two nets of a matched pair share one track where their spans do not overlap, as in a
# mirrored pair of rows, and otherwise take neighbouring tracks of the same length, so that
# their wiring adds the same capacitance.
proc channel {terminals y_bottom} {
    set nets {}
    set spans [dict create]
    foreach terminal $terminals {
        lassign $terminal net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    foreach terminal $terminals {
        set net [lindex $terminal 0]
        if {[lsearch -exact $nets $net] >= 0} continue
        lappend nets $net
        set partner [partner $net]
        if {$partner ne "" && [lsearch -exact $nets $partner] < 0 && [dict exists $spans $partner]} {
            lappend nets $partner
        }
    }
    set tracks [dict create]
    set k 0
    foreach net $nets {
        set partner [partner $net]
        if {$partner ne "" && [dict exists $spans $partner]} {
            lassign [dict get $spans $net] low high
            lassign [dict get $spans $partner] partner_low partner_high
            set apart [expr {$high + 1.0 < $partner_low || $partner_high + 1.0 < $low}]
            if {[dict exists $tracks $partner]} {
                if {$apart} {
                    dict set tracks $net [list [lindex [dict get $tracks $partner] 0] 1e9 -1e9]
                    continue
                }
                dict set tracks $net [list [expr {$y_bottom + 0.6 + $k * $::track_pitch}] 1e9 -1e9]
                incr k 2
                continue
            }
            if {!$apart} {
                # An empty track on each side gives both nets of the pair the same neighbours
                incr k
            }
        }
        dict set tracks $net [list [expr {$y_bottom + 0.6 + $k * $::track_pitch}] 1e9 -1e9]
        incr k
    }
    foreach terminal $terminals {
        lassign $terminal net x y layer
        lassign [dict get $tracks $net] track_y low high
        vertical $layer $x $y $track_y
        if {$layer eq "metal2"} {
            junction $x $track_y via2 metal2 metal3
        } else {
            junction $x $track_y via3 metal4 metal3
        }
        dict set tracks $net [list $track_y [expr {min($low, $x)}] [expr {max($high, $x)}]]
    }
    foreach net $nets {
        set partner [partner $net]
        if {$partner eq "" || ![dict exists $tracks $partner]} continue
        lassign [dict get $tracks $net] y low high
        lassign [dict get $tracks $partner] partner_y partner_low partner_high
        if {$y == $partner_y} continue
        set length [expr {max($high - $low, $partner_high - $partner_low)}]
        dict set tracks $net [list $y $low [expr {$low + $length}]]
    }
    lappend ::channels $tracks
    set ::y_next [expr {$y_bottom + 0.6 + $k * $::track_pitch + 0.6}]
}

# Matched partner of a net, or nothing
proc partner {net} {
    foreach pair $::pairs {
        lassign $pair first second
        if {$net eq $first} {return $second}
        if {$net eq $second} {return $first}
    }
    return ""
}

# Row of devices on one body net: each item is {name type w l drain gate source}, or gap
proc device_row {kind items {body ""}} {
    set y_tap [expr {$::y_next + 0.6}]
    set y_base [expr {$y_tap + 1.3}]
    set x [expr {$::lane + 1.2}]
    set top $y_base
    set terminals {}
    foreach item $items {
        if {$item eq "gap"} {
            set x [expr {$x + 2 * $::lane}]
            continue
        }
        lassign $item name type w l drain gate source
        lassign [make_device $type $w $l] cell shape
        lassign [dict get $shape bbox] bx0 by0 bx1 by1
        set x0 [expr {$x + $::lane - $bx0}]
        set y0 [expr {$y_base - $by0}]
        getcell $cell child 0um 0um parent ${x0}um ${y0}um
        identify $name
        set top [expr {max($top, $y0 + $by1)}]

        # Drain jogs left, source right, gate lifts
        lassign [dict get $shape D] dx dy
        lassign [dict get $shape S] sx sy
        lassign [dict get $shape G] gx gy
        set lane_left [expr {$x + $::lane / 2.0}]
        set lane_right [expr {$x0 + $bx1 + $::lane / 2.0}]
        foreach {net tx ty lane_x} [list $drain [expr {$x0 + $dx}] [expr {$y0 + $dy}] $lane_left \
                                        $source [expr {$x0 + $sx}] [expr {$y0 + $sy}] $lane_right] {
            rect metal1 [expr {$tx - 0.145}] [expr {$ty - 0.25}] [expr {$tx + 0.145}] [expr {$ty + 0.105}]
            square via1 $tx $ty 0.2
            horizontal metal2 $ty $tx $lane_x
            lappend terminals [list $net $lane_x $ty metal2]
        }
        set tx [expr {$x0 + $gx}]
        set ty [expr {$y0 + $gy}]
        set lift [expr {$ty + 0.8}]
        rect metal1 [expr {$tx - 0.13}] $ty [expr {$tx + 0.13}] $lift
        square via1 $tx $lift $::wire
        lappend terminals [list $gate $tx $lift metal2]
        set x [expr {$x0 + $bx1 + $::lane}]
    }
    set x_end $x

    # Body tap under the row
    set supply [expr {$body ne "" ? $body : ($kind eq "pmos" ? "VDD" : "VSS")}]
    set diffusion [expr {$kind eq "pmos" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "pmos" ? "nsc" : "psc"}]
    rect $diffusion 1.0 [expr {$y_tap - 0.3}] [expr {$x_end - 0.2}] [expr {$y_tap + 0.3}]
    rect metal1 1.1 [expr {$y_tap - 0.2}] [expr {$x_end - 0.3}] [expr {$y_tap + 0.2}]
    rect $contact 1.15 [expr {$y_tap - 0.15}] [expr {$x_end - 0.35}] [expr {$y_tap + 0.15}]
    if {$kind eq "pmos"} {
        rect nwell 0.4 [expr {$y_tap - 0.8}] [expr {$x_end + 0.4}] [expr {$top + 0.3}]
    }
    lappend ::taps [list $supply $y_tap $x_end]
    set ::x_right [expr {max($::x_right, $x_end)}]
    channel $terminals [expr {$top + 0.8}]
}

# NMOS row and PMOS row about one channel
# Each column is {nmos pmos}, each an item {name type w l drain gate source} or "-". The NMOS
# row faces up and the PMOS row down, so both reach the channel between them, every terminal
# of a column on its own lane: NMOS drain, PMOS drain, NMOS gate, PMOS gate, PMOS source,
# NMOS source from left to right.
proc device_pair {columns} {
    set entries {}
    foreach column $columns {lappend entries [list $column 0]}
    place_pair $entries 1.2
}

# Pair of rows mirrored about the cell's axis
# The left columns end at the axis, their mirror images follow with every net renamed to its
# matched partner, and the extra columns follow those. A mirrored device swaps its drain and
# source, so its stripes carry the mirrored nets, and its gate takes the other gate lane.
proc mirrored_pair {left {extra {}}} {
    set entries {}
    foreach column $left {lappend entries [list $column 0]}
    foreach column [lreverse $left] {
        set image {}
        foreach item $column {
            if {$item eq "-"} {
                lappend image -
                continue
            }
            lassign $item name type w l drain gate source
            lappend image [list ${name}_mirror $type $w $l [mirror_net $source] [mirror_net $gate] [mirror_net $drain]]
        }
        lappend entries [list $image 1]
    }
    foreach column $extra {lappend entries [list $column 0]}
    set width 0.0
    foreach column $left {set width [expr {$width + [column_width $column]}]}
    place_pair $entries [expr {$::axis - $width}]
}

proc mirror_net {net} {
    set partner [partner $net]
    return [expr {$partner eq "" ? $net : $partner}]
}

proc column_width {column} {
    set width [expr {"-" in $column ? 2.0 : 3.6}]
    foreach item $column facing {up down} {
        if {$item eq "-"} continue
        lassign $item name type w l
        lassign [make_device $type $w $l $facing] cell shape
        lassign [dict get $shape bbox] bx0 by0 bx1 by1
        set width [expr {max($width, $bx1 - $bx0 + 0.6)}]
    }
    return $width
}

proc place_pair {entries x_start} {
    set y_tap_n [expr {$::y_next + 0.6}]
    set y_base_n [expr {$y_tap_n + 1.3}]

    # Columns, and the nets that the channel must hold
    set nets {}
    set x $x_start
    set placed {}
    foreach entry $entries {
        lassign $entry column mirrored
        set width [column_width $column]
        foreach item $column {
            if {$item eq "-"} continue
            lassign $item name type w l drain gate source
            foreach net [list $drain $gate $source] {
                if {[lsearch -exact $nets $net] < 0} {lappend nets $net}
            }
        }
        lappend placed [list [expr {$x + $width / 2.0}] $column $mirrored]
        set x [expr {$x + $width}]
    }
    set x_end $x
    set x_begin [expr {min(1.2, $x_start)}]

    # NMOS row, channel, PMOS row
    lassign [place_half_pair $placed 0 $y_base_n] n_top terminals
    set y_channel [expr {$n_top + 0.8}]
    set slots [llength $nets]
    foreach net $nets {
        if {[partner $net] ne ""} {incr slots}
    }
    set y_base_p [expr {$y_channel + 0.6 + $slots * $::track_pitch + 0.8}]
    lassign [place_half_pair $placed 1 $y_base_p] p_top p_terminals
    lappend terminals {*}$p_terminals

    # Body taps below the NMOS row and above the PMOS row
    set y_tap_p [expr {$p_top + 1.3}]
    foreach {supply y_tap diffusion contact} [list VSS $y_tap_n psd psc VDD $y_tap_p nsd nsc] {
        rect $diffusion [expr {$x_begin - 0.2}] [expr {$y_tap - 0.3}] [expr {$x_end - 0.2}] [expr {$y_tap + 0.3}]
        rect metal1 [expr {$x_begin - 0.1}] [expr {$y_tap - 0.2}] [expr {$x_end - 0.3}] [expr {$y_tap + 0.2}]
        rect $contact [expr {$x_begin - 0.05}] [expr {$y_tap - 0.15}] [expr {$x_end - 0.35}] [expr {$y_tap + 0.15}]
        lappend ::taps [list $supply $y_tap $x_end]
    }
    rect nwell [expr {$x_begin - 0.8}] [expr {$y_base_p - 0.3}] [expr {$x_end + 0.4}] [expr {$y_tap_p + 0.8}]
    set ::x_right [expr {max($::x_right, $x_end)}]

    channel $terminals $y_channel
    set ::y_next [expr {$y_tap_p + 1.5}]
}

# One row of a pair: side 0 is the NMOS row facing up, side 1 the PMOS row facing down
# A device alone in its column takes three close lanes, one with a partner the outer or inner
# three of six, and a mirrored device the other gate lane.
proc place_half_pair {placed side y_base} {
    set lanes {{-1.5 -0.3 1.5} {-0.9 0.3 0.9}}
    set top $y_base
    set terminals {}
    foreach entry $placed {
        lassign $entry center column mirrored
        set item [lindex $column $side]
        if {$item eq "-"} continue
        lassign $item name type w l drain gate source
        lassign [make_device $type $w $l [expr {$side ? "down" : "up"}]] cell shape
        lassign [dict get $shape bbox] bx0 by0 bx1 by1
        set y0 [expr {$y_base - $by0}]
        getcell $cell child 0um 0um parent ${center}um ${y0}um
        identify $name
        set top [expr {max($top, $y0 + $by1)}]
        if {[lindex $column [expr {1 - $side}]] eq "-"} {
            set lane_list {-0.6 0.0 0.6}
        } else {
            lassign [lindex $lanes $side] left middle right
            set lane_list [list $left [expr {($mirrored ? -1 : 1) * $middle}] $right]
        }
        lappend terminals {*}[pair_terminals $shape $center $y0 $drain $gate $source {*}$lane_list \
            [expr {$side ? -1 : 1}]]
    }
    return [list $top $terminals]
}

# Jogs of one device of a pair to its lanes; side is 1 for a row below the channel, -1 above
# The left of drain and source takes the left lane, so no jog crosses the other.
proc pair_terminals {shape x0 y0 drain gate source lane_drain lane_gate lane_source side} {
    set terminals {}
    lassign [dict get $shape D] dx dy
    lassign [dict get $shape S] sx sy
    lassign [dict get $shape G] gx gy
    if {$dx > $sx} {
        lassign [list $lane_source $lane_drain] lane_drain lane_source
    }
    foreach {net tx ty lane} [list $drain [expr {$x0 + $dx}] [expr {$y0 + $dy}] $lane_drain \
                                   $source [expr {$x0 + $sx}] [expr {$y0 + $sy}] $lane_source] {
        if {$side > 0} {
            rect metal1 [expr {$tx - 0.145}] [expr {$ty - 0.25}] [expr {$tx + 0.145}] [expr {$ty + 0.105}]
        } else {
            rect metal1 [expr {$tx - 0.145}] [expr {$ty - 0.105}] [expr {$tx + 0.145}] [expr {$ty + 0.25}]
        }
        square via1 $tx $ty 0.2
        horizontal metal2 $ty $tx [expr {$x0 + $lane}]
        lappend terminals [list $net [expr {$x0 + $lane}] $ty metal2]
    }
    set tx [expr {$x0 + $gx}]
    set ty [expr {$y0 + $gy}]
    set lift [expr {$ty + $side * 0.8}]
    rect metal1 [expr {$tx - 0.13}] [expr {min($ty, $lift)}] [expr {$tx + 0.13}] [expr {max($ty, $lift)}]
    square via1 $tx $lift $::wire
    horizontal metal2 $lift $tx [expr {$x0 + $lane_gate}]
    lappend terminals [list $gate [expr {$x0 + $lane_gate}] $lift metal2]
    return $terminals
}

# Row of MIM capacitors: each item is {name width length top bottom}
proc capacitor_row {items} {
    set ::capacitor_rows 1
    set y_base [expr {$::y_next + 1.0}]
    set x 1.0
    set top $y_base
    set terminals {}
    foreach item $items {
        lassign $item name w l net_top net_bottom
        set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $l]
        load $cell
        select top cell
        lassign [box values] bx0 by0 bx1 by1
        findlabel C2
        set tab_dx [lindex [box values] 0]
        load $::top
        set x0 [expr {$x - $bx0}]
        set y0 [expr {$y_base - $by0}]
        getcell $cell child 0um 0um parent ${x0}um ${y0}um
        identify $name

        # Top plate over TopMetal1 to a Metal5 landing above the capacitor
        set land_x $x0
        set land_y [expr {$y0 + $by1 + 1.8}]
        rect metal6 [expr {$land_x - 0.85}] $y0 [expr {$land_x + 0.85}] [expr {$land_y + 0.85}]
        square via5 $land_x $land_y 0.62
        square metal5 $land_x $land_y 1.0
        square via4 $land_x $land_y $::wire
        square metal4 $land_x $land_y $::pad
        lappend terminals [list $net_top $land_x $land_y metal4]

        # Bottom plate to Metal4 under its right edge
        set tab_x [expr {$x0 + $tab_dx}]
        set tab_y [expr {$y0 + $by1 - 0.6}]
        square via4 $tab_x $tab_y $::wire
        square metal4 $tab_x $tab_y $::pad
        lappend terminals [list $net_bottom $tab_x $tab_y metal4]

        set top [expr {max($top, $land_y + 0.85)}]
        set x [expr {$x0 + $bx1 + 2.0}]
    }
    set ::x_right [expr {max($::x_right, $x)}]
    channel $terminals [expr {$top + 0.8}]
}

# Tracks and risers, ports labelled on their risers, then save
proc finish_cell {ports} {
    # Channels of each net
    set reach [dict create]
    set c 0
    foreach tracks $::channels {
        dict for {net track} $tracks {dict lappend reach $net $c}
        incr c
    }
    foreach tap $::taps {dict lappend reach [lindex $tap 0] tap}

    # Riser for every net that leaves its channel
    # Supplies climb right of the rows, beside their taps. Other risers stand in a free
    # column near the middle of their net's tracks, to keep the tracks short, except in a
    # cell with capacitor rows, whose Metal4 plate straps leave no free column. In a mirrored
    # cell matched nets rise in mirrored columns, and every other net rises twice, in a
    # mirrored pair of columns, so that its tracks reach out alike on both sides.
    set x [expr {$::x_right + 1.0}]
    set risers [dict create]
    set twins [dict create]
    set used {}
    set mirrored_nets {}
    dict for {net places} $reach {
        if {[llength $places] < 2 && [lsearch -exact $ports $net] < 0} continue
        if {[lsearch -exact $places tap] >= 0 || $::capacitor_rows} {
            dict set risers $net [list $x 1e9 -1e9 -1]
            set x [expr {$x + $::pitch}]
            continue
        }
        if {[info exists ::axis] && [partner $net] eq ""} {
            lappend mirrored_nets $net
            continue
        }
        set sum 0.0
        set count 0
        foreach tracks $::channels {
            if {[dict exists $tracks $net]} {
                lassign [dict get $tracks $net] y low high
                set sum [expr {$sum + $low + $high}]
                incr count 2
            }
        }
        set column [expr {round(($sum / $count - 1.0) / $::pitch)}]
        set partner [partner $net]
        if {[info exists ::axis] && $partner ne "" && [dict exists $risers $partner]} {
            set column [expr {round((2 * $::axis - 2.0) / $::pitch) - [lindex [dict get $risers $partner] 3]}]
        }
        for {set step 0} {1} {incr step} {
            set k [expr {$column + ($step % 2 ? -($step + 1) / 2 : $step / 2)}]
            if {$k >= 0 && [lsearch -exact $used $k] < 0} break
        }
        # Risers keep a free column between them, since they run far side by side
        lappend used [expr {$k - 1}] $k [expr {$k + 1}]
        dict set risers $net [list [expr {1.0 + $k * $::pitch}] 1e9 -1e9 $k]
    }
    if {[info exists ::axis]} {
        set sum_columns [expr {round((2 * $::axis - 2.0) / $::pitch)}]
        foreach net $mirrored_nets {
            for {set k [expr {$sum_columns / 2}]} {$k >= 0} {incr k -1} {
                set image [expr {$sum_columns - $k}]
                if {$k != $image && [lsearch -exact $used $k] < 0 && [lsearch -exact $used $image] < 0} break
            }
            lappend used [expr {$k - 1}] $k [expr {$k + 1}] [expr {$image - 1}] $image [expr {$image + 1}]
            dict set risers $net [list [expr {1.0 + $k * $::pitch}] 1e9 -1e9 $k]
            dict set twins $net [expr {1.0 + $image * $::pitch}]
        }
    }

    # Tracks, extended to their risers
    foreach tracks $::channels {
        dict for {net track} $tracks {
            lassign $track y low high
            if {[dict exists $risers $net]} {
                lassign [dict get $risers $net] riser_x bottom top
                set columns [list $riser_x]
                if {[dict exists $twins $net]} {lappend columns [dict get $twins $net]}
                foreach column_x $columns {
                    set low [expr {min($low, $column_x)}]
                    set high [expr {max($high, $column_x)}]
                    junction $column_x $y via3 metal4 metal3
                }
                dict set risers $net [lreplace [dict get $risers $net] 1 2 [expr {min($bottom, $y)}] [expr {max($top, $y)}]]
            }
            horizontal metal3 $y $low $high
        }
    }

    # Body taps to the supply risers
    foreach tap $::taps {
        lassign $tap net y x_end
        lassign [dict get $risers $net] riser_x bottom top
        horizontal metal1 $y [expr {$x_end - 0.6}] $riser_x
        stack $riser_x $y 1 4
        dict set risers $net [lreplace [dict get $risers $net] 1 2 [expr {min($bottom, $y)}] [expr {max($top, $y)}]]
    }

    # Risers and port labels
    dict for {net riser} $risers {
        lassign $riser riser_x bottom top
        vertical metal4 $riser_x $bottom [expr {$top + 0.6}]
        if {[dict exists $twins $net]} {
            vertical metal4 [dict get $twins $net] $bottom [expr {$top + 0.6}]
        }
        if {[lsearch -exact $ports $net] >= 0} {
            box ${riser_x}um [expr {$top + 0.6}]um ${riser_x}um [expr {$top + 0.6}]um
            label $net c metal4
        }
    }
    set index 1
    foreach net $ports {
        if {![dict exists $risers $net]} {error "$::top: port $net has no terminal"}
        findlabel $net
        port make $index
        incr index
    }
    writeall force
    gds write $::top.gds
}

# Column mirror
# Diode D and copies 1 to 3, two units each, in common centroid with dummies at the ends.
# The precharge PMOS sits in its own well on VMIR.
begin_cell column_mirror
device_row nmos {
    {precharge_n sg13_lv_nmos 8.0 0.13 DRAIN PRECHARGE VMIR}
    {inverter_n sg13_lv_nmos 1.0 0.13 PRECHARGE_B PRECHARGE VSS}
}
device_row pmos {
    {precharge_p sg13_lv_pmos 8.0 0.13 DRAIN PRECHARGE_B VMIR}
} VMIR
set unit {sg13_lv_pmos 4.2 1.8}
device_row pmos [list \
    [list dummy_left {*}$unit VDD VDD VDD] \
    [list diode_a {*}$unit DRAIN DRAIN VDD] \
    [list copy1_a {*}$unit OUT1 DRAIN VDD] \
    [list copy2_a {*}$unit OUT2 DRAIN VDD] \
    [list copy3_a {*}$unit OUT3 DRAIN VDD] \
    [list copy3_b {*}$unit OUT3 DRAIN VDD] \
    [list copy2_b {*}$unit OUT2 DRAIN VDD] \
    [list copy1_b {*}$unit OUT1 DRAIN VDD] \
    [list diode_b {*}$unit DRAIN DRAIN VDD] \
    [list dummy_right {*}$unit VDD VDD VDD] \
    gap \
    {inverter_p sg13_lv_pmos 2.0 0.13 PRECHARGE_B PRECHARGE VDD} \
]
finish_cell {VDD VSS DRAIN VMIR PRECHARGE OUT1 OUT2 OUT3}

# Current comparator
# Three pairs of rows, each mirrored about one axis: the A side and SPARE1 left, the B side
# and SPARE2 right. The input pair is split into four units a side that stand A B A B in the
# decision rows and B A B A in the front-end rows, a checkerboard whose centroids coincide.
# The hold switches stand S1 A B S2 about the axis. The LATCH tree and the DONE logic, which
# carry no matched nets, follow the mirrored columns.
begin_cell current_comparator
set ::axis 27.4
set ::pairs {
    {A B} {INTEGRATE_A INTEGRATE_B} {SPARE1 SPARE2} {INTEGRATE_SPARE1 INTEGRATE_SPARE2}
    {STAGE_A STAGE_B} {CROSS_A CROSS_B} {OUT_A OUT_B} {SET RESET} {SET_B RESET_B} {T T_B}
    {STACK_T STACK_T_B} {DUMMY_SPARE1 DUMMY_SPARE2} {DUMMY_TAIL_SPARE1 DUMMY_TAIL_SPARE2}
    {DONE_P1 DONE_P2}
}

# Front ends, a row of the input pair, and the LATCH tree
mirrored_pair {
    {{spare1_pass_n sg13_lv_nmos 2.0 0.13 SPARE1 LATCH_LATE INTEGRATE_SPARE1}
     {spare1_pass_p sg13_lv_pmos 2.0 0.13 SPARE1 LATCH_BUFFERED INTEGRATE_SPARE1}}
    {{spare1_dump sg13_lv_nmos 0.5 0.13 SPARE1 DUMP VSS}
     {spare1_dummy_tail sg13_lv_pmos 0.9 0.13 DUMMY_TAIL_SPARE1 LATCH_LATE VDD}}
    {{spare1_dummy_reset sg13_lv_nmos 0.3 0.13 DUMMY_SPARE1 LATCH_LATE VSS}
     {spare1_dummy_2 sg13_lv_pmos 8.0 0.4 DUMMY_SPARE1 INTEGRATE_SPARE1 DUMMY_TAIL_SPARE1}}
    {{a_pass_n sg13_lv_nmos 2.0 0.13 A LATCH_LATE INTEGRATE_A}
     {a_pass_p sg13_lv_pmos 2.0 0.13 A LATCH_BUFFERED INTEGRATE_A}}
    {{a_dump sg13_lv_nmos 0.5 0.13 A DUMP VSS} -}
    {{spare1_hold sg13_lv_nmos 1.0 0.13 INTEGRATE_SPARE1 HOLD VSS}
     {input_b_2 sg13_lv_pmos 4.0 0.4 STAGE_B INTEGRATE_B TAIL}}
    {{a_hold sg13_lv_nmos 1.0 0.13 INTEGRATE_A HOLD VSS}
     {input_a_2 sg13_lv_pmos 4.0 0.4 STAGE_A INTEGRATE_A TAIL}}
} {
    {{latch_n sg13_lv_nmos 1.5 0.13 LATCH_B LATCH VSS}
     {latch_p sg13_lv_pmos 3.0 0.13 LATCH_B LATCH VDD}}
    {{latch_buffer_n sg13_lv_nmos 4.0 0.13 LATCH_BUFFERED LATCH_B VSS}
     {latch_buffer_p sg13_lv_pmos 8.0 0.13 LATCH_BUFFERED LATCH_B VDD}}
    {{shift_n sg13_lv_nmos 4.0 0.13 SHIFT LATCH_BUFFERED VSS}
     {shift_p sg13_lv_pmos 8.0 0.13 SHIFT LATCH_BUFFERED VDD}}
    {{late_n sg13_lv_nmos 2.0 0.13 LATCH_LATE LATCH_BUFFERED VSS}
     {late_p sg13_lv_pmos 4.0 0.13 LATCH_LATE LATCH_BUFFERED VDD}}
    {{dump_n sg13_lv_nmos 1.0 0.13 DUMP LATCH_LATE VSS}
     {dump_p sg13_lv_pmos 2.0 0.13 DUMP LATCH_LATE VDD}}
}

# Pre-amplifier and StrongARM, with the other row of the input pair
mirrored_pair {
    {{stage_reset_a sg13_lv_nmos 0.3 0.13 STAGE_A LATCH_B VSS}
     {spare1_dummy_1 sg13_lv_pmos 8.0 0.4 DUMMY_SPARE1 INTEGRATE_SPARE1 DUMMY_TAIL_SPARE1}}
    {- {precharge_xa sg13_lv_pmos 1.0 0.13 CROSS_A LATCH_BUFFERED VDD}}
    {{latch_na_1 sg13_lv_nmos 3.0 0.3 OUT_A OUT_B CROSS_A}
     {precharge_oa sg13_lv_pmos 3.0 0.13 OUT_A LATCH_BUFFERED VDD}}
    {{latch_na_2 sg13_lv_nmos 3.0 0.3 OUT_A OUT_B CROSS_A}
     {latch_pa_1 sg13_lv_pmos 1.5 0.3 OUT_A OUT_B VDD}}
    {{second_a_1 sg13_lv_nmos 1.75 0.45 CROSS_A STAGE_A TAIL2}
     {latch_pa_2 sg13_lv_pmos 1.5 0.3 OUT_A OUT_B VDD}}
    {{second_a_2 sg13_lv_nmos 1.75 0.45 CROSS_A STAGE_A TAIL2} -}
    {{tail2_half sg13_lv_nmos 4.0 0.13 TAIL2 LATCH_BUFFERED VSS}
     {tail_half sg13_lv_pmos 0.9 0.13 TAIL LATCH_B VDD}}
    {- {input_a_1 sg13_lv_pmos 4.0 0.4 STAGE_A INTEGRATE_A TAIL}}
    {- {input_b_1 sg13_lv_pmos 4.0 0.4 STAGE_B INTEGRATE_B TAIL}}
}

# Output buffers and SR latch, then DONE
mirrored_pair {
    {{buffer_set_n sg13_lv_nmos 0.5 0.13 SET OUT_A VSS}
     {buffer_set_p sg13_lv_pmos 1.5 0.13 SET OUT_A VDD}}
    {{buffer_setb_n sg13_lv_nmos 2.0 0.13 SET_B SET VSS}
     {buffer_setb_p sg13_lv_pmos 1.0 0.13 SET_B SET VDD}}
    {{t_set_n sg13_lv_nmos 2.0 0.13 STACK_T SET_B VSS}
     {t_set_p sg13_lv_pmos 2.0 0.13 T SET_B VDD}}
    {{t_feed_n sg13_lv_nmos 2.0 0.13 T T_B STACK_T}
     {t_feed_p sg13_lv_pmos 1.0 0.13 T T_B VDD}}
} {
    {{done_n1 sg13_lv_nmos 1.0 0.13 DONE_RAW SET_B DONE_N}
     {done_p1 sg13_lv_pmos 2.0 0.13 DONE_P1 SET_B VDD}}
    {{done_n2 sg13_lv_nmos 1.0 0.13 DONE_RAW T_B DONE_N}
     {done_p2 sg13_lv_pmos 2.0 0.13 DONE_RAW T_B DONE_P1}}
    {{done_n3 sg13_lv_nmos 1.0 0.13 DONE_N RESET_B VSS}
     {done_p3 sg13_lv_pmos 2.0 0.13 DONE_P2 RESET_B VDD}}
    {{done_n4 sg13_lv_nmos 1.0 0.13 DONE_N T VSS}
     {done_p4 sg13_lv_pmos 2.0 0.13 DONE_RAW T DONE_P2}}
    {{delay1_n sg13_lv_nmos 0.3 0.13 DELAY1 DONE_RAW VSS}
     {delay1_p sg13_lv_pmos 0.6 0.13 DELAY1 DONE_RAW VDD}}
    {{delay2_n sg13_lv_nmos 0.3 0.13 DELAY2 DELAY1 VSS}
     {delay2_p sg13_lv_pmos 0.6 0.13 DELAY2 DELAY1 VDD}}
    {{nand_n1 sg13_lv_nmos 1.0 0.13 DONE_B DONE_RAW DONE_STACK}
     {nand_p1 sg13_lv_pmos 1.0 0.13 DONE_B DONE_RAW VDD}}
    {{nand_n2 sg13_lv_nmos 1.0 0.13 DONE_STACK DELAY2 VSS}
     {nand_p2 sg13_lv_pmos 1.0 0.13 DONE_B DELAY2 VDD}}
    {{drive_n sg13_lv_nmos 1.0 0.13 DONE DONE_B VSS}
     {drive_p sg13_lv_pmos 2.0 0.13 DONE DONE_B VDD}}
}
finish_cell {VDD VSS A B SPARE1 SPARE2 HOLD LATCH T DONE INTEGRATE_A INTEGRATE_B INTEGRATE_SPARE1 INTEGRATE_SPARE2 SHIFT}

# Integrating capacitor arrays
# One column a node, in the order SPARE1 A B SPARE2, every column the same stack of units and
# the same wiring, so the four nodes see equal capacitance: A and B each sit between two
# other nodes. TopMetal1 down each column joins its top plates, Metal5 across each row joins
# the bottom plates to VSS (integrating units) or SHIFT (shift units).
proc capacitor_array {name main shift} {
    begin_cell $name
    set units {}
    foreach {size bottom} [list $main VSS $shift SHIFT] {
        lassign $size w l count
        for {set k 0} {$k < $count} {incr k} {lappend units [list $w $l $bottom]}
    }

    # Unit cells and their shapes
    set column_width 0
    set stack {}
    foreach unit $units {
        lassign $unit w l bottom
        set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $l]
        load $cell
        select top cell
        lassign [box values] bx0 by0 bx1 by1
        load $::top
        lappend stack [list $cell $bx0 $by0 $bx1 $by1 $bottom]
        set column_width [expr {max($column_width, $bx1 - $bx0)}]
    }
    set pitch [expr {$column_width + 3.0}]

    # Columns of units, bottom plates joined along each row
    set nodes {SPARE1 A B SPARE2}
    set x_first 4.0
    set x_last [expr {$x_first + 3 * $pitch}]
    set y 0.0
    set rows {}
    foreach item $stack {
        lassign $item cell bx0 by0 bx1 by1 bottom
        set y_center [expr {$y - $by0}]
        foreach node $nodes k {0 1 2 3} {
            set x [expr {$x_first + $k * $pitch}]
            getcell $cell child 0um 0um parent ${x}um ${y_center}um
            identify [string tolower ${node}]_[llength $rows]
        }
        rect metal5 0.0 [expr {$y_center - 0.5}] $x_last [expr {$y_center + 0.5}]
        lappend rows [list $bottom $y_center]
        set y [expr {$y_center + $by1 + 1.5}]
    }

    # Top plates up each column to a Metal4 landing
    set land_y [expr {$y + 1.5}]
    foreach node $nodes k {0 1 2 3} {
        set x [expr {$x_first + $k * $pitch}]
        rect metal6 [expr {$x - 0.85}] 0 [expr {$x + 0.85}] [expr {$land_y + 0.85}]
        square via5 $x $land_y 0.62
        square metal5 $x $land_y 1.0
        square via4 $x $land_y $::wire
        square metal4 $x $land_y 1.0
        box ${x}um ${land_y}um ${x}um ${land_y}um
        label INTEGRATE_$node c metal4
    }

    # Bottom-plate rows to VSS and SHIFT on the left
    foreach net {VSS SHIFT} x [list 0.5 1.5] {
        set low 1e9
        set high -1e9
        foreach row $rows {
            lassign $row bottom y_center
            if {$bottom ne $net} continue
            square via4 $x $y_center $::wire
            set low [expr {min($low, $y_center)}]
            set high [expr {max($high, $y_center)}]
        }
        vertical metal4 $x $low $land_y
        box ${x}um ${land_y}um ${x}um ${land_y}um
        label $net c metal4
    }

    set index 1
    foreach net {VSS SHIFT INTEGRATE_A INTEGRATE_B INTEGRATE_SPARE1 INTEGRATE_SPARE2} {
        findlabel $net
        port make $index
        incr index
    }
    writeall force
    gds write $::top.gds
}
capacitor_array integrating_capacitors_15u {9.09 6.0 2} {3.3 6.0 2}
capacitor_array integrating_capacitors_7u5 {3.49 6.0 2} {2.0 4.86 2}
capacitor_array integrating_capacitors_3u75 {2.0 3.92 1} {2.0 4.63 1}
