# Settling time

namespace eval ::saiga::measure::settle {}

# Return a dict of signal name to settling time after start (s).
# band is relative to abs(reference); args are triples of name, values
# and the reference taken from a forced-start operating point.
proc ::saiga::measure::settle::times {scale band start args} {
    set band [::saiga::measure::Number $band band]
    set start [::saiga::measure::Number $start "start time"]
    if {$band <= 0} {
        error "band must be positive, got $band"
    }
    if {![llength $args] || [llength $args] % 3} {
        error "signals must be given as name, values and reference triples"
    }

    # Check that the record spans the start time
    set count [llength $scale]
    if {$count < 2} {
        error "record has $count points, at least 2 are needed"
    }
    if {[lindex $scale 0] > $start} {
        error "record starts at [lindex $scale 0] s, after the start time\
            $start s"
    }
    if {[lindex $scale end] <= $start} {
        error "record ends at [lindex $scale end] s, before the start time\
            $start s"
    }

    set result [dict create]
    foreach {name values reference} $args {
        if {[dict exists $result $name]} {
            error "signal $name is given twice"
        }
        dict set result $name [Entry $scale $start $band $name $values \
            $reference]
    }
    return $result
}

# Return the latest settling time after start over all signals (s).
# Arguments as for times.
proc ::saiga::measure::settle::time {scale band start args} {
    set latest 0.0
    dict for {name settled} [times $scale $band $start {*}$args] {
        if {$settled > $latest} {
            set latest $settled
        }
    }
    return $latest
}

# Return when a series of period means, given at the periods' mid-times,
# last entered a band around reference, measured from start (s), which may
# lie before the first mid-time. A series whose last mean is outside the
# band returns never, so that a bench can report a failing figure.
proc ::saiga::measure::settle::means {mids means band reference start never} {
    set start [::saiga::measure::Number $start "start time"]
    set first [lindex $mids 0]
    if {[catch {time $mids $band $first output $means $reference} settled]} {
        if {![string match "never settled*" $settled]} {
            error $settled
        }
        return $never
    }
    return [expr {$settled + $first - $start}]
}

# Find when one signal last entered its band, measured from start.
proc ::saiga::measure::settle::Entry {scale start band name values reference} {
    set reference [::saiga::measure::Number $reference "reference of $name"]
    if {$reference == 0} {
        error "reference of $name is zero, a relative band needs a nonzero one"
    }
    set count [llength $scale]
    if {[llength $values] != $count} {
        error "$name has [llength $values] points, the scale has $count"
    }
    set halfWidth [expr {$band * abs($reference)}]

    # Reject a signal that ends outside its band
    set final [lindex $values end]
    if {abs($final - $reference) > $halfWidth} {
        error "never settled: $name ends at $final, its reference is\
            $reference and the band is +/-$halfWidth"
    }

    # Look back for the last point outside the band
    set first [::saiga::measure::wave::Locate $scale $start]
    for {set index [expr {$count - 2}]} {$index >= $first} {incr index -1} {
        set value [lindex $values $index]
        if {abs($value - $reference) > $halfWidth} {
            return [Crossing [lindex $scale $index] $value \
                [lindex $scale $index+1] [lindex $values $index+1] \
                $reference $halfWidth $start]
        }
    }

    # Check the value at the start time itself
    set value [::saiga::measure::wave::At $scale $values $first $start]
    if {abs($value - $reference) > $halfWidth} {
        return [Crossing $start $value [lindex $scale $first] \
            [lindex $values $first] $reference $halfWidth $start]
    }
    return 0.0
}

# Interpolate where a segment from outside the band crosses its edge.
proc ::saiga::measure::settle::Crossing {timeOut valueOut timeIn valueIn
        reference halfWidth start} {
    if {$valueOut > $reference} {
        set edge [expr {$reference + $halfWidth}]
    } else {
        set edge [expr {$reference - $halfWidth}]
    }
    set crossing [expr {$timeOut + ($edge - $valueOut)
        / ($valueIn - $valueOut) * ($timeIn - $timeOut)}]
    return [expr {$crossing - $start}]
}
