.subckt ring_oscillator inject band0 band1 band2 band3 ring0 ring1 ring2 vddr vss

* STAGES
Np0 ring1 ring0 vddr vddr pmos_lvt l=40n nfin=144 $ twice minimum length against flicker, 1.5x the nmos fins for a balanced trip point on vddr
Nn0 ring1 ring0 vss vss nmos_lvt l=40n nfin=96 $ sets the top band near 11 GHz against the 48 fF floor
Np1 ring2 ring1 vddr vddr pmos_lvt l=40n nfin=144 $ same as stage 0
Nn1 ring2 ring1 vss vss nmos_lvt l=40n nfin=96 $ same as stage 0
Np2 ring0 ring2 vddr vddr pmos_lvt l=40n nfin=144 $ same as stage 0
Nn2 ring0 ring2 vss vss nmos_lvt l=40n nfin=96 $ same as stage 0
Cfix0 ring0 vss {48f*cap_scale}
Cfix1 ring1 vss {48f*cap_scale}
Cfix2 ring2 vss {48f*cap_scale}

* INJECTION SWITCH
Ninj ring1 inject ring2 vss nmos_lvt l=20n nfin=48 $ about 2 mS at the quarter-vddr crossing, enough for a slope near 0.7 in a 20 ps pulse
Ndummy ring0 vss ring0 vss nmos_lvt l=20n nfin=48 $ off copy of the switch so ring0 carries the same overlap load

* BANDS
* band[3:0] counts switched-in capacitor units of 14.4 fF on every node, so band 15 is the slowest.
* Each switch is 24 fins per unit, which keeps its on-resistance times the unit near 4 ps.
Nb00 ring0 band0 cb00 vss nmos_lvt l=20n nfin=24 $ one unit
Nb01 ring0 band1 cb01 vss nmos_lvt l=20n nfin=48 $ two units
Nb02 ring0 band2 cb02 vss nmos_lvt l=20n nfin=96 $ four units
Nb03 ring0 band3 cb03 vss nmos_lvt l=20n nfin=192 $ eight units
Nb10 ring1 band0 cb10 vss nmos_lvt l=20n nfin=24 $ one unit
Nb11 ring1 band1 cb11 vss nmos_lvt l=20n nfin=48 $ two units
Nb12 ring1 band2 cb12 vss nmos_lvt l=20n nfin=96 $ four units
Nb13 ring1 band3 cb13 vss nmos_lvt l=20n nfin=192 $ eight units
Nb20 ring2 band0 cb20 vss nmos_lvt l=20n nfin=24 $ one unit
Nb21 ring2 band1 cb21 vss nmos_lvt l=20n nfin=48 $ two units
Nb22 ring2 band2 cb22 vss nmos_lvt l=20n nfin=96 $ four units
Nb23 ring2 band3 cb23 vss nmos_lvt l=20n nfin=192 $ eight units
Cb00 cb00 vss {14.4f*cap_scale}
Cb01 cb01 vss {28.8f*cap_scale}
Cb02 cb02 vss {57.6f*cap_scale}
Cb03 cb03 vss {115.2f*cap_scale}
Cb10 cb10 vss {14.4f*cap_scale}
Cb11 cb11 vss {28.8f*cap_scale}
Cb12 cb12 vss {57.6f*cap_scale}
Cb13 cb13 vss {115.2f*cap_scale}
Cb20 cb20 vss {14.4f*cap_scale}
Cb21 cb21 vss {28.8f*cap_scale}
Cb22 cb22 vss {57.6f*cap_scale}
Cb23 cb23 vss {115.2f*cap_scale}

* WIRE LOADS
Cw_cb00 cb00 vss {0.15f*wire_scale*cap_scale}
Cw_cb01 cb01 vss {0.15f*wire_scale*cap_scale}
Cw_cb02 cb02 vss {0.15f*wire_scale*cap_scale}
Cw_cb03 cb03 vss {0.15f*wire_scale*cap_scale}
Cw_cb10 cb10 vss {0.15f*wire_scale*cap_scale}
Cw_cb11 cb11 vss {0.15f*wire_scale*cap_scale}
Cw_cb12 cb12 vss {0.15f*wire_scale*cap_scale}
Cw_cb13 cb13 vss {0.15f*wire_scale*cap_scale}
Cw_cb20 cb20 vss {0.15f*wire_scale*cap_scale}
Cw_cb21 cb21 vss {0.15f*wire_scale*cap_scale}
Cw_cb22 cb22 vss {0.15f*wire_scale*cap_scale}
Cw_cb23 cb23 vss {0.15f*wire_scale*cap_scale}

.ends ring_oscillator
