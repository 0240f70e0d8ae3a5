saiga-chop lp lowered while running, from centred low-power operation

.control
set lp_start = 1
set lp_end = 0
.endc
.include benches/mode_change_body.spice

.end
