.subckt pulse_generator ref inject_en width0 width1 inject strobe vdd vss
.param inject_on=32.4 width_00=10.9 width_01=18.8 width_10=24.6 width_11=32.0 lead=5.4
.param strobe_high=94 edge=4.5

* TIMER
* The timer ramps at 1 mV/ps from the rising crossing of ref, and every edge below is a threshold on
* it. This keeps the edges free of the time-step quantisation that a digital bridge would add.
Btimer_run vss timer I = 1u*0.5*(1+tanh((v(ref,vss)-0.5*{vdd})/10m))
Btimer_reset timer vss I = 2m*0.5*(1-tanh((v(ref,vss)-0.3*{vdd})/10m))*v(timer,vss)
Ctimer timer vss 1f

* WIDTH SELECT
Bwidth width vss V = 1m*({width_00} + ({width_01}-{width_00})*v(width0,vss)/{vdd}
+ + ({width_10}-{width_00})*v(width1,vss)/{vdd}
+ + ({width_11}-{width_10}-{width_01}+{width_00})*v(width0,vss)*v(width1,vss)/({vdd}*{vdd}))

* INJECT
Binject_target inject_target vss V = 0.25*(1+tanh((v(inject_en,vss)-0.5*{vdd})/10m))
+ * (1+tanh((v(timer,vss)-{inject_on}*1m)/0.3m)) * 0.5*(1+tanh(({inject_on}*1m+v(width,vss)-v(timer,vss))/0.3m))
Binject_lag vss inject_lag I = 1f/({edge}*1p)*({vdd}*v(inject_target,vss)-v(inject_lag,vss))
Cinject_lag inject_lag vss 1f
Binject inject vss V = v(inject_lag,vss)

* STROBE
* The strobe rises a fixed lead ahead of the inject pulse centre at every width.
Bstrobe_target strobe_target vss V = 0.25*(1+tanh((v(timer,vss)-{inject_on}*1m-0.5*v(width,vss)+{lead}*1m)/0.3m))
+ * (1+tanh(({inject_on}*1m+0.5*v(width,vss)-{lead}*1m+{strobe_high}*1m-v(timer,vss))/0.3m))
Bstrobe_lag vss strobe_lag I = 1f/({edge}*1p)*({vdd}*v(strobe_target,vss)-v(strobe_lag,vss))
Cstrobe_lag strobe_lag vss 1f
Bstrobe strobe vss V = v(strobe_lag,vss)
.ends
