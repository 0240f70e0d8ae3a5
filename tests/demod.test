# Demodulating average

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Demodulate the square tone
test demod-1 {square tone in phase with the reference} -body {
    lassign [caseVector tone.txt v(outp)] time outp
    saiga::measure::demod::average $time $outp 1.25e-6 1e-6 8 0.25e-6
} -match near -result {0.0998 1e-9}

test demod-2 {inverted square tone} -body {
    lassign [caseVector tone.txt v(outn)] time outn
    saiga::measure::demod::average $time $outn 1.25e-6 1e-6 8 0.25e-6
} -match near -result {-0.0998 1e-9}

test demod-3 {reference edge moved by half a period} -body {
    lassign [caseVector tone.txt v(outp)] time outp
    saiga::measure::demod::average $time $outp 1.75e-6 1e-6 8 0.75e-6
} -match near -result {-0.0998 1e-9}

test demod-4 {window start a whole number of periods before the edge} -body {
    lassign [caseVector tone.txt v(outp)] time outp
    saiga::measure::demod::average $time $outp 0.25e-6 1e-6 3 5.25e-6
} -match near -result {0.0998 1e-9}

test demod-5 {differential output in both orders} -body {
    lassign [caseVector tone.txt v(outp)] time outp
    lassign [caseVector tone.txt v(outn)] time outn
    set p [saiga::measure::demod::average $time $outp 1.25e-6 1e-6 8 0.25e-6]
    set n [saiga::measure::demod::average $time $outn 1.25e-6 1e-6 8 0.25e-6]
    list [format %.9f [expr {$p - $n}]] [format %.9f [expr {$n - $p}]]
} -result {0.199600000 -0.199600000}

# Demodulate with boundaries between samples
test demod-6 {triangle with the reference at its zero crossing} -body {
    lassign [caseVector tone.txt v(tri)] time triangle
    saiga::measure::demod::average $time $triangle 1.35e-6 1e-6 8 0.35e-6
} -match near -result {0.1 1e-9}

test demod-7 {triangle with the reference inverted} -body {
    lassign [caseVector tone.txt v(tri)] time triangle
    saiga::measure::demod::average $time $triangle 1.85e-6 1e-6 8 0.85e-6
} -match near -result {-0.1 1e-9}

# Demodulate signals built in memory
test demod-8 {a constant demodulates to zero} -body {
    saiga::measure::demod::average {0 0.3 1.1 2.6 4} {2 2 2 2 2} 0 1 4 0
} -match near -result {0 1e-12}

test demod-9 {a ramp demodulates to minus a quarter of its rise per period} -body {
    saiga::measure::demod::average {0 0.3 1.1 2.6 4} {0 0.3 1.1 2.6 4} 1 1 3 0
} -match near -result {-0.25 1e-12}

test demod-10 {an ideal square with edges on the boundaries} -body {
    saiga::measure::demod::average {0 0.5 0.5000001 1 1.0000001 1.5 1.5000001 2} \
        {3 3 -1 -1 3 3 -1 -1} 0 1 2 -1
} -match near -result {2 1e-6}

# Reject a window the reference or the record cannot give
test demod-error-1 {a window that starts between edges} -body {
    lassign [caseVector tone.txt v(outp)] time outp
    saiga::measure::demod::average $time $outp 1.75e-6 1e-6 8 0.25e-6
} -returnCodes error -result {window start 1.75e-6 s is 1.5 periods from the rising edge at 2.5e-7 s, it must be a whole number}

test demod-error-2 {a truncated run} -body {
    lassign [caseVector truncated.txt v(outp)] time outp
    saiga::measure::demod::average $time $outp 1.25e-6 1e-6 8 0.25e-6
} -returnCodes error -result {waveform ends at 6.488604e-6 s, the window needs 9.25e-6 s (truncated run)}

test demod-error-3 {a fraction of a period} -body {
    saiga::measure::demod::average {0 1 2} {0 1 2} 0 1 0.5 0
} -returnCodes error -result {period count must be a whole number of at least 1, got "0.5"}

test demod-error-4 {an edge that is not a number} -body {
    saiga::measure::demod::average {0 1 2} {0 1 2} 0 1 1 rise
} -returnCodes error -result {reference edge is not a finite number: "rise"}

test demod-error-5 {values that do not match the scale} -body {
    saiga::measure::demod::average {0 1 2} {0 1 2 3} 0 1 1 0
} -returnCodes error -result {scale has 3 points but the values have 4}

cleanupTests
