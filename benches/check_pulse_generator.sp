pulse_generator check: four widths, inject's centre against the flops' hold, gating

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vddr vddr 0 0.6
.func jarea(n) {n*27n*50n}
.func jperim(n) {n*27n+100n}

* REFERENCE AND SETTINGS
* A 400 ps period stands in for 4 ns, and the reference stays high for 250 ps, longer than the
* strobe at ss. Each setting runs for two pulses and the second is measured, so the first
* shows that the nodes have settled after the change. Pulse 9 runs with inject_en low.
Vref_src ref_src 0 pulse({vdd} 0 100p 15p 15p 235p 400p)
Nn_ref_drv ref ref_src vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np_ref_drv ref ref_src vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Vwidth0 width0 0 pwl(0 0 1100p 0 1115p {vdd} 1900p {vdd} 1915p 0 2700p 0 2715p {vdd})
Vwidth1 width1 0 pwl(0 0 1900p 0 1915p {vdd})
Vinject_en inject_en 0 pwl(0 {vdd} 3500p {vdd} 3515p 0)

* DEVICE UNDER TEST
Xpulse ref inject_en width0 width1 inject strobe vdd vss pulse_generator

* INJECTION SWITCH
* The ring's switch between two nodes held near the quarter-vddr crossing.
Vring1 ring1_src 0 0.16
Vring2 ring2_src 0 0.15
Rring1 ring1_src ring1 {5k*res_scale}
Rring2 ring2_src ring2 {5k*res_scale}
Cring1 ring1 vss {2f*cap_scale}
Cring2 ring2 vss {2f*cap_scale}
Ninj ring1 inject ring2 vss nmos_lvt l=20n nfin=36 asej={jarea(36)} adej={jarea(36)} psej={jperim(36)} pdej={jperim(36)}

* STROBE LOADS
* Both sense flops and the core's dummy clock chain with its tail and track switches.
Xflop strobe ring1 ring2 sample sample_b vddr vdd vss sense_flop
Vring0 ring0 0 0.45
Xcrossing strobe ring0 ring1 crossing crossing_b vddr vdd vss sense_flop
Ndummy_clock_n dummy_strobe_b strobe vss vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}
Ndummy_clock_p dummy_strobe_b strobe vdd vdd pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Ndummy_delay_n dummy_delay dummy_strobe_b vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ndummy_delay_p dummy_delay dummy_strobe_b vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ndummy_hold_n dummy_track dummy_delay vss vss nmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Ndummy_hold_p dummy_track dummy_delay vdd vdd pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Ndummy_tail dummy_tail dummy_strobe_b vddr vddr pmos_lvt l=20n nfin=36 asej={jarea(36)} adej={jarea(36)} psej={jperim(36)} pdej={jperim(36)}
Ndummy_clear dummy_tail dummy_strobe_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ndummy_track0 dummy_hold0 dummy_track ring0 vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ndummy_pair0 dummy_tail dummy_hold0 dummy_tail vddr pmos_lvt l=20n nfin=36 asej={jarea(36)} adej={jarea(36)} psej={jperim(36)} pdej={jperim(36)}
Ndummy_track2 dummy_hold2 dummy_track ring2 vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ndummy_pair2 dummy_tail dummy_hold2 dummy_tail vddr pmos_lvt l=20n nfin=36 asej={jarea(36)} adej={jarea(36)} psej={jperim(36)} pdej={jperim(36)}

* FLOP OUTPUT LOADS
Nn_sample sample_in sample vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np_sample sample_in sample vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nn_sample_b sample_b_in sample_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np_sample_b sample_b_in sample_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nn_crossing crossing_in crossing vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np_crossing crossing_in crossing vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nn_crossing_b crossing_b_in crossing_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np_crossing_b crossing_b_in crossing_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

* WIRE LOADS
Cw_ref_src ref_src vss {0.15f*wire_scale*cap_scale}
Cw_ref ref vss {0.15f*wire_scale*cap_scale}
Cw_inject inject vss {0.15f*wire_scale*cap_scale}
Cw_strobe strobe vss {0.15f*wire_scale*cap_scale}
Cw_ring0 ring0 vss {0.15f*wire_scale*cap_scale}
Cw_ring1 ring1 vss {0.15f*wire_scale*cap_scale}
Cw_ring2 ring2 vss {0.15f*wire_scale*cap_scale}
Cw_dummy_strobe_b dummy_strobe_b vss {0.15f*wire_scale*cap_scale}
Cw_dummy_delay dummy_delay vss {0.15f*wire_scale*cap_scale}
Cw_dummy_track dummy_track vss {0.15f*wire_scale*cap_scale}
Cw_dummy_tail dummy_tail vss {0.15f*wire_scale*cap_scale}
Cw_dummy_hold0 dummy_hold0 vss {0.15f*wire_scale*cap_scale}
Cw_dummy_hold2 dummy_hold2 vss {0.15f*wire_scale*cap_scale}
Cw_sample sample vss {0.15f*wire_scale*cap_scale}
Cw_sample_b sample_b vss {0.15f*wire_scale*cap_scale}
Cw_sample_in sample_in vss {0.15f*wire_scale*cap_scale}
Cw_sample_b_in sample_b_in vss {0.15f*wire_scale*cap_scale}
Cw_crossing crossing vss {0.15f*wire_scale*cap_scale}
Cw_crossing_b crossing_b vss {0.15f*wire_scale*cap_scale}
Cw_crossing_in crossing_in vss {0.15f*wire_scale*cap_scale}
Cw_crossing_b_in crossing_b_in vss {0.15f*wire_scale*cap_scale}

.options method=trap
.control
* The run starts from rest (uic), because gmin stepping on this deck can drive the device model
* to NaN at ff_0p735v_m40c. The first pulse is a warm-up.
tran 0.2p 3900p uic
let half = 0.5*v(vdd)[0]

* EDGES
* Reference edge k (k = 0 to 9) rises near 107 ps + 400 ps k. Pulses 1 and 2 run at setting 00,
* 3 and 4 at 01, 5 and 6 at 10, 7 and 8 at 11, and pulse 9 with inject_en low. Every edge is
* looked for from 60 ps before its reference edge, and the check stops with an error when the
* pulse's edges do not land within 250 ps of it.
meas tran ref_1 when v(ref)=$&half rise=1 td=447p
meas tran inject_rise_1 when v(inject)=$&half rise=1 td=447p
meas tran inject_fall_1 when v(inject)=$&half fall=1 td=447p
meas tran strobe_rise_1 when v(strobe)=$&half rise=1 td=447p
meas tran strobe_fall_1 when v(strobe)=$&half fall=1 td=447p
meas tran hold_1 when v(xflop.track)=$&half fall=1 td=447p
meas tran crossing_hold_1 when v(xcrossing.track)=$&half fall=1 td=447p
meas tran ref_2 when v(ref)=$&half rise=1 td=847p
meas tran inject_rise_2 when v(inject)=$&half rise=1 td=847p
meas tran inject_fall_2 when v(inject)=$&half fall=1 td=847p
meas tran strobe_rise_2 when v(strobe)=$&half rise=1 td=847p
meas tran strobe_fall_2 when v(strobe)=$&half fall=1 td=847p
meas tran hold_2 when v(xflop.track)=$&half fall=1 td=847p
meas tran crossing_hold_2 when v(xcrossing.track)=$&half fall=1 td=847p
meas tran ref_3 when v(ref)=$&half rise=1 td=1247p
meas tran inject_rise_3 when v(inject)=$&half rise=1 td=1247p
meas tran inject_fall_3 when v(inject)=$&half fall=1 td=1247p
meas tran strobe_rise_3 when v(strobe)=$&half rise=1 td=1247p
meas tran strobe_fall_3 when v(strobe)=$&half fall=1 td=1247p
meas tran hold_3 when v(xflop.track)=$&half fall=1 td=1247p
meas tran crossing_hold_3 when v(xcrossing.track)=$&half fall=1 td=1247p
meas tran ref_4 when v(ref)=$&half rise=1 td=1647p
meas tran inject_rise_4 when v(inject)=$&half rise=1 td=1647p
meas tran inject_fall_4 when v(inject)=$&half fall=1 td=1647p
meas tran strobe_rise_4 when v(strobe)=$&half rise=1 td=1647p
meas tran strobe_fall_4 when v(strobe)=$&half fall=1 td=1647p
meas tran hold_4 when v(xflop.track)=$&half fall=1 td=1647p
meas tran crossing_hold_4 when v(xcrossing.track)=$&half fall=1 td=1647p
meas tran ref_5 when v(ref)=$&half rise=1 td=2047p
meas tran inject_rise_5 when v(inject)=$&half rise=1 td=2047p
meas tran inject_fall_5 when v(inject)=$&half fall=1 td=2047p
meas tran strobe_rise_5 when v(strobe)=$&half rise=1 td=2047p
meas tran strobe_fall_5 when v(strobe)=$&half fall=1 td=2047p
meas tran hold_5 when v(xflop.track)=$&half fall=1 td=2047p
meas tran crossing_hold_5 when v(xcrossing.track)=$&half fall=1 td=2047p
meas tran ref_6 when v(ref)=$&half rise=1 td=2447p
meas tran inject_rise_6 when v(inject)=$&half rise=1 td=2447p
meas tran inject_fall_6 when v(inject)=$&half fall=1 td=2447p
meas tran strobe_rise_6 when v(strobe)=$&half rise=1 td=2447p
meas tran strobe_fall_6 when v(strobe)=$&half fall=1 td=2447p
meas tran hold_6 when v(xflop.track)=$&half fall=1 td=2447p
meas tran crossing_hold_6 when v(xcrossing.track)=$&half fall=1 td=2447p
meas tran ref_7 when v(ref)=$&half rise=1 td=2847p
meas tran inject_rise_7 when v(inject)=$&half rise=1 td=2847p
meas tran inject_fall_7 when v(inject)=$&half fall=1 td=2847p
meas tran strobe_rise_7 when v(strobe)=$&half rise=1 td=2847p
meas tran strobe_fall_7 when v(strobe)=$&half fall=1 td=2847p
meas tran hold_7 when v(xflop.track)=$&half fall=1 td=2847p
meas tran crossing_hold_7 when v(xcrossing.track)=$&half fall=1 td=2847p
meas tran ref_8 when v(ref)=$&half rise=1 td=3247p
meas tran inject_rise_8 when v(inject)=$&half rise=1 td=3247p
meas tran inject_fall_8 when v(inject)=$&half fall=1 td=3247p
meas tran strobe_rise_8 when v(strobe)=$&half rise=1 td=3247p
meas tran strobe_fall_8 when v(strobe)=$&half fall=1 td=3247p
meas tran hold_8 when v(xflop.track)=$&half fall=1 td=3247p
meas tran crossing_hold_8 when v(xcrossing.track)=$&half fall=1 td=3247p

* PEAKS
meas tran inject_peak_2 max v(inject) from=847p to=1157p
let inject_peak_00_mv = inject_peak_2*1e3
echo "inject_peak_00_mv = $&inject_peak_00_mv"
meas tran inject_peak_4 max v(inject) from=1647p to=1957p
let inject_peak_01_mv = inject_peak_4*1e3
echo "inject_peak_01_mv = $&inject_peak_01_mv"
meas tran inject_peak_6 max v(inject) from=2447p to=2757p
let inject_peak_10_mv = inject_peak_6*1e3
echo "inject_peak_10_mv = $&inject_peak_10_mv"
meas tran inject_peak_8 max v(inject) from=3247p to=3557p
let inject_peak_11_mv = inject_peak_8*1e3
echo "inject_peak_11_mv = $&inject_peak_11_mv"

* WINDOWS
if inject_rise_1 - ref_1 > 250p
  echo "error: inject_rise_1 lands outside its period"
end
if inject_fall_1 - ref_1 > 250p
  echo "error: inject_fall_1 lands outside its period"
end
if strobe_rise_1 - ref_1 > 250p
  echo "error: strobe_rise_1 lands outside its period"
end
if strobe_fall_1 - ref_1 > 250p
  echo "error: strobe_fall_1 lands outside its period"
end
if hold_1 - ref_1 > 250p
  echo "error: hold_1 lands outside its period"
end
if crossing_hold_1 - ref_1 > 250p
  echo "error: crossing_hold_1 lands outside its period"
end
if inject_rise_2 - ref_2 > 250p
  echo "error: inject_rise_2 lands outside its period"
end
if inject_fall_2 - ref_2 > 250p
  echo "error: inject_fall_2 lands outside its period"
end
if strobe_rise_2 - ref_2 > 250p
  echo "error: strobe_rise_2 lands outside its period"
end
if strobe_fall_2 - ref_2 > 250p
  echo "error: strobe_fall_2 lands outside its period"
end
if hold_2 - ref_2 > 250p
  echo "error: hold_2 lands outside its period"
end
if crossing_hold_2 - ref_2 > 250p
  echo "error: crossing_hold_2 lands outside its period"
end
if inject_rise_3 - ref_3 > 250p
  echo "error: inject_rise_3 lands outside its period"
end
if inject_fall_3 - ref_3 > 250p
  echo "error: inject_fall_3 lands outside its period"
end
if strobe_rise_3 - ref_3 > 250p
  echo "error: strobe_rise_3 lands outside its period"
end
if strobe_fall_3 - ref_3 > 250p
  echo "error: strobe_fall_3 lands outside its period"
end
if hold_3 - ref_3 > 250p
  echo "error: hold_3 lands outside its period"
end
if crossing_hold_3 - ref_3 > 250p
  echo "error: crossing_hold_3 lands outside its period"
end
if inject_rise_4 - ref_4 > 250p
  echo "error: inject_rise_4 lands outside its period"
end
if inject_fall_4 - ref_4 > 250p
  echo "error: inject_fall_4 lands outside its period"
end
if strobe_rise_4 - ref_4 > 250p
  echo "error: strobe_rise_4 lands outside its period"
end
if strobe_fall_4 - ref_4 > 250p
  echo "error: strobe_fall_4 lands outside its period"
end
if hold_4 - ref_4 > 250p
  echo "error: hold_4 lands outside its period"
end
if crossing_hold_4 - ref_4 > 250p
  echo "error: crossing_hold_4 lands outside its period"
end
if inject_rise_5 - ref_5 > 250p
  echo "error: inject_rise_5 lands outside its period"
end
if inject_fall_5 - ref_5 > 250p
  echo "error: inject_fall_5 lands outside its period"
end
if strobe_rise_5 - ref_5 > 250p
  echo "error: strobe_rise_5 lands outside its period"
end
if strobe_fall_5 - ref_5 > 250p
  echo "error: strobe_fall_5 lands outside its period"
end
if hold_5 - ref_5 > 250p
  echo "error: hold_5 lands outside its period"
end
if crossing_hold_5 - ref_5 > 250p
  echo "error: crossing_hold_5 lands outside its period"
end
if inject_rise_6 - ref_6 > 250p
  echo "error: inject_rise_6 lands outside its period"
end
if inject_fall_6 - ref_6 > 250p
  echo "error: inject_fall_6 lands outside its period"
end
if strobe_rise_6 - ref_6 > 250p
  echo "error: strobe_rise_6 lands outside its period"
end
if strobe_fall_6 - ref_6 > 250p
  echo "error: strobe_fall_6 lands outside its period"
end
if hold_6 - ref_6 > 250p
  echo "error: hold_6 lands outside its period"
end
if crossing_hold_6 - ref_6 > 250p
  echo "error: crossing_hold_6 lands outside its period"
end
if inject_rise_7 - ref_7 > 250p
  echo "error: inject_rise_7 lands outside its period"
end
if inject_fall_7 - ref_7 > 250p
  echo "error: inject_fall_7 lands outside its period"
end
if strobe_rise_7 - ref_7 > 250p
  echo "error: strobe_rise_7 lands outside its period"
end
if strobe_fall_7 - ref_7 > 250p
  echo "error: strobe_fall_7 lands outside its period"
end
if hold_7 - ref_7 > 250p
  echo "error: hold_7 lands outside its period"
end
if crossing_hold_7 - ref_7 > 250p
  echo "error: crossing_hold_7 lands outside its period"
end
if inject_rise_8 - ref_8 > 250p
  echo "error: inject_rise_8 lands outside its period"
end
if inject_fall_8 - ref_8 > 250p
  echo "error: inject_fall_8 lands outside its period"
end
if strobe_rise_8 - ref_8 > 250p
  echo "error: strobe_rise_8 lands outside its period"
end
if strobe_fall_8 - ref_8 > 250p
  echo "error: strobe_fall_8 lands outside its period"
end
if hold_8 - ref_8 > 250p
  echo "error: hold_8 lands outside its period"
end
if crossing_hold_8 - ref_8 > 250p
  echo "error: crossing_hold_8 lands outside its period"
end

* FIGURES
* The centre and the hold are given from the reference edge. Settling is the change of the
* hold less the centre from the first to the second pulse of a setting.
let width_00_ps = (inject_fall_2 - inject_rise_2)*1e12
let centre_00_ps = (0.5*(inject_rise_2 + inject_fall_2) - ref_2)*1e12
let hold_00_ps = (hold_2 - ref_2)*1e12
let hold_less_centre_00_ps = (hold_2 - 0.5*(inject_rise_2 + inject_fall_2))*1e12
let crossing_less_centre_00_ps = (crossing_hold_2 - 0.5*(inject_rise_2 + inject_fall_2))*1e12
let strobe_high_00_ps = (strobe_fall_2 - strobe_rise_2)*1e12
let settle_00_ps = (hold_2 - 0.5*(inject_rise_2 + inject_fall_2) - hold_1 + 0.5*(inject_rise_1 + inject_fall_1))*1e12
echo "width_00_ps = $&width_00_ps"
echo "centre_00_ps = $&centre_00_ps"
echo "hold_00_ps = $&hold_00_ps"
echo "hold_less_centre_00_ps = $&hold_less_centre_00_ps"
echo "crossing_less_centre_00_ps = $&crossing_less_centre_00_ps"
echo "strobe_high_00_ps = $&strobe_high_00_ps"
echo "settle_00_ps = $&settle_00_ps"
let width_01_ps = (inject_fall_4 - inject_rise_4)*1e12
let centre_01_ps = (0.5*(inject_rise_4 + inject_fall_4) - ref_4)*1e12
let hold_01_ps = (hold_4 - ref_4)*1e12
let hold_less_centre_01_ps = (hold_4 - 0.5*(inject_rise_4 + inject_fall_4))*1e12
let crossing_less_centre_01_ps = (crossing_hold_4 - 0.5*(inject_rise_4 + inject_fall_4))*1e12
let strobe_high_01_ps = (strobe_fall_4 - strobe_rise_4)*1e12
let settle_01_ps = (hold_4 - 0.5*(inject_rise_4 + inject_fall_4) - hold_3 + 0.5*(inject_rise_3 + inject_fall_3))*1e12
echo "width_01_ps = $&width_01_ps"
echo "centre_01_ps = $&centre_01_ps"
echo "hold_01_ps = $&hold_01_ps"
echo "hold_less_centre_01_ps = $&hold_less_centre_01_ps"
echo "crossing_less_centre_01_ps = $&crossing_less_centre_01_ps"
echo "strobe_high_01_ps = $&strobe_high_01_ps"
echo "settle_01_ps = $&settle_01_ps"
let width_10_ps = (inject_fall_6 - inject_rise_6)*1e12
let centre_10_ps = (0.5*(inject_rise_6 + inject_fall_6) - ref_6)*1e12
let hold_10_ps = (hold_6 - ref_6)*1e12
let hold_less_centre_10_ps = (hold_6 - 0.5*(inject_rise_6 + inject_fall_6))*1e12
let crossing_less_centre_10_ps = (crossing_hold_6 - 0.5*(inject_rise_6 + inject_fall_6))*1e12
let strobe_high_10_ps = (strobe_fall_6 - strobe_rise_6)*1e12
let settle_10_ps = (hold_6 - 0.5*(inject_rise_6 + inject_fall_6) - hold_5 + 0.5*(inject_rise_5 + inject_fall_5))*1e12
echo "width_10_ps = $&width_10_ps"
echo "centre_10_ps = $&centre_10_ps"
echo "hold_10_ps = $&hold_10_ps"
echo "hold_less_centre_10_ps = $&hold_less_centre_10_ps"
echo "crossing_less_centre_10_ps = $&crossing_less_centre_10_ps"
echo "strobe_high_10_ps = $&strobe_high_10_ps"
echo "settle_10_ps = $&settle_10_ps"
let width_11_ps = (inject_fall_8 - inject_rise_8)*1e12
let centre_11_ps = (0.5*(inject_rise_8 + inject_fall_8) - ref_8)*1e12
let hold_11_ps = (hold_8 - ref_8)*1e12
let hold_less_centre_11_ps = (hold_8 - 0.5*(inject_rise_8 + inject_fall_8))*1e12
let crossing_less_centre_11_ps = (crossing_hold_8 - 0.5*(inject_rise_8 + inject_fall_8))*1e12
let strobe_high_11_ps = (strobe_fall_8 - strobe_rise_8)*1e12
let settle_11_ps = (hold_8 - 0.5*(inject_rise_8 + inject_fall_8) - hold_7 + 0.5*(inject_rise_7 + inject_fall_7))*1e12
echo "width_11_ps = $&width_11_ps"
echo "centre_11_ps = $&centre_11_ps"
echo "hold_11_ps = $&hold_11_ps"
echo "hold_less_centre_11_ps = $&hold_less_centre_11_ps"
echo "crossing_less_centre_11_ps = $&crossing_less_centre_11_ps"
echo "strobe_high_11_ps = $&strobe_high_11_ps"
echo "settle_11_ps = $&settle_11_ps"

* GATING
meas tran strobe_peak max v(strobe) from=447p to=800p
meas tran inject_off_peak max v(inject) from=3647p to=3900p
meas tran strobe_off_peak max v(strobe) from=3647p to=3900p
let strobe_peak_mv = strobe_peak*1e3
let inject_off_peak_mv = inject_off_peak*1e3
let strobe_off_peak_mv = strobe_off_peak*1e3
echo "strobe_peak_mv = $&strobe_peak_mv"
echo "inject_off_peak_mv = $&inject_off_peak_mv"
echo "strobe_off_peak_mv = $&strobe_off_peak_mv"
echo WENLIX END
.endc
.end
