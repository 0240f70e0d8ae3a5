# Test runner totals

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Write a text file
proc writeFile {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Lay out a runner beside a passing, a failing, a skipped and a broken file
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    saiga-measure-runner-[pid]]
file delete -force $scratch
file mkdir $scratch
file copy [file join $testsDir all.tcl] $scratch
set preamble "package require tcltest 2.5\nnamespace import ::tcltest::*\n"
writeFile [file join $scratch mixed.test] "$preamble
test mixed-1 {passes} -body {expr {1 + 1}} -result 2
test mixed-2 {fails} -body {expr {1 + 1}} -result 3
cleanupTests
"
writeFile [file join $scratch skipped.test] "$preamble
test skipped-1 {passes} -body {expr {2 * 2}} -result 4
test skipped-2 {never runs} -constraints absentFeature -body {expr 1} -result 1
cleanupTests
"
writeFile [file join $scratch broken.test] "$preamble
error {setup failed before any test}
"
set channel [open |[list [info nameofexecutable] [file join $scratch all.tcl] 2>@1] r]
set lines [split [string trim [read $channel]] \n]
set status [catch {close $channel} message options]
set exitCode [lindex [dict get $options -errorcode] 2]

test runner-1 {the last line counts passed and failed cases} -body {
    lindex $lines end
} -result {2 passed, 2 failed}

test runner-2 {skipped cases are counted on the line above} -body {
    lindex $lines end-1
} -result {1 skipped}

test runner-3 {a failing case makes the runner fail} -body {
    list $status $exitCode
} -result {1 1}

test runner-4 {a file that stops early is named} -body {
    expr {"broken.test: stopped before reporting its tests" in $lines}
} -result 1

file delete -force $scratch
cleanupTests
