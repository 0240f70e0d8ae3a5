# Noise bench figures

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root scripts]
package require saiga::measure 1.0
cd $env(SIGNOFF_DIR)

set harmonics {1 3 5 7}
set blocks {
    bias      {xbias.}
    mod       {xmod.}
    demod     {xdemod.}
    lpf       {xlpf.}
    servo     {xservo.}
}

# Classify every amp_core device by the nets it touches, because an
# extracted core renumbers its devices and keeps only the net names.
set coreNets {
    sense     {vgb hold rstb na vcmr}
    replica   {tsr dpr xls rtc lsn}
    cmfb      {eca ecb eta etb ed1 oc vhi vlo vocm}
    pair      {inp inn}
    loads     {cms}
    cascodes  {outp outn}
    sinks     {sn1 sn2 vcmfs}
    tail      {tc ts}
}
proc core_block {nets} {
    foreach {block names} $::coreNets {
        foreach net $nets {
            if {$net in $names} {
                return $block
            }
        }
    }
    return core
}

# read the netlist that this run simulated
set handle [open cells.spice]
set text [string map {"\n+" " "} [read $handle]]
close $handle

# Return the ports of one subcircuit in cells.spice and the name and the
# rest of the line of each of its instances.
proc subcircuit {name} {
    set ports {}
    set instances {}
    set inside 0
    foreach line [split $::text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$name\\s+(.*)\$" $line -> portList]} {
            set inside 1
            set ports [string tolower $portList]
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp -nocase {^(x\S+)\s+(.*)$} $line -> device rest]} {
            lappend instances [string tolower $device] $rest
        }
    }
    return [list $ports $instances]
}

# Map each device of the amp_core subcircuit that this run simulated. An
# extracted resistor is a chain of strips joined by unnamed nets, so strips
# that share such a net take the block of the whole chain.
set devices [dict create]
lassign [subcircuit amp_core] ports instances
foreach {device rest} $instances {
    set nets {}
    foreach word [string tolower $rest] {
        if {[string match sky130_fd_pr__* $word] || [string match *=* $word]} {
            break
        }
        lappend nets $word
    }
    dict set devices $device [list $nets [string match -nocase *res_high_po* $rest]]
}
if {![dict size $devices]} {
    error "no amp_core subcircuit in cells.spice"
}
set named [concat $ports {*}[dict values $coreNets]]
set chains [dict create]
dict for {device entry} $devices {
    lassign $entry nets resistor
    if {$resistor} {
        foreach net $nets {
            if {$net ni $named} {
                dict lappend chains $net $device
            }
        }
    }
}
set coreDevices [dict create]
dict for {device entry} $devices {
    lassign $entry nets resistor
    set seen [list $device]
    set pending [list $device]
    while {[llength $pending]} {
        set pending [lassign $pending current]
        foreach net [lindex [dict get $devices $current] 0] {
            if {$resistor && [dict exists $chains $net]} {
                foreach other [dict get $chains $net] {
                    if {$other ni $seen} {
                        lappend seen $other
                        lappend pending $other
                        lappend nets {*}[lindex [dict get $devices $other] 0]
                    }
                }
            }
        }
    }
    dict set coreDevices $device [core_block $nets]
}

# Return the block of a device total, or an empty string for a part.
proc block_of {name} {
    if {[regexp {^onoise\.m\.(.+)\.msky130_fd_pr__[a-z0-9_]+$} $name -> path]} {
    } elseif {[regexp {^onoise_r\.(.+)\.(rbody|rhead)$} $name -> path]} {
    } elseif {$name eq "onoise_rvm"} {
        return vm
    } else {
        return ""
    }
    if {[regexp {^xamp\.(x[^.]+)} $path -> device]} {
        if {[dict exists $::coreDevices $device]} {
            return [dict get $::coreDevices $device]
        }
        error "amp_core device $device is not in cells.spice"
    }
    foreach {block prefixes} $::blocks {
        foreach prefix $prefixes {
            if {[string match $prefix* $path]} {
                return $block
            }
        }
    }
    return bench
}

# Return the output density of each block at one row of a noise record.
proc block_densities {data row} {
    set power [dict create]
    dict for {name values} $data {
        set block [block_of $name]
        if {$block ne ""} {
            set sum [expr {[dict exists $power $block] ? [dict get $power $block] : 0.0}]
            dict set power $block [expr {$sum + [lindex $values $row] ** 2}]
        }
    }
    if {![dict size $power]} {
        error "no device densities in the noise record"
    }
    dict map {block value} $power {expr {sqrt($value)}}
}

# fold each block's input-referred density over the odd harmonics, in
# each clock phase, and average the two phases' powers
foreach phase {1 2} {
    foreach name {core_gain_db bandwidth_hz} {
        set scalar($name) [saiga::measure::logged run.log ${name}_$phase]
    }
    puts "reading noise_gain_$phase.txt and noise_core_$phase.txt"
    lassign [saiga::measure::wave::vector [saiga::measure::wave::read noise_gain_$phase.txt] gain] frequency gain
    set core [saiga::measure::wave::read noise_core_$phase.txt]
    lassign [saiga::measure::wave::vector $core onoise_spectrum] coreFrequency total
    if {$frequency ne $coreFrequency || [llength $frequency] != 7} {
        error "noise_gain_$phase.txt and noise_core_$phase.txt must both hold the chopping frequency and its next six multiples"
    }

    # Take the chop period from the deck's sweep, whose first point is the
    # chopping frequency, so that each mode's deck sets it once.
    set fchop [lindex $frequency 0]
    foreach f $frequency k {1 2 3 4 5 6 7} {
        if {abs($f - $k * $fchop) > 1e-6 * $f} {
            error "noise_gain_$phase.txt holds $f Hz where $k times the chopping frequency $fchop Hz was expected"
        }
    }
    set period [expr {1.0 / $fchop}]
    set folded [dict create]
    foreach k $harmonics {
        set row [expr {$k - 1}]
        set g [lindex $gain $row]
        dict set folded total $k [saiga::measure::noise::refer [lindex $total $row] $g]
        dict for {block density} [block_densities $core $row] {
            dict set folded $block $k [saiga::measure::noise::refer $density $g]
        }
    }
    dict for {block densities} $folded {
        set value [saiga::measure::noise::fold $densities]
        set power($block) [expr {([info exists power($block)] ? $power($block) : 0.0) + $value ** 2 / 2}]
    }
    puts [saiga::measure::figure density_phase${phase}_nv [expr {1e9 * [saiga::measure::noise::fold [dict get $folded total]]}]]
}
foreach block [array names power] {
    set share($block) [expr {sqrt($power($block))}]
}

# List the filter's resistors, so that one missing from the noise record fails
set filterResistors {}
foreach {device rest} [lindex [subcircuit lpf] 1] {
    if {[string match -nocase *res_high_po* $rest]} {
        lappend filterResistors $device
    }
}
if {![llength $filterResistors]} {
    error "the lpf subcircuit in cells.spice has no resistor"
}

# refer the filter resistors through the channel gain
puts "reading noise_filter.txt"
set filterRecord [saiga::measure::wave::read noise_filter.txt]
foreach device $filterResistors {
    if {![dict exists $filterRecord onoise_r.xlpf.$device.rbody]} {
        error "noise_filter.txt has no onoise_r.xlpf.$device.rbody, the lpf resistor $device made no noise"
    }
}
set filter [block_densities $filterRecord 0]
set settling [expr {1 - 4 / (2 * acos(-1) * $scalar(bandwidth_hz) * $period)}]
set channelGain [expr {10 ** ($scalar(core_gain_db) / 20) * $settling}]
set share(filter) [saiga::measure::noise::refer [dict get $filter lpf] $channelGain]

set density [saiga::measure::noise::rss [dict create core $share(total) filter $share(filter)]]
puts [saiga::measure::figure density_nv [expr {1e9 * $density}]]
foreach block [lsort [array names share]] {
    if {$block ne "total"} {
        puts [saiga::measure::figure share_${block}_nv [expr {1e9 * $share($block)}]]
    }
}
