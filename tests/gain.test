# Gain and offset of a run pair

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Extract from a known pair
test gain-1 {linear gain} -body {
    dict get [saiga::measure::gain::extract 0.5 -0.3 1.2e-3] gain
} -match near -result {333.333333 1e-6}

test gain-2 {gain in dB} -body {
    dict get [saiga::measure::gain::extract 0.5 -0.3 1.2e-3] gain_db
} -match near -result {50.4575749 1e-7}

test gain-3 {output offset} -body {
    dict get [saiga::measure::gain::extract 0.5 -0.3 1.2e-3] offset_out
} -match near -result {0.1 1e-12}

test gain-4 {input-referred offset} -body {
    dict get [saiga::measure::gain::extract 0.5 -0.3 1.2e-3] offset_in
} -match near -result {3e-4 1e-12}

test gain-5 {result keys} -body {
    dict keys [saiga::measure::gain::extract 0.5 -0.3 1.2e-3]
} -result {gain gain_db offset_out offset_in}

# Extract with unequal offsets of both signs
test gain-6 {negative offset, same gain} -body {
    set result [saiga::measure::gain::extract 0.3 -0.5 1.2e-3]
    list [format %.6f [dict get $result gain]] \
        [format %.6f [dict get $result offset_out]] \
        [format %.6e [dict get $result offset_in]]
} -result {333.333333 -0.100000 -3.000000e-04}

test gain-7 {a small gain gives a negative dB figure} -body {
    dict get [saiga::measure::gain::extract 1.2e-4 -1.2e-4 1.2e-3] gain_db
} -match near -result {-20 1e-9}

# Reject a swapped pair
test gain-error-1 {plus and minus swapped} -body {
    saiga::measure::gain::extract -0.3 0.5 1.2e-3
} -returnCodes error -match glob -result {output polarity inverted: output for +dC is -0.3 V, for -dC 0.5 V, gain -333.33*}

test gain-error-2 {negative offset pair swapped} -body {
    saiga::measure::gain::extract -0.5 0.3 1.2e-3
} -returnCodes error -match glob -result {output polarity inverted: *}

test gain-error-3 {equal outputs} -body {
    saiga::measure::gain::extract 0.2 0.2 1.2e-3
} -returnCodes error -result {output polarity inverted: output for +dC is 0.2 V, for -dC 0.2 V, gain 0.0}

# Reject bad arguments
test gain-error-4 {zero input amplitude} -body {
    saiga::measure::gain::extract 0.5 -0.3 0
} -returnCodes error -result {input amplitude must be positive, got 0.0 V}

test gain-error-5 {negative input amplitude} -body {
    saiga::measure::gain::extract 0.5 -0.3 -1.2e-3
} -returnCodes error -result {input amplitude must be positive, got -0.0012 V}

test gain-error-6 {an output that is not a number} -body {
    saiga::measure::gain::extract 0.5 {} 1.2e-3
} -returnCodes error -result {output for -dC is not a finite number: ""}

cleanupTests
