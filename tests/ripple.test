# Output ripple

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Return the spread of values over a window, with no trend removed
proc spread {scale values from to} {
    set high -Inf
    set low Inf
    foreach time $scale value $values {
        if {$time >= $from && $time <= $to} {
            set high [expr {max($high, $value)}]
            set low [expr {min($low, $value)}]
        }
    }
    expr {$high - $low}
}

# Build a 1 MHz triangle of pp peak to peak on exponential drifts, each
# drift given as an amplitude and a time constant, on steps of 10 ns
proc drifting {pp drifts} {
    set scale {}
    set values {}
    for {set step 0} {$step <= 800} {incr step} {
        set time [expr {$step * 1e-8}]
        set phase [expr {fmod($time - 0.1e-6 + 1e-5, 1e-6) / 1e-6}]
        set triangle [expr {$phase < 0.5 ? 4 * $phase - 1 : 3 - 4 * $phase}]
        set value [expr {0.55 + $pp / 2 * $triangle}]
        foreach {amplitude tau} $drifts {
            set value [expr {$value + $amplitude * exp(-$time / $tau)}]
        }
        lappend scale $time
        lappend values $value
    }
    list $scale $values
}

# Read the triangles on their settling drift
test ripple-1 {0.24 mV triangle on a falling drift} -body {
    lassign [caseVector ripple.txt v(large)] time large
    saiga::measure::ripple::peak $time $large 2.5e-6 1e-6 4
} -match near -result {0.24e-3 1e-6}

test ripple-2 {0.12 mV triangle on a rising drift} -body {
    lassign [caseVector ripple.txt v(small)] time small
    saiga::measure::ripple::peak $time $small 2.5e-6 1e-6 4
} -match near -result {0.12e-3 1e-6}

test ripple-3 {with the trend left in the window spans 0.35 mV} -body {
    lassign [caseVector ripple.txt v(large)] time large
    spread $time $large 2.5e-6 6.5e-6
} -match near -result {0.35e-3 0.01e-3}

test ripple-4 {a window that starts between corners} -body {
    lassign [caseVector ripple.txt v(large)] time large
    saiga::measure::ripple::peak $time $large 3.33e-6 1e-6 4
} -match near -result {0.24e-3 1e-6}

test ripple-5 {three periods} -body {
    lassign [caseVector ripple.txt v(large)] time large
    saiga::measure::ripple::peak $time $large 1.5e-6 1e-6 3
} -match near -result {0.24e-3 1e-6}

# Read signals built in memory
test ripple-6 {a slow and a fast drift settling at once} -body {
    lassign [drifting 0.24e-3 {1.0e-3 16.9e-6 -0.5e-3 7.2e-6}] time values
    saiga::measure::ripple::peak $time $values 2.5e-6 1e-6 4
} -match near -result {0.24e-3 2e-6}

test ripple-7 {a drift with no ripple} -body {
    lassign [drifting 0 {1.0e-3 16.9e-6}] time values
    saiga::measure::ripple::peak $time $values 2.5e-6 1e-6 4
} -match near -result {0 0.5e-6}

test ripple-8 {a steady triangle} -body {
    lassign [drifting 0.3e-3 {}] time values
    saiga::measure::ripple::peak $time $values 2.5e-6 1e-6 4
} -match near -result {0.3e-3 1e-9}

# Pick the worst record
test ripple-worst-1 {the small record first} -body {
    lassign [caseVector ripple.txt v(small)] time small
    lassign [caseVector ripple.txt v(large)] time large
    saiga::measure::ripple::worst 2.5e-6 1e-6 4 $time $small $time $large
} -match near -result {0.24e-3 1e-6}

test ripple-worst-2 {the large record first} -body {
    lassign [caseVector ripple.txt v(small)] time small
    lassign [caseVector ripple.txt v(large)] time large
    saiga::measure::ripple::worst 2.5e-6 1e-6 4 $time $large $time $small
} -match near -result {0.24e-3 1e-6}

test ripple-worst-3 {records on their own time steps} -body {
    lassign [caseVector ripple.txt v(small)] time small
    lassign [drifting 0.3e-3 {0.4e-3 16.9e-6}] steps values
    set first [saiga::measure::ripple::worst 2.5e-6 1e-6 4 $time $small $steps $values]
    set second [saiga::measure::ripple::worst 2.5e-6 1e-6 4 $steps $values $time $small]
    expr {$first == $second ? $first : "$first and $second"}
} -match near -result {0.3e-3 1e-6}

# Reject a record or window that cannot give the ripple
test ripple-error-1 {a truncated run} -body {
    lassign [caseVector truncated.txt v(outp)] time outp
    saiga::measure::ripple::peak $time $outp 3e-6 1e-6 4
} -returnCodes error -result {waveform ends at 6.488604e-6 s, the window needs 7e-6 s (truncated run)}

test ripple-error-2 {a truncated run behind a whole one} -body {
    lassign [caseVector ripple.txt v(large)] time large
    lassign [caseVector truncated.txt v(outp)] cut outp
    saiga::measure::ripple::worst 3e-6 1e-6 4 $time $large $cut $outp
} -returnCodes error -result {waveform ends at 6.488604e-6 s, the window needs 7e-6 s (truncated run)}

test ripple-error-3 {a garbled value} -body {
    lassign [drifting 0.24e-3 {}] time values
    saiga::measure::ripple::peak $time [lreplace $values 300 300 5.5e-0l] 2.5e-6 1e-6 4
} -returnCodes error -result {value at point 301 is not a finite number: "5.5e-0l"}

test ripple-error-4 {a nan} -body {
    lassign [drifting 0.24e-3 {}] time values
    saiga::measure::ripple::peak $time [lreplace $values 20 20 nan] 2.5e-6 1e-6 4
} -returnCodes error -result {value at point 21 is not a finite number: "nan"}

test ripple-error-5 {two periods cannot fit a trend} -body {
    lassign [caseVector ripple.txt v(large)] time large
    saiga::measure::ripple::peak $time $large 2.5e-6 1e-6 2
} -returnCodes error -result {ripple needs at least 3 periods to fit its trend, got 2}

test ripple-error-6 {a scale that runs backwards} -body {
    saiga::measure::ripple::peak {0 1 3 2 4} {0 0 0 0 0} 0 1 3
} -returnCodes error -result {scale does not increase at point 4 (2.0 after 3.0)}

test ripple-error-7 {values that do not match the scale} -body {
    saiga::measure::ripple::peak {0 1 2 3} {0 0 0} 0 1 3
} -returnCodes error -result {scale has 4 points but the values have 3}

test ripple-error-8 {a record without its values} -body {
    lassign [caseVector ripple.txt v(large)] time large
    saiga::measure::ripple::worst 2.5e-6 1e-6 4 $time $large $time
} -returnCodes error -result {records must be given as scale and values pairs}

test ripple-error-9 {no record} -body {
    saiga::measure::ripple::worst 2.5e-6 1e-6 4
} -returnCodes error -result {records must be given as scale and values pairs}

cleanupTests
