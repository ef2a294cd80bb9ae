.subckt sense_flop strobe inp inn sample sample_b vddr vdd vss
* JUNCTIONS
* Each side of a device is its own diffusion, its fins at the 27 nm fin pitch by 50 nm to the
* contact, bounded on the three sides off the gate. No diffusion is taken as shared.
.func jarea(n) {n*27n*50n}
.func jperim(n) {n*27n+100n}

* CLOCK
* The tail turns on at the strobe and the track switches turn off two gates later. The input
* gates must stay on the ring while the tail lifts the pair's channels, because that charge
* lifted the floating gates by 0.3 V and left the pair too weak to decide within the strobe.
Nn_clock strobe_b strobe vss vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ turns the tail on
Np_clock strobe_b strobe vdd vdd pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ on vdd like the tail it turns off
Nn_delay delay strobe_b vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np_delay delay strobe_b vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn_hold track delay vss vss nmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)} $ its fall ends the aperture
Np_hold track delay vdd vdd pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ on vdd, so the switches get the full gate drive

* TRACK AND HOLD
* The switches follow ring1 and ring2 until track falls, and the latch then decides on the held
* levels, so the aperture ends at the switches' turn-off. The input gates are the hold
* capacitance. An nmos switch conducts well near the quarter-vddr crossing.
Nn_track_l hold_l track inp vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn_track_r hold_r track inn vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}

* TAIL
* The tail, input pair, latch and buffers run on vdd, whose level does not move with the DAC
* code. On vddr the latch had not resolved by the strobe's end below about 0.6 V at tt, so
* neither set nor reset reached the SR latch and it kept the last decision.
Np_tail tail strobe_b vdd vdd pmos_lvt l=20n nfin=36 asej={jarea(36)} adej={jarea(36)} psej={jperim(36)} pdej={jperim(36)} $ lifts the pair well within the two gates before the hold

* INPUT PAIR
* The mismatch rule is per device, so only parallel copies average it, and more fins on one
* device would not. Eighteen 2-fin copies a side.
Np_inp1 left hold_l tail vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np_inp2 left hold_l tail vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np_inp3 left hold_l tail vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np_inp4 left hold_l tail vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np_inp5 left hold_l tail vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np_inp6 left hold_l tail vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np_inp7 left hold_l tail vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np_inp8 left hold_l tail vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np_inp9 left hold_l tail vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np_inp10 left hold_l tail vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np_inp11 left hold_l tail vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np_inp12 left hold_l tail vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np_inp13 left hold_l tail vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np_inp14 left hold_l tail vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np_inp15 left hold_l tail vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np_inp16 left hold_l tail vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np_inp17 left hold_l tail vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np_inp18 left hold_l tail vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np_inn1 right hold_r tail vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np_inn2 right hold_r tail vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np_inn3 right hold_r tail vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np_inn4 right hold_r tail vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np_inn5 right hold_r tail vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np_inn6 right hold_r tail vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np_inn7 right hold_r tail vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np_inn8 right hold_r tail vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np_inn9 right hold_r tail vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np_inn10 right hold_r tail vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np_inn11 right hold_r tail vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np_inn12 right hold_r tail vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np_inn13 right hold_r tail vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np_inn14 right hold_r tail vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np_inn15 right hold_r tail vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np_inn16 right hold_r tail vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np_inn17 right hold_r tail vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np_inn18 right hold_r tail vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

* LATCH
* The side with the lower input conducts more, so out_l rises when inp is below inn. Six
* copies of each device, as for the input pair.
Np_latch1_l out_l out_r left vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np_latch1_r out_r out_l right vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np_latch2_l out_l out_r left vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np_latch2_r out_r out_l right vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np_latch3_l out_l out_r left vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np_latch3_r out_r out_l right vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np_latch4_l out_l out_r left vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np_latch4_r out_r out_l right vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np_latch5_l out_l out_r left vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np_latch5_r out_r out_l right vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np_latch6_l out_l out_r left vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np_latch6_r out_r out_l right vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nn_latch1_l out_l out_r vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nn_latch1_r out_r out_l vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nn_latch2_l out_l out_r vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nn_latch2_r out_r out_l vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nn_latch3_l out_l out_r vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nn_latch3_r out_r out_l vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nn_latch4_l out_l out_r vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nn_latch4_r out_r out_l vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nn_latch5_l out_l out_r vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nn_latch5_r out_r out_l vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nn_latch6_l out_l out_r vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nn_latch6_r out_r out_l vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* RESET
* The tail and both sides are cleared as well. Left floating, they sat near 110 mV after a
* 4 ns rest and near 200 mV 375 ps after a decision, which moved the null by over 1 ps.
Nn_reset_l out_l strobe_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nn_reset_r out_r strobe_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nn_clear_l left strobe_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nn_clear_r right strobe_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nn_clear_t tail strobe_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

* OUTPUT BUFFERS
* The buffers give both latch outputs the same load whatever the SR state. Gates of the SR latch
* on the outputs pulled the threshold several mV toward the last decision.
Nn_buf_r set_b out_r vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ minimum load on out_r
Np_buf_r set_b out_r vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ on vdd like the latch
Nn_buf_l reset_b out_l vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ as buf_r
Np_buf_l reset_b out_l vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ as buf_r

* SR LATCH
* A NAND pair takes the active-low set and reset.
Np_set sample set_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ sets sample, overpowers the stack holding it low
Np_keep_s sample sample_b vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ holds the state
Nn_set sample set_b stack_s vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ stacked pair, so two fins
Nn_keep_s stack_s sample_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ stacked pair
Np_reset sample_b reset_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ as set
Np_keep_r sample_b sample vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ as keep_s
Nn_reset sample_b reset_b stack_r vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ as set
Nn_keep_r stack_r sample vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ as keep_s

* WIRE LOADS
Cw_strobe_b strobe_b vss {0.15f*wire_scale*cap_scale}
Cw_delay delay vss {0.15f*wire_scale*cap_scale}
Cw_track track vss {0.15f*wire_scale*cap_scale}
Cw_hold_l hold_l vss {0.15f*wire_scale*cap_scale}
Cw_hold_r hold_r vss {0.15f*wire_scale*cap_scale}
Cw_tail tail vss {0.15f*wire_scale*cap_scale}
Cw_left left vss {0.15f*wire_scale*cap_scale}
Cw_right right vss {0.15f*wire_scale*cap_scale}
Cw_out_l out_l vss {0.15f*wire_scale*cap_scale}
Cw_out_r out_r vss {0.15f*wire_scale*cap_scale}
Cw_set_b set_b vss {0.15f*wire_scale*cap_scale}
Cw_reset_b reset_b vss {0.15f*wire_scale*cap_scale}
Cw_stack_s stack_s vss {0.15f*wire_scale*cap_scale}
Cw_stack_r stack_r vss {0.15f*wire_scale*cap_scale}
.ends
