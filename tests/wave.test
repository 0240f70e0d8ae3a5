# Waveform reader and window average

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Read a good file
test wave-read-1 {header names come back in column order} -body {
    dict keys [readCase tone.txt]
} -result {time v(outp) v(outn) v(tri)}

test wave-read-2 {every vector has one value per row} -body {
    lmap values [dict values [readCase tone.txt]] {llength $values}
} -result {282 282 282 282}

test wave-read-3 {values are read as numbers} -body {
    set data [readCase tone.txt]
    list [lindex [dict get $data time] end] \
        [lindex [dict get $data v(outp)] 0] \
        [lindex [dict get $data v(tri)] 0]
} -result {1e-5 0.85 -0.12}

test wave-read-4 {the scale is not uniform} -body {
    set time [dict get [readCase ramp.txt] time]
    set steps [lmap before [lrange $time 0 end-1] after [lrange $time 1 end] {
        format %.3g [expr {$after - $before}]
    }]
    expr {[llength [lsort -unique $steps]] > 10}
} -result 1

# Read both column orders
test wave-read-5 {a vector follows its name in either column order} -body {
    set ordered [readCase order_ab.txt]
    set swapped [readCase order_ba.txt]
    list [expr {[dict get $ordered v(a)] eq [dict get $swapped v(a)]}] \
        [expr {[dict get $ordered v(b)] eq [dict get $swapped v(b)]}] \
        [lindex [dict get $swapped v(a)] 0] [lindex [dict get $swapped v(b)] 0]
} -result {1 1 0.3 -0.2}

test wave-read-6 {the two vectors differ} -body {
    set data [readCase order_ba.txt]
    list [lindex [dict get $data v(a)] end] [lindex [dict get $data v(b)] end]
} -result {0.31 -0.22}

# Take one vector
test wave-vector-1 {a vector comes with the scale} -body {
    lassign [caseVector order_ab.txt v(b)] time values
    list [llength $time] [lindex $time end] [lindex $values end]
} -result {22 1e-6 -0.22}

test wave-vector-2 {names match without regard to case} -body {
    lassign [caseVector order_ab.txt V(A)] time values
    lindex $values 0
} -result 0.3

test wave-vector-3 {an unknown vector lists the names} -body {
    caseVector order_ab.txt v(c)
} -returnCodes error -result {no vector v(c) in the waveform, it has: time, v(a), v(b)}

# Reject broken files
# Drop the scale copy that wrdata all writes
test wave-read-9 {a repeated scale column is dropped} -body {
    set path [makeFile " frequency frequency onoise\n 1e6 1e6 2e-8\n 3e6 3e6 1e-8\n" scale_copy.txt]
    set data [saiga::measure::wave::read $path]
    list [dict keys $data] [dict get $data onoise]
} -cleanup {
    removeFile scale_copy.txt
} -result {{frequency onoise} {2e-8 1e-8}}

test wave-error-10 {a repeated scale column that differs} -body {
    set path [makeFile " frequency frequency onoise\n 1e6 1e6 2e-8\n 3e6 4e6 1e-8\n" scale_bad.txt]
    saiga::measure::wave::read $path
} -cleanup {
    removeFile scale_bad.txt
} -returnCodes error -match glob -result {*scale_bad.txt:3: the repeated scale column differs from the scale}

test wave-error-1 {a missing file} -body {
    readCase absent.txt
} -returnCodes error -match glob -result {waveform file */absent.txt does not exist}

test wave-error-2 {an empty file has no header} -body {
    readCase empty.txt
} -returnCodes error -match glob -result {*empty.txt: no header of vector names*}

test wave-error-3 {rows without a header} -body {
    readCase no_header.txt
} -returnCodes error -match glob -result {*no_header.txt:1: no header of vector names*}

test wave-error-4 {a single row} -body {
    readCase one_row.txt
} -returnCodes error -match glob -result {*one_row.txt: 1 data rows, at least 2 are needed}

test wave-error-5 {a row cut short by a stopped run} -body {
    readCase cut_row.txt
} -returnCodes error -match glob -result {*cut_row.txt:11: 1 columns, the header has 2}

test wave-error-6 {a garbled value} -body {
    readCase garbled.txt
} -returnCodes error -match glob -result {*garbled.txt:8: v(ramp) value "1.08351340e-0l" is not a finite number}

test wave-error-7 {a value that is not a number} -body {
    readCase nan.txt
} -returnCodes error -match glob -result {*nan.txt:6: v(ramp) value "nan" is not a finite number}

test wave-error-8 {a scale that goes back} -body {
    readCase backwards.txt
} -returnCodes error -match glob -result {*backwards.txt:8: scale time does not increase (3.57402e-7 after 4.17567e-7)}

test wave-error-9 {a repeated time} -body {
    readCase repeated_time.txt
} -returnCodes error -match glob -result {*repeated_time.txt:6: scale time does not increase (2.25757e-7 after 2.25757e-7)}

# Average a linear ramp
test wave-average-1 {ramp over five periods} -body {
    lassign [caseVector ramp.txt v(ramp)] time ramp
    saiga::measure::wave::average $time $ramp 2e-6 1e-6 5
} -match near -result {0.19 1e-9}

test wave-average-2 {ramp window moved by half a period} -body {
    lassign [caseVector ramp.txt v(ramp)] time ramp
    saiga::measure::wave::average $time $ramp 2.5e-6 1e-6 5
} -match near -result {0.2 1e-9}

test wave-average-3 {ramp over one period} -body {
    lassign [caseVector ramp.txt v(ramp)] time ramp
    saiga::measure::wave::average $time $ramp 0 1e-6 1
} -match near -result {0.11 1e-9}

test wave-average-4 {window that ends on the last sample} -body {
    lassign [caseVector ramp.txt v(ramp)] time ramp
    saiga::measure::wave::average $time $ramp 3e-6 1e-6 7
} -match near -result {0.23 1e-9}

# Average the chopped tone
test wave-average-5 {square tone averages to its offset} -body {
    lassign [caseVector tone.txt v(outp)] time outp
    saiga::measure::wave::average $time $outp 1.25e-6 1e-6 8
} -match near -result {0.95 1e-9}

test wave-average-6 {triangle averages to zero} -body {
    lassign [caseVector tone.txt v(tri)] time triangle
    saiga::measure::wave::average $time $triangle 1.6e-6 1e-6 8
} -match near -result {0 1e-9}

test wave-average-7 {unequal offsets in both orders} -body {
    lassign [caseVector tone.txt v(outp)] time outp
    lassign [caseVector tone.txt v(outn)] time outn
    set p [saiga::measure::wave::average $time $outp 1.25e-6 1e-6 8]
    set n [saiga::measure::wave::average $time $outn 1.25e-6 1e-6 8]
    list [format %.9f [expr {$p - $n}]] [format %.9f [expr {$n - $p}]]
} -result {0.100000000 -0.100000000}

test wave-average-8 {uneven steps in memory} -body {
    saiga::measure::wave::average {0 0.1 0.7 1.2 2} {0 1 7 12 20} 0.5 0.5 2
} -match near -result {10 1e-12}

# Means of whole periods along a linear ramp
test wave-period-means-1 {three periods and their mid-times} -body {
    lassign [caseVector ramp.txt v(ramp)] time ramp
    lassign [saiga::measure::wave::period_means $time $ramp 0 3e-6 1e-6] mids means
    list [lmap mid $mids {format %.2e $mid}] [lmap mean $means {format %.6f $mean}]
} -result {{5.00e-07 1.50e-06 2.50e-06} {0.110000 0.130000 0.150000}}

test wave-period-means-2 {a part period at the end is left out} -body {
    lassign [caseVector ramp.txt v(ramp)] time ramp
    llength [lindex [saiga::measure::wave::period_means $time $ramp 0 2.9e-6 1e-6] 1]
} -result 2

test wave-period-means-error-1 {no whole period} -body {
    saiga::measure::wave::period_means {0 1 2} {0 1 2} 0 0.5 1
} -returnCodes error -result {no whole period of 1.0 s between 0.0 s and 0.5 s}

# Reject a window the record cannot give
test wave-average-error-1 {a truncated run} -body {
    lassign [caseVector truncated.txt v(outp)] time outp
    saiga::measure::wave::average $time $outp 1.25e-6 1e-6 8
} -returnCodes error -result {waveform ends at 6.488604e-6 s, the window needs 9.25e-6 s (truncated run)}

test wave-average-error-2 {a window before the record} -body {
    lassign [caseVector ramp.txt v(ramp)] time ramp
    saiga::measure::wave::average $time $ramp -1e-6 1e-6 2
} -returnCodes error -result {waveform starts at 0.0 s, after the window start -1e-6 s}

test wave-average-error-3 {a fraction of a period} -body {
    saiga::measure::wave::average {0 1 2} {0 1 2} 0 1 1.5
} -returnCodes error -result {period count must be a whole number of at least 1, got "1.5"}

test wave-average-error-4 {no periods} -body {
    saiga::measure::wave::average {0 1 2} {0 1 2} 0 1 0
} -returnCodes error -result {period count must be a whole number of at least 1, got "0"}

test wave-average-error-5 {a period that is not positive} -body {
    saiga::measure::wave::average {0 1 2} {0 1 2} 0 0 1
} -returnCodes error -result {period must be positive, got 0.0}

test wave-average-error-6 {values that do not match the scale} -body {
    saiga::measure::wave::average {0 1 2} {0 1} 0 1 1
} -returnCodes error -result {scale has 3 points but the values have 2}

test wave-average-error-7 {a start that is not a number} -body {
    saiga::measure::wave::average {0 1 2} {0 1 2} start 1 1
} -returnCodes error -result {window start is not a finite number: "start"}

# Match harmonic parts, each given as a value and a tolerance
proc partsMatch {expected actual} {
    if {[dict keys $actual] ne {cos sin amplitude phase}} {
        return 0
    }
    dict for {key limits} $expected {
        lassign $limits value tolerance
        if {!(abs([dict get $actual $key] - $value) <= $tolerance)} {
            return 0
        }
    }
    return 1
}
customMatch parts partsMatch

# Take harmonics of a sine on 5 to 20 ns steps
test wave-harmonic-1 {sine lagging by 0.5 rad} -body {
    lassign [caseVector sine.txt v(lag)] time lag
    saiga::measure::wave::harmonic $time $lag 0 1e-6 3 1
} -match parts -result {
    cos {0.175517 2e-4} sin {0.095885 2e-4} amplitude {0.2 2e-4} phase {0.5 2e-5}
}

test wave-harmonic-2 {sine leading by 0.5 rad} -body {
    lassign [caseVector sine.txt v(lead)] time lead
    saiga::measure::wave::harmonic $time $lead 0 1e-6 3 1
} -match parts -result {
    cos {0.175517 2e-4} sin {-0.095885 2e-4} amplitude {0.2 2e-4} phase {-0.5 2e-5}
}

test wave-harmonic-3 {phase counts from the window start} -body {
    lassign [caseVector sine.txt v(lag)] time lag
    saiga::measure::wave::harmonic $time $lag 0.25e-6 1e-6 3 1
} -match parts -result {
    cos {0.095885 2e-4} sin {-0.175517 2e-4} phase {-1.070796 2e-5}
}

test wave-harmonic-4 {a sine and its offset have no second harmonic} -body {
    lassign [caseVector sine.txt v(lag)] time lag
    dict get [saiga::measure::wave::harmonic $time $lag 1e-6 1e-6 3 2] amplitude
} -match near -result {0 1e-5}

# Take harmonics of the square tone
# The 1 ns ramps scale harmonic k by sinc(pi k / 1000) and delay it by
# half a ramp, which the expected values include.
test wave-harmonic-5 {first harmonic of the square tone is 4/pi of 0.1 V} -body {
    lassign [caseVector tone.txt v(outp)] time outp
    saiga::measure::wave::harmonic $time $outp 0.25e-6 1e-6 8 1
} -match parts -result {
    cos {-3.99998684e-4 1e-9} sin {0.127323117 1e-9}
    amplitude {0.127323745 1e-9} phase {1.573937919 1e-9}
}

test wave-harmonic-6 {third harmonic of the square tone} -body {
    lassign [caseVector tone.txt v(outp)] time outp
    saiga::measure::wave::harmonic $time $outp 0.25e-6 1e-6 8 3
} -match parts -result {amplitude {0.042440690 1e-9} phase {1.580221105 1e-9}}

test wave-harmonic-7 {the inverted tone turns the phase by pi} -body {
    lassign [caseVector tone.txt v(outn)] time outn
    saiga::measure::wave::harmonic $time $outn 0.25e-6 1e-6 8 1
} -match parts -result {amplitude {0.127323745 1e-9} phase {-1.567654734 1e-9}}

test wave-harmonic-8 {the square tone has no second harmonic} -body {
    lassign [caseVector tone.txt v(outp)] time outp
    dict get [saiga::measure::wave::harmonic $time $outp 0.25e-6 1e-6 8 2] amplitude
} -match near -result {0 1e-12}

# Reject a harmonic the record cannot give
test wave-harmonic-error-1 {a truncated run} -body {
    lassign [caseVector truncated.txt v(outp)] time outp
    saiga::measure::wave::harmonic $time $outp 1.25e-6 1e-6 8 1
} -returnCodes error -result {waveform ends at 6.488604e-6 s, the window needs 9.25e-6 s (truncated run)}

test wave-harmonic-error-2 {no periods} -body {
    saiga::measure::wave::harmonic {0 1 2} {0 1 2} 0 1 0 1
} -returnCodes error -result {period count must be a whole number of at least 1, got "0"}

test wave-harmonic-error-3 {harmonic zero} -body {
    saiga::measure::wave::harmonic {0 1 2} {0 1 2} 0 1 1 0
} -returnCodes error -result {harmonic must be a whole number of at least 1, got "0"}

test wave-harmonic-error-4 {a fraction of a harmonic} -body {
    saiga::measure::wave::harmonic {0 1 2} {0 1 2} 0 1 1 1.5
} -returnCodes error -result {harmonic must be a whole number of at least 1, got "1.5"}

test wave-harmonic-error-5 {a harmonic that is not given} -body {
    saiga::measure::wave::harmonic {0 1 2} {0 1 2} 0 1 1 {}
} -returnCodes error -result {harmonic is not a finite number: ""}

test wave-harmonic-error-6 {a zero period} -body {
    saiga::measure::wave::harmonic {0 1 2} {0 1 2} 0 0 1 1
} -returnCodes error -result {period must be positive, got 0.0}

test wave-harmonic-error-7 {values that do not match the scale} -body {
    saiga::measure::wave::harmonic {0 1 2} {0 1} 0 1 1 1
} -returnCodes error -result {scale has 3 points but the values have 2}

test wave-harmonic-error-8 {a nan value} -body {
    saiga::measure::wave::harmonic {0 1 2} {0 nan 2} 0 1 1 1
} -returnCodes error -result {value at point 2 is not a finite number: "nan"}

test wave-harmonic-error-9 {a scale that goes back} -body {
    saiga::measure::wave::harmonic {0 2 1 3} {0 1 2 3} 0 1 2 1
} -returnCodes error -result {scale does not increase at point 3 (1.0 after 2.0)}

cleanupTests
