.subckt output_buffer in out vdd vss
.param stage_lag=12 drive=11m

* TAPER
* Three lags stand in for the taper's delay.
Bstage1 vss stage1 I = 1f/({stage_lag}*1p)*({vdd}*0.5*(1+tanh((v(in,vss)-0.5*{vdd})/20m))-v(stage1,vss))
Cstage1 stage1 vss 1f
Bstage2 vss stage2 I = 1f/({stage_lag}*1p)*({vdd}*0.5*(1+tanh((v(stage1,vss)-0.5*{vdd})/20m))-v(stage2,vss))
Cstage2 stage2 vss 1f
Bstage3 vss stage3 I = 1f/({stage_lag}*1p)*({vdd}*0.5*(1+tanh((v(stage2,vss)-0.5*{vdd})/20m))-v(stage3,vss))
Cstage3 stage3 vss 1f

* DRIVER
* A switched conductance of about 90 ohm a side, so the edges into 50 fF are near 10 ps and the
* supply carries the load current.
Bpull_up vdd out I = {drive}*0.5*(1+tanh((v(stage3,vss)-0.5*{vdd})/20m))*v(vdd,out)
Bpull_down out vss I = {drive}*0.5*(1-tanh((v(stage3,vss)-0.5*{vdd})/20m))*v(out,vss)
.ends
