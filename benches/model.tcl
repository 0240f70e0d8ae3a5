# Model bench

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root scripts]
package require saiga::measure 1.0

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set, the model bench runs under signoff"
    }
}
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set supply [saiga::measure::Number $env(SIGNOFF_VDD) SIGNOFF_VDD]
cd $env(SIGNOFF_DIR)

set period 1e-6
set bridge 2e-15
set vm 0.6
set sensor 500e-15
set amplitude 1.2e-3

# Write a bench deck into folder with the corner's header and cells, and
# with the project's include paths made absolute.
proc deck {bench folder} {
    file mkdir $folder
    set handle [open [file join $::root $bench]]
    set lines [split [read $handle] \n]
    close $handle
    set text [list [lindex $lines 0] ".include $::header" ".include $::netlist"]
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+((benches|netlist)/\S+)$} $line -> path]} {
            set line ".include [file join $::root $path]"
        }
        lappend text $line
    }
    set path [file join $folder run.sp]
    set handle [open $path w]
    puts $handle [join $text \n]
    close $handle
    return $path
}

# Run ngspice in folder and fail on any error it reports.
proc simulate {folder} {
    puts "simulating $folder"
    set log [file join $folder run.log]
    if {[catch {exec sh -c {cd "$1" && exec ngspice -b run.sp} sh $folder >& $log} message]} {
        error "ngspice failed in $folder: $message, see $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    # A failed stepping method counts only when no later one completes,
    # because ngspice goes on from dynamic gmin stepping to true gmin and
    # source stepping for the same operating point.
    set stepping ""
    foreach line [split $text \n] {
        if {[regexp -nocase {stepping failed} $line]} {
            set stepping [string trim $line]
        } elseif {[regexp -nocase {stepping completed} $line]} {
            set stepping ""
        } elseif {$stepping ne "" && [regexp -nocase {transient op} $line]} {
            error "ngspice reported \"$stepping\" in $log and fell back to a transient operating point"
        } elseif {[regexp -nocase {^\s*error|failed|aborted|timestep too small} $line]} {
            error "ngspice reported \"[string trim $line]\" in $log"
        }
    }
    if {$stepping ne ""} {
        error "ngspice reported \"$stepping\" in $log with no stepping completed after it"
    }
    return $log
}

# Run a bench's post script on the run in folder, keep its output as
# post.log there and return that log's path.
proc post {folder script args} {
    puts "running $script on $folder"
    set output [exec env SIGNOFF_DIR=[file normalize $folder] \
        tclsh [file join $::root $script] {*}$args 2>@ stderr]
    set log [file join $folder post.log]
    set handle [open $log w]
    puts $handle $output
    close $handle
    return $log
}

# Run the model in Icarus with the stimulus levels given.
proc model {name parameters start step levels hold} {
    set options {}
    dict for {key value} $parameters {
        lappend options -Pchannel_run.$key=[format %.9g $value]
    }
    puts "compiling the model for $name"
    exec iverilog -g2012 -s channel_run {*}$options -o $name.vvp \
        [file join $::root model/channel.sv] [file join $::root model/channel_run.sv] >@ stdout 2>@ stderr
    puts "running the model for $name"
    exec vvp -n $name.vvp +vdd=$::supply +dcap_start=$start +dcap_step=$step \
        +levels=$levels +hold=$hold +out=$name.txt > $name.log 2>@ stderr
    return [saiga::measure::wave::read $name.txt]
}

# Average the demodulated output over the last four periods of each level.
proc levels {data count hold} {
    lassign [saiga::measure::wave::vector $data demodulated] time demodulated
    set result {}
    for {set level 0} {$level < $count} {incr level} {
        set end [expr {($level + 1) * $hold * $::period}]
        set start [expr {$end - 4.5 * $::period}]
        lappend result [saiga::measure::wave::average $time $demodulated $start $::period 4]
    }
    return $result
}

# Measure the core with its loads
set log [simulate [file dirname [deck benches/model_core.spice core]]]
foreach name {output_cm dc_gain phase_1m cin_low filter_corner} {
    set core($name) [saiga::measure::logged $log $name]
}
if {$core(dc_gain) <= 0} {
    error "the core's gain through the demodulator is $core(dc_gain), it must be positive"
}
file copy -force core/model_ac.txt model_ac.txt

# Take the pole from the phase at 1 MHz, where the filter capacitor is a
# short and adds no phase of its own, so that the single pole settles each
# half period as the core does.
set pole [expr {1e6 / tan(-$core(phase_1m))}]

# Fit the static transfer over the full-scale sense swing
set swing [expr {2 * 5e-15 * $vm / ($sensor + $core(cin_low)) / 2}]
set transfer [saiga::measure::wave::read core/model_transfer.txt]
lassign [saiga::measure::wave::vector $transfer input] - input
lassign [saiga::measure::wave::vector $transfer amplifier] - amplifier
set inputs {}
set outputs {}
foreach x $input y $amplifier {
    if {abs($x) <= $swing * (1 + 1e-9)} {
        lappend inputs $x
        lappend outputs $y
    }
}
set fit [saiga::measure::fit::cubic $inputs $outputs]
set cubic [expr {[dict get $fit a3] / [dict get $fit a1]}]

# Fold the chopped noise as the noise bench does
set folder [file dirname [deck benches/noise.spice noise]]
file delete [file join $folder cells.spice]
file link -symbolic [file join $folder cells.spice] $netlist
simulate $folder
set density [saiga::measure::logged [post $folder benches/noise.tcl] density_nv]

# Read gain and residual offset from a short channel transient, as the
# channel bench does
set folder [file dirname [deck benches/channel.spice channel]]
simulate $folder
set log [post $folder benches/pair.tcl channel $amplitude 2.501e-6 offset_uv]
set transistorGain [saiga::measure::logged $log gain_db]
set offset [expr {1e-6 * [saiga::measure::logged $log offset_uv]}]

# Read the ripple from the same transient
foreach sign {1 -1} {
    set data [saiga::measure::wave::read channel/channel_$sign.txt]
    lassign [saiga::measure::wave::vector $data vo] time vo
    set harmonic($sign) [saiga::measure::wave::harmonic $time $vo 2.501e-6 $period 4 1]
}

# Take the ripple from the part of the output that does not follow dC
foreach part {cos sin} {
    set ripple($part) [expr {([dict get $harmonic(1) $part] + [dict get $harmonic(-1) $part]) / 2}]
}
set ripple(amplitude) [expr {hypot($ripple(cos), $ripple(sin))}]
set ripple(phase) [expr {atan2($ripple(sin), $ripple(cos))}]

set parameters [dict create \
    gain $core(dc_gain) \
    pole $pole \
    cin $core(cin_low) \
    csensor $sensor \
    filter_pole $core(filter_corner) \
    offset $offset \
    ripple $ripple(amplitude) \
    ripple_phase $ripple(phase) \
    cubic $cubic \
    noise [expr {1e-9 * $density}] \
    output_cm $core(output_cm) \
    step 1e-9 \
    seed 1]

# Read the model's gain as the channel bench reads the transistors'
set data [model gain $parameters $bridge [expr {-2 * $bridge}] 2 7]
lassign [levels $data 2 7] plus minus
set predicted [saiga::measure::gain::extract $plus $minus $amplitude]

# Sweep the full scale on the model. The noise source is off, because the
# noise of a four-period average is about 0.1% of full scale and would
# hide the cubic term.
dict set parameters noise 0.0
set count 11
set data [model sweep $parameters -5e-15 1e-15 $count 6]
set bridges {}
for {set level 0} {$level < $count} {incr level} {
    lappend bridges [expr {-5e-15 + $level * 1e-15}]
}
set outputs [levels $data $count 6]
set linearity [saiga::measure::fit::nonlinearity $bridges $outputs]
set handle [open model_sweep.txt w]
puts $handle "dcap_ff output_mv line_mv error_pct"
set slope [dict get $linearity slope]
set intercept [dict get $linearity intercept]
set scale [expr {max(abs($intercept - 5e-15 * $slope), abs($intercept + 5e-15 * $slope))}]
foreach x $bridges y $outputs {
    set line [expr {$slope * $x + $intercept}]
    puts $handle [format "%.6g %.9g %.9g %.6g" [expr {1e15 * $x}] [expr {1e3 * $y}] \
        [expr {1e3 * $line}] [expr {100 * ($y - $line) / $scale}]]
}
close $handle

# Report the parameters and the agreement
puts [saiga::measure::figure amp_gain_db [expr {20 * log10(abs($core(dc_gain)))}]]
puts [saiga::measure::figure pole_mhz [expr {1e-6 * $pole}]]
puts [saiga::measure::figure cin_ff [expr {1e15 * $core(cin_low)}]]
puts [saiga::measure::figure filter_pole_khz [expr {1e-3 * $core(filter_corner)}]]
puts [saiga::measure::figure offset_uv [expr {1e6 * $offset}]]
puts [saiga::measure::figure ripple_uv [expr {1e6 * $ripple(amplitude)}]]
puts [saiga::measure::figure cubic_per_v2 $cubic]
puts [saiga::measure::figure noise_nv $density]
puts [saiga::measure::figure transistor_gain_db $transistorGain]
puts [saiga::measure::figure gain_db [dict get $predicted gain_db]]
puts [saiga::measure::figure gain_error_db [expr {[dict get $predicted gain_db] - $transistorGain}]]
puts [saiga::measure::figure nonlinearity_pct [dict get $linearity worst_pct]]
