Post-divider and output buffer check
* A ring node at 8 GHz drives the post-divider, the output buffer and 50 fF.
* Enable stays low for the first nanosecond, then toggles at several clock phases. Runs start from
* zero node voltages, because the dynamic nodes have no DC path, so the enable flip-flop holds an
* arbitrary value until its first clock edge.
.param fin=8e9 vrl=0.6 sel0v=0 sel1v=0 tedge=20p

* SUPPLIES
Vvdd_pd vdd_pd 0 {vdd}
Vvdd_ob vdd_ob 0 {vdd}
Vvddr vddr 0 {vrl}
Vvss vss 0 0

* RING NODE
Vsrc src 0 sin({vrl/2} {vrl/2} {fin} 0 0 -90)
Rsrc src ring0 {1k*res_scale}
Cring ring0 0 {2f*cap_scale}

* CONTROLS
Vsel0 sel0 0 {sel0v*vdd}
Vsel1 sel1 0 {sel1v*vdd}
Venable enable 0 pwl(0 0 1.03n 0 {1.03n+tedge} {vdd} 3.065n {vdd} {3.065n+tedge} 0
+ 3.4n 0 {3.4n+tedge} {vdd} 3.7375n {vdd} {3.7375n+tedge} 0 4.1n 0 {4.1n+tedge} {vdd})

Xpd ring0 sel0 sel1 enable pd_out vddr vdd_pd vss post_divider
Xob pd_out clk_out vdd_ob vss output_buffer
Cload clk_out 0 {50f*cap_scale}
Cw_ring0 ring0 0 {0.15f*wire_scale*cap_scale}
Cw_pd_out pd_out 0 {0.15f*wire_scale*cap_scale}
Cw_clk_out clk_out 0 {0.15f*wire_scale*cap_scale}

.control
set num_threads=1
let tin = 1/8e9

* DIVIDE BY 1 WITH ENABLE STEPS
tran 1p 4.6n 0 1p uic
let vth = v(vdd_pd)[0]/2
set vth = "$&vth"
meas tran disabled_max max v(clk_out) from=0.3n to=1.0n
let out_disabled_max_mv = disabled_max*1000

* duty over eight periods from 1.5 ns
let high = 0
let k = 1
while k <= 8
  meas tran rk when v(clk_out)=$vth rise=$&k td=1.5n
  meas tran fk when v(clk_out)=$vth fall=1 td=$&rk
  let high = high + fk - rk
  if k = 1
    let first = rk
  end
  let k = k + 1
end
meas tran last when v(clk_out)=$vth rise=9 td=1.5n
let period = (last - first)/8
let duty_pct = 100*high/8/period
let div1_ratio = period/tin
meas tran pd_i avg i(vvdd_pd) from=$&first to=$&last
meas tran ob_i avg i(vvdd_ob) from=$&first to=$&last
meas tran vddr_i avg i(vvddr) from=$&first to=$&last
let post_divider_power_uw = -pd_i*v(vdd_pd)[0]*1e6
let post_divider_vddr_power_uw = -vddr_i*v(vddr)[0]*1e6
let output_buffer_power_uw = -ob_i*v(vdd_ob)[0]*1e6

* narrowest high pulse from 0.3 ns on
let x = (v(clk_out) - vth)*(time gt 3e-10)
let n = length(x)
let cross = x[0,n-2]*x[1,n-1] lt 0
let pulses = floor(mean(cross)*length(cross)/2 + 0.25)
let narrowest_ps = 1e6
let k = 1
while k <= pulses
  meas tran rk when v(clk_out)=$vth rise=$&k td=0.3n
  meas tran fk when v(clk_out)=$vth fall=1 td=$&rk
  let width = (fk - rk)*1e12
  if width < narrowest_ps
    let narrowest_ps = width
  end
  let k = k + 1
end

echo "div1_ratio = $&div1_ratio"
echo "duty_pct = $&duty_pct"
echo "out_disabled_max_mv = $&out_disabled_max_mv"
echo "high_pulses = $&pulses"
echo "narrowest_high_ps = $&narrowest_ps"
echo "post_divider_power_uw = $&post_divider_power_uw"
echo "post_divider_vddr_power_uw = $&post_divider_vddr_power_uw"
echo "output_buffer_power_uw = $&output_buffer_power_uw"

* DIVIDE BY 2 AND BY 4
foreach code 1 2
  if $code = 1
    alterparam sel0v=1
    alterparam sel1v=0
  else
    alterparam sel0v=0
    alterparam sel1v=1
  end
  reset
  tran 1p 3n 0 1p uic
  meas tran ra when v(clk_out)=$vth rise=1 td=1.2n
  meas tran fa when v(clk_out)=$vth fall=1 td=$&ra
  meas tran rb when v(clk_out)=$vth rise=3 td=1.2n
  let ratio = (rb - ra)/2/tin
  let divided_duty = 100*(fa - ra)/((rb - ra)/2)
  if $code = 1
    echo "div2_ratio = $&ratio"
    echo "div2_duty_pct = $&divided_duty"
  else
    echo "div4_ratio = $&ratio"
    echo "div4_duty_pct = $&divided_duty"
  end
end

echo WENLIX END
.endc
.end
