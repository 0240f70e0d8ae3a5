# Waveform files and window averages

namespace eval ::saiga::measure::wave {}

# Read an ngspice wrdata file written under wr_singlescale and wr_vecnames.
# Returns a dict of vector name to a list of doubles, the scale first.
proc ::saiga::measure::wave::read {path} {
    if {![file isfile $path]} {
        error "waveform file $path does not exist"
    }

    # Load the whole file
    set channel [open $path r]
    try {
        set text [::read $channel]
    } finally {
        close $channel
    }

    # Split into header and rows
    set names {}
    set rows 0
    set lineNumbers {}
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {![llength $names]} {
            foreach field $fields {
                if {![catch {::saiga::measure::Number $field header}]} {
                    error "$path:$lineNumber: no header of vector names,\
                        found \"$field\" instead"
                }
            }
            # wrdata all repeats the scale as the second column
            set scaleCopy [expr {[llength $fields] > 2
                && [lindex $fields 0] eq [lindex $fields 1]}]
            if {$scaleCopy} {
                set fields [lreplace $fields 1 1]
            }
            if {[llength [lsort -unique $fields]] != [llength $fields]} {
                error "$path:$lineNumber: repeated vector name in header\
                    \"$fields\""
            }
            set names $fields
            set columnCount [llength $names]
            continue
        }
        if {$scaleCopy && [llength $fields] == $columnCount + 1} {
            if {[lindex $fields 0] ne [lindex $fields 1]} {
                error "$path:$lineNumber: the repeated scale column\
                    differs from the scale"
            }
            set fields [lreplace $fields 1 1]
        }
        if {[llength $fields] != $columnCount} {
            error "$path:$lineNumber: [llength $fields] columns,\
                the header has $columnCount"
        }
        set column 0
        foreach field $fields {
            if {[catch {::saiga::measure::Number $field value} value]} {
                error "$path:$lineNumber: [lindex $names $column] value\
                    \"$field\" is not a finite number"
            }
            lappend columns($column) $value
            incr column
        }
        lappend lineNumbers $lineNumber
        incr rows
    }
    if {![llength $names]} {
        error "$path: no header of vector names, the file is empty"
    }
    if {$rows < 2} {
        error "$path: $rows data rows, at least 2 are needed"
    }

    # Check the scale
    set scale $columns(0)
    set previous [lindex $scale 0]
    for {set row 1} {$row < $rows} {incr row} {
        set current [lindex $scale $row]
        if {$current <= $previous} {
            error "$path:[lindex $lineNumbers $row]: scale [lindex $names 0]\
                does not increase ($current after $previous)"
        }
        set previous $current
    }

    # Key the columns by name
    set data [dict create]
    set column 0
    foreach name $names {
        dict set data $name $columns($column)
        incr column
    }
    return $data
}

# Return the scale and values of one vector of data as a two-element list.
# data comes from read; name is matched without regard to case, as in SPICE.
proc ::saiga::measure::wave::vector {data name} {
    set names [dict keys $data]
    if {![llength $names]} {
        error "no vector $name, the waveform is empty"
    }
    if {[dict exists $data $name]} {
        set key $name
    } else {
        set matches [lsearch -all -inline -exact -nocase $names $name]
        if {[llength $matches] != 1} {
            error "no vector $name in the waveform, it has: [join $names {, }]"
        }
        set key [lindex $matches 0]
    }
    return [list [dict get $data [lindex $names 0]] [dict get $data $key]]
}

# Average values over n whole periods from t0 by trapezoidal integration.
# scale and values are equal-length lists; t0 and period use the scale's unit.
proc ::saiga::measure::wave::average {scale values t0 period n} {
    lassign [Window $t0 $period $n] start period n
    set end [expr {$start + $n * $period}]
    Cover $scale $values $start $end [expr {1e-6 * $period}]
    return [expr {[Integral $scale $values $start $end] / ($n * $period)}]
}

# Return the mid-times and the means of each whole period from start to
# end, as two lists. A part period at the end is left out.
proc ::saiga::measure::wave::period_means {scale values start end period} {
    lassign [Window $start $period 1] start period
    set end [::saiga::measure::Number $end "window end"]
    set count [expr {int(floor(($end - $start) / $period + 1e-9))}]
    if {$count < 1} {
        error "no whole period of $period s between $start s and $end s"
    }
    set mids {}
    set means {}
    for {set k 0} {$k < $count} {incr k} {
        set from [expr {$start + $k * $period}]
        lappend mids [expr {$from + $period / 2.0}]
        lappend means [average $scale $values $from $period 1]
    }
    return [list $mids $means]
}

# Return the cos and sin parts, amplitude and phase (rad) of harmonic k of
# values over n whole periods from t0. The component reads
# amplitude * cos(2 pi k (t - t0) / period - phase).
proc ::saiga::measure::wave::harmonic {scale values t0 period n k} {
    lassign [Window $t0 $period $n] start period n
    set order [::saiga::measure::Number $k harmonic]
    if {$order < 1 || $order != floor($order)} {
        error "harmonic must be a whole number of at least 1, got \"$k\""
    }

    Samples $scale $values
    set end [expr {$start + $n * $period}]
    Cover $scale $values $start $end [expr {1e-6 * $period}]

    # Collect the pieces inside the window
    set count [llength $scale]
    set index [Locate $scale $start]
    set times [list $start]
    set samples [list [At $scale $values $index $start]]
    while {$index < $count && [lindex $scale $index] < $end} {
        lappend times [lindex $scale $index]
        lappend samples [lindex $values $index]
        incr index
    }
    lappend times $end
    lappend samples [At $scale $values $index $end]

    # Integrate each linear piece times the cosine in closed form
    set omega [expr {2.0 * acos(-1.0) * $order / $period}]
    set cosSum 0.0
    set sinSum 0.0
    foreach timeBefore [lrange $times 0 end-1] timeAfter [lrange $times 1 end] \
            before [lrange $samples 0 end-1] after [lrange $samples 1 end] {
        set width [expr {$timeAfter - $timeBefore}]
        set middle [expr {$omega * (($timeBefore + $timeAfter) / 2.0 - $start)}]
        set halfAngle [expr {$omega * $width / 2.0}]
        set mean [expr {($before + $after) / 2.0}]
        set halfRise [expr {($after - $before) / 2.0}]
        lassign [Spherical $halfAngle] even odd
        set cosSum [expr {$cosSum + $width * ($mean * $even * cos($middle)
            - $halfRise * $odd * sin($middle))}]
        set sinSum [expr {$sinSum + $width * ($mean * $even * sin($middle)
            + $halfRise * $odd * cos($middle))}]
    }

    set cosPart [expr {2.0 * $cosSum / ($n * $period)}]
    set sinPart [expr {2.0 * $sinSum / ($n * $period)}]
    return [dict create \
        cos $cosPart \
        sin $sinPart \
        amplitude [expr {hypot($cosPart, $sinPart)}] \
        phase [expr {atan2($sinPart, $cosPart)}]]
}

# Return sin(x)/x and (sin(x) - x cos(x))/x^2, the weights of the mean and
# the slope of a linear piece. The second uses its series below 0.1,
# because the closed form loses digits there to cancellation.
proc ::saiga::measure::wave::Spherical {x} {
    if {$x == 0} {
        return {1.0 0.0}
    }
    set even [expr {sin($x) / $x}]
    if {abs($x) < 0.1} {
        set square [expr {$x * $x}]
        set odd [expr {$x * (1.0 / 3.0 - $square * (1.0 / 30.0
            - $square * (1.0 / 840.0 - $square / 45360.0)))}]
    } else {
        set odd [expr {(sin($x) - $x * cos($x)) / ($x * $x)}]
    }
    return [list $even $odd]
}

# Check that every sample is a plain number and that the scale increases.
# A length mismatch is left to Cover, which names both lengths.
proc ::saiga::measure::wave::Samples {scale values} {
    if {[llength $values] != [llength $scale]} {
        return
    }
    set previous {}
    set point 0
    foreach time $scale value $values {
        incr point
        set time [::saiga::measure::Number $time "scale at point $point"]
        ::saiga::measure::Number $value "value at point $point"
        if {$previous ne {} && $time <= $previous} {
            error "scale does not increase at point $point\
                ($time after $previous)"
        }
        set previous $time
    }
}

# Check window arguments and return them as numbers.
proc ::saiga::measure::wave::Window {t0 period n} {
    set start [::saiga::measure::Number $t0 "window start"]
    set period [::saiga::measure::Number $period period]
    if {$period <= 0} {
        error "period must be positive, got $period"
    }
    if {![string is entier -strict $n] || $n < 1} {
        error "period count must be a whole number of at least 1, got \"$n\""
    }
    return [list $start $period $n]
}

# Check that a record spans [start, end] within slack. A run that stops
# short is reported with the time reached, because a bench that died
# early must never yield a figure.
proc ::saiga::measure::wave::Cover {scale values start end slack} {
    set count [llength $scale]
    if {[llength $values] != $count} {
        error "scale has $count points but the values have [llength $values]"
    }
    if {$count < 2} {
        error "waveform has $count points, at least 2 are needed"
    }
    set first [lindex $scale 0]
    set last [lindex $scale end]
    if {$first > $start + $slack} {
        error "waveform starts at $first s, after the window start $start s"
    }
    if {$last < $end - $slack} {
        error "waveform ends at $last s, the window needs $end s\
            (truncated run)"
    }
}

# Return the index of the first sample after time, or the sample count.
proc ::saiga::measure::wave::Locate {scale time} {
    set low 0
    set high [llength $scale]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $scale $middle] > $time} {
            set high $middle
        } else {
            set low [expr {$middle + 1}]
        }
    }
    return $low
}

# Interpolate at time, which lies between samples index - 1 and index.
# Times just outside the record take the end value.
proc ::saiga::measure::wave::At {scale values index time} {
    if {$index <= 0} {
        return [lindex $values 0]
    }
    if {$index >= [llength $scale]} {
        return [lindex $values end]
    }
    set timeBefore [lindex $scale $index-1]
    set timeAfter [lindex $scale $index]
    set before [lindex $values $index-1]
    set after [lindex $values $index]
    return [expr {$before + ($after - $before)
        * ($time - $timeBefore) / ($timeAfter - $timeBefore)}]
}

# Integrate the linear interpolant of values from start to end.
proc ::saiga::measure::wave::Integral {scale values start end} {
    set count [llength $scale]
    set index [Locate $scale $start]
    set previousTime $start
    set previousValue [At $scale $values $index $start]
    set area 0.0

    # Sum whole segments
    while {$index < $count && [lindex $scale $index] < $end} {
        set time [lindex $scale $index]
        set value [lindex $values $index]
        set area [expr {$area
            + ($time - $previousTime) * ($value + $previousValue) / 2.0}]
        set previousTime $time
        set previousValue $value
        incr index
    }

    # Add the part segment up to end
    set value [At $scale $values $index $end]
    return [expr {$area
        + ($end - $previousTime) * ($value + $previousValue) / 2.0}]
}
