# Saiga measurement package

package require Tcl 8.6

namespace eval ::saiga::measure {
    variable here [file dirname [file normalize [info script]]]
}

# Return value as a double, or fail naming it as what. Only plain decimal
# numbers are taken, because Tcl would also read nan, inf, hex and octal.
proc ::saiga::measure::Number {value what} {
    set pattern {^\s*[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?\s*$}
    if {![regexp $pattern $value] || ![scan $value %g number]
            || abs($number) > 1.7976931348623157e308} {
        error "$what is not a finite number: \"$value\""
    }
    return $number
}

# Format one result line as "name = value" for the post scripts.
# name is a single word without "="; value must be a finite number.
proc ::saiga::measure::figure {name value} {
    if {![regexp {^[^\s=]+$} $name]} {
        error "figure name \"$name\" must be one word without \"=\""
    }
    set number [Number $value "figure $name"]
    return [format "%s = %.6g" $name $number]
}

# Return the number that a log prints as "name = value", the last such line.
# Fails if the log has no such line or the value is not a number.
proc ::saiga::measure::logged {path name} {
    if {![file isfile $path]} {
        error "log $path does not exist"
    }
    set channel [open $path r]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }
    set lines [regexp -all -inline -line "^[string map {. \\.} $name] = (.*)$" $text]
    if {![llength $lines]} {
        error "$path has no line \"$name = ...\""
    }
    return [Number [string trim [lindex $lines end]] "$name in $path"]
}

# Load the topics
source [file join $::saiga::measure::here wave.tcl]
source [file join $::saiga::measure::here demod.tcl]
source [file join $::saiga::measure::here gain.tcl]
source [file join $::saiga::measure::here settle.tcl]
source [file join $::saiga::measure::here noise.tcl]
source [file join $::saiga::measure::here fit.tcl]
source [file join $::saiga::measure::here ripple.tcl]

package provide saiga::measure 1.0
