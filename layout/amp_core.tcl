# amp_core layout

load amp_core -silent
units microns
box values 0 0 0 0

proc on_grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]
    paint $layer
}

# land a via1 on a strip or strap
# The metal1 pad is drawn because a 0.23 um strip cannot enclose the cut.
proc via1 {x y {along y}} {
    set x [on_grid $x]
    set y [on_grid $y]
    if {$along eq "y"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    } else {
        rect m1 [expr {$x - 0.19}] [expr {$y - 0.13}] [expr {$x + 0.19}] [expr {$y + 0.13}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# land a via2 or via3 with its pads
# The metal3 pads are 0.62 um tall to meet the minimum area where no trunk
# continues them.
proc via2 {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.2}] [expr {$x + 0.14}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.31}] [expr {$x + 0.2}] [expr {$y + 0.31}]
}

proc via3 {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.31}] [expr {$x + 0.2}] [expr {$y + 0.31}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# draw a metal3 trunk
proc trunk {x y1 y2} {
    rect m3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

# draw a metal4 rail
proc rail {y x1 x2} {
    rect m4 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.2}]
}

# draw a metal2 wire
# Beside strips 0.44 um apart the wire is narrowed through half and ends.
proc wire2 {x1 y1 x2 y2 {half 0.2} {ends 0.2}} {
    if {$y1 == $y2} {
        rect m2 [expr {min($x1, $x2) - $ends}] [expr {$y1 - $half}] \
            [expr {max($x1, $x2) + $ends}] [expr {$y1 + $half}]
    } else {
        rect m2 [expr {$x1 - $half}] [expr {min($y1, $y2) - $ends}] \
            [expr {$x1 + $half}] [expr {max($y1, $y2) + $ends}]
    }
}

# run a metal3 trunk through its points
# Each point is KIND:Y, where b lands on a metal2 bus, g on a metal1 gate
# strap, s on a metal1 strip or resistor head, r on a metal4 rail, and
# p passes without a via.
proc column {x points} {
    set ys {}
    foreach point $points {
        lassign [split $point :] kind y
        switch $kind {
            b {via2 $x $y}
            g {via1 $x $y x; via2 $x $y}
            s {via1 $x $y; via2 $x $y}
            r {via3 $x $y}
        }
        lappend ys $y
    }
    trunk $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# tie a strip to its ring
proc tie_to_ring {x1 x2 y} {
    rect li [expr {min($x1, $x2)}] [expr {$y - 0.2}] [expr {max($x1, $x2)}] [expr {$y + 0.2}]
}

# label one port
proc pin {name layer x y index} {
    box values [on_grid [expr {$x - 0.1}]] [on_grid [expr {$y - 0.1}]] [on_grid [expr {$x + 0.1}]] [on_grid [expr {$y + 0.1}]]
    label $name c $layer
    port make $index
}

# place a row of guarded devices
# Neighbouring groups share the sides of their guard rings. Each group is
# {name nf strip_nets gates ?length?}, with one net for every source or
# drain strip and, for every finger, NET:t or NET:b for a gate on the strap
# above or below the row, or tie:l or tie:r for a dummy whose gate is tied
# to its outer strip. Buses are {net offset}, the offset measured from the
# bottom of the diffusion. The other offsets are those of the kit's
# generator: the first strip lies 0.57 um inside the ring, strips are
# L + 0.29 um apart, and the diffusion starts 0.83 um (PMOS) or 0.785 um
# (NMOS) above the ring.
proc row {model w l x y ring groups buses} {
    set edge [expr {[string match p* $model] ? 0.83 : 0.785}]
    set height [expr {$w + 2 * $edge}]
    set bottom [expr {$y + $edge}]
    set top [expr {$bottom + $w}]
    set stub 0.145
    set x1 $x
    set taps [dict create $ring [list $x]]
    set straps [dict create]

    foreach group $groups {
        lassign $group name nf nets gates length
        if {$length eq ""} {set length $l}
        set pitch [expr {$length + 0.29}]
        set half [expr {max($length - 0.04, 0.29) / 2.0}]
        box values [on_grid $x] [on_grid $y] [on_grid $x] [on_grid $y]
        magic::gencell sky130::sky130_fd_pr__$model $name w $w l $length nf $nf \
            guard 1 topc 1 botc 1 viagt 0 viagb 0 viagl 100 viagr 100
        set first [expr {$x + 0.57}]

        # collect the strips of each net
        set index 0
        foreach net $nets {
            dict lappend taps $net [expr {$first + $index * $pitch}]
            incr index
        }

        # tie each gate
        set index 0
        foreach gate $gates {
            lassign [split $gate :] net side
            set fx [expr {$first + ($index + 0.5) * $pitch}]
            if {$net eq "tie"} {
                set sx [expr {$side eq "l" ? $fx - $pitch / 2.0 : $fx + $pitch / 2.0}]
                set px [expr {$side eq "l" ? $fx + $half : $fx - $half}]
                rect m1 [expr {min($sx - 0.115, $px)}] [expr {$y + $height - 0.625}] \
                    [expr {max($sx + 0.115, $px)}] [expr {$y + $height - 0.395}]
                rect m1 [expr {$sx - 0.115}] [expr {$top - 0.1}] [expr {$sx + 0.115}] \
                    [expr {$y + $height - 0.395}]
            } elseif {$side eq "t"} {
                rect m1 [expr {$fx - $stub}] [expr {$y + $height - 0.625}] \
                    [expr {$fx + $stub}] [expr {$y + $height + 0.5}]
                dict lappend straps t $fx
                dict set straps tnet $net
            } else {
                rect m1 [expr {$fx - $stub}] [expr {$y - 0.5}] \
                    [expr {$fx + $stub}] [expr {$y + 0.625}]
                dict lappend straps b $fx
                dict set straps bnet $net
            }

            # lengthen the unused pads
            # Alone they are under the metal1 minimum area.
            if {$net eq "tie" || $side ne "b"} {
                rect m1 [expr {$fx - $stub}] [expr {$y + 0.2}] [expr {$fx + $stub}] [expr {$y + 0.625}]
            }
            if {$net ne "tie" && $side ne "t"} {
                rect m1 [expr {$fx - $stub}] [expr {$y + $height - 0.625}] \
                    [expr {$fx + $stub}] [expr {$y + $height - 0.2}]
            }
            incr index
        }
        set x [expr {$x + 1.14 + $nf * $pitch}]
        dict lappend taps $ring $x
    }

    # strap the gates
    set result [dict create x1 $x1 x2 $x y $y top [expr {$y + $height}] \
        bottom $bottom dtop $top mid [expr {$bottom + $w / 2.0}]]
    foreach side {t b} strap_y [list [expr {$y + $height + 0.35}] [expr {$y - 0.35}]] {
        if {[dict exists $straps $side]} {
            set xs [dict get $straps $side]
            rect m1 [expr {[tcl::mathfunc::min {*}$xs] - $stub}] [expr {$strap_y - 0.15}] \
                [expr {[tcl::mathfunc::max {*}$xs] + $stub}] [expr {$strap_y + 0.15}]
            dict set result $side $strap_y
            dict set result [dict get $straps ${side}net] $strap_y
        }
    }

    # bus each net in metal2
    foreach {net offset} $buses {
        set bus_y [expr {$bottom + $offset}]
        set xs [dict get $taps $net]
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$bus_y - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$bus_y + 0.2}]
        foreach tap_x $xs {
            via1 $tap_x $bus_y
        }
        dict set result $net $bus_y
    }
    return $result
}

# derive the strips and gates of a shared-source row
# Devices maps each letter of the pattern to {drain gate}. A dummy (D) at
# either end takes the net of the strip beside it on both sides, so that
# LVS drops it as shorted.
proc fingers {pattern source devices} {
    set count [llength $pattern]
    set nets [lrepeat [expr {$count + 1}] ""]
    for {set i 1} {$i < $count} {incr i} {
        set left [lindex $pattern [expr {$i - 1}]]
        set right [lindex $pattern $i]
        if {$left ne $right && $left ne "D" && $right ne "D"} {
            lset nets $i $source
        }
    }
    if {[lsearch -not $nets ""] < 0} {
        lset nets [expr {[lindex $pattern 0] eq "D" ? 1 : 0}] $source
    }
    for {set pass 0} {$pass < $count} {incr pass} {
        for {set i 0} {$i < $count} {incr i} {
            set finger [lindex $pattern $i]
            if {$finger eq "D"} continue
            set drain [lindex [dict get $devices $finger] 0]
            foreach {here there} [list $i [expr {$i + 1}] [expr {$i + 1}] $i] {
                set known [lindex $nets $here]
                if {$known ne "" && [lindex $nets $there] eq ""} {
                    lset nets $there [expr {$known eq $source ? $drain : $source}]
                }
            }
        }
    }
    set gates {}
    for {set i 0} {$i < $count} {incr i} {
        set finger [lindex $pattern $i]
        if {$finger ne "D"} {
            lappend gates [lindex [dict get $devices $finger] 1]
        } elseif {$i == 0} {
            lset nets 0 [lindex $nets 1]
            lappend gates tie:l
        } else {
            lset nets end [lindex $nets end-1]
            lappend gates tie:r
        }
    }
    return [list $nets $gates]
}

# place a row of resistor strips
# Pattern names the chain of every strip (D for a dummy). Each chain runs
# in series from the bottom end of its first strip, joining neighbours in
# metal1 and jumping over other strips in metal2. The first and last
# strips of each chain end at the bottom row of heads.
proc resistors {name size w l x y pattern} {
    box values [on_grid $x] [on_grid $y] [on_grid $x] [on_grid $y]
    magic::gencell sky130::sky130_fd_pr__res_high_po_$size $name w $w l $l nx [llength $pattern] guard 1
    set pitch [expr {$w + 0.48}]
    set height [expr {$l + 5.29}]
    set ends [list [on_grid [expr {$y + 1.645}]] [on_grid [expr {$y + $height - 1.645}]]]
    set result [dict create x1 $x x2 [expr {$x + 1.13 + [llength $pattern] * $pitch - 0.48}] \
        y $y top [expr {$y + $height}] bottom [lindex $ends 0] head [lindex $ends 1]]

    # gather the strips of each chain
    set chains [dict create]
    set index 0
    foreach strip $pattern {
        set centre [expr {$x + 0.565 + $index * $pitch + $w / 2.0}]
        if {$strip eq "D"} {
            # tie the dummy heads to the ring
            set ring_x [expr {$index == 0 ? $x : $x + 1.13 + [llength $pattern] * $pitch - 0.48}]
            foreach end_y $ends {
                rect li [expr {min($ring_x, $centre)}] [expr {$end_y - 0.3}] \
                    [expr {max($ring_x, $centre)}] [expr {$end_y + 0.3}]
            }
        } else {
            dict lappend chains $strip $centre
        }
        incr index
    }

    # join each chain at alternate ends
    dict for {chain xs} $chains {
        for {set i 0} {$i < [llength $xs] - 1} {incr i} {
            set a [lindex $xs $i]
            set b [lindex $xs [expr {$i + 1}]]
            set end_y [lindex $ends [expr {($i + 1) % 2}]]
            if {abs($b - $a - $pitch) < 0.01} {
                rect m1 [expr {$a - 0.12}] [expr {$end_y - 0.3}] [expr {$b + 0.12}] [expr {$end_y + 0.3}]
            } else {
                via1 $a $end_y
                via1 $b $end_y
                rect m2 [expr {$a - 0.2}] [expr {$end_y - 0.2}] [expr {$b + 0.2}] [expr {$end_y + 0.2}]
            }
        }
        dict set result $chain [list [lindex $xs 0] [lindex $xs end]]
    }
    return $result
}

puts "amp_core: placing the tail"

# place the tail rows
# The CMFB tails take the left end of the first row and the replica tails
# the right ends.
set y 200.0
set mt1 [fingers [concat D [lrepeat 20 A] D] vdd {A {tc vbp:t}}]
set mt2 [fingers [concat D [lrepeat 40 A] D] tc {A {ts vbpcas:t}}]
set me17 [fingers {D A B B A D} vdd {A {eta vbp:t} B {etb vbp:t}}]
set mrt1 [fingers {D A A D} vdd {A {rtc vbp:t}}]
set mo1 [fingers {D A D} vdd {A {oc vbp:t}}]
set mrt2 [fingers {D A A D} rtc {A {tsr vbpcas:t}}]
set mo2 [fingers {D A D} oc {A {vhi vbpcas:t}}]
set t1a [row pfet_01v8 8 1 -23.64 $y vdd [list [list ME17 6 {*}$me17] [list MT1a 22 {*}$mt1] \
    [list MRT1 4 {*}$mrt1]] {vdd 1.5 tc 4.0 eta 5.5 rtc 5.5 etb 7.0}]
set y [expr {$y - 11.06}]
set t1b [row pfet_01v8 8 1 -14.76 $y vdd [list [list MT1b 22 {*}$mt1] [list MO1 3 {*}$mo1]] \
    {vdd 1.5 tc 4.0 oc 5.5}]
set y [expr {$y - 11.06}]
set t2 [row pfet_01v8 8 0.5 -17.16 $y vdd [list [list MT2 42 {*}$mt2] \
    [list MRT2 4 {*}$mrt2] [list MO2 3 {*}$mo2]] \
    {vdd 0.6 tc 2.0 oc 2.0 ts 3.4 vhi 3.4 rtc 4.8 tsr 6.2}]
rect nwell -23.905 [dict get $t2 top] 25.235 [dict get $t1a y]

puts "amp_core: placing the input pair"

# place the input pair
set abba {A B B A A B B A A B B A A B B A}
set baab {B A A B B A A B B A A B B A A B}
set pair {A {dp1 inp:t} B {dp2 inn:b}}
set y [expr {$y - 2.0 - 15.66}]
set p1 [row pfet_01v8 14 0.35 -6.33 $y ts [list [list MP1 18 {*}[fingers [concat D $abba D] ts $pair]]] \
    {dp2 3.0 ts 7.0 dp1 11.0}]
set y [expr {$y - 1.4 - 15.66}]
set p2 [row pfet_01v8 14 0.35 -6.33 $y ts [list [list MP2 18 {*}[fingers [concat D $baab D] ts $pair]]] \
    {dp2 3.0 ts 7.0 dp1 11.0}]
rect nwell -6.595 [dict get $p2 top] 6.595 [dict get $p1 y]

puts "amp_core: placing the cascodes"

# place the cascode quad
set mc1 [fingers [concat D [lrepeat 8 A] D] dp1 {A {outn vbpc:t}}]
set mc2 [fingers [concat D [lrepeat 8 A] D] dp2 {A {outp vbpc:t}}]
set y [expr {$y - 2.0 - 16.66}]
set c1a [row pfet_01v8_lvt 15 0.35 -8.44 $y dp1 [list [list MC1a 10 {*}$mc1]] {dp1 4.0 outn 10.0}]
set c2a [row pfet_01v8_lvt 15 0.35 0.9 $y dp2 [list [list MC2a 10 {*}$mc2]] {dp2 4.0 outp 10.0}]
set y [expr {$y - 2.0 - 16.66}]
set c2b [row pfet_01v8_lvt 15 0.35 -8.44 $y dp2 [list [list MC2b 10 {*}$mc2]] {dp2 4.0 outp 10.0}]
set c1b [row pfet_01v8_lvt 15 0.35 0.9 $y dp1 [list [list MC1b 10 {*}$mc1]] {dp1 4.0 outn 10.0}]

puts "amp_core: placing the loads"

# place the load resistors
set y [expr {$y - 2.5 - 20.29}]
set rl [resistors RL 1p41 1.41 15 -9.775 $y {D A B B A A B B A D}]

# place the low-power load units and their switches
# RL1L and RL2L are four strips a side, drawn like RL left of the sinks.
# Each switch finger is a group of its own, since the generator alternates
# the gate contacts of 0.15 um fingers and spaces them wider than row expects.
set rl_unit 71
set rll [resistors RLL 1p41 1.41 [expr {$rl_unit / 4.0}] -44.4 75.5 {D A B B A A B B A D}]
set msl [row nfet_01v8_lvt 9 0.15 -36.5 63.5 vss [list \
    {MSL1a 1 {cms rl1_tap} {lp_n:t}} {MSL1b 1 {rl1_tap cms} {lp_n:t}} \
    {MSL2a 1 {cms rl2_tap} {lp_n:t}} {MSL2b 1 {rl2_tap cms} {lp_n:t}}] \
    {cms 1.5 rl2_tap 4.0 rl1_tap 6.5}]

# place the NMOS cascodes
# MN1 and MN2 share no node, so every unit of two fingers has its own
# diffusion and ring.
proc unit {name nets} {
    return [list $name 2 $nets {vbnc:t vbnc:t}]
}
set units {}
foreach side {A B B A A B B A A B} index {0 1 2 3 4 5 6 7 8 9} {
    lappend units [unit MN${side}1_$index [expr {$side eq "A" ? {outn sn1 outn} : {outp sn2 outp}}]]
}
set y [expr {$y - 2.0 - 9.57}]
set n1 [row nfet_01v8 8 1 -21.03 $y vss [concat [list {MLN 1 {vbpc lsn} {vbnc:t}}] $units \
    [list {MOL 1 {vlo vdd} {vbnc:t}}]] {outn 0.8 lsn 2.4 sn1 2.4 vdd 2.4 vss 4.0 vbpc 5.6 sn2 5.6 vlo 5.6 outp 7.2}]
set units {}
foreach side {B A A B B A A B B A} index {0 1 2 3 4 5 6 7 8 9} {
    lappend units [unit MN${side}2_$index [expr {$side eq "A" ? {outn sn1 outn} : {outp sn2 outp}}]]
}
set y [expr {$y - 1.4 - 9.57}]
set n2 [row nfet_01v8 8 1 -18.6 $y vss $units {outn 0.8 sn1 2.4 vss 4.0 sn2 5.6 outp 7.2}]

puts "amp_core: placing the current sinks"

# place the current sinks
set aabb {D A A B B B B A A D}
set bbaa {D B B A A A A B B D}
set y [expr {$y - 1.4 - 9.57}]
set ms1 [row nfet_01v8 8 4 -27.45 $y vss [list {MLS2 1 {lsn vss} {vbn:t}} \
    [list MS1 10 {*}[fingers $aabb vss {A {sn1 vbn:t} B {sn2 vbn:t}}]] \
    {MOS 1 {vss vlo} {vbn:t}}] {vss 1.0 sn1 3.0 sn2 5.0 vlo 7.0 lsn 7.0}]
set y [expr {$y - 1.4 - 9.57}]
set ms2 [row nfet_01v8 8 4 -22.02 $y vss [list [list MS2 10 {*}[fingers $bbaa vss {A {sn1 vbn:t} B {sn2 vbn:t}}]]] \
    {vss 1.0 sn1 3.0 sn2 5.0}]
set y [expr {$y - 1.4 - 9.57}]
set mss1 [row nfet_01v8 8 4 -22.02 $y vss [list [list MSS1 10 {*}[fingers $aabb vss {A {sn1 vcmfs:t} B {sn2 vcmfs:t}}]]] \
    {vss 1.0 sn1 3.0 sn2 5.0}]
set y [expr {$y - 1.4 - 9.57}]
set mss2 [row nfet_01v8 8 4 -22.02 $y vss [list [list MSS2 10 {*}[fingers $bbaa vss {A {sn1 vcmfs:t} B {sn2 vcmfs:t}}]]] \
    {vss 1.0 sn1 3.0 sn2 5.0}]
set y [expr {$y - 1.4 - 9.57}]
set mf [row nfet_01v8 8 4 -22.02 $y vss [list [list MF 10 {*}[fingers $aabb vss {A {sn1 vcmfb:t} B {sn2 vcmfb:t}}]]] \
    {vss 1.0 sn1 3.0 sn2 5.0}]

puts "amp_core: placing the replicas"

# place the pair replica
set mrp [row pfet_01v8 14 0.35 12.0 [dict get $p1 y] tsr \
    [list [list MRP 3 {*}[fingers {D A D} tsr {A {dpr vcmr:t}}]]] {tsr 4.0 dpr 10.0}]

# place the cascode replicas
set y [dict get $c1a y]
set mrc [row pfet_01v8_lvt 12 0.35 12.0 $y dpr \
    [list [list MRC 3 {*}[fingers {D A D} dpr {A {vss vbpc:t}}]]] {dpr 3.0 vss 9.0}]
set moh [row pfet_01v8_lvt 12 0.35 16.86 $y vhi \
    [list [list MOH 3 {*}[fingers {D A D} vhi {A {vss vbpc:t}}]]] {vhi 3.0 vss 9.0}]
set mls [row pfet_01v8_lvt 12 0.35 21.72 $y xls \
    [list [list MLS 3 {*}[fingers {D A D} xls {A {vbpc vbpc:t}}]]] {xls 3.0 vbpc 9.0}]

# place RSD and its switch
# RSDL is the first five strips of the chain and RSD the last five, so
# rsd_tap is the join at the top between them.
set rsd [resistors RSD 1p41 1.41 30 30.0 150.0 {D A A A A A A A A A A D}]
set mssd [row pfet_01v8_lvt 12 0.35 33.0 186.6 vdd \
    [list {MSSD 4 {tsr rsd_tap tsr rsd_tap tsr} {lp:t lp:t lp:t lp:t}}] \
    {tsr 1.5 rsd_tap 5.0 vdd 8.5}]

# place the divider
# One array takes one strip length. RO1 is ten 23.6 um strips (236 um), and
# RO2 is ten more plus the 28 um strip B of ROT below the array (264 um).
# ROL above holds RO1L and RO2L the same way, and RO2L ends in strip L of
# ROT.
set ro [resistors RO 0p35 0.35 23.6 30.0 60.0 \
    {D A B B A A B B A A B B A A B B A A B B A D}]
set rol [resistors ROL 0p35 0.35 23.6 30.0 96.0 \
    {D A B B A A B B A A B B A A B B A A B B A D}]
set ro_tail [resistors ROT 0p35 0.35 28 44.94 24.71 {D B L D}]

# place the divider switches
set mso1 [row pfet_01v8_lvt 8 0.35 31.0 131.0 vdd [list {MSO1 1 {ro1_tap vhi} {lp:t}}] {vdd 5.5}]
set mso1n [row nfet_01v8_lvt 2 0.15 34.0 131.0 vss [list {MSO1N 1 {ro1_tap vhi} {lp_n:t}}] {}]
set mso2 [row nfet_01v8_lvt 2 0.15 40.0 19.5 vss [list {MSO2 1 {vlo ro2_tap} {lp_n:b}}] {}]

# place the lp inverter
set mli1 [row pfet_01v8 1 0.15 42.0 136.0 vdd [list {MLI1 1 {vdd lp_n} {lp:t}}] {}]
set mli2 [row nfet_01v8 0.5 0.15 42.0 131.0 vss [list {MLI2 1 {vss lp_n} {lp:t}}] {}]

puts "amp_core: placing the common-mode feedback"

# place the CMFB pair
# The units run A B B A in one well. ME3 and ME4 differ in source, so each
# unit has its own diffusion, and ME3's two ends are placed on their own to
# keep its buses off ME4's strips.
set y [expr {[dict get $p1 top] - 9.66}]
set me3_unit [fingers {D A A D} eta {A {ed1 cmi:t}}]
set me4_unit [fingers {D B B D} etb {B {vcmfb vocm:b}}]
set me3a [row pfet_01v8_lvt 8 1 -37.3 $y vdd [list [list ME3a 4 {*}$me3_unit]] \
    {eta 1.5 vdd 4.0 ed1 6.5}]
set me4 [row pfet_01v8_lvt 8 1 -31.0 $y vdd [list [list ME4a 4 {*}$me4_unit] \
    [list ME4b 4 {*}$me4_unit]] {etb 1.5 vdd 4.0 vcmfb 6.5}]
set me3b [row pfet_01v8_lvt 8 1 -18.4 $y vdd [list [list ME3b 4 {*}$me3_unit]] \
    {eta 1.5 vdd 4.0 ed1 6.5}]

# place the degeneration and its switch
# RDEG is chain A and RDEGL chain B, joined at etb in the middle.
set rdeg [resistors RDEG 0p69 0.69 20 -36.9 130.0 {D A A A A B B B B D}]
set msdeg [row pfet_01v8_lvt 14 0.35 -34.0 111.0 vdd \
    [list {MSDEG 2 {eta deg_tap eta} {lp:t lp:t}}] {eta 3.0 vdd 7.0 deg_tap 11.0}]

# place the CMFB loads
set me56 [row nfet_01v8 8 4 -55.0 100.0 vss \
    [list [list ME56 6 {*}[fingers {D A B B A D} vss {A {ed1 ed1:t} B {vcmfb vcmfb:b}}]]] \
    {vss 1.0 ed1 3.0 vcmfb 5.0}]
set rf [resistors RF 0p35 0.35 20 -40.0 30.0 {D A A A A A A A D}]

puts "amp_core: placing the sense switches and logic"

# place the sense switches
set y 213.0
set switch_left [row nfet_01v8 0.42 16 -25.03 $y vss [list {MBP 1 {vcmi inp} {vgb:t}} \
    {MR1 1 {inp vcmi} {hold:b} 0.15}] {}]
set switch_right [row nfet_01v8 0.42 16 6.02 $y vss [list {MR2 1 {vcmi inn} {hold:b} 0.15} \
    {MBN 1 {inn vcmi} {vgb:t}}] {}]
set switch_centre [row nfet_01v8 0.42 16 -9.5 218.0 vss [list {MR3 1 {vcmi vcmr} {hold:b} 0.15} \
    {MBC 1 {vcmr vcmi} {vgb:t}}] {}]
set mbk [row nfet_01v8 0.42 0.15 30.0 213.0 vss [list {MBK 1 {vocm vgb} {hold:b}}] {}]

# place the reset logic
set mi1 [row pfet_01v8 1 0.15 32.0 203.0 vdd [list {MI1 1 {vdd rstb} {rst:t}}] {}]
set ma1 [row pfet_01v8 1 0.15 36.0 203.0 vdd [list {MA1 1 {vdd hold} {ready:t}}] {}]
set ma2 [row pfet_01v8 1 0.15 40.0 203.0 vdd [list {MA2 1 {vdd hold} {rstb:t}}] {}]
set mi2 [row nfet_01v8 0.5 0.15 32.0 208.0 vss [list {MI2 1 {vss rstb} {rst:t}}] {}]
set ma3 [row nfet_01v8 1 0.15 36.0 208.0 vss [list {MA3 1 {na hold} {ready:t}}] {}]
set ma4 [row nfet_01v8 1 0.15 40.0 208.0 vss [list {MA4 1 {na vss} {rstb:t}}] {}]

puts "amp_core: wiring the signal path"

# read a row's geometry
proc at {row key} {
    return [dict get [set ::$row] $key]
}

# join the tail rows
foreach x {-9.6 -3.2 3.2 9.6} {
    column $x [list b:[at t1a tc] b:[at t1b tc] b:[at t2 tc]]
}

# tie the tail sources to vdd
foreach x {-6.4 6.4} {
    column $x [list b:[at t1a vdd] b:[at t1b vdd] b:[at t2 vdd]]
}
foreach x {-13.6 13.6} {
    column $x [list r:211.0 b:[at t1a vdd] b:[at t1b vdd] b:[at t2 vdd]]
}

# join the vbp straps
column -11.6 [list g:[at t1a t] g:[at t1b t]]

# feed the pair from the tail
foreach x {-4.8 0.0 4.8} {
    column $x [list b:[at t2 ts] b:[at p1 ts] b:[at p2 ts]]
}

# strap the pair gates
# inp is strapped above each row and inn below. Both trunks run the full
# height of the pair on opposite sides, so that the block turned half a
# circle maps inp onto inn and their wiring capacitance matches.
foreach row {p1 p2} {
    rect m1 -7.6 [expr {[at $row t] - 0.15}] -4.0 [expr {[at $row t] + 0.15}]
    rect m1 4.0 [expr {[at $row b] - 0.15}] 7.6 [expr {[at $row b] + 0.15}]
}
column -7.6 [list p:[at p2 b] g:[at p2 t] g:[at p1 t] b:[at switch_left mid]]
column 7.6 [list g:[at p2 b] g:[at p1 b] p:[at p1 t] b:[at switch_right mid]]

# drop the pair drains
column -3.0 [list b:[at p1 dp1] b:[at p2 dp1] b:[at c1a dp1]]
column 2.2 [list b:[at p1 dp1] b:[at p2 dp1] b:[at c1b dp1]]
column 3.0 [list b:[at p1 dp2] b:[at p2 dp2] b:[at c2a dp2]]
column -2.2 [list b:[at p1 dp2] b:[at p2 dp2] b:[at c2b dp2]]

# strap the cascode gates
foreach y [list [at c1a t] [at c2b t]] {
    rect m1 -2.4 [expr {$y - 0.15}] 2.4 [expr {$y + 0.15}]
}
rect m1 7.0 [expr {[at c2a t] - 0.15}] 11.15 [expr {[at c2a t] + 0.15}]
rect m1 10.85 [expr {[at mrc t] - 0.15}] 24.1 [expr {[at mrc t] + 0.15}]
rect m1 10.85 [expr {[at mrc t] - 0.15}] 11.15 [expr {[at c2a t] + 0.15}]
column 23.9 [list b:[at mls vbpc] g:[at mls t]]

# feed vbpc down to MLN
column 0.0 [list g:[at c1a t] g:[at c2b t] r:82.5]
rail 82.5 -20.46 0.0
column -20.46 [list r:82.5 b:[at n1 vbpc]]

# route the outputs
column -6.615 [list b:[at c1a outn] p:[at rl bottom] b:[at n1 outn] b:[at n2 outn]]
column 4.725 [list b:[at c1b outn] s:[at rl bottom] b:[at n1 outn] b:[at n2 outn]]
column 6.615 [list b:[at c2a outp] s:[at rl bottom] b:[at n1 outp] b:[at n2 outp]]
column -4.725 [list b:[at c2b outp] p:[at rl bottom] b:[at n1 outp] b:[at n2 outp]]

# take the load taps to their low-power units
# rl1_tap leaves RL along its heads and rl2_tap below its ring. Both drop
# beside the units and enter their heads from below.
via1 -6.615 [at rl bottom]
wire2 -6.615 [at rl bottom] -22.3 [at rl bottom]
column -22.3 [list b:[at rl bottom] b:76.1]
wire2 -22.3 76.1 -28.01 76.1
column -28.01 [list b:[at msl rl1_tap] b:76.1 s:[at rll bottom]]
wire2 -35.49 [at msl rl1_tap] -28.01 [at msl rl1_tap]

via1 -4.725 [at rl bottom]
wire2 -4.725 [at rl bottom] -4.725 82.3
wire2 -4.725 82.3 -23.3 82.3
column -23.3 [list b:82.3 b:75.3]
wire2 -23.3 75.3 -29.9 75.3
column -29.9 [list b:[at msl rl2_tap] b:75.3 s:[at rll bottom]]
wire2 -32.33 [at msl rl2_tap] -29.9 [at msl rl2_tap]

# join cms at the far ends of the units
rect m1 -41.36 [expr {[at rll bottom] - 0.3}] -39.23 [expr {[at rll bottom] + 0.3}]
wire2 -40.3 [at msl cms] -35.93 [at msl cms]
column -40.3 [list b:[at msl cms] s:[at rll bottom]]

# join the sink nodes
foreach x {-1.2 -3.4} {
    column $x [list b:[at n1 sn1] b:[at n2 sn1] b:[at ms1 sn1] b:[at ms2 sn1] \
        b:[at mss1 sn1] b:[at mss2 sn1] b:[at mf sn1]]
}
foreach x {1.2 3.4} {
    column $x [list b:[at n1 sn2] b:[at n2 sn2] b:[at ms1 sn2] b:[at ms2 sn2] \
        b:[at mss1 sn2] b:[at mss2 sn2] b:[at mf sn2]]
}

# join the NMOS gates
column -10.0 [list g:[at n1 t] g:[at n2 t]]
column -14.0 [list g:[at ms1 t] g:[at ms2 t]]
column 12.0 [list g:[at mss1 t] g:[at mss2 t] r:[at rf bottom]]

# ground the NMOS rows
foreach x {-18.0 -8.0 8.0 18.0} {
    column $x [list b:[at n1 vss] b:[at n2 vss] b:[at ms1 vss] b:[at ms2 vss] \
        b:[at mss1 vss] b:[at mss2 vss] b:[at mf vss] r:3.0]
}
rail 3.0 -45.85 18.0

# ground the cascode replicas
rect m2 13.65 [expr {[at mrc vss] - 0.2}] 19.55 [expr {[at mrc vss] + 0.2}]
column 16.0 [list b:[at n1 vss] b:[at mrc vss] r:212.6]

puts "amp_core: wiring the replicas"

# route tsr to MRP, RSD and MSSD
wire2 [at mrp x1] [at mrp tsr] 19.31 [at mrp tsr]
column 19.31 [list b:[at t2 tsr] b:[at mrp tsr] b:[at rsd bottom]]
wire2 19.31 [at rsd bottom] 33.16 [at rsd bottom]
via1 33.16 [at rsd bottom]
wire2 19.31 [at t2 tsr] 31.5 [at t2 tsr]
wire2 31.5 [at t2 tsr] 31.5 [at mssd tsr]
wire2 31.5 [at mssd tsr] 33.57 [at mssd tsr]

# join rsd_tap to MSSD
wire2 35.49 [at mssd rsd_tap] 41.665 [at mssd rsd_tap]
column 41.665 [list b:[at mssd rsd_tap] s:[at rsd head]]

# route xls to MLS
column 50.17 [list s:[at rsd bottom] r:[at mls xls]]
rail [at mls xls] 22.5 50.17
column 22.5 [list b:[at mls xls] r:[at mls xls]]

# join MRP to MRC
column 14.2 [list b:[at mrp dpr] b:[at mrc dpr]]

# join the replica tails
wire2 17.8 [at t2 oc] 22.03 [at t2 oc]
column 18.0 [list b:[at t1b oc] b:[at t2 oc]]

wire2 17.91 [at t1a rtc] 20.2 [at t1a rtc]
column 20.2 [list b:[at t1a rtc] b:[at t2 rtc]]

# route vhi to MOH, RO1L and the divider switches
wire2 20.7 [at t2 vhi] 23.61 [at t2 vhi]
wire2 [at moh x1] [at moh vhi] 20.9 [at moh vhi]
column 20.9 [list b:[at t2 vhi] b:133.3 b:[at moh vhi] b:[at rol bottom]]
wire2 20.9 [at rol bottom] 31.57 [at rol bottom]
via1 31.57 [at rol bottom]
wire2 20.9 133.3 35.01 133.3
via1 32.21 133.3
via1 35.01 133.3

# join ro1_tap beside the divider
# The heads are at the bottom of the strips, so the trunk runs outside
# the arrays and enters each head from the side.
via1 47.34 [at ro bottom]
wire2 47.34 [at ro bottom] 49.9 [at ro bottom]
via1 47.34 [at rol bottom]
wire2 47.34 [at rol bottom] 49.9 [at rol bottom]
column 49.9 [list b:[at ro bottom] b:[at rol bottom] r:126.3]
rail 126.3 37.0 49.9
column 37.0 [list r:126.3 b:132.3]
wire2 31.57 132.3 37.0 132.3
via1 31.57 132.3
via1 34.57 132.3

# continue RO2 into its tail strip
column 46.51 [list s:[at ro bottom] s:[at ro_tail head]]

# continue RO2L into its tail strip
column 46.51 [list s:[at rol bottom] r:92.0]
rail 92.0 46.51 51.0
column 51.0 [list r:92.0 b:[at ro_tail head]]
wire2 47.34 [at ro_tail head] 51.0 [at ro_tail head]
via1 47.34 [at ro_tail head]

# route vlo to MOL, MOS, RO2L and MSO2
wire2 19.17 [at n1 vlo] 24.5 [at n1 vlo]
wire2 24.5 [at ms1 vlo] 26.88 [at ms1 vlo]
column 24.5 [list b:[at n1 vlo] b:[at ms1 vlo] r:[at ro_tail bottom] r:92.0]
rail 92.0 24.5 32.4
column 32.4 [list r:92.0 s:[at rol bottom]]
rail [at ro_tail bottom] 24.5 40.57
column 40.57 [list r:[at ro_tail bottom] s:20.75]

# join ro2_tap to MSO2
# The two sides of MSO2 are tapped at different heights to keep their
# metal2 apart.
rect m1 46.39 [expr {[at ro_tail bottom] - 0.3}] 47.46 [expr {[at ro_tail bottom] + 0.3}]
via1 46.9 [at ro_tail bottom]
wire2 46.9 [at ro_tail bottom] 46.9 21.85
wire2 41.01 21.85 46.9 21.85
via1 41.01 21.85

# feed MOL, MSO1 and MLI1 from vdd
wire2 20.46 [at n1 vdd] 26.2 [at n1 vdd]
column 26.2 [list b:[at n1 vdd] b:[at mso1 vdd] r:211.0]
wire2 26.2 [at mso1 vdd] 42.0 [at mso1 vdd]
via1 42.0 [at mso1 vdd]
tie_to_ring 42.0 42.57 [at mli1 mid]

# join MLN to MLS2
wire2 -22.5 [at n1 lsn] -19.17 [at n1 lsn]
wire2 -26.88 [at ms1 lsn] -22.5 [at ms1 lsn]
column -22.5 [list b:[at n1 lsn] b:[at ms1 lsn]]

puts "amp_core: wiring the common-mode feedback"

# feed eta from ME1 to ME3, RDEG and MSDEG
# The left trunk runs outside RDEG and enters its head from the side, to
# keep metal off the resistor body.
set rdeg_eta [lindex [at rdeg A] 0]
wire2 -38.5 [at t1a eta] -23.07 [at t1a eta]
wire2 -38.5 [at me3a eta] -36.73 [at me3a eta]
via1 $rdeg_eta [at rdeg bottom]
wire2 -38.5 [at rdeg bottom] $rdeg_eta [at rdeg bottom]
wire2 -38.5 [at msdeg eta] -32.15 [at msdeg eta]
column -38.5 [list b:[at t1a eta] b:[at me3a eta] b:[at rdeg bottom] b:[at msdeg eta]]
column -17.4 [list b:[at t1a eta] b:[at me3b eta]]

# feed etb from ME7 to ME4 and RDEG
# etb reaches the middle of RDEG from below, since a trunk down its right
# side would cross RDEGL.
wire2 -29.785 [at t1a etb] -19.2 [at t1a etb]
column -29.785 [list b:[at t1a etb] b:[at me4 etb]]
column -23.9 [list b:[at me4 etb] b:128.6]
rect m1 -31.43 [expr {[at rdeg bottom] - 0.3}] -30.02 [expr {[at rdeg bottom] + 0.3}]
wire2 -30.725 128.6 -23.9 128.6
wire2 -30.725 128.6 -30.725 [at rdeg bottom]
via1 -30.725 [at rdeg bottom]

# join deg_tap to MSDEG
set rdeg_tap [lindex [at rdeg B] 1]
wire2 -32.79 [at msdeg deg_tap] $rdeg_tap [at msdeg deg_tap]
column $rdeg_tap [list b:[at msdeg deg_tap] s:[at rdeg bottom]]

# tie the CMFB pair well and MSDEG's well to vdd
column -22.4 [list b:[at t1a vdd] b:[at me4 vdd] b:[at msdeg vdd]]
wire2 -31.58 [at msdeg vdd] -22.4 [at msdeg vdd]

# join the cmi straps
rect m1 -34.0 [expr {[at me3a t] - 0.15}] -15.0 [expr {[at me3a t] + 0.15}]

# route vocm to the divider and MBK
rect m1 -22.2 [expr {[at me4 b] - 0.15}] -20.8 [expr {[at me4 b] + 0.15}]
column -21.0 [list g:[at me4 b] r:[at me4 b]]
rail [at me4 b] -21.0 27.8
column 27.8 [list p:[at ro bottom] r:[at me4 b] b:[at mbk mid]]
rect m3 27.6 [expr {[at ro bottom] - 0.2}] 31.985 [expr {[at ro bottom] + 0.2}]
rect m1 31.45 [expr {[at ro bottom] - 0.3}] 32.52 [expr {[at ro bottom] + 0.3}]
via1 31.985 [at ro bottom]
via2 31.985 [at ro bottom]

# wire the CMFB loads
wire2 -39.5 [at me3a ed1] -34.15 [at me3a ed1]
column -39.5 [list b:[at me3a ed1] r:164.5 b:[at me56 ed1]]
wire2 -15.9 [at me3b ed1] -15.25 [at me3b ed1]
column -15.9 [list b:[at me3b ed1] r:164.5]
rail 164.5 -39.5 -15.9
column -35.125 [list b:[at me56 ed1] g:[at me56 t]]
column -41.56 [list g:[at me56 b] b:[at me56 vcmfb]]
column -45.85 [list b:[at me56 vss] r:3.0]

# route vcmfb and vcmfs
wire2 -41.56 [at me56 vcmfb] -12.5 [at me56 vcmfb]
column -24.7 [list b:[at me4 vcmfb] b:[at me56 vcmfb]]
column -12.5 [list b:[at me56 vcmfb] r:[at rf head] g:[at mf t]]
column -33.45 [list s:[at rf head] r:[at rf head]]
rail [at rf head] -33.45 -12.5
column -38.43 [list s:[at rf bottom] r:[at rf bottom]]
rail [at rf bottom] -38.43 12.0

puts "amp_core: wiring the switches and logic"

# wire the sense switches
wire2 -8.17 [at switch_left mid] -7.03 [at switch_left mid] 0.16 0.16
via1 -8.17 [at switch_left mid]
via1 -7.03 [at switch_left mid]
wire2 7.03 [at switch_right mid] 8.17 [at switch_right mid] 0.16 0.16
via1 7.03 [at switch_right mid]
via1 8.17 [at switch_right mid]

# join vcmi
foreach x {-24.46 -6.59 6.59 24.46} {
    via1 $x [at switch_left mid]
    wire2 $x [at switch_left mid] $x 211.8 0.13
}
foreach x {-8.93 8.94} {
    via1 $x [at switch_centre mid]
    wire2 $x [at switch_centre mid] $x 211.8 0.13
}
wire2 -24.46 211.8 24.46 211.8

# route vcmr
wire2 -8.49 [at switch_centre mid] -7.35 [at switch_centre mid] 0.16 0.16
via1 -8.49 [at switch_centre mid]
via1 -7.35 [at switch_centre mid]
column -7.92 [list b:[at switch_centre mid] r:[at switch_centre mid]]
rail [at switch_centre mid] -7.92 27.0
rect m1 13.4 [expr {[at mrp t] - 0.15}] 27.15 [expr {[at mrp t] + 0.15}]
column 27.0 [list g:[at mrp t] r:[at switch_centre mid]]

# route vgb
rect m1 -16.46 [expr {[at switch_centre t] - 0.15}] 16.46 [expr {[at switch_centre t] + 0.15}]
rect m1 16.17 [expr {[at switch_right t] - 0.15}] 31.16 [expr {[at switch_right t] + 0.15}]
column -16.315 [list g:[at switch_left t] g:[at switch_centre t]]
column 16.315 [list g:[at switch_right t] g:[at switch_centre t]]
via1 31.01 [at mbk mid]
wire2 31.01 [at mbk mid] 31.01 [at switch_right t] 0.13
via1 31.01 [at switch_right t] x
wire2 27.8 [at mbk mid] 30.57 [at mbk mid] 0.16 0.16
via1 30.57 [at mbk mid]

# route hold
rect m1 -6.95 [expr {[at switch_left b] - 0.15}] 6.95 [expr {[at switch_left b] + 0.15}]
rect m1 -8.85 [expr {[at switch_centre b] - 0.15}] 0.15 [expr {[at switch_centre b] + 0.15}]
column 0.0 [list g:[at switch_left b] g:[at switch_centre b] r:216.6]
rail 216.6 0.0 37.01
column 30.79 [list g:[at mbk b] r:216.6]

# tie the logic sources to their rings
foreach {x ring} {32.57 32.0 36.57 36.0 40.57 40.0} {
    tie_to_ring $ring $x [at mi1 mid]
}
tie_to_ring 32.0 32.57 [at mi2 mid]
tie_to_ring 41.01 41.58 [at ma4 mid]

# feed the logic wells from vdd
foreach x {32.0 36.0 41.58} {
    column $x [list s:[at mi1 mid] r:211.0]
}
rail 211.0 -13.6 41.58
wire2 32.0 [at mssd vdd] 33.0 [at mssd vdd]
column 32.0 [list b:[at mssd vdd] s:[at mi1 mid]]

# ground the logic rings
# LVS refuses a source reached only through the substrate, so the rings are
# joined in metal.
tie_to_ring 33.58 36.0 208.0
tie_to_ring 37.58 40.0 208.0
rail 212.6 16.0 44.0
column 44.0 [list r:212.6 b:[at ma4 mid]]
via1 41.58 [at ma4 mid]
wire2 41.58 [at ma4 mid] 44.0 [at ma4 mid]

# join the rst gates
rect m1 30.65 [expr {[at mi1 t] - 0.15}] 32.935 [expr {[at mi1 t] + 0.15}]
rect m1 30.65 [expr {[at mi2 t] - 0.15}] 32.935 [expr {[at mi2 t] + 0.15}]
column 30.8 [list g:[at mi1 t] g:[at mi2 t]]

# join the ready gates
rect m1 34.85 [expr {[at ma1 t] - 0.15}] 36.935 [expr {[at ma1 t] + 0.15}]
rect m1 34.85 [expr {[at ma3 t] - 0.15}] 36.935 [expr {[at ma3 t] + 0.15}]
column 35.0 [list g:[at ma1 t] g:[at ma3 t]]

# route rstb
rect m1 40.645 [expr {[at ma2 t] - 0.15}] 42.65 [expr {[at ma2 t] + 0.15}]
rect m1 40.645 [expr {[at ma4 t] - 0.15}] 42.65 [expr {[at ma4 t] + 0.15}]
column 42.5 [list g:[at ma2 t] r:207.6 g:[at ma4 t]]
via1 33.01 [at mi1 mid]
via1 33.01 [at mi2 mid]
wire2 33.01 [at mi1 mid] 33.01 [at mi2 mid] 0.13
column 33.01 [list b:207.6 r:207.6]
rail 207.6 33.01 42.5

# join the hold drains
foreach x {37.01 41.01} {
    via1 $x [at ma1 mid]
}
via1 37.01 [at ma3 mid]
wire2 37.01 [at ma1 mid] 41.01 [at ma1 mid]
wire2 37.01 [at ma1 mid] 37.01 [at ma3 mid] 0.13
column 37.01 [list b:206.8 r:216.6]

# join na
foreach x {36.57 40.57} {
    via1 $x [at ma3 mid]
    wire2 $x [at ma3 mid] $x 211.6 0.13
}
wire2 36.57 211.6 40.57 211.6

puts "amp_core: wiring the low-power switches"

# route lp to the PMOS switches and the inverter
rail 126.5 -30.9 29.0
rect m1 -32.6 [expr {[at msdeg t] - 0.15}] -30.75 [expr {[at msdeg t] + 0.15}]
column -30.9 [list r:126.5 g:[at msdeg t]]
rect m1 28.85 [expr {[at mso1 t] - 0.15}] 41.45 [expr {[at mso1 t] + 0.15}]
rect m1 28.85 [expr {[at mssd t] - 0.15}] 33.9 [expr {[at mssd t] + 0.15}]
column 29.0 [list r:126.5 g:[at mso1 t] g:[at mssd t]]
foreach row {mli1 mli2} {
    rect m1 41.15 [expr {[at $row t] - 0.15}] 42.935 [expr {[at $row t] + 0.15}]
}
column 41.3 [list g:[at mli2 t] g:[at mli1 t] g:[at mso1 t]]

# ground MLI2
tie_to_ring 42.0 42.57 [at mli2 mid]
via1 43.58 [at mli2 mid]
wire2 43.58 [at mli2 mid] 44.3 [at mli2 mid]
column 44.3 [list r:130.0 b:[at mli2 mid]]
rail 130.0 16.0 44.3
via3 16.0 130.0

# route lp_n to the NMOS switches
via1 43.01 [at mli1 mid]
via1 43.01 [at mli2 mid]
wire2 43.01 [at mli1 mid] 43.01 [at mli2 mid] 0.13
rect m1 34.65 [expr {[at mso1n t] - 0.15}] 43.2 [expr {[at mso1n t] + 0.15}]
via1 43.01 [at mso1n t] x
wire2 43.01 [at mso1n t] 52.0 [at mso1n t]
column 52.0 [list r:18.0 b:[at mso1n t]]
rail 18.0 -42.8 52.0
rect m1 40.65 [expr {[at mso2 b] - 0.15}] 42.45 [expr {[at mso2 b] + 0.15}]
column 42.3 [list r:18.0 g:[at mso2 b]]
rect m1 -42.95 [expr {[at msl t] - 0.15}] -35.5 [expr {[at msl t] + 0.15}]
column -42.8 [list r:18.0 g:[at msl t]]

puts "amp_core: labelling the ports"

# label the ports in netlist order
set index 0
foreach {name layer x y} [list \
    vdd m4 -13.6 211.0 \
    vss m4 0.0 3.0 \
    inp m3 -7.6 [at p2 b] \
    inn m3 7.6 [at p2 b] \
    vcmi m2 0.0 211.8 \
    rst m3 30.8 208.0 \
    lp m3 29.0 160.0 \
    outp m3 6.615 [at n2 outp] \
    outn m3 -6.615 [at n2 outn] \
    cms m3 -40.3 70.0 \
    cmi m1 -25.0 [at me3a t] \
    vbp m1 0.0 [at t1a t] \
    vbpcas m1 0.0 [at t2 t] \
    vbnc m3 -10.0 76.0 \
    vbn m3 -14.0 54.0 \
    vgb m1 0.0 [at switch_centre t] \
    ready m3 35.0 208.5 \
] {
    pin $name $layer $x $y [incr index]
}

puts "amp_core: writing amp_core.gds"

# write the GDS
select top cell
gds write amp_core
quit -noprompt
