# Committed waveform cases

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Read a file as bytes
proc slurp {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

# List the waveform files in a folder
proc caseNames {folder} {
    lsort [lmap path [glob -nocomplain -directory $folder *.txt] {
        file tail $path
    }]
}

# Regenerate into a fresh folder. The folder lies under the system
# temporary directory, because tcltest reports files left in the
# working directory.
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    saiga-measure-cases-[pid]]
file delete -force $scratch
exec [info nameofexecutable] [file join $casesDir generate.tcl] $scratch

test cases-1 {the generator writes the committed set of files} -body {
    expr {[caseNames $scratch] eq [caseNames $casesDir]}
} -result 1

test cases-2 {every committed case equals a fresh one} -body {
    set stale {}
    foreach name [caseNames $scratch] {
        set committed [file join $casesDir $name]
        if {![file exists $committed]
                || [slurp $committed] ne [slurp [file join $scratch $name]]} {
            lappend stale $name
        }
    }
    set stale
} -result {}

test cases-3 {the generator writes the same files twice} -setup {
    set again $scratch-again
    exec [info nameofexecutable] [file join $casesDir generate.tcl] $again
} -body {
    set differ {}
    foreach name [caseNames $scratch] {
        if {[slurp [file join $scratch $name]] ne [slurp [file join $again $name]]} {
            lappend differ $name
        }
    }
    set differ
} -cleanup {
    file delete -force $again
} -result {}

test cases-4 {the cases stay small} -body {
    set total 0
    foreach path [glob -directory $casesDir *] {
        incr total [file size $path]
    }
    expr {$total < 200000}
} -result 1

test cases-5 {the generator is described} -body {
    set text [slurp [file join $casesDir README.rst]]
    expr {[string first generate.tcl $text] >= 0}
} -result 1

file delete -force $scratch
cleanupTests
