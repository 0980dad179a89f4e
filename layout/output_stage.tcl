# ==========================================================================
# output_stage.tcl    Layout of the DRV output inverter
# ==========================================================================

set env(TMPDIR) /tmp
gds datestamp 0

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc pin {name index layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make $index
}

# --------------------------------------------------------------------------
# Devices
# --------------------------------------------------------------------------
# Each device is drawn in 5 um fingers inside its own tap ring. The rings
# carry metal 1 on the supply side only, which leaves the other three
# sides free for the gate straps on metal 1.

set nmos [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 5 l 0.15 nf 8  viagb 100]
set pmos [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 5 l 0.15 nf 20 viagt 100]

set pitch 0.48
set xp    2.88
set yp    8.0

load output_stage
box values 0 0 0 0
getcell $nmos child 0 0 parent 0 0
box values 0 0 0 0
getcell $pmos child 0 0 parent ${xp}um ${yp}um

# --------------------------------------------------------------------------
# Source and drain columns
# --------------------------------------------------------------------------
# Even diffusion columns are sources and odd ones drains. DRV takes the
# inner columns and with them the smaller junction. Every column gets a
# via 1 bar in the half of the device where its strap runs.

for {set j 0} {$j <= 8} {incr j} {
    set x [expr {($j - 4) * $pitch}]
    if {$j % 2} {
        rect via1 [expr {$x - 0.145}]  0.3 [expr {$x + 0.145}]  2.3
    } else {
        rect via1 [expr {$x - 0.145}] -2.3 [expr {$x + 0.145}] -0.3
    }
}

for {set j 0} {$j <= 20} {incr j} {
    set x [expr {$xp + ($j - 10) * $pitch}]
    if {$j % 2} {
        rect via1 [expr {$x - 0.145}] [expr {$yp - 2.3}] [expr {$x + 0.145}] [expr {$yp - 0.3}]
    } else {
        rect via1 [expr {$x - 0.145}] [expr {$yp + 0.3}] [expr {$x + 0.145}] [expr {$yp + 2.3}]
    }
}

# --------------------------------------------------------------------------
# Supply and output straps
# --------------------------------------------------------------------------

# DRV sheet over both drain halves, out to the right edge
rect m2   -2.105   0.2     8.515   7.8

# VSS strap and bus
rect m2   -2.105  -4.4     2.105  -0.2
rect m1   -2.465  -4.4     8.515  -3.17
rect m2   -2.465  -4.4     8.515  -3.17
rect via1 -2.3    -4.25    2.3    -3.55

# VDD strap and bus
rect m2   -2.105   8.2     7.865  12.4
rect m1   -2.465  11.215   8.515  12.4
rect m2   -2.465  11.215   8.515  12.4
rect via1 -2.3    11.55    7.7    12.25

# --------------------------------------------------------------------------
# Gate straps
# --------------------------------------------------------------------------
# At this length the generator puts the poly contacts of alternate fingers
# at opposite ends. Both ends of both devices are strapped, and the four
# straps meet on a spine at the left edge.

rect m1   -3.6    -3.02    1.825  -2.66
rect m1   -3.6     2.66    1.825   3.02
rect m1   -3.6     4.935   7.585   5.295
rect m1   -3.6    10.705   7.585  11.065
rect m1   -3.6    -3.02   -3.0    11.065

# --------------------------------------------------------------------------
# Ports
# --------------------------------------------------------------------------

pin IN  1 m1  -3.6     0.0    -3.0     1.0
pin DRV 2 m2   7.5     3.0     8.515   5.0
pin VDD 3 m2   7.5    11.215   8.515  12.4
pin VSS 4 m2   7.5    -4.4     8.515  -3.17

# --------------------------------------------------------------------------
# Output
# --------------------------------------------------------------------------

file mkdir build/layout
select top cell
expand
gds write build/layout/output_stage.gds
quit -noprompt
