# Plot helpers

namespace eval ::plot {
    variable dataDir build/plots
    variable outputDir doc
    variable shortNames {
        chop_mod mod
        amp_core core
        chop_demod demod
        lpf filter
        bias bias
    }
    variable colours {
        tt      #0072b2
        ss_cold #56b4e9
        ff_hot  #d55e00
        ss_hot  #e69f00
    }
}

# Read a wrdata file and check that it holds every named column.
# Returns a dict of column name to a list of doubles.
proc ::plot::table {path columns} {
    puts "reading $path"
    set data [saiga::measure::wave::read $path]
    foreach name $columns {
        if {![dict exists $data $name]} {
            error "$path: no column $name, it has: [join [dict keys $data] {, }]"
        }
    }
    return $data
}

# Fail unless the scale of a file spans from start to end.
proc ::plot::covers {path scale start end} {
    set slack [expr {1e-6 * ($end - $start)}]
    set first [lindex $scale 0]
    set last [lindex $scale end]
    if {$first > $start + $slack || $last < $end - $slack} {
        error "$path: covers $first to $last, the plot needs $start to $end"
    }
}

# Read the "share_BLOCK_nv = X" lines of a noise log, the last of each.
proc ::plot::shares {path} {
    if {![file isfile $path]} {
        error "log $path does not exist"
    }
    puts "reading $path"
    set handle [open $path]
    set text [read $handle]
    close $handle
    set result [dict create]
    foreach {- block value} [regexp -all -inline -line {^share_(\S+)_nv = (.*)$} $text] {
        dict set result $block [saiga::measure::Number [string trim $value] "share_${block}_nv in $path"]
    }
    if {![dict size $result]} {
        error "$path has no line \"share_BLOCK_nv = ...\""
    }
    return $result
}

# Name the cells of a bench run as extracted or schematic, from the
# comments that signoff writes above each cell in cells.spice.
proc ::plot::netlist_source {folder} {
    variable shortNames
    set path [file join $folder cells.spice]
    if {![file isfile $path]} {
        error "netlist $path does not exist"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    # Sort the cells into the two kinds
    set extracted {}
    set schematic {}
    foreach {- cell how} [regexp -all -inline -line {^\* (\w+)(, extracted\M.*)?$} $text] {
        if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s" $text]} {
            continue
        }
        if {$how ne ""} {
            lappend extracted $cell
        } else {
            lappend schematic $cell
        }
    }
    if {![llength $extracted] && ![llength $schematic]} {
        error "$path names no cells in its comments"
    }

    # Name them in signal order
    set order [dict keys $shortNames]
    set words {}
    foreach {kind cells} [list extracted $extracted schematic $schematic] {
        if {![llength $cells]} {
            continue
        }
        set names {}
        foreach cell [lsort -command [list ::plot::Rank $order] $cells] {
            lappend names [expr {[dict exists $shortNames $cell] ? [dict get $shortNames $cell] : $cell}]
        }
        lappend words "$kind [Series $names]"
    }
    return [join $words ", "]
}

# Return one source phrase for several bench runs.
proc ::plot::source_of {folders} {
    set phrases {}
    foreach folder $folders {
        set phrase [netlist_source $folder]
        if {$phrase ni $phrases} {
            lappend phrases $phrase
        }
    }
    return [join $phrases " | "]
}

# Compare two cells by their place in order, unknown cells last
proc ::plot::Rank {order left right} {
    set a [lsearch -exact $order $left]
    set b [lsearch -exact $order $right]
    if {$a < 0} {
        set a [llength $order]
    }
    if {$b < 0} {
        set b [llength $order]
    }
    return [expr {$a - $b}]
}

# Join names as "a, b and c"
proc ::plot::Series {names} {
    if {[llength $names] < 2} {
        return [lindex $names 0]
    }
    return "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
}

# Write columns to build/plots/NAME.dat and return its path. Numbers
# are written with nine digits and words, such as block names, as they are.
proc ::plot::data {name header args} {
    variable dataDir
    set path [file join $dataDir $name.dat]
    set count [llength [lindex $args 0]]
    foreach column $args {
        if {[llength $column] != $count} {
            error "$path: columns of [llength $column] and $count rows"
        }
    }
    if {$count < 2} {
        error "$path: $count rows to plot, at least 2 are needed"
    }
    set handle [open $path w]
    puts $handle "# $header"
    for {set row 0} {$row < $count} {incr row} {
        set fields {}
        foreach column $args {
            set value [lindex $column $row]
            lappend fields [expr {[string is double -strict $value] ? [format %.9g $value] : $value}]
        }
        puts $handle [join $fields " "]
    }
    close $handle
    return $path
}

# Write build/plots/NAME.gp, run gnuplot on it and copy the picture to
# the output folder. Any gnuplot message fails the plot, because gnuplot
# only warns about a missing file or a curve with no points.
proc ::plot::draw {name size commands} {
    variable dataDir
    variable outputDir
    set picture [file join $outputDir $name.png]
    set draft [file join $dataDir $name.png]
    set script [file join $dataDir $name.gp]
    puts "drawing $picture"

    # Write the command file
    set handle [open $script w]
    puts $handle "set terminal pngcairo size [join $size ,] noenhanced font \"sans,9\""
    puts $handle "set output \"$draft\""
    puts $handle [string trim $commands]
    puts $handle "unset output"
    close $handle

    # Run gnuplot on a draft, so that a failed run leaves no picture
    file delete $draft
    if {[catch {exec gnuplot $script} message]} {
        file delete $draft
        error "gnuplot failed on $script: $message"
    }
    if {![file isfile $draft] || [file size $draft] == 0} {
        error "gnuplot wrote no picture for $script"
    }
    file copy -force $draft $picture
}

# Scale every value of a list by factor.
proc ::plot::scaled {values factor} {
    lmap value $values {expr {$factor * $value}}
}

# Quote text as a gnuplot string.
proc ::plot::quoted {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

# Return the line colour of a corner
proc ::plot::colour {corner} {
    variable colours
    return [dict get $colours $corner]
}
