# Crossing runs

set corners {ss_cold_hv ff_hot_lv ff_cold_high tt_cold tt_hot}
set runs {
    channel {channel startup amp_ac cmfb_loop sense_recovery}
    probes  {headroom}
}
file mkdir build/crossings

# run each block's shortest bench once at each crossing
foreach corner $corners {
    foreach {config benches} $runs {
        puts "crossing $corner: [join $benches {, }]"
        set out build/crossings/${config}_$corner
        set status [catch {exec signoff sim crossings/$config.toml {*}$benches \
            --corner $corner --samples 0 -j 2 --out $out 2>@1} log]
        set handle [open $out.txt w]
        puts $handle $log
        close $handle
        foreach line [split $log \n] {
            if {[regexp {^(\w+) \S+: } $line] || [string match row* $line]} {
                puts "  $line"
            }
        }
        if {$status} {
            puts "  signoff sim reported a failure at $corner, see $out.txt"
        }
    }
}
