# Wake-up settling and ripple

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root scripts]
package require saiga::measure 1.0
cd $env(SIGNOFF_DIR)

# chop period of the mode woken into, times of the wake-up and the end of
# the run from the deck; the clocks rise at 0.5 us and every period after
lassign $argv lpStart
set period [expr {$lpStart ? 2e-6 : 1e-6}]
set wake [expr {1e-6 * [saiga::measure::logged run.log wake_at_us]}]
set stop [expr {1e-6 * [saiga::measure::logged run.log stop_us]}]
set firstEdge [expr {$wake + 0.5e-6}]
set band 0.01
set rippleLimit 0.3e-3

puts "reading wake.txt"
set data [saiga::measure::wave::read wake.txt]
lassign [saiga::measure::wave::vector $data vo] time vo

# Settle after the wake-up, into a band around the mean of the last ten
# periods. A run whose last period is still outside the band reports
# 1000 us, so that its row fails with a figure.
lassign [saiga::measure::wave::period_means $time $vo $firstEdge $stop $period] \
    mids means
set final [expr {[tcl::mathop::+ {*}[lrange $means end-9 end]] / 10.0}]
set settled [saiga::measure::settle::means $mids $means $band $final $wake 1e-3]
puts [saiga::measure::figure wake_us [expr {1e6 * $settled}]]
puts [saiga::measure::figure wake_output_mv [expr {1e3 * $final}]]

# Find when the ripple, over four periods sliding by one, last exceeds its
# limit after the wake-up.
set rippleAt $firstEdge
set count [expr {int(floor(($stop - $firstEdge) / $period + 1e-9)) - 4}]
for {set k 0} {$k <= $count} {incr k} {
    set from [expr {$firstEdge + $k * $period}]
    if {[saiga::measure::ripple::peak $time $vo $from $period 4] > $rippleLimit} {
        set rippleAt [expr {$from + 4 * $period}]
    }
}
puts [saiga::measure::figure wake_ripple_us [expr {1e6 * ($rippleAt - $wake)}]]
