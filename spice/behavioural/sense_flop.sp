.subckt sense_flop strobe inp inn sample sample_b vddr vdd vss
.param aperture=4.85 window=3 clock_to_q=12

* TIMER
* The timer ramps at 1 mV/ps from the rising crossing of the strobe.
Btimer_run vss timer I = 1u*0.5*(1+tanh((v(strobe,vss)-0.5*{vdd})/10m))
Btimer_reset timer vss I = 2m*0.5*(1-tanh((v(strobe,vss)-0.3*{vdd})/10m))*v(timer,vss)
Ctimer timer vss 1f

* DECISION
* The input difference is tracked over a short window, then regenerated and held until the next
* strobe. The window closes where the transistor flop's null sits against the strobe edge, which
* for a quarter-vddr crossing is about 5 ps after the strobe's mid-swing.
Btrack vss decision I = 2m*0.25*(1+tanh((v(timer,vss)-({aperture}-{window})*1m)/0.2m))
+ * (1+tanh(({aperture}*1m-v(timer,vss))/0.2m)) * 0.5*(1+tanh((v(strobe,vss)-0.5*{vdd})/10m))
+ * (tanh(v(inp,inn)/5m)-v(decision,vss))
Bregenerate vss decision I = 1m*0.25*(1+tanh((v(timer,vss)-{aperture}*1m)/0.2m))
+ * (1+tanh((v(strobe,vss)-0.5*{vdd})/10m)) * (tanh(v(decision,vss)/10m)-v(decision,vss))
Cdecision decision vss 1f

* OUTPUTS
Bsample_lag vss sample_lag I = 1f/({clock_to_q}*1p)*({vdd}*0.5*(1+tanh(v(decision,vss)/20m))-v(sample_lag,vss))
Csample_lag sample_lag vss 1f
Bsample sample vss V = v(sample_lag,vss)
Bsample_b sample_b vss V = {vdd}-v(sample_lag,vss)
.ends
