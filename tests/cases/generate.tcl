# Synthetic waveform cases

# Pick the output folder
set here [file dirname [file normalize [info script]]]
set folder [expr {$argc ? [lindex $argv 0] : $here}]
file mkdir $folder

# Set the chopping period and edge ramp
set period 1e-6
set rise 1e-9

# Start the fill sequence
set step 0

# Return count fill times strictly between from and to. The spacing
# follows a golden-ratio sequence, so it is uneven like an adaptive
# step yet the same on every run, and each time sits on a 1 ps grid so
# that it prints exactly.
proc fill {from to count} {
    global step
    set weights {}
    set total 0.0
    for {set index 0} {$index <= $count} {incr index} {
        incr step
        set fraction [expr {$step * 0.6180339887498949}]
        set weight [expr {0.4 + $fraction - floor($fraction)}]
        lappend weights $weight
        set total [expr {$total + $weight}]
    }
    set times {}
    set sum 0.0
    foreach weight [lrange $weights 0 end-1] {
        set sum [expr {$sum + $weight}]
        lappend times [expr {round(($from + ($to - $from) * $sum / $total)
            / 1e-12) * 1e-12}]
    }
    return $times
}

# Return the sorted union of breakpoints with fill between them.
proc grid {breakpoints spacing} {
    set breakpoints [lsort -real -unique $breakpoints]
    set times [list [lindex $breakpoints 0]]
    foreach from [lrange $breakpoints 0 end-1] to [lrange $breakpoints 1 end] {
        set count [expr {int(($to - $from) / $spacing)}]
        lappend times {*}[fill $from $to $count] $to
    }
    return $times
}

# Format one row as wrdata does
proc line {row} {
    set text ""
    foreach value $row {
        append text [format "% .8e " $value]
    }
    return $text
}

# Write rows in the wrdata layout
proc write {name names rows} {
    global folder
    set channel [open [file join $folder $name] w]
    fconfigure $channel -translation lf
    set header ""
    foreach vector $names {
        append header [format " %-15s" $vector]
    }
    puts $channel $header
    foreach row $rows {
        puts $channel [line $row]
    }
    close $channel
    puts "wrote $name ([llength $rows] rows)"
}

# Write raw text for the garbled cases
proc writeText {name text} {
    global folder
    set channel [open [file join $folder $name] w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
    puts "wrote $name"
}

# Square tone with edges at 0.25 us
proc square {time} {
    global period rise
    set phase [expr {fmod($time - 0.25e-6 + 10 * $period, $period)}]
    set half [expr {$period / 2.0}]
    if {$phase < $rise} {
        return [expr {-1.0 + 2.0 * $phase / $rise}]
    } elseif {$phase < $half} {
        return 1.0
    } elseif {$phase < $half + $rise} {
        return [expr {1.0 - 2.0 * ($phase - $half) / $rise}]
    }
    return -1.0
}

# Triangle with its low corner at 0.1 us and high corner at 0.6 us
proc triangle {time} {
    global period
    set phase [expr {fmod($time - 0.1e-6 + 10 * $period, $period)}]
    set half [expr {$period / 2.0}]
    if {$phase < $half} {
        return [expr {0.2 * (-1.0 + 2.0 * $phase / $half)}]
    }
    return [expr {0.2 * (1.0 - 2.0 * ($phase - $half) / $half)}]
}

# Build the chopped tone
set breakpoints {0.0 10e-6}
for {set cycle 0} {$cycle < 10} {incr cycle} {
    foreach offset {0.1e-6 0.25e-6 0.251e-6 0.6e-6 0.75e-6 0.751e-6} {
        lappend breakpoints [expr {$cycle * $period + $offset}]
    }
}
set toneRows {}
foreach time [grid $breakpoints 40e-9] {
    set chop [square $time]
    lappend toneRows [list $time [expr {0.95 + 0.1 * $chop}] \
        [expr {0.85 - 0.1 * $chop}] [triangle $time]]
}
set toneNames {time v(outp) v(outn) v(tri)}
write tone.txt $toneNames $toneRows

# Cut the tone as a run that stopped early
set truncatedRows {}
foreach row $toneRows {
    if {[lindex $row 0] > 6.5e-6} {
        break
    }
    lappend truncatedRows $row
}
write truncated.txt $toneNames $truncatedRows

# Build a linear ramp
set rampRows {}
foreach time [grid {0.0 10e-6} 70e-9] {
    lappend rampRows [list $time [expr {0.1 + 2e4 * $time}]]
}
write ramp.txt {time v(ramp)} $rampRows

# Build two vectors in both column orders
set orderRows {}
set swappedRows {}
foreach time [grid {0.0 1e-6} 50e-9] {
    set a [expr {0.3 + 1e4 * $time}]
    set b [expr {-0.2 - 2e4 * $time}]
    lappend orderRows [list $time $a $b]
    lappend swappedRows [list $time $b $a]
}
write order_ab.txt {time v(a) v(b)} $orderRows
write order_ba.txt {time v(b) v(a)} $swappedRows

# Build settling signals after a ramp ending at 2 us
set start 2e-6
set settleRows {}
foreach time [grid [list 0.0 $start 10e-6] 20e-9] {
    if {$time <= $start} {
        set fraction [expr {$time / $start}]
        set supply [expr {-1.5e-3 * 1.5 * $fraction}]
        set bias [expr {20e-6 * 0.8 * $fraction}]
        set drift 0.9
    } else {
        set elapsed [expr {$time - $start}]
        set supply [expr {-1.5e-3 * (1.0 + 0.5 * exp(-$elapsed / 1e-6))}]
        set bias [expr {20e-6 * (1.0 - 0.2 * exp(-$elapsed / 0.5e-6))}]
        set drift [expr {0.9 + 2e3 * $elapsed}]
    }
    lappend settleRows [list $time $supply $bias $drift]
}
write settle.txt {time i(vdd) i(vbias) v(drift)} $settleRows

# Build two sines with phases of +0.5 and -0.5 rad
set pi [expr {acos(-1.0)}]
set sineRows {}
foreach time [grid {0.0 4e-6} 12.5e-9] {
    set angle [expr {2.0 * $pi * $time / $period}]
    lappend sineRows [list $time [expr {0.3 + 0.2 * cos($angle - 0.5)}] \
        [expr {0.3 + 0.2 * cos($angle + 0.5)}]]
}
write sine.txt {time v(lag) v(lead)} $sineRows

# Build two triangle ripples on a settling drift
set ripplePoints {0.0 8e-6}
for {set cycle 0} {$cycle < 8} {incr cycle} {
    foreach offset {0.1e-6 0.6e-6} {
        lappend ripplePoints [expr {$cycle * $period + $offset}]
    }
}
set rippleRows {}
foreach time [grid $ripplePoints 40e-9] {
    set settling [expr {exp(-$time / 16.9e-6)}]
    lappend rippleRows [list $time \
        [expr {0.55 + 0.3e-3 * [triangle $time] + 0.5e-3 * $settling}] \
        [expr {0.55 + 0.6e-3 * [triangle $time] - 1.0e-3 * $settling}]]
}
write ripple.txt {time v(small) v(large)} $rippleRows

# Write the broken files
set header [format " %-15s %-15s" time v(ramp)]
set lines [lmap row [lrange $rampRows 0 11] {line $row}]
writeText empty.txt ""
writeText no_header.txt "[join $lines \n]\n"
writeText one_row.txt "$header\n[lindex $lines 0]\n"
writeText backwards.txt "$header\n[join [lreplace $lines 5 6\
    [lindex $lines 6] [lindex $lines 5]] \n]\n"
writeText cut_row.txt "$header\n[join [lrange $lines 0 8] \n]\n[string range\
    [lindex $lines 9] 0 15]"
writeText garbled.txt "$header\n[join [lreplace $lines 6 6\
    [string map {e-01 e-0l} [lindex $lines 6]]] \n]\n"
writeText nan.txt "$header\n[join [lreplace $lines 4 4\
    [format "% .8e  nan " [lindex $rampRows 4 0]]] \n]\n"
writeText repeated_time.txt "$header\n[join [linsert $lines 4\
    [lindex $lines 3]] \n]\n"
