sense_flop check: resolution, clock to sample, kickback and crossing null

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vddr vddr 0 0.6

* STROBE
* The pulse generator at setting 00 makes the strobe from a reference with 15 ps edges every
* 200 ps. The reference is high for 150 ps, so the strobe ends on its own release except at ss,
* where the falling reference ends it about 20 ps early. The flop keeps over 60 ps of reset.
Vref_src ref_src 0 pwl(0 {vdd} 100p {vdd} 115p 0 250p 0 265p {vdd} 300p {vdd} 315p 0 450p 0
+ 465p {vdd} 500p {vdd} 515p 0 650p 0 665p {vdd} 700p {vdd} 715p 0 850p 0
+ 865p {vdd} 900p {vdd} 915p 0 1050p 0 1065p {vdd} 1100p {vdd} 1115p 0 1250p 0
+ 1265p {vdd} 1300p {vdd} 1315p 0 1450p 0 1465p {vdd} 1500p {vdd} 1515p 0 1650p 0
+ 1665p {vdd} 1700p {vdd} 1715p 0 1850p 0 1865p {vdd} 1900p {vdd} 1915p 0 2050p 0
+ 2065p {vdd} 2100p {vdd} 2115p 0 2250p 0 2265p {vdd} 2300p {vdd} 2315p 0 2450p 0
+ 2465p {vdd} 2500p {vdd} 2515p 0 2650p 0 2665p {vdd} 2700p {vdd} 2715p 0 2850p 0
+ 2865p {vdd} 2900p {vdd} 2915p 0 3050p 0 3065p {vdd} 3100p {vdd} 3115p 0 3250p 0
+ 3265p {vdd} 3300p {vdd} 3315p 0 3450p 0 3465p {vdd} 3500p {vdd} 3515p 0 3650p 0
+ 3665p {vdd} 3700p {vdd} 3715p 0 3850p 0 3865p {vdd} 3900p {vdd} 3915p 0 4050p 0
+ 4065p {vdd} 4100p {vdd} 4115p 0 4250p 0 4265p {vdd} 4300p {vdd} 4315p 0 4450p 0
+ 4465p {vdd} 4500p {vdd} 4515p 0 4650p 0 4665p {vdd} 4700p {vdd} 4715p 0 4850p 0
+ 4865p {vdd} 4900p {vdd} 4915p 0 5050p 0 5065p {vdd} 5100p {vdd} 5115p 0 5250p 0
+ 5265p {vdd} 5300p {vdd} 5315p 0 5450p 0 5465p {vdd} 5500p {vdd} 5515p 0 5650p 0
+ 5665p {vdd} 5700p {vdd} 5715p 0 5850p 0 5865p {vdd} 5900p {vdd} 5915p 0 6050p 0
+ 6065p {vdd} 6100p {vdd} 6115p 0 6250p 0 6265p {vdd} 6300p {vdd} 6315p 0 6450p 0
+ 6465p {vdd} 6500p {vdd} 6515p 0 6650p 0 6665p {vdd} 6700p {vdd} 6715p 0 6850p 0
+ 6865p {vdd} 6900p {vdd} 6915p 0 7050p 0 7065p {vdd} 7100p {vdd} 7115p 0 7250p 0
+ 7265p {vdd} 7300p {vdd} 7315p 0 7450p 0 7465p {vdd} 7500p {vdd} 7515p 0 7650p 0
+ 7665p {vdd} 7700p {vdd} 7715p 0 7850p 0 7865p {vdd} 7900p {vdd} 7915p 0 8050p 0
+ 8065p {vdd} 8100p {vdd} 8115p 0 8250p 0 8265p {vdd} 8300p {vdd} 8315p 0 8450p 0
+ 8465p {vdd} 8500p {vdd} 8515p 0 8650p 0 8665p {vdd} 8700p {vdd} 8715p 0 8850p 0
+ 8865p {vdd} 8900p {vdd} 8915p 0 9050p 0 9065p {vdd} 9100p {vdd} 9115p 0 9250p 0
+ 9265p {vdd} 9300p {vdd} 9315p 0 9450p 0 9465p {vdd} 9500p {vdd} 9515p 0 9650p 0
+ 9665p {vdd} 9700p {vdd} 9715p 0 9850p 0 9865p {vdd} 9900p {vdd} 9915p 0 10050p 0
+ 10065p {vdd} 10100p {vdd} 10115p 0 10250p 0 10265p {vdd} 10300p {vdd} 10315p 0 10450p 0
+ 10465p {vdd} 10500p {vdd} 10515p 0 10650p 0 10665p {vdd} 10700p {vdd} 10715p 0 10850p 0
+ 10865p {vdd} 10900p {vdd} 10915p 0 11050p 0 11065p {vdd} 11100p {vdd} 11115p 0 11250p 0
+ 11265p {vdd} 11300p {vdd} 11315p 0 11450p 0 11465p {vdd} 11500p {vdd} 11515p 0 11650p 0
+ 11665p {vdd} 11700p {vdd} 11715p 0 11850p 0 11865p {vdd} 11900p {vdd} 11915p 0 12050p 0
+ 12065p {vdd} 12100p {vdd} 12115p 0 12250p 0 12265p {vdd} 12300p {vdd} 12315p 0 12450p 0
+ 12465p {vdd} 12500p {vdd} 12515p 0 12650p 0 12665p {vdd} 12700p {vdd} 12715p 0 12850p 0
+ 12865p {vdd} 12900p {vdd} 12915p 0 13050p 0 13065p {vdd} 13100p {vdd} 13115p 0 13250p 0
+ 13265p {vdd} 13300p {vdd} 13315p 0 13450p 0 13465p {vdd} 13500p {vdd} 13515p 0 13650p 0
+ 13665p {vdd} 13700p {vdd} 13715p 0 13850p 0 13865p {vdd})
Nn_ref_drv ref ref_src vss vss nmos_lvt l=20n nfin=4
Np_ref_drv ref ref_src vdd vdd pmos_lvt l=20n nfin=4
Xpulse ref vss vss vss inject strobe vdd vss pulse_generator
Nswitch spare1 inject spare2 vss nmos_lvt l=20n nfin=48
Vquarter quarter 0 0.15
Rspare1 quarter spare1 {5k*res_scale}
Rspare2 quarter spare2 {5k*res_scale}

* INPUTS
* Each input is a ring-like node, 5 kohm and 2 fF. The replica pair sees the same sources without
* the flop and gives the true crossing. The first run measures the strobe delay, and cross_base
* then places the crossing ramps around the strobe, less the RC lag of the input network.
* Events, one a reference edge: a warm-up, the static differences at 0.3 V, the kick at 0.6 V and at
* the quarter-vddr crossing, then the crossing sweeps at 0.3 V and at 0.15 V, with ramps of
* 10 mV/ps on each input.
.param strobe_shift=20p
.param cross_base={strobe_shift - 5k*res_scale*(2f + 0.15f*wire_scale)*cap_scale}
Vinp_src inp_src 0 pwl(0 0.295 220p 0.295 240p 0.305 420p 0.305 440p 0.295 620p 0.295
+ 640p 0.3005 820p 0.3005 840p 0.2995 1020p 0.2995 1040p 0.30015 1220p 0.30015
+ 1240p 0.29985 1420p 0.29985 1440p 0.30005 1620p 0.30005 1640p 0.29995 1820p 0.29995
+ 1840p 0.300015 2020p 0.300015 2040p 0.299985 2220p 0.299985 2240p 0.6 2420p 0.6
+ 2440p 0.155 2620p 0.155 2640p 0 {cross_base+2677p} 0 {cross_base+2737p} 0.6 {cross_base+2877.5p} 0.6
+ {cross_base+2937.5p} 0 {cross_base+3078p} 0 {cross_base+3138p} 0.6 {cross_base+3278.5p} 0.6 {cross_base+3338.5p} 0 {cross_base+3479p} 0
+ {cross_base+3539p} 0.6 {cross_base+3679.5p} 0.6 {cross_base+3739.5p} 0 {cross_base+3880p} 0 {cross_base+3940p} 0.6 {cross_base+4080.5p} 0.6
+ {cross_base+4140.5p} 0 {cross_base+4281p} 0 {cross_base+4341p} 0.6 {cross_base+4481.5p} 0.6 {cross_base+4541.5p} 0 {cross_base+4682p} 0
+ {cross_base+4742p} 0.6 {cross_base+4882.5p} 0.6 {cross_base+4942.5p} 0 {cross_base+5083p} 0 {cross_base+5143p} 0.6 {cross_base+5283.5p} 0.6
+ {cross_base+5343.5p} 0 {cross_base+5484p} 0 {cross_base+5544p} 0.6 {cross_base+5684.5p} 0.6 {cross_base+5744.5p} 0 {cross_base+5885p} 0
+ {cross_base+5945p} 0.6 {cross_base+6085.5p} 0.6 {cross_base+6145.5p} 0 {cross_base+6286p} 0 {cross_base+6346p} 0.6 {cross_base+6486.5p} 0.6
+ {cross_base+6546.5p} 0 {cross_base+6687p} 0 {cross_base+6747p} 0.6 {cross_base+6887.5p} 0.6 {cross_base+6947.5p} 0 {cross_base+7088p} 0
+ {cross_base+7148p} 0.6 {cross_base+7288.5p} 0.6 {cross_base+7348.5p} 0 7420p 0 7440p 0 {cross_base+7486p} 0
+ {cross_base+7516p} 0.3 {cross_base+7686.25p} 0.3 {cross_base+7716.25p} 0 {cross_base+7886.5p} 0 {cross_base+7916.5p} 0.3 {cross_base+8086.75p} 0.3
+ {cross_base+8116.75p} 0 {cross_base+8287p} 0 {cross_base+8317p} 0.3 {cross_base+8487.25p} 0.3 {cross_base+8517.25p} 0 {cross_base+8687.5p} 0
+ {cross_base+8717.5p} 0.3 {cross_base+8887.75p} 0.3 {cross_base+8917.75p} 0 {cross_base+9088p} 0 {cross_base+9118p} 0.3 {cross_base+9288.25p} 0.3
+ {cross_base+9318.25p} 0 {cross_base+9488.5p} 0 {cross_base+9518.5p} 0.3 {cross_base+9688.75p} 0.3 {cross_base+9718.75p} 0 {cross_base+9889p} 0
+ {cross_base+9919p} 0.3 {cross_base+10089.2p} 0.3 {cross_base+10119.2p} 0 {cross_base+10289.5p} 0 {cross_base+10319.5p} 0.3 {cross_base+10489.8p} 0.3
+ {cross_base+10519.8p} 0 {cross_base+10690p} 0 {cross_base+10720p} 0.3 {cross_base+10890.2p} 0.3 {cross_base+10920.2p} 0 {cross_base+11090.5p} 0
+ {cross_base+11120.5p} 0.3 {cross_base+11290.8p} 0.3 {cross_base+11320.8p} 0 {cross_base+11491p} 0 {cross_base+11521p} 0.3 {cross_base+11691.2p} 0.3
+ {cross_base+11721.2p} 0 {cross_base+11891.5p} 0 {cross_base+11921.5p} 0.3 {cross_base+12091.8p} 0.3 {cross_base+12121.8p} 0 {cross_base+12292p} 0
+ {cross_base+12322p} 0.3 {cross_base+12492.2p} 0.3 {cross_base+12522.2p} 0 {cross_base+12692.5p} 0 {cross_base+12722.5p} 0.3 {cross_base+12892.8p} 0.3
+ {cross_base+12922.8p} 0 {cross_base+13093p} 0 {cross_base+13123p} 0.3 {cross_base+13293.2p} 0.3 {cross_base+13323.2p} 0 {cross_base+13493.5p} 0
+ {cross_base+13523.5p} 0.3 {cross_base+13693.8p} 0.3 {cross_base+13723.8p} 0)
Vinn_src inn_src 0 pwl(0 0.305 220p 0.305 240p 0.295 420p 0.295 440p 0.305 620p 0.305
+ 640p 0.2995 820p 0.2995 840p 0.3005 1020p 0.3005 1040p 0.29985 1220p 0.29985
+ 1240p 0.30015 1420p 0.30015 1440p 0.29995 1620p 0.29995 1640p 0.30005 1820p 0.30005
+ 1840p 0.299985 2020p 0.299985 2040p 0.300015 2220p 0.300015 2240p 0.59 2420p 0.59
+ 2440p 0.145 2620p 0.145 2640p 0.6 {cross_base+2677p} 0.6 {cross_base+2737p} 0 {cross_base+2877.5p} 0
+ {cross_base+2937.5p} 0.6 {cross_base+3078p} 0.6 {cross_base+3138p} 0 {cross_base+3278.5p} 0 {cross_base+3338.5p} 0.6 {cross_base+3479p} 0.6
+ {cross_base+3539p} 0 {cross_base+3679.5p} 0 {cross_base+3739.5p} 0.6 {cross_base+3880p} 0.6 {cross_base+3940p} 0 {cross_base+4080.5p} 0
+ {cross_base+4140.5p} 0.6 {cross_base+4281p} 0.6 {cross_base+4341p} 0 {cross_base+4481.5p} 0 {cross_base+4541.5p} 0.6 {cross_base+4682p} 0.6
+ {cross_base+4742p} 0 {cross_base+4882.5p} 0 {cross_base+4942.5p} 0.6 {cross_base+5083p} 0.6 {cross_base+5143p} 0 {cross_base+5283.5p} 0
+ {cross_base+5343.5p} 0.6 {cross_base+5484p} 0.6 {cross_base+5544p} 0 {cross_base+5684.5p} 0 {cross_base+5744.5p} 0.6 {cross_base+5885p} 0.6
+ {cross_base+5945p} 0 {cross_base+6085.5p} 0 {cross_base+6145.5p} 0.6 {cross_base+6286p} 0.6 {cross_base+6346p} 0 {cross_base+6486.5p} 0
+ {cross_base+6546.5p} 0.6 {cross_base+6687p} 0.6 {cross_base+6747p} 0 {cross_base+6887.5p} 0 {cross_base+6947.5p} 0.6 {cross_base+7088p} 0.6
+ {cross_base+7148p} 0 {cross_base+7288.5p} 0 {cross_base+7348.5p} 0.6 7420p 0.6 7440p 0.3 {cross_base+7486p} 0.3
+ {cross_base+7516p} 0 {cross_base+7686.25p} 0 {cross_base+7716.25p} 0.3 {cross_base+7886.5p} 0.3 {cross_base+7916.5p} 0 {cross_base+8086.75p} 0
+ {cross_base+8116.75p} 0.3 {cross_base+8287p} 0.3 {cross_base+8317p} 0 {cross_base+8487.25p} 0 {cross_base+8517.25p} 0.3 {cross_base+8687.5p} 0.3
+ {cross_base+8717.5p} 0 {cross_base+8887.75p} 0 {cross_base+8917.75p} 0.3 {cross_base+9088p} 0.3 {cross_base+9118p} 0 {cross_base+9288.25p} 0
+ {cross_base+9318.25p} 0.3 {cross_base+9488.5p} 0.3 {cross_base+9518.5p} 0 {cross_base+9688.75p} 0 {cross_base+9718.75p} 0.3 {cross_base+9889p} 0.3
+ {cross_base+9919p} 0 {cross_base+10089.2p} 0 {cross_base+10119.2p} 0.3 {cross_base+10289.5p} 0.3 {cross_base+10319.5p} 0 {cross_base+10489.8p} 0
+ {cross_base+10519.8p} 0.3 {cross_base+10690p} 0.3 {cross_base+10720p} 0 {cross_base+10890.2p} 0 {cross_base+10920.2p} 0.3 {cross_base+11090.5p} 0.3
+ {cross_base+11120.5p} 0 {cross_base+11290.8p} 0 {cross_base+11320.8p} 0.3 {cross_base+11491p} 0.3 {cross_base+11521p} 0 {cross_base+11691.2p} 0
+ {cross_base+11721.2p} 0.3 {cross_base+11891.5p} 0.3 {cross_base+11921.5p} 0 {cross_base+12091.8p} 0 {cross_base+12121.8p} 0.3 {cross_base+12292p} 0.3
+ {cross_base+12322p} 0 {cross_base+12492.2p} 0 {cross_base+12522.2p} 0.3 {cross_base+12692.5p} 0.3 {cross_base+12722.5p} 0 {cross_base+12892.8p} 0
+ {cross_base+12922.8p} 0.3 {cross_base+13093p} 0.3 {cross_base+13123p} 0 {cross_base+13293.2p} 0 {cross_base+13323.2p} 0.3 {cross_base+13493.5p} 0.3
+ {cross_base+13523.5p} 0 {cross_base+13693.8p} 0 {cross_base+13723.8p} 0.3)
Rinp inp_src inp {5k*res_scale}
Vsense_p inp inp_pin 0
Rinn inn_src inn {5k*res_scale}
Cinp inp vss {2f*cap_scale}
Cinn inn vss {2f*cap_scale}
Rreplica_p inp_src replica_p {5k*res_scale}
Rreplica_n inn_src replica_n {5k*res_scale}
Creplica_p replica_p vss {2f*cap_scale}
Creplica_n replica_n vss {2f*cap_scale}
Ereplica_diff replica_diff 0 replica_p replica_n 1

* DEVICE UNDER TEST
Xflop strobe inp_pin inn sample sample_b vddr vdd vss sense_flop
Nn_sample sample_in sample vss vss nmos_lvt l=20n nfin=2
Np_sample sample_in sample vdd vdd pmos_lvt l=20n nfin=2
Nn_sample_b sample_b_in sample_b vss vss nmos_lvt l=20n nfin=2
Np_sample_b sample_b_in sample_b vdd vdd pmos_lvt l=20n nfin=2

* WIRE LOADS
Cw_ref ref vss {0.15f*wire_scale*cap_scale}
Cw_strobe strobe vss {0.15f*wire_scale*cap_scale}
Cw_inject inject vss {0.15f*wire_scale*cap_scale}
Cw_spare1 spare1 vss {0.15f*wire_scale*cap_scale}
Cw_spare2 spare2 vss {0.15f*wire_scale*cap_scale}
Cw_inp inp vss {0.15f*wire_scale*cap_scale}
Cw_inn inn vss {0.15f*wire_scale*cap_scale}
Cw_replica_p replica_p vss {0.15f*wire_scale*cap_scale}
Cw_replica_n replica_n vss {0.15f*wire_scale*cap_scale}
Cw_sample sample vss {0.15f*wire_scale*cap_scale}
Cw_sample_b sample_b vss {0.15f*wire_scale*cap_scale}
Cw_sample_in sample_in vss {0.15f*wire_scale*cap_scale}
Cw_sample_b_in sample_b_in vss {0.15f*wire_scale*cap_scale}

.options method=trap
.control
* STROBE DELAY
* Both runs start from rest (uic), because gmin stepping on this deck can drive the device model
* to NaN at ff_0p735v_m40c. The delay is read on the second edge, since the first one still
* carries the start from rest.
tran 0.2p 450p uic
let half = 0.5*v(vdd)[0]
meas tran strobe_delay trig v(ref_src) val=$&half td=250p fall=1 targ v(strobe) val=$&half td=250p rise=1
let shift = strobe_delay + 7.5e-12
alterparam strobe_shift = $&shift
reset
tran 0.2p 13900p uic
let half = 0.5*v(vdd)[0]

* STATIC INPUTS
* The differences alternate in sign from 10 mV down to 30 uV, so a flop that cannot resolve one
* keeps its last state and fails. The resolution is the smallest difference above which every
* event was right, and the clock to sample is the slower of the two 10 mV events.
compose magnitude_uv values 10000 10000 1000 1000 300 300 100 100 30 30
let resolved_min_uv = 1e6
let resolved_run = 1
let static_errors = 0
let clock_to_sample_ps = 0
let event = 0
while event < 10
  let start = (300 + event*200)*1e-12
  let settled = start + (200 - 20)*1e-12
  let done = start + (200 - 10)*1e-12
  meas tran decision max v(sample) from=$&settled to=$&done
  let want = 1 - event % 2
  let got = 0
  if decision > half
    let got = 1
  end
  if got = want
    if resolved_run
      let resolved_min_uv = magnitude_uv[event]
    end
  else
    let resolved_run = 0
    let static_errors = static_errors + 1
  end
  if event < 2
    meas tran delay trig v(strobe) val=$&half td=$&start rise=1 targ v(sample) val=$&half td=$&start cross=1
    let clock_to_sample_ps = max(clock_to_sample_ps, delay*1e12)
  end
  let event = event + 1
end

* KICKBACK
* The kick is the largest swing of inp from its value before the strobe, and the charge is the
* largest excursion of the charge into the flop's inp pin over the 60 ps after the strobe edge,
* which ends before the inputs move for the next event.
let flop_charge = integ(i(Vsense_p))
let kick_before = (2300 - 10)*1e-12
let kick_start = 2300e-12
let kick_end = 2400e-12
let kick_watch = kick_start - 50e-12
meas tran kick_rest avg v(inp) from=$&kick_before to=$&kick_start
meas tran kick_max max v(inp) from=$&kick_start to=$&kick_end
meas tran kick_min min v(inp) from=$&kick_start to=$&kick_end
meas tran kick_delay trig v(ref_src) val=$&half td=$&kick_watch fall=1 targ v(strobe) val=$&half td=$&kick_watch rise=1
let kick_from = kick_start + 7.5e-12 + kick_delay
let kick_to = kick_from + 60e-12
meas tran kick_charge_rest avg flop_charge from=$&kick_before to=$&kick_start
meas tran kick_charge_max max flop_charge from=$&kick_from to=$&kick_to
meas tran kick_charge_min min flop_charge from=$&kick_from to=$&kick_to
let kick_mv = max(kick_max - kick_rest, kick_rest - kick_min)*1e3
let kick_fc = max(kick_charge_max - kick_charge_rest, kick_charge_rest - kick_charge_min)*1e15
let kick_quarter_before = (2500 - 10)*1e-12
let kick_quarter_start = 2500e-12
let kick_quarter_end = 2600e-12
let kick_quarter_watch = kick_quarter_start - 50e-12
meas tran kick_quarter_rest avg v(inp) from=$&kick_quarter_before to=$&kick_quarter_start
meas tran kick_quarter_max max v(inp) from=$&kick_quarter_start to=$&kick_quarter_end
meas tran kick_quarter_min min v(inp) from=$&kick_quarter_start to=$&kick_quarter_end
meas tran kick_quarter_delay trig v(ref_src) val=$&half td=$&kick_quarter_watch fall=1 targ v(strobe) val=$&half td=$&kick_quarter_watch rise=1
let kick_quarter_from = kick_quarter_start + 7.5e-12 + kick_quarter_delay
let kick_quarter_to = kick_quarter_from + 60e-12
meas tran kick_quarter_charge_rest avg flop_charge from=$&kick_quarter_before to=$&kick_quarter_start
meas tran kick_quarter_charge_max max flop_charge from=$&kick_quarter_from to=$&kick_quarter_to
meas tran kick_quarter_charge_min min flop_charge from=$&kick_quarter_from to=$&kick_quarter_to
let kick_quarter_mv = max(kick_quarter_max - kick_quarter_rest, kick_quarter_rest - kick_quarter_min)*1e3
let kick_quarter_fc = max(kick_quarter_charge_max - kick_quarter_charge_rest, kick_quarter_charge_rest - kick_quarter_charge_min)*1e15

* CROSSING SWEEPS
* Even events ramp inp up through inn and odd events ramp it down, a step later. Each offset is
* the crossing of the replica nodes less the strobe's rising edge. The flip of each direction
* lies between the last offset that still saw the crossing and the first that did not. A sweep
* that misses the flip or flips twice stops the bench with an error line.
let up_seen = -1e3
let up_missed = 1e3
let down_seen = -1e3
let down_missed = 1e3
let event = 0
while event < 24
  let start = (2700 + event*200)*1e-12
  let watch = start - 40e-12
  let settled = start + (200 - 20)*1e-12
  let done = start + (200 - 10)*1e-12
  meas tran offset trig v(strobe) val=$&half td=$&watch rise=1 targ v(replica_diff) val=0 td=$&watch cross=1
  meas tran decision max v(sample) from=$&settled to=$&done
  let offset_ps = offset*1e12
  let high = 0
  if decision > half
    let high = 1
  end
  if event % 2 = 0
    if high
      let up_seen = max(up_seen, offset_ps)
    else
      let up_missed = min(up_missed, offset_ps)
    end
  else
    if high
      let down_missed = min(down_missed, offset_ps)
    else
      let down_seen = max(down_seen, offset_ps)
    end
  end
  let event = event + 1
end
let null_up_ps = (up_seen + up_missed)/2
let null_down_ps = (down_seen + down_missed)/2
let null_offset_ps = (null_up_ps + null_down_ps)/2
let null_step_ps = max(up_missed - up_seen, down_missed - down_seen)
if max(up_missed, down_missed) > 999 | min(up_seen, down_seen) < -999
  echo "Error: the null sweep does not bracket the flip"
end
if min(up_missed - up_seen, down_missed - down_seen) < 0
  echo "Error: the null sweep flips more than once"
end
let up_seen = -1e3
let up_missed = 1e3
let down_seen = -1e3
let down_missed = 1e3
let event = 0
while event < 32
  let start = (7500 + event*200)*1e-12
  let watch = start - 40e-12
  let settled = start + (200 - 20)*1e-12
  let done = start + (200 - 10)*1e-12
  meas tran offset trig v(strobe) val=$&half td=$&watch rise=1 targ v(replica_diff) val=0 td=$&watch cross=1
  meas tran decision max v(sample) from=$&settled to=$&done
  let offset_ps = offset*1e12
  let high = 0
  if decision > half
    let high = 1
  end
  if event % 2 = 0
    if high
      let up_seen = max(up_seen, offset_ps)
    else
      let up_missed = min(up_missed, offset_ps)
    end
  else
    if high
      let down_missed = min(down_missed, offset_ps)
    else
      let down_seen = max(down_seen, offset_ps)
    end
  end
  let event = event + 1
end
let null_quarter_up_ps = (up_seen + up_missed)/2
let null_quarter_down_ps = (down_seen + down_missed)/2
let null_quarter_offset_ps = (null_quarter_up_ps + null_quarter_down_ps)/2
let null_quarter_step_ps = max(up_missed - up_seen, down_missed - down_seen)
if max(up_missed, down_missed) > 999 | min(up_seen, down_seen) < -999
  echo "Error: the null_quarter sweep does not bracket the flip"
end
if min(up_missed - up_seen, down_missed - down_seen) < 0
  echo "Error: the null_quarter sweep flips more than once"
end

echo "resolved_min_uv = $&resolved_min_uv"
echo "static_errors = $&static_errors"
echo "clock_to_sample_ps = $&clock_to_sample_ps"
echo "kick_mv = $&kick_mv"
echo "kick_fc = $&kick_fc"
echo "kick_quarter_mv = $&kick_quarter_mv"
echo "kick_quarter_fc = $&kick_quarter_fc"
echo "null_up_ps = $&null_up_ps"
echo "null_down_ps = $&null_down_ps"
echo "null_offset_ps = $&null_offset_ps"
echo "null_step_ps = $&null_step_ps"
echo "null_quarter_up_ps = $&null_quarter_up_ps"
echo "null_quarter_down_ps = $&null_quarter_down_ps"
echo "null_quarter_offset_ps = $&null_quarter_offset_ps"
echo "null_quarter_step_ps = $&null_quarter_step_ps"
echo WENLIX END
.endc
.end
