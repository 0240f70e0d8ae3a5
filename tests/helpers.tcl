# Shared test setup

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set testsDir [file dirname [file normalize [info script]]]
set casesDir [file join $testsDir cases]
set root [file dirname $testsDir]
lappend auto_path [file join $root scripts]
package require saiga::measure 1.0

# Match a number against {expected tolerance}
proc nearMatch {expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual]
        && abs($actual - $value) <= $tolerance}
}
customMatch near nearMatch

# Read one committed case
proc readCase {name} {
    saiga::measure::wave::read [file join $::casesDir $name]
}

# Take one vector of a committed case
proc caseVector {name vector} {
    saiga::measure::wave::vector [readCase $name] $vector
}
