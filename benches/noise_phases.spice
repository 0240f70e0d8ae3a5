* Core noise in each clock phase and filter noise in the signal band

.include benches/core_loads.spice

xamp vdd 0 inp inn vcmi rst lp aoutp aoutn cms cms vbp vbpcas vbnc vbn vgb ready amp_core

* bridge excitation through the modulator, clock static, stimulus on vm
vvm vm_src 0 dc 0.6 ac 1
rvm vm_src vm 50
xmod clk clkb vm exc_a exc_b 0 chop_mod

* sensor capacitances
cbridge_a exc_a inp 100f
cbridge_b exc_b inp 100f
cpar inp 0 300f
cdummy inn 0 500f
cw_inp inp 0 8f
cw_inn inn 0 8f

.control
set wr_singlescale
set wr_vecnames

* supply level for the second clock phase
op
let supply = v(vdd)
set supply = "$&supply"

* chopping frequency and its seventh harmonic
let harmonic = 7*fchop
set sweep_from = "$&fchop"
set sweep_to = "$&harmonic"

* gain and device densities in each clock phase
foreach phase 1 2
  if $phase eq 2
    alter vclk dc = 0
    alter vclkb dc = $supply
  end

  * core gain from the sense nodes and its bandwidth
  ac dec 40 10k 1g
  let core = db((v(aoutp)-v(aoutn))/(v(inp)-v(inn)))
  meas ac core_db find core at=100k
  let corner = core_db - 3
  meas ac bandwidth when core=corner fall=1
  echo "core_gain_db_$phase = $&core_db"
  echo "bandwidth_hz_$phase = $&bandwidth"

  * gain at the chopping frequency and its odd harmonics
  ac lin 7 $sweep_from $sweep_to
  let gain = mag((v(aoutp)-v(aoutn))/(v(inp)-v(inn)))
  wrdata noise_gain_{$phase}.txt gain

  * device densities at the amplifier output, spectrum plot kept
  noise v(aoutp,aoutn) vvm lin 7 $sweep_from $sweep_to 1
  destroy $curplot
  wrdata noise_core_{$phase}.txt all
end

* filter resistors in the signal band, at the channel output
noise v(outp,outn) vvm lin 2 1k 2k 1
destroy $curplot
wrdata noise_filter.txt all
.endc
