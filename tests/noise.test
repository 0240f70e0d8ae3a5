# Chopped noise fold

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Check the weights
test noise-weights-1 {weights of harmonics 1, 3 and 5} -body {
    set weights [saiga::measure::noise::weights]
    lmap harmonic {1 3 5} {format %.6f [dict get $weights $harmonic]}
} -result {0.810569 0.090063 0.032423}

test noise-weights-2 {harmonic 7 takes the remainder} -body {
    dict get [saiga::measure::noise::weights] 7
} -match near -result {0.066944 1e-6}

test noise-weights-3 {weights sum to one} -body {
    set sum 0.0
    foreach weight [dict values [saiga::measure::noise::weights]] {
        set sum [expr {$sum + $weight}]
    }
    set sum
} -match near -result {1 1e-15}

# Fold known densities
test noise-fold-1 {a white density folds to itself} -body {
    saiga::measure::noise::fold {1 4e-9 3 4e-9 5 4e-9 7 4e-9}
} -match near -result {4e-9 1e-21}

test noise-fold-2 {density at fchop alone} -body {
    saiga::measure::noise::fold {1 10e-9 3 0 5 0 7 0}
} -match near -result {9.003163e-9 1e-15}

test noise-fold-3 {density at 3 fchop alone} -body {
    saiga::measure::noise::fold {1 0 3 10e-9 5 0 7 0}
} -match near -result {3.001054e-9 1e-15}

test noise-fold-4 {density at 7 fchop alone} -body {
    saiga::measure::noise::fold {1 0 3 0 5 0 7 10e-9}
} -match near -result {2.587363e-9 1e-15}

test noise-fold-5 {a falling density set} -body {
    saiga::measure::noise::fold {1 30e-9 3 12e-9 5 9e-9 7 8e-9}
} -match near -result {2.737503e-8 1e-14}

test noise-fold-6 {unequal densities at 1 and 3 fchop} -body {
    saiga::measure::noise::fold {1 10e-9 3 20e-9 5 0 7 0}
} -match near -result {1.082046e-8 1e-14}

test noise-fold-7 {the same densities swapped} -body {
    saiga::measure::noise::fold {1 20e-9 3 10e-9 5 0 7 0}
} -match near -result {1.825470e-8 1e-14}

test noise-fold-8 {harmonics in any order} -body {
    saiga::measure::noise::fold {7 8e-9 5 9e-9 3 12e-9 1 30e-9}
} -match near -result {2.737503e-8 1e-14}

# Reject bad density sets
test noise-fold-error-1 {a missing harmonic} -body {
    saiga::measure::noise::fold {1 4e-9 3 4e-9 7 4e-9}
} -returnCodes error -result {density at harmonic 5 is missing}

test noise-fold-error-2 {an even harmonic} -body {
    saiga::measure::noise::fold {1 4e-9 2 1e-9 3 4e-9 5 4e-9 7 4e-9}
} -returnCodes error -result {even harmonic 2 given, the fold takes odd harmonics 1, 3, 5 and 7 only}

test noise-fold-error-3 {a harmonic past 7} -body {
    saiga::measure::noise::fold {1 4e-9 3 4e-9 5 4e-9 7 4e-9 9 4e-9}
} -returnCodes error -result {harmonic 9 given, the fold takes 1, 3, 5 and 7 only}

test noise-fold-error-4 {a negative density} -body {
    saiga::measure::noise::fold {1 4e-9 3 -4e-9 5 4e-9 7 4e-9}
} -returnCodes error -result {density at harmonic 3 is negative: -4e-9}

test noise-fold-error-5 {a density that is not a number} -body {
    saiga::measure::noise::fold {1 4e-9 3 4e-9 5 high 7 4e-9}
} -returnCodes error -result {density at harmonic 5 is not a finite number: "high"}

test noise-fold-error-6 {a harmonic given twice} -body {
    saiga::measure::noise::fold {1 4e-9 3 4e-9 3 5e-9 5 4e-9 7 4e-9}
} -returnCodes error -result {harmonic 3 is given twice}

test noise-fold-error-7 {a plain list of densities} -body {
    saiga::measure::noise::fold {4e-9 4e-9 4e-9}
} -returnCodes error -result {densities must be a dict of harmonic to density, got "4e-9 4e-9 4e-9"}

test noise-fold-error-8 {a key that is not a harmonic} -body {
    saiga::measure::noise::fold {fchop 4e-9 3 4e-9 5 4e-9 7 4e-9}
} -returnCodes error -result {"fchop" is not a harmonic number}

# Combine named shares
test noise-rss-1 {two shares} -body {
    saiga::measure::noise::rss {amplifier 3e-9 resistors 4e-9}
} -match near -result {5e-9 1e-21}

test noise-rss-2 {two shares in the other order} -body {
    saiga::measure::noise::rss {resistors 4e-9 amplifier 3e-9}
} -match near -result {5e-9 1e-21}

test noise-rss-3 {one share} -body {
    saiga::measure::noise::rss {amplifier 7e-9}
} -match near -result {7e-9 1e-21}

test noise-rss-4 {folded amplifier noise plus referred resistor noise} -body {
    set amplifier [saiga::measure::noise::fold {1 30e-9 3 12e-9 5 9e-9 7 8e-9}]
    set resistors [saiga::measure::noise::refer 6e-6 300.0]
    saiga::measure::noise::rss [list amplifier $amplifier resistors $resistors]
} -match near -result {3.390269e-8 1e-14}

test noise-rss-error-1 {no shares} -body {
    saiga::measure::noise::rss {}
} -returnCodes error -result {shares must be a nonempty dict of name to density, got ""}

test noise-rss-error-2 {a negative share} -body {
    saiga::measure::noise::rss {amplifier 3e-9 resistors -4e-9}
} -returnCodes error -result {share resistors is negative: -4e-9}

test noise-rss-error-3 {a share named twice} -body {
    saiga::measure::noise::rss {amplifier 3e-9 amplifier 4e-9}
} -returnCodes error -result {a share name is given twice in "amplifier 3e-9 amplifier 4e-9"}

# Refer an output density to the input
test noise-refer-1 {divide by the gain} -body {
    saiga::measure::noise::refer 1e-6 333.333333
} -match near -result {3e-9 1e-15}

test noise-refer-error-1 {a zero gain} -body {
    saiga::measure::noise::refer 1e-6 0
} -returnCodes error -result {gain must be positive to refer noise, got 0.0}

test noise-refer-error-2 {a negative gain} -body {
    saiga::measure::noise::refer 1e-6 -333
} -returnCodes error -result {gain must be positive to refer noise, got -333.0}

test noise-refer-error-3 {a negative density} -body {
    saiga::measure::noise::refer -1e-6 333
} -returnCodes error -result {output density is negative: -1e-6}

cleanupTests
