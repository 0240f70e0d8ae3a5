# Settling time

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set settle [readCase settle.txt]
lassign [saiga::measure::wave::vector $settle i(vdd)] time supply
lassign [saiga::measure::wave::vector $settle i(vbias)] time bias
lassign [saiga::measure::wave::vector $settle v(drift)] time drift

# Settle one exponential
test settle-1 {supply current from below a negative reference} -body {
    saiga::measure::settle::time $time 0.01 2e-6 i(vdd) $supply -1.5e-3
} -match near -result {3.912023e-6 2e-9}

test settle-2 {bias current from below a positive reference} -body {
    saiga::measure::settle::time $time 0.01 2e-6 i(vbias) $bias 20e-6
} -match near -result {1.497866e-6 2e-9}

test settle-3 {a wider band settles sooner} -body {
    saiga::measure::settle::time $time 0.02 2e-6 i(vdd) $supply -1.5e-3
} -match near -result {3.218876e-6 2e-9}

# Settle two signals in both orders
test settle-4 {the later signal first} -body {
    saiga::measure::settle::time $time 0.01 2e-6 \
        i(vdd) $supply -1.5e-3 i(vbias) $bias 20e-6
} -match near -result {3.912023e-6 2e-9}

test settle-5 {the later signal last} -body {
    saiga::measure::settle::time $time 0.01 2e-6 \
        i(vbias) $bias 20e-6 i(vdd) $supply -1.5e-3
} -match near -result {3.912023e-6 2e-9}

test settle-6 {each signal has its own time} -body {
    set times [saiga::measure::settle::times $time 0.01 2e-6 \
        i(vbias) $bias 20e-6 i(vdd) $supply -1.5e-3]
    list [dict keys $times] [format %.4e [dict get $times i(vbias)]] \
        [format %.4e [dict get $times i(vdd)]]
} -result {{i(vbias) i(vdd)} 1.4979e-06 3.9120e-06}

# Settle signals built in memory
test settle-7 {the last entry counts after a ring} -body {
    saiga::measure::settle::time {0 1 2 3 4 5 6 7 8} 0.1 1 \
        ring {0 1.5 0.95 1.2 1.05 0.98 1.0 1.0 1.0} 1.0
} -match near -result {2.666667 1e-6}

test settle-8 {a signal inside its band from the start} -body {
    saiga::measure::settle::time {0 1 2 3} 0.01 1 flat {1.0 1.0 1.005 1.0} 1.0
} -result 0.0

test settle-9 {a crossing before the first sample after the start} -body {
    saiga::measure::settle::time {0 2 4} 0.1 1 step {0 1 1} 1.0
} -match near -result {0.8 1e-12}

test settle-10 {the reference is not the final value} -body {
    saiga::measure::settle::time {0 1 2 3} 0.1 0 \
        level {0.5 1.2 1.08 1.09} 1.0
} -match near -result {1.833333 1e-6}

# Period means against a reference, timed from before the first mid-time
test settle-means-1 {the last mean outside the band} -body {
    saiga::measure::settle::means {1 3 5 7} {0.5 0.95 1.02 1.0} 0.01 1.0 0 -1
} -match near -result {6.0 1e-9}

test settle-means-2 {a series that ends outside its band} -body {
    saiga::measure::settle::means {1 3 5 7} {0.5 0.95 0.97 0.98} 0.01 1.0 0 -1
} -result -1

test settle-means-3 {every mean inside the band} -body {
    saiga::measure::settle::means {1 3 5} {1.0 1.005 1.0} 0.01 1.0 0.5 -1
} -match near -result {0.5 1e-12}

test settle-means-error-1 {a zero reference is still refused} -body {
    saiga::measure::settle::means {1 3} {0.5 1.0} 0.01 0 0 -1
} -returnCodes error -result {reference of output is zero, a relative band needs a nonzero one}

# Reject a signal that never settles
test settle-error-1 {a drift outside its band} -body {
    saiga::measure::settle::time $time 0.01 2e-6 \
        i(vdd) $supply -1.5e-3 v(drift) $drift 0.9
} -returnCodes error -match glob -result {never settled: v(drift) ends at 0.916, its reference is 0.9 and the band is +/-0.009*}

test settle-error-2 {a reference that is off} -body {
    saiga::measure::settle::time $time 0.01 2e-6 i(vdd) $supply -1.6e-3
} -returnCodes error -match glob -result {never settled: i(vdd) ends at -0.00150*, its reference is -0.0016 *}

# Reject bad arguments
test settle-error-3 {a zero reference} -body {
    saiga::measure::settle::time {0 1 2} 0.01 0 level {0 0 0} 0
} -returnCodes error -result {reference of level is zero, a relative band needs a nonzero one}

test settle-error-4 {a record that ends before the start} -body {
    lassign [caseVector truncated.txt v(outp)] shortTime outp
    saiga::measure::settle::time $shortTime 0.01 8e-6 v(outp) $outp 1.05
} -returnCodes error -result {record ends at 6.488604e-6 s, before the start time 8e-6 s}

test settle-error-5 {a record that starts after the start} -body {
    saiga::measure::settle::time {1 2 3} 0.01 0.5 level {1 1 1} 1
} -returnCodes error -result {record starts at 1 s, after the start time 0.5 s}

test settle-error-6 {values that do not match the scale} -body {
    saiga::measure::settle::time {0 1 2} 0.01 0 level {1 1} 1
} -returnCodes error -result {level has 2 points, the scale has 3}

test settle-error-7 {a band that is not positive} -body {
    saiga::measure::settle::time {0 1 2} 0 0 level {1 1 1} 1
} -returnCodes error -result {band must be positive, got 0.0}

test settle-error-8 {an incomplete triple} -body {
    saiga::measure::settle::time {0 1 2} 0.01 0 level {1 1 1}
} -returnCodes error -result {signals must be given as name, values and reference triples}

test settle-error-9 {a signal given twice} -body {
    saiga::measure::settle::time {0 1 2} 0.01 0 level {1 1 1} 1 level {1 1 1} 1
} -returnCodes error -result {signal level is given twice}

cleanupTests
