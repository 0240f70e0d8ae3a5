# Line and cubic fits

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Build a cubic transfer in mV
set inputs {}
set outputs {}
for {set step -6} {$step <= 6} {incr step} {
    set input [expr {$step * 0.5e-3}]
    lappend inputs $input
    lappend outputs [expr {1e-3 + 22.4 * $input + 0.5 * $input ** 2
        - 40 * $input ** 3}]
}

# Compare a dict of numbers with expected values within a relative tolerance
proc relativeMatch {expected actual} {
    lassign $expected values tolerance
    if {[dict keys $values] ne [dict keys $actual]} {
        return 0
    }
    dict for {key value} $values {
        if {abs([dict get $actual $key] - $value) > $tolerance * abs($value)} {
            return 0
        }
    }
    return 1
}
customMatch relative relativeMatch

# Fit a known cubic
test fit-cubic-1 {coefficients of a cubic in mV} -body {
    saiga::measure::fit::cubic $inputs $outputs
} -match relative -result {{a0 1e-3 a1 22.4 a2 0.5 a3 -40} 1e-6}

test fit-cubic-2 {the same points in the other order} -body {
    saiga::measure::fit::cubic [lreverse $inputs] [lreverse $outputs]
} -match relative -result {{a0 1e-3 a1 22.4 a2 0.5 a3 -40} 1e-6}

test fit-cubic-3 {signs of the even and odd terms flipped} -body {
    set flipped [lmap output $outputs {expr {2e-3 - $output}}]
    saiga::measure::fit::cubic $inputs $flipped
} -match relative -result {{a0 1e-3 a1 -22.4 a2 -0.5 a3 40} 1e-6}

test fit-cubic-4 {an input range away from zero} -body {
    set shifted [lmap input $inputs {expr {$input + 5e-3}}]
    set cubic [lmap input $shifted {
        expr {-2e-3 + 3.1 * $input - 0.8 * $input ** 2 + 25 * $input ** 3}
    }]
    saiga::measure::fit::cubic $shifted $cubic
} -match relative -result {{a0 -2e-3 a1 3.1 a2 -0.8 a3 25} 1e-6}

test fit-cubic-5 {noise orthogonal to the cubic leaves it alone} -body {
    saiga::measure::fit::cubic {-2 -1 0 1 2} {11.5 -5 -2 -3 3.5}
} -match relative -result {{a0 -5 a1 2 a2 3 a3 -1} 1e-12}

# Reject points a cubic cannot take
test fit-cubic-error-1 {lists of unequal length} -body {
    saiga::measure::fit::cubic {1 2 3 4 5} {1 2 3 4}
} -returnCodes error -result {x has 5 points but y has 4}

test fit-cubic-error-2 {four points} -body {
    saiga::measure::fit::cubic {1 2 3 4} {1 2 3 4}
} -returnCodes error -result {4 points given, the fit needs at least 5}

test fit-cubic-error-3 {every x equal} -body {
    saiga::measure::fit::cubic {1 1 1 1 1} {1 2 3 4 5}
} -returnCodes error -result {x has 1 distinct values, a cubic fit needs at least 5}

test fit-cubic-error-4 {four distinct x values} -body {
    saiga::measure::fit::cubic {1 2 3 4 4 1} {1 2 3 4 5 6}
} -returnCodes error -result {x has 4 distinct values, a cubic fit needs at least 5}

test fit-cubic-error-5 {x values too close to separate} -body {
    saiga::measure::fit::cubic {1 1.0000000000000002 1.0000000000000004 \
        1.0000000000000007 1.000000000000001} {1 2 3 4 5}
} -returnCodes error -result {cubic fit is ill-conditioned, the x values do not separate the powers of x}

test fit-cubic-error-6 {a nan} -body {
    saiga::measure::fit::cubic {1 2 nan 4 5} {1 2 3 4 5}
} -returnCodes error -result {x at point 3 is not a finite number: "nan"}

test fit-cubic-error-7 {an empty value} -body {
    saiga::measure::fit::cubic {1 2 3 4 5} {1 2 {} 4 5}
} -returnCodes error -result {y at point 3 is not a finite number: ""}

# Fit a known line
test fit-line-1 {rising line in mV} -body {
    saiga::measure::fit::line {-2e-3 -1e-3 0 1e-3 2e-3} {0.03 0.04 0.05 0.06 0.07}
} -match relative -result {{slope 10 intercept 0.05} 1e-12}

test fit-line-2 {falling line with a negative intercept} -body {
    saiga::measure::fit::line {-2e-3 -1e-3 0 1e-3 2e-3} {-0.03 -0.04 -0.05 -0.06 -0.07}
} -match relative -result {{slope -10 intercept -0.05} 1e-12}

test fit-line-3 {scatter about the line} -body {
    saiga::measure::fit::line {0 1 2 3} {1.1 2.9 5.1 6.9}
} -match relative -result {{slope 1.96 intercept 1.06} 1e-12}

# Reject points a line cannot take
test fit-line-error-1 {lists of unequal length} -body {
    saiga::measure::fit::line {1 2 3} {1 2 3 4}
} -returnCodes error -result {x has 3 points but y has 4}

test fit-line-error-2 {two points} -body {
    saiga::measure::fit::line {1 2} {1 2}
} -returnCodes error -result {2 points given, the fit needs at least 3}

test fit-line-error-3 {every x equal} -body {
    saiga::measure::fit::line {0.1 0.1 0.1} {1 2 3}
} -returnCodes error -result {every x value is 0.1, a line needs two distinct x}

test fit-line-error-4 {a value that is not a number} -body {
    saiga::measure::fit::line {1 2 3} {1 2 0x10}
} -returnCodes error -result {y at point 3 is not a finite number: "0x10"}

# Find the worst point of a cubic bow
set bowInputs {-2e-3 -1e-3 0 1e-3 2e-3}
set lowBow {2.6 -2.2 -2 0.2 1.4}

# Add a bow orthogonal to the line 10 x + 0.05
proc bowed {bow} {
    lmap input $::bowInputs deviation $bow {
        expr {10 * $input + 0.05 + 1e-4 * $deviation}
    }
}

test fit-nonlinearity-1 {worst point at the low end} -body {
    saiga::measure::fit::nonlinearity $bowInputs [bowed $lowBow]
} -match relative -result {{slope 10 intercept 0.05 worst_pct 0.371428571 worst_x -2e-3} 1e-8}

test fit-nonlinearity-2 {mirrored bow, worst point at the high end} -body {
    saiga::measure::fit::nonlinearity $bowInputs [bowed [lreverse $lowBow]]
} -match relative -result {{slope 10 intercept 0.05 worst_pct 0.371428571 worst_x 2e-3} 1e-8}

test fit-nonlinearity-3 {a negative worst deviation still reads positive} -body {
    set bow [lmap deviation $lowBow {expr {-$deviation}}]
    saiga::measure::fit::nonlinearity $bowInputs [bowed $bow]
} -match relative -result {{slope 10 intercept 0.05 worst_pct 0.371428571 worst_x -2e-3} 1e-8}

test fit-nonlinearity-4 {full scale from the end with the larger output} -body {
    set falling [lmap output [bowed $lowBow] {expr {0.1 - $output}}]
    saiga::measure::fit::nonlinearity $bowInputs $falling
} -match relative -result {{slope -10 intercept 0.05 worst_pct 0.371428571 worst_x -2e-3} 1e-8}

test fit-nonlinearity-5 {equal deviations give the first x, ascending} -body {
    saiga::measure::fit::nonlinearity {-2 -1 0 1 2} {-1.5 -1.25 -0.5 0.75 2.5}
} -result {slope 1.0 intercept 0.0 worst_pct 25.0 worst_x -2.0}

test fit-nonlinearity-6 {equal deviations give the first x, descending} -body {
    saiga::measure::fit::nonlinearity {2 1 0 -1 -2} {2.5 0.75 -0.5 -1.25 -1.5}
} -result {slope 1.0 intercept 0.0 worst_pct 25.0 worst_x 2.0}

# Reject points without a full scale
test fit-nonlinearity-error-1 {a line that is zero at both ends} -body {
    saiga::measure::fit::nonlinearity {0 1 2} {0 0 0}
} -returnCodes error -result {full scale is zero, the fitted line is 0 at x = 0.0 and x = 2.0}

test fit-nonlinearity-error-2 {lists of unequal length} -body {
    saiga::measure::fit::nonlinearity {1 2 3 4} {1 2 3}
} -returnCodes error -result {x has 4 points but y has 3}

test fit-nonlinearity-error-3 {every x equal} -body {
    saiga::measure::fit::nonlinearity {5 5 5} {1 2 3}
} -returnCodes error -result {every x value is 5.0, a line needs two distinct x}

test fit-nonlinearity-error-4 {a missing y value} -body {
    saiga::measure::fit::nonlinearity {1 2 3} {1 {} 3}
} -returnCodes error -result {y at point 2 is not a finite number: ""}

cleanupTests
