# chop_demod layout

load chop_demod -silent
units microns
box values 0 0 0 0

# place a device centred on x y, with tap contacts on its left and right ring sides
proc place {name device w l gate x y {left 1} {right 1}} {
    if {$gate eq "top"} {set topc 1; set botc 0} else {set topc 0; set botc 1}
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name w $w l $l nf 1 \
        guard 1 topc $topc botc $botc glc $left grc $right
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}] [expr {$y - ($y2 - $y1) / 2.0}]
    select clear
}

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# draw a 0.3 um metal2 track centred on y
proc track {x1 x2 y} {
    rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# draw a metal2 ring for one clock
proc ring {half_width y1 y2} {
    rect m2 -$half_width [expr {$y1 - 0.15}] $half_width [expr {$y1 + 0.15}]
    rect m2 -$half_width [expr {$y2 - 0.15}] $half_width [expr {$y2 + 0.15}]
    rect m2 -$half_width [expr {$y1 - 0.15}] [expr {0.3 - $half_width}] [expr {$y2 + 0.15}]
    rect m2 [expr {$half_width - 0.3}] [expr {$y1 - 0.15}] $half_width [expr {$y2 + 0.15}]
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# set the grid: NMOS row below, PMOS row above, signal tracks between
set columns {-2.67 -0.89 0.89 2.67}
set yn 0.0
set yp 3.4
set track_a 1.25
set track_i 1.75
set track_b 2.25

puts "chop_demod: placing the switches"

# place the switches: straight p, crossed p, crossed n, straight n
# Leave out the tap contacts on one side of each gap between NMOS rings,
# because contacts on both sides would sit 60 nm apart.
set nmos {M1 clk M5 clkb M7 clkb M3 clk}
set pmos {M2 clkb M6 clk M8 clk M4 clkb}
set ring_contacts {{1 0} {1 0} {0 1} {0 1}}
foreach x $columns {name gate} $nmos contacts $ring_contacts {
    place $name nfet_01v8 1 0.15 bottom $x $yn {*}$contacts
}
foreach x $columns {name gate} $pmos {
    place $name pfet_01v8_lvt 1 0.35 top $x $yp
}

puts "chop_demod: wiring"

# fill the 30 nm gaps between the NMOS guard rings
foreach x {-1.78 0.0 1.78} {
    rect psubdiff [expr {$x - 0.015}] -1.215 [expr {$x + 0.015}] 1.215
    rect li [expr {$x - 0.015}] -1.215 [expr {$x + 0.015}] 1.215
}

# join each NMOS source and drain to the PMOS above it
foreach x $columns {
    rect m1 [expr {$x - 0.435}] 0.3 [expr {$x - 0.105}] 2.9
    rect m1 [expr {$x + 0.105}] 0.3 [expr {$x + 0.435}] 2.9
}

# tap the inputs: inp on the left half, inn on the right
track -2.565 -0.995 $track_i
track 0.995 2.565 $track_i
via1 -2.40 $track_i
via1 -1.16 $track_i
via1 1.16 $track_i
via1 2.40 $track_i

# tap the outputs, swapping tracks at the centre
# outp climbs on metal3 over the metal2 step of outn, so each output spends
# one half on each track and both halves mirror each other.
track -3.105 -0.315 $track_a
track -0.15 3.105 $track_a
track -0.785 0.15 $track_b
track 0.315 0.785 $track_b
rect m2 -0.15 [expr {$track_a - 0.15}] 0.15 [expr {$track_b + 0.15}]
via1 -2.94 $track_a
via1 2.94 $track_a
via1 -0.62 $track_b
via1 0.62 $track_b
via2 -0.5 $track_a
via2 0.5 $track_b
rect m3 -0.665 [expr {$track_a - 0.165}] 0.165 [expr {$track_a + 0.165}]
rect m3 -0.165 [expr {$track_a - 0.165}] 0.165 [expr {$track_b + 0.165}]
rect m3 -0.165 [expr {$track_b - 0.165}] 0.665 [expr {$track_b + 0.165}]

# ring the cell with the clocks, clkb inside clk
set clock_y(clkb,bottom) -1.5
set clock_y(clk,bottom) -2.0
set clock_y(clkb,top) [expr {$yp + 1.5}]
set clock_y(clk,top) [expr {$yp + 2.0}]
ring 3.95 $clock_y(clkb,bottom) $clock_y(clkb,top)
ring 4.45 $clock_y(clk,bottom) $clock_y(clk,top)

# drop the gates onto their rings
foreach x $columns {name gate} $nmos {
    set y $clock_y($gate,bottom)
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$yn - 0.62}]
    via1 $x $y
}
foreach x $columns {name gate} $pmos {
    set y $clock_y($gate,top)
    rect m1 [expr {$x - 0.145}] [expr {$yp + 0.64}] [expr {$x + 0.145}] [expr {$y + 0.16}]
    via1 $x $y
}

# strap the guard rings on their shared centre sides
rect li -0.185 -1.215 0.185 1.215
rect mcon -0.085 -1.0 0.085 1.0
rect m1 -0.115 -2.15 0.115 1.06
rect mcon -0.085 [expr {$yp - 1.0}] 0.085 [expr {$yp + 1.0}]
rect m1 -0.115 [expr {$yp - 1.06}] 0.115 [expr {$yp + 2.15}]

# label the ports
pin vdd m1 -0.115 5.2 0.115 5.5 1
pin vss m1 -0.115 -2.1 0.115 -1.8 2
pin clk m2 -4.45 1.5 -4.15 1.8 3
pin clkb m2 -3.95 1.5 -3.65 1.8 4
pin inp m2 -2.0 1.6 -1.6 1.9 5
pin inn m2 1.6 1.6 2.0 1.9 6
pin outp m2 -2.0 1.1 -1.6 1.4 7
pin outn m2 1.6 1.1 2.0 1.4 8

puts "chop_demod: writing chop_demod.gds"
gds write chop_demod
quit -noprompt
