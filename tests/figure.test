# Figure lines and package loading

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Load the package
test package-1 {version} -body {
    package present saiga::measure
} -result 1.0

test package-2 {the package loads in a fresh interpreter} -setup {
    set child [interp create]
} -body {
    $child eval [list lappend auto_path [file join $root scripts]]
    $child eval {
        set file untouched
        package require saiga::measure
        list [info commands ::saiga::measure::wave::read] $file
    }
} -cleanup {
    interp delete $child
} -result {::saiga::measure::wave::read untouched}

# Format figures
test figure-1 {six significant digits} -body {
    saiga::measure::figure gain_db 50.45757490560675
} -result {gain_db = 50.4576}

test figure-2 {a small number} -body {
    saiga::measure::figure noise_in 2.7375031057276793e-8
} -result {noise_in = 2.7375e-08}

test figure-3 {a negative number} -body {
    saiga::measure::figure offset_out -0.1
} -result {offset_out = -0.1}

test figure-4 {zero} -body {
    saiga::measure::figure settle_time 0
} -result {settle_time = 0}

test figure-error-1 {a name with a space} -body {
    saiga::measure::figure {gain db} 50
} -returnCodes error -result {figure name "gain db" must be one word without "="}

test figure-error-2 {a value that is not a number} -body {
    saiga::measure::figure gain_db nan
} -returnCodes error -result {figure gain_db is not a finite number: "nan"}

test figure-error-3 {an empty value} -body {
    saiga::measure::figure gain_db {}
} -returnCodes error -result {figure gain_db is not a finite number: ""}


# Read a figure back from a log
test logged-1 {a value comes back as a number} -body {
    set path [makeFile "Circuit: t\ncore_gain_db = 26.3974\nbandwidth_hz = 9.89906E+06\n" run_a.log]
    list [saiga::measure::logged $path core_gain_db] [saiga::measure::logged $path bandwidth_hz]
} -cleanup {
    removeFile run_a.log
} -result {26.3974 9899060.0}

test logged-2 {unequal values in either order, the last line wins} -body {
    set first [makeFile "ref_ua = 12.5\nref_ua = 7.25\n" run_b.log]
    set second [makeFile "ref_ua = 7.25\nref_ua = 12.5\n" run_c.log]
    list [saiga::measure::logged $first ref_ua] [saiga::measure::logged $second ref_ua]
} -cleanup {
    removeFile run_b.log
    removeFile run_c.log
} -result {7.25 12.5}

test logged-3 {a name that only starts the same does not match} -body {
    set path [makeFile "ref_ua_total = 3\n" run_d.log]
    saiga::measure::logged $path ref_ua
} -cleanup {
    removeFile run_d.log
} -returnCodes error -match glob -result {*has no line "ref_ua = ..."}

test logged-4 {a garbled value} -body {
    set path [makeFile "ref_ua = 1.2.3\n" run_e.log]
    saiga::measure::logged $path ref_ua
} -cleanup {
    removeFile run_e.log
} -returnCodes error -match glob -result {ref_ua in *run_e.log is not a finite number: "1.2.3"}

test logged-5 {a missing log} -body {
    saiga::measure::logged /nonexistent/run.log ref_ua
} -returnCodes error -result {log /nonexistent/run.log does not exist}

cleanupTests
