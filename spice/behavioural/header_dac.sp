.subckt header_dac therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 bin0 bin1 bin2 bin3 bin4 bin5 enable vddr vdd vss
.param base=11.57m lsb=18.07u knee=0.86

* CODE
Bcode code vss V = 64*(v(therm0,vss)+v(therm1,vss)+v(therm2,vss)+v(therm3,vss)+v(therm4,vss)
+ + v(therm5,vss)+v(therm6,vss)+v(therm7,vss)+v(therm8,vss)+v(therm9,vss)+v(therm10,vss)
+ + v(therm11,vss)+v(therm12,vss)+v(therm13,vss)+v(therm14,vss))/{vdd}
+ + (v(bin0,vss)+2*v(bin1,vss)+4*v(bin2,vss)+8*v(bin3,vss)+16*v(bin4,vss)+32*v(bin5,vss))/{vdd}

* HEADER
* The knee term takes the PMOS triode compression into account, which brings the DC current
* within 1 % of the transistor DAC's for vddr of 0.5 to 0.65 V.
Bheader vdd vddr I = ({base}*v(enable,vss)/{vdd}+{lsb}*v(code,vss))*v(vdd,vddr)*(1-v(vdd,vddr)/{knee})

* DECOUPLING
Cdecouple vddr vss {2p*cap_scale}
.ends
