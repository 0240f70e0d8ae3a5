# Startup bench figures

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
set signals [list bias $bias $reference(reference_bias_ua) \
    amplifier $amplifier $reference(reference_amp_ua)]
if {[catch {saiga::measure::settle::times $time $band $rampEnd {*}$signals} times]} {
    if {![string match "never settled*" $times]} {
        error $times
    }
    puts "startup: $times"
    set times [dict create never 1e-3]
}
dict for {name value} $times {
    puts [saiga::measure::figure settle_${name}_us [expr {1e6 * $value}]]
}
puts [saiga::measure::figure settle_us [expr {1e6 * [::tcl::mathfunc::max {*}[dict values $times]]}]]

# Report a ready that never rises as 1000 us, as for a current that never settles
set ready [saiga::measure::logged run.log ready_us]
if {$ready < 0} {
    puts "startup: ready never rose"
    set ready 1000.0
} else {
    set ready [expr {$ready - 1e6 * $rampEnd}]
}
puts [saiga::measure::figure ready_after_ramp_us $ready]

# Compare ready with the bias cell's own current, because the amplifier's
# current moves when ready releases the sense nodes
set biasSettled [expr {[dict exists $times bias] ? 1e6 * [dict get $times bias] : 1000.0}]
puts [saiga::measure::figure ready_after_settle_us [expr {$ready - $biasSettled}]]
