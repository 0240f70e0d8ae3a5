# Wake-up and mode-change settling

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root scripts]
package require saiga::measure 1.0
cd $env(SIGNOFF_DIR)

# Periods of the mode before and after the change, from the lp level at wake
lassign $argv lpStart
set wake 30e-6
set toggle 230.4e-6
set firstEdge 30.5e-6
set changeEdge 230.5e-6
set stop 430.4e-6
set band 0.01
set rippleLimit 0.3e-3
if {$lpStart} {
    set periods [list 2e-6 1e-6]
} else {
    set periods [list 1e-6 2e-6]
}

puts "reading wake.txt"
set data [saiga::measure::wave::read wake.txt]
lassign [saiga::measure::wave::vector $data vo] time vo

# Return the mid-times and means of each whole period from start to end.
proc period_means {time values start end period} {
    set mids {}
    set means {}
    set count [expr {int(floor(($end - $start) / $period + 1e-9))}]
    for {set k 0} {$k < $count} {incr k} {
        set from [expr {$start + $k * $period}]
        lappend mids [expr {$from + $period / 2.0}]
        lappend means [saiga::measure::wave::average $time $values $from $period 1]
    }
    return [list $mids $means]
}

# Return the settling time after start of the period means into a band
# around the mean of the last ten periods, and that mean. A run whose last
# period is still outside the band reports 1000 us, so that its row fails
# with a figure.
proc settle_after {mids means start band} {
    set final [expr {[tcl::mathop::+ {*}[lrange $means end-9 end]] / 10.0}]
    set first [lindex $mids 0]
    if {[catch {saiga::measure::settle::time $mids $band $first \
            output $means $final} settled]} {
        if {![string match "never settled*" $settled]} {
            error $settled
        }
        puts "wake_up: $settled"
        return [list 1e-3 $final]
    }
    return [list [expr {$settled + $first - $start}] $final]
}

# settle after the wake-up
lassign $periods before after
lassign [period_means $time $vo $firstEdge $changeEdge $before] mids means
lassign [settle_after $mids $means $wake $band] settled final
puts [saiga::measure::figure wake_us [expr {1e6 * $settled}]]
puts [saiga::measure::figure wake_output_mv [expr {1e3 * $final}]]

# Find when the ripple, over four periods sliding by one, last exceeds its
# limit after the wake-up.
set rippleAt $firstEdge
set count [expr {int(floor(($changeEdge - $firstEdge) / $before + 1e-9)) - 4}]
for {set k 0} {$k <= $count} {incr k} {
    set from [expr {$firstEdge + $k * $before}]
    if {[saiga::measure::ripple::peak $time $vo $from $before 4] > $rippleLimit} {
        set rippleAt [expr {$from + 4 * $before}]
    }
}
puts [saiga::measure::figure wake_ripple_us [expr {1e6 * ($rippleAt - $wake)}]]

# settle after the mode change
lassign [period_means $time $vo $changeEdge $stop $after] mids means
lassign [settle_after $mids $means $toggle $band] settled final
puts [saiga::measure::figure mode_change_us [expr {1e6 * $settled}]]
puts [saiga::measure::figure mode_change_output_mv [expr {1e3 * $final}]]
