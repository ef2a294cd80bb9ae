.subckt wenlix_core ref inject_en width0 width1 band0 band1 band2 band3 therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 bin0 bin1 bin2 bin3 bin4 bin5 dac_enable ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 post_sel0 post_sel1 out_enable sample sample_b crossing crossing_b div_out clk_out vdd vss

Xpulse ref inject_en width0 width1 inject strobe vdd vss pulse_generator
Xdac therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 bin0 bin1 bin2 bin3 bin4 bin5 dac_enable vddr vdd vss header_dac
Xring inject band0 band1 band2 band3 ring0 ring1 ring2 vddr vss ring_oscillator
Xflop strobe ring1 ring2 sample sample_b vddr vdd vss sense_flop
Xcrossing strobe ring0 ring1 crossing crossing_b vddr vdd vss sense_flop
Xdivider ring0 ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 div_out vddr vdd vss feedback_divider
Xpost ring0 post_sel0 post_sel1 out_enable post_out vddr vdd vss post_divider
Xbuffer post_out clk_out vdd vss output_buffer

* NODE LOAD DUMMIES
* ring1 feeds both flops, ring0 one flop and the dividers, ring2 one flop. One input side of a
* flop on ring2 brings it level with the other two.
Ndummy_in1 vddr ring2 vddr vddr pmos_lvt l=20n nfin=2 $ as one flop input device
Ndummy_in2 vddr ring2 vddr vddr pmos_lvt l=20n nfin=2 $ as one flop input device
Ndummy_in3 vddr ring2 vddr vddr pmos_lvt l=20n nfin=2 $ as one flop input device

* WIRE LOADS
Cw_inject inject vss {0.15f*wire_scale*cap_scale}
Cw_strobe strobe vss {0.15f*wire_scale*cap_scale}
Cw_ring0 ring0 vss {0.15f*wire_scale*cap_scale}
Cw_ring1 ring1 vss {0.15f*wire_scale*cap_scale}
Cw_ring2 ring2 vss {0.15f*wire_scale*cap_scale}
Cw_vddr vddr vss {0.15f*wire_scale*cap_scale}
Cw_post_out post_out vss {0.15f*wire_scale*cap_scale}

.ends wenlix_core
