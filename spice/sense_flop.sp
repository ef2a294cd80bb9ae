.subckt sense_flop strobe inp inn sample sample_b vddr vdd vss
* CLOCK
Nn_clock strobe_b strobe vss vss nmos_lvt l=20n nfin=8 $ inverts the strobe for the pmos tail and the reset
Np_clock strobe_b strobe vdd vdd pmos_lvt l=20n nfin=3 $ on vdd, so its high level holds the vddr tail off

* TAIL
Np_tail tail strobe_b vddr vddr pmos_lvt l=20n nfin=7 $ a fin more than one input side, so the tail drop stays small

* INPUT PAIR
* The ring nodes cross near a quarter of vddr, where a pmos pair on vddr is well on. Each side is
* three parallel devices, so the threshold mismatch of one side averages over three.
Np_inp1 left inp tail vddr pmos_lvt l=20n nfin=2 $ six fins a side trade speed against kickback
Np_inp2 left inp tail vddr pmos_lvt l=20n nfin=2 $ as inp1
Np_inp3 left inp tail vddr pmos_lvt l=20n nfin=2 $ as inp1
Np_inn1 right inn tail vddr pmos_lvt l=20n nfin=2 $ as inp1
Np_inn2 right inn tail vddr pmos_lvt l=20n nfin=2 $ as inp1
Np_inn3 right inn tail vddr pmos_lvt l=20n nfin=2 $ as inp1

* LATCH
* The side with the lower input conducts more, so out_l rises when inp is below inn.
Np_latch_l out_l out_r left vddr pmos_lvt l=20n nfin=2 $ regeneration against the output load
Np_latch_r out_r out_l right vddr pmos_lvt l=20n nfin=2 $ as latch_l
Nn_latch_l out_l out_r vss vss nmos_lvt l=20n nfin=1 $ single fin keeps the outputs light
Nn_latch_r out_r out_l vss vss nmos_lvt l=20n nfin=1 $ as latch_l

* RESET
* The tail and both sides are cleared as well. Left floating, they sat near 110 mV after a
* 4 ns rest and near 200 mV 375 ps after a decision, which moved the null by over 1 ps.
Nn_reset_l out_l strobe_b vss vss nmos_lvt l=20n nfin=1 $ clears well within the low phase
Nn_reset_r out_r strobe_b vss vss nmos_lvt l=20n nfin=1 $ as reset_l
Nn_clear_l left strobe_b vss vss nmos_lvt l=20n nfin=1 $ as reset_l
Nn_clear_r right strobe_b vss vss nmos_lvt l=20n nfin=1 $ as reset_l
Nn_clear_t tail strobe_b vss vss nmos_lvt l=20n nfin=1 $ as reset_l

* OUTPUT BUFFERS
* The buffers give both latch outputs the same load whatever the SR state. Gates of the SR latch
* on the outputs pulled the threshold several mV toward the last decision.
Nn_buf_r set_b out_r vss vss nmos_lvt l=20n nfin=1 $ minimum load on out_r
Np_buf_r set_b out_r vddr vddr pmos_lvt l=20n nfin=1 $ on vddr like its input
Nn_buf_l reset_b out_l vss vss nmos_lvt l=20n nfin=1 $ as buf_r
Np_buf_l reset_b out_l vddr vddr pmos_lvt l=20n nfin=1 $ as buf_r

* SR LATCH
* A NAND pair takes the active-low set and reset. Their high level is only vddr, which leaves the
* input pmos slightly on, so the stacked nmos are sized well above it.
Np_set sample set_b vdd vdd pmos_lvt l=20n nfin=2 $ sets sample, overpowers the stack holding it low
Np_keep_s sample sample_b vdd vdd pmos_lvt l=20n nfin=1 $ holds the state
Nn_set sample set_b stack_s vss nmos_lvt l=20n nfin=2 $ stacked pair, so two fins
Nn_keep_s stack_s sample_b vss vss nmos_lvt l=20n nfin=2 $ stacked pair
Np_reset sample_b reset_b vdd vdd pmos_lvt l=20n nfin=2 $ as set
Np_keep_r sample_b sample vdd vdd pmos_lvt l=20n nfin=1 $ as keep_s
Nn_reset sample_b reset_b stack_r vss nmos_lvt l=20n nfin=2 $ as set
Nn_keep_r stack_r sample vss vss nmos_lvt l=20n nfin=2 $ as keep_s

* WIRE LOADS
Cw_strobe_b strobe_b vss {0.15f*wire_scale*cap_scale}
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
