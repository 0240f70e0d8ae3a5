# Mode-change settling against the settled output of the new mode

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root scripts]
package require saiga::measure 1.0
cd $env(SIGNOFF_DIR)

# The lp level after the change selects the new chop period. Both clock
# rates rise 0.1 us after the change and every 2 us from 0.5 us.
lassign $argv lpEnd
set period [expr {$lpEnd ? 2e-6 : 1e-6}]
set change [expr {1e-6 * [saiga::measure::logged run.log change_at_us]}]
set stop [expr {1e-6 * [saiga::measure::logged run.log stop_us]}]
set edge [expr {$change + 0.1e-6}]
set band 0.01

# settled output of the new mode: the demodulated mean over four periods
# from the third rising edge of a run started centred
puts "reading reference.txt"
set data [saiga::measure::wave::read reference.txt]
lassign [saiga::measure::wave::vector $data vd] time vd
set reference [saiga::measure::wave::average $time $vd \
    [expr {0.5e-6 + 2 * $period}] $period 4]
puts [saiga::measure::figure reference_mv [expr {1e3 * $reference}]]

# period means after the change
puts "reading change.txt"
set data [saiga::measure::wave::read change.txt]
lassign [saiga::measure::wave::vector $data vo] time vo
lassign [saiga::measure::wave::period_means $time $vo $edge $stop $period] \
    mids means

# Report the settling time into the band around the reference. A run whose
# last period is still outside the band reports 1000 us, so that its row
# fails with a figure.
set settled [saiga::measure::settle::means $mids $means $band $reference \
    $change 1e-3]
puts [saiga::measure::figure settle_us [expr {1e6 * $settled}]]

# error of the period that ends 200 us after the first edge, and of the
# last period, in % of the reference
set index [expr {int(floor(200e-6 / $period + 1e-9)) - 1}]
set at200 [lindex $means $index]
puts [saiga::measure::figure error_200us_pct \
    [expr {100.0 * ($at200 - $reference) / $reference}]]
puts [saiga::measure::figure error_end_pct \
    [expr {100.0 * ([lindex $means end] - $reference) / $reference}]]
