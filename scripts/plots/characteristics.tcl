# Datasheet characteristics table

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root scripts]
package require saiga::measure 1.0
package require csv

set signoff [file join $root build signoff]
set output [file join $root doc characteristics.rst]
if {[llength $argv] > 2} {
    puts stderr "usage: tclsh scripts/plots/characteristics.tcl ?signoff folder? ?output file?"
    exit 2
}
if {[llength $argv] >= 1} {
    set signoff [file normalize [lindex $argv 0]]
}
if {[llength $argv] == 2} {
    set output [file normalize [lindex $argv 1]]
}

# configuration, row, parameter, source
set rows {
    channel gain                "Channel gain, +-2 fF"                       extracted
    channel gain_mismatch       "Channel gain, +-2 fF, 30 mismatch samples"  extracted
    channel fullscale_gain      "Channel gain, +-5 fF"                       extracted
    channel model_channel_gain  "Channel gain, +-2 fF, model"                model
    channel model_gain          "Model gain minus transistor gain"           "model, extracted"
    channel nonlinearity        "Nonlinearity, +-5 fF (stretch)"             model
    channel noise               "Input noise density, 100 Hz to 1 kHz"       "extracted, .noise estimate"
    channel offset              "Residual input offset, mean - 3 sigma and mean + 3 sigma, 30 samples" extracted
    channel supply_current      "Supply current, clocks running"             extracted
    channel bandwidth           "Amplifier -3 dB bandwidth, 1 pF a side"     extracted
    channel input_capacitance   "Input capacitance a side, 1 MHz"            extracted
    channel cmfb_phase_margin   "CMFB phase margin"                          extracted
    channel startup             "Bias settled after a 10 us supply ramp"     extracted
    channel ready_after_ramp    "Ready after the end of the ramp, 10 fF on ready" extracted
    channel sense_common_mode   "Sense-node common mode minus vcmi after start-up" extracted
    channel sense_recovery_up   "Sense-node recovery after a 60 mV step up"  extracted
    channel sense_recovery_down "Sense-node recovery after a 60 mV step down" extracted
    probes  stack_margin        "Least stack margin, full scale, 30 mismatch samples" schematic
    channel gain_lp             "Low-power mode: channel gain, +-2 fF, 500 kHz" extracted
    channel gain_lp_step        "Low-power mode: gain minus normal-mode gain" extracted
    channel noise_lp            "Low-power mode: input noise density"        "extracted, .noise estimate"
    channel offset_lp           "Low-power mode: residual input offset, mean - 3 sigma and mean + 3 sigma, 30 samples" extracted
    channel supply_current_lp   "Low-power mode: supply current, clocks running" extracted
    channel bandwidth_lp        "Low-power mode: amplifier -3 dB bandwidth"  extracted
    channel supply_current_pd   "Power-down: supply current"                 extracted
    channel wake_up             "Wake-up into normal mode, output within 1%" extracted
    channel wake_up_lp          "Wake-up into low-power mode, output within 1%" extracted
    channel mode_change_normal  "Change to normal mode, output within 1%"    extracted
}

# Read the [[spec]] blocks of a configuration and the files it includes.
proc limits {path} {
    if {![file isfile $path]} {
        error "configuration $path does not exist"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set result [dict create]
    set name ""
    foreach line $lines {
        if {[regexp {^include\s*=\s*"([^"]+)"} $line -> included]} {
            set result [dict merge $result [limits [file join $::root $included]]]
        } elseif {[regexp {^\[\[spec\]\]} $line]} {
            set name ""
        } elseif {[regexp {^\[} $line]} {
            set name -
        } elseif {$name ne "-" && [regexp {^name\s*=\s*"([^"]+)"} $line -> value]} {
            set name $value
            dict set result $name [dict create]
        } elseif {$name ni {"" -} && [regexp {^(min|max|unit)\s*=\s*"?([^"]+)"?\s*$} $line -> key value]} {
            dict set result $name $key [string trim $value]
        }
    }
    return $result
}

# Read the values that a sign-off run left, keyed by row.
proc values {path} {
    if {![file isfile $path]} {
        error "$path does not exist, run make signoff first"
    }
    puts "reading $path"
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header \"[lindex $lines 0]\""
    }
    set result [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "$path: \"$line\" has [llength $fields] fields, not 5"
        }
        lassign $fields row where value unit
        set number [saiga::measure::Number $value "$row at $where in $path"]
        dict lappend result $row [list $where $number $unit]
    }
    return $result
}

# Format a number with four significant digits.
proc shown {value} {
    set text [format %.4g $value]
    regsub {e([-+])0*([0-9])} $text {e\1\2} text
    return $text
}

# Collect every row
foreach configuration {channel probes} {
    set limit($configuration) [limits [file join $root signoff $configuration.toml]]
    set value($configuration) [values [file join $signoff $configuration spec values.csv]]
}
set table {}
foreach {configuration row parameter source} $rows {
    if {![dict exists $value($configuration) $row]} {
        error "no values of row $row in the $configuration run"
    }
    if {![dict exists $limit($configuration) $row]} {
        error "no row $row in signoff/$configuration.toml"
    }
    set entries [dict get $value($configuration) $row]
    set numbers [lmap entry $entries {lindex $entry 1}]
    set typical [lmap entry $entries {
        if {![string match tt* [lindex $entry 0]]} continue
        lindex $entry 1
    }]
    if {![llength $typical]} {
        error "row $row has no value at tt"
    }
    set spec [dict get $limit($configuration) $row]
    if {[dict exists $spec min] && [dict exists $spec max]} {
        set bounds "[dict get $spec min] to [dict get $spec max]"
    } elseif {[dict exists $spec min]} {
        set bounds "at least [dict get $spec min]"
    } else {
        set bounds "at most [dict get $spec max]"
    }
    lappend table [list $parameter $bounds \
        [shown [tcl::mathfunc::min {*}$numbers]] \
        [shown [expr {[tcl::mathop::+ 0.0 {*}$typical] / [llength $typical]}]] \
        [shown [tcl::mathfunc::max {*}$numbers]] \
        [dict get $spec unit] $source]
}

# Write the table
set handle [open $output w]
puts $handle ".. Generated by scripts/plots/characteristics.tcl from the values.csv files"
puts $handle "   that make signoff leaves in build/signoff. Do not edit."
puts $handle ""
puts $handle ".. list-table::"
puts $handle "   :header-rows: 1"
puts $handle ""
foreach line [concat [list {Parameter Limit Min Typ Max Unit Source}] $table] {
    set first 1
    foreach cell $line {
        puts $handle [expr {$first ? "   * - $cell" : "     - $cell"}]
        set first 0
    }
}
close $handle
puts "wrote $output"
