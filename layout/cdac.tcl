# Capacitor array layout, one side

set root [file dirname [file dirname [file normalize [info script]]]]
set schematic [file join $root cells cdac.spice]
set output [file join $root build gds cdac]

drc off
load cdac

# ---------------------------------------------------------------- helpers
# Coordinates are microns on a 5 nm grid.

proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    paint $layer
}

# Snap the centre first, so that a pad keeps its full size
proc pad {layer x y width height} {
    set x [snap $x]
    set y [snap $y]
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Metal painted over a contact would replace it, so every via paints its cut last
proc via1 {x y} {
    pad m1 $x $y 0.3 0.21
    pad m2 $x $y 0.2 0.29
    pad via1 $x $y 0.2 0.2
}

proc via2 {x y} {
    pad m2 $x $y 0.2 0.29
    pad m3 $x $y 0.3 0.2
    pad via2 $x $y 0.2 0.2
}

proc via3 {x y} {
    pad m3 $x $y 0.3 0.2
    pad m4 $x $y 0.2 0.29
    pad via3 $x $y 0.2 0.2
}

proc via4 {x y} {
    pad m4 $x $y 0.2 0.29
    pad m5 $x $y 0.3 0.21
    pad via4 $x $y 0.2 0.2
}

# Stack between two metals, with pads large enough for the area rules
proc stack {x y from to} {
    set layers {m1 m2 m3 m4 m5 m6 m7}
    set sizes {0.4 0.4 0.4 0.4 0.62 1.9 2.0}
    if {$from eq "m3"} {
        # A stack that starts on a channel track keeps the track's height
        pad m3 $x $y 0.4 0.2
        set from m4
        pad via3 $x $y 0.2 0.2
    }
    set cuts {via1 0.2 via2 0.2 via3 0.2 via4 0.2 via5 0.62 via6 1.9}
    set first [lsearch $layers $from]
    set last [lsearch $layers $to]
    for {set index $first} {$index <= $last} {incr index} {
        set size [lindex $sizes $index]
        pad [lindex $layers $index] $x $y $size $size
    }
    for {set index $first} {$index < $last} {incr index} {
        set size [lindex $cuts [expr {2 * $index + 1}]]
        pad [lindex $cuts [expr {2 * $index}]] $x $y $size $size
    }
}

proc tag {text layer x y {port 0}} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $text c $layer
    if {$port} {
        select area label
        port make
        select clear
    }
}

# ---------------------------------------------------------------- schematic
# Sizes and nets of every transistor come from the schematic itself.

set devices [dict create]
set handle [open $schematic]
foreach line [split [read $handle] "\n"] {
    set line [lindex [split $line {$}] 0]
    if {![regexp -nocase {^XM} $line]} continue
    set words [regexp -all -inline {\S+} $line]
    set info [dict create kind [expr {[string match *pmos* [lindex $words 5]] ? "p" : "n"}]]
    foreach key {d g s} word [lrange $words 1 3] {
        dict set info $key [string tolower $word]
    }
    foreach word [lrange $words 6 end] {
        if {[regexp {^(w|l)=([0-9.]+)u$} $word -> key value]} {
            dict set info $key $value
        }
    }
    dict set devices [string range [string tolower [lindex $words 0]] 1 end] $info
}
close $handle

# ---------------------------------------------------------------- array
# Ten columns by six rows of units; the outer ring is dummies. Row 1 holds
# XL's units, rows 2 and 3 Y's and row 4 XH's, and H and L mirror about the centre.

set pitch 7.8
set unit 6.9
set groups {
    1 {l0 l1 l0 l3 l2 l0 l1 l0}
    2 {b d0 d1 d0 d2 d0 d1 d0}
    3 {d0 d1 d0 d2 d0 d1 d0 d3}
    4 {h0 h1 h0 h2 h3 h0 h1 h0}
}
set right [expr {9 * $pitch + $unit}]
set top [expr {5 * $pitch + $unit}]

# The generator puts a TopMetal1 bar on one side of each MIM. Y bars face
# each other and share one strip, which halves the strip edge that Magic
# counts to substrate. X bars face outwards, over 8 um from Y's strip.
set side {1 s 2 n 3 s 4 n}
set turn {w 0 n 90 e 180 s 270}

proc bar {column row where} {
    global pitch
    set x [expr {$column * $pitch}]
    set y [expr {$row * $pitch}]
    switch $where {
        w {return [list [expr {$x + 0.8}] [expr {$y + 0.8}] [expr {$x + 2.445}] [expr {$y + 6.1}]]}
        e {return [list [expr {$x + 4.455}] [expr {$y + 0.8}] [expr {$x + 6.1}] [expr {$y + 6.1}]]}
        s {return [list [expr {$x + 0.8}] [expr {$y + 0.8}] [expr {$x + 6.1}] [expr {$y + 2.445}]]}
        n {return [list [expr {$x + 0.8}] [expr {$y + 4.455}] [expr {$x + 6.1}] [expr {$y + 6.1}]]}
    }
}

# Generate the unit once, then place copies turned as needed
box values 0um 0um 0um 0um
magic::gencell sg13g2::cap_cmim unit_first w 5.7 l 5.7 ccov +31
set unitcell [instance list celldef unit_first]
select cell unit_first
delete
select clear

proc place_unit {column row where} {
    global pitch unitcell turn
    set x [snap [expr {$column * $pitch}]]
    set y [snap [expr {$row * $pitch}]]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $unitcell [dict get $turn $where]
}

for {set row 0} {$row < 6} {incr row} {
    for {set column 0} {$column < 10} {incr column} {
        if {$row >= 1 && $row <= 4 && $column >= 1 && $column <= 8} {
            place_unit $column $row [dict get $side $row]
            continue
        }

        # Ring dummy: both plates go to the grounded frame through a tie
        # that leaves the array on its outer side
        if {$row == 0} {
            set out s
        } elseif {$row == 5} {
            set out n
        } elseif {$column == 0} {
            set out w
        } else {
            set out e
        }
        set where $out

        # Keep the west dummies' bars clear of the exits
        if {$column == 0 && $row >= 1 && $row <= 4} { set where [dict get {1 n 2 s 3 n 4 s} $row] }
        place_unit $column $row $where
        lassign [bar $column $row $where] x0 y0 x1 y1
        set x [expr {$column * $pitch}]
        set y [expr {$row * $pitch}]
        switch $out {
            s {
                rect m6 [expr {$x + 2.6275}] [expr {$y - 0.84}] [expr {$x + 4.2725}] $y0
                pad via5 [expr {$x + 3.45}] [expr {$y - 0.21}] 0.62 0.62
            }
            n {
                rect m6 [expr {$x + 2.6275}] $y1 [expr {$x + 4.2725}] [expr {$y + 7.74}]
                pad via5 [expr {$x + 3.45}] [expr {$y + 7.11}] 0.62 0.62
            }
            w {
                set middle [expr {$where eq "w" ? $y + 3.45 : ($y0 + $y1) / 2.0}]
                rect m6 [expr {$x - 0.84}] [expr {$middle - 0.8225}] [expr {$x0 + 0.01}] [expr {$middle + 0.8225}]
                pad via5 [expr {$x - 0.21}] $middle 0.62 0.62
            }
            e {
                rect m6 [expr {$x1 - 0.01}] [expr {$y + 2.6275}] [expr {$x + 7.74}] [expr {$y + 4.2725}]
                pad via5 [expr {$x + 7.11}] [expr {$y + 3.45}] 0.62 0.62
            }
        }
    }
}

# Grounded Metal5 frame, which the dummies' plates touch
rect m5 -1.3 -1.3 0.01 [expr {$top + 1.3}]
rect m5 [expr {$right - 0.01}] -1.3 [expr {$right + 1.3}] [expr {$top + 1.3}]
rect m5 -1.3 -1.3 [expr {$right + 1.3}] 0.01
rect m5 -1.3 [expr {$top - 0.01}] [expr {$right + 1.3}] [expr {$top + 1.3}]

# Grounded shields over the bottom-plate lines where they pass between rows.
# None is needed under Y's strip, where no line crosses, nor under the bridge
# and the dummy beside it, where B leaves the array.
foreach row {0 1 3 4} {
    set y [expr {$row * $pitch + $unit + 0.24}]
    set x [expr {$row == 1 ? 2 * $pitch - 0.44 : -1.3}]
    rect m5 $x $y [expr {$right + 1.3}] [expr {$y + 0.42}]
}

# Grounded Metal5 also runs between the bridge and its two D neighbours,
# because a D plate beside B would step X directly. It keeps the least space
# to the D plates, so that B sees as little of it as it can.
rect m5 [expr {2 * $pitch - 0.44}] [expr {$pitch + $unit + 0.24}] [expr {2 * $pitch - 0.24}] [expr {3 * $pitch - 0.24}]
rect m5 -1.3 [expr {3 * $pitch - 0.44}] [expr {2 * $pitch - 0.24}] [expr {3 * $pitch - 0.24}]

# Join the top-plate bars along each row
foreach row {1 2 3 4} {
    for {set column 1} {$column < 8} {incr column} {
        lassign [bar $column $row [dict get $side $row]] x0 y0 x1 y1
        rect m6 [expr {$x1 - 0.01}] $y0 [expr {$x1 + $pitch - 5.3 + 0.01}] $y1
    }
}

# Bottom-plate lines on Metal4: rows 3 and 4 leave upwards, rows 1 and 2
# downwards, each to a channel under a ring row
set offset {1 4.7 2 2.2 3 2.2 4 4.7}
set upper {h0 h1 h2 h3 d0 d1 d2 d3}
set lower {l0 l1 l2 l3 d0 d1 d2 d3}

proc upper_y {net} {
    global upper pitch
    return [expr {5 * $pitch + 0.6 + [lsearch $upper $net] * 0.7}]
}

proc lower_y {net} {
    global lower unit
    return [expr {$unit - 0.6 - [lsearch $lower $net] * 0.7}]
}

dict for {row names} $groups {
    for {set column 1} {$column <= 8} {incr column} {
        set net [lindex $names [expr {$column - 1}]]
        set x [expr {$column * $pitch + [dict get $offset $row]}]
        set y [expr {$row * $pitch + 3.45}]
        if {$net eq "b"} continue
        if {$row >= 3} {
            set end [upper_y $net]
            rect m4 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$end + 0.15}]
        } else {
            set end [lower_y $net]
            rect m4 [expr {$x - 0.15}] [expr {$end - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.2}]
        }
        via3 $x $end
        via4 $x $y
    }
}

set label_x [expr {$right + 1.8}]
foreach net $upper {
    set y [upper_y $net]
    rect m3 [expr {$pitch + 2.0}] [expr {$y - 0.1}] [expr {$label_x + 0.2}] [expr {$y + 0.1}]
    if {[string match h* $net]} { tag $net m3 $label_x $y 1 }
}
foreach net $lower {
    set y [lower_y $net]
    rect m3 [expr {$pitch + 2.0}] [expr {$y - 0.1}] [expr {$label_x + 0.2}] [expr {$y + 0.1}]
    tag $net m3 $label_x $y 1
}

# Join the two channels' D lines under the right ring column
foreach net {d0 d1 d2 d3} index {0 1 2 3} {
    set x [expr {9 * $pitch + 0.8 + $index * 0.6}]
    set y0 [lower_y $net]
    set y1 [upper_y $net]
    rect m2 [expr {$x - 0.1}] [expr {$y0 - 0.15}] [expr {$x + 0.1}] [expr {$y1 + 0.15}]
    via2 $x $y0
    via2 $x $y1
}

# Y's strip between rows 2 and 3
lassign [bar 1 2 n] x0 y0
lassign [bar 8 3 s] - - x1 y1
rect m6 $x0 $y0 $x1 $y1
set exit(y) [list [expr {$x0 + 0.95}] [expr {($y0 + $y1) / 2.0}]]
stack {*}$exit(y) m6 m7

# Exits of XL and XH on TopMetal2 from the west end of their rows
foreach row {1 4} net {xl xh} {
    lassign [bar 1 $row [dict get $side $row]] x0 y0 x1 y1
    set exit($net) [list [expr {$x0 + 0.95}] [expr {($y0 + $y1) / 2.0}]]
    stack {*}$exit($net) m6 m7
}

# ---------------------------------------------------------------- switches
# One row pair left of the array: PMOS below, a Metal3 channel, NMOS above.
# NMOS terminals reach the channel on Metal2 and PMOS terminals on Metal4,
# so both rows can use the same columns. XH and XL leave the NMOS row
# upwards, to TopMetal2 landings above the vss rail.

set nrow {
    msp4b_n msp4g_n mdelay1_n mdelay2_n mdelay3_n mdelay4_n mdis_n1 mdis_n2
    mpre_n1 mpre_n2 mpre_n3 mpreb_n mlift_n1 mlift_n2 mlift_n3 mlift_n
    msp3b_n msp3g_n gap msp2b_n msp2g_n msp5b_n msp5g_n mpre mdis
    msp5_n -msp3 msp2 -msp4_l msp4_h msp4_shunt
}
set prow {
    msp4b_p msp4g_p mdelay1_p mdelay2_p mdelay3_p mdelay4_p mdis_p1 mdis_p2
    mpre_p1 mpre_p2 mpre_p3 mpreb_p mlift_p1 mlift_p2 mlift_p3 mlift_p
    msp3b_p msp3g_p msp2b_p msp2g_p msp5b_p msp5g_p msp5_p
}
set rails {n vss p vdd}
set upward {xh xl}
set block_right -5.0
set vss_y 18.9

# Source and drain columns sit this far from the gate column
proc reach {length} {
    return [expr {$length > 1.0 ? 1.5 : 0.5}]
}

# Centres from the right end of the row, which meets the array
proc slots {row} {
    global devices block_right
    set total 0.0
    set halves {}
    foreach entry $row {
        set name [string trimleft $entry -]
        set half [expr {$name eq "gap" ? 0.75 : [reach [dict get $devices $name l]] + 0.25}]
        lappend halves $half
        set total [expr {$total + 2 * $half}]
    }
    set x [expr {$block_right - $total}]
    set slots {}
    foreach entry $row half $halves {
        lappend slots [string trimleft $entry -] [expr {$x + $half}] [string match -* $entry]
        set x [expr {$x + 2 * $half}]
    }
    return $slots
}
set nslots [slots $nrow]
set pslots [slots $prow]
set block_left [expr {min([lindex $nslots 1], [lindex $pslots 1]) - 1.8}]

# Terminals of each device: gate column, then sources and drains
set terminals {}
foreach {slots kind} [list $nslots n $pslots p] {
    foreach {name xc flip} $slots {
        if {$name eq "gap"} {
            set feed [list [expr {$xc - 0.25}] [expr {$xc + 0.25}]]
            continue
        }
        set info [dict get $devices $name]
        set step [reach [dict get $info l]]
        set west [dict get $info d]
        set east [dict get $info s]
        if {$flip} { lassign [list $east $west] west east }
        lappend terminals [list $name $kind gate [dict get $info g] $xc]
        foreach net [list $west $east] sign {-1 1} {
            if {$net eq [dict get $rails $kind]} {
                set role rail
            } elseif {$net in $upward} {
                set role up
            } else {
                set role sd
            }
            lappend terminals [list $name $kind $role $net [expr {$xc + $sign * $step}] $sign]
        }
    }
}

# Nets that enter the channel from outside it
set y_stack -4.0
set entries [dict create y $y_stack g4 [lindex $feed 0] p [lindex $feed 1]]

# Assign channel tracks, left edge first
set spans [dict create]
foreach terminal $terminals {
    lassign $terminal name kind role net x
    if {$role ni {gate sd}} continue
    dict lappend spans $net $x
}
dict for {net x} $entries {
    dict lappend spans $net $x
}
set order {}
dict for {net xs} $spans {
    lappend order [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}
set order [lsort -real -index 1 $order]
set ends {}
set track [dict create]
foreach item $order {
    lassign $item net low high
    if {$net in {y b}} {
        set span($net) [list $low $high]
        continue
    }
    set chosen -1
    for {set index 0} {$index < [llength $ends]} {incr index} {
        if {[lindex $ends $index] + 1.0 <= $low} {
            set chosen $index
            break
        }
    }
    if {$chosen < 0} {
        set chosen [llength $ends]
        lappend ends $high
    } else {
        lset ends $chosen $high
    }
    dict set track $net [list $chosen $low $high]
}

# Y and B take the top tracks, each with an empty one below it, because any
# other net's coupling to Y or B counts against its parasitic. B is on top, so
# that it leaves the channel straight towards the bridge.
dict set track y [list [expr {[llength $ends] + 1}] {*}$span(y)]
dict set track b [list [expr {[llength $ends] + 3}] {*}$span(b)]
set count [expr {[llength $ends] + 4}]

# Heights of the rows, taken from the tallest device of each
proc height {kind w l} {
    if {$kind eq "n"} {
        return [expr {$w < 0.3 ? 0.71 : $w + 0.55}]
    }
    return [expr {$l > 1.0 ? 0.98 : $w + 0.68}]
}
set nheight 0.0
set pheight 0.0
dict for {name info} $devices {
    set h [height [dict get $info kind] [dict get $info w] [dict get $info l]]
    if {[dict get $info kind] eq "n"} {
        set nheight [expr {max($nheight, $h)}]
    } else {
        set pheight [expr {max($pheight, $h)}]
    }
}
set nbase [expr {$vss_y - 0.9 - $nheight}]
set last_track [expr {$nbase - 0.65}]
set first_track [expr {$last_track - ($count - 1) * 0.5}]
set pbase [expr {$first_track - 0.65}]
set vdd_y [expr {$pbase - $pheight - 0.9}]

proc track_y {net} {
    global track first_track
    return [expr {$first_track + [lindex [dict get $track $net] 0] * 0.5}]
}

# Place the devices: NMOS on the baseline above the channel, PMOS hanging
# from the baseline below it, both with the gate contact facing the channel
set geometry [dict create]
foreach {slots kind} [list $nslots n $pslots p] {
    foreach {name xc flip} $slots {
        if {$name eq "gap"} continue
        set info [dict get $devices $name]
        box values 0um 0um 0um 0um
        if {$kind eq "n"} {
            magic::gencell sg13g2::sg13_lv_nmos $name w [dict get $info w] l [dict get $info l] nf 1 \
                viasrc 0 viadrn 0 viagate 0 botc 1 topc 0
        } else {
            magic::gencell sg13g2::sg13_lv_pmos $name w [dict get $info w] l [dict get $info l] nf 1 \
                viasrc 0 viadrn 0 viagate 0 botc 0 topc 1
        }
        select cell $name
        lassign [box values] x0 y0 x1 y1
        set dx [expr {$xc - ($x1 - $x0) / 2.0 - $x0}]
        set dy [expr {$kind eq "n" ? $nbase - $y0 : $pbase - $y1}]
        move e [snap $dx]um
        move n [snap $dy]um
        select clear
        set h [expr {$y1 - $y0}]
        if {$kind eq "n"} {
            set rise [expr {[dict get $info w] < 0.3 ? 0.1 : 0.095}]
            dict set geometry $name [list [expr {$nbase + 0.15}] [expr {$nbase + $h / 2.0 + $rise}] $h]
        } else {
            dict set geometry $name [list [expr {$pbase - 0.15}] [expr {$pbase - $h / 2.0 - 0.03}] $h]
        }
    }
}

# Wire every terminal
foreach terminal $terminals {
    lassign $terminal name kind role net x sign
    set info [dict get $devices $name]
    lassign [dict get $geometry $name] gate_y sd_y h
    set l [dict get $info l]
    set xc [expr {$role eq "gate" ? $x : $x - $sign * [reach $l]}]
    set contact [expr {$l > 1.0 ? ($kind eq "n" ? 1.22 : 1.19) : 0.255}]
    set down [expr {$kind eq "n" ? -1 : 1}]

    if {$role eq "gate"} {
        # Widen the gate contact away from the device for the via and the area rule
        set half [expr {$l > 1.0 ? 0.98 : 0.13}]
        if {$kind eq "n"} {
            rect m1 [expr {$xc - $half}] [expr {$gate_y - 0.27}] [expr {$xc + $half}] [expr {$gate_y + 0.08}]
        } else {
            rect m1 [expr {$xc - $half}] [expr {$gate_y - 0.08}] [expr {$xc + $half}] [expr {$gate_y + 0.27}]
        }
        set y [expr {$gate_y + $down * 0.1}]
    } else {
        set sd_x [expr {$xc + $sign * $contact}]
        if {$role eq "rail"} {
            set rail_y [expr {$kind eq "n" ? $vss_y : $vdd_y}]
            rect m1 [expr {$sd_x - 0.13}] [expr {min($sd_y, $rail_y)}] [expr {$sd_x + 0.13}] [expr {max($sd_y, $rail_y)}]
            continue
        }

        # Jog from the contact out to the column
        set inner $sd_x
        set outer [expr {$x + $sign * 0.15}]
        rect m1 [expr {min($inner, $outer)}] [expr {$sd_y - 0.105}] [expr {max($inner, $outer)}] [expr {$sd_y + 0.105}]
        set y $sd_y
    }

    if {$role eq "up"} {
        via1 $x $y
        lappend risers($net) [list $x $y]
        continue
    }

    set ty [track_y $net]
    if {$kind eq "n"} {
        via1 $x $y
        rect m2 [expr {$x - 0.1}] [expr {$ty - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        via2 $x $ty
    } else {
        # PMOS: climb to Metal4 at the terminal, then up to the track
        set reach_y [expr {$role eq "gate" ? $y - 0.21 : $y}]
        via1 $x $y
        pad m2 $x $reach_y 0.2 0.72
        pad m3 $x $reach_y 0.2 0.72
        pad via2 $x $y 0.2 0.2
        pad via3 $x $y 0.2 0.2
        rect m4 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$ty + 0.15}]
        via3 $x $ty
    }
}

# Channel tracks
dict for {net item} $track {
    lassign $item index low high
    set y [track_y $net]
    rect m3 [expr {$low - 0.15}] [expr {$y - 0.1}] [expr {$high + 0.15}] [expr {$y + 0.1}]
}

# Rails with their substrate and well ties
set tie_left [expr {$block_left + 0.3}]
set tie_right [expr {$block_right - 0.3}]
rect m1 $block_left [expr {$vss_y - 0.3}] -0.4 [expr {$vss_y + 0.3}]
rect psd $tie_left [expr {$vss_y - 0.2}] $tie_right [expr {$vss_y + 0.2}]
rect psc [expr {$tie_left + 0.1}] [expr {$vss_y - 0.08}] [expr {$tie_right - 0.1}] [expr {$vss_y + 0.08}]
rect m1 $block_left [expr {$vdd_y - 0.3}] $block_right [expr {$vdd_y + 0.3}]
rect nwell $block_left [expr {$vdd_y - 0.6}] $block_right $pbase
rect nsd $tie_left [expr {$vdd_y - 0.2}] $tie_right [expr {$vdd_y + 0.2}]
rect nsc [expr {$tie_left + 0.1}] [expr {$vdd_y - 0.08}] [expr {$tie_right - 0.1}] [expr {$vdd_y + 0.08}]

# The vss rail meets the array's frame
stack -0.65 $vss_y m1 m5

# XH and XL rise to landings on either side of Y's exit, then run on TopMetal2
# to their rows
set turn_x -0.2
foreach net {xl xh} landing [list [expr {$vss_y + 0.05}] [expr {$vss_y + 8.05}]] {
    set points [lsort -real -index 0 $risers($net)]
    lassign [lindex $points 0] x
    set y $landing
    foreach point $points {
        lassign $point px py
        rect m2 [expr {$px - 0.1}] [expr {$py - 0.1}] [expr {$px + 0.1}] [expr {$y + 0.2}]
    }
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {[lindex [lindex $points end] 0] + 0.1}] [expr {$y + 0.2}]
    stack $x $y m2 m7
    lassign $exit($net) exit_x exit_y
    rect m7 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$turn_x + 1.0}] [expr {$y + 1.0}]
    rect m7 [expr {$turn_x - 1.0}] [expr {min($y, $exit_y) - 1.0}] [expr {$turn_x + 1.0}] [expr {max($y, $exit_y) + 1.0}]
    rect m7 [expr {$turn_x - 1.0}] [expr {$exit_y - 1.0}] $exit_x [expr {$exit_y + 1.0}]
    tag $net m7 [expr {$x + 2.0}] $y 1
}

# Y leaves its strip on TopMetal2 between the X landings, then comes down to
# the channel on TopMetal1
lassign $exit(y) x y
set ty [track_y y]
rect m7 [expr {$y_stack - 1.0}] [expr {$y - 1.0}] $x [expr {$y + 1.0}]
stack $y_stack $y m6 m7
rect m6 [expr {$y_stack - 0.82}] [expr {$ty - 0.82}] [expr {$y_stack + 0.82}] [expr {$y + 0.82}]
stack $y_stack $ty m3 m6
tag y m3 $y_stack $ty

# B's track runs on through the gap under row 2 to the bridge's nearest corner
set y [track_y b]
if {$y < $pitch + $unit + 0.2 || $y > 2 * $pitch - 0.2} {
    error "the track of b at $y is not in the gap under row 2"
}
set x [expr {$pitch + 0.35}]
set plate_y [expr {2 * $pitch + 0.3}]
via4 $x $plate_y
rect m4 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$plate_y + 0.15}]
via3 $x $y
lassign [dict get $track b] index low
rect m3 [expr {$low - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
tag b m3 [expr {$x - 1.0}] $y

# Booster capacitors above the vss rail, fed through the gap in the NMOS row
lassign $feed g4_x p_x
set plate_y [expr {$vss_y + 0.45}]
set boost_x [expr {$g4_x - 7.9}]
set divide_x [expr {$g4_x + 1.0}]
set divide_y [expr {$plate_y + 1.4}]
box values [snap $boost_x]um [snap $plate_y]um [snap $boost_x]um [snap $plate_y]um
magic::gencell sg13g2::cap_cmim xcboost w 5.7 l 5.7
box values [snap $divide_x]um [snap $divide_y]um [snap $divide_x]um [snap $divide_y]um
magic::gencell sg13g2::cap_cmim xcdivide w 2.9 l 2.9
set middle [expr {$plate_y + 3.45}]
rect m6 [expr {$boost_x + 6.0}] [expr {$middle - 0.95}] [expr {$divide_x + 0.9}] [expr {$middle + 0.95}]
stack $g4_x $middle m2 m6
tag g4 m6 $g4_x $middle

set y [expr {$vss_y + 0.75}]
rect m3 [expr {$p_x - 0.15}] [expr {$y - 0.1}] [expr {$boost_x + 4.0}] [expr {$y + 0.1}]
via2 $p_x $y
pad m4 [expr {$boost_x + 4.0}] $y 0.4 0.4
via3 [expr {$boost_x + 4.0}] $y
via4 [expr {$boost_x + 4.0}] $y
foreach x [list $g4_x $p_x] upto [list $middle $y] net {g4 p} {
    set ty [track_y $net]
    rect m2 [expr {$x - 0.1}] [expr {$ty - 0.15}] [expr {$x + 0.1}] [expr {$upto + 0.15}]
    via2 $x $ty
}

# The dividing capacitor's bottom plate goes to the vss rail
set x [expr {$divide_x + 2.05}]
set y [expr {$divide_y + 0.4}]
stack $x $y m1 m5
rect m1 [expr {$x - 0.2}] $vss_y [expr {$x + 0.2}] $y

# ---------------------------------------------------------------- ports
foreach net {sp2 sp3 sp4 sp5 vcm} {
    lassign [dict get $track $net] index low high
    tag $net m3 $low [track_y $net] 1
}
tag vss m1 [expr {$block_left + 0.3}] $vss_y 1
tag vdd m1 [expr {$block_left + 0.3}] $vdd_y 1

puts "cdac: [llength [dict keys $devices]] transistors, $count channel tracks"
puts "cdac: block from x [snap $block_left] to [snap [expr {$right + 1.3}]], y [snap [expr {$vdd_y - 0.6}]] to [snap [expr {$top + 1.3}]]"

select top cell
gds write $output
quit -noprompt
