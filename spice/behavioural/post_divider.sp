.subckt post_divider in sel0 sel1 enable out vddr vdd vss
.param stage_lag=13 latch=2m edge=4

* INPUT
* Three lags stand in for the level shift and the select gates, so the delay from the ring is
* close to the transistor block's at divide by 1.
Bshift1 vss shift1 I = 1f/({stage_lag}*1p)*({vdd}*0.5*(1+tanh((v(in,vss)-0.5*v(vddr,vss))/10m))-v(shift1,vss))
Cshift1 shift1 vss 1f
Bshift2 vss shift2 I = 1f/({stage_lag}*1p)*({vdd}*0.5*(1+tanh((v(shift1,vss)-0.5*{vdd})/20m))-v(shift2,vss))
Cshift2 shift2 vss 1f
Bshift3 vss clock I = 1f/({stage_lag}*1p)*({vdd}*0.5*(1+tanh((v(shift2,vss)-0.5*{vdd})/20m))-v(clock,vss))
Cshift3 clock vss 1f

* DIVIDE BY 2
* Master-slave toggles, each latch a capacitor that follows its input only while its clock phase is
* on. The two phases open at 30 % and 70 % of vdd, so they never overlap.
Bmaster2 vss master2 I = {latch}*0.5*(1-tanh((v(clock,vss)-0.3*{vdd})/20m))
+ * ({vdd}*0.5*(1-tanh((v(half,vss)-0.5*{vdd})/20m))-v(master2,vss))
Cmaster2 master2 vss 1f
Bslave2 vss half I = {latch}*0.5*(1+tanh((v(clock,vss)-0.7*{vdd})/20m))
+ * ({vdd}*0.5*(1+tanh((v(master2,vss)-0.5*{vdd})/20m))-v(half,vss))
Cslave2 half vss 1f

* DIVIDE BY 4
Bmaster4 vss master4 I = {latch}*0.5*(1-tanh((v(half,vss)-0.3*{vdd})/20m))
+ * ({vdd}*0.5*(1-tanh((v(quarter,vss)-0.5*{vdd})/20m))-v(master4,vss))
Cmaster4 master4 vss 1f
Bslave4 vss quarter I = {latch}*0.5*(1+tanh((v(half,vss)-0.7*{vdd})/20m))
+ * ({vdd}*0.5*(1+tanh((v(master4,vss)-0.5*{vdd})/20m))-v(quarter,vss))
Cslave4 quarter vss 1f

* SELECT
Bselect selected vss V = 0.5*(1-tanh((v(sel1,vss)-0.5*{vdd})/20m))
+ * (0.5*(1-tanh((v(sel0,vss)-0.5*{vdd})/20m))*0.5*(1+tanh((v(clock,vss)-0.5*{vdd})/20m))
+ + 0.5*(1+tanh((v(sel0,vss)-0.5*{vdd})/20m))*0.5*(1+tanh((v(half,vss)-0.5*{vdd})/20m)))
+ + 0.5*(1+tanh((v(sel1,vss)-0.5*{vdd})/20m))*0.5*(1+tanh((v(quarter,vss)-0.5*{vdd})/20m))

* OUTPUT GATE
* enable is taken only while the selected clock is low, so the gate never cuts a pulse short.
Bgate vss gate I = {latch}*(1-v(selected,vss))*({vdd}*0.5*(1+tanh((v(enable,vss)-0.5*{vdd})/20m))-v(gate,vss))
Cgate gate vss 1f
Bout_lag vss out_lag I = 1f/({edge}*1p)*({vdd}*v(selected,vss)*0.5*(1+tanh((v(gate,vss)-0.5*{vdd})/20m))-v(out_lag,vss))
Cout_lag out_lag vss 1f
Bout out vss V = v(out_lag,vss)
.ends
