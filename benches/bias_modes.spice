saiga-chop bias and amp_core levels in both modes, and power-down, schematic device probes

.param lp_level=0 start_level=1 pd_on_ramp=0 rl_test=0

* gear integration, because trapezoidal steps ring in the currents of the supply-coupled capacitors
.option method=gear

* supply, flat, or a ramp of 10 us from 1 us for the power-down ramp
vdd vdd 0 pwl(0 {start_level*vdd} 1u {start_level*vdd} 11u {vdd})
vsense_bias vdd bias_supply 0
vsense_amp vdd amp_supply 0
vvcmi vcmi_src 0 0.15
rvcmi vcmi_src vcmi 10k

* mode inputs, 1 kohm and 2 ns edges as at the channel pins
elp lp_src 0 vdd 0 {lp_level}
rlp lp_src lp 1k
vpd_pulse pd_pulse 0 pwl(0 0 5u 0 5.002u 1 35u 1 35.002u 0)
bpd pd_src 0 v = v(vdd) * ({pd_on_ramp} + (1 - {pd_on_ramp}) * v(pd_pulse))
rpd pd_src pd 1k

* clocks held low
vclk clk_src 0 0
rclk clk_src clk 200
vclkb clkb_src 0 0
rclkb clkb_src clkb 200

* reset input, released
vrst rst_src 0 0
rrst rst_src rst 1k

* sensor capacitances, bridge ends held at ground
cbridge_a inp 0 100f
cbridge_b inp 0 100f
cpar inp 0 300f
cdummy inn 0 500f
cw_inp inp 0 8f
cw_inn inn 0 8f

xbias bias_supply 0 vcmi vbp vbpcas vbnc vbn vgb ready lp pd bias
xamp amp_supply 0 inp inn vcmi rst lp aoutp aoutn cms cms vbp vbpcas vbnc vbn vgb ready amp_core
xdemod vdd 0 clk clkb aoutp aoutn dmp dmn chop_demod
xlpf dmp dmn outp outn 0 lpf

* loads and wire estimates as in the channel
cload_ap aoutp 0 1p
cload_an aoutn 0 1p
cload_op outp 0 1p
cload_on outn 0 1p
cw_aoutp aoutp 0 25f
cw_aoutn aoutn 0 25f
cw_dmp dmp 0 10f
cw_dmn dmn 0 10f
cw_cms cms 0 10f
cw_vbp vbp 0 30f
cw_vbpcas vbpcas 0 30f
cw_vbnc vbnc 0 30f
cw_vbn vbn 0 30f
cw_vgb vgb 0 10f
cw_ready ready 0 10f

* differential test current through R_L, off except for its switch check
itest aoutn aoutp {rl_test}

* started state of the bias loop
.nodeset v(vbp)={vdd-1.15} v(vbn)=0.7

.control
* device probes name schematic devices, so this bench runs on the schematic only
set wr_singlescale

* operating point in each mode, lp low first
foreach mode 0 1
  if $mode = 0
    set tag = ""
  else
    set tag = "_lp"
  end
  echo "operating point with lp at $mode"
  alterparam lp_level = $mode
  reset
  op

  * beta-loop unit current and the bias cell's own supply current
  let unit = abs(@m.xbias.xm3.msky130_fd_pr__pfet_01v8[id])
  let unit_ua = 1e6*unit
  let bias_idd_ua = 1e6*i(vsense_bias)
  let amp_idd_ua = 1e6*i(vsense_amp)
  echo "unit_ua$tag = $&unit_ua"
  echo "bias_idd_ua$tag = $&bias_idd_ua"
  echo "amp_idd_ua$tag = $&amp_idd_ua"
  if $mode = 0
    set unit_normal = $&unit
  else
    let r = unit/$unit_normal
    echo "r = $&r"
  end

  * input pair's transconductance, whose ratio with r sets R_L's unit
  let pair_gm_us = 1e6*@m.xamp.xmp1.msky130_fd_pr__pfet_01v8[gm]
  echo "pair_gm_us$tag = $&pair_gm_us"
  if $mode = 0
    set gm_normal = $&pair_gm_us
  else
    let gm_ratio = pair_gm_us/$gm_normal
    echo "gm_ratio = $&gm_ratio"
  end

  * bias lines and the levels that the resistors set
  let vbp_v = v(vbp)
  let vbpcas_v = v(vbpcas)
  let vbnc_v = v(vbnc)
  let vbn_v = v(vbn)
  let vgb_v = v(vgb)
  let rb_drop_mv = 1000*(v(vdd)-v(xbias.partner_source))
  let r1_drop_mv = 1000*(v(xbias.loop_gate)-v(xbias.loop_cascode))
  let r3_drop_mv = 1000*(v(vbnc)-v(vbn))
  let r4_drop_mv = 1000*(v(vbp)-v(vbpcas))
  let r6_drop_mv = 1000*(v(vdd)-v(xbias.detect_source))
  echo "vbp_v$tag = $&vbp_v"
  echo "vbpcas_v$tag = $&vbpcas_v"
  echo "vbnc_v$tag = $&vbnc_v"
  echo "vbn_v$tag = $&vbn_v"
  echo "vgb_v$tag = $&vgb_v"
  echo "rb_drop_mv$tag = $&rb_drop_mv"
  echo "r1_drop_mv$tag = $&r1_drop_mv"
  echo "r3_drop_mv$tag = $&r3_drop_mv"
  echo "r4_drop_mv$tag = $&r4_drop_mv"
  echo "r6_drop_mv$tag = $&r6_drop_mv"

  * each closed switch's drop against its resistor's, in percent
  if $mode = 0
    let switch_rb_pct = 100*(v(vdd)-v(xbias.rb_tap))/(v(xbias.rb_tap)-v(xbias.partner_source))
    let switch_r1_pct = 100*(v(xbias.r1_tap)-v(xbias.loop_cascode))/(v(xbias.loop_gate)-v(xbias.r1_tap))
    let switch_r3_pct = 100*(v(xbias.r3_tap)-v(vbn))/(v(vbnc)-v(xbias.r3_tap))
    let switch_r4_pct = 100*(v(xbias.r4_tap)-v(vbpcas))/(v(vbp)-v(xbias.r4_tap))
    let switch_r6_pct = 100*(v(vdd)-v(xbias.r6_tap))/(v(xbias.r6_tap)-v(xbias.detect_source))
    echo "switch_rb_pct = $&switch_rb_pct"
    echo "switch_r1_pct = $&switch_r1_pct"
    echo "switch_r3_pct = $&switch_r3_pct"
    echo "switch_r4_pct = $&switch_r4_pct"
    echo "switch_r6_pct = $&switch_r6_pct"
  end

  * amp_core levels, each resistor with its low-power unit
  let rsd_drop_mv = 1000*(v(xamp.tsr)-v(xamp.xls))
  let ro1_drop_mv = 1000*(v(xamp.vhi)-v(xamp.vocm))
  let ro2_drop_mv = 1000*(v(xamp.vocm)-v(xamp.vlo))
  let rdeg_drop_mv = 1000*(v(xamp.eta)-v(xamp.etb))
  let rl1_drop_mv = 1000*(v(aoutp)-v(cms))
  let rl2_drop_mv = 1000*(v(aoutn)-v(cms))
  echo "rsd_drop_mv$tag = $&rsd_drop_mv"
  echo "ro1_drop_mv$tag = $&ro1_drop_mv"
  echo "ro2_drop_mv$tag = $&ro2_drop_mv"
  echo "rdeg_drop_mv$tag = $&rdeg_drop_mv"
  echo "rl1_drop_mv$tag = $&rl1_drop_mv"
  echo "rl2_drop_mv$tag = $&rl2_drop_mv"

  * amp_core's closed switches against their resistors, in percent
  if $mode = 0
    let switch_rsd_pct = 100*(v(xamp.tsr)-v(xamp.rsd_tap))/(v(xamp.rsd_tap)-v(xamp.xls))
    let switch_ro1_pct = 100*(v(xamp.vhi)-v(xamp.ro1_tap))/(v(xamp.ro1_tap)-v(xamp.vocm))
    let switch_ro2_pct = 100*(v(xamp.ro2_tap)-v(xamp.vlo))/(v(xamp.vocm)-v(xamp.ro2_tap))
    let switch_rdeg_pct = 100*(v(xamp.deg_tap)-v(xamp.eta))/(v(xamp.etb)-v(xamp.deg_tap))
    echo "switch_rsd_pct = $&switch_rsd_pct"
    echo "switch_ro1_pct = $&switch_ro1_pct"
    echo "switch_ro2_pct = $&switch_ro2_pct"
    echo "switch_rdeg_pct = $&switch_rdeg_pct"
  end

  * sense-node bias: replica current and one bias device's resistance
  let sense_bias_na = 1e9*@m.xbias.xmbr.msky130_fd_pr__nfet_01v8[id]
  let sense_gohm = 1e-9/@m.xamp.xmbp.msky130_fd_pr__nfet_01v8[gds]
  echo "sense_bias_na$tag = $&sense_bias_na"
  echo "sense_gohm$tag = $&sense_gohm"
  if $mode = 0
    set sense_normal = $&sense_bias_na
  else
    let sense_ratio = sense_bias_na/$sense_normal
    echo "sense_ratio = $&sense_ratio"
  end

  * Vds - Vdsat of the mirror and cascode devices
  let worst = 1e4
  let margin = 1000*(abs(@m.xbias.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xm1.msky130_fd_pr__pfet_01v8[vdsat]))
  echo "margin_mv_xm1$tag = $&margin"
  let worst = min(worst, margin)
  let margin = 1000*(abs(@m.xbias.xm2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xm2.msky130_fd_pr__pfet_01v8[vdsat]))
  echo "margin_mv_xm2$tag = $&margin"
  let worst = min(worst, margin)
  let margin = 1000*(abs(@m.xbias.xm3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xm3.msky130_fd_pr__pfet_01v8[vdsat]))
  echo "margin_mv_xm3$tag = $&margin"
  let worst = min(worst, margin)
  let margin = 1000*(abs(@m.xbias.xm4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xm4.msky130_fd_pr__pfet_01v8[vdsat]))
  echo "margin_mv_xm4$tag = $&margin"
  let worst = min(worst, margin)
  let margin = 1000*(abs(@m.xbias.xm9.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xm9.msky130_fd_pr__pfet_01v8[vdsat]))
  echo "margin_mv_xm9$tag = $&margin"
  let worst = min(worst, margin)
  let margin = 1000*(abs(@m.xbias.xm10.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xm10.msky130_fd_pr__pfet_01v8[vdsat]))
  echo "margin_mv_xm10$tag = $&margin"
  let worst = min(worst, margin)
  let margin = 1000*(@m.xbias.xm5.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xm5.msky130_fd_pr__nfet_01v8[vdsat])
  echo "margin_mv_xm5$tag = $&margin"
  let worst = min(worst, margin)
  let margin = 1000*(@m.xbias.xm6.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xm6.msky130_fd_pr__nfet_01v8[vdsat])
  echo "margin_mv_xm6$tag = $&margin"
  let worst = min(worst, margin)
  let margin = 1000*(@m.xbias.xm7.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xm7.msky130_fd_pr__nfet_01v8[vdsat])
  echo "margin_mv_xm7$tag = $&margin"
  let worst = min(worst, margin)
  let margin = 1000*(@m.xbias.xm8.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xm8.msky130_fd_pr__nfet_01v8[vdsat])
  echo "margin_mv_xm8$tag = $&margin"
  let worst = min(worst, margin)
  let margin = 1000*(@m.xbias.xm12.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xm12.msky130_fd_pr__nfet_01v8[vdsat])
  echo "margin_mv_xm12$tag = $&margin"
  let worst = min(worst, margin)
  let margin = 1000*(@m.xbias.xm13.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xm13.msky130_fd_pr__nfet_01v8[vdsat])
  echo "margin_mv_xm13$tag = $&margin"
  let worst = min(worst, margin)
  let margin = 1000*(@m.xbias.xm14.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xm14.msky130_fd_pr__nfet_01v8[vdsat])
  echo "margin_mv_xm14$tag = $&margin"
  let worst = min(worst, margin)
  echo "bias_margin_mv$tag = $&worst"

  * R_L carries no DC current while the outputs balance, so its switches are
  * read from a second operating point with 1 uA driven from aoutn to aoutp
  if $mode = 0
    alterparam rl_test = 1u
    reset
    op
    let switch_rl1_pct = 100*(v(xamp.rl1_tap)-v(cms))/(v(aoutp)-v(xamp.rl1_tap))
    let switch_rl2_pct = 100*(v(cms)-v(xamp.rl2_tap))/(v(xamp.rl2_tap)-v(aoutn))
    echo "switch_rl1_pct = $&switch_rl1_pct"
    echo "switch_rl2_pct = $&switch_rl2_pct"
    alterparam rl_test = 0
  end
end

* power-down from 5 to 35 us and wake-up, in each mode
save i(vsense_bias) i(vsense_amp) v(ready) v(vbp) v(vbpcas) v(vbnc) v(vbn) v(vgb)
foreach mode 0 1
  if $mode = 0
    set tag = ""
  else
    set tag = "_lp"
  end
  echo "power-down and wake-up with lp at $mode"
  alterparam lp_level = $mode
  reset
  tran 10n 60u 0 50n
  meas tran settled avg i(vsense_bias) from=4u to=5u
  meas tran pd_bias avg i(vsense_bias) from=25u to=35u
  meas tran pd_amp avg i(vsense_amp) from=25u to=35u
  meas tran pd_ready max v(ready) from=10u to=35u
  meas tran pd_vbp find v(vbp) at=34u
  meas tran pd_vbpcas find v(vbpcas) at=34u
  meas tran pd_vbnc find v(vbnc) at=34u
  meas tran pd_vbn find v(vbn) at=34u
  meas tran pd_vgb find v(vgb) at=34u
  let pd_idd_na = 1e9*pd_bias
  let pd_amp_idd_na = 1e9*pd_amp
  echo "pd_idd_na$tag = $&pd_idd_na"
  echo "pd_amp_idd_na$tag = $&pd_amp_idd_na"
  echo "pd_ready_v$tag = $&pd_ready"
  echo "pd_vbp_v$tag = $&pd_vbp"
  echo "pd_vbpcas_v$tag = $&pd_vbpcas"
  echo "pd_vbnc_v$tag = $&pd_vbnc"
  echo "pd_vbn_v$tag = $&pd_vbn"
  echo "pd_vgb_v$tag = $&pd_vgb"

  * wake-up: ready's rise and the bias current's last entry into 1%, after pd falls
  * A ready that never rises, or a current that ends outside the band, reads 1000 us.
  let wake_ready = -1
  meas tran wake_ready when v(ready)=0.9 rise=1 from=35u
  let wake_ready_us = 1e6*(wake_ready - 35.002e-6)
  if wake_ready < 0
    let wake_ready_us = 1000
  end
  let deviation = abs(i(vsense_bias)/settled - 1)
  meas tran wake_settle when deviation=0.01 cross=last from=35u
  meas tran final_deviation find deviation at=60u
  let wake_settle_us = 1e6*(wake_settle - 35.002e-6)
  if final_deviation > 0.01
    let wake_settle_us = 1000
  end
  let wake_ready_after_settle_us = wake_ready_us - wake_settle_us
  echo "wake_ready_us$tag = $&wake_ready_us"
  echo "wake_settle_us$tag = $&wake_settle_us"
  echo "wake_ready_after_settle_us$tag = $&wake_ready_after_settle_us"
end

* supply ramp with pd high: no kick, no current, ready low
echo "supply ramp with pd high"
alterparam lp_level = 0
alterparam start_level = 0
alterparam pd_on_ramp = 1
reset
tran 10n 21u 0 50n
meas tran ramp_bias avg i(vsense_bias) from=16u to=21u
meas tran ramp_bias_peak max i(vsense_bias) from=1u to=21u
meas tran ramp_ready max v(ready) from=1u to=21u
let pd_ramp_idd_na = 1e9*ramp_bias
let pd_ramp_peak_ua = 1e6*ramp_bias_peak
echo "pd_ramp_idd_na = $&pd_ramp_idd_na"
echo "pd_ramp_peak_ua = $&pd_ramp_peak_ua"
echo "pd_ramp_ready_v = $&ramp_ready"
.endc

.end
