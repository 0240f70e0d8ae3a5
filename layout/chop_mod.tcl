# chop_mod layout

load chop_mod -silent
units microns
box values 0 0 0 0

# place a device with its origin at x y
# The generator centers each device on its origin, so the middle of the
# bounding box is moved to x y.
proc place {name x y w l gate} {
    if {$gate eq "top"} {set topc 1; set botc 0} else {set topc 0; set botc 1}
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $w l $l nf 1 \
        guard 0 topc $topc botc $botc
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}] [expr {$y - ($y2 - $y1) / 2.0}]
    select clear
}

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# draw x1..x2 on the side s (-1 left, 1 right)
proc side {s layer x1 x2 y1 y2} {
    set a [expr {$s * $x1}]
    set b [expr {$s * $x2}]
    rect $layer [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
}

# run the clock rails across, clk above clkb
rect m2 -3.0 0.08 3.0 0.40
rect m2 -3.0 -0.40 3.0 -0.08

# draw one half, mirrored on the right with the phases swapped
proc half {s vm_switch vm_dummy vss_switch vss_dummy outer_rail inner_rail} {
    # place each switch with its dummy beside it, vm row on top
    place $vm_switch [expr {$s * 2.3}] 0.965 0.84 0.15 bottom
    place $vm_dummy [expr {$s * 0.9}] 0.755 0.42 0.15 bottom
    place $vss_dummy [expr {$s * 2.3}] -0.755 0.42 0.45 top
    place $vss_switch [expr {$s * 0.9}] -0.965 0.84 0.45 top

    # join the gates of each column and tap its rail
    side $s m1 2.155 2.445 -0.5 0.5
    side $s m1 0.755 1.045 -0.5 0.5
    set rail_y(clk) {0.11 0.37}
    set rail_y(clkb) {-0.37 -0.11}
    side $s via1 2.17 2.43 {*}$rail_y($outer_rail)
    side $s via1 0.77 1.03 {*}$rail_y($inner_rail)

    # join the bridge-end contacts of both rows
    side $s m1 1.005 2.195 0.7 1.12
    side $s m1 0.565 1.235 1.05 1.30
    side $s m1 1.815 2.785 -1.37 -1.05
    side $s m1 1.3 1.9 -0.9 0.9

    # lift vm from the outer contact
    side $s m1 2.405 2.635 1.5 1.98
}

half -1 M1 M3 M2 M4 clk clkb
half 1 M5 M7 M6 M8 clkb clk

# join vm and vss across the halves
rect m1 -2.635 1.68 2.635 1.98
rect m1 -0.645 -1.54 0.645 -1.30

# tie the substrate under the vss bar
# The kit's contact procedures read the box in internal units, so the units
# are switched around them.
box values -0.3 -2.035 0.3 -1.865
units internal
sky130::subconn_draw
sky130::mcon_draw
units microns
rect m1 -0.36 -2.065 0.36 -1.4

# label the ports in netlist order
set index 0
foreach {name layer x1 y1 x2 y2} {
    clk   m2 -3.0 0.08 -2.7 0.40
    clkb  m2 -3.0 -0.40 -2.7 -0.08
    vm    m1 -0.3 1.68 0.3 1.98
    exc_a m1 -1.9 -0.3 -1.3 0.3
    exc_b m1 1.3 -0.3 1.9 0.3
    vss   m1 -0.3 -2.035 0.3 -1.865
} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make [incr index]
}

select top cell
gds write chop_mod
quit -noprompt
