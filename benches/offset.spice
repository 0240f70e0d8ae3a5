saiga-chop residual input offset

.include netlist/channel.spice

.param dcap=2f

.include benches/channel_drive.spice

* LPF preset to zero
.ic v(outp)=0.45 v(outn)=0.45

.control
set wr_singlescale
set wr_vecnames
save v(xdut.dmp) v(xdut.dmn)

* run +2 fF, then -2 fF on the same draw: alter only, no reset
tran 1n 6.6u 0 5n
let draw = @m.xdut.xamp.xmp1.msky130_fd_pr__pfet_01v8[delvto]
set plus_plot = $curplot
let vd = v(xdut.dmp)-v(xdut.dmn)
wrdata offset_1.txt vd
alter cbridge_a = 98f
alter cbridge_b = 102f
tran 1n 6.6u 0 5n
let draw = @m.xdut.xamp.xmp1.msky130_fd_pr__pfet_01v8[delvto]
let vd = v(xdut.dmp)-v(xdut.dmn)
wrdata offset_-1.txt vd

* check that both transients saw one mismatch draw
let draw_change_uv = 1e6*(draw - {$plus_plot}.draw)
echo "draw_change_uv = $&draw_change_uv"
.endc

.end
