# Channel model bench and runner

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Run a program; return its exit code and what it printed. A program that
# cannot start gives the code "not run".
proc runProgram {args} {
    if {![catch {exec {*}$args 2>@1} output options]} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        return [list [lindex $code 2] $output]
    }
    return [list "not run" $output]
}

set modelDir [file join $root model]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    saiga-model-[pid]]
file delete -force $scratch
file mkdir $scratch

# Compile and run the self-checking bench
puts "model: compiling channel_tb"
set benchProgram [file join $scratch channel_tb.vvp]
lassign [runProgram iverilog -g2012 -o $benchProgram \
    [file join $modelDir channel.sv] [file join $modelDir channel_tb.sv]] \
    compileCode compileOutput
if {$compileCode eq "0"} {
    puts "model: running channel_tb"
    lassign [runProgram vvp -n $benchProgram] benchCode benchOutput
} else {
    lassign [list "not run" "the bench did not compile"] benchCode benchOutput
}
foreach output [list $compileOutput $benchOutput] {
    if {$output ne ""} {
        puts $output
    }
}

test model-1 {the bench compiles} -body {
    set compileCode
} -result 0

test model-2 {the bench run exits 0} -body {
    set benchCode
} -result 0

# One case a check
foreach name {sign gain offset filter_pole cubic noise reset ripple rails} {
    test model-check-$name "check $name passes" -body {
        lindex [regexp -all -inline -line "^check $name \[^\n\]*$" $benchOutput] 0
    } -match glob -result "check $name pass *"
}

test model-3 {the bench sums up every check} -body {
    regexp -all -inline -line {^summary .*$} $benchOutput
} -result {{summary 9 checks passed, 0 failed}}

# Compile the runner with real parameters from -P and run a tiny stimulus
puts "model: compiling channel_run"
set runProgram [file join $scratch channel_run.vvp]
set figures {gain 22.4 pole 8.6e6 cin 528e-15 filter_pole 1.0e4 offset 20e-6
    ripple 1e-4 ripple_phase 0.3 cubic -2.0 noise 9e-9 output_cm 0.56 step 1e-9 seed 7}
set parameters [lmap {name value} $figures {string cat -Pchannel_run. $name = $value}]
lassign [runProgram iverilog -g2012 -s channel_run {*}$parameters -o $runProgram \
    [file join $modelDir channel.sv] [file join $modelDir channel_run.sv]] \
    runnerCode runnerOutput
set runFile [file join $scratch run.txt]
set stimulus [list +vdd=1.8 +dcap_start=-2e-15 +dcap_step=4e-15 +levels=2 +hold=2 \
    +reset=0.5e-6 +out=$runFile]
if {$runnerCode eq "0"} {
    puts "model: running channel_run"
    lassign [runProgram vvp -n $runProgram {*}$stimulus] runCode runOutput
} else {
    lassign [list "not run" "the runner did not compile"] runCode runOutput
}
foreach output [list $runnerOutput $runOutput] {
    if {$output ne ""} {
        puts $output
    }
}

test model-run-1 {the runner compiles with real parameters from -P} -body {
    set runnerCode
} -result 0

test model-run-2 {the runner exits 0} -body {
    set runCode
} -result 0

test model-run-3 {the file starts with the column names} -body {
    set channel [open $runFile r]
    try {
        gets $channel
    } finally {
        close $channel
    }
} -result {time dcap demodulated output}

test model-run-4 {one row of numbers a step, time increasing} -body {
    set data [saiga::measure::wave::read $runFile]
    list [dict keys $data] [llength [dict get $data time]] \
        [expr {[lindex [dict get $data time] end] == 4e-6}] \
        [lsort -unique -real [dict get $data dcap]]
} -result {{time dcap demodulated output} 4001 1 {-2e-15 2e-15}}

test model-run-5 {the demodulated average follows the sign of dC} -body {
    set data [saiga::measure::wave::read $runFile]
    lassign [saiga::measure::wave::vector $data demodulated] scale values
    list [expr {[saiga::measure::wave::average $scale $values 1e-6 1e-6 1] < 0}] \
        [expr {[saiga::measure::wave::average $scale $values 3e-6 1e-6 1] > 0}]
} -result {1 1}

test model-run-6 {the runner runs and prints no name = value line} -body {
    list $runCode [regexp -all -inline -line {^.*=.*$} $runOutput]
} -result {0 {}}

test model-run-7 {a missing required plusarg fails} -body {
    lassign [runProgram vvp -n $runProgram +dcap_start=0 +levels=1 +hold=1 \
        +out=[file join $scratch missing.txt]] code output
    list $code [regexp {plusarg \+vdd is required} $output]
} -result {1 1}

file delete -force $scratch
cleanupTests
