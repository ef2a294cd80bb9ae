.subckt wenlix_core ref inject_en width0 width1 band0 band1 band2 band3 therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 bin0 bin1 bin2 bin3 bin4 bin5 dac_enable ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 post_sel0 post_sel1 out_enable sample sample_b crossing crossing_b div_out clk_out vdd vss

Xpulse ref inject_en width0 width1 inject strobe vdd vss pulse_generator
Xdac therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 bin0 bin1 bin2 bin3 bin4 bin5 dac_enable vddr vdd vss header_dac
Xring inject band0 band1 band2 band3 ring0 ring1 ring2 vddr vss ring_oscillator
Xflop strobe ring1 ring2 sample sample_b vddr vdd vss sense_flop
Xcrossing strobe ring0 ring1 crossing crossing_b vddr vdd vss sense_flop
Xdivider ring0 ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 div_out vddr vdd vss feedback_divider
Xpost ring0 post_sel0 post_sel1 out_enable post_out vddr vdd vss post_divider
Xbuffer post_out clk_out vdd vss output_buffer

* JUNCTIONS
.func jarea(n) {n*27n*50n}
.func jperim(n) {n*27n+100n}

* NODE LOAD DUMMIES
* Every ring node carries two flop inputs and one load like the dividers' input stages. ring1
* feeds both flops, ring0 one flop and the dividers, ring2 one flop. A dummy flop input on ring0
* and on ring2 copies one side's track switch and input gates, with the flop's clock chain and
* tail, so that the charge the rising tail draws through the switches is the same on all three
* nodes. Three pmos gates stand in for the dividers on ring1 and on ring2.
Ndummy_clock_n dummy_strobe_b strobe vss vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ as the flop's clock inverter
Ndummy_clock_p dummy_strobe_b strobe vdd vdd pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ as the flop's clock inverter
Ndummy_delay_n dummy_delay dummy_strobe_b vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ as the flop's delay inverter
Ndummy_delay_p dummy_delay dummy_strobe_b vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ as the flop's delay inverter
Ndummy_hold_n dummy_track dummy_delay vss vss nmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)} $ as the flop's hold inverter
Ndummy_hold_p dummy_track dummy_delay vdd vdd pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ as the flop's hold inverter
Ndummy_tail dummy_tail dummy_strobe_b vdd vdd pmos_lvt l=20n nfin=36 asej={jarea(36)} adej={jarea(36)} psej={jperim(36)} pdej={jperim(36)} $ as the flop's tail
Ndummy_clear dummy_tail dummy_strobe_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ as the flop's tail clear
Ndummy_track0 dummy_hold0 dummy_track ring0 vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ as a track switch
Ndummy_pair0 dummy_tail dummy_hold0 dummy_tail vdd pmos_lvt l=20n nfin=36 asej={jarea(36)} adej={jarea(36)} psej={jperim(36)} pdej={jperim(36)} $ eighteen 2-fin input gates
Ndummy_track2 dummy_hold2 dummy_track ring2 vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ as a track switch
Ndummy_pair2 dummy_tail dummy_hold2 dummy_tail vdd pmos_lvt l=20n nfin=36 asej={jarea(36)} adej={jarea(36)} psej={jperim(36)} pdej={jperim(36)} $ eighteen 2-fin input gates
Ndummy_in1 vddr ring1 vddr vddr pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ stands in for the dividers
Ndummy_in2 vddr ring1 vddr vddr pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ stands in for the dividers
Ndummy_in3 vddr ring1 vddr vddr pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ stands in for the dividers
Ndummy_in4 vddr ring2 vddr vddr pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ stands in for the dividers
Ndummy_in5 vddr ring2 vddr vddr pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ stands in for the dividers
Ndummy_in6 vddr ring2 vddr vddr pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ stands in for the dividers

* WIRE LOADS
Cw_inject inject vss {0.15f*wire_scale*cap_scale}
Cw_strobe strobe vss {0.15f*wire_scale*cap_scale}
Cw_ring0 ring0 vss {0.15f*wire_scale*cap_scale}
Cw_ring1 ring1 vss {0.15f*wire_scale*cap_scale}
Cw_ring2 ring2 vss {0.15f*wire_scale*cap_scale}
Cw_vddr vddr vss {0.15f*wire_scale*cap_scale}
Cw_post_out post_out vss {0.15f*wire_scale*cap_scale}
Cw_dummy_strobe_b dummy_strobe_b vss {0.15f*wire_scale*cap_scale}
Cw_dummy_delay dummy_delay vss {0.15f*wire_scale*cap_scale}
Cw_dummy_track dummy_track vss {0.15f*wire_scale*cap_scale}
Cw_dummy_tail dummy_tail vss {0.15f*wire_scale*cap_scale}
Cw_dummy_hold0 dummy_hold0 vss {0.15f*wire_scale*cap_scale}
Cw_dummy_hold2 dummy_hold2 vss {0.15f*wire_scale*cap_scale}

.ends wenlix_core
