# Least-squares fits

namespace eval ::saiga::measure::fit {}

# Fit y = a0 + a1 x + a2 x^2 + a3 x^3 and return a0 to a3 as a dict.
# At least 5 distinct x values are needed, so the fit has a residual.
proc ::saiga::measure::fit::cubic {x y} {
    lassign [Points $x $y 5] x y
    set distinct [llength [lsort -real -unique $x]]
    if {$distinct < 5} {
        error "x has $distinct distinct values, a cubic fit needs at least 5"
    }

    # Scale x to a largest magnitude of 1
    set reach 0.0
    foreach value $x {
        set reach [expr {max($reach, abs($value))}]
    }

    # Build the powers of the scaled x
    set columns {}
    for {set power 0} {$power <= 3} {incr power} {
        lappend columns [lmap value $x {
            expr {($value / $reach) ** $power}
        }]
    }

    set scaled [Solve $columns $y cubic]
    set result [dict create]
    set power 0
    foreach coefficient $scaled {
        dict set result a$power [expr {$coefficient / $reach ** $power}]
        incr power
    }
    return $result
}

# Fit a straight line and return its slope and intercept as a dict.
proc ::saiga::measure::fit::line {x y} {
    lassign [Points $x $y 3] x y
    if {[llength [lsort -real -unique $x]] < 2} {
        error "every x value is [lindex $x 0], a line needs two distinct x"
    }

    # Take the means
    set count [llength $x]
    set xSum 0.0
    set ySum 0.0
    foreach xValue $x yValue $y {
        set xSum [expr {$xSum + $xValue}]
        set ySum [expr {$ySum + $yValue}]
    }
    set xMean [expr {$xSum / $count}]
    set yMean [expr {$ySum / $count}]

    # Sum the centered products
    set xx 0.0
    set xy 0.0
    foreach xValue $x yValue $y {
        set dx [expr {$xValue - $xMean}]
        set xx [expr {$xx + $dx * $dx}]
        set xy [expr {$xy + $dx * ($yValue - $yMean)}]
    }

    set slope [expr {$xy / $xx}]
    return [dict create \
        slope $slope \
        intercept [expr {$yMean - $slope * $xMean}]]
}

# Fit a line and return it with the largest deviation from it in percent
# of full scale and the x where that occurs. Full scale is the larger
# magnitude of the line at the lowest and highest x.
proc ::saiga::measure::fit::nonlinearity {x y} {
    lassign [Points $x $y 3] x y
    set fit [line $x $y]
    set slope [dict get $fit slope]
    set intercept [dict get $fit intercept]

    # Find full scale
    set low [tcl::mathfunc::min {*}$x]
    set high [tcl::mathfunc::max {*}$x]
    set fullScale [expr {max(abs($slope * $low + $intercept),
        abs($slope * $high + $intercept))}]
    if {$fullScale == 0} {
        error "full scale is zero, the fitted line is 0 at x = $low\
            and x = $high"
    }

    # Keep the first of equal deviations
    set worst -1.0
    foreach xValue $x yValue $y {
        set deviation [expr {abs($yValue - ($slope * $xValue + $intercept))}]
        if {$deviation > $worst} {
            set worst $deviation
            set worstX $xValue
        }
    }

    return [dict create \
        slope $slope \
        intercept $intercept \
        worst_pct [expr {100.0 * $worst / $fullScale}] \
        worst_x $worstX]
}

# Check a pair of point lists and return them as numbers.
proc ::saiga::measure::fit::Points {x y minimum} {
    set count [llength $x]
    if {[llength $y] != $count} {
        error "x has $count points but y has [llength $y]"
    }
    if {$count < $minimum} {
        error "$count points given, the fit needs at least $minimum"
    }
    set point 0
    set xNumbers {}
    set yNumbers {}
    foreach xValue $x yValue $y {
        incr point
        lappend xNumbers [::saiga::measure::Number $xValue "x at point $point"]
        lappend yNumbers [::saiga::measure::Number $yValue "y at point $point"]
    }
    return [list $xNumbers $yNumbers]
}

# Solve the least-squares system of columns and y by Householder QR.
# A diagonal of R far below its largest entry means the x values cannot
# separate the powers, and such a fit would return noise.
proc ::saiga::measure::fit::Solve {columns y what} {
    set count [llength $y]
    set width [llength $columns]
    set diagonals {}

    # Reduce each column in turn
    for {set column 0} {$column < $width} {incr column} {
        set pivot [lrange [lindex $columns $column] $column end]
        set norm 0.0
        foreach value $pivot {
            set norm [expr {hypot($norm, $value)}]
        }
        set diagonal [expr {[lindex $pivot 0] > 0 ? -$norm : $norm}]
        set reflector [lreplace $pivot 0 0 \
            [expr {[lindex $pivot 0] - $diagonal}]]
        set reflectorSquare 0.0
        foreach value $reflector {
            set reflectorSquare [expr {$reflectorSquare + $value * $value}]
        }
        lappend diagonals $diagonal

        # Reflect the remaining columns and y
        if {$reflectorSquare == 0} {
            continue
        }
        for {set other $column} {$other <= $width} {incr other} {
            if {$other < $width} {
                set target [lindex $columns $other]
            } else {
                set target $y
            }
            set dot 0.0
            foreach value $reflector entry [lrange $target $column end] {
                set dot [expr {$dot + $value * $entry}]
            }
            set factor [expr {2.0 * $dot / $reflectorSquare}]
            set index $column
            foreach value $reflector {
                lset target $index [expr {[lindex $target $index]
                    - $factor * $value}]
                incr index
            }
            if {$other < $width} {
                lset columns $other $target
            } else {
                set y $target
            }
        }
    }

    # Reject a system the data cannot resolve
    set largest 0.0
    set smallest Inf
    foreach diagonal $diagonals {
        set largest [expr {max($largest, abs($diagonal))}]
        set smallest [expr {min($smallest, abs($diagonal))}]
    }
    if {$smallest <= 1e-10 * $largest} {
        error "$what fit is ill-conditioned, the x values do not separate\
            the powers of x"
    }

    # Substitute back
    set solution [lrepeat $width 0.0]
    for {set row [expr {$width - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $y $row]
        for {set column [expr {$row + 1}]} {$column < $width} {incr column} {
            set sum [expr {$sum - [lindex $columns $column $row]
                * [lindex $solution $column]}]
        }
        lset solution $row [expr {$sum / [lindex $diagonals $row]}]
    }
    return $solution
}
