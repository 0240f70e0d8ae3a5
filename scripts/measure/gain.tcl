# Channel gain and offset

namespace eval ::saiga::measure::gain {}

# Return gain, gain_db, offset_out and offset_in from a pair of runs.
# plus and minus are the averaged differential outputs (V) for dC = +delta
# and -delta; vin is the input amplitude (V), half the peak-to-peak step.
proc ::saiga::measure::gain::extract {plus minus vin} {
    set plus [::saiga::measure::Number $plus "output for +dC"]
    set minus [::saiga::measure::Number $minus "output for -dC"]
    set vin [::saiga::measure::Number $vin "input amplitude"]
    if {$vin <= 0} {
        error "input amplitude must be positive, got $vin V"
    }

    # Reject a gain of the wrong sign
    set gain [expr {($plus - $minus) / (2.0 * $vin)}]
    if {$gain <= 0} {
        error "output polarity inverted: output for +dC is $plus V,\
            for -dC $minus V, gain $gain"
    }

    set offsetOut [expr {($plus + $minus) / 2.0}]
    return [dict create \
        gain $gain \
        gain_db [expr {20.0 * log10($gain)}] \
        offset_out $offsetOut \
        offset_in [expr {$offsetOut / $gain}]]
}
