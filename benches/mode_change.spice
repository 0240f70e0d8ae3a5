saiga-chop lp raised while running, from centred normal-mode operation

.control
set lp_start = 0
set lp_end = 1
.endc
.include benches/mode_change_body.spice

.end
