# Mixer core layout

set output build/layout/mixer_core.gds

# Read device sizes from the netlists, so that the drawing follows the schematic
proc netlist_sizes {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    set sizes [dict create]
    foreach line [split $text \n] {
        if {![regexp {^[Xx](\S+)} $line -> name]} continue
        set entry [dict create]
        foreach key {W L nf} {
            if {[regexp "\\m${key}=(\[0-9.eE+-\]+)" $line -> value]} {
                dict set entry $key [expr {$key eq "nf" ? int($value) : double($value)}]
            }
        }
        dict set sizes [string toupper $name] $entry
    }
    return $sizes
}

# Take one size for devices that must match
proc matched {sizes names} {
    set first [dict get $sizes [lindex $names 0]]
    foreach name $names {
        if {[dict get $sizes $name] ne $first} {
            error "$name ([dict get $sizes $name]) differs from [lindex $names 0] ($first)"
        }
    }
    return $first
}

set driver [netlist_sizes build/netlist/lo_driver.spice]
set quad [netlist_sizes build/netlist/switch_quad.spice]
set nand_p [matched $driver {MPA MPB}]
set nand_n [matched $driver {MNA MNB}]
set inv_p [matched $driver {MP2}]
set inv_n [matched $driver {MN2}]
set tg_n [matched $quad {MNI1 MNI2 MNI3 MNI4 MNQ1 MNQ2 MNQ3 MNQ4}]
set tg_p [matched $quad {MPI1 MPI2 MPI3 MPI4 MPQ1 MPQ2 MPQ3 MPQ4}]
set sum_r [matched $quad {RIP RIN RQP RQN}]
set sum_c [matched $quad {CSUMP1 CSUMN1}]
if {[dict get $nand_n nf] != 1} {error "the NAND stack is drawn for single-finger devices"}

# Geometry helpers, in um on the 5 nm grid
proc grid {value} {expr {round($value * 200) / 200.0}}
proc um {value} {format %.3fum [grid $value]}

# Local frame: global x = ox + sx * v
set ox 0.0
set sx 1
proc X {v} {
    global ox sx
    expr {$ox + $sx * $v}
}
proc frame {origin sign} {
    global ox sx
    set ox $origin
    set sx $sign
}

proc rect {layer v1 y1 v2 y2} {
    set x1 [X $v1]
    set x2 [X $v2]
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Wire of a given width between two points on one axis
proc hwire {layer v1 v2 y width} {
    rect $layer $v1 [expr {$y - $width / 2}] $v2 [expr {$y + $width / 2}]
}
proc vwire {layer v y1 y2 width} {
    rect $layer [expr {$v - $width / 2}] $y1 [expr {$v + $width / 2}] $y2
}

# Draw a via of the kit's minimum size with the kit's enclosures. The centre is
# snapped first: the kit's procedure silently draws nothing in a box that
# rounding has left 5 nm short.
proc via {level v y} {
    set half [dict get {1 0.13 2 0.14 3 0.16} $level]
    set x [grid [X $v]]
    set y [grid $y]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
        [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::via${level}_draw
}

# Stack vias from metal 1 up to metal 3
proc stack {v y} {
    via 1 $v $y
    via 2 $v $y
}

proc place {cell v y} {
    getcell $cell child 0 0 parent [um [X $v]] [um $y]
}

proc pin {name layer v y} {
    set x [X $v]
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# Generate a MOSFET and note where its terminals are
proc mos {kind size} {
    set nf [dict get $size nf]
    set l [dict get $size L]
    set w [expr {[dict get $size W] / $nf}]
    if {$kind eq "n"} {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
                      w $w l $l nf $nf viagb 100]
        set poly_contact 0.275
    } else {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
                      w $w l $l nf $nf viagt 100]
        set poly_contact 0.32
    }

    # The generator stretches multi-finger pitch to a 0.185 um gate
    if {$nf > 1} {
        set half [expr {ceil(max($l, 0.185) * 100 - 1e-6) / 200.0}]
    } else {
        set half [expr {$l / 2}]
    }
    set pitch [expr {2 * $half + 0.29}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [grid [expr {($k - $nf / 2.0) * $pitch}]]
    }
    set fingers {}
    for {set j 1} {$j <= $nf} {incr j} {
        lappend fingers [grid [expr {($j - ($nf + 1) / 2.0) * $pitch}]]
    }
    return [dict create cell $cell w $w nf $nf strips $strips fingers $fingers \
                ring [grid [expr {$w / 2 + $poly_contact + 0.51}]] \
                ring_x [grid [expr {(($nf - 1) * $pitch + 2 * $half + 0.58) / 2 + 0.425}]]]
}

proc strip {device k} {lindex [dict get $device strips] $k}

# Source strips are the even ones, drain strips the odd ones
proc sources {device} {
    set offsets {}
    foreach {source drain} [dict get $device strips] {lappend offsets $source}
    return $offsets
}
proc drains {device} {
    set offsets {}
    foreach {source drain} [dict get $device strips] {
        if {$drain ne ""} {lappend offsets $drain}
    }
    return $offsets
}

# Gate bars over the top and bottom poly contacts, joined by a side link at +v.
# A single finger's contact pads alone are under the metal 1 minimum area, so
# its bars are widened even where no wire reaches them.
proc comb {device v y {link ""}} {
    set w [dict get $device w]
    set low [expr {$w / 2 + 0.16}]
    set high [expr {$w / 2 + 0.435}]
    set reach [expr {[dict get $device nf] == 1 ? 0.3 : 0.145}]
    set left [expr {[lindex [dict get $device fingers] 0] - $reach}]
    set right [expr {[lindex [dict get $device fingers] end] + $reach}]
    if {$link ne ""} {
        set right [expr {$link + 0.26}]
        rect m1 [expr {$v + $link}] [expr {$y - $high}] [expr {$v + $right}] [expr {$y + $high}]
    }
    rect m1 [expr {$v + $left}] [expr {$y + $low}] [expr {$v + $right}] [expr {$y + $high}]
    rect m1 [expr {$v + $left}] [expr {$y - $high}] [expr {$v + $right}] [expr {$y - $low}]
}

# Link beside the outermost strip, clear of the via pads on it
proc link_offset {device} {
    expr {[lindex [dict get $device strips] end] + 0.33}
}

# Build the device cells
set pa [mos p $nand_p]
set pb $pa
set p2 [mos p $inv_p]
set na [mos n $nand_n]
set nb $na
set n2 [mos n $inv_n]
set tn [mos n $tg_n]
set tp [mos p $tg_p]

set res_w [dict get $sum_r W]
set res_l [dict get $sum_r L]
set res_flavour [string map {. p} [format %.2f $res_w]]
set res_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_$res_flavour \
                  w $res_w l $res_l nx 6 viagl 100 viagr 100]
set cap_w [dict get $sum_c W]
set cap_l [dict get $sum_c L]
set cap_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cap_w l $cap_l]

load mixer_core
box values 0 0 0 0

# Driver columns, from the half's centre outwards: inverter, partner gate, input gate
set gap 0.6
set col_c [grid [expr {[dict get $p2 ring_x] + 0.085 + 0.3}]]
set half_b [expr {max([dict get $pb ring_x], [dict get $nb ring_x]) + 0.085}]
set half_c [expr {max([dict get $p2 ring_x], [dict get $n2 ring_x]) + 0.085}]
set half_a [expr {max([dict get $pa ring_x], [dict get $na ring_x]) + 0.085}]
set col_b [grid [expr {$col_c + $half_c + $gap + $half_b}]]
set col_a [grid [expr {$col_b + $half_b + $gap + $half_a}]]
set link_c [grid [link_offset $p2]]

# The inverter output leaves the driver from the first NMOS drain strip
set out_x [grid [expr {$col_c + [strip $n2 1]}]]

# Commutator columns, with the LO drops at +-out_x between TG2 and TG3
set stack_offset 1.2
set device_offset 0.4
set tg_inner [grid [expr {$out_x + $stack_offset + 0.9}]]
set tg_outer [grid [expr {$tg_inner + 2 * $stack_offset + 1.0}]]

set outer [expr {max($col_a + $half_a + 0.2, $tg_outer + $stack_offset + 0.2)}]
set centre [grid [expr {$outer + 0.55}]]
set vss_strap [grid [expr {$outer + 0.8}]]
set vdd_strap [grid [expr {$vss_strap + 0.8}]]
set edge [grid [expr {$vdd_strap + 0.6}]]

# Rows of the commutator, with its NMOS row at y = 0
set lo_low [grid [expr {[dict get $tn ring] + 0.21 + 0.5}]]
set lo_high [grid [expr {$lo_low + 0.65}]]
set row_p [grid [expr {$lo_high + 0.5 + [dict get $tp ring] + 0.265}]]
set tg_vdd [expr {$row_p + [dict get $tp ring]}]
set tg_vss [expr {-[dict get $tn ring]}]
set dac_low [grid [expr {$tg_vdd + 0.9}]]
set dac_high [grid [expr {$dac_low + 0.65}]]
set out_high [grid [expr {$tg_vss - 0.9}]]
set out_low [grid [expr {$out_high - 0.65}]]

# Rows of the drivers
set drv_n_ring [expr {max([dict get $na ring], [dict get $n2 ring])}]
set drv_p_ring [expr {max([dict get $pa ring], [dict get $p2 ring])}]
set drv_n [grid [expr {$dac_high + 0.65 + $drv_n_ring}]]
set drv_vss [expr {$drv_n - $drv_n_ring}]
set drv_out [expr {$drv_n + [dict get $n2 w] / 2 - 0.25}]
set cross_low [grid [expr {$drv_n + [dict get $na ring] + 0.21 + 0.4}]]
set cross_high [grid [expr {$cross_low + 0.7}]]
set drv_p [grid [expr {$cross_high + 0.4 + $drv_p_ring + 0.265}]]
set drv_vdd [expr {$drv_p + $drv_p_ring}]
set top [grid [expr {$drv_vdd + 0.265 + 0.6}]]

# Rows of the sum network
set res_pitch [expr {$res_w + 0.48}]
set res_ring_x [expr {3 * $res_pitch + 0.325}]
set res_ring_y [expr {$res_l / 2 + 2.645}]
set res_y [grid [expr {$out_low - 1.0 - 0.085 - $res_ring_y}]]
set pad_top [expr {$res_y + $res_l / 2 + 1.0}]
set pad_bottom [expr {$res_y - $res_l / 2 - 1.0}]
set sum_via [grid [expr {$res_y - $res_ring_y - 0.8}]]
set cap_y [grid [expr {$sum_via - 2.0 - $cap_l / 2}]]
set cap_plate [expr {$cap_l / 2 + 0.2}]
set bottom_strap [grid [expr {$cap_y - $cap_plate - 0.8}]]

# Resistor centres from left to right: dummy, RIP, RIN, RQN, RQP, dummy.
# SUMP and SUMN then share one centroid, and I and Q mirror each other.
proc res_x {k} {
    global res_pitch
    expr {($k - 2.5) * $res_pitch}
}

# Point on a resistor pad farthest from the verticals that pass it
proc clear_point {centre reach blockers} {
    set best $centre
    set best_gap -1
    foreach x [list $centre [expr {$centre - $reach}] [expr {$centre + $reach}]] {
        set gap 1e9
        foreach blocker $blockers {set gap [expr {min($gap, abs($x - $blocker))}]}
        if {$gap > $best_gap + 1e-6} {
            set best $x
            set best_gap $gap
        }
    }
    return $best
}

# One LO driver, in a frame whose +v points away from the half's centre
proc lo_driver {} {
    global pa pb p2 na nb n2 col_a col_b col_c link_c out_x drv_p drv_n drv_out drv_vdd drv_vss top
    set wp [dict get $pa w]
    set wn2 [dict get $n2 w]

    # Place the devices
    place [dict get $pa cell] $col_a $drv_p
    place [dict get $pb cell] $col_b $drv_p
    place [dict get $p2 cell] $col_c $drv_p
    place [dict get $na cell] $col_a $drv_n
    place [dict get $nb cell] $col_b $drv_n
    place [dict get $n2 cell] $col_c $drv_n

    # Join the gates of each column
    comb $pa $col_a $drv_p [link_offset $pa]
    comb $pb $col_b $drv_p [link_offset $pb]
    comb $p2 $col_c $drv_p $link_c
    comb $na $col_a $drv_n
    comb $nb $col_b $drv_n
    comb $n2 $col_c $drv_n $link_c
    foreach column [list $col_a $col_b] {
        vwire m1 $column [expr {$drv_n + [dict get $na w] / 2 + 0.16}] \
            [expr {$drv_p - $wp / 2 - 0.16}] 0.26
    }
    rect m1 [expr {$col_c + $link_c}] [expr {$drv_n - $wn2 / 2 - 0.435}] \
        [expr {$col_c + $link_c + 0.26}] [expr {$drv_p + [dict get $p2 w] / 2 + 0.435}]

    # Tie the PMOS sources to a VDD bar near the top of the shorter strips
    set vdd_bar [expr {$drv_p + min($wp, [dict get $p2 w]) / 2 - 0.25}]
    hwire m2 [expr {$col_c + [strip $p2 0] - 0.15}] [expr {$col_a + [lindex [sources $pa] end] + 0.15}] $vdd_bar 0.3
    foreach {device column} [list $pa $col_a $pb $col_b $p2 $col_c] {
        foreach offset [sources $device] {via 1 [expr {$column + $offset}] $vdd_bar}
    }
    vwire m2 [expr {$col_c + [strip $p2 0]}] $vdd_bar $drv_vdd 0.3
    via 1 [expr {$col_c + [strip $p2 0]}] $drv_vdd

    # Join the NAND drains to the inverter's lower gate bar (MID), which no drain faces
    set mid_bar [expr {$drv_p - $wp / 2 + 0.25}]
    set mid_x [expr {$col_c + $link_c + 0.13}]
    set gate_low [expr {$drv_p - [dict get $p2 w] / 2 - 0.2975}]
    hwire m2 [expr {$mid_x - 0.15}] [expr {$col_a + [lindex [drains $pa] end] + 0.15}] $mid_bar 0.3
    foreach {device column} [list $pa $col_a $pb $col_b] {
        foreach offset [drains $device] {via 1 [expr {$column + $offset}] $mid_bar}
    }
    vwire m2 $mid_x $mid_bar $gate_low 0.3
    via 1 $mid_x $gate_low
    hwire m1 [expr {$col_c + $link_c}] [expr {$col_b + [strip $nb 0]}] $drv_n 0.23

    # Join the series NMOS (STACK)
    hwire m1 [expr {$col_b + [strip $nb 1]}] [expr {$col_a + [strip $na 0]}] $drv_n 0.23

    # Join the inverter drains (OUT) on bars near the bottom of the PMOS and the top of the NMOS
    foreach {device bar} [list $p2 [expr {$drv_p - [dict get $p2 w] / 2 + 0.25}] $n2 $drv_out] {
        set offsets [lsort -real [concat [drains $device] [expr {$out_x - $col_c}]]]
        hwire m2 [expr {$col_c + [lindex $offsets 0] - 0.15}] [expr {$col_c + [lindex $offsets end] + 0.15}] $bar 0.3
        foreach offset [drains $device] {via 1 [expr {$col_c + $offset}] $bar}
    }
    vwire m2 $out_x $drv_out [expr {$drv_p - [dict get $p2 w] / 2 + 0.25}] 0.3
    via 2 $out_x $drv_out

    # Tie the NMOS sources to a VSS bar near the bottom of the shorter strips
    set vss_bar [expr {$drv_n - min($wn2, [dict get $na w]) / 2 + 0.25}]
    hwire m2 [expr {$col_c + [strip $n2 0] - 0.15}] [expr {$col_a + [strip $na 1] + 0.15}] $vss_bar 0.3
    foreach offset [sources $n2] {via 1 [expr {$col_c + $offset}] $vss_bar}
    via 1 [expr {$col_a + [strip $na 1]}] $vss_bar
    vwire m2 [expr {$col_c + [strip $n2 0]}] $vss_bar $drv_vss 0.3
    via 1 [expr {$col_c + [strip $n2 0]}] $drv_vss

    # Fill from rings that sit nearer the row out to the supply rails
    foreach {device column row rail} [list $pa $col_a $drv_p $drv_vdd $pb $col_b $drv_p $drv_vdd \
                                          $p2 $col_c $drv_p $drv_vdd $na $col_a $drv_n $drv_vss \
                                          $nb $col_b $drv_n $drv_vss $n2 $col_c $drv_n $drv_vss] {
        set ring [expr {$row + ($rail > $row ? 1 : -1) * [dict get $device ring]}]
        set half [expr {[dict get $device ring_x] + 0.1}]
        if {abs($ring - $rail) > 0.001} {
            rect m1 [expr {$column - $half}] $ring [expr {$column + $half}] $rail
        }
    }

    # Bring the input down from the top edge
    set gate_bar [expr {$drv_p + $wp / 2 + 0.2975}]
    vwire m2 $col_a $top $gate_bar 0.3
    via 1 $col_a $gate_bar
}

# One half: two drivers, their cross-coupling and a commutator
proc half {sign in_outer in_inner lo_outer lo_inner mid_outer mid_inner dac_p dac_n out_p out_n} {
    global centre col_a col_b col_c link_c out_x tg_inner tg_outer stack_offset device_offset
    global tn tp row_p lo_low lo_high dac_low dac_high out_high out_low edge top
    global drv_out cross_low cross_high res_y res_l res_w
    set c $centre

    # Draw the outer driver, then its mirror image
    foreach t {1 -1} {
        frame [expr {$sign * $c}] [expr {$sign * $t}]
        lo_driver
    }
    frame [expr {$sign * $c}] $sign

    # Cross-couple the NAND outputs into the partner gates
    set source [expr {$col_c + $link_c + 0.13}]
    hwire m3 $source [expr {-$col_b}] $cross_low 0.3
    stack $source $cross_low
    stack [expr {-$col_b}] $cross_low
    pin $mid_outer m3 0 $cross_low
    hwire m3 [expr {-$source}] $col_b $cross_high 0.3
    stack [expr {-$source}] $cross_high
    stack $col_b $cross_high
    pin $mid_inner m3 0 $cross_high

    # Inputs on the top edge
    pin $in_outer m2 $col_a $top
    pin $in_inner m2 [expr {-$col_a}] $top

    # Transmission gates: position, side, N gate track, P gate track, DAC bus, output bus
    set tgn_w [dict get $tn w]
    set tgp_w [dict get $tp w]
    set columns [list \
        $tg_outer 1 $lo_high $lo_low $dac_high $out_high \
        $tg_inner 1 $lo_high $lo_low $dac_low $out_low \
        [expr {-$tg_inner}] -1 $lo_low $lo_high $dac_high $out_low \
        [expr {-$tg_outer}] -1 $lo_low $lo_high $dac_low $out_high]
    set taps [dict create]
    foreach {v side n_track p_track dac_bus out_bus} $columns {
        set xn [expr {$v + $device_offset * $side}]
        set xp [expr {$v - $device_offset * $side}]
        set xa [expr {$v - $stack_offset * $side}]
        set xb [expr {$v + $stack_offset * $side}]
        place [dict get $tn cell] $xn 0
        place [dict get $tp cell] $xp $row_p
        comb $tn $xn 0
        comb $tp $xp $row_p

        # Source and drain stubs to the stacks on either side
        hwire m1 [expr {$xn - [strip $tn 1] * $side}] $xa 0 0.23
        hwire m1 [expr {$xn + [strip $tn 1] * $side}] $xb 0 0.23
        hwire m1 [expr {$xp - [strip $tp 1] * $side}] $xa $row_p 0.23
        hwire m1 [expr {$xp + [strip $tp 1] * $side}] $xb $row_p 0.23
        foreach point [list $xa $xb] {
            stack $point 0
            stack $point $row_p
        }
        vwire m3 $xa 0 $dac_bus 0.3
        via 2 $xa $dac_bus
        vwire m3 $xb $row_p $out_bus 0.3
        via 2 $xb $out_bus
        dict lappend taps $dac_bus $xa
        dict lappend taps $out_bus $xb

        # Gate stubs to the LO tracks
        vwire m1 $xn [expr {$tgn_w / 2 + 0.16}] [expr {$n_track + 0.13}] 0.26
        via 1 $xn $n_track
        vwire m1 $xp [expr {$p_track - 0.13}] [expr {$row_p - $tgp_w / 2 - 0.16}] 0.26
        via 1 $xp $p_track
        dict lappend taps $n_track $xn
        dict lappend taps $p_track $xp
    }

    # Drop each driver output to its LO track. Both drops run on to the lower
    # track, so each phase has the same length and crosses the other's track once.
    vwire m3 $out_x $drv_out [expr {$lo_low - 0.15}] 0.3
    via 2 $out_x $lo_high
    vwire m3 [expr {-$out_x}] $drv_out [expr {$lo_low - 0.15}] 0.3
    via 2 [expr {-$out_x}] $lo_low
    dict lappend taps $lo_high $out_x
    dict lappend taps $lo_low [expr {-$out_x}]

    # Descents from the output buses to the tops of R_S. The one from the upper
    # bus keeps clear of the verticals that run on to the lower bus.
    set passing [list [expr {$tg_inner + $stack_offset}] [expr {-$tg_inner - $stack_offset}]]
    set rip [clear_point [expr {-[res_x 1] - $c}] [expr {$res_w / 2 - 0.4}] $passing]
    set rin [expr {-[res_x 2] - $c}]
    set pad [expr {$res_y + $res_l / 2 + 1.0}]
    foreach {bus point} [list $out_high $rip $out_low $rin] {
        via 2 $point $bus
        vwire m3 $point $bus $pad 0.3
        stack $point $pad
        dict lappend taps $bus $point
    }

    # Tracks and buses across their taps; DAC buses run to the edge
    foreach track [list $lo_low $lo_high $out_high $out_low] {
        set points [lsort -real [dict get $taps $track]]
        hwire m2 [expr {[lindex $points 0] - 0.2}] [expr {[lindex $points end] + 0.2}] $track 0.3
    }
    foreach track [list $dac_low $dac_high] {
        set points [lsort -real [dict get $taps $track]]
        hwire m2 [expr {[lindex $points 0] - 0.2}] $edge $track 0.3
    }
    pin $lo_outer m2 0 $lo_high
    pin $lo_inner m2 0 $lo_low
    pin $dac_p m2 $edge $dac_high
    pin $dac_n m2 $edge $dac_low
    pin $out_p m2 0 $out_high
    pin $out_n m2 0 $out_low
}

# Draw the I half on the left and its mirror image, the Q half, on the right
half -1 I IB LO_I LO_IB MID_I MID_IB DAC_IP DAC_IN I_TO_SUMP I_TO_SUMN
half 1 Q QB LO_Q LO_QB MID_Q MID_QB DAC_QP DAC_QN Q_TO_SUMP Q_TO_SUMN
frame 0 1

# Wells under the PMOS rows
set x_well [expr {$centre + $col_a + $half_a + 0.2}]
rect nwell -$x_well [expr {$drv_p - $drv_p_ring - 0.265}] $x_well [expr {$drv_p + $drv_p_ring + 0.265}]
set x_well [expr {$centre + $tg_outer + 0.9}]
rect nwell -$x_well [expr {$row_p - [dict get $tp ring] - 0.265}] $x_well \
    [expr {$row_p + [dict get $tp ring] + 0.265}]

# Supply rails and straps
foreach {rail strap} [list $drv_vdd $vdd_strap $tg_vdd $vdd_strap $drv_vss $vss_strap $tg_vss $vss_strap] {
    hwire m1 [expr {-$centre - $strap - 0.2}] [expr {$centre + $strap + 0.2}] $rail 0.23
    foreach side {-1 1} {
        stack [expr {$side * ($centre + $strap)}] $rail
    }
}
foreach side {-1 1} {
    set x [expr {$side * ($centre + $vdd_strap)}]
    vwire m3 $x [expr {$drv_vdd + 0.2}] [expr {$tg_vdd - 0.2}] 0.5
    set x [expr {$side * ($centre + $vss_strap)}]
    vwire m3 $x [expr {$drv_vss + 0.2}] [expr {$bottom_strap - 0.4}] 0.5

    # Tie the resistor ring to the VSS strap
    hwire m1 [expr {$side * ($res_ring_x - 0.1)}] $x $res_y 0.5
    stack $x $res_y
}
pin VDD m1 0 $drv_vdd

# Sum resistors, the outer two are dummies tied to VSS
place $res_cell 0 $res_y
foreach k {0 5} {
    set x [res_x $k]
    set ring [expr {$x < 0 ? -$res_ring_x : $res_ring_x}]
    foreach y [list $pad_top $pad_bottom] {
        hwire m1 $ring $x $y 0.8
    }
}

# One capacitor unit a side under the array, SUMP on the left and its mirror image, SUMN, on
# the right. The generator puts the top plate 0.73 um left of the cell origin at any size.
set cap_pitch [expr {max($res_pitch, $cap_w + 1.86 + 1.2)}]
set cap_offset -0.73
place $cap_cell [expr {-0.5 * $cap_pitch}] $cap_y
place $cap_cell [expr {0.5 * $cap_pitch}] $cap_y
sideways
set cap_top [expr {0.5 * $cap_pitch - $cap_offset}]

# SUMN: the two inner resistors, down the centre and across to the right-hand top plate
hwire m1 [res_x 2] [res_x 3] $pad_bottom 0.8
vwire m1 0 $pad_bottom $sum_via 1.0
via 1 0 $sum_via
via 2 0 $sum_via
via 3 0 $sum_via
rect m3 -0.3 [expr {$sum_via - 0.3}] 0.3 [expr {$sum_via + 0.3}]
hwire m4 -0.25 $cap_top $sum_via 0.5
vwire m4 $cap_top $sum_via $cap_y 0.5
pin SUMN m1 0 $pad_bottom

# SUMP: the two outer resistors, across the array and down to the left-hand top plate
hwire m2 [expr {[res_x 1] - 0.25}] [expr {[res_x 4] + 0.25}] $pad_bottom 0.5
pin SUMP m2 [expr {([res_x 1] + [res_x 2]) / 2}] $pad_bottom
foreach side {-1 1} {
    via 1 [expr {$side * [res_x 4]}] $pad_bottom
}
vwire m2 -$cap_top $pad_bottom $sum_via 0.5
via 2 -$cap_top $sum_via
via 3 -$cap_top $sum_via
rect m3 [expr {-$cap_top - 0.3}] [expr {$sum_via - 0.3}] [expr {-$cap_top + 0.3}] [expr {$sum_via + 0.3}]
vwire m4 -$cap_top $sum_via $cap_y 0.5

# Bottom plates to VSS
rect m3 [expr {-$centre - $vss_strap - 0.25}] [expr {$bottom_strap - 0.4}] \
    [expr {$centre + $vss_strap + 0.25}] [expr {$cap_y - $cap_plate + 0.1}]
pin VSS m3 0 $bottom_strap

# Mark the ports in the order of the schematic
set order {I IB Q QB DAC_IP DAC_IN DAC_QP DAC_QN SUMP SUMN VDD VSS}
set index 1
foreach name $order {
    findlabel $name
    port make $index
    incr index
}

# Write the cell and its generated devices
file mkdir [file dirname $output]
gds write $output
puts "wrote $output"
quit -noprompt
