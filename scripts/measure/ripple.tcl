# Output ripple

namespace eval ::saiga::measure::ripple {}

# Return the peak-to-peak ripple of values over n whole periods from t0,
# after the settling trend is removed. n must be at least 3.
proc ::saiga::measure::ripple::peak {scale values t0 period n} {
    lassign [::saiga::measure::wave::Window $t0 $period $n] start period n
    if {$n < 3} {
        error "ripple needs at least 3 periods to fit its trend, got $n"
    }
    ::saiga::measure::wave::Samples $scale $values
    set end [expr {$start + $n * $period}]
    ::saiga::measure::wave::Cover $scale $values $start $end \
        [expr {1e-6 * $period}]

    # Take the mean of each whole period
    set centre [expr {($start + $end) / 2.0}]
    set times {}
    set means {}
    for {set cycle 0} {$cycle < $n} {incr cycle} {
        set from [expr {$start + $cycle * $period}]
        set to [expr {$from + $period}]
        lappend times [expr {($from + $period / 2.0 - $centre) / $period}]
        lappend means [expr {[::saiga::measure::wave::Integral $scale \
            $values $from $to] / $period}]
    }

    # Fit a quadratic trend through the period means, because a whole
    # period's mean holds none of the ripple. Over four 1 us periods it
    # follows an exponential settling of 16 us to 0.1% of the drift and
    # one of 7 us to 0.6%, where a line leaves 3% and 7%.
    set columns [list [lrepeat $n 1.0] $times [lmap time $times {
        expr {$time * $time}
    }]]
    lassign [::saiga::measure::fit::Solve $columns $means trend] c0 c1 c2

    # Take the extremes of what remains, window ends included
    set count [llength $scale]
    set index [::saiga::measure::wave::Locate $scale $start]
    set points [list [list $start \
        [::saiga::measure::wave::At $scale $values $index $start]]]
    while {$index < $count && [lindex $scale $index] < $end} {
        lappend points [list [lindex $scale $index] [lindex $values $index]]
        incr index
    }
    lappend points [list $end \
        [::saiga::measure::wave::At $scale $values $index $end]]
    set high -Inf
    set low Inf
    foreach point $points {
        lassign $point time value
        set x [expr {($time - $centre) / $period}]
        set rest [expr {$value - ($c0 + $c1 * $x + $c2 * $x * $x)}]
        set high [expr {max($high, $rest)}]
        set low [expr {min($low, $rest)}]
    }
    return [expr {$high - $low}]
}

# Return the largest ripple of several records over the same window.
# args are pairs of a record's scale and values.
proc ::saiga::measure::ripple::worst {t0 period n args} {
    if {![llength $args] || [llength $args] % 2} {
        error "records must be given as scale and values pairs"
    }
    set largest {}
    foreach {scale values} $args {
        set ripple [peak $scale $values $t0 $period $n]
        if {$largest eq {} || $ripple > $largest} {
            set largest $ripple
        }
    }
    return $largest
}
