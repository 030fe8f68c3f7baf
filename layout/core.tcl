# wadstack core in Magic on IHP SG13G2
# Run from the project's root: magic -dnull -noconsole -rcfile MAGICRC layout/core.tcl
# The devices are the kit's KLayout PCells, written by layout/devices.py to build/devices.

set device_folder build/devices
set output_folder build/layout

# Devices

proc read_devices {} {
    global device_folder
    # Keep the PCells' own layers: Magic's npn13G2 and resistor generators fail the kit's deck.
    gds readonly true
    gds rescale false
    foreach path [lsort [glob $device_folder/*.gds]] {
        gds read $path
    }
}

# Drawing helpers, in um

proc place {device x y {name ""}} {
    box values $x $y $x $y
    getcell $device child 0 0 parent $x $y
    if {$name ne ""} {
        identify $name
    }
}

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Vias from one metal to another over one area; metal1 is 1, TopMetal2 is 7.
# TopMetal1 and TopMetal2 get 0.5 um more on every side, for their wide via enclosures.
proc stack {bottom top x1 y1 x2 y2} {
    for {set level $bottom} {$level < $top} {incr level} {
        rect via$level $x1 $y1 $x2 $y2
    }
    foreach level {6 7} {
        if {$level > $bottom && $level <= $top} {
            rect metal$level [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
        }
    }
}

# Gain cell
#
# Q1, Q2 and Q3 (npn13G2, Nx = 8) share one column, Q1's origin at 0 0. In each device the
# emitter strip is Metal2 at y -0.785..0.77, the collector strip Metal1 at 1.02..1.46 and the
# base strip Metal1 at -1.26..-1.02, all about x -0.95..13.9; its pSD reaches x -3.35..16.3
# and y -3.33..3.78.

set device_pitch 7.5
set cell_top 24.0
set cell_bottom -34.0

# The body has no labels, so the core can hold four of it.
proc draw_gain_cell_body {} {
    global device_pitch cell_top cell_bottom
    load gain_cell_body -quiet
    set y1 0
    set y2 $device_pitch
    set y3 [expr {2 * $device_pitch}]
    # pSD of neighbours at least 0.31 um apart (pSD.b)
    place npn13g2_nx8 0 $y1 Q1
    place npn13g2_nx8 0 $y2 Q2
    place npn13g2_nx8 0 $y3 Q3

    # Bases widened down to 1.28 um of Metal1, for a small base resistance
    foreach y [list $y1 $y2 $y3] {
        rect metal1 -0.975 [expr {$y - 2.3}] 13.925 [expr {$y - 1.02}]
    }

    # Straps: collector of each device to the emitter of the one above
    # The plate starts 0.23 um above the lower emitter strip (Metal2 space 0.21 um).
    foreach ylow [list $y1 $y2 $y3] {
        rect via1 -0.8 [expr {$ylow + 1.05}] 13.75 [expr {$ylow + 1.43}]
    }
    foreach ylow [list $y1 $y2] {
        set yup [expr {$ylow + $device_pitch}]
        rect metal2 -0.925 [expr {$ylow + 1.0}] 13.875 [expr {$yup - 0.785}]
    }

    # out: Q3's collector up to TopMetal2 at the top edge
    rect metal2 -0.925 [expr {$y3 + 1.0}] 13.875 [expr {$y3 + 6.0}]
    stack 2 7 1.5 [expr {$y3 + 2.0}] 11.5 [expr {$y3 + 5.5}]
    rect metal7 1.0 [expr {$y3 + 1.5}] 12.0 $cell_top

    # Re (rsil 10 by 25 um) under Q1, centred on it, 1 um clear of Q1's pSD
    set xr 1.475
    set yr -30.0
    place rsil_w10_l25 $xr $yr Re
    rect metal2 1.495 [expr {$yr + 25.0}] 11.455 -0.785
    rect via1 1.6 [expr {$yr + 25.09}] 11.35 [expr {$yr + 25.31}]
    rect via1 1.6 [expr {$yr - 0.31}] 11.35 [expr {$yr - 0.09}]

    # gnd bus on Metal2 along the bottom, with substrate ties under it
    set xleft -13.0
    set xright 34.0
    rect metal2 $xleft $cell_bottom $xright [expr {$yr - 0.05}]
    foreach x {-10.0 -1.0 16.0 25.0} {
        place ptap_w8_l1 $x -33.5
        rect via1 [expr {$x + 0.3}] -33.35 [expr {$x + 7.7}] -32.65
    }

    # in: Q1's base from its right end straight down to TopMetal2 at the bottom edge
    # TopVia2 needs 1.9 um of via area each way.
    rect metal1 13.925 -3.6 19.9 -1.02
    stack 1 7 17.4 -3.4 19.4 -1.2
    rect metal7 16.9 $cell_bottom 19.9 -0.7

    # Bases of Q2 and Q3: rppd at the left end, MIM at the right end
    # Each rppd's top contact lines up with its base strip; its bottom contact takes the bias.
    set xres -6.6
    foreach {name y c_device c_x c_y} [list \
            2 $y2 cmim_w9_l9 21.0 1.6 \
            3 $y3 cmim_w3p5_l3p5 21.0 11.9] {
        set yres [expr {$y - 1.92}]
        place rppd_w2_l0p5 $xres $yres R$name
        rect metal1 [expr {$xres + 1.0}] [expr {$y - 1.26}] -0.975 [expr {$y - 1.02}]
        # base to the MIM's top plate (TopMetal1) through a stack at the right end
        rect metal1 13.925 [expr {$y - 2.3}] 19.4 [expr {$y - 0.4}]
        stack 1 6 17.4 [expr {$y - 2.1}] 19.4 [expr {$y - 0.6}]
        place $c_device $c_x $c_y C$name
        rect metal6 16.9 [expr {$y - 2.6}] [expr {$c_x + 1.5}] [expr {$y - 0.1}]
    }

    # MIM bottom plates: one Metal5 plate under both, down to the gnd bus at the right edge
    rect metal5 20.4 1.0 $xright 16.2
    stack 2 5 31.0 1.5 33.6 16.0
    rect metal2 31.0 $cell_bottom 33.6 16.0
    # substrate tie beside the gnd strap
    place ptap_w1_l8 29.5 -6.0
    rect via1 29.65 -5.7 30.35 1.7
    rect metal2 29.4 -6.0 33.6 2.0

    # va and vb: bottom contact of each rppd to a Metal3 line up to the top edge
    foreach {y x_line} [list $y2 -9.4 $y3 -12.0] {
        set ycontact [expr {$y - 1.92 - 0.28}]
        rect via1 [expr {$xres + 0.1}] [expr {$ycontact - 0.13}] [expr {$xres + 1.9}] [expr {$ycontact + 0.13}]
        rect metal2 $x_line [expr {$ycontact - 0.3}] [expr {$xres + 2.0}] [expr {$ycontact + 0.3}]
        stack 2 3 [expr {$x_line + 0.1}] [expr {$ycontact - 0.25}] [expr {$x_line + 1.3}] [expr {$ycontact + 0.25}]
        rect metal3 $x_line [expr {$ycontact - 0.3}] [expr {$x_line + 1.4}] $cell_top
    }
}

# The gain cell alone, with its ports labelled, for its own checks
proc draw_gain_cell {} {
    global cell_top cell_bottom
    load gain_cell -quiet
    place gain_cell_body 0 0
    pin in metal7 16.9 $cell_bottom 19.9 [expr {$cell_bottom + 3.0}]
    pin out metal7 1.0 [expr {$cell_top - 3.0}] 12.0 $cell_top
    pin va metal3 -9.4 [expr {$cell_top - 1.4}] -8.0 $cell_top
    pin vb metal3 -12.0 [expr {$cell_top - 1.4}] -10.6 $cell_top
    pin gnd metal2 -13.0 $cell_bottom -11.0 [expr {$cell_bottom + 2.0}]
}

# Core
#
# The cells sit 100 um apart, Q1 towards the input line below and Q3 towards the collector
# line above. 100 um is under a twentieth of a wavelength at 70 GHz on chip, so each line
# section stays lumped between its two taps, and it leaves room between taps for a
# section's 227 pH.

set cell_pitch 100.0
set core_top 56.0
set bus_width 1.4
# Heights of the bias tree: va and vb each split in two and then in two again, so every cell
# sees the same length of bus from the trunk.
array set tree {va,x -8.7 va,pair 30.0 va,half 38.0 va,trunk 46.0
                vb,x -11.3 vb,pair 33.0 vb,half 41.0 vb,trunk 49.0}

proc bus {x1 y1 x2 y2} {
    global bus_width
    set half [expr {$bus_width / 2}]
    if {$y1 == $y2} {
        rect metal4 [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } else {
        rect metal3 [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    }
}

proc junction {x y} {
    rect via3 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
}

proc draw_cell_array {trunk_end} {
    global cell_pitch cell_top cell_bottom core_top tree
    for {set k 0} {$k < 4} {incr k} {
        set x [expr {$k * $cell_pitch}]
        place gain_cell_body $x 0 xcell[expr {$k + 1}]
        # tap_out up to the top edge
        rect metal7 [expr {$x + 1.0}] $cell_top [expr {$x + 12.0}] $core_top
    }
    # gnd bus along the bottom, under all four cells and the bias blocks
    rect metal2 -13.0 $cell_bottom $trunk_end [expr {$cell_bottom + 3.0}]

    foreach net {va vb} {
        set x0 $tree($net,x)
        # each cell's line up to its pair's bar
        for {set k 0} {$k < 4} {incr k} {
            set x [expr {$x0 + $k * $cell_pitch}]
            bus $x $cell_top $x $tree($net,pair)
            junction $x $tree($net,pair)
        }
        # pair bars, the half bar joining their middles, and the trunk from its middle
        foreach first {0 2} {
            set left [expr {$x0 + $first * $cell_pitch}]
            set right [expr {$left + $cell_pitch}]
            set middle [expr {($left + $right) / 2}]
            bus $left $tree($net,pair) $right $tree($net,pair)
            bus $middle $tree($net,pair) $middle $tree($net,half)
            junction $middle $tree($net,pair)
            junction $middle $tree($net,half)
        }
        set left [expr {$x0 + 0.5 * $cell_pitch}]
        set right [expr {$x0 + 2.5 * $cell_pitch}]
        set middle [expr {($left + $right) / 2}]
        bus $left $tree($net,half) $right $tree($net,half)
        bus $middle $tree($net,half) $middle $tree($net,trunk)
        junction $middle $tree($net,half)
        junction $middle $tree($net,trunk)
        bus $middle $tree($net,trunk) $trunk_end $tree($net,trunk)
    }
}

proc draw_core {} {
    global cell_pitch cell_top cell_bottom core_top tree
    load core -quiet
    set trunk_end 360.0
    draw_cell_array $trunk_end
    for {set k 0} {$k < 4} {incr k} {
        set x [expr {$k * $cell_pitch}]
        set n [expr {$k + 1}]
        pin tap_in$n metal7 [expr {$x + 16.9}] $cell_bottom [expr {$x + 19.9}] [expr {$cell_bottom + 3.0}]
        pin tap_out$n metal7 [expr {$x + 1.0}] [expr {$core_top - 3.0}] [expr {$x + 12.0}] $core_top
    }
    pin gnd metal2 -13.0 $cell_bottom -10.0 [expr {$cell_bottom + 3.0}]
    foreach net {va vb} {
        set y $tree($net,trunk)
        pin $net metal4 [expr {$trunk_end - 2.0}] [expr {$y - 0.7}] [expr {$trunk_end + 0.7}] [expr {$y + 0.7}]
    }
}

read_devices
draw_gain_cell_body
draw_gain_cell
draw_core
file mkdir $output_folder
foreach cell {gain_cell core} {
    load $cell
    gds write $output_folder/$cell.gds
}
quit -noprompt
