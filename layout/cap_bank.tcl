# ============================================================================
# cap_bank.tcl    Layout of the 5-bit MIM trim bank
# ============================================================================

# ----------------------------------------------------------------------------
# Drawing helpers (um)
# ----------------------------------------------------------------------------

proc um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Stacked vias from metal $low up to metal $high, centred on (x, y)
proc stack {x y low high} {
    set cuts  {0 via1 via2 via3 via4}
    set sizes {0 0.3  0.3  0.4  1.2}
    for {set level $low} {$level <= $high} {incr level} {
        set pad [expr {$level == 5 || ($level == 4 && $high == 5) ? 1.6 : 0.6}]
        centred m$level $x $y $pad $pad
    }
    for {set level $low} {$level < $high} {incr level} {
        set size [lindex $sizes $level]
        centred [lindex $cuts $level] $x $y $size $size
    }
}

proc place {cell x y} {
    box position [um $x] [um $y]
    getcell $cell child 0 0
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

proc device {type args} {
    return [magic::gencell_makecell sky130::$type {*}$args]
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

set slice_pitch 43.0
set rail_vss    {0.4 1.4}
set rail_vdd    {1.8 2.8}
set rail_bias   {3.2 4.2}
set row_y       8.0
set line_b      {11.0 11.5}
set line_bb     {11.9 12.4}
set line_bd     {12.8 13.3}
set line_d      {13.7 14.2}
set line_g      {15.3 15.8}
set pad_bottom  17.6

# buses under the array, VSS lowest
set bus_nets    {VSS DH D0 D1 D2 D3 D4}
set bus_base    44.0
set bus_pitch   1.3
set bus_width   0.8

# unit array: capacitor centres, columns and rows 0 to 7 with the ring
set array_x     48.0
set array_y     64.5
set pitch_x     24.0
set pitch_y     23.0

# segments of the long res_high_po, as in the schematic
set gate_segment 39.26
set bias_segment 34.85

proc bus_y {net} {
    global bus_nets bus_base bus_pitch bus_width
    set index [lsearch $bus_nets $net]
    return [expr {$bus_base + $index * $bus_pitch + $bus_width / 2.0}]
}

# ----------------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------------

load cap_bank -silent
box values 0 0 0 0

set unit_cell  [device sky130_fd_pr__cap_mim_m3_1 w 20 l 20]
set half_cell  [device sky130_fd_pr__cap_mim_m3_1 w 20 l 10]
set nfet_cell  [device sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 botc 0]
set pfet_cell  [device sky130_fd_pr__pfet_01v8 w 1.0 l 0.15 nf 1 botc 0]
set tied_pfet  [device sky130_fd_pr__pfet_01v8 w 1.0 l 0.15 nf 1 botc 0 viagr 100]
set bias_cell  [device sky130_fd_pr__nfet_01v8 w 0.42 l 0.5 nf 1 botc 0]
set gate_res   [device sky130_fd_pr__res_high_po_0p35 w 0.35 l $gate_segment nx 4]
set bias_res   [device sky130_fd_pr__res_high_po_0p35 w 0.35 l $bias_segment nx 6]

set slices {
    B0   D0 20 1  15.3
    B1   D1 20 2  14.8
    B2   D2 20 4  13.8
    B3   D3 20 8  11.4
    B4   D4 20 16 3.2
    HALF DH 10 1  15.6
}
foreach {port net width fingers pad} $slices {
    set switch_cell($port) [device sky130_fd_pr__nfet_01v8 w $width l 0.15 nf $fingers viagr 100]
    set pad_cell($port)    [device sky130_fd_pr__cap_mim_m3_1 w $pad l $pad]
}

load cap_bank
box values 0 0 0 0

# ----------------------------------------------------------------------------
# Series resistor: segments joined alternately at top and bottom
# ----------------------------------------------------------------------------
# Returns the bottom pad centres of the two ends.

proc series_resistor {cell segments length x bottom} {
    set centre [expr {$bottom + $length / 2.0 + 2.91}]
    place $cell $x $centre
    set first [expr {$x - ($segments - 1) * 0.415}]
    set top_pad    [expr {$centre + $length / 2.0 + 1.0}]
    set bottom_pad [expr {$centre - $length / 2.0 - 1.0}]
    for {set seg 0} {$seg < $segments - 1} {incr seg} {
        set left  [expr {$first + $seg * 0.83}]
        set right [expr {$left + 0.83}]
        set y [expr {$seg % 2 == 0 ? $top_pad : $bottom_pad}]
        rect m1 [expr {$left - 0.125}] [expr {$y - 0.9}] [expr {$right + 0.125}] [expr {$y + 0.9}]
    }
    set last [expr {$first + ($segments - 1) * 0.83}]
    return [list $first $last $bottom_pad]
}

# Via from a generator's m1 terminal to an m2 run ending at y_end
proc riser {x y y_end} {
    centred via1 $x $y 0.3 0.4
    if {$y_end > $y} {
        rect m2 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] $y_end
    } else {
        rect m2 [expr {$x - 0.15}] $y_end [expr {$x + 0.15}] [expr {$y + 0.2}]
    }
}

# m2 run onto an m3 line or rail
proc drop {x line} {
    set y [expr {([lindex $line 0] + [lindex $line 1]) / 2.0}]
    centred m2 $x $y 0.3 0.5
    centred via2 $x $y 0.3 0.3
}

proc line {span x1 x2} {
    rect m3 $x1 [lindex $span 0] $x2 [lindex $span 1]
}

# ----------------------------------------------------------------------------
# Bit slice: drivers, gate RC, bias switch, main switch
# ----------------------------------------------------------------------------

proc slice {origin port net width fingers pad} {
    global nfet_cell pfet_cell tied_pfet bias_cell gate_res gate_segment
    global rail_vss rail_vdd rail_bias row_y line_b line_bb line_bd line_d line_g
    global pad_bottom switch_cell pad_cell

    # gate resistor, BD at the first segment and G at the last
    set ends [series_resistor $gate_res 4 $gate_segment [expr {$origin + 2.75}] 5.5]
    set res_bd [lindex $ends 0]
    set res_g  [lindex $ends 1]
    set res_y  [lindex $ends 2]
    riser $res_bd $res_y [lindex $line_bd 1]
    drop  $res_bd $line_bd
    riser $res_g $res_y [lindex $line_g 1]
    drop  $res_g $line_g

    # drivers and bias switch in one row: XIBN XIB XID XIDN XBS
    set x1 [expr {$origin + 7.0}]
    set x2 [expr {$origin + 9.8}]
    set x3 [expr {$origin + 11.38}]
    set x4 [expr {$origin + 14.18}]
    set x5 [expr {$origin + 16.98}]
    # without the bottom gate contact the generator centres the device
    # lower, so each is raised to keep its diffusion on the row
    place $nfet_cell $x1 [expr {$row_y + 0.155}]
    place $pfet_cell $x2 [expr {$row_y + 0.18}]
    place $tied_pfet $x3 [expr {$row_y + 0.18}]
    place $nfet_cell $x4 [expr {$row_y + 0.155}]
    place $bias_cell $x5 [expr {$row_y + 0.155}]

    # gates, jogged left above the ring
    foreach {x reach pad_y line} [list $x1 0.8 0.4 $line_b $x2 0.8 0.75 $line_b $x3 0.8 0.75 $line_bb \
                                       $x4 0.8 0.4 $line_bb $x5 1.0 0.4 $line_bb] {
        set jog [expr {$row_y + 1.75}]
        rect m1 [expr {$x - 0.145}] [expr {$row_y + $pad_y}] [expr {$x + 0.145}] [expr {$jog + 0.2}]
        rect m1 [expr {$x - $reach - 0.15}] [expr {$jog - 0.2}] [expr {$x + 0.145}] [expr {$jog + 0.2}]
        riser [expr {$x - $reach}] $jog [lindex $line 1]
        drop  [expr {$x - $reach}] $line
    }

    # sources down to the rails, drains up to the lines
    foreach {x offset source drain} [list $x1 0.22 $rail_vss $line_bb $x2 0.22 $rail_vdd $line_bb \
                                          $x3 0.22 $rail_vdd $line_bd $x4 0.22 $rail_vss $line_bd \
                                          $x5 0.395 $rail_bias $line_d] {
        set left  [expr {$x - $offset}]
        set right [expr {$x + $offset}]
        riser $left $row_y [lindex $source 0]
        drop  $left $source
        riser $right $row_y [lindex $drain 1]
        drop  $right $drain
    }

    # n-well tap of both PMOS
    riser [expr {$x3 + 0.79}] [expr {$row_y - 0.6}] [lindex $rail_vdd 0]
    drop  [expr {$x3 + 0.79}] $rail_vdd

    # input pin
    set pin_x [expr {$origin + 5.6}]
    pin $port m2 [expr {$pin_x - 0.15}] 0 [expr {$pin_x + 0.15}] [lindex $line_b 1]
    drop $pin_x $line_b

    # lines
    set x_d [expr {$origin + 18.3}]
    line $line_b  [expr {$pin_x - 0.35}] [expr {$x2 - 0.45}]
    line $line_bb $x1 [expr {$x5 - 0.7}]
    line $line_bd [expr {$res_bd - 0.35}] [expr {$x4 + 0.52}]
    line $line_d  [expr {$x5 + 0.095}] [expr {$x_d + 0.35}]

    # main switch
    set outer [expr {$fingers == 1 ? 0.22 : $fingers * 0.24}]
    set xs [expr {$x_d + 2.4 + $outer}]
    set ys [expr {19.0 + $width / 2.0}]
    set top    [expr {$ys + $width / 2.0}]
    set bottom [expr {$ys - $width / 2.0}]
    place $switch_cell($port) $xs $ys

    set strips {}
    if {$fingers == 1} {
        set strips [list [expr {$xs - 0.22}] [expr {$xs + 0.22}]]
    } else {
        for {set i 0} {$i <= $fingers} {incr i} {
            lappend strips [expr {$xs + ($i - $fingers / 2.0) * 0.48}]
        }
    }
    set drains {}
    set index 0
    foreach x $strips {
        if {[incr index] % 2 == 0} {
            lappend drains $x
            centred via1 $x [expr {$top - 1.0}] 0.3 0.4
        } else {
            centred via1 $x [expr {$bottom + 1.0}] 0.3 0.4
        }
    }

    # drain bar, reached from the bias switch on the left
    set d_right [expr {[lindex $drains end] + 0.15}]
    if {$fingers == 1} {set d_right [expr {$xs + 0.6}]}
    rect m2 [expr {$x_d - 0.15}] [expr {$top - 1.3}] $d_right [expr {$top - 0.7}]
    rect m2 [expr {$x_d - 0.15}] [lindex $line_d 0] [expr {$x_d + 0.15}] [expr {$top - 0.7}]
    drop $x_d $line_d

    # source bar and ring tap, up to the VSS bus
    set x_s [expr {$xs + $outer + 1.3}]
    rect m2 [expr {[lindex $strips 0] - 0.15}] [expr {$bottom + 0.7}] [expr {$x_s + 0.2}] [expr {$bottom + 1.3}]
    centred via1 [expr {$xs + $outer + 0.57}] [expr {$bottom + 1.0}] 0.3 0.4
    rect m2 [expr {$x_s - 0.2}] [expr {$bottom + 0.7}] [expr {$x_s + 0.2}] [bus_y VSS]
    stack $x_s [bus_y VSS] 2 3

    # gate comb: bars over the poly contacts, joined on the left
    set c_left  [expr {$xs - $outer - 1.55}]
    set c_right [expr {$xs - $outer - 0.95}]
    set pad_right [expr {$xs + ($fingers == 1 ? 0 : $outer - 0.24) + 0.145}]
    rect m1 $c_left [expr {$top + 0.16}] $pad_right [expr {$top + 0.56}]
    rect m1 $c_left [expr {$bottom - 0.56}] $pad_right [expr {$bottom - 0.16}]
    rect m1 $c_left [expr {$bottom - 1.11}] $c_right [expr {$top + 0.56}]

    # gate node: comb, G line and pad top plate
    set gx [expr {($c_left + $c_right) / 2.0}]
    set gy [expr {$bottom - 0.81}]
    stack $gx $gy 1 4
    rect m3 [expr {$gx - 0.3}] [lindex $line_g 0] [expr {$gx + 0.3}] $gy
    line $line_g [expr {$res_g - 0.35}] [expr {$gx + 0.3}]

    set cap_left [expr {$xs + $outer + 2.2}]
    set xp [expr {$cap_left + $pad / 2.0 + 0.73}]
    set yp [expr {$pad_bottom + $pad / 2.0}]
    place $pad_cell($port) $xp $yp
    rect m4 $gx [expr {$gy - 0.3}] [expr {$cap_left + 0.6}] [expr {$gy + 0.3}]

    # pad bottom plate to the VSS bus
    rect m3 [expr {$cap_left - 0.2}] [expr {$yp + $pad / 2.0}] \
        [expr {$cap_left + $pad + 0.2}] [expr {[bus_y VSS] + 0.4}]

    # drain up to its bus in m4
    set dx [expr {$fingers == 1 ? $xs + 0.3 : $xs}]
    set dy [expr {$top - 1.0}]
    stack $dx $dy 2 4
    rect m4 [expr {$dx - 0.3}] $dy [expr {$dx + 0.3}] [bus_y $net]
    stack $dx [bus_y $net] 3 4

    # slice VSS: bottom rail to the VSS bus
    set x_vss [expr {$origin + 0.3}]
    rect m2 [expr {$x_vss - 0.2}] [lindex $rail_vss 0] [expr {$x_vss + 0.2}] [bus_y VSS]
    drop $x_vss $rail_vss
    stack $x_vss [bus_y VSS] 2 3
}

# ----------------------------------------------------------------------------
# Switch slices
# ----------------------------------------------------------------------------

set index 0
foreach {port net width fingers pad} $slices {
    slice [expr {$index * $slice_pitch}] $port $net $width $fingers $pad
    incr index
}

# ----------------------------------------------------------------------------
# Bias resistor and rails
# ----------------------------------------------------------------------------

set rb_x [expr {6 * $slice_pitch + 3.5}]
set ends [series_resistor $bias_res 6 $bias_segment $rb_x 5.5]
riser [lindex $ends 0] [lindex $ends 2] [lindex $rail_bias 0]
drop  [lindex $ends 0] $rail_bias
riser [lindex $ends 1] [lindex $ends 2] 0
pin VMID m2 [expr {[lindex $ends 1] - 0.15}] 0 [expr {[lindex $ends 1] + 0.15}] 1.0

set rail_end [expr {$rb_x - 1.5}]
pin VSS m3 0 [lindex $rail_vss 0] $rail_end [lindex $rail_vss 1]
pin VDD m3 0 [lindex $rail_vdd 0] $rail_end [lindex $rail_vdd 1]
line $rail_bias 0 $rail_end

set bus_end [expr {$rb_x + 4.0}]
foreach net $bus_nets {
    set y [bus_y $net]
    rect m3 0 [expr {$y - $bus_width / 2.0}] $bus_end [expr {$y + $bus_width / 2.0}]
}

# ----------------------------------------------------------------------------
# Unit array
# ----------------------------------------------------------------------------
# Core of 6 x 6 inside a ring of dummies. Each bit is point-symmetric about
# the centre; the LSB and the half unit share the central four sites with
# bit 1. Core rows are listed from the bottom.

set core {
    X  D4 D4 D4 D4 X
    D4 D2 D3 D3 D2 D4
    D4 D3 D0 D1 D3 D4
    D4 D3 D1 DH D3 D4
    D4 D2 D3 D3 D2 D4
    X  D4 D4 D4 D4 X
}
set track_offset {D4 -9.0 D3 -6.0 D2 -3.0 D1 0.0 D0 3.0 DH 6.0 VSS 9.0}

array set reach {}
for {set row 0} {$row < 8} {incr row} {
    for {set column 0} {$column < 8} {incr column} {
        set net VSS
        if {$row > 0 && $row < 7 && $column > 0 && $column < 7} {
            set net [lindex $core [expr {($row - 1) * 6 + $column - 1}]]
            if {$net eq "X"} {set net VSS}
        }
        set cx [expr {$array_x + $column * $pitch_x}]
        set cy [expr {$array_y + $row * $pitch_y}]
        set half_height [expr {$net eq "DH" ? 5.0 : 10.0}]
        place [expr {$net eq "DH" ? $half_cell : $unit_cell}] [expr {$cx + 0.73}] $cy

        # bottom plate ledge for the via to its track
        set ledge [expr {$cy - $half_height - 0.9}]
        rect m3 [expr {$cx - 10.2}] $ledge [expr {$cx + 10.2}] [expr {$cy - $half_height}]
        set tx [expr {$cx + [dict get $track_offset $net]}]
        set vy [expr {$ledge + 0.3}]
        centred m2 $tx $vy 0.4 0.6
        centred via2 $tx $vy 0.3 0.3
        set key $column,$net
        if {![info exists reach($key)] || $reach($key) < $vy} {set reach($key) $vy}

        if {$net eq "VSS"} {
            # dummy: top plate tied to the bottom plate
            rect m4 [expr {$cx + 9.5}] [expr {$cy - 1.0}] [expr {$cx + 11.4}] [expr {$cy + 1.0}]
        } else {
            foreach dx {-4.0 4.0} {
                stack [expr {$cx + $dx}] $cy 4 5
            }
        }
    }
}

# tracks from each bus up to the highest unit of the net in the column
foreach key [lsort [array names reach]] {
    lassign [split $key ,] column net
    set tx [expr {$array_x + $column * $pitch_x + [dict get $track_offset $net]}]
    set by [bus_y $net]
    rect m2 [expr {$tx - 0.2}] [expr {$by - 0.3}] [expr {$tx + 0.2}] $reach($key)
    centred via2 $tx $by 0.3 0.3
}

# ----------------------------------------------------------------------------
# TANK: one m5 strip over each core row, joined at both sides
# ----------------------------------------------------------------------------

set left_bar  [expr {$array_x - 16.0}]
set right_bar [expr {$array_x + 7 * $pitch_x + 14.5}]
set low_strip  [expr {$array_y + $pitch_y - 1.5}]
set high_strip [expr {$array_y + 6 * $pitch_y + 1.5}]
for {set row 1} {$row < 7} {incr row} {
    set cy [expr {$array_y + $row * $pitch_y}]
    rect m5 $left_bar [expr {$cy - 1.5}] [expr {$right_bar + 3.0}] [expr {$cy + 1.5}]
}
rect m5 [expr {$right_bar}] $low_strip [expr {$right_bar + 3.0}] $high_strip
pin TANK m5 $left_bar $low_strip [expr {$left_bar + 3.0}] $high_strip

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
file mkdir build/layout
gds write build/layout/cap_bank.gds
quit -noprompt
