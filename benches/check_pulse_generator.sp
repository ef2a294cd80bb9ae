pulse_generator check: inject width per setting, strobe lead on the pulse centre, gating

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vddr vddr 0 0.6

* REFERENCE AND SETTINGS
* A 400 ps period stands in for 4 ns. The reference stays high for 250 ps, longer than the strobe
* at ss, and every node settles well within the low phase. The first pulse is a warm-up. The
* settings change 200 ps after a rising edge, as the registers on ref would change them, and
* pulse 6 runs with inject_en low.
Vref_src ref_src 0 pwl(0 {vdd} 100p {vdd} 115p 0 350p 0 365p {vdd} 500p {vdd} 515p 0
+ 750p 0 765p {vdd} 900p {vdd} 915p 0 1150p 0 1165p {vdd} 1300p {vdd} 1315p 0
+ 1550p 0 1565p {vdd} 1700p {vdd} 1715p 0 1950p 0 1965p {vdd} 2100p {vdd} 2115p 0
+ 2350p 0 2365p {vdd})
Nn_ref_drv ref ref_src vss vss nmos_lvt l=20n nfin=4
Np_ref_drv ref ref_src vdd vdd pmos_lvt l=20n nfin=4
Vwidth0 width0 0 pwl(0 0 700p 0 715p {vdd} 1100p {vdd} 1115p 0 1500p 0 1515p {vdd})
Vwidth1 width1 0 pwl(0 0 1100p 0 1115p {vdd})
Vinject_en inject_en 0 pwl(0 {vdd} 1900p {vdd} 1915p 0)

* DEVICE UNDER TEST
Xpulse ref inject_en width0 width1 inject strobe vdd vss pulse_generator

* LOADS
* inject drives the 48-fin injection switch between two ring-like nodes at the quarter-vddr
* crossing, and strobe drives both sense flops, the sample flop on the same nodes and the
* crossing flop on ring0 against ring1, and the first inverter of the core's dummy clock chain.
Vring1 ring1_src 0 0.16
Vring2 ring2_src 0 0.15
Rring1 ring1_src ring1 {5k*res_scale}
Rring2 ring2_src ring2 {5k*res_scale}
Cring1 ring1 vss {2f*cap_scale}
Cring2 ring2 vss {2f*cap_scale}
Nswitch ring1 inject ring2 vss nmos_lvt l=20n nfin=48
Xflop strobe ring1 ring2 sample sample_b vddr vdd vss sense_flop
Vring0 ring0 0 0.45
Xcrossing strobe ring0 ring1 crossing crossing_b vddr vdd vss sense_flop
Nn_dummy_clock dummy_strobe_b strobe vss vss nmos_lvt l=20n nfin=12
Np_dummy_clock dummy_strobe_b strobe vdd vdd pmos_lvt l=20n nfin=6
Nn_sample sample_in sample vss vss nmos_lvt l=20n nfin=2
Np_sample sample_in sample vdd vdd pmos_lvt l=20n nfin=2
Nn_sample_b sample_b_in sample_b vss vss nmos_lvt l=20n nfin=2
Np_sample_b sample_b_in sample_b vdd vdd pmos_lvt l=20n nfin=2
Nn_crossing crossing_in crossing vss vss nmos_lvt l=20n nfin=2
Np_crossing crossing_in crossing vdd vdd pmos_lvt l=20n nfin=2
Nn_crossing_b crossing_b_in crossing_b vss vss nmos_lvt l=20n nfin=2
Np_crossing_b crossing_b_in crossing_b vdd vdd pmos_lvt l=20n nfin=2

* WIRE LOADS
Cw_ref ref vss {0.15f*wire_scale*cap_scale}
Cw_inject inject vss {0.15f*wire_scale*cap_scale}
Cw_strobe strobe vss {0.15f*wire_scale*cap_scale}
Cw_ring1 ring1 vss {0.15f*wire_scale*cap_scale}
Cw_ring2 ring2 vss {0.15f*wire_scale*cap_scale}
Cw_sample sample vss {0.15f*wire_scale*cap_scale}
Cw_sample_b sample_b vss {0.15f*wire_scale*cap_scale}
Cw_sample_in sample_in vss {0.15f*wire_scale*cap_scale}
Cw_sample_b_in sample_b_in vss {0.15f*wire_scale*cap_scale}
Cw_ring0 ring0 vss {0.15f*wire_scale*cap_scale}
Cw_crossing crossing vss {0.15f*wire_scale*cap_scale}
Cw_crossing_b crossing_b vss {0.15f*wire_scale*cap_scale}
Cw_crossing_in crossing_in vss {0.15f*wire_scale*cap_scale}
Cw_crossing_b_in crossing_b_in vss {0.15f*wire_scale*cap_scale}

.options method=trap
.control
* The run starts from rest (uic), because gmin stepping on this deck can drive the device model
* to NaN at ff_0p735v_m40c.
tran 0.2p 2450p uic
let half = 0.5*v(vdd)[0]

* WIDTHS AND LEAD
* Every edge is found by a trig-targ measure, whose printout carries the edge times and so is
* not read as a figure. The lead is the pulse centre less the strobe's rising edge.
meas tran width_00 trig v(inject) val=$&half td=450p rise=1 targ v(inject) val=$&half td=450p fall=1
meas tran strobe_to_end_00 trig v(strobe) val=$&half td=450p rise=1 targ v(inject) val=$&half td=450p fall=1
let width_00_ps = width_00*1e12
let lead_00_ps = (strobe_to_end_00 - width_00/2)*1e12
echo "width_00_ps = $&width_00_ps"
echo "lead_00_ps = $&lead_00_ps"
meas tran width_01 trig v(inject) val=$&half td=850p rise=1 targ v(inject) val=$&half td=850p fall=1
meas tran strobe_to_end_01 trig v(strobe) val=$&half td=850p rise=1 targ v(inject) val=$&half td=850p fall=1
let width_01_ps = width_01*1e12
let lead_01_ps = (strobe_to_end_01 - width_01/2)*1e12
echo "width_01_ps = $&width_01_ps"
echo "lead_01_ps = $&lead_01_ps"
meas tran width_10 trig v(inject) val=$&half td=1250p rise=1 targ v(inject) val=$&half td=1250p fall=1
meas tran strobe_to_end_10 trig v(strobe) val=$&half td=1250p rise=1 targ v(inject) val=$&half td=1250p fall=1
let width_10_ps = width_10*1e12
let lead_10_ps = (strobe_to_end_10 - width_10/2)*1e12
echo "width_10_ps = $&width_10_ps"
echo "lead_10_ps = $&lead_10_ps"
meas tran width_11 trig v(inject) val=$&half td=1650p rise=1 targ v(inject) val=$&half td=1650p fall=1
meas tran strobe_to_end_11 trig v(strobe) val=$&half td=1650p rise=1 targ v(inject) val=$&half td=1650p fall=1
let width_11_ps = width_11*1e12
let lead_11_ps = (strobe_to_end_11 - width_11/2)*1e12
echo "width_11_ps = $&width_11_ps"
echo "lead_11_ps = $&lead_11_ps"

* STROBE
* Setting 00 gives the shortest pulse, so the strobe must still reach the rail and stay high long
* enough for the flop to decide.
meas tran strobe_high trig v(strobe) val=$&half td=450p rise=1 targ v(strobe) val=$&half td=450p fall=1
meas tran strobe_peak max v(strobe) from=450p to=750p
let strobe_high_ps = strobe_high*1e12
let strobe_peak_mv = strobe_peak*1e3
echo "strobe_high_ps = $&strobe_high_ps"
echo "strobe_peak_mv = $&strobe_peak_mv"

* GATING
meas tran inject_off_peak max v(inject) from=2050p to=2350p
meas tran strobe_off_peak max v(strobe) from=2050p to=2350p
let inject_off_peak_mv = inject_off_peak*1e3
let strobe_off_peak_mv = strobe_off_peak*1e3
echo "inject_off_peak_mv = $&inject_off_peak_mv"
echo "strobe_off_peak_mv = $&strobe_off_peak_mv"
echo WENLIX END
.endc
.end
