saiga-chop every combination of pd, lp and rst

.include netlist/channel.spice

.param dcap=2f pd_level=0 lp_level=0 rst_level=0 tchop=1u

* supply ramp of 10 us from 1 us, each mode input rising with it
vdd vdd 0 pwl(0 0 1u 0 11u {vdd})
vvcmi vcmi_src 0 0.15
rvcmi vcmi_src vcmi 10k
vvm vm_src 0 0.6
rvm vm_src vm 50
vpd pd_src 0 pwl(0 0 1u 0 11u {pd_level*vdd})
rpd pd_src pd 1k
vlp lp_src 0 pwl(0 0 1u 0 11u {lp_level*vdd})
rlp lp_src lp 1k
vrst rst_src 0 pwl(0 0 1u 0 11u {rst_level*vdd})
rrst rst_src rst 1k

* clock pair at the mode's rate
vclk clk_src 0 pulse(0 {vdd} {tchop/2} 2n 2n {tchop/2-2n} {tchop})
rclk clk_src clk 200
vclkb clkb_src 0 pulse({vdd} 0 {tchop/2} 2n 2n {tchop/2-2n} {tchop})
rclkb clkb_src clkb 200

* sensor half-bridge and dummy
cbridge_a exc_a inp {100f+dcap}
cbridge_b exc_b inp {100f-dcap}
cpar inp 0 300f
cdummy inn 0 500f

xdut vdd 0 clk clkb vm vcmi rst lp pd ready exc_a exc_b inp inn aoutp aoutn outp outn channel

* output loads
cload_ap aoutp 0 1p
cload_an aoutn 0 1p
cload_op outp 0 1p
cload_on outn 0 1p
cload_ready ready 0 50f

.option method=gear

.control
save v(outp) v(outn) v(aoutp) v(aoutn) v(inp) v(inn) v(vcmi) v(ready) i(vdd)
set pd_high_idd = 0
set pd_high_ready = 0
set sense_held = 0

* Run each combination from its own supply ramp, because an operating
* point can settle on a false state, and read it over the last 8 us of 40.
foreach pd 0 1
  foreach lp 0 1
    foreach rst 0 1
      set tag = "pd{$pd}_lp{$lp}_rst{$rst}"
      echo "running $tag"
      alterparam pd_level = $pd
      alterparam lp_level = $lp
      alterparam rst_level = $rst
      if $lp = 1
        alterparam tchop = 2e-6
      else
        alterparam tchop = 1e-6
      end
      reset
      tran 2n 40u 0 10n
      meas tran idd avg i(vdd) from=32u to=40u
      meas tran outp_avg avg v(outp) from=32u to=40u
      meas tran outn_avg avg v(outn) from=32u to=40u
      meas tran aoutp_avg avg v(aoutp) from=32u to=40u
      meas tran aoutn_avg avg v(aoutn) from=32u to=40u
      meas tran inp_avg avg v(inp) from=32u to=40u
      meas tran vcmi_avg avg v(vcmi) from=32u to=40u
      meas tran ready_end avg v(ready) from=38u to=40u
      let idd_ua = -1e6*idd
      let idd_na = -1e9*idd
      let out_cm_v = (outp_avg + outn_avg)/2
      let out_diff_mv = 1e3*(outp_avg - outn_avg)
      let amp_cm_v = (aoutp_avg + aoutn_avg)/2
      let sense_uv = 1e6*(inp_avg - vcmi_avg)
      echo "idd_ua_$tag = $&idd_ua"
      echo "ready_v_$tag = $&ready_end"
      echo "out_cm_v_$tag = $&out_cm_v"
      echo "out_diff_mv_$tag = $&out_diff_mv"
      echo "amp_cm_v_$tag = $&amp_cm_v"
      echo "sense_uv_$tag = $&sense_uv"

      * worst of the combinations that pd or rst must decide
      if $pd = 1
        if idd_na > $pd_high_idd
          set pd_high_idd = "$&idd_na"
        end
        if ready_end > $pd_high_ready
          set pd_high_ready = "$&ready_end"
        end
      end
      if $pd = 1 | $rst = 1
        let held = abs(sense_uv)
        if held > $sense_held
          set sense_held = "$&held"
        end
      end
    end
  end
end
echo "pd_idd_max_na = $pd_high_idd"
echo "pd_ready_max_v = $pd_high_ready"
echo "held_sense_max_uv = $sense_held"
.endc

.end
