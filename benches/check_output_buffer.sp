Output buffer check
* An 8 GHz clock of exactly 50 % duty reaches the buffer through a small gate, as from the post-divider.
.param fin=8e9 tedge=20p

* SUPPLIES
Vvdd vdd 0 {vdd}
Vvdd_ob vdd_ob 0 {vdd}
Vvss vss 0 0

* SOURCE
Vsrc src 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fin-tedge} {1/fin})
Ndp drive src vdd vdd pmos_lvt l=20n nfin=2
Ndn drive src vss vss nmos_lvt l=20n nfin=2

Xob drive clk_out vdd_ob vss output_buffer
Cload clk_out 0 {50f*cap_scale}
Cw_src src 0 {0.15f*wire_scale*cap_scale}
Cw_drive drive 0 {0.15f*wire_scale*cap_scale}
Cw_clk_out clk_out 0 {0.15f*wire_scale*cap_scale}

.control
set num_threads=1
tran 1p 2.5n 0 1p uic
let vth = v(vdd)[0]/2
let v20 = 0.2*v(vdd)[0]
let v80 = 0.8*v(vdd)[0]
let in_high = 0
let out_high = 0
let rise = 0
let fall = 0
let k = 1
while k <= 8
  meas tran ri when v(drive)=$&vth rise=$&k td=1n
  meas tran fi when v(drive)=$&vth fall=1 td=$&ri
  meas tran ro when v(clk_out)=$&vth rise=$&k td=1n
  meas tran fo when v(clk_out)=$&vth fall=1 td=$&ro
  meas tran r20 when v(clk_out)=$&v20 rise=1 td=$&ri
  meas tran r80 when v(clk_out)=$&v80 rise=1 td=$&r20
  meas tran f80 when v(clk_out)=$&v80 fall=1 td=$&fi
  meas tran f20 when v(clk_out)=$&v20 fall=1 td=$&f80
  let in_high = in_high + fi - ri
  let out_high = out_high + fo - ro
  let rise = rise + r80 - r20
  let fall = fall + f20 - f80
  let k = k + 1
end
let period = 1/8e9
let input_duty_pct = 100*in_high/8/period
let duty_pct = 100*out_high/8/period
let duty_shift_pct = duty_pct - input_duty_pct
let rise_ps = rise/8*1e12
let fall_ps = fall/8*1e12
meas tran vmin min v(clk_out) from=1n to=2n
meas tran vmax max v(clk_out) from=1n to=2n
meas tran ob_i avg i(vvdd_ob) from=1n to=2n
let out_low_mv = vmin*1000
let out_high_mv = vmax*1000
let vdd_mv = v(vdd)[0]*1000
let output_buffer_power_uw = -ob_i*v(vdd)[0]*1e6
echo "input_duty_pct = $&input_duty_pct"
echo "duty_pct = $&duty_pct"
echo "duty_shift_pct = $&duty_shift_pct"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "out_low_mv = $&out_low_mv"
echo "out_high_mv = $&out_high_mv"
echo "vdd_mv = $&vdd_mv"
echo "output_buffer_power_uw = $&output_buffer_power_uw"
echo WENLIX END
.endc
.end
