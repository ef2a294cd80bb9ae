Feedback divider count and power check
* Ratio steps through N = 32, 31, 24 and 16. The output cycle that starts at the first output edge
* after a step can still mix the old and new ratio, so each segment measures the two periods after it.
.param fin=12e9 tin={1/fin} vrl=0.6 tedge=20p
.param s1={154.8*tin} s2={306.45*tin} s3={434.45*tin}

* SUPPLIES
Vvdd vdd 0 {vdd}
Vvddr vddr 0 {vrl}
Vvss vss 0 0

* RING NODE
Vsrc src 0 sin({vrl/2} {vrl/2} {fin} 0 0 -90)
Rsrc src ring0 {1k*res_scale}
Cring ring0 0 {2f*cap_scale}

* RATIO
Vr0 r0 0 pwl(0 0 {s1} 0 {s1+tedge} {vdd} {s2} {vdd} {s2+tedge} 0)
Vr1 r1 0 pwl(0 0 {s1} 0 {s1+tedge} {vdd} {s2} {vdd} {s2+tedge} 0)
Vr2 r2 0 pwl(0 0 {s1} 0 {s1+tedge} {vdd} {s2} {vdd} {s2+tedge} 0)
Vr3 r3 0 pwl(0 0 {s1} 0 {s1+tedge} {vdd} {s3} {vdd} {s3+tedge} 0)
Vr4 r4 0 pwl(0 0 {s1} 0 {s1+tedge} {vdd})
Vr5 r5 0 pwl(0 {vdd} {s1} {vdd} {s1+tedge} 0)

Xdiv ring0 r0 r1 r2 r3 r4 r5 out vddr vdd vss feedback_divider

* COUNTER INPUT LOAD
Nlp clk_load out vdd vdd pmos_lvt l=20n nfin=2
Nln clk_load out vss vss nmos_lvt l=20n nfin=2
Cw_ring0 ring0 0 {0.15f*wire_scale*cap_scale}
Cw_out out 0 {0.15f*wire_scale*cap_scale}
Cw_clk_load clk_load 0 {0.15f*wire_scale*cap_scale}

.control
set num_threads=1
compose nlist values 32 31 24 16
compose tdcyc values 2 156.8 308.45 436.45
let count_error = 0

* COUNT AT THE SLOWEST AND FASTEST RING SETTINGS
* Transients start from zero node voltages, because the dynamic nodes have no DC path and the
* operating point does not converge at every corner. Steps above about 5 ps end in a timestep
* error on this kit, so tmax is 1 ps, and 2.5 ps at 3 GHz.
foreach f 3e9 12e9
  alterparam fin=$f
  reset
  let tin = 1/$f
  let tstop = 525.85*tin
  let tmax = 1p
  if $f < 5e9
    let tmax = 2.5p
  end
  tran $&tmax $&tstop 0 $&tmax uic
  let vth = v(vdd)[0]/2
  let k = 0
  while k < 4
    let n = nlist[k]
    let td = tdcyc[k]*tin
    meas tran e1 when v(out)=$&vth rise=2 td=$&td
    meas tran e2 when v(out)=$&vth rise=3 td=$&td
    meas tran e3 when v(out)=$&vth rise=4 td=$&td
    let p1 = (e2-e1)/tin
    let p2 = (e3-e2)/tin
    let miss = abs(p1-n) + abs(p2-n)
    let count_error = count_error + floor(miss + 0.5)
    let ghz = $f/1e9
    echo "divider period at $&ghz GHz N = $&n is $&p1 and $&p2 input cycles"
    let k = k + 1
  end
end
echo "divider_count_error = $&count_error"

* POWER AT 8 GHZ AND N = 32
alterparam fin=8e9
reset
let tin = 1/8e9
let tstop = 154.8*tin
tran 1p $&tstop 0 1p uic
let vth = v(vdd)[0]/2
let td = 2*tin
meas tran e1 when v(out)=$&vth rise=2 td=$&td
meas tran e3 when v(out)=$&vth rise=4 td=$&td
meas tran ivdd avg i(vvdd) from=$&e1 to=$&e3
meas tran ivddr avg i(vvddr) from=$&e1 to=$&e3
let p8 = (e3-e1)/tin/2
let power_uw = -(ivdd*v(vdd)[0] + ivddr*v(vddr)[0])*1e6
let vddr_power_uw = -ivddr*v(vddr)[0]*1e6
echo "divider_period_8ghz_cycles = $&p8"
echo "divider_power_uw = $&power_uw"
echo "divider_vddr_power_uw = $&vddr_power_uw"

echo WENLIX END
.endc
.end
