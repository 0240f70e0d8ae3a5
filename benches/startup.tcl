# startup bench figures

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root scripts]
package require saiga::measure 1.0
cd $env(SIGNOFF_DIR)

set rampEnd 11e-6
set band 0.01

# read the forced-start reference and the ramp record
foreach name {reference_bias_ua reference_amp_ua} {
    set reference($name) [saiga::measure::logged run.log $name]
}
puts "reading startup.txt"
set data [saiga::measure::wave::read startup.txt]
lassign [saiga::measure::wave::vector $data bias_ua] time bias
lassign [saiga::measure::wave::vector $data amp_ua] time amplifier

# A current that ends outside its band has never settled. Report it as
# 1000 us so that the row fails with a figure rather than a void run.
if {[catch {
    saiga::measure::settle::time $time $band $rampEnd \
        bias $bias $reference(reference_bias_ua) \
        amplifier $amplifier $reference(reference_amp_ua)
} settle]} {
    if {![string match "never settled*" $settle]} {
        error $settle
    }
    puts "startup: $settle"
    set settle 1e-3
}
puts [saiga::measure::figure settle_us [expr {1e6 * $settle}]]
