# Chopped noise fold

namespace eval ::saiga::measure::noise {}

# Return the power weights of the fold as a dict of harmonic to weight.
# Harmonic 7 takes the remainder, so it stands for every higher harmonic.
proc ::saiga::measure::noise::weights {} {
    set pi [expr {acos(-1.0)}]
    set weights [dict create]
    set sum 0.0
    foreach harmonic {1 3 5} {
        set weight [expr {8.0 / ($pi * $pi * $harmonic * $harmonic)}]
        dict set weights $harmonic $weight
        set sum [expr {$sum + $weight}]
    }
    dict set weights 7 [expr {1.0 - $sum}]
    return $weights
}

# Return the chopped input-referred density (V/rtHz).
# densities is a dict of harmonic (1, 3, 5 and 7) to the input-referred
# density at that multiple of fchop (V/rtHz).
proc ::saiga::measure::noise::fold {densities} {
    if {[catch {dict size $densities} size]} {
        error "densities must be a dict of harmonic to density, got\
            \"$densities\""
    }
    set weights [weights]

    # Check the harmonics
    set given [dict create]
    foreach {key density} $densities {
        if {![regexp {^[0-9]+$} $key]} {
            error "\"$key\" is not a harmonic number"
        }
        set harmonic [scan $key %d]
        if {$harmonic % 2 == 0} {
            error "even harmonic $harmonic given, the fold takes odd\
                harmonics 1, 3, 5 and 7 only"
        }
        if {![dict exists $weights $harmonic]} {
            error "harmonic $harmonic given, the fold takes 1, 3, 5 and 7 only"
        }
        if {[dict exists $given $harmonic]} {
            error "harmonic $harmonic is given twice"
        }
        dict set given $harmonic [Density $density "density at harmonic\
            $harmonic"]
    }
    foreach harmonic [dict keys $weights] {
        if {![dict exists $given $harmonic]} {
            error "density at harmonic $harmonic is missing"
        }
    }

    set power 0.0
    dict for {harmonic weight} $weights {
        set density [dict get $given $harmonic]
        set power [expr {$power + $weight * $density * $density}]
    }
    return [expr {sqrt($power)}]
}

# Return the root-sum-square total of named shares (V/rtHz).
# shares is a dict of name to density.
proc ::saiga::measure::noise::rss {shares} {
    if {[catch {dict size $shares} size] || !$size} {
        error "shares must be a nonempty dict of name to density, got\
            \"$shares\""
    }
    if {2 * $size != [llength $shares]} {
        error "a share name is given twice in \"$shares\""
    }
    set power 0.0
    dict for {name density} $shares {
        set density [Density $density "share $name"]
        set power [expr {$power + $density * $density}]
    }
    return [expr {sqrt($power)}]
}

# Refer an output density (V/rtHz) to the input through a linear gain.
proc ::saiga::measure::noise::refer {density gain} {
    set density [Density $density "output density"]
    set gain [::saiga::measure::Number $gain gain]
    if {$gain <= 0} {
        error "gain must be positive to refer noise, got $gain"
    }
    return [expr {$density / $gain}]
}

# Return a density as a number, failing on a negative one.
proc ::saiga::measure::noise::Density {value what} {
    set density [::saiga::measure::Number $value $what]
    if {$density < 0} {
        error "$what is negative: $density"
    }
    return $density
}
