saiga-chop channel gain at full scale

.include netlist/channel.spice

.param dcap=5f

.include benches/channel_drive.spice

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)

* start from the static-clock operating point and wait five LPF time constants
foreach sign 1 -1
  let bridge = $sign*5e-15
  alterparam dcap = $&bridge
  reset
  tran 1n 100.6u 0 5n
  let vo = v(outp)-v(outn)
  wrdata fullscale_{$sign}.txt vo
end
.endc

.end
