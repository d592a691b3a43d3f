# ============================================================================
# bank.tcl      drawn 5-bit switched capacitor bank
# ============================================================================

set output [expr {[info exists env(BANK_GDS)] ? $env(BANK_GDS) : "build/layout/bank.gds"}]

# ----------------------------------------------------------------------------
# Helpers (all lengths in um)
# ----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {cell x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# ----------------------------------------------------------------------------
# Devices from the kit's generators
# ----------------------------------------------------------------------------

set cap    [magic::gencell_makecell sg13g2::cap_cmim w 5.3 l 5.3]
# Source and drain strips stay on metal1 alone (viasrc and viadrn 0). The
# generator's metal2 straps doubled the finger-to-finger capacitance between
# node_p and node_n, which loads every unit in its off state.
set switch [magic::gencell_makecell sg13g2::sg13_lv_nmos w 3 l 0.13 nf 4 \
                conn_gates 1 botc 0 full_metal 0 viasrc 0 viadrn 0]
set pull   [magic::gencell_makecell sg13g2::sg13_lv_nmos w 2 l 0.13 nf 2 \
                conn_gates 1 botc 0 full_metal 0 viasrc 0 viadrn 0]
set leak   [magic::gencell_makecell sg13g2::rhigh w 0.5 l 9 bar 0 guard 0]
set via12  [magic::gencell_makecell sg13g2::via metalbot metal1 metaltop metal2]
set via13  [magic::gencell_makecell sg13g2::via metalbot metal1 metaltop metal3]
set via23  [magic::gencell_makecell sg13g2::via metalbot metal2 metaltop metal3]
set via35  [magic::gencell_makecell sg13g2::via metalbot metal3 metaltop metal5]

# ----------------------------------------------------------------------------
# Unit cell, 15.0 x 16.3 um
# ----------------------------------------------------------------------------
# Each 100 k leak resistor is drawn as four 9 um rhigh segments in series,
# which LVS merges into the schematic's single 36 um device. The p half is the
# mirror of the n half except for the switch, whose three drains face node_p
# and two sources node_n.

set width   15.0
set height  16.3
set mid     [expr {$width / 2}]

set res_y   5.4
set res_end 4.78
set rail_lo 10.8
set rail_hi 11.2
set pull_y  13.195
set sw_y    13.695
set bar_n   12.6
set bar_p   13.3
set bit_lo  15.75
set bit_hi  16.05
set cap_y   11.0

cellname create bank_unit
load bank_unit

# leak resistors, node end first
set p_legs {5.3 3.9 2.5 1.1}
set n_legs {9.7 11.1 12.5 13.9}
foreach legs [list $p_legs $n_legs] {
    foreach x $legs {
        place $leak $x $res_y
    }
    set bottom [expr {$res_y - $res_end}]
    set top    [expr {$res_y + $res_end}]
    foreach {a b y} [list [lindex $legs 0] [lindex $legs 1] $bottom \
                          [lindex $legs 1] [lindex $legs 2] $top \
                          [lindex $legs 2] [lindex $legs 3] $bottom] {
        set x1 [expr {min($a, $b) - 0.23}]
        set x2 [expr {max($a, $b) + 0.23}]
        rect metal1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
    }
    # The generator's metal2 pads at the heads are under the minimum area.
    foreach x $legs {
        foreach y [list $bottom $top] {
            rect metal2 [expr {$x - 0.18}] [expr {$y - 0.3}] [expr {$x + 0.18}] [expr {$y + 0.3}]
        }
    }
    set x [lindex $legs 3]
    rect metal1 [expr {$x - 0.13}] [expr {$top - 0.1}] [expr {$x + 0.13}] $rail_hi
}

# vss rail and substrate tap
rect metal1 0 $rail_lo $width $rail_hi
rect psd [expr {$mid - 0.4}] [expr {$rail_lo - 0.1}] [expr {$mid + 0.4}] [expr {$rail_hi + 0.1}]
rect psc [expr {$mid - 0.15}] [expr {$rail_lo + 0.05}] [expr {$mid + 0.15}] [expr {$rail_hi - 0.05}]

# switch and pull-downs
place $pull   3.5  $pull_y
place $switch $mid $sw_y
place $pull   11.5 $pull_y

# pull-down sources to the rail
foreach x {3.5 11.5} {
    rect metal1 [expr {$x - 0.13}] [expr {$rail_lo + 0.1}] [expr {$x + 0.13}] [expr {$pull_y - 0.9}]
}

# node_p and node_n bars on metal3
rect metal3 2.85 [expr {$bar_p - 0.15}] 8.65 [expr {$bar_p + 0.15}]
rect metal3 6.85 [expr {$bar_n - 0.15}] 12.15 [expr {$bar_n + 0.15}]
foreach x {2.99 4.01 6.48 7.5 8.52} {
    place $via13 $x $bar_p
}
foreach x {6.99 8.01 10.99 12.01} {
    place $via13 $x $bar_n
}

# node drops to the resistor ends and to the bottom plates
# Via4 must stay 0.81 um from the MIM (MIM.i), so each plate gets a metal5
# tab above its capacitor to land on.
set top [expr {$res_y + $res_end}]
set plate_y 14.6
foreach x {5.3 9.7} {
    place $via23 $x $top
    place $via35 $x $plate_y
    rect metal5 [expr {$x - 0.2}] 14.0 [expr {$x + 0.2}] [expr {$plate_y + 0.2}]
    rect metal3 [expr {$x - 0.1}] [expr {$top - 0.1}] [expr {$x + 0.1}] [expr {$plate_y + 0.1}]
}

# gates to the bit line
rect metal1 0.3 $bit_lo [expr {$width - 0.3}] $bit_hi
foreach x {3.5 11.5} {
    rect metal1 [expr {$x - 0.15}] [expr {$pull_y + 1.1}] [expr {$x + 0.15}] $bit_hi
}
rect metal1 [expr {$mid - 0.15}] [expr {$sw_y + 1.6}] [expr {$mid + 0.15}] $bit_hi

# capacitors, top plates to the tank strips
place $cap 3.75  $cap_y
place $cap 11.25 $cap_y

# ----------------------------------------------------------------------------
# Array: 8 rows of 4 units, bit 4 at the bottom
# ----------------------------------------------------------------------------

set rows {
    {4 4 4 4}
    {4 4 4 4}
    {4 4 4 4}
    {4 4 4 4}
    {3 3 3 3}
    {3 3 3 3}
    {2 2 2 2}
    {1 1 0 -}
}
set columns 4
set array_w [expr {$columns * $width}]
set array_h [expr {[llength $rows] * $height}]

# bit buses on metal2 at the left, vss on metal1 beyond them
set bus_x   {b0 -3.4 b1 -2.8 b2 -2.2 b3 -1.6 b4 -1.0}
set vss_x   -4.5
set bus_lo  -5.0

cellname create bank
load bank

set row 0
foreach bits $rows {
    set y0 [expr {$row * $height}]
    set column 0
    set previous ""
    foreach bit $bits {
        set x0 [expr {$column * $width}]
        if {$bit ne "-"} {
            place bank_unit $x0 $y0
            if {$bit eq $previous} {
                rect metal1 [expr {$x0 - 0.4}] [expr {$y0 + $bit_lo}] [expr {$x0 + 0.4}] [expr {$y0 + $bit_hi}]
            }
        }
        set previous $bit
        incr column
    }

    # vss rail out to the vss bus
    rect metal1 [expr {$vss_x - 0.3}] [expr {$y0 + $rail_lo}] 0.1 [expr {$y0 + $rail_hi}]

    # bit line out to its bus: the first unit's on metal1, another bit's on
    # metal3 along the row's upper edge, clear of the first bit's line
    set first [lindex $bits 0]
    set x [dict get $bus_x b$first]
    rect metal1 [expr {$x - 0.15}] [expr {$y0 + $bit_lo}] 0.4 [expr {$y0 + $bit_hi}]
    place $via12 $x [expr {$y0 + ($bit_lo + $bit_hi) / 2}]
    set column 0
    foreach bit $bits {
        if {$bit ne "-" && $bit ne $first} {
            set xu [expr {$column * $width + $mid}]
            set yb [expr {$y0 + $height}]
            set x [dict get $bus_x b$bit]
            rect metal1 [expr {$xu - 0.15}] [expr {$y0 + $bit_lo}] [expr {$xu + 0.15}] [expr {$yb + 0.1}]
            place $via13 $xu $yb
            place $via23 $x $yb
            rect metal3 [expr {$x - 0.15}] [expr {$yb - 0.15}] [expr {$xu + 0.15}] [expr {$yb + 0.15}]
            set first $bit
        }
        incr column
    }
    incr row
}

foreach {name x} $bus_x {
    rect metal2 [expr {$x - 0.15}] $bus_lo [expr {$x + 0.15}] [expr {$array_h - 0.1}]
    pin $name metal2 [expr {$x - 0.15}] $bus_lo [expr {$x + 0.15}] [expr {$bus_lo + 0.3}]
}
rect metal1 [expr {$vss_x - 0.3}] $bus_lo [expr {$vss_x + 0.3}] [expr {$array_h - 0.1}]
pin vss metal1 [expr {$vss_x - 0.3}] $bus_lo [expr {$vss_x + 0.3}] [expr {$bus_lo + 0.6}]

# ----------------------------------------------------------------------------
# outp and outn on TopMetal1
# ----------------------------------------------------------------------------
# The outp strips rise from the lowest capacitor to a bus above the array and
# the outn strips fall from the highest to a bus the same distance below the
# lowest, so both sides carry the same wire.

set cap_lo  [expr {$cap_y - 3.25}]
set cap_hi  [expr {([llength $rows] - 1) * $height + $cap_y + 3.25}]
set gap     3.05
set outp_lo [expr {$cap_hi + $gap}]
set outn_hi [expr {$cap_lo - $gap}]

for {set column 0} {$column < $columns} {incr column} {
    set xp [expr {$column * $width + 3.75}]
    set xn [expr {$column * $width + 11.25}]
    rect metal6 [expr {$xp - 1.0}] $cap_lo [expr {$xp + 1.0}] [expr {$outp_lo + 2.0}]
    rect metal6 [expr {$xn - 1.0}] [expr {$outn_hi - 2.0}] [expr {$xn + 1.0}] $cap_hi
}
rect metal6 2.75 $outp_lo [expr {$array_w - 2.75}] [expr {$outp_lo + 2.0}]
rect metal6 2.75 [expr {$outn_hi - 2.0}] [expr {$array_w - 2.75}] $outn_hi
pin outp metal6 2.75 $outp_lo 4.75 [expr {$outp_lo + 2.0}]
pin outn metal6 2.75 [expr {$outn_hi - 2.0}] 4.75 $outn_hi

# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------

select top cell
puts "bank: [box width] um x [box height] um"
drc catchup
puts "bank: magic drc [drc listall count total]"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
