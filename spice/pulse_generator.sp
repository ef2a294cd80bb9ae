.subckt pulse_generator ref inject_en width0 width1 inject strobe vdd vss
* JUNCTIONS
* Each side of a device is its own diffusion, its fins at the 27 nm fin pitch by 50 nm to the
* contact, bounded on the three sides off the gate. No diffusion is taken as shared.
.func jarea(n) {n*27n*50n}
.func jperim(n) {n*27n+100n}

* INPUT BUFFER
Nn_ref ref_b ref vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ light load on the reference line
Np_ref ref_b ref vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ as the nmos
Nn_early early ref_b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ sharp rising edge starts the pulse
Np_early early ref_b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ as the nmos

* DELAY LINE
* The delay comes mostly from gate capacitance, which tracks the devices across corners, so the
* widths at ss grow by a third at most.
Nn_late1 late1 ref_b vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ minimum size, slow first stage
Np_late1 late1 ref_b vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ minimum size, its rise is the timed edge
Nn_late late_b late1 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ its fall ends the pulse, two fins against the loads
Np_late late_b late1 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ as the nmos
Ncap_base vss late_b vss vss nmos_lvt l=20n nfin=19 asej={jarea(19)} adej={jarea(19)} psej={jperim(19)} pdej={jperim(19)} $ sets the 14 ps width at setting 00

* WIDTH SELECT
* Each load is an nmos gate whose source and drain sit on the inverted bit. A set bit grounds
* them and the channel loads the falling edge, a clear bit lifts them to vdd and leaves only the
* overlap. No node floats, so the width does not depend on the history of the bits.
Nn_width0 width0_b width0 vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ holds the load channels at ground against their charge
Np_width0 width0_b width0 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ static
Nn_width1 width1_b width1 vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ as width0
Np_width1 width1_b width1 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ static
Ncap_w0 width0_b late_b width0_b vss nmos_lvt l=40n nfin=13 asej={jarea(13)} adej={jarea(13)} psej={jperim(13)} pdej={jperim(13)} $ long for area, 6 ps of width
Ncap_w1 width1_b late_b width1_b vss nmos_lvt l=40n nfin=30 asej={jarea(30)} adej={jarea(30)} psej={jperim(30)} pdej={jperim(30)} $ long for area, 12 ps of width

* PULSE NAND
Nn_nand_a pulse_b early mid_p vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ stacked pair, fall close to the pmos rise
Nn_nand_b mid_p late_b vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ stacked pair
Np_nand_a pulse_b early vdd vdd pmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} $ single pmos
Np_nand_b pulse_b late_b vdd vdd pmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} $ single pmos, its rise ends the pulse
Nn_pulse pulse pulse_b vss vss nmos_lvt l=20n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} $ drives both branch gates
Np_pulse pulse pulse_b vdd vdd pmos_lvt l=20n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} $ as the nmos

* INJECT BRANCH
Nn_inj_a inject_b pulse mid_i vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ stacked pair, pulse on the upper device
Nn_inj_b mid_i inject_en vss vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ stacked pair, enable is static
Np_inj_a inject_b pulse vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ single pmos
Np_inj_b inject_b inject_en vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ holds inject low while disabled
Nn_inject inject inject_b vss vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ fanout of four into the 48-fin injection switch
Np_inject inject inject_b vdd vdd pmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ as the nmos
Ncap_match vdd inject_b vdd vss nmos_lvt l=40n nfin=227 asej={jarea(227)} adej={jarea(227)} psej={jperim(227)} pdej={jperim(227)} $ delays inject against strobe so that the flop's null in steady lock meets the injection's zero at every corner

* STROBE BRANCH
* The nmos stack copies the inject gate with its enable tied on, so the rising edges match. The
* pmos pair is in series, and the hold path keeps strobe_b low after the pulse until release_b
* falls, so the flop evaluates for about 90 ps at every setting, 60 ps at ff. The keeper gives
* strobe_b a static pull-up while ref is low. It has three fins because a single fin left
* strobe_b 23 mV low after a 200 ps low phase, which moved the strobe about 1 ps against inject
* with the time since the last edge.
Nn_str_a strobe_b pulse mid_s vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ as inj_a
Nn_str_b mid_s vdd vss vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ as inj_b, tied on
Np_str_a strobe_b pulse stack vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ as inj_a
Np_str_b stack release_b vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ ends the strobe
Np_keep stack early vdd vdd pmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} $ off before the pulse starts, never fights the stack
Nn_hold strobe_b strobe hold vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ completes the fall of strobe_b after a short pulse
Nn_unhold hold release_b hold_en vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ lets go when release_b falls, so the release never fights it
Nn_hold_en hold_en early vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ off while ref is low, which opens the strobe loops at the operating point
Nn_release release_b strobe vss vss nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ long and single, its slow fall sets the strobe length
Np_release release_b strobe vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ resets release_b early in the low phase
Crelease release_b vss {4f*cap_scale}

* STROBE LEAD
* Half of each width step is added to strobe_b, so the strobe keeps its lead on the pulse centre
* at every setting. The flop's tail turns on at the strobe and its track switches open two gates
* later, so the aperture closes a few ps after the strobe, near the pulse centre. Its null still
* moves with the inject timing, and Ncap_match is trimmed against the null in steady lock.
* strobe carries both flops and the core's dummy clock chain, 18 fins each, and the release and
* hold gates, about 61 fins against the 48 that inject drives. Its slower edge is part of the trim.
Ncap_s0 width0_b strobe_b width0_b vss nmos_lvt l=40n nfin=19 asej={jarea(19)} adej={jarea(19)} psej={jperim(19)} pdej={jperim(19)} $ long for area, half the width0 step
Ncap_s1 width1_b strobe_b width1_b vss nmos_lvt l=40n nfin=36 asej={jarea(36)} adej={jarea(36)} psej={jperim(36)} pdej={jperim(36)} $ long for area, half the width1 step against the 6-fin stack
Nn_strobe strobe strobe_b vss vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ as the inject driver
Np_strobe strobe strobe_b vdd vdd pmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ as the inject driver

* WIRE LOADS
Cw_ref_b ref_b vss {0.15f*wire_scale*cap_scale}
Cw_early early vss {0.15f*wire_scale*cap_scale}
Cw_late1 late1 vss {0.15f*wire_scale*cap_scale}
Cw_late_b late_b vss {0.15f*wire_scale*cap_scale}
Cw_width0_b width0_b vss {0.15f*wire_scale*cap_scale}
Cw_width1_b width1_b vss {0.15f*wire_scale*cap_scale}
Cw_mid_p mid_p vss {0.15f*wire_scale*cap_scale}
Cw_pulse_b pulse_b vss {0.15f*wire_scale*cap_scale}
Cw_pulse pulse vss {0.15f*wire_scale*cap_scale}
Cw_mid_i mid_i vss {0.15f*wire_scale*cap_scale}
Cw_inject_b inject_b vss {0.15f*wire_scale*cap_scale}
Cw_mid_s mid_s vss {0.15f*wire_scale*cap_scale}
Cw_stack stack vss {0.15f*wire_scale*cap_scale}
Cw_hold hold vss {0.15f*wire_scale*cap_scale}
Cw_hold_en hold_en vss {0.15f*wire_scale*cap_scale}
Cw_release_b release_b vss {0.15f*wire_scale*cap_scale}
Cw_strobe_b strobe_b vss {0.15f*wire_scale*cap_scale}
.ends
