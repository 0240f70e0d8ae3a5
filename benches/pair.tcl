# Gain and offset from a +dC and -dC pair

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root scripts]
package require saiga::measure 1.0
cd $env(SIGNOFF_DIR)

# Read PREFIX_1.txt and PREFIX_-1.txt, named by the first argument. The
# channel output is vd or vo; va, idd and the ripple of vo are used where
# a record has them. The chop period defaults to 1 us.
lassign $argv prefix vin start offset_figure period
if {$period eq ""} {set period 1e-6}
set edge [expr {$period / 2 + 1e-9}]
set count 4

# average each polarity's record over whole periods
foreach sign {1 -1} {
    puts "reading ${prefix}_$sign.txt"
    set data [saiga::measure::wave::read ${prefix}_$sign.txt]
    set output [expr {[dict exists $data vd] ? "vd" : "vo"}]
    lassign [saiga::measure::wave::vector $data $output] time values
    set channel($sign) [saiga::measure::wave::average $time $values $start $period $count]
    if {[dict exists $data va]} {
        lassign [saiga::measure::wave::vector $data va] time values
        set amplifier($sign) [saiga::measure::demod::average $time $values $start $period $count $edge]
        set level($sign) [saiga::measure::wave::average $time $values $start $period $count]
    }
    if {[dict exists $data vo]} {
        lappend records {*}[saiga::measure::wave::vector $data vo]
    }
    if {[dict exists $data idd]} {
        lassign [saiga::measure::wave::vector $data idd] time values
        set current($sign) [saiga::measure::wave::average $time $values $start $period $count]
    }
}

# gain from the difference, offset from the sum
set result [saiga::measure::gain::extract $channel(1) $channel(-1) $vin]
puts [saiga::measure::figure gain_db [dict get $result gain_db]]
puts [saiga::measure::figure $offset_figure [expr {1e6 * [dict get $result offset_in]}]]
if {[info exists amplifier]} {
    set core [saiga::measure::gain::extract $amplifier(1) $amplifier(-1) $vin]
    puts [saiga::measure::figure amp_gain_db [dict get $core gain_db]]
}
# The signal averages out of the amplifier output over whole periods, and
# the half-sum of the two polarities cancels what an un-centred sense node
# leaves, so this is the offset that the servo leaves.
if {[info exists level]} {
    puts [saiga::measure::figure servo_residual_mv [expr {1e3 * ($level(1) + $level(-1)) / 2}]]
}
if {[info exists current]} {
    puts [saiga::measure::figure idd_ua [expr {1e6 * ($current(1) + $current(-1)) / 2}]]
}

# take the worse polarity's ripple at the channel output
if {[info exists records]} {
    set ripple [saiga::measure::ripple::worst $start $period $count {*}$records]
    puts [saiga::measure::figure ripple_mvpp [expr {1e3 * $ripple}]]
}
