.subckt pulse_generator ref inject_en width0 width1 inject strobe vdd vss
* JUNCTIONS
* Each side of a device is its own diffusion, its fins at the 27 nm fin pitch by 50 nm to the
* contact, bounded on the three sides off the gate. No diffusion is taken as shared.
.func jarea(n) {n*27n*50n}
.func jperim(n) {n*27n+100n}

* INPUT BUFFER
Nn_ref ref_b ref vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ light load on the reference line
Np_ref ref_b ref vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nn_early early ref_b vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np_early early ref_b vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}

* WIDTH SELECT
* Each segment load is an nmos gate whose source and drain sit on the inverted bit. A set bit
* grounds them and the channel loads the segment, a clear bit lifts them to vdd and leaves only
* the overlap. No node floats, so the width does not depend on the history of the bits.
Nn_width0 width0_b width0 vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ holds the load channels at ground against their charge
Np_width0 width0_b width0 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nn_width1 width1_b width1 vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ as width0
Np_width1 width1_b width1 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

* WIDTH LINE
* Four equal segments, each an inverter with the same gate loads, after a fifth that gives
* both lines the edge of a segment. The pulse lasts the four segment delays, because its two
* edges take matched paths from line0 and from late.
Nn_line0 line0 early vss vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Np_line0 line0 early vdd vdd pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Ncap_line0 vss line0 vss vss nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ncap_line0_w0 width0_b line0 width0_b vss nmos_lvt l=40n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Ncap_line0_w1 width1_b line0 width1_b vss nmos_lvt l=40n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}
Nn_line1 line1 line0 vss vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Np_line1 line1 line0 vdd vdd pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Ncap_line1 vss line1 vss vss nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ncap_line1_w0 width0_b line1 width0_b vss nmos_lvt l=40n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Ncap_line1_w1 width1_b line1 width1_b vss nmos_lvt l=40n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}
Nn_line2 line2 line1 vss vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Np_line2 line2 line1 vdd vdd pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Ncap_line2 vss line2 vss vss nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ncap_line2_w0 width0_b line2 width0_b vss nmos_lvt l=40n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Ncap_line2_w1 width1_b line2 width1_b vss nmos_lvt l=40n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}
Nn_line3 line3 line2 vss vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Np_line3 line3 line2 vdd vdd pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Ncap_line3 vss line3 vss vss nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ncap_line3_w0 width0_b line3 width0_b vss nmos_lvt l=40n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Ncap_line3_w1 width1_b line3 width1_b vss nmos_lvt l=40n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}
Nn_line4 late line3 vss vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Np_line4 late line3 vdd vdd pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Ncap_line4 vss late vss vss nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ncap_line4_w0 width0_b late width0_b vss nmos_lvt l=40n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Ncap_line4_w1 width1_b late width1_b vss nmos_lvt l=40n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}

* EDGE BUFFERS
* Both edges reach their chain with the strobe's own edge rate, each inverter driving its
* 18 fins of clock gate as the strobe driver drives the flops, and each loads its segment as
* the next segment would.
Nn_lead lead line0 vss vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Np_lead lead line0 vdd vdd pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Nn_trail trail late vss vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Np_trail trail late vdd vdd pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}

* EDGE CHAINS
* Two copies of the sense flop's clock chain from strobe to track, with its device sizes and the
* gate loads on each node, one for each edge of the pulse. Each carries a rising step as the
* flop's carries the strobe, so both edges reach the switch one flop delay late, as the hold
* follows the strobe. The tail and the reset and clear gates are copied on vdd and vss.
Nn_clock_lead strobe_b_lead lead vss vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ as the flop's clock inverter
Np_clock_lead strobe_b_lead lead vdd vdd pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Ntail_lead vdd strobe_b_lead vdd vdd pmos_lvt l=20n nfin=36 asej={jarea(36)} adej={jarea(36)} psej={jperim(36)} pdej={jperim(36)} $ as the flop's tail gate
Nclear_lead vss strobe_b_lead vss vss nmos_lvt l=20n nfin=10 asej={jarea(10)} adej={jarea(10)} psej={jperim(10)} pdej={jperim(10)} $ as the flop's five 2-fin reset and clear gates
Nn_delay_lead delay_lead strobe_b_lead vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np_delay_lead delay_lead strobe_b_lead vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn_hold_lead track_lead delay_lead vss vss nmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Np_hold_lead track_lead delay_lead vdd vdd pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Nn_clock_trail strobe_b_trail trail vss vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ as the flop's clock inverter
Np_clock_trail strobe_b_trail trail vdd vdd pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Ntail_trail vdd strobe_b_trail vdd vdd pmos_lvt l=20n nfin=36 asej={jarea(36)} adej={jarea(36)} psej={jperim(36)} pdej={jperim(36)} $ as the flop's tail gate
Nclear_trail vss strobe_b_trail vss vss nmos_lvt l=20n nfin=10 asej={jarea(10)} adej={jarea(10)} psej={jperim(10)} pdej={jperim(10)} $ as the flop's five 2-fin reset and clear gates
Nn_delay_trail delay_trail strobe_b_trail vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np_delay_trail delay_trail strobe_b_trail vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn_hold_trail track_trail delay_trail vss vss nmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Np_hold_trail track_trail delay_trail vdd vdd pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}

* INJECT GATE
* track_lead falls at the pulse's start and track_trail at its end. Each carries 8 fins of gate,
* as the flop's two track switches do.
Nn_start start track_lead vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np_start start track_lead vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn_gate_a inject_b start gate_1 vss nmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)} $ stacked three
Nn_gate_b gate_1 track_trail gate_2 vss nmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nn_gate_c gate_2 inject_en vss vss nmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)} $ enable is static
Np_gate_a inject_b start vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np_gate_b inject_b track_trail vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ its rise ends the pulse
Np_gate_c inject_b inject_en vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ holds inject low while disabled
Nn_inject inject inject_b vss vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ edge rates into the 36-fin injection switch as before
Np_inject inject inject_b vdd vdd pmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}

* STROBE LINE
* Two segments of the width line with the same loads, so the strobe starts half a width after
* the pulse's leading edge at every corner, wire load and setting.
Nn_half1 half1 line0 vss vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Np_half1 half1 line0 vdd vdd pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Ncap_half1 vss half1 vss vss nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ncap_half1_w0 width0_b half1 width0_b vss nmos_lvt l=40n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Ncap_half1_w1 width1_b half1 width1_b vss nmos_lvt l=40n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}
Nn_half2 half half1 vss vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Np_half2 half half1 vdd vdd pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Ncap_half2 vss half vss vss nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ncap_half2_w0 width0_b half width0_b vss nmos_lvt l=40n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Ncap_half2_w1 width1_b half width1_b vss nmos_lvt l=40n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}

* STROBE
* The path from half to strobe copies the lead buffer and the inject gate with its enable tied
* on, scaled to the flops' 54 fins of clock gate. Only inject's leading edge passes the start
* inverter, so the lead buffer's copy is made half its size, which slows the strobe by about
* half a stage. The release ends the strobe a fixed delay after it starts, about 106 ps at tt,
* as long as the strobe of the trimmed cell, so the track switches are open no longer.
Nn_strobe1 strobe_1 half vss vss nmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} $ half the lead buffer, see above
Np_strobe1 strobe_1 half vdd vdd pmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nn_str_a strobe_b strobe_1 str_1 vss nmos_lvt l=20n nfin=13 asej={jarea(13)} adej={jarea(13)} psej={jperim(13)} pdej={jperim(13)} $ stacked three, 13 fins on the switching pair to centre the hold over the four widths
Nn_str_b str_1 release_b str_2 vss nmos_lvt l=20n nfin=13 asej={jarea(13)} adej={jarea(13)} psej={jperim(13)} pdej={jperim(13)}
Nn_str_c str_2 vdd vss vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ tied on
Np_str_a strobe_b strobe_1 vdd vdd pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Np_str_b strobe_b release_b vdd vdd pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ its rise ends the strobe
Np_str_c strobe_b vdd vdd vdd pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ off
Nn_release release_b strobe_1 vss vss nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ long and single, its slow fall sets the strobe length
Np_release release_b strobe_1 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ resets release_b early in the low phase
Crelease release_b vss {5.8f*cap_scale}
Nn_strobe strobe strobe_b vss vss nmos_lvt l=20n nfin=18 asej={jarea(18)} adej={jarea(18)} psej={jperim(18)} pdej={jperim(18)} $ the inject driver scaled to the flops' clock gates
Np_strobe strobe strobe_b vdd vdd pmos_lvt l=20n nfin=18 asej={jarea(18)} adej={jarea(18)} psej={jperim(18)} pdej={jperim(18)}

* WIRE LOADS
Cw_ref_b ref_b vss {0.15f*wire_scale*cap_scale}
Cw_early early vss {0.15f*wire_scale*cap_scale}
Cw_width0_b width0_b vss {0.15f*wire_scale*cap_scale}
Cw_width1_b width1_b vss {0.15f*wire_scale*cap_scale}
Cw_line0 line0 vss {0.15f*wire_scale*cap_scale}
Cw_line1 line1 vss {0.15f*wire_scale*cap_scale}
Cw_line2 line2 vss {0.15f*wire_scale*cap_scale}
Cw_line3 line3 vss {0.15f*wire_scale*cap_scale}
Cw_late late vss {0.15f*wire_scale*cap_scale}
Cw_lead lead vss {0.15f*wire_scale*cap_scale}
Cw_trail trail vss {0.15f*wire_scale*cap_scale}
Cw_strobe_b_lead strobe_b_lead vss {0.15f*wire_scale*cap_scale}
Cw_delay_lead delay_lead vss {0.15f*wire_scale*cap_scale}
Cw_track_lead track_lead vss {0.15f*wire_scale*cap_scale}
Cw_strobe_b_trail strobe_b_trail vss {0.15f*wire_scale*cap_scale}
Cw_delay_trail delay_trail vss {0.15f*wire_scale*cap_scale}
Cw_track_trail track_trail vss {0.15f*wire_scale*cap_scale}
Cw_start start vss {0.15f*wire_scale*cap_scale}
Cw_gate_1 gate_1 vss {0.15f*wire_scale*cap_scale}
Cw_gate_2 gate_2 vss {0.15f*wire_scale*cap_scale}
Cw_inject_b inject_b vss {0.15f*wire_scale*cap_scale}
Cw_half1 half1 vss {0.15f*wire_scale*cap_scale}
Cw_half half vss {0.15f*wire_scale*cap_scale}
Cw_strobe_1 strobe_1 vss {0.15f*wire_scale*cap_scale}
Cw_str_1 str_1 vss {0.15f*wire_scale*cap_scale}
Cw_str_2 str_2 vss {0.15f*wire_scale*cap_scale}
Cw_release_b release_b vss {0.15f*wire_scale*cap_scale}
Cw_strobe_b strobe_b vss {0.15f*wire_scale*cap_scale}
.ends
