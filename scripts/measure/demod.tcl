# Square-wave demodulation

namespace eval ::saiga::measure::demod {}

# Average values times a square reference over n whole periods from t0.
# The reference is +1 in the first half of each period after the rising
# edge at edge and -1 in the second half; t0 must be edge + k * period.
proc ::saiga::measure::demod::average {scale values t0 period n edge} {
    lassign [::saiga::measure::wave::Window $t0 $period $n] start period n
    set edge [::saiga::measure::Number $edge "reference edge"]

    # Snap the window start to the reference edge
    set cycles [expr {($start - $edge) / $period}]
    if {abs($cycles - round($cycles)) > 1e-6} {
        error "window start $start s is [format %.6g $cycles] periods from\
            the rising edge at $edge s, it must be a whole number"
    }
    set start [expr {$edge + round($cycles) * $period}]
    set end [expr {$start + $n * $period}]
    ::saiga::measure::wave::Cover $scale $values $start $end \
        [expr {1e-6 * $period}]

    # Integrate each half up to its boundary
    set sum 0.0
    for {set cycle 0} {$cycle < $n} {incr cycle} {
        set rise [expr {$start + $cycle * $period}]
        set fall [expr {$rise + $period / 2.0}]
        set next [expr {$rise + $period}]
        set sum [expr {$sum
            + [::saiga::measure::wave::Integral $scale $values $rise $fall]
            - [::saiga::measure::wave::Integral $scale $values $fall $next]}]
    }
    return [expr {$sum / ($n * $period)}]
}
