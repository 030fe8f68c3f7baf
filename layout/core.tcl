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
# Q1, Q2 and Q3 (npn13G2, Nx = 10) share one column, Q1's origin at 0 0. In each device the
# emitter strip is Metal2 at y -0.785..0.77, the collector strip Metal1 at 1.02..1.46 and the
# base strip Metal1 at -1.26..-1.02, all about x -0.95..17.6; its pSD reaches x -3.35..20.0
# and y -3.33..3.78. Right of the column stand the base stacks, then C2 and C3 over a gnd
# plate, then C2top and C3top over a plate on out.

set device_pitch 7.5
set cell_top 24.0
set cell_bottom -34.0
# right end of the devices' strips, 1.85 um an emitter beyond the Nx = 8 device's
set strip_right [expr {13.925 + 2 * 1.85}]
set gain_cell_right 41.5

# The body has no labels, so the core can hold four of it.
proc draw_gain_cell_body {} {
    global device_pitch cell_top cell_bottom strip_right gain_cell_right
    load gain_cell_body -quiet
    set y1 0
    set y2 $device_pitch
    set y3 [expr {2 * $device_pitch}]
    set right $strip_right
    # pSD of neighbours at least 0.31 um apart (pSD.b)
    place npn13g2_nx10 0 $y1 Q1
    place npn13g2_nx10 0 $y2 Q2
    place npn13g2_nx10 0 $y3 Q3

    # Bases widened down to 1.28 um of Metal1, for a small base resistance
    foreach y [list $y1 $y2 $y3] {
        rect metal1 -0.975 [expr {$y - 2.3}] $right [expr {$y - 1.02}]
    }

    # Straps: collector of each device to the emitter of the one above
    # The plate starts 0.24 um above the lower emitter strip: both are wide lines (M2.e).
    set strap_bottom [expr {0.77 + 0.24}]
    foreach ylow [list $y1 $y2 $y3] {
        rect via1 -0.8 [expr {$ylow + 1.05}] [expr {$right - 0.175}] [expr {$ylow + 1.43}]
    }
    foreach ylow [list $y1 $y2] {
        set yup [expr {$ylow + $device_pitch}]
        rect metal2 -0.925 [expr {$ylow + $strap_bottom}] [expr {$right - 0.05}] [expr {$yup - 0.785}]
    }

    # out: Q3's collector up to TopMetal2 at the top edge
    rect metal2 -0.925 [expr {$y3 + $strap_bottom}] [expr {$right - 0.05}] [expr {$y3 + 6.0}]
    stack 2 7 1.5 [expr {$y3 + 2.0}] 11.5 [expr {$y3 + 5.5}]
    rect metal7 1.0 [expr {$y3 + 1.5}] 12.0 $cell_top

    # Re (rppd 40 by 2.255 um) under Q1, centred on it
    set xr [expr {($right - 0.975) / 2 - 20.0}]
    set yr -8.06
    place rppd_w40_l2p255 $xr $yr Re
    set ytop [expr {$yr + 2.255 + 0.28}]
    set ybottom [expr {$yr - 0.28}]
    rect via1 [expr {$xr + 0.3}] [expr {$ytop - 0.11}] [expr {$xr + 39.7}] [expr {$ytop + 0.11}]
    rect metal2 [expr {$xr + 0.2}] [expr {$ytop - 0.25}] [expr {$xr + 39.8}] [expr {$ytop + 0.25}]
    rect metal2 -0.9 [expr {$ytop - 0.25}] [expr {$right - 0.075}] -0.785
    # Metal3 doubles the strap for the cell's 14 mA.
    stack 2 3 1.6 [expr {$ytop + 0.1}] [expr {$right - 2.575}] -1.0
    # bottom contact straight down to the gnd bus
    rect via1 [expr {$xr + 0.3}] [expr {$ybottom - 0.11}] [expr {$xr + 39.7}] [expr {$ybottom + 0.11}]
    rect metal2 [expr {$xr + 0.2}] -30.05 [expr {$xr + 39.8}] [expr {$ybottom + 0.25}]

    # Ce (6.83 um) under Re's strap: its top plate up to the emitter strap on TopMetal1, its
    # bottom plate down to Re's gnd sheet
    place cmim_w6p83 1.0 -18.665 Ce
    stack 3 6 3.2 -4.8 6.8 -1.8
    rect metal6 3.0 -12.5 7.0 -1.8
    rect metal5 1.5 -21.0 7.5 -18.6
    stack 2 5 2.0 -20.8 7.0 -19.8

    # gnd bus on Metal2 along the bottom, with substrate ties under it
    set xleft -13.0
    set xright $gain_cell_right
    rect metal2 $xleft $cell_bottom $xright -30.05
    foreach x {-10.0 -1.0 16.0 25.0 33.5} {
        place ptap_w8_l1 $x -33.5
        rect via1 [expr {$x + 0.3}] -33.35 [expr {$x + 7.7}] -32.65
    }
    # TopMetal1 over the bus carries the return current of all four cells in the core.
    rect metal6 $xleft $cell_bottom $xright -30.5
    foreach x {-12.0 -4.5 3.0 10.5 20.5 27.5 35.0} {
        stack 2 6 $x -33.5 [expr {$x + 5.0}] -31.0
    }

    # in: Q1's base from its right end straight down to TopMetal2 at the bottom edge
    # TopVia2 needs 1.9 um of via area each way.
    set x_stack [expr {$right + 3.475}]
    rect metal1 $right -3.6 [expr {$x_stack + 2.5}] -1.02
    stack 1 7 $x_stack -3.4 [expr {$x_stack + 2.0}] -1.2
    rect metal7 [expr {$x_stack - 0.5}] $cell_bottom [expr {$x_stack + 2.5}] -0.7

    # Bases of Q2 and Q3: rppd at the left end, a stack at the right end up to TopMetal1, which
    # joins the top plates of the base's capacitor to gnd and of its capacitor from out
    # Each rppd's top contact lines up with its base strip; its bottom contact takes the bias.
    set xres -6.6
    set length 2.05
    set x_ground 24.7
    set x_out 34.2
    foreach {name y c_y top_y top_device} [list \
            2 $y2 1.6 4.5 cmim_w2p065 \
            3 $y3 11.0 11.0 cmim_w5p83] {
        set yres [expr {$y - 1.14 - 0.28 - $length}]
        place rppd_w1_l2p05 $xres $yres R$name
        rect metal1 [expr {$xres + 0.5}] [expr {$y - 1.26}] -0.975 [expr {$y - 1.02}]
        rect metal1 $right [expr {$y - 2.3}] [expr {$x_stack + 2.0}] [expr {$y - 0.4}]
        stack 1 6 $x_stack [expr {$y - 2.1}] [expr {$x_stack + 2.0}] [expr {$y - 0.6}]
        rect metal6 [expr {$x_stack - 0.5}] [expr {$y - 2.6}] [expr {$x_out + 2.1}] [expr {$y - 0.1}]
        place [expr {$name == 2 ? "cmim_w7p53" : "cmim_w5p775"}] $x_ground $c_y C$name
        place $top_device $x_out $top_y C${name}top
    }

    # bottom plates of C2 and C3 on one gnd plate, down at its foot to a strap from the gnd bus
    rect metal5 [expr {$x_ground - 0.6}] 1.0 [expr {$x_ground + 8.13}] 17.37
    rect metal2 29.0 $cell_bottom 31.6 1.0
    stack 2 5 29.2 -0.6 31.4 0.8
    rect metal5 28.9 -0.9 31.7 1.1
    # substrate tie beside the strap
    place ptap_w1_l8 32.2 -8.0
    rect via1 32.35 -7.7 33.05 -0.3
    rect metal2 31.6 -8.0 33.3 0.0

    # bottom plates of C2top and C3top on one plate, up to out on TopMetal2 across the top
    rect metal5 [expr {$x_out - 0.6}] 3.9 [expr {$x_out + 6.43}] 21.8
    stack 5 7 [expr {$x_out + 0.8}] 19.3 [expr {$x_out + 5.0}] 21.3
    rect metal7 1.0 18.8 [expr {$x_out + 5.5}] 21.8

    # va and vb: bottom contact of each rppd to a Metal3 line up to the top edge
    foreach {y x_line} [list $y2 -9.4 $y3 -12.0] {
        set ycontact [expr {$y - 1.14 - 0.28 - $length - 0.28}]
        rect via1 [expr {$xres + 0.2}] [expr {$ycontact - 0.13}] [expr {$xres + 0.8}] [expr {$ycontact + 0.13}]
        rect metal2 $x_line [expr {$ycontact - 0.3}] [expr {$xres + 0.9}] [expr {$ycontact + 0.3}]
        stack 2 3 [expr {$x_line + 0.1}] [expr {$ycontact - 0.25}] [expr {$x_line + 1.3}] [expr {$ycontact + 0.25}]
        rect metal3 $x_line [expr {$ycontact - 0.3}] [expr {$x_line + 1.4}] $cell_top
    }
}

# The gain cell alone, with its ports labelled, for its own checks
proc draw_gain_cell {} {
    global cell_top cell_bottom strip_right
    load gain_cell -quiet
    place gain_cell_body 0 0
    set x_in [expr {$strip_right + 2.975}]
    pin in metal7 $x_in $cell_bottom [expr {$x_in + 3.0}] [expr {$cell_bottom + 3.0}]
    pin out metal7 1.0 [expr {$cell_top - 3.0}] 12.0 $cell_top
    pin va metal3 -9.4 [expr {$cell_top - 1.4}] -8.0 $cell_top
    pin vb metal3 -12.0 [expr {$cell_top - 1.4}] -10.6 $cell_top
    pin gnd metal2 -13.0 $cell_bottom -11.0 [expr {$cell_bottom + 2.0}]
}

# Bias blocks
#
# Each block is one row of devices on y = 0 with a routing channel above it. Every terminal
# rises on Metal2 to its net's track, a Metal3 line across the channel. The rises stand at
# distinct x, so they cross only tracks of other layers.

set rises {}
set cursor 0.0

proc rise {net x y} {
    global rises
    lappend rises [list $net $x $y]
}

# one cut of Via1 centred on x y, wider than high for thin contacts
proc via1_at {x y {half_width 0.2} {half_height 0.1}} {
    rect via1 [expr {$x - $half_width}] [expr {$y - $half_height}] [expr {$x + $half_width}] [expr {$y + $half_height}]
}

# The next device's origin, gap um right of the last one's right edge
proc advance {gap left} {
    global cursor
    set x [expr {$cursor + $gap + $left}]
    return $x
}

proc reach {right} {
    global cursor
    set cursor $right
}

# 3.3 V MOS with fingers of w/fingers, source strips even, drain strips odd. Sources join on
# a Metal2 bar below, drains on one above, gates on a poly contact bar further below.
proc mos {kind w l fingers source drain gate {body ""}} {
    set cell [format "%s_w%s_l%s_ng%d" $kind [string map {. p} [format %g $w]] [string map {. p} [format %g $l]] $fingers]
    set x [advance 1.0 1.8]
    set pitch [expr {$l + 0.38}]
    set height [expr {double($w) / $fingers}]
    set right [expr {$x + $fingers * $pitch + 0.30}]
    place $cell $x 0
    set first_drain ""
    for {set k 0} {$k <= $fingers} {incr k} {
        set strip [expr {$x + 0.15 + $k * $pitch}]
        if {$k % 2 == 0} {
            via1_at $strip 0.2 0.15 0.15
            rect metal2 [expr {$strip - 0.15}] -0.9 [expr {$strip + 0.15}] 0.35
            set last_source $strip
        } else {
            via1_at $strip [expr {$height - 0.2}] 0.15 0.15
            rect metal2 [expr {$strip - 0.15}] [expr {$height - 0.35}] [expr {$strip + 0.15}] [expr {$height + 0.9}]
            if {$first_drain eq ""} {set first_drain $strip}
            set last_drain $strip
        }
    }
    rect metal2 [expr {$x - 1.0}] -0.9 [expr {$last_source + 0.15}] -0.6
    rise $source [expr {$x - 0.85}] -0.75
    rect metal2 [expr {$first_drain - 0.15}] [expr {$height + 0.6}] [expr {$last_drain + 0.15}] [expr {$height + 0.9}]
    rise $drain $last_drain [expr {$height + 0.75}]
    # gate fingers down to one poly contact bar, then left to the gate's rise
    set gate_left [expr {$x + 0.34}]
    set gate_right [expr {$x + 0.34 + ($fingers - 1) * $pitch + $l}]
    for {set k 0} {$k < $fingers} {incr k} {
        set finger [expr {$x + 0.34 + $k * $pitch}]
        rect poly $finger -1.6 [expr {$finger + $l}] -0.1
    }
    rect poly [expr {$gate_left - 0.1}] -2.2 [expr {$gate_right + 0.1}] -1.5
    rect metal1 [expr {$x - 1.8}] -2.2 [expr {$gate_right + 0.1}] -1.5
    rect pc $gate_left -2.05 $gate_right -1.65
    via1_at [expr {$x - 1.65}] -1.85 0.15 0.2
    rise $gate [expr {$x - 1.65}] -1.85
    if {$kind eq "pmos" && $body ne ""} {
        # n-well tie beside the device, its well joined to the device's
        set tap [expr {$right + 1.2}]
        place ntap_w1_l4 $tap 0
        rect nwell [expr {$x - 0.62}] -0.62 [expr {$tap + 1.24}] [expr {max($height + 0.62, 4.24)}]
        via1_at [expr {$tap + 0.5}] 3.5 0.2 0.2
        rise $body [expr {$tap + 0.5}] 3.5
        set right [expr {$tap + 1.24}]
    }
    reach $right
}

# Resistor of an odd number of segments: one end at the bottom left, the other at the top right
proc resistor {kind w l segments bottom top {spacing 2.0}} {
    set cell [format "%s_w%s_l%s_s%d" $kind [string map {. p} [format %g $w]] [string map {. p} [format %g $l]] $segments]
    set x [advance 1.0 1.0]
    set length [expr {round(double($l) / $segments / 0.005) * 0.005}]
    set contact [expr {$kind eq "rsil" ? 0.2 : 0.28}]
    place $cell $x 0
    set centre [expr {$x + $w / 2.0}]
    # Wide resistors take vias across their whole width, for a low contact resistance.
    set half [expr {$w >= 4 ? $w / 2.0 - 0.3 : 0.2}]
    via1_at $centre [expr {-$contact}] $half
    rect metal2 [expr {$x - 0.9}] [expr {-$contact - 0.15}] [expr {$centre + $half}] [expr {-$contact + 0.15}]
    rise $bottom [expr {$x - 0.75}] [expr {-$contact}]
    set last [expr {$centre + ($segments - 1) * $spacing}]
    via1_at $last [expr {$length + $contact}] $half
    rise $top $last [expr {$length + $contact}]
    reach [expr {$x + ($segments - 1) * $spacing + $w + 0.2}]
}

# npn13G2 in the orientation of the gain cells' devices; its emitters stand 1.85 um apart
proc npn {collector base emitter {emitters 1}} {
    set x [advance 1.0 3.4]
    set extra [expr {($emitters - 1) * 1.85}]
    place npn13g2_nx$emitters $x 0
    via1_at [expr {$x + 0.5}] 1.13
    rise $collector [expr {$x + 0.5}] 1.13
    rect metal1 [expr {$x - 2.4}] -1.26 [expr {$x - 0.9}] -1.02
    via1_at [expr {$x - 2.2}] -1.14
    rise $base [expr {$x - 2.2}] -1.14
    rect metal2 [expr {$x + $extra + 0.9}] -0.5 [expr {$x + $extra + 2.4}] 0.5
    rise $emitter [expr {$x + $extra + 2.25}] 0
    reach [expr {$x + $extra + 3.35}]
}

# MIM: top plate up on TopMetal1 at its middle, bottom plate up on Metal5 at its left
proc mim {side top bottom} {
    set cell [format "cmim_w%s" [string map {. p} [format %g $side]]]
    set x [advance 1.5 0.6]
    place $cell $x 0
    set middle [expr {$x + $side / 2.0}]
    rect metal6 [expr {$middle - 1.5}] [expr {$side - 2.0}] [expr {$middle + 1.5}] [expr {$side + 4.0}]
    stack 2 6 [expr {$middle - 1.0}] [expr {$side + 1.8}] [expr {$middle + 1.0}] [expr {$side + 3.5}]
    rise $top $middle [expr {$side + 2.6}]
    rect metal5 [expr {$x + 1.0}] $side [expr {$x + 3.0}] [expr {$side + 3.5}]
    stack 2 5 [expr {$x + 1.0}] [expr {$side + 1.8}] [expr {$x + 3.0}] [expr {$side + 3.5}]
    rise $bottom [expr {$x + 2.0}] [expr {$side + 2.6}]
    reach [expr {$x + $side + 0.6}]
}

# PMOS sharing one n-well: well_start before the first, well_end with their body after the last
proc well_start {} {
    global cursor well_left
    set well_left $cursor
}

proc well_end {body height} {
    global well_left
    set tap [advance 1.2 0.0]
    place ntap_w1_l4 $tap 0
    rect nwell [expr {$well_left + 1.0}] -0.62 [expr {$tap + 1.24}] [expr {max($height + 0.62, 4.24)}]
    via1_at [expr {$tap + 0.5}] 3.5 0.2 0.2
    rise $body [expr {$tap + 0.5}] 3.5
    reach [expr {$tap + 1.24}]
}

# an n-well tie inside a shared well, at most 20 um from any PMOS (LU.a)
proc well_tie {body} {
    set tap [advance 1.2 0.0]
    place ntap_w1_l4 $tap 0
    via1_at [expr {$tap + 0.5}] 3.5 0.2 0.2
    rise $body [expr {$tap + 0.5}] 3.5
    reach [expr {$tap + 1.24}]
}

proc substrate_tie {} {
    set x [advance 1.0 0.0]
    place ptap_w1_l4 $x 0
    via1_at [expr {$x + 0.5}] 3.5 0.2 0.2
    rise gnd [expr {$x + 0.5}] 3.5
    reach [expr {$x + 1.03}]
}

# Tracks 1.5 um over the highest terminal, ports first, then the other nets from left to
# right; the ports run across the whole block. Returns the track heights, as a list of net and y.
proc channel {ports {followers {}}} {
    global rises cursor channel_right channel_top
    set right [expr {$cursor + 2.0}]
    set channel_right $right
    set nets {}
    set y0 0.0
    foreach net $ports {
        if {[lsearch -index 0 $rises $net] >= 0} {lappend nets $net}
    }
    foreach entry [lsort -real -index 1 $rises] {
        lassign $entry net x y_start
        if {[lsearch $nets $net] < 0} {lappend nets $net}
        set y0 [expr {max($y0, $y_start + 1.5)}]
    }
    # a follower net takes the track next to its leader, which swings with it
    foreach {leader follower} $followers {
        set nets [lsearch -all -inline -not -exact $nets $follower]
        set nets [linsert $nets [expr {[lsearch -exact $nets $leader] + 1}] $follower]
    }
    set heights {}
    set index 0
    foreach net $nets {
        set y [expr {$y0 + 1.2 * $index}]
        set xs {}
        foreach entry $rises {
            lassign $entry name x y_start
            if {$name ne $net} continue
            lappend xs $x
            rect metal2 [expr {$x - 0.15}] [expr {$y_start - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.25}]
            rect via2 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
        }
        if {[lsearch $ports $net] >= 0} {
            rect metal3 -1.0 [expr {$y - 0.25}] $right [expr {$y + 0.25}]
        } else {
            rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.25}]
        }
        lappend heights $net $y
        incr index
    }
    set channel_top $y
    set rises {}
    return $heights
}

# Block ports as labels on the tracks' right ends
proc block_pins {heights ports right} {
    foreach {net y} $heights {
        if {[lsearch $ports $net] >= 0} {
            pin $net metal3 [expr {$right - 1.0}] [expr {$y - 0.25}] $right [expr {$y + 0.25}]
        }
    }
}

# Supply switch of stack_bias
#
# Each switch device is an array of 66 PMOS of ten 10 um fingers, in six rows of eleven on one
# n-well, with an n-well tie under each row. In every row the sources rise on Metal2 to a
# Metal3 band over the lower half of the fingers, the drains to a band over the upper half;
# the source bands end on a Metal4 and Metal5 bus on the left, the drain bands on one on the
# right. The gate bars join on a Metal2 column left of the devices.

set switch_columns 11
set switch_rows 6
set switch_pitch 9.6
set switch_row_pitch 16.0
set switch_bus 8.0

proc switch_array {x_left y0 source drain} {
    global switch_columns switch_rows switch_pitch switch_row_pitch switch_bus
    set x0 [expr {$x_left + $switch_bus + 3.5}]
    set x_end [expr {$x0 + ($switch_columns - 1) * $switch_pitch + 8.6}]
    set x_bus [expr {$x_end + 2.5}]
    set gate_right [expr {$x_end - 8.6 + 0.34 + 9 * 0.83 + 0.45}]
    for {set row 0} {$row < $switch_rows} {incr row} {
        set y [expr {$y0 + $row * $switch_row_pitch}]
        for {set column 0} {$column < $switch_columns} {incr column} {
            set x [expr {$x0 + $column * $switch_pitch}]
            place pmos_w100_l0p45_ng10 $x $y
            for {set k 0} {$k <= 10} {incr k} {
                set strip [expr {$x + 0.15 + $k * 0.83}]
                set left [expr {$strip - 0.15}]
                set right [expr {$strip + 0.15}]
                if {$k % 2 == 0} {
                    # source, also down to the row's well tie
                    rect via1 $left [expr {$y + 0.3}] $right [expr {$y + 4.3}]
                    rect metal2 $left [expr {$y - 4.3}] $right [expr {$y + 4.3}]
                    rect via1 $left [expr {$y - 4.2}] $right [expr {$y - 3.8}]
                    rect via2 $left [expr {$y + 0.5}] $right [expr {$y + 4.1}]
                } else {
                    rect via1 $left [expr {$y + 5.7}] $right [expr {$y + 9.7}]
                    rect via2 $left [expr {$y + 5.9}] $right [expr {$y + 9.5}]
                }
            }
            for {set k 0} {$k < 10} {incr k} {
                set finger [expr {$x + 0.34 + $k * 0.83}]
                rect poly $finger [expr {$y - 1.6}] [expr {$finger + 0.45}] [expr {$y - 0.1}]
            }
            rect pc [expr {$x + 0.34}] [expr {$y - 2.05}] [expr {$x + 0.34 + 9 * 0.83 + 0.45}] [expr {$y - 1.65}]
        }
        # gate bar across the row, to the gate column
        rect poly [expr {$x0 + 0.24}] [expr {$y - 2.2}] [expr {$gate_right + 0.1}] [expr {$y - 1.5}]
        rect metal1 [expr {$x0 - 1.8}] [expr {$y - 2.2}] [expr {$gate_right + 0.1}] [expr {$y - 1.5}]
        via1_at [expr {$x0 - 1.65}] [expr {$y - 1.85}] 0.15 0.2
        place ntap_w105p6_l1 [expr {$x0 - 0.5}] [expr {$y - 4.5}]
        rect metal3 [expr {$x_left + 0.5}] [expr {$y + 0.3}] $x_end [expr {$y + 4.3}]
        rect metal3 $x0 [expr {$y + 5.7}] [expr {$x_bus + $switch_bus - 0.5}] [expr {$y + 9.7}]
        rect via3 [expr {$x_left + 1.0}] [expr {$y + 0.6}] [expr {$x_left + $switch_bus - 1.0}] [expr {$y + 4.0}]
        rect via3 [expr {$x_bus + 1.0}] [expr {$y + 6.0}] [expr {$x_bus + $switch_bus - 1.0}] [expr {$y + 9.4}]
    }
    set y_top [expr {$y0 + ($switch_rows - 1) * $switch_row_pitch + 10.0}]
    rect nwell [expr {$x0 - 1.2}] [expr {$y0 - 5.0}] [expr {$x_end + 1.0}] [expr {$y_top + 0.62}]
    rect metal2 [expr {$x0 - 1.8}] [expr {$y0 - 2.2}] [expr {$x0 - 1.5}] [expr {$y_top - 10.0 - 1.5}]
    return [list [expr {$x0 - 1.65}] $x_bus $y_top]
}

# Metal4 and Metal5 bus of one side of the switch; the outer buses rise to TopMetal2 as well.
proc switch_bus {x y1 y2 top} {
    global switch_bus
    set x2 [expr {$x + $switch_bus}]
    rect metal4 $x $y1 $x2 $y2
    rect metal5 $x $y1 $x2 $y2
    rect via4 [expr {$x + 0.5}] [expr {$y1 + 0.5}] [expr {$x2 - 0.5}] [expr {$y2 - 0.5}]
    if {$top} {
        stack 5 7 [expr {$x + 1.0}] [expr {$y1 + 1.0}] [expr {$x2 - 1.0}] [expr {$y2 - 1.0}]
    }
}

# MIM array: bottom plates joined on Metal5 straps, top plates on TopMetal1 straps
set mim_pitch 73.0
proc mim_array {columns rows x0 y0} {
    global mim_pitch
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$x0 + 0.6 + $column * $mim_pitch}]
            set y [expr {$y0 + 0.6 + $row * $mim_pitch}]
            place cmim_w70 $x $y
            if {$column < $columns - 1} {
                rect metal5 [expr {$x + 70.0}] [expr {$y + 5.0}] [expr {$x + $mim_pitch}] [expr {$y + 25.0}]
                rect metal6 [expr {$x + 69.0}] [expr {$y + 45.0}] [expr {$x + $mim_pitch + 1.0}] [expr {$y + 65.0}]
            }
            if {$row < $rows - 1} {
                rect metal5 [expr {$x + 5.0}] [expr {$y + 70.0}] [expr {$x + 25.0}] [expr {$y + $mim_pitch}]
                rect metal6 [expr {$x + 45.0}] [expr {$y + 69.0}] [expr {$x + 65.0}] [expr {$y + $mim_pitch + 1.0}]
            }
        }
    }
}

# A column kept free at the row's end, from which a net leaves the channel
proc reserve {net y} {
    set x [advance 1.0 0.0]
    rise $net $x $y
    reach [expr {$x + 0.3}]
    return $x
}

# stack_bias: the supply switch and its drive, the ladder from the line
set stack_bias_ports {gnd vcc supply en vbias va vb}
proc draw_stack_bias_body {} {
    global cursor stack_bias_ports stack_bias_tracks stack_bias_right channel_right channel_top
    global switch_bus stack_bias_pins
    load stack_bias_body -quiet
    set cursor 0.0
    substrate_tie
    # enable pull-down in three parts, in series with the current-gated one
    resistor rppd 0.5 12.8 1 en enable_gate
    resistor rhigh 0.5 67.6 3 enable_gate gnd
    for {set part 0} {$part < 3} {incr part} {
        mos nmos 50 0.45 5 gnd drive enable_gate
    }
    substrate_tie
    # Mcurrent in five parts, each beside a substrate tie (LU.b)
    for {set part 0} {$part < 5} {incr part} {
        mos nmos 200 0.45 20 drive level vbias
        substrate_tie
    }
    npn switch_gate switch_gate level
    resistor rhigh 0.5 338 13 level gnd
    resistor rhigh 0.5 10.1 1 vcc switch_gate
    # switch gate pull-up and its kick, in one well on vcc with ties between the parts
    resistor rppd 1 19 1 vcc kick
    mim 44.7 en kick
    well_start
    well_tie vcc
    mos pmos 40 0.45 4 kick vcc vcc
    # Mgate_up in four parts, two between each pair of ties
    for {set part 0} {$part < 4} {incr part} {
        if {$part % 2 == 0} {well_tie vcc}
        mos pmos 100 0.45 10 vcc switch_gate kick
    }
    well_end vcc 10.0
    # cascode gate divider and the supply's hold
    resistor rhigh 0.5 743 15 vcc cascode_gate
    resistor rhigh 0.5 270 5 cascode_gate gnd
    resistor rhigh 0.5 676 13 vcc supply
    # ladder below vb: the level shift and the foot are Vbe multipliers
    resistor rppd 2 1.227 1 vb shift_top
    npn shift_top shift_base va 2
    resistor rsil 0.5 255.1 15 shift_top shift_base
    resistor rppd 1 47.79 3 shift_base va
    mim 57.7 shift_top va
    resistor rppd 10 0.5773 1 va bottom_tap
    npn bottom_tap foot_base foot_middle 8
    resistor rsil 0.5 339.1 15 bottom_tap foot_base
    resistor rppd 1 30.68 3 foot_base foot_middle
    npn foot_middle foot_middle gnd 8
    resistor rppd 2 3.2 1 supply inject_anode
    npn inject_anode inject_anode bottom_tap 2
    substrate_tie
    # columns to the switch, whose joints run under it at these heights
    set jogs {vcc 5.5 switch_gate 4.3 cascode_gate 3.1 supply 1.9}
    foreach {net y} $jogs {
        set column($net) [reserve $net $y]
    }
    # Rtop last, beside the line port: a line track across the block put 75 fF on the collector
    # line's end, where the track behind Rtop carries vb.
    resistor rppd 2 2.199 1 line vb
    set stack_bias_tracks [channel $stack_bias_ports]
    set stack_bias_right $channel_right
    set y [track $stack_bias_tracks line]
    rect metal3 [expr {$cursor - 3.5}] [expr {$y - 0.25}] $channel_right [expr {$y + 0.25}]

    # switch: upper device, the shared middle bus, lower device
    set y_switch 12.0
    set x_upper [expr {$channel_right + 3.0}]
    lassign [switch_array $x_upper $y_switch vcc middle] upper_gate x_middle y_top
    lassign [switch_array $x_middle $y_switch middle supply] lower_gate x_supply y_top
    set y_bus [expr {$y_switch - 7.5}]
    switch_bus $x_upper 0.8 $y_top 1
    switch_bus $x_middle $y_bus $y_top 0
    switch_bus $x_supply 0.8 $y_top 1
    # joints from the reserved columns
    foreach {net y} $jogs {
        set x $column($net)
        switch $net {
            vcc {set target [expr {$x_upper + $switch_bus / 2}]}
            switch_gate {set target $upper_gate}
            cascode_gate {set target $lower_gate}
            supply {set target [expr {$x_supply + $switch_bus / 2}]}
        }
        rect via2 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
        rect metal3 [expr {$x - 0.3}] [expr {$y - 0.25}] [expr {$target + 0.3}] [expr {$y + 0.25}]
        if {$net eq "vcc" || $net eq "supply"} {
            rect via3 [expr {$target - 2.0}] [expr {$y - 0.2}] [expr {$target + 2.0}] [expr {$y + 0.2}]
        } else {
            rect metal2 [expr {$target - 0.15}] [expr {$y - 0.25}] [expr {$target + 0.15}] [expr {$y_switch - 2.0}]
            rect via2 [expr {$target - 0.15}] [expr {$y - 0.2}] [expr {$target + 0.15}] [expr {$y + 0.2}]
        }
    }

    # Ccascode above the channel and the switch
    set y_mim [expr {ceil(max($channel_top, $y_top) + 8.0)}]
    mim_array 9 3 0.0 $y_mim
    # gnd up from its track to the bottom plates
    set y_gnd [track $stack_bias_tracks gnd]
    rect via3 9.5 [expr {$y_gnd - 0.2}] 10.5 [expr {$y_gnd + 0.2}]
    rect metal4 9.3 [expr {$y_gnd - 0.25}] 10.7 [expr {$y_mim - 1.0}]
    rect metal5 9.0 [expr {$y_mim - 3.0}] 11.0 [expr {$y_mim + 1.0}]
    rect via4 9.3 [expr {$y_mim - 2.7}] 10.7 [expr {$y_mim - 1.3}]
    # cascode_gate on from its column to the top plates
    set x $column(cascode_gate)
    rect metal2 [expr {$x - 0.15}] [track $stack_bias_tracks cascode_gate] [expr {$x + 0.15}] [expr {$y_mim - 4.0}]
    stack 2 6 [expr {$x - 1.0}] [expr {$y_mim - 6.0}] [expr {$x + 1.0}] [expr {$y_mim - 4.0}]
    rect metal6 [expr {$x - 1.5}] [expr {$y_mim - 6.5}] [expr {$x + 1.5}] [expr {$y_mim + 5.0}]
    set stack_bias_pins [list vcc [list $x_upper 0.8 [expr {$x_upper + $switch_bus}] $y_top] \
        supply [list $x_supply 0.8 [expr {$x_supply + $switch_bus}] $y_top]]
}

proc draw_stack_bias {} {
    global stack_bias_ports stack_bias_tracks stack_bias_right stack_bias_pins
    load stack_bias -quiet
    place stack_bias_body 0 0
    block_pins $stack_bias_tracks {gnd line en vbias va vb} $stack_bias_right
    foreach {net box} $stack_bias_pins {
        lassign $box x1 y1 x2 y2
        pin $net metal7 [expr {$x1 + 0.5}] [expr {$y2 - 6.0}] [expr {$x2 - 0.5}] [expr {$y2 - 0.5}]
    }
}

# bias_gen: enable and range pins, reference, mirrors, replica of Q1 and the vbias follower
set bias_gen_ports {gnd vcc en hs vbias iref}
proc draw_bias_gen_body {} {
    global cursor bias_gen_ports bias_gen_tracks bias_gen_right bias_gen_top channel_right channel_top
    load bias_gen_body -quiet
    set cursor 0.0
    # replica first, so that it stands beside the cells' Q1 at the same height; the sink beside it
    npn replica_collector replica_base replica_emitter
    npn vbias replica_base sink_emitter 3
    # The emitter resistors in one segment each: every further segment adds the contact
    # resistance of its ends, which once raised the cell current 1.7 % over the schematic's.
    resistor rhigh 4 1.93 1 replica_emitter gnd
    resistor rhigh 12 1.93 1 sink_emitter gnd
    resistor rppd 1 60 3 replica_collector replica_base
    mos nmos 50 0.45 5 replica_collector replica_gate replica_gate
    substrate_tie
    # follower and vbias
    mos nmos 1 0.45 1 gnd follower_clamp disable
    npn replica_gate replica_gate follower_clamp
    mos nmos 200 0.45 20 vbias rail replica_gate
    substrate_tie
    resistor rppd 2 50.4 1 vbias gnd
    mim 70 vbias gnd
    mim 70 vbias gnd
    mim 70 vbias gnd
    substrate_tie
    # mirrors from the reference: units interleaved about the input, dummies at the ends
    well_start
    well_tie rail
    mos pmos 2.84 0.75 1 rail rail rail
    foreach unit {h l h l t h l h l t h l m h l t h l h l t h l h l i} {
        switch $unit {
            t {well_tie rail}
            h {mos pmos 3.01 0.75 1 high_leg replica_gate mirror_gate}
            l {mos pmos 2.84 0.75 1 rail replica_gate mirror_gate}
            m {mos pmos 15 0.75 1 rail mirror_gate mirror_gate}
            i {mos pmos 3 0.75 1 rail iref mirror_gate}
        }
    }
    mos pmos 2.84 0.75 1 rail rail rail
    well_tie rail
    # start-up kick of the mirror gate, into disable
    mos pmos 8 0.5 1 mirror_gate disable replica_gate
    mos pmos 0.45 1 1 rail mirror_gate enable_gate
    mos pmos 60 0.45 6 rail high_leg range_low
    # a tie's rail rise on each side of the enable_gate rise, which kicked the node beside it
    well_tie rail
    mos pmos 0.45 1 1 rail high_leg enable_gate
    well_tie rail
    mos pmos 4 1 1 rail sense_gate sense_gate
    mos pmos 4 1 1 rail iref sense_gate
    well_end rail 10.0
    # iref held on while vbias is up
    mos nmos 8 1 1 sense_source sense_gate vbias
    resistor rppd 1 15.1 1 sense_source gnd
    substrate_tie
    # reference: the 8:1 pair, each side fed from its own end of the group
    resistor rhigh 0.5 8.35 1 enable_gate reference_gate
    npn reference_gate reference_gate sense_collector
    # Qptat in two halves about Qsense, for a common centroid
    npn ptat_collector ptat_base gnd 4
    npn sense_collector reference_base gnd
    npn ptat_collector ptat_base gnd 4
    npn ptat_gate ptat_gate ptat_collector
    resistor rhigh 0.5 8.35 1 enable_gate ptat_gate
    substrate_tie
    mos nmos 10 1 1 reference_base mirror_gate reference_gate
    # start-up kick of the follower's gate, beside Mreference so that reference_gate stays short
    mos nmos 4 0.45 1 replica_gate rail reference_gate
    mos nmos 10 1 1 ptat_base rail ptat_gate
    resistor rsil 2 48 3 reference_base ptat_middle 3.0
    resistor rppd 2 2.8 1 ptat_middle ptat_base
    resistor rppd 1 13.3 1 ptat_base gnd
    # logic pins and their inverters
    resistor rppd 0.5 9.6 1 en enable_gate
    resistor rhigh 0.5 147 3 enable_gate gnd
    resistor rppd 0.5 38.5 1 hs range_gate
    resistor rhigh 0.5 147 3 range_gate gnd
    substrate_tie
    mos nmos 4 0.45 1 gnd disable enable_gate
    resistor rhigh 0.5 73.5 3 rail disable
    # Ties stand between the rises of the edges and those of the range nodes. Side by side,
    # enable_gate coupled 3.4 fF into range_low and disable 2.3 fF into range_gate, and en
    # kicked range_low 0.13 V above the rail and range_gate 0.13 V below gnd.
    substrate_tie
    mos nmos 1 0.45 1 range_source range_low range_gate
    substrate_tie
    mos nmos 1 0.45 1 gnd range_source enable_gate
    resistor rhigh 0.5 73.5 3 rail range_low
    substrate_tie
    # internal rail
    npn vcc vcc rail
    resistor rhigh 0.5 338 13 rail gnd
    mim 52 rail gnd
    substrate_tie
    # enable_gate next to en: beside range_low its edge kicked that node 0.24 V above the rail
    set bias_gen_tracks [channel $bias_gen_ports {en enable_gate}]
    set bias_gen_right $channel_right
    set bias_gen_top $channel_top
}

proc draw_bias_gen {} {
    global bias_gen_ports bias_gen_tracks bias_gen_right
    load bias_gen -quiet
    place bias_gen_body 0 0
    block_pins $bias_gen_tracks $bias_gen_ports $bias_gen_right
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
array set tree {va,x -8.7 va,pair 30.0 va,half 38.0 va,trunk 46.0 va,end 360.0
                vb,x -11.3 vb,pair 33.0 vb,half 41.0 vb,trunk 49.0 vb,end 358.0}
# Bias blocks to the right of cell 4, bias_gen on the cells' baseline so that its replica of
# Q1 stands level with the cells' Q1, stack_bias above it. Their shared nets and the cells'
# gnd bus meet on Metal4 lines in the gap.
set bias_x 372.0
array set riser {vbias 362.0 gnd 364.0 en 366.0 vcc 368.0}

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

proc draw_cell_array {} {
    global cell_pitch cell_top cell_bottom core_top tree
    for {set k 0} {$k < 4} {incr k} {
        set x [expr {$k * $cell_pitch}]
        place gain_cell_body $x 0 xcell[expr {$k + 1}]
        # tap_out up to the top edge
        rect metal7 [expr {$x + 1.0}] $cell_top [expr {$x + 12.0}] $core_top
    }
    # gnd bus along the bottom, under all four cells and on to the bias blocks
    rect metal2 -13.0 $cell_bottom [expr {$tree(va,end) + 5.0}] [expr {$cell_bottom + 3.0}]
    rect metal6 -13.0 $cell_bottom [expr {$tree(va,end) + 5.0}] [expr {$cell_bottom + 3.5}]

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
        bus $middle $tree($net,trunk) $tree($net,end) $tree($net,trunk)
    }
}

proc track {tracks net} {
    set index [lsearch $tracks $net]
    if {$index < 0} {error "no track $net"}
    return [lindex $tracks [expr {$index + 1}]]
}

proc draw_core {} {
    global cell_pitch cell_top cell_bottom core_top tree bias_x riser strip_right
    global stack_bias_tracks bias_gen_tracks stack_bias_right bias_gen_right bias_gen_top stack_bias_pins
    load core -quiet
    draw_cell_array
    # stack_bias's lowest shapes reach 3.4 um under its row
    set stack_bias_y [expr {ceil($bias_gen_top + 6.0)}]
    place bias_gen_body $bias_x 0 xbias
    place stack_bias_body $bias_x $stack_bias_y xstack
    set block_left [expr {$bias_x - 1.0}]

    # gnd, vcc, en and vbias: each block's track left to its riser
    foreach net {gnd vcc en vbias} {
        set x $riser($net)
        set y_low [track $bias_gen_tracks $net]
        set y_high [expr {$stack_bias_y + [track $stack_bias_tracks $net]}]
        foreach y [list $y_low $y_high] {
            rect metal3 [expr {$x - 0.7}] [expr {$y - 0.25}] $block_left [expr {$y + 0.25}]
            rect via3 [expr {$x - 0.5}] [expr {$y - 0.2}] [expr {$x + 0.5}] [expr {$y + 0.2}]
        }
        if {$net eq "gnd"} {
            # down to the cells' gnd bus
            set y_low [expr {$cell_bottom + 1.5}]
            stack 2 6 [expr {$x - 0.5}] [expr {$y_low - 1.0}] [expr {$x + 0.5}] [expr {$y_low + 1.0}]
        }
        rect metal4 [expr {$x - 0.7}] [expr {$y_low - 1.0}] [expr {$x + 0.7}] [expr {$y_high + 0.25}]
    }
    # va and vb: up from the trunks on Metal3 into stack_bias's tracks; va's track is the lower
    foreach net {va vb} {
        set x $tree($net,end)
        set y [expr {$stack_bias_y + [track $stack_bias_tracks $net]}]
        junction $x $tree($net,trunk)
        rect metal3 [expr {$x - 0.7}] [expr {$tree($net,trunk) - 0.7}] [expr {$x + 0.7}] [expr {$y + 0.25}]
        rect metal3 [expr {$x - 0.7}] [expr {$y - 0.25}] $block_left [expr {$y + 0.25}]
    }

    for {set k 0} {$k < 4} {incr k} {
        set x [expr {$k * $cell_pitch}]
        set n [expr {$k + 1}]
        set x_in [expr {$x + $strip_right + 2.975}]
        pin tap_in$n metal7 $x_in $cell_bottom [expr {$x_in + 3.0}] [expr {$cell_bottom + 3.0}]
        pin tap_out$n metal7 [expr {$x + 1.0}] [expr {$core_top - 3.0}] [expr {$x + 12.0}] $core_top
    }
    pin gnd metal6 -13.0 $cell_bottom -10.0 [expr {$cell_bottom + 3.5}]
    foreach net {va vb} {
        set y $tree($net,trunk)
        set x $tree($net,end)
        pin $net metal4 [expr {$x - 4.0}] [expr {$y - 0.7}] [expr {$x - 2.0}] [expr {$y + 0.7}]
    }
    # vcc and supply on TopMetal2 over the switch's outer buses, which carry its current
    foreach {net box} $stack_bias_pins {
        lassign $box x1 y1 x2 y2
        set x1 [expr {$bias_x + $x1 + 0.5}]
        set x2 [expr {$bias_x + $x2 - 0.5}]
        set y2 [expr {$stack_bias_y + $y2 - 0.5}]
        pin $net metal7 $x1 [expr {$y2 - 5.5}] $x2 $y2
    }
    set right [expr {$bias_x + $stack_bias_right}]
    set y [expr {$stack_bias_y + [track $stack_bias_tracks line]}]
    pin line metal3 [expr {$right - 1.0}] [expr {$y - 0.25}] $right [expr {$y + 0.25}]
    set right [expr {$bias_x + $bias_gen_right}]
    foreach net {vbias en hs} {
        set y [track $bias_gen_tracks $net]
        pin $net metal3 [expr {$right - 1.0}] [expr {$y - 0.25}] $right [expr {$y + 0.25}]
    }
}

read_devices
draw_gain_cell_body
draw_gain_cell
draw_stack_bias_body
draw_stack_bias
draw_bias_gen_body
draw_bias_gen
draw_core
file mkdir $output_folder
foreach cell {gain_cell core stack_bias bias_gen} {
    load $cell
    gds write $output_folder/$cell.gds
}
quit -noprompt
