.subckt header_dac therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 bin0 bin1 bin2 bin3 bin4 bin5 enable vddr vdd vss

* GATE DRIVERS
* One inverter a gate, so a code change reaches each device with its own slow edge.
Ndp_t0 gt0 therm0 vdd vdd pmos_lvt l=20n nfin=1 $ drives 8 fins of gate
Ndn_t0 gt0 therm0 vss vss nmos_lvt l=20n nfin=1 $ drives 8 fins of gate
Ndp_t1 gt1 therm1 vdd vdd pmos_lvt l=20n nfin=1 $ drives 8 fins of gate
Ndn_t1 gt1 therm1 vss vss nmos_lvt l=20n nfin=1 $ drives 8 fins of gate
Ndp_t2 gt2 therm2 vdd vdd pmos_lvt l=20n nfin=1 $ drives 8 fins of gate
Ndn_t2 gt2 therm2 vss vss nmos_lvt l=20n nfin=1 $ drives 8 fins of gate
Ndp_t3 gt3 therm3 vdd vdd pmos_lvt l=20n nfin=1 $ drives 8 fins of gate
Ndn_t3 gt3 therm3 vss vss nmos_lvt l=20n nfin=1 $ drives 8 fins of gate
Ndp_t4 gt4 therm4 vdd vdd pmos_lvt l=20n nfin=1 $ drives 8 fins of gate
Ndn_t4 gt4 therm4 vss vss nmos_lvt l=20n nfin=1 $ drives 8 fins of gate
Ndp_t5 gt5 therm5 vdd vdd pmos_lvt l=20n nfin=1 $ drives 8 fins of gate
Ndn_t5 gt5 therm5 vss vss nmos_lvt l=20n nfin=1 $ drives 8 fins of gate
Ndp_t6 gt6 therm6 vdd vdd pmos_lvt l=20n nfin=1 $ drives 8 fins of gate
Ndn_t6 gt6 therm6 vss vss nmos_lvt l=20n nfin=1 $ drives 8 fins of gate
Ndp_t7 gt7 therm7 vdd vdd pmos_lvt l=20n nfin=1 $ drives 8 fins of gate
Ndn_t7 gt7 therm7 vss vss nmos_lvt l=20n nfin=1 $ drives 8 fins of gate
Ndp_t8 gt8 therm8 vdd vdd pmos_lvt l=20n nfin=1 $ drives 8 fins of gate
Ndn_t8 gt8 therm8 vss vss nmos_lvt l=20n nfin=1 $ drives 8 fins of gate
Ndp_t9 gt9 therm9 vdd vdd pmos_lvt l=20n nfin=1 $ drives 8 fins of gate
Ndn_t9 gt9 therm9 vss vss nmos_lvt l=20n nfin=1 $ drives 8 fins of gate
Ndp_t10 gt10 therm10 vdd vdd pmos_lvt l=20n nfin=1 $ drives 8 fins of gate
Ndn_t10 gt10 therm10 vss vss nmos_lvt l=20n nfin=1 $ drives 8 fins of gate
Ndp_t11 gt11 therm11 vdd vdd pmos_lvt l=20n nfin=1 $ drives 8 fins of gate
Ndn_t11 gt11 therm11 vss vss nmos_lvt l=20n nfin=1 $ drives 8 fins of gate
Ndp_t12 gt12 therm12 vdd vdd pmos_lvt l=20n nfin=1 $ drives 8 fins of gate
Ndn_t12 gt12 therm12 vss vss nmos_lvt l=20n nfin=1 $ drives 8 fins of gate
Ndp_t13 gt13 therm13 vdd vdd pmos_lvt l=20n nfin=1 $ drives 8 fins of gate
Ndn_t13 gt13 therm13 vss vss nmos_lvt l=20n nfin=1 $ drives 8 fins of gate
Ndp_t14 gt14 therm14 vdd vdd pmos_lvt l=20n nfin=1 $ drives 8 fins of gate
Ndn_t14 gt14 therm14 vss vss nmos_lvt l=20n nfin=1 $ drives 8 fins of gate
Ndp_b0 gb0 bin0 vdd vdd pmos_lvt l=20n nfin=1 $ at most 8 fins of gate
Ndn_b0 gb0 bin0 vss vss nmos_lvt l=20n nfin=1 $ at most 8 fins of gate
Ndp_b1 gb1 bin1 vdd vdd pmos_lvt l=20n nfin=1 $ at most 8 fins of gate
Ndn_b1 gb1 bin1 vss vss nmos_lvt l=20n nfin=1 $ at most 8 fins of gate
Ndp_b2 gb2 bin2 vdd vdd pmos_lvt l=20n nfin=1 $ at most 8 fins of gate
Ndn_b2 gb2 bin2 vss vss nmos_lvt l=20n nfin=1 $ at most 8 fins of gate
Ndp_b3 gb3 bin3 vdd vdd pmos_lvt l=20n nfin=1 $ at most 8 fins of gate
Ndn_b3 gb3 bin3 vss vss nmos_lvt l=20n nfin=1 $ at most 8 fins of gate
Ndp_b4 gb4 bin4 vdd vdd pmos_lvt l=20n nfin=1 $ at most 8 fins of gate
Ndn_b4 gb4 bin4 vss vss nmos_lvt l=20n nfin=1 $ at most 8 fins of gate
Ndp_b5 gb5 bin5 vdd vdd pmos_lvt l=20n nfin=1 $ at most 8 fins of gate
Ndn_b5 gb5 bin5 vss vss nmos_lvt l=20n nfin=1 $ at most 8 fins of gate
Ndp_e gbase enable vdd vdd pmos_lvt l=20n nfin=2 $ base gate is the largest load
Ndn_e gbase enable vss vss nmos_lvt l=20n nfin=2 $ base gate is the largest load

* BASE DEVICE
Nbase vddr gbase vdd vdd pmos_lvt l=60n nfin=106 $ about 7 mS, so code 0 drops near 140 mV at typical; enable low stops the ring

* UNARY UNITS
* Each unit is eight single-fin devices of 64 LSB together (about 0.6 mS in triode), so
* threshold mismatch averages. The 60 nm length sets the span near 1.8 band steps at typical,
* which leaves more than 1.5 at ff, where the span is narrowest.
Nu0_0 vddr gt0 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu0_1 vddr gt0 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu0_2 vddr gt0 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu0_3 vddr gt0 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu0_4 vddr gt0 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu0_5 vddr gt0 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu0_6 vddr gt0 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu0_7 vddr gt0 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu1_0 vddr gt1 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu1_1 vddr gt1 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu1_2 vddr gt1 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu1_3 vddr gt1 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu1_4 vddr gt1 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu1_5 vddr gt1 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu1_6 vddr gt1 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu1_7 vddr gt1 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu2_0 vddr gt2 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu2_1 vddr gt2 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu2_2 vddr gt2 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu2_3 vddr gt2 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu2_4 vddr gt2 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu2_5 vddr gt2 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu2_6 vddr gt2 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu2_7 vddr gt2 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu3_0 vddr gt3 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu3_1 vddr gt3 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu3_2 vddr gt3 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu3_3 vddr gt3 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu3_4 vddr gt3 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu3_5 vddr gt3 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu3_6 vddr gt3 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu3_7 vddr gt3 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu4_0 vddr gt4 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu4_1 vddr gt4 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu4_2 vddr gt4 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu4_3 vddr gt4 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu4_4 vddr gt4 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu4_5 vddr gt4 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu4_6 vddr gt4 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu4_7 vddr gt4 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu5_0 vddr gt5 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu5_1 vddr gt5 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu5_2 vddr gt5 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu5_3 vddr gt5 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu5_4 vddr gt5 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu5_5 vddr gt5 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu5_6 vddr gt5 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu5_7 vddr gt5 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu6_0 vddr gt6 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu6_1 vddr gt6 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu6_2 vddr gt6 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu6_3 vddr gt6 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu6_4 vddr gt6 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu6_5 vddr gt6 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu6_6 vddr gt6 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu6_7 vddr gt6 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu7_0 vddr gt7 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu7_1 vddr gt7 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu7_2 vddr gt7 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu7_3 vddr gt7 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu7_4 vddr gt7 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu7_5 vddr gt7 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu7_6 vddr gt7 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu7_7 vddr gt7 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu8_0 vddr gt8 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu8_1 vddr gt8 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu8_2 vddr gt8 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu8_3 vddr gt8 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu8_4 vddr gt8 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu8_5 vddr gt8 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu8_6 vddr gt8 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu8_7 vddr gt8 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu9_0 vddr gt9 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu9_1 vddr gt9 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu9_2 vddr gt9 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu9_3 vddr gt9 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu9_4 vddr gt9 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu9_5 vddr gt9 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu9_6 vddr gt9 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu9_7 vddr gt9 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu10_0 vddr gt10 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu10_1 vddr gt10 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu10_2 vddr gt10 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu10_3 vddr gt10 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu10_4 vddr gt10 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu10_5 vddr gt10 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu10_6 vddr gt10 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu10_7 vddr gt10 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu11_0 vddr gt11 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu11_1 vddr gt11 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu11_2 vddr gt11 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu11_3 vddr gt11 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu11_4 vddr gt11 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu11_5 vddr gt11 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu11_6 vddr gt11 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu11_7 vddr gt11 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu12_0 vddr gt12 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu12_1 vddr gt12 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu12_2 vddr gt12 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu12_3 vddr gt12 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu12_4 vddr gt12 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu12_5 vddr gt12 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu12_6 vddr gt12 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu12_7 vddr gt12 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu13_0 vddr gt13 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu13_1 vddr gt13 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu13_2 vddr gt13 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu13_3 vddr gt13 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu13_4 vddr gt13 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu13_5 vddr gt13 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu13_6 vddr gt13 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu13_7 vddr gt13 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu14_0 vddr gt14 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu14_1 vddr gt14 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu14_2 vddr gt14 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu14_3 vddr gt14 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu14_4 vddr gt14 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu14_5 vddr gt14 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu14_6 vddr gt14 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit
Nu14_7 vddr gt14 vdd vdd pmos_lvt l=60n nfin=1 $ one eighth of a unit

* BINARY BITS
* Every bit is built from the unit's own device, in parallel for 32 to 8 LSB and in series
* below, so the bits keep their ratio to a unit at every corner and drop. A series stack
* conducts a little less than its share, which keeps every segment boundary monotonic.
Nbin5_0 vddr gb5 vdd vdd pmos_lvt l=60n nfin=1 $ 32 LSB, four unit devices
Nbin5_1 vddr gb5 vdd vdd pmos_lvt l=60n nfin=1 $ 32 LSB, four unit devices
Nbin5_2 vddr gb5 vdd vdd pmos_lvt l=60n nfin=1 $ 32 LSB, four unit devices
Nbin5_3 vddr gb5 vdd vdd pmos_lvt l=60n nfin=1 $ 32 LSB, four unit devices
Nbin4_0 vddr gb4 vdd vdd pmos_lvt l=60n nfin=1 $ 16 LSB, two unit devices
Nbin4_1 vddr gb4 vdd vdd pmos_lvt l=60n nfin=1 $ 16 LSB, two unit devices
Nbin3 vddr gb3 vdd vdd pmos_lvt l=60n nfin=1 $ 8 LSB, one unit device
Nbin2_s0 vddr gb2 bin2_1 vdd pmos_lvt l=60n nfin=1 $ 4 LSB, 2 unit devices in series
Nbin2_s1 bin2_1 gb2 vdd vdd pmos_lvt l=60n nfin=1
Nbin1_s0 vddr gb1 bin1_1 vdd pmos_lvt l=60n nfin=1 $ 2 LSB, 4 unit devices in series
Nbin1_s1 bin1_1 gb1 bin1_2 vdd pmos_lvt l=60n nfin=1
Nbin1_s2 bin1_2 gb1 bin1_3 vdd pmos_lvt l=60n nfin=1
Nbin1_s3 bin1_3 gb1 vdd vdd pmos_lvt l=60n nfin=1
Nbin0_s0 vddr gb0 bin0_1 vdd pmos_lvt l=60n nfin=1 $ 1 LSB, 8 unit devices in series
Nbin0_s1 bin0_1 gb0 bin0_2 vdd pmos_lvt l=60n nfin=1
Nbin0_s2 bin0_2 gb0 bin0_3 vdd pmos_lvt l=60n nfin=1
Nbin0_s3 bin0_3 gb0 bin0_4 vdd pmos_lvt l=60n nfin=1
Nbin0_s4 bin0_4 gb0 bin0_5 vdd pmos_lvt l=60n nfin=1
Nbin0_s5 bin0_5 gb0 bin0_6 vdd pmos_lvt l=60n nfin=1
Nbin0_s6 bin0_6 gb0 bin0_7 vdd pmos_lvt l=60n nfin=1
Nbin0_s7 bin0_7 gb0 vdd vdd pmos_lvt l=60n nfin=1

* DECOUPLING
Cdecouple vddr vss {2p*cap_scale}

* WIRE LOADS
Cw_gt0 gt0 vss {0.15f*wire_scale*cap_scale}
Cw_gt1 gt1 vss {0.15f*wire_scale*cap_scale}
Cw_gt2 gt2 vss {0.15f*wire_scale*cap_scale}
Cw_gt3 gt3 vss {0.15f*wire_scale*cap_scale}
Cw_gt4 gt4 vss {0.15f*wire_scale*cap_scale}
Cw_gt5 gt5 vss {0.15f*wire_scale*cap_scale}
Cw_gt6 gt6 vss {0.15f*wire_scale*cap_scale}
Cw_gt7 gt7 vss {0.15f*wire_scale*cap_scale}
Cw_gt8 gt8 vss {0.15f*wire_scale*cap_scale}
Cw_gt9 gt9 vss {0.15f*wire_scale*cap_scale}
Cw_gt10 gt10 vss {0.15f*wire_scale*cap_scale}
Cw_gt11 gt11 vss {0.15f*wire_scale*cap_scale}
Cw_gt12 gt12 vss {0.15f*wire_scale*cap_scale}
Cw_gt13 gt13 vss {0.15f*wire_scale*cap_scale}
Cw_gt14 gt14 vss {0.15f*wire_scale*cap_scale}
Cw_gb0 gb0 vss {0.15f*wire_scale*cap_scale}
Cw_gb1 gb1 vss {0.15f*wire_scale*cap_scale}
Cw_gb2 gb2 vss {0.15f*wire_scale*cap_scale}
Cw_gb3 gb3 vss {0.15f*wire_scale*cap_scale}
Cw_gb4 gb4 vss {0.15f*wire_scale*cap_scale}
Cw_gb5 gb5 vss {0.15f*wire_scale*cap_scale}
Cw_gbase gbase vss {0.15f*wire_scale*cap_scale}
Cw_bin2_1 bin2_1 vss {0.15f*wire_scale*cap_scale}
Cw_bin1_1 bin1_1 vss {0.15f*wire_scale*cap_scale}
Cw_bin1_2 bin1_2 vss {0.15f*wire_scale*cap_scale}
Cw_bin1_3 bin1_3 vss {0.15f*wire_scale*cap_scale}
Cw_bin0_1 bin0_1 vss {0.15f*wire_scale*cap_scale}
Cw_bin0_2 bin0_2 vss {0.15f*wire_scale*cap_scale}
Cw_bin0_3 bin0_3 vss {0.15f*wire_scale*cap_scale}
Cw_bin0_4 bin0_4 vss {0.15f*wire_scale*cap_scale}
Cw_bin0_5 bin0_5 vss {0.15f*wire_scale*cap_scale}
Cw_bin0_6 bin0_6 vss {0.15f*wire_scale*cap_scale}
Cw_bin0_7 bin0_7 vss {0.15f*wire_scale*cap_scale}

.ends header_dac
