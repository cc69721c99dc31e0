# =============================================================================
# tx_driver.tcl -- layout of the encoded driver of one wire
# =============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       layout/tx_driver.tcl OUT
#
# Writes OUT/tx_driver.gds, OUT/tx_driver_straps.spice and OUT/straps.txt.
#
# Four predriver strips are stacked with every other one mirrored, so that
# neighbours share their rails. Each strip runs from the inputs at the left,
# through the input dummy, the first two stages, the 31-unit delay bank, the
# third stage and the last stage, to its sub-driver at the pad edge on the
# right. The last stage swings the sub-driver gate between vdd and the vgl
# strap. The code buffers sit in two rows above the strips and reach the odd
# banks on metal 3.
# Units are um; every coordinate is snapped to the 5 nm grid.

set out [lindex $argv end]
if {$out eq "" || [string match *.tcl $out]} { set out build/layout }
file mkdir $out

drc off
cellname rename (UNNAMED) tx_driver
load tx_driver

# -----------------------------------------------------------------------------
# Drawing primitives
# -----------------------------------------------------------------------------

set base 0.0
set flip 0

proc snap {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

# y of a strip's own coordinate, mirrored in flipped strips
proc Y {y} {
    global base flip
    if {$flip} { return [expr {$base - $y}] }
    return [expr {$base + $y}]
}

proc paint_box {layer x0 y0 x1 y1} {
    set xa [snap [expr {min($x0, $x1)}]]
    set xb [snap [expr {max($x0, $x1)}]]
    set ya [snap [expr {min($y0, $y1)}]]
    set yb [snap [expr {max($y0, $y1)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# a rectangle in strip coordinates
proc rect {layer x0 y0 x1 y1} { paint_box $layer $x0 [Y $y0] $x1 [Y $y1] }

proc pin {name layer x0 y0 x1 y1} {
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    label $name c $layer
    port make
}

# -----------------------------------------------------------------------------
# Rules and pitches
# -----------------------------------------------------------------------------

set gate    0.15     ;# drawn channel length
set region  0.28     ;# contacted diffusion between two gates
set pitch   0.43     ;# gate pitch with a contact column between gates
set track   0.28     ;# metal 2 track, wide enough for via2
set tpitch  0.48     ;# metal 2 track pitch
set rail    0.48     ;# metal 1 rail, half of a shared rail

# metal 1 strip over a contact column, mcon array inside
proc column_m1 {x y0 y1} {
    rect mcon [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
    rect m1   [expr {$x - 0.13}] [expr {$y0 - 0.06}] [expr {$x + 0.13}] [expr {$y1 + 0.06}]
}

# via1 between a metal 1 strip and a metal 2 track centred at (x, y)
proc via1_at {x y} {
    global track
    rect via1 [expr {$x - 0.13}] [expr {$y - $track / 2}] [expr {$x + 0.13}] [expr {$y + $track / 2}]
    rect m1   [expr {$x - 0.13}] [expr {$y - $track / 2 - 0.05}] [expr {$x + 0.13}] [expr {$y + $track / 2 + 0.05}]
}

# via2 between a metal 2 track and a metal 3 line centred at (x, y)
proc via2_at {x y} {
    global track
    rect via2 [expr {$x - 0.14}] [expr {$y - $track / 2}] [expr {$x + 0.14}] [expr {$y + $track / 2}]
    rect m2   [expr {$x - 0.2}] [expr {$y - $track / 2}] [expr {$x + 0.2}] [expr {$y + $track / 2}]
}

proc m2_track {x0 x1 y} {
    global track
    rect m2 $x0 [expr {$y - $track / 2}] $x1 [expr {$y + $track / 2}]
}

# poly contact at (x, y) with its li and metal 1 landing
proc gate_contact {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect pc   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li   [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1   [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
}

# A row of nf gates sharing diffusion. Returns the x of each contact column.
# The gates are drawn from gy0 to gy1, which the caller extends to its bars.
proc fingers {type x y w nf gy0 gy1 {length ""}} {
    global gate region pitch
    set glen  [expr {$length eq "" ? $gate : $length}]
    set gstep [expr {$glen + $region}]
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set cont [expr {$type eq "n" ? "ndc" : "pdc"}]
    rect $diff $x $y [expr {$x + $nf * $gstep + $region}] [expr {$y + $w}]
    set columns {}
    for {set i 0} {$i <= $nf} {incr i} {
        set cx [expr {$x + $i * $gstep + $region / 2}]
        lappend columns $cx
        rect $cont [expr {$cx - 0.085}] [expr {$y + 0.06}] [expr {$cx + 0.085}] [expr {$y + $w - 0.06}]
        rect li    [expr {$cx - 0.085}] [expr {$y - 0.02}] [expr {$cx + 0.085}] [expr {$y + $w + 0.02}]
    }
    for {set i 0} {$i < $nf} {incr i} {
        set gx [expr {$x + $region + $i * $gstep}]
        rect poly $gx $gy0 [expr {$gx + $glen}] $gy1
    }
    return $columns
}

proc width_of {nf {length ""}} {
    global pitch region
    if {$length ne ""} { return [expr {$nf * ($length + $region) + $region}] }
    return [expr {$nf * $pitch + $region}]
}

# -----------------------------------------------------------------------------
# Inverter column: nmos below, pmos above, gates joined in the middle
# -----------------------------------------------------------------------------
# Sources are even columns, drains odd ones. The gate contact sits on the bar
# above source column 0, where no drain strap crosses the middle. Returns the
# drain columns.

proc inverter {x nf wn wp ly} {
    global nb pb rail height gate region pitch
    set gy0 [expr {$nb - 0.13}]
    set gy1 [expr {$pb + $wp + 0.13}]
    set ncols [fingers n $x $nb $wn $nf $gy0 $gy1]
    set pcols [fingers p $x $pb $wp $nf $gy0 $gy1]

    set bar0 [expr {$ly - 0.165}]
    rect poly [expr {[lindex $ncols 0] - 0.135}] $bar0 [expr {$x + $region + ($nf - 1) * $pitch + $gate}] [expr {$ly + 0.165}]
    gate_contact [lindex $ncols 0] $ly

    set drains {}
    for {set i 0} {$i <= $nf} {incr i} {
        set cx [lindex $ncols $i]
        if {$i % 2 == 0} {
            column_m1 $cx [expr {$nb + 0.06}] [expr {$nb + $wn - 0.06}]
            rect m1 [expr {$cx - 0.13}] [expr {$rail - 0.1}] [expr {$cx + 0.13}] [expr {$nb + $wn}]
            column_m1 $cx [expr {$pb + 0.06}] [expr {$pb + $wp - 0.06}]
            rect m1 [expr {$cx - 0.13}] [expr {$pb}] [expr {$cx + 0.13}] [expr {$height - $rail + 0.1}]
        } else {
            column_m1 $cx [expr {$nb + 0.06}] [expr {$nb + $wn - 0.06}]
            column_m1 $cx [expr {$pb + 0.06}] [expr {$pb + $wp - 0.06}]
            rect m1 [expr {$cx - 0.13}] [expr {$nb + 0.06}] [expr {$cx + 0.13}] [expr {$pb + $wp - 0.06}]
            lappend drains $cx
        }
    }
    return $drains
}

# A strip inverter too wide for the usual rows grows toward the middle: its
# nmos row down under the code tracks, its pmos row down over the middle
# tracks, with the well following.
proc stage {x nf wn wp} {
    global nb pb ly height
    set saved [list $nb $pb]
    set nb [expr {min($nb, $ly - 0.34 - $wn)}]
    set pb [expr {min($pb, $height - 0.68 - $wp)}]
    if {$nb < 0.9 || $pb < $ly + 0.7} {
        lassign $saved nb pb
        error "an inverter of $wn and $wp um does not fit the strip"
    }
    if {$pb < [lindex $saved 1]} {
        rect nwell [expr {$x - 0.3}] [expr {$pb - 0.18}] [expr {$x + [width_of $nf] + 0.3}] [lindex $saved 1]
    }
    set drains [inverter $x $nf $wn $wp $ly]
    lassign $saved nb pb
    return $drains
}

# metal 1 link at the contact level from a drain column to the next gate contact
proc link {x0 x1 ly} {
    rect m1 [expr {$x0 - 0.13}] [expr {$ly - 0.135}] [expr {$x1 + 0.13}] [expr {$ly + 0.135}]
}

# -----------------------------------------------------------------------------
# Rails with their taps
# -----------------------------------------------------------------------------

proc vss_rail {x0 x1} {
    global rail
    rect psd  $x0 0 $x1 0.41
    rect psc  [expr {$x0 + 0.12}] 0.155 [expr {$x1 - 0.12}] 0.325
    rect li   [expr {$x0 + 0.04}] 0.155 [expr {$x1 - 0.04}] 0.325
    rect mcon [expr {$x0 + 0.12}] 0.155 [expr {$x1 - 0.12}] 0.325
    rect m1   $x0 0 $x1 $rail
}

proc vdd_rail {x0 x1} {
    global rail height
    set y [expr {$height - $rail}]
    rect nwell [expr {$x0 - 0.3}] [expr {$y - 0.3}] [expr {$x1 + 0.3}] $height
    rect nsd  $x0 [expr {$y + 0.07}] $x1 $height
    rect nsc  [expr {$x0 + 0.12}] [expr {$y + 0.155}] [expr {$x1 - 0.12}] [expr {$y + 0.325}]
    rect li   [expr {$x0 + 0.04}] [expr {$y + 0.155}] [expr {$x1 - 0.04}] [expr {$y + 0.325}]
    rect mcon [expr {$x0 + 0.12}] [expr {$y + 0.155}] [expr {$x1 - 0.12}] [expr {$y + 0.325}]
    rect m1   $x0 $y $x1 $height
}

# via stack from a rail to a metal 3 strap over x0..x1
proc rail_to_strap {x0 x1 y0} {
    global rail
    set y1 [expr {$y0 + $rail}]
    rect via1 [expr {$x0 + 0.05}] [expr {$y0 + 0.1}] [expr {$x1 - 0.05}] [expr {$y1 - 0.1}]
    rect m2   $x0 $y0 $x1 $y1
    rect via2 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
}

# -----------------------------------------------------------------------------
# Last stage
# -----------------------------------------------------------------------------
# The third stage drives the pull-up's gate X_u through a transmission gate
# and the pull-down's gate X_d through an inverter of the same delay. The
# pull-up pmos sits in the strip's vdd well. The low-threshold pull-down lies
# below it in an n-well island of its own, whose tap runs along its top and
# is joined to the sub-driver gate, so the island carries X_g. The island
# keeps 2.2 um from the vdd well and 3.2 um from the next strip's island
# across a shared vss rail, against 1.27 um for wells at different potentials.

# poly contact with an li landing and no metal
proc li_contact {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect pc   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li   [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
}

# One finger of each. The nmos gate climbs to the vdd rail and the pmos gate
# drops to the vss rail on li, which passes under the metal 1 of both columns.
# Returns the two columns, X3 first.
proc transmission_gate {x wn wp} {
    global nb pb height gate region
    set ny [expr {$nb + $wn + 0.6}]
    set py [expr {$pb - 0.5}]
    set columns [fingers n $x $nb $wn 1 [expr {$nb - 0.13}] [expr {$ny + 0.165}]]
    fingers p $x $pb $wp 1 [expr {$py - 0.165}] [expr {$pb + $wp + 0.13}]
    foreach cx $columns {
        column_m1 $cx [expr {$nb + 0.06}] [expr {$nb + $wn - 0.06}]
        column_m1 $cx [expr {$pb + 0.06}] [expr {$pb + $wp - 0.06}]
        rect m1 [expr {$cx - 0.13}] [expr {$nb + 0.06}] [expr {$cx + 0.13}] [expr {$pb + $wp - 0.06}]
    }
    lassign $columns c0 c1
    set gx [expr {$x + $region + $gate / 2}]
    li_contact $gx $ny
    li_contact $gx $py
    set up [expr {$c1 + 0.4}]
    rect li [expr {$gx - 0.165}] [expr {$ny - 0.085}] [expr {$up + 0.085}] [expr {$ny + 0.085}]
    rect li [expr {$up - 0.085}] [expr {$ny - 0.085}] [expr {$up + 0.085}] [expr {$height - 0.2}]
    set down [expr {$c0 - 0.4}]
    rect li [expr {$down - 0.085}] [expr {$py - 0.085}] [expr {$gx + 0.165}] [expr {$py + 0.085}]
    rect li [expr {$down - 0.085}] 0.2 [expr {$down + 0.085}] [expr {$py + 0.085}]
    return $columns
}

# Pull-up above and pull-down below, both starting 0.3 um right of x, where
# X_d comes down on metal 1 to the pull-down's gate bar. Returns the pull-up's
# first X_g column, the right end of the stage, and the place of the pull-up's
# gate contact.
proc output_stage {x} {
    global nb pb height rail region ly mid_track
    global pu_nf pu_w pu_l pd_nf pd_w pd_l pd_bottom vgl_bus vgl_columns_x
    set xp [expr {$x + 0.3}]

    # pull-down row, hung from a fixed top under the tap and the gate link
    set top 3.8
    set pd_bottom [expr {$top - $pd_w}]
    set bar [expr {$pd_bottom - 0.3}]
    if {$bar - 0.2 < $rail + 0.14} { error "a pull-down of $pd_w um reaches the vss rail" }
    set tap0 [expr {$top + 0.3}]
    set tap1 [expr {$tap0 + 0.41}]
    set step [expr {$pd_l + $region}]
    set pd_end [expr {$xp + [width_of $pd_nf $pd_l]}]
    set pd_cols [fingers p $xp $pd_bottom $pd_w $pd_nf [expr {$bar - 0.165}] [expr {$top + 0.13}] $pd_l]
    for {set i 0} {$i < $pd_nf} {incr i} {
        set gx [expr {$xp + $region + $i * $step}]
        rect pfetlvt $gx $pd_bottom [expr {$gx + $pd_l}] $top
    }
    rect poly [expr {$x - 0.135}] [expr {$bar - 0.165}] [expr {$pd_end - $region}] [expr {$bar + 0.165}]
    gate_contact $x $bar
    rect m1 [expr {$x - 0.13}] $bar [expr {$x + 0.13}] [lindex $mid_track 1]
    via1_at $x [lindex $mid_track 1]

    # island tap on X_g, its metal 1 up to the gate link so that the pull-up's
    # drains leave no hole below the link
    rect nsd  $xp $tap0 $pd_end $tap1
    rect nsc  [expr {$xp + 0.12}] [expr {$tap0 + 0.085}] [expr {$pd_end - 0.12}] [expr {$tap1 - 0.085}]
    rect li   [expr {$xp + 0.04}] [expr {$tap0 + 0.085}] [expr {$pd_end - 0.04}] [expr {$tap1 - 0.085}]
    rect mcon [expr {$xp + 0.12}] [expr {$tap0 + 0.085}] [expr {$pd_end - 0.12}] [expr {$tap1 - 0.085}]
    rect m1   $xp $tap0 $pd_end [expr {$ly + 0.135}]
    rect nwell [expr {$xp - 0.2}] [expr {$pd_bottom - 0.2}] [expr {$pd_end + 0.2}] [expr {$tap1 + 0.2}]

    # Sources on X_g rise into the tap. Drains on vgl drop across the gate
    # bar to a metal 1 bus under the island, so that no vgl metal runs over
    # the sub-driver gate's columns.
    set vgl_bus [list [expr {$rail + 0.14}] [expr {$pd_bottom - 0.14}]]
    if {$pd_bottom - 0.14 - ($rail + 0.14) < 0.3} { error "no room for the vgl bus under a pull-down of $pd_w um" }
    set vgl_columns_x {}
    foreach cx $pd_cols i [lsearch -all $pd_cols *] {
        column_m1 $cx [expr {$pd_bottom + 0.06}] [expr {$top - 0.06}]
        if {$i % 2 == 0} {
            rect m1 [expr {$cx - 0.13}] $pd_bottom [expr {$cx + 0.13}] $tap1
        } else {
            rect m1 [expr {$cx - 0.13}] [lindex $vgl_bus 0] [expr {$cx + 0.13}] $pd_bottom
            lappend vgl_columns_x $cx
        }
    }

    # pull-up, gate bar below its row
    if {$pb + $pu_w > $height - 0.68} { error "a pull-up of $pu_w um reaches the vdd rail" }
    set bar_u [expr {$pb - 0.6}]
    set pu_cols [fingers p $xp $pb $pu_w $pu_nf [expr {$bar_u - 0.165}] [expr {$pb + $pu_w + 0.13}] $pu_l]
    set pu_end [expr {$xp + [width_of $pu_nf $pu_l]}]
    rect poly [expr {[lindex $pu_cols 0] - 0.135}] [expr {$bar_u - 0.165}] [expr {$pu_end - $region}] [expr {$bar_u + 0.165}]
    gate_contact [lindex $pu_cols 0] $bar_u
    set drains {}
    foreach cx $pu_cols i [lsearch -all $pu_cols *] {
        column_m1 $cx [expr {$pb + 0.06}] [expr {$pb + $pu_w - 0.06}]
        if {$i % 2 == 0} {
            rect m1 [expr {$cx - 0.13}] $pb [expr {$cx + 0.13}] [expr {$height - $rail + 0.1}]
        } else {
            rect m1 [expr {$cx - 0.13}] $tap0 [expr {$cx + 0.13}] [expr {$pb + $pu_w - 0.06}]
            lappend drains $cx
        }
    }
    return [list [lindex $drains 0] [expr {max($pd_end, $pu_end)}] [lindex $pu_cols 0] $bar_u]
}

# -----------------------------------------------------------------------------
# Predriver strip
# -----------------------------------------------------------------------------
# Heights within a strip, from its vss rail up: five code tracks for the nmos
# bank gates, the nmos row, the gate bars and four metal 2 tracks in the
# middle, the pmos row, five code tracks for the pmos bank gates, vdd rail.

set height  11.1
set nb      3.4
set pb      7.1
set ly      4.815
set bank_w  0.595    ;# units of code bits 1 to 3, and the rows' height
set bank_w0 0.495    ;# unit of code bit 0
set bank_w4 0.59     ;# units of code bit 4
set island  0.4      ;# diffusion gap between the bank's segments

proc t_track {bit} { return [expr {0.84 + 0.48 * $bit}] }
proc u_track {bit} { return [expr {8.36 + 0.48 * $bit}] }
set mid_track {5.34 5.82 6.30 6.78}

# input lines: a and ab feed the two lower strips, b and bb the two upper ones
set input_lines {a 0.4 ab 1.1 b 0.4 bb 1.1}
set input_half  {a 0 ab 0 b 1 bb 1}
set tie_x   1.7
set rail_x0 1.4
set x_left  2.1

# The bank is drawn as three segments of shared diffusion, bit 0 alone, bits
# 1 to 3 and bit 4, each a list of its regions from left to right.
proc bank_segments {} {
    global bank_w0 bank_w bank_w4
    set low {x k1 x k2 x k2 x}
    for {set i 0} {$i < 4} {incr i} { lappend low k3 x }
    set high {x}
    for {set i 0} {$i < 8} {incr i} { lappend high k4 x }
    return [list [list $bank_w0 {k0 x}] [list $bank_w $low] [list $bank_w4 $high]]
}

# first and last gate of each code bit
set bit_gates {{0 0} {1 2} {3 6} {7 14} {15 30}}

# Every far node but k0 serves two gates in a shared row, so a lone unit of
# bit 0 carries twice the far diffusion and weighed about 1.2 units in the
# extracted bank. Bit 0 therefore sits alone at a narrower width, and bit 4,
# which weighed about 1 % heavy, on a slightly narrower row of its own.
proc bank_width {} {
    global island
    set width [expr {-$island}]
    foreach segment [bank_segments] {
        set width [expr {$width + [width_of [expr {[llength [lindex $segment 1]] - 1}]] + $island}]
    }
    return $width
}

# x of every gate of the bank, segment by segment
proc bank_gates_x {x} {
    global region pitch island
    set xs {}
    foreach segment [bank_segments] {
        set gates [expr {[llength [lindex $segment 1]] - 1}]
        for {set g 0} {$g < $gates} {incr g} { lappend xs [expr {$x + $region + $g * $pitch}] }
        set x [expr {$x + [width_of $gates] + $island}]
    }
    return $xs
}

# The bank sits in the middle of the strip with its nmos and pmos rows close
# together, so that the li strap joining the two halves of each unit stays
# short, under the four metal 2 tracks of the bank node and the joined unit
# nodes. The bank node sets the modal delay, and the coupling of these straps
# to the unit nodes is the largest part of its wiring.
set bank_nb 5.4
set bank_pb [expr {6.35 + $bank_w - 0.42}]

proc bank {x even} {
    global pb bank_nb bank_pb bank_w gate region pitch bit_gates mid_track island
    set nb $bank_nb

    set ny [expr {$bank_nb - 0.635}]
    set py [expr {$bank_pb + $bank_w + 0.435}]
    set nets {}
    set ncols {}
    set pcols {}
    set xs $x
    foreach segment [bank_segments] {
        lassign $segment w regions
        set gates [expr {[llength $regions] - 1}]
        lappend ncols {*}[fingers n $xs $bank_nb $w $gates [expr {$ny - 0.165}] [expr {$bank_nb + $w + 0.13}]]
        lappend pcols {*}[fingers p $xs $bank_pb $w $gates [expr {$bank_pb - 0.13}] [expr {$py + 0.165}]]
        lappend nets {*}$regions
        set xs [expr {$xs + [width_of $gates] + $island}]
    }
    rect nwell [expr {$x - 0.3}] [expr {$bank_pb - 0.18}] [expr {$x + [bank_width] + 0.3}] $pb
    set gate_x [bank_gates_x $x]

    # gate bars, one a code bit, each on its code track
    foreach span $bit_gates bit {0 1 2 3 4} {
        lassign $span g0 g1
        set gx0 [lindex $gate_x $g0]
        set gx1 [expr {[lindex $gate_x $g1] + $gate}]
        set cx  [expr {($gx0 + $gx1) / 2}]
        rect poly $gx0 [expr {$ny - 0.165}] $gx1 [expr {$ny + 0.165}]
        rect poly $gx0 [expr {$py - 0.165}] $gx1 [expr {$py + 0.165}]
        gate_contact $cx $ny
        gate_contact $cx $py
        set ty [t_track $bit]
        set uy [u_track $bit]
        via1_at $cx $ty
        rect m1 [expr {$cx - 0.13}] $ty [expr {$cx + 0.13}] $ny
        via1_at $cx $uy
        rect m1 [expr {$cx - 0.13}] $py [expr {$cx + 0.13}] $uy
    }

    # li straps from the nmos to the pmos half of each unit, up to the tracks
    set track_of {x 0 k2 1 k3 2 k4 3}
    set spans {}
    for {set i 0} {$i < [llength $ncols]} {incr i} {
        set cx  [lindex $ncols $i]
        set net [lindex $nets $i]
        if {$net eq "x"} {
            rect li [expr {$cx - 0.085}] [expr {$bank_nb - 0.2}] [expr {$cx + 0.085}] [expr {$bank_pb + $bank_w + 0.02}]
        } else {
            rect li [expr {$cx - 0.085}] [expr {$bank_nb - 0.02}] [expr {$cx + 0.085}] [expr {$bank_pb + $bank_w + 0.18}]
        }
        if {[dict exists $track_of $net]} {
            set ty [lindex $mid_track [dict get $track_of $net]]
            rect mcon [expr {$cx - 0.085}] [expr {$ty - 0.085}] [expr {$cx + 0.085}] [expr {$ty + 0.085}]
            via1_at $cx $ty
            dict lappend spans $net $cx
        }
    }
    foreach net {k2 k3 k4} {
        set xs [dict get $spans $net]
        m2_track [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] [lindex $mid_track [dict get $track_of $net]]
    }
    return [dict get $spans x]
}

# one strip; returns the x where the gate link leaves the last stage
proc strip {kind input dummy_input} {
    global nb pb ly height mid_track input_lines tie_x rail_x0 x_left pitch region
    global strap_vgl strap_vdd strap_vss x_s4 x_sub vgl_bus vgl_pad
    global s3_nf s3_wn s3_wp inv_nf inv_wn inv_wp tg_wn tg_wp pu_nf pu_w pu_l pd_nf pd_w pd_l

    # third and last stage sizes, as in the schematic
    set s3_nf  2       ;# third stage
    set s3_wn  1.63
    set s3_wp  3.6
    set inv_nf 3       ;# third stage output to the pull-down's gate
    set inv_wn 1.0
    set inv_wp 2.4
    set tg_wn  0.42    ;# third stage output to the pull-up's gate, one finger
    set tg_wp  0.42
    set pu_nf  4       ;# pull-up pmos to vdd
    set pu_w   1.9
    set pu_l   0.15
    set pd_nf  16      ;# low-threshold pull-down pmos to vgl
    set pd_w   2.0
    set pd_l   0.35

    set even [expr {$kind eq "even"}]
    set gap 0.5

    # input dummy and first stage
    set x $x_left
    set dummy_x $x
    inverter $x 1 1.0 2.4 $ly
    set dummy_gate [expr {$x + $region / 2}]
    set x [expr {$x + [width_of 1] + $gap}]
    set s1_gate [expr {$x + $region / 2}]
    set s1_drains [inverter $x 1 1.0 2.4 $ly]
    set x [expr {$x + [width_of 1] + $gap}]

    # second stage drives the bank node on track A
    set s2_gate [expr {$x + $region / 2}]
    link [lindex $s1_drains 0] $s2_gate $ly
    set s2_drains [inverter $x 3 1.0 2.4 $ly]
    foreach d $s2_drains { via1_at $d [lindex $mid_track 0] }
    set x [expr {$x + [width_of 3] + $gap}]

    set bank_x $x
    set bank_drains [bank $x $even]
    set x [expr {$x + [bank_width] + $gap}]

    # third stage
    set s3_gate [expr {$x + $region / 2}]
    m2_track [expr {[lindex $s2_drains 0] - 0.2}] [expr {$s3_gate + 0.2}] [lindex $mid_track 0]
    via1_at $s3_gate [lindex $mid_track 0]
    rect m1 [expr {$s3_gate - 0.13}] $ly [expr {$s3_gate + 0.13}] [lindex $mid_track 0]
    set s3_drains [stage $x $s3_nf $s3_wn $s3_wp]
    set x [expr {$x + [width_of $s3_nf] + $gap}]

    # inverter to X_d on track B, transmission gate to X_u, X3 on track C
    set inv_gate [expr {$x + $region / 2}]
    link [lindex $s3_drains 0] $inv_gate $ly
    set inv_drains [stage $x $inv_nf $inv_wn $inv_wp]
    set x [expr {$x + [width_of $inv_nf] + $gap}]
    lassign [transmission_gate $x $tg_wn $tg_wp] tg_x3 tg_xu
    set x [expr {$x + [width_of 1] + 0.74}]
    set x3_track [lindex $mid_track 2]
    foreach d [concat $s3_drains $tg_x3] { via1_at $d $x3_track }
    m2_track [expr {[lindex $s3_drains 0] - 0.2}] [expr {$tg_x3 + 0.2}] $x3_track
    foreach d $inv_drains { via1_at $d [lindex $mid_track 1] }
    m2_track [expr {[lindex $inv_drains 0] - 0.2}] [expr {$x + 0.2}] [lindex $mid_track 1]

    # pull-up and pull-down, X_u on metal 1 from the transmission gate
    lassign [output_stage $x] first_xg x_s4 pu_gate bar_u
    link $tg_xu $pu_gate $bar_u

    # inputs on the metal 2 tracks at A and B, from the metal 3 lines
    foreach {gx net level} [list $dummy_gate $dummy_input 0 $s1_gate $input 1] {
        set ty [lindex $mid_track $level]
        m2_track 0.15 [expr {$gx + 0.2}] $ty
        via1_at $gx $ty
        rect m1 [expr {$gx - 0.13}] $ly [expr {$gx + 0.13}] $ty
        via2_at [dict get $input_lines $net] $ty
    }

    # code tracks; the even strips hold their bank gates off from the rails
    set x_end [expr {$x_s4 + 0.2}]
    for {set bit 0} {$bit < 5} {incr bit} {
        m2_track 0.15 $x_end [t_track $bit]
        m2_track 0.15 $x_end [u_track $bit]
        if {$even} {
            via1_at $tie_x [t_track $bit]
            via1_at $tie_x [u_track $bit]
        }
    }
    if {$even} {
        rect m1 [expr {$tie_x - 0.13}] 0.2 [expr {$tie_x + 0.13}] [t_track 4]
        rect m1 [expr {$tie_x - 0.13}] [u_track 0] [expr {$tie_x + 0.13}] [expr {$height - 0.2}]
    }

    # wells and rails
    rect nwell [expr {$rail_x0 - 0.3}] [expr {$pb - 0.18}] [expr {$x_s4 + 0.3}] $height
    set strap_vgl [list [expr {$x_s4 + 0.6}] [expr {$x_s4 + 1.6}]]
    set strap_vdd [list [expr {$x_s4 + 2.0}] [expr {$x_s4 + 3.0}]]
    set strap_vss [list [expr {$x_s4 + 3.4}] [expr {$x_s4 + 5.4}]]
    vss_rail $rail_x0 [expr {[lindex $strap_vss 1] + 0.2}]
    vdd_rail $rail_x0 [expr {[lindex $strap_vdd 1] + 0.1}]
    rail_to_strap {*}$strap_vdd [expr {$height - 0.48}]
    rail_to_strap {*}$strap_vss 0

    # vgl bus to a via field under the strap, clear of the gate link above
    lassign $strap_vgl x0 x1
    lassign $vgl_bus y0 y1
    set vgl_pad [list $y0 [expr {$ly - 0.14 - 0.275}]]
    rect m1 [expr {[lindex $::vgl_columns_x 0] - 0.13}] $y0 $x1 $y1
    rect m1   $x0 $y0 $x1 [lindex $vgl_pad 1]
    rect via1 [expr {$x0 + 0.05}] [expr {$y0 + 0.1}] [expr {$x1 - 0.05}] [expr {[lindex $vgl_pad 1] - 0.1}]
    rect m2   $x0 $y0 $x1 [lindex $vgl_pad 1]
    rect via2 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {[lindex $vgl_pad 1] - 0.1}]

    return $first_xg
}

# -----------------------------------------------------------------------------
# Sub-driver at the pad edge
# -----------------------------------------------------------------------------
# Fourteen 1.24 um fingers turned on their side. The VDRV columns rise
# straight into a metal 2 and 3 sheet laid over the sub-drivers, and the pad
# columns run on metal 1 under it to the pad strap beside them, so the two nets
# run side by side only across the diffusion. The even unit has a gate-only
# finger at each end, between two pad columns.

set sub_y    2.2
set sub_w    1.24
set vdrv_run {0.06 1.24}
set pad_run  {1.6 3.6}

proc sub_driver {kind x gate_from} {
    global sub_y sub_w pitch region gate ly vdrv_run pad_run x_s4
    global vdrv_columns pad_columns
    set y0 $sub_y
    set y1 [expr {$y0 + 14 * $pitch + $region}]
    rect ndiff $x $y0 [expr {$x + $sub_w}] $y1

    # gates, joined on a poly bar with a contact at every finger
    set g0 [expr {$y0 + $region}]
    set g1 [expr {$y0 + $region + 13 * $pitch + $gate}]
    rect poly [expr {$x - 0.46}] [expr {$g0 - 0.1}] [expr {$x - 0.13}] [expr {$g1 + 0.1}]
    for {set j 0} {$j < 14} {incr j} {
        set gy [expr {$y0 + $region + $j * $pitch}]
        rect poly [expr {$x - 0.46}] $gy [expr {$x + $sub_w + 0.13}] [expr {$gy + $gate}]
        set cy [expr {$gy + $gate / 2}]
        rect pc [expr {$x - 0.38}] [expr {$cy - 0.085}] [expr {$x - 0.21}] [expr {$cy + 0.085}]
    }
    rect li   [expr {$x - 0.38}] [expr {$g0 - 0.1}] [expr {$x - 0.21}] [expr {$g1 + 0.1}]
    rect mcon [expr {$x - 0.38}] [expr {$g0 - 0.1}] [expr {$x - 0.21}] [expr {$g1 + 0.1}]
    rect m1   [expr {$x - 0.425}] [expr {$g0 - 0.16}] [expr {$x - 0.165}] [expr {$g1 + 0.16}]

    # gate link from the last stage on metal 2, under the supply straps
    link $gate_from [expr {$x_s4 + 0.3}] $ly
    via1_at [expr {$x_s4 + 0.3}] $ly
    m2_track [expr {$x_s4 + 0.1}] [expr {$x - 0.095}] $ly
    via1_at [expr {$x - 0.295}] $ly

    # contact columns: VDRV and pad alternate, the even unit ends in pad twice
    for {set i 0} {$i <= 14} {incr i} {
        if {$kind eq "odd"} {
            set net [expr {$i % 2 == 0 ? "vdrv" : "pad"}]
        } else {
            set net [expr {($i % 2 == 0 && $i > 0 && $i < 14) ? "vdrv" : "pad"}]
        }
        set ry [expr {$y0 + $i * $pitch}]
        set cy0 [expr {$ry + 0.055}]
        set cy1 [expr {$ry + 0.225}]
        rect ndc  [expr {$x + 0.06}] $cy0 [expr {$x + $sub_w - 0.06}] $cy1
        rect li   [expr {$x - 0.02}] $cy0 [expr {$x + $sub_w + 0.02}] $cy1
        rect mcon [expr {$x + 0.06}] $cy0 [expr {$x + $sub_w - 0.06}] $cy1
        set run [expr {$net eq "vdrv" ? $vdrv_run : $pad_run}]
        set xa [expr {$x + [lindex $run 0]}]
        set xb [expr {$x + [lindex $run 1]}]
        rect m1   [expr {$x + 0.03}] [expr {$ry - 0.005}] [expr {max($xb, $x + $sub_w - 0.03)}] [expr {$ry + 0.285}]
        rect via1 [expr {$xa + 0.05}] [expr {$ry - 0.005}] [expr {$xb - 0.08}] [expr {$ry + 0.285}]
        if {$net eq "vdrv"} { incr vdrv_columns } else { incr pad_columns }
    }
}

# body ties of the sub-drivers under the vss strap, cut around the gate link
proc body_column {} {
    global strap_vss height ly
    lassign $strap_vss x0 x1
    rect psd [expr {$x0 + 0.2}] 0 [expr {$x1 - 0.2}] $height
    foreach dx {0.5 1.0 1.5} {
        rect psc [expr {$x0 + $dx - 0.085}] 0.155 [expr {$x0 + $dx + 0.085}] [expr {$height - 0.155}]
    }
    rect li   [expr {$x0 + 0.3}] 0.155 [expr {$x1 - 0.3}] [expr {$height - 0.155}]
    rect mcon [expr {$x0 + 0.3}] 0.6 [expr {$x1 - 0.3}] [expr {$height - 0.6}]
    rect m1   [expr {$x0 + 0.2}] 0 [expr {$x1 - 0.2}] $height
    foreach {ya yb} [list 0.7 [expr {$ly - 0.45}] [expr {$ly + 0.45}] [expr {$height - 0.7}]] {
        rect via1 [expr {$x0 + 0.25}] $ya [expr {$x1 - 0.25}] $yb
        rect m2   [expr {$x0 + 0.2}] [expr {$ya - 0.05}] [expr {$x1 - 0.2}] [expr {$yb + 0.05}]
        rect via2 [expr {$x0 + 0.3}] $ya [expr {$x1 - 0.3}] $yb
    }
}

# -----------------------------------------------------------------------------
# Code buffers
# -----------------------------------------------------------------------------
# Two inverters a bit, one finger for each unit of a bank. Each output climbs
# to a metal 3 line that runs down over the strips to the odd banks' tracks.

set code_height 4.3
set code_nb     0.9
set code_pb     2.7
set code_ly     1.7
set code_via    2.2

# returns {bit inverter drains gate} for each inverter drawn
proc code_row {bits x} {
    global nb pb height ly code_height code_nb code_pb code_ly
    set saved [list $nb $pb $height $ly]
    set nb $code_nb; set pb $code_pb; set height $code_height; set ly $code_ly
    set drawn {}
    foreach bit $bits {
        set nf [expr {1 << $bit}]
        set g1 [expr {$x + 0.14}]
        set d1 [inverter $x $nf 0.42 0.84 $ly]
        set x [expr {$x + [width_of $nf] + 0.5}]
        set g2 [expr {$x + 0.14}]
        link [lindex $d1 0] $g2 $ly
        set d2 [inverter $x $nf 0.42 0.84 $ly]
        link [lindex $d2 0] [lindex $d2 end] $ly
        set x [expr {$x + [width_of $nf] + 0.5}]
        lappend drawn [list $bit codeb $d1 $g1] [list $bit codet $d2 $g2]
    }
    rect nwell [expr {$::rail_x0 - 0.3}] [expr {$pb - 0.18}] [expr {$x + 0.3}] $height
    lassign $saved nb pb height ly
    return [list $drawn $x]
}

# -----------------------------------------------------------------------------
# Assembly
# -----------------------------------------------------------------------------

set vdrv_columns 0
set pad_columns  0
set H $height

# strips from the bottom: E0, O0 mirrored, O1, E1 mirrored
set strips [list \
    {E0 even a  ab 0 0} \
    {O0 odd  a  ab 2 1} \
    {O1 odd  bb b  2 0} \
    {E1 even b  bb 4 1}]
foreach entry $strips {
    lassign $entry name kind input dummy_input bases flip
    set base [expr {$bases * $H}]
    set last [strip $kind $input $dummy_input]
    set sub_x [expr {[lindex $strap_vss 1] + 0.8}]
    sub_driver $kind $sub_x $last
    body_column
}
set top [expr {4 * $H}]

# code rows above E1, the second one mirrored
set hc $code_height
set saved_height $height
set height $hc
set base $top
set flip 0
lassign [code_row {0 1 2 3} $x_left] row1 row1_end
vss_rail $rail_x0 [expr {[lindex $strap_vss 1] + 0.2}]
vdd_rail $rail_x0 [expr {[lindex $strap_vdd 1] + 0.1}]
rail_to_strap {*}$strap_vdd [expr {$hc - 0.48}]
rail_to_strap {*}$strap_vss 0

set base [expr {$top + 2 * $hc}]
set flip 1
set row2_x [expr {[lindex $strap_vss 0] - 0.5 - 2 * ([width_of 16] + 0.5)}]
lassign [code_row {4} $row2_x] row2 row2_end
vss_rail $rail_x0 [expr {[lindex $strap_vss 1] + 0.2}]
vdd_rail $rail_x0 [expr {[lindex $strap_vdd 1] + 0.1}]
rail_to_strap {*}$strap_vdd [expr {$hc - 0.48}]
rail_to_strap {*}$strap_vss 0
set height $saved_height
set block_top [expr {$top + 2 * $hc}]

# One metal 3 line a code output, at a drain column clear of the others. The
# lines run down over all four strips, so that every bank node sees the same
# lines overhead, although only the odd strips take a via.
set lines {}
set line_x_min [expr {[dict get $input_lines bb] + 0.8}]
foreach {row rows_base rows_flip} [list $row1 $top 0 $row2 [expr {$top + 2 * $hc}] 1] {
    foreach output $row {
        lassign $output bit kind drains gate
        set best ""
        set best_gap 0
        foreach d $drains {
            if {$d < $line_x_min || $d > $x_s4 - 0.3} continue
            set gap 1e9
            foreach line $lines { set gap [expr {min($gap, abs($d - [lindex $line 2]))}] }
            if {$gap > $best_gap} { set best $d; set best_gap $gap }
        }
        if {$best eq "" || $best_gap < 0.75} {
            error "no drain column of $kind$bit clears the other code lines"
        }
        set base $rows_base
        set flip $rows_flip
        via1_at $best $code_via
        via2_at $best $code_via
        lappend lines [list $bit $kind $best [Y $code_via]]
    }
}

foreach line $lines {
    lassign $line bit kind x y
    paint_box m3 [expr {$x - 0.2}] 0.3 [expr {$x + 0.2}] [expr {$y + 0.2}]
    set level [expr {$kind eq "codet" ? "t_track" : "u_track"}]
    foreach {bases flip} {2 1 2 0} {
        set base [expr {$bases * $H}]
        via2_at $x [$level $bit]
    }
}

# code inputs on the first inverter's gate landing
foreach output [concat $row1 $row2] {
    lassign $output bit kind drains gate
    if {$kind ne "codeb"} continue
    set base [expr {$bit == 4 ? $top + 2 * $hc : $top}]
    set flip [expr {$bit == 4}]
    set y [Y $code_ly]
    pin code$bit m1 [expr {$gate - 0.13}] [expr {$y - 0.2}] [expr {$gate + 0.13}] [expr {$y + 0.2}]
}

# input lines
foreach {net x} $input_lines {
    set half [dict get $input_half $net]
    set y0 [expr {$half * 2 * $H + 0.3}]
    set y1 [expr {($half + 1) * 2 * $H - 0.3}]
    paint_box m3 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
    pin $net m3 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
}

# supply straps
lassign $strap_vdd x0 x1
paint_box m3 $x0 0 $x1 $block_top
pin vdd m3 $x0 0 $x1 $block_top
lassign $strap_vss x0 x1
paint_box m3 $x0 0 $x1 $block_top
pin vss m3 $x0 0 $x1 $block_top
lassign $strap_vgl x0 x1
paint_box m3 $x0 0 $x1 $top
pin vgl m3 $x0 0 $x1 $top

foreach {net run} [list vdrv $vdrv_run pad $pad_run] {
    set x0 [expr {$sub_x + [lindex $run 0]}]
    set x1 [expr {$sub_x + [lindex $run 1]}]
    paint_box m2   $x0 0 $x1 $top
    paint_box via2 [expr {$x0 + 0.1}] 0.1 [expr {$x1 - 0.1}] [expr {$top - 0.1}]
    paint_box m3   $x0 0 $x1 $top
    pin $net m3 $x0 0 $x1 $top
}

# -----------------------------------------------------------------------------
# Design rules
# -----------------------------------------------------------------------------

select top cell
drc style drc(full)
drc on
drc check
drc catchup
set drc_errors [drc list count total]
puts "drc: $drc_errors"
if {$drc_errors > 0} {
    foreach {why boxes} [drc listall why] { puts "  $why: [llength $boxes] at [lindex $boxes 0]" }
}
drc off


gds write $out/tx_driver.gds

# -----------------------------------------------------------------------------
# Strap and contact resistance
# -----------------------------------------------------------------------------
# Extraction here is capacitance only, so the series resistance of the VDRV,
# pad, ground and VGL nets is counted from the drawing: metal as squares at
# the kit's sheet resistance, and mcon, via1 and via2 by count. It runs from
# the li over the devices' diffusion contacts (or the body taps) to the metal
# 3 straps, which are the pins. The licons of the sub-drivers' and the
# pull-downs' columns are counted apart, as the contact resistance of the
# devices themselves. A metal run into a via row counts to the row's start
# plus a third of its length.

set tech [open $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech]
set text [read $tech]
close $tech
proc kit_value {pattern} {
    global text
    if {![regexp -line $pattern $text -> milliohm]} { error "no '$pattern' in the kit's Magic technology file" }
    return [expr {$milliohm / 1000.0}]
}
set r_m1    [kit_value {^\s*resist\s+\(allm1\)/metal1\s+(\d+)}]
set r_licon [kit_value {^\s*contact\s+ndc,nsc\s+(\d+)}]
set r_mcon  [kit_value {^\s*contact\s+mcon\s+(\d+)}]
set r_via1  [kit_value {^\s*contact\s+m2c\s+(\d+)}]
set r_via2  [kit_value {^\s*contact\s+m3c\s+(\d+)}]
set r_m2    [kit_value {^\s*resist\s+\(allm2\)/metal2\s+(\d+)}]
set r_pdc   [kit_value {^\s*contact\s+pdc,psc\s+(\d+)}]

# cuts in a row, as Magic's squares-grid places them
proc cuts {length border size space} {
    return [expr {int(floor(($length - 2 * $border + $space) / ($size + $space) + 1e-9))}]
}

set column_long [expr {$sub_w - 0.12}]
set mcons   [expr {[cuts $column_long 0 0.17 0.19] * [cuts 0.17 0 0.17 0.19]}]
set licons  [expr {[cuts $column_long 0 0.17 0.17] * [cuts 0.17 0 0.17 0.17]}]

proc column_ohm {run} {
    global sub_w r_m1 r_mcon r_via1 mcons
    lassign $run x0 x1
    set row [expr {$x1 - $x0 - 0.13}]
    set length [expr {max(0.0, $x0 + 0.05 - $sub_w / 2) + $row / 3}]
    set vias [expr {[cuts $row 0.055 0.15 0.17] * [cuts 0.29 0.055 0.15 0.17]}]
    return [expr {$r_mcon / $mcons + $r_m1 * $length / 0.29 + $r_via1 / $vias}]
}

proc strap_ohm {run columns} {
    global top r_via2
    lassign $run x0 x1
    set vias [expr {[cuts [expr {$x1 - $x0 - 0.2}] 0.04 0.2 0.2] * [cuts [expr {$top - 0.2}] 0.04 0.2 0.2]}]
    return [expr {[column_ohm $run] / $columns + $r_via2 / $vias}]
}

set vdrv_ohm [strap_ohm $vdrv_run $vdrv_columns]
set pad_ohm  [strap_ohm $pad_run $pad_columns]
set vdrv_contact_ohm [expr {$r_licon / ($licons * $vdrv_columns)}]
set pad_contact_ohm  [expr {$r_licon / ($licons * $pad_columns)}]

# body ties: four columns under the vss strap
lassign $strap_vss x0 x1
set across [expr {$x1 - $x0}]
set tie_mcons [expr {[cuts [expr {$across - 0.6}] 0 0.17 0.19] * [cuts [expr {$height - 1.2}] 0 0.17 0.19]}]
set tie_via1 0
set tie_via2 0
foreach {ya yb} [list 0.7 [expr {$ly - 0.45}] [expr {$ly + 0.45}] [expr {$height - 0.7}]] {
    incr tie_via1 [expr {[cuts [expr {$across - 0.5}] 0.055 0.15 0.17] * [cuts [expr {$yb - $ya}] 0.055 0.15 0.17]}]
    incr tie_via2 [expr {[cuts [expr {$across - 0.6}] 0.04 0.2 0.2] * [cuts [expr {$yb - $ya}] 0.04 0.2 0.2]}]
}
set vss_ohm [expr {($r_mcon / $tie_mcons + $r_via1 / $tie_via1 + $r_via2 / $tie_via2) / 4}]

# VGL: one strip's pull-down, from the li over its drain contacts through the
# columns and the bus under them to the via field under the strap. The
# pull-downs conduct one or two at a time, on an edge, so one strip's path is
# the figure and the resistor in the decks, pessimistic when two conduct.
set vgl_columns [llength $vgl_columns_x]
set vgl_long    [expr {$pd_w - 0.12}]
set vgl_mcons   [cuts $vgl_long 0 0.17 0.19]
set vgl_licons  [cuts $vgl_long 0 0.17 0.17]
lassign $vgl_bus y0 y1
set vgl_drop    [expr {$pd_bottom - ($y0 + $y1) / 2 + $pd_w / 3}]
set vgl_column_ohm [expr {$r_mcon / $vgl_mcons + $r_m1 * $vgl_drop / 0.26}]
lassign $strap_vgl x0 x1
set vgl_run     [expr {$x0 - [lindex $vgl_columns_x end] + ([lindex $vgl_columns_x end] - [lindex $vgl_columns_x 0]) / 3}]
set pad_tall    [expr {[lindex $vgl_pad 1] - [lindex $vgl_pad 0] - 0.2}]
set vgl_via1    [expr {[cuts [expr {$x1 - $x0 - 0.1}] 0.055 0.15 0.17] * [cuts $pad_tall 0.055 0.15 0.17]}]
set vgl_via2    [expr {[cuts [expr {$x1 - $x0 - 0.2}] 0.04 0.2 0.2] * [cuts $pad_tall 0.04 0.2 0.2]}]
set vgl_ohm [expr {$vgl_column_ohm / $vgl_columns + $r_m1 * $vgl_run / ($y1 - $y0) + $r_via1 / $vgl_via1 + $r_via2 / $vgl_via2}]
set vgl_contact_ohm [expr {$r_pdc / ($vgl_licons * $vgl_columns)}]

set figures [open $out/straps.txt w]
foreach {name value} [list \
        vdrv_strap_ohm $vdrv_ohm vss_strap_ohm $vss_ohm pad_strap_ohm $pad_ohm \
        vgl_strap_ohm $vgl_ohm vdrv_contact_ohm $vdrv_contact_ohm \
        pad_contact_ohm $pad_contact_ohm vgl_contact_ohm $vgl_contact_ohm \
        vdrv_columns $vdrv_columns pad_columns $pad_columns vgl_columns $vgl_columns \
        drc_errors $drc_errors] {
    puts $figures [format "%-18s = %.4g" $name $value]
    puts [format "layout %-18s = %.4g" $name $value]
}
close $figures

# -----------------------------------------------------------------------------
# Series resistance for the decks
# -----------------------------------------------------------------------------

set deck [open $out/tx_driver_straps.spice w]
puts $deck "* ============================================================================="
puts $deck "* tx_driver_straps.spice -- drawn driver with its strap resistance"
puts $deck "* ============================================================================="
puts $deck "* Written by layout/tx_driver.tcl from the drawing; do not edit. The VDRV and"
puts $deck "* pad resistors hold the straps and the sub-drivers' diffusion contacts, and"
puts $deck "* the VGL resistor one pull-down's path and drain contacts."
puts $deck ""
puts $deck ".subckt tx_driver_straps a ab b bb code4 code3 code2 code1 code0 pad vdrv vgl vdd vss"
puts $deck [format "Rvdrv   vdrv      vdrv_cell  %.4f" [expr {$vdrv_ohm + $vdrv_contact_ohm}]]
puts $deck [format "Rvgl    vgl       vgl_cell   %.4f" [expr {$vgl_ohm + $vgl_contact_ohm}]]
puts $deck [format "Rvss    vss       vss_cell   %.4f" $vss_ohm]
puts $deck [format "Rpad    pad_cell  pad        %.4f" [expr {$pad_ohm + $pad_contact_ohm}]]
puts $deck "Xcell   a ab b bb code4 code3 code2 code1 code0 pad_cell vdrv_cell vgl_cell vdd vss_cell  tx_driver"
puts $deck ".ends tx_driver_straps"
close $deck

quit -noprompt
