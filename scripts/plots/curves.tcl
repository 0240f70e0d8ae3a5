# Datasheet curves

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root scripts]
package require saiga::measure 1.0
source [file join $root scripts plots plotting.tcl]

set corners {tt ss_cold ff_hot ss_hot}
set startupCorners {tt ss_cold}

# Return a path relative to the project's root when it lies inside it.
proc shown {path} {
    set path [file normalize $path]
    if {[string first $::root/ $path] == 0} {
        return [string range $path [string length $::root/] end]
    }
    return $path
}

# Return the rows of columns from the first index to the last, inclusive.
proc rows {data columns first last} {
    lmap name $columns {lrange [dict get $data $name] $first $last}
}

# Keep the rows of a scale that span start to end, plus one either side.
proc window {scale start end} {
    set first [lsearch -sorted -real -bisect $scale $start]
    set last [lsearch -sorted -real -bisect $scale $end]
    if {$first < 0} {
        set first 0
    }
    if {[lindex $scale $last] < $end && $last < [llength $scale] - 1} {
        incr last
    }
    return [list $first $last]
}

# Demodulated output of the channel bench at +2 and -2 fF
proc demodulated {spec} {
    set folder [file join $spec channel tt]
    set source [plot::source_of [list $folder]]
    set files {}
    foreach sign {1 -1} name {plus minus} {
        set path [file join $folder channel_$sign.txt]
        set data [plot::table $path {time vd va}]
        set time [dict get $data time]
        plot::covers $path $time 2e-6 6.6e-6
        lassign [rows $data {time vd va} {*}[window $time 2e-6 6.6e-6]] time vd va
        dict set files $name [plot::data demodulated_$name "time_us vd_mv va_mv" \
            [plot::scaled $time 1e6] [plot::scaled $vd 1e3] [plot::scaled $va 1e3]]
    }

    set plus [plot::quoted [dict get $files plus]]
    set minus [plot::quoted [dict get $files minus]]
    plot::draw demodulated {640 400} "
        set title [plot::quoted "Demodulated output, $source, tt"]
        set xlabel \"time (us)\"
        set ylabel \"differential voltage (mV)\"
        set xrange \[2:6.6\]
        set grid
        set offsets 0, 0, graph 0.2, 0
        set key top center horizontal maxrows 1
        plot $plus using 1:3 with lines lw 5 lc rgb \"#a6cee3\" title \"va, +2 fF\", \\
            $minus using 1:3 with lines lw 5 lc rgb \"#f4b183\" title \"va, -2 fF\", \\
            $plus using 1:2 with lines lw 1.5 lc rgb \"#0072b2\" title \"vd, +2 fF\", \\
            $minus using 1:2 with lines lw 1.5 lc rgb \"#d55e00\" title \"vd, -2 fF\"
    "
}

# Noise shares of the blocks at every corner
proc noise_shares {spec} {
    set folders {}
    foreach corner $::corners {
        set folder [file join $spec noise $corner]
        lappend folders $folder
        set log [file join $folder post.log]
        set density($corner) [saiga::measure::logged $log density_nv]
        set shares($corner) [plot::shares $log]
    }
    set source [plot::source_of $folders]

    # Check that every corner names the same blocks
    set reference [lindex $::corners 0]
    set blocks [lsort [dict keys $shares($reference)]]
    foreach corner $::corners {
        set names [dict keys $shares($corner)]
        set log [file join $spec noise $corner post.log]
        foreach block $blocks {
            if {$block ni $names} {
                error "$log has no share_${block}_nv, the $reference log has"
            }
        }
        foreach block $names {
            if {$block ni $blocks} {
                error "$log has share_${block}_nv, the $reference log has not"
            }
        }
    }

    # Order the blocks by their share at the first corner
    set ranked [lsort -real -decreasing -index 1 [lmap block $blocks {
        list $block [dict get $shares($reference) $block]
    }]]
    set blocks [lmap pair $ranked {lindex $pair 0}]
    set columns [list $blocks]
    foreach corner $::corners {
        lappend columns [lmap block $blocks {dict get $shares($corner) $block}]
    }
    set path [plot::quoted [plot::data noise_shares "block [join $::corners { }]" {*}$columns]]

    set curves {}
    set column 2
    foreach corner $::corners {
        set title [format "%s, density %.2f nV/rtHz" $corner $density($corner)]
        lappend curves "$path using $column[expr {$column == 2 ? {:xtic(1)} : {}}]\
            lc rgb \"[plot::colour $corner]\" title [plot::quoted $title]"
        incr column
    }
    plot::draw noise_shares {640 400} "
        set title [plot::quoted "Noise shares, estimates from .noise, $source"]
        set ylabel \"input-referred share (nV/rtHz)\"
        set style data histograms
        set style histogram clustered gap 1
        set style fill solid 1.0 noborder
        set xtics rotate by 45 right nomirror
        set ytics nomirror
        set yrange \[0:*\]
        set grid ytics
        set key top right
        plot [join $curves ", \\\n    "]
    "
}

# Start-up over the supply ramp
proc startup {spec} {
    set columns {time supply ready amp_ua bias_ua sense_cm_trace}
    set folders {}
    set end 0.0
    foreach corner $::startupCorners {
        set folder [file join $spec startup $corner]
        lappend folders $folder
        set data [plot::table [file join $folder startup.txt] $columns]
        lassign [rows $data $columns 0 end] time supply ready amplifier bias common
        set end [expr {max($end, 1e6 * [lindex $time end])}]
        set path($corner) [plot::quoted [plot::data startup_$corner \
            "time_us supply_v ready_v amp_ua bias_ua sense_cm_mv" \
            [plot::scaled $time 1e6] $supply $ready $amplifier $bias $common]]
    }
    set source [plot::source_of $folders]

    # Build each panel's curves, solid for the first corner and dashed
    # for the second, with one key entry for each quantity
    set voltages {}
    set currents {}
    set common {}
    set dashes {}
    foreach corner $::startupCorners dash {1 2} {
        set file $path($corner)
        set keyed [expr {$dash == 1 ? "title" : "notitle"}]
        lappend voltages "$file using 1:2 with lines dt $dash lw 1.5 lc rgb \"#0072b2\" $keyed \"supply\"" \
            "$file using 1:3 with lines dt $dash lw 1.5 lc rgb \"#d55e00\" $keyed \"ready\""
        lappend currents "$file using 1:4 with lines dt $dash lw 1.5 lc rgb \"#009e73\" $keyed \"amplifier\"" \
            "$file using 1:5 axes x1y2 with lines dt $dash lw 1.5 lc rgb \"#cc79a7\" $keyed \"bias\""
        lappend common "$file using 1:6 with lines dt $dash lw 1.5 lc rgb \"#000000\" title \"$corner\""
        lappend dashes "$corner [expr {$dash == 1 ? "solid" : "dashed"}]"
    }

    # Clip the common-mode panel, because the trace starts near -110 mV
    set separator ", \\\n    "
    plot::draw startup {640 480} "
        set multiplot layout 3,1 title [plot::quoted "Start-up, $source, [join $dashes {, }]"]
        set lmargin 10
        set rmargin 10
        set xrange \[0:$end\]
        set grid
        set key right center samplen 3
        set format x \"\"
        set ylabel \"voltage (V)\"
        set yrange \[-0.1:2\]
        plot [join $voltages $separator]
        set ylabel \"amplifier (uA)\"
        set y2label \"bias (uA)\"
        set yrange \[*:*\]
        set ytics nomirror
        set y2tics
        set key right bottom
        plot [join $currents $separator]
        unset y2label
        unset y2tics
        set ytics mirror
        set format x \"%g\"
        set xlabel \"time (us)\"
        set ylabel \"sense CM error (mV)\"
        set yrange \[-50:50\]
        set key right top
        plot [join $common $separator]
        unset multiplot
    "
}

# Core response with its loads at every corner
proc amp_ac {spec} {
    set magnitude {}
    set phase {}
    set folders {}
    foreach corner $::corners {
        lappend folders [file join $spec model $corner]
        set file [file join $spec model $corner model_ac.txt]
        set data [plot::table $file {frequency core_db core_phase}]
        set frequency [dict get $data frequency]
        plot::covers $file $frequency 1e4 1e9
        set path [plot::quoted [plot::data amp_ac_$corner "frequency_hz core_db core_phase_deg" \
            {*}[rows $data {frequency core_db core_phase} {*}[window $frequency 1e4 1e9]]]]
        set style "with lines lw 1.5 lc rgb \"[plot::colour $corner]\" title \"$corner\""
        lappend magnitude "$path using 1:2 $style"
        lappend phase "$path using 1:3 $style"
    }

    set separator ", \\\n    "
    plot::draw amp_ac {640 480} "
        set multiplot title [plot::quoted "Amplifier core with its loads, [plot::source_of $folders]"]
        set logscale x
        set xrange \[1e4:1e9\]
        set grid
        set lmargin 10
        set rmargin 3
        set size 1,0.55
        set origin 0,0.4
        set bmargin 0.5
        set tmargin 2
        set format x \"\"
        set ylabel \"magnitude (dB)\"
        set key bottom left
        plot [join $magnitude $separator]
        set size 1,0.4
        set origin 0,0
        set bmargin 3.5
        set tmargin 1
        set format x \"%.0s%c\"
        set xlabel \"frequency (Hz)\"
        set ylabel \"phase (degrees)\"
        set ytics 45
        set key off
        plot [join $phase $separator]
        unset multiplot
    "
}

# Static transfer of the model over the full scale
proc model_transfer {spec} {
    set file [file join $spec model tt model_sweep.txt]
    set columns {dcap_ff output_mv line_mv error_pct}
    set data [plot::table $file $columns]
    set path [plot::quoted [plot::data model_transfer "dcap_ff output_mv line_mv error_pct" \
        {*}[rows $data $columns 0 end]]]

    plot::draw model_transfer {640 400} "
        set title \"Static transfer, model, tt\"
        set xlabel \"bridge imbalance dC (fF)\"
        set ylabel \"demodulated output (mV)\"
        set y2label \"deviation (% of full scale)\"
        set ytics nomirror
        set y2tics
        set offsets graph 0.03, graph 0.03, 0, 0
        set grid
        set key top left
        plot $path using 1:2 with points pt 7 ps 0.8 lc rgb \"#0072b2\" title \"output\", \\
            $path using 1:3 with lines lw 1.5 lc rgb \"#56b4e9\" title \"best straight line\", \\
            $path using 1:4 axes x1y2 with linespoints dt 2 pt 6 lc rgb \"#d55e00\" title \"deviation\"
    "
}

# Read the arguments
if {$argc > 2} {
    puts stderr "usage: tclsh scripts/plots/curves.tcl ?spec folder? ?output folder?"
    exit 2
}
set spec [file normalize [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build/signoff/channel/spec]}]]
set output [file normalize [expr {$argc > 1 ? [lindex $argv 1] : [file join $root doc]}]]

# Draw every curve from the project's root
cd $root
try {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed, the curves need it with the pngcairo terminal"
    }
    if {![file isdirectory $spec]} {
        error "spec folder [shown $spec] does not exist, run make signoff first"
    }
    set spec [shown $spec]
    set plot::outputDir [shown $output]
    file mkdir $plot::dataDir $plot::outputDir
    foreach curve {demodulated noise_shares startup amp_ac model_transfer} {
        $curve $spec
    }
} on error message {
    puts stderr "curves: $message"
    exit 1
}
puts "curves done"
