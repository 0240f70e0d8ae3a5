# Run every test file

set testsDir [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $testsDir *.test]]
if {![llength $files]} {
    puts stderr "no test files in $testsDir"
    exit 1
}

set passed 0
set failed 0
set skipped 0
foreach file $files {
    set name [file tail $file]
    puts "== $name"

    # Run the file in its own tclsh and echo what it prints
    set command [list [info nameofexecutable] $file {*}$argv]
    set channel [open |[concat $command [list 2>@1]] r]
    set summary {}
    while {[gets $channel line] >= 0} {
        puts $line
        if {[regexp {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
                $line -> total filePassed fileSkipped fileFailed]} {
            set summary [list $filePassed $fileSkipped $fileFailed]
        }
    }
    set status [catch {close $channel} message]

    # Count a file that stopped before its summary as one failure
    if {![llength $summary]} {
        puts "$name: stopped before reporting its tests"
        if {$status} {
            puts $message
        }
        incr failed
        continue
    }
    lassign $summary filePassed fileSkipped fileFailed
    incr passed $filePassed
    incr skipped $fileSkipped
    incr failed $fileFailed
}

puts ""
puts "$skipped skipped"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
