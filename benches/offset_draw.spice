saiga-chop one mismatch draw across the offset bench's polarities

.include netlist/channel.spice

.param dcap=2f pdiff=0

.param lp_level=0 tchop=1u
.include benches/channel_drive.spice

* filter preset
.ic v(outp)={0.55+pdiff/2} v(outn)={0.55-pdiff/2}

.control
* follow the channel deck's alterparam and reset steps, which the offset
* bench runs with mismatch, with operating points in place of its
* transients; device probes name schematic devices
alterparam dcap = 0
reset
op
foreach sign 1 -1
  let bridge = $sign*2e-15
  alterparam dcap = $&bridge
  alterparam pdiff = 0
  reset
  op
  let preset = $sign*0.02
  alterparam pdiff = $&preset
  reset
  op
  let draw = @m.xdut.xamp.xmp1.msky130_fd_pr__pfet_01v8[delvto]
  if $sign eq 1
    set draw_plus = "$&draw"
  else
    set draw_minus = "$&draw"
  end
end
let draw_change_uv = 1e6*($draw_minus - $draw_plus)
let draw_uv = 1e6*$draw_plus
echo "draw_uv = $&draw_uv"
echo "draw_change_uv = $&draw_change_uv"
.endc

.end
