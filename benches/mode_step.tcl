# Gain step between the modes

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root scripts]
package require saiga::measure 1.0
cd $env(SIGNOFF_DIR)

# Read channel_SIGN.txt at 1 us and channel_lp_SIGN.txt at 2 us periods,
# each averaged over four whole periods from the third.
lassign $argv vin
set modes {normal {channel 1e-6} lp {channel_lp 2e-6}}

foreach {mode setting} $modes {
    lassign $setting prefix period
    set start [expr {2.5 * $period + 1e-9}]
    foreach sign {1 -1} {
        puts "reading ${prefix}_$sign.txt"
        set data [saiga::measure::wave::read ${prefix}_$sign.txt]
        lassign [saiga::measure::wave::vector $data vd] time values
        set channel($sign) [saiga::measure::wave::average $time $values $start $period 4]
        lassign [saiga::measure::wave::vector $data idd] time values
        set current($sign) [saiga::measure::wave::average $time $values $start $period 4]
    }
    set result [saiga::measure::gain::extract $channel(1) $channel(-1) $vin]
    set gain($mode) [dict get $result gain_db]
    set idd($mode) [expr {1e6 * ($current(1) + $current(-1)) / 2}]
}

# report both modes and the step
puts [saiga::measure::figure gain_normal_db $gain(normal)]
puts [saiga::measure::figure gain_lp_db $gain(lp)]
puts [saiga::measure::figure gain_lp_step_db [expr {$gain(lp) - $gain(normal)}]]
puts [saiga::measure::figure idd_normal_ua $idd(normal)]
puts [saiga::measure::figure idd_lp_ua $idd(lp)]
