# Power-order gains against the gain with every source present

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root scripts]
package require saiga::measure 1.0
cd $env(SIGNOFF_DIR)

# The reset is released at 45 us and the clocks rise at 40 us + k us, so
# whole periods from 65 us read the amplifier 20 us after the release.
set vin 1.2e-3
set start 65e-6
set period 1e-6
set count 8
set edge 40e-6

foreach {number order} {0 together 1 vm 2 clocks 3 vcmi} {
    foreach sign {1 -1} {
        puts "reading order_${number}_$sign.txt"
        set data [saiga::measure::wave::read order_${number}_$sign.txt]
        lassign [saiga::measure::wave::vector $data va] time values
        set output($sign) [saiga::measure::demod::average $time $values $start $period $count $edge]
    }
    set gain($order) [dict get [saiga::measure::gain::extract $output(1) $output(-1) $vin] gain_db]
    puts [saiga::measure::figure gain_${order}_db $gain($order)]
}

# read the reference as the channel bench does
foreach sign {1 -1} {
    puts "reading reference_$sign.txt"
    set data [saiga::measure::wave::read reference_$sign.txt]
    lassign [saiga::measure::wave::vector $data vd] time values
    set output($sign) [saiga::measure::wave::average $time $values 2.501e-6 $period 4]
}
set reference [dict get [saiga::measure::gain::extract $output(1) $output(-1) $vin] gain_db]
puts [saiga::measure::figure gain_reference_db $reference]

# report each order as its gain change from the reference
foreach order {together vm clocks vcmi} {
    puts [saiga::measure::figure late_${order}_db [expr {$gain($order) - $reference}]]
}
