.subckt feedback_divider in ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 out vddr vdd vss

* INPUTS
Bclock clock vss V = {vdd}*0.5*(1+tanh((v(in,vss)-0.5*v(vddr,vss))/10m))
Aclock [clock] [clk] divider_in
Aratio [ratio0 ratio1 ratio2 ratio3 ratio4 ratio5] [r0 r1 r2 r3 r4 r5] divider_in
.model divider_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12

* DOWN COUNTER
* The count runs from N down to 1 and then loads N again. A count of 0 after start-up also loads.
Aload [q1 q2 q3 q4 q5] load divider_nor
Aborrow2 [q0 q1] borrow2 divider_nor
Aborrow3 [q0 q1 q2] borrow3 divider_nor
Aborrow4 [q0 q1 q2 q3] borrow4 divider_nor
Aborrow5 [q0 q1 q2 q3 q4] borrow5 divider_nor
Adown1 [q1 q0] down1 divider_xnor
Adown2 [q2 borrow2] down2 divider_xor
Adown3 [q3 borrow3] down3 divider_xor
Adown4 [q4 borrow4] down4 divider_xor
Adown5 [q5 borrow5] down5 divider_xor

* NEXT STATE
Apreset0 [load r0] preset0 divider_and
Apreset1 [load r1] preset1 divider_and
Apreset2 [load r2] preset2 divider_and
Apreset3 [load r3] preset3 divider_and
Apreset4 [load r4] preset4 divider_and
Apreset5 [load r5] preset5 divider_and
Acount0 [~load ~q0] count0 divider_and
Acount1 [~load down1] count1 divider_and
Acount2 [~load down2] count2 divider_and
Acount3 [~load down3] count3 divider_and
Acount4 [~load down4] count4 divider_and
Acount5 [~load down5] count5 divider_and
Anext0 [preset0 count0] next0 divider_or
Anext1 [preset1 count1] next1 divider_or
Anext2 [preset2 count2] next2 divider_or
Anext3 [preset3 count3] next3 divider_or
Anext4 [preset4 count4] next4 divider_or
Anext5 [preset5 count5] next5 divider_or

* REGISTERS
Aq0 next0 clk NULL NULL q0 NULL divider_flop
Aq1 next1 clk NULL NULL q1 NULL divider_flop
Aq2 next2 clk NULL NULL q2 NULL divider_flop
Aq3 next3 clk NULL NULL q3 NULL divider_flop
Aq4 next4 clk NULL NULL q4 NULL divider_flop
Aq5 next5 clk NULL NULL q5 NULL divider_flop
Aout load clk NULL NULL pulse NULL divider_flop

.model divider_nor d_nor rise_delay=1e-12 fall_delay=1e-12
.model divider_and d_and rise_delay=1e-12 fall_delay=1e-12
.model divider_or d_or rise_delay=1e-12 fall_delay=1e-12
.model divider_xor d_xor rise_delay=1e-12 fall_delay=1e-12
.model divider_xnor d_xnor rise_delay=1e-12 fall_delay=1e-12
.model divider_flop d_dff clk_delay=5e-12 set_delay=5e-12 reset_delay=5e-12 rise_delay=1e-12
+ fall_delay=1e-12 ic=0

* OUTPUT
Aoutput [pulse] [out] divider_out
.model divider_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10e-12 t_fall=10e-12
.ends
