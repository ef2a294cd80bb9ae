.subckt ring_oscillator inject band0 band1 band2 band3 ring0 ring1 ring2 vddr vss

* STAGES
Np0 ring1 ring0 vddr vddr pmos_lvt l=40n nfin=144 $ twice minimum length against flicker, 1.5x the nmos fins for a balanced trip point on vddr
Nn0 ring1 ring0 vss vss nmos_lvt l=40n nfin=96 $ with the 27 fF floor sets the top near 13 GHz, so ss at 125 C still reaches 8 GHz
Np1 ring2 ring1 vddr vddr pmos_lvt l=40n nfin=144 $ same as stage 0
Nn1 ring2 ring1 vss vss nmos_lvt l=40n nfin=96 $ same as stage 0
Np2 ring0 ring2 vddr vddr pmos_lvt l=40n nfin=144 $ same as stage 0
Nn2 ring0 ring2 vss vss nmos_lvt l=40n nfin=96 $ same as stage 0
Cfix0 ring0 vss {25.4f*cap_scale}
Cfix1 ring1 vss {25.4f*cap_scale}
Cfix2 ring2 vss {25.4f*cap_scale}

* INJECTION SWITCH
Ninj ring1 inject ring2 vss nmos_lvt l=20n nfin=48 $ about 2 mS at the quarter-vddr crossing, enough for a slope near 0.7 in a 20 ps pulse
Ndummy ring0 vss ring0 vss nmos_lvt l=20n nfin=48 $ off copy of the switch so ring0 carries the same overlap load

* BAND DECODER
* band[3:0] is decoded on vddr, the only supply of the cell, into unit1 to unit15, so band b
* switches in units 1 to b. The first stage gives the inverted thermometers of band[3:2] and
* band[1:0], and unit 4j+i is on when band[3:2] is above j, or equal to it with band[1:0] at
* i or more.
Nupper0_pa upper0_stack band3 vddr vddr pmos_lvt l=20n nfin=1 $ band[3:2] above 0, inverted
Nupper0_pb upper0_b band2 upper0_stack vddr pmos_lvt l=20n nfin=1
Nupper0_na upper0_b band3 vss vss nmos_lvt l=20n nfin=1
Nupper0_nb upper0_b band2 vss vss nmos_lvt l=20n nfin=1
Nupper1_p upper1_b band3 vddr vddr pmos_lvt l=20n nfin=1 $ band[3:2] above 1, inverted
Nupper1_n upper1_b band3 vss vss nmos_lvt l=20n nfin=1
Nupper2_pa upper2_b band3 vddr vddr pmos_lvt l=20n nfin=1 $ band[3:2] above 2, inverted
Nupper2_pb upper2_b band2 vddr vddr pmos_lvt l=20n nfin=1
Nupper2_na upper2_b band3 upper2_stack vss nmos_lvt l=20n nfin=1
Nupper2_nb upper2_stack band2 vss vss nmos_lvt l=20n nfin=1
Nlower0_pa lower0_stack band1 vddr vddr pmos_lvt l=20n nfin=1 $ band[1:0] above 0, inverted
Nlower0_pb lower0_b band0 lower0_stack vddr pmos_lvt l=20n nfin=1
Nlower0_na lower0_b band1 vss vss nmos_lvt l=20n nfin=1
Nlower0_nb lower0_b band0 vss vss nmos_lvt l=20n nfin=1
Nlower1_p lower1_b band1 vddr vddr pmos_lvt l=20n nfin=1 $ band[1:0] above 1, inverted
Nlower1_n lower1_b band1 vss vss nmos_lvt l=20n nfin=1
Nlower2_pa lower2_b band1 vddr vddr pmos_lvt l=20n nfin=1 $ band[1:0] above 2, inverted
Nlower2_pb lower2_b band0 vddr vddr pmos_lvt l=20n nfin=1
Nlower2_na lower2_b band1 lower2_stack vss nmos_lvt l=20n nfin=1
Nlower2_nb lower2_stack band0 vss vss nmos_lvt l=20n nfin=1
Nunit1_pa unit1 upper0_b vddr vddr pmos_lvt l=20n nfin=1
Nunit1_pb unit1 lower0_b vddr vddr pmos_lvt l=20n nfin=1
Nunit1_na unit1 upper0_b unit1_stack vss nmos_lvt l=20n nfin=1
Nunit1_nb unit1_stack lower0_b vss vss nmos_lvt l=20n nfin=1
Nunit2_pa unit2 upper0_b vddr vddr pmos_lvt l=20n nfin=1
Nunit2_pb unit2 lower1_b vddr vddr pmos_lvt l=20n nfin=1
Nunit2_na unit2 upper0_b unit2_stack vss nmos_lvt l=20n nfin=1
Nunit2_nb unit2_stack lower1_b vss vss nmos_lvt l=20n nfin=1
Nunit3_pa unit3 upper0_b vddr vddr pmos_lvt l=20n nfin=1
Nunit3_pb unit3 lower2_b vddr vddr pmos_lvt l=20n nfin=1
Nunit3_na unit3 upper0_b unit3_stack vss nmos_lvt l=20n nfin=1
Nunit3_nb unit3_stack lower2_b vss vss nmos_lvt l=20n nfin=1
Nunit4_p unit4 upper0_b vddr vddr pmos_lvt l=20n nfin=1
Nunit4_n unit4 upper0_b vss vss nmos_lvt l=20n nfin=1
Nunit5_pa unit5_up upper0_b vddr vddr pmos_lvt l=20n nfin=1
Nunit5_pb unit5 lower0_b unit5_up vddr pmos_lvt l=20n nfin=1
Nunit5_pc unit5 upper1_b vddr vddr pmos_lvt l=20n nfin=1
Nunit5_na unit5 upper0_b unit5_down vss nmos_lvt l=20n nfin=1
Nunit5_nb unit5 lower0_b unit5_down vss nmos_lvt l=20n nfin=1
Nunit5_nc unit5_down upper1_b vss vss nmos_lvt l=20n nfin=1
Nunit6_pa unit6_up upper0_b vddr vddr pmos_lvt l=20n nfin=1
Nunit6_pb unit6 lower1_b unit6_up vddr pmos_lvt l=20n nfin=1
Nunit6_pc unit6 upper1_b vddr vddr pmos_lvt l=20n nfin=1
Nunit6_na unit6 upper0_b unit6_down vss nmos_lvt l=20n nfin=1
Nunit6_nb unit6 lower1_b unit6_down vss nmos_lvt l=20n nfin=1
Nunit6_nc unit6_down upper1_b vss vss nmos_lvt l=20n nfin=1
Nunit7_pa unit7_up upper0_b vddr vddr pmos_lvt l=20n nfin=1
Nunit7_pb unit7 lower2_b unit7_up vddr pmos_lvt l=20n nfin=1
Nunit7_pc unit7 upper1_b vddr vddr pmos_lvt l=20n nfin=1
Nunit7_na unit7 upper0_b unit7_down vss nmos_lvt l=20n nfin=1
Nunit7_nb unit7 lower2_b unit7_down vss nmos_lvt l=20n nfin=1
Nunit7_nc unit7_down upper1_b vss vss nmos_lvt l=20n nfin=1
Nunit8_p unit8 upper1_b vddr vddr pmos_lvt l=20n nfin=1
Nunit8_n unit8 upper1_b vss vss nmos_lvt l=20n nfin=1
Nunit9_pa unit9_up upper1_b vddr vddr pmos_lvt l=20n nfin=1
Nunit9_pb unit9 lower0_b unit9_up vddr pmos_lvt l=20n nfin=1
Nunit9_pc unit9 upper2_b vddr vddr pmos_lvt l=20n nfin=1
Nunit9_na unit9 upper1_b unit9_down vss nmos_lvt l=20n nfin=1
Nunit9_nb unit9 lower0_b unit9_down vss nmos_lvt l=20n nfin=1
Nunit9_nc unit9_down upper2_b vss vss nmos_lvt l=20n nfin=1
Nunit10_pa unit10_up upper1_b vddr vddr pmos_lvt l=20n nfin=1
Nunit10_pb unit10 lower1_b unit10_up vddr pmos_lvt l=20n nfin=1
Nunit10_pc unit10 upper2_b vddr vddr pmos_lvt l=20n nfin=1
Nunit10_na unit10 upper1_b unit10_down vss nmos_lvt l=20n nfin=1
Nunit10_nb unit10 lower1_b unit10_down vss nmos_lvt l=20n nfin=1
Nunit10_nc unit10_down upper2_b vss vss nmos_lvt l=20n nfin=1
Nunit11_pa unit11_up upper1_b vddr vddr pmos_lvt l=20n nfin=1
Nunit11_pb unit11 lower2_b unit11_up vddr pmos_lvt l=20n nfin=1
Nunit11_pc unit11 upper2_b vddr vddr pmos_lvt l=20n nfin=1
Nunit11_na unit11 upper1_b unit11_down vss nmos_lvt l=20n nfin=1
Nunit11_nb unit11 lower2_b unit11_down vss nmos_lvt l=20n nfin=1
Nunit11_nc unit11_down upper2_b vss vss nmos_lvt l=20n nfin=1
Nunit12_p unit12 upper2_b vddr vddr pmos_lvt l=20n nfin=1
Nunit12_n unit12 upper2_b vss vss nmos_lvt l=20n nfin=1
Nunit13_pa unit13_stack upper2_b vddr vddr pmos_lvt l=20n nfin=1
Nunit13_pb unit13 lower0_b unit13_stack vddr pmos_lvt l=20n nfin=1
Nunit13_na unit13 upper2_b vss vss nmos_lvt l=20n nfin=1
Nunit13_nb unit13 lower0_b vss vss nmos_lvt l=20n nfin=1
Nunit14_pa unit14_stack upper2_b vddr vddr pmos_lvt l=20n nfin=1
Nunit14_pb unit14 lower1_b unit14_stack vddr pmos_lvt l=20n nfin=1
Nunit14_na unit14 upper2_b vss vss nmos_lvt l=20n nfin=1
Nunit14_nb unit14 lower1_b vss vss nmos_lvt l=20n nfin=1
Nunit15_pa unit15_stack upper2_b vddr vddr pmos_lvt l=20n nfin=1
Nunit15_pb unit15 lower2_b unit15_stack vddr pmos_lvt l=20n nfin=1
Nunit15_na unit15 upper2_b vss vss nmos_lvt l=20n nfin=1
Nunit15_nb unit15 lower2_b vss vss nmos_lvt l=20n nfin=1

* BANDS
* The units grow with the band so that every band step is near 12% of the frequency. A unit
* costs more capacitance at the fast end, where its switch passes only part of the swing in a
* short period. The switch gates sit at vddr, so a switch stops conducting a threshold below
* vddr and its unit follows the lower part of the swing only.
Nb0_1 ring0 unit1 cb0_1 vss nmos_lvt l=20n nfin=24 $ 1.2 fins a fF
Nb1_1 ring1 unit1 cb1_1 vss nmos_lvt l=20n nfin=24
Nb2_1 ring2 unit1 cb2_1 vss nmos_lvt l=20n nfin=24
Nb0_2 ring0 unit2 cb0_2 vss nmos_lvt l=20n nfin=24
Nb1_2 ring1 unit2 cb1_2 vss nmos_lvt l=20n nfin=24
Nb2_2 ring2 unit2 cb2_2 vss nmos_lvt l=20n nfin=24
Nb0_3 ring0 unit3 cb0_3 vss nmos_lvt l=20n nfin=23
Nb1_3 ring1 unit3 cb1_3 vss nmos_lvt l=20n nfin=23
Nb2_3 ring2 unit3 cb2_3 vss nmos_lvt l=20n nfin=23
Nb0_4 ring0 unit4 cb0_4 vss nmos_lvt l=20n nfin=24
Nb1_4 ring1 unit4 cb1_4 vss nmos_lvt l=20n nfin=24
Nb2_4 ring2 unit4 cb2_4 vss nmos_lvt l=20n nfin=24
Nb0_5 ring0 unit5 cb0_5 vss nmos_lvt l=20n nfin=25
Nb1_5 ring1 unit5 cb1_5 vss nmos_lvt l=20n nfin=25
Nb2_5 ring2 unit5 cb2_5 vss nmos_lvt l=20n nfin=25
Nb0_6 ring0 unit6 cb0_6 vss nmos_lvt l=20n nfin=26
Nb1_6 ring1 unit6 cb1_6 vss nmos_lvt l=20n nfin=26
Nb2_6 ring2 unit6 cb2_6 vss nmos_lvt l=20n nfin=26
Nb0_7 ring0 unit7 cb0_7 vss nmos_lvt l=20n nfin=28
Nb1_7 ring1 unit7 cb1_7 vss nmos_lvt l=20n nfin=28
Nb2_7 ring2 unit7 cb2_7 vss nmos_lvt l=20n nfin=28
Nb0_8 ring0 unit8 cb0_8 vss nmos_lvt l=20n nfin=30
Nb1_8 ring1 unit8 cb1_8 vss nmos_lvt l=20n nfin=30
Nb2_8 ring2 unit8 cb2_8 vss nmos_lvt l=20n nfin=30
Nb0_9 ring0 unit9 cb0_9 vss nmos_lvt l=20n nfin=32
Nb1_9 ring1 unit9 cb1_9 vss nmos_lvt l=20n nfin=32
Nb2_9 ring2 unit9 cb2_9 vss nmos_lvt l=20n nfin=32
Nb0_10 ring0 unit10 cb0_10 vss nmos_lvt l=20n nfin=35
Nb1_10 ring1 unit10 cb1_10 vss nmos_lvt l=20n nfin=35
Nb2_10 ring2 unit10 cb2_10 vss nmos_lvt l=20n nfin=35
Nb0_11 ring0 unit11 cb0_11 vss nmos_lvt l=20n nfin=38
Nb1_11 ring1 unit11 cb1_11 vss nmos_lvt l=20n nfin=38
Nb2_11 ring2 unit11 cb2_11 vss nmos_lvt l=20n nfin=38
Nb0_12 ring0 unit12 cb0_12 vss nmos_lvt l=20n nfin=42
Nb1_12 ring1 unit12 cb1_12 vss nmos_lvt l=20n nfin=42
Nb2_12 ring2 unit12 cb2_12 vss nmos_lvt l=20n nfin=42
Nb0_13 ring0 unit13 cb0_13 vss nmos_lvt l=20n nfin=46
Nb1_13 ring1 unit13 cb1_13 vss nmos_lvt l=20n nfin=46
Nb2_13 ring2 unit13 cb2_13 vss nmos_lvt l=20n nfin=46
Nb0_14 ring0 unit14 cb0_14 vss nmos_lvt l=20n nfin=50
Nb1_14 ring1 unit14 cb1_14 vss nmos_lvt l=20n nfin=50
Nb2_14 ring2 unit14 cb2_14 vss nmos_lvt l=20n nfin=50
Nb0_15 ring0 unit15 cb0_15 vss nmos_lvt l=20n nfin=56
Nb1_15 ring1 unit15 cb1_15 vss nmos_lvt l=20n nfin=56
Nb2_15 ring2 unit15 cb2_15 vss nmos_lvt l=20n nfin=56
Cb0_1 cb0_1 vss {20.1f*cap_scale}
Cb1_1 cb1_1 vss {20.1f*cap_scale}
Cb2_1 cb2_1 vss {20.1f*cap_scale}
Cb0_2 cb0_2 vss {19.6f*cap_scale}
Cb1_2 cb1_2 vss {19.6f*cap_scale}
Cb2_2 cb2_2 vss {19.6f*cap_scale}
Cb0_3 cb0_3 vss {19.5f*cap_scale}
Cb1_3 cb1_3 vss {19.5f*cap_scale}
Cb2_3 cb2_3 vss {19.5f*cap_scale}
Cb0_4 cb0_4 vss {19.7f*cap_scale}
Cb1_4 cb1_4 vss {19.7f*cap_scale}
Cb2_4 cb2_4 vss {19.7f*cap_scale}
Cb0_5 cb0_5 vss {20.5f*cap_scale}
Cb1_5 cb1_5 vss {20.5f*cap_scale}
Cb2_5 cb2_5 vss {20.5f*cap_scale}
Cb0_6 cb0_6 vss {21.7f*cap_scale}
Cb1_6 cb1_6 vss {21.7f*cap_scale}
Cb2_6 cb2_6 vss {21.7f*cap_scale}
Cb0_7 cb0_7 vss {23.0f*cap_scale}
Cb1_7 cb1_7 vss {23.0f*cap_scale}
Cb2_7 cb2_7 vss {23.0f*cap_scale}
Cb0_8 cb0_8 vss {24.6f*cap_scale}
Cb1_8 cb1_8 vss {24.6f*cap_scale}
Cb2_8 cb2_8 vss {24.6f*cap_scale}
Cb0_9 cb0_9 vss {26.6f*cap_scale}
Cb1_9 cb1_9 vss {26.6f*cap_scale}
Cb2_9 cb2_9 vss {26.6f*cap_scale}
Cb0_10 cb0_10 vss {29.0f*cap_scale}
Cb1_10 cb1_10 vss {29.0f*cap_scale}
Cb2_10 cb2_10 vss {29.0f*cap_scale}
Cb0_11 cb0_11 vss {31.6f*cap_scale}
Cb1_11 cb1_11 vss {31.6f*cap_scale}
Cb2_11 cb2_11 vss {31.6f*cap_scale}
Cb0_12 cb0_12 vss {34.7f*cap_scale}
Cb1_12 cb1_12 vss {34.7f*cap_scale}
Cb2_12 cb2_12 vss {34.7f*cap_scale}
Cb0_13 cb0_13 vss {38.3f*cap_scale}
Cb1_13 cb1_13 vss {38.3f*cap_scale}
Cb2_13 cb2_13 vss {38.3f*cap_scale}
Cb0_14 cb0_14 vss {42.1f*cap_scale}
Cb1_14 cb1_14 vss {42.1f*cap_scale}
Cb2_14 cb2_14 vss {42.1f*cap_scale}
Cb0_15 cb0_15 vss {46.6f*cap_scale}
Cb1_15 cb1_15 vss {46.6f*cap_scale}
Cb2_15 cb2_15 vss {46.6f*cap_scale}

* WIRE LOADS
Cw_upper0_stack upper0_stack vss {0.15f*wire_scale*cap_scale}
Cw_upper0_b upper0_b vss {0.15f*wire_scale*cap_scale}
Cw_upper1_b upper1_b vss {0.15f*wire_scale*cap_scale}
Cw_upper2_stack upper2_stack vss {0.15f*wire_scale*cap_scale}
Cw_upper2_b upper2_b vss {0.15f*wire_scale*cap_scale}
Cw_lower0_stack lower0_stack vss {0.15f*wire_scale*cap_scale}
Cw_lower0_b lower0_b vss {0.15f*wire_scale*cap_scale}
Cw_lower1_b lower1_b vss {0.15f*wire_scale*cap_scale}
Cw_lower2_stack lower2_stack vss {0.15f*wire_scale*cap_scale}
Cw_lower2_b lower2_b vss {0.15f*wire_scale*cap_scale}
Cw_unit1_stack unit1_stack vss {0.15f*wire_scale*cap_scale}
Cw_unit1 unit1 vss {0.15f*wire_scale*cap_scale}
Cw_unit2_stack unit2_stack vss {0.15f*wire_scale*cap_scale}
Cw_unit2 unit2 vss {0.15f*wire_scale*cap_scale}
Cw_unit3_stack unit3_stack vss {0.15f*wire_scale*cap_scale}
Cw_unit3 unit3 vss {0.15f*wire_scale*cap_scale}
Cw_unit4 unit4 vss {0.15f*wire_scale*cap_scale}
Cw_unit5_up unit5_up vss {0.15f*wire_scale*cap_scale}
Cw_unit5_down unit5_down vss {0.15f*wire_scale*cap_scale}
Cw_unit5 unit5 vss {0.15f*wire_scale*cap_scale}
Cw_unit6_up unit6_up vss {0.15f*wire_scale*cap_scale}
Cw_unit6_down unit6_down vss {0.15f*wire_scale*cap_scale}
Cw_unit6 unit6 vss {0.15f*wire_scale*cap_scale}
Cw_unit7_up unit7_up vss {0.15f*wire_scale*cap_scale}
Cw_unit7_down unit7_down vss {0.15f*wire_scale*cap_scale}
Cw_unit7 unit7 vss {0.15f*wire_scale*cap_scale}
Cw_unit8 unit8 vss {0.15f*wire_scale*cap_scale}
Cw_unit9_up unit9_up vss {0.15f*wire_scale*cap_scale}
Cw_unit9_down unit9_down vss {0.15f*wire_scale*cap_scale}
Cw_unit9 unit9 vss {0.15f*wire_scale*cap_scale}
Cw_unit10_up unit10_up vss {0.15f*wire_scale*cap_scale}
Cw_unit10_down unit10_down vss {0.15f*wire_scale*cap_scale}
Cw_unit10 unit10 vss {0.15f*wire_scale*cap_scale}
Cw_unit11_up unit11_up vss {0.15f*wire_scale*cap_scale}
Cw_unit11_down unit11_down vss {0.15f*wire_scale*cap_scale}
Cw_unit11 unit11 vss {0.15f*wire_scale*cap_scale}
Cw_unit12 unit12 vss {0.15f*wire_scale*cap_scale}
Cw_unit13_stack unit13_stack vss {0.15f*wire_scale*cap_scale}
Cw_unit13 unit13 vss {0.15f*wire_scale*cap_scale}
Cw_unit14_stack unit14_stack vss {0.15f*wire_scale*cap_scale}
Cw_unit14 unit14 vss {0.15f*wire_scale*cap_scale}
Cw_unit15_stack unit15_stack vss {0.15f*wire_scale*cap_scale}
Cw_unit15 unit15 vss {0.15f*wire_scale*cap_scale}
Cw_cb0_1 cb0_1 vss {0.15f*wire_scale*cap_scale}
Cw_cb1_1 cb1_1 vss {0.15f*wire_scale*cap_scale}
Cw_cb2_1 cb2_1 vss {0.15f*wire_scale*cap_scale}
Cw_cb0_2 cb0_2 vss {0.15f*wire_scale*cap_scale}
Cw_cb1_2 cb1_2 vss {0.15f*wire_scale*cap_scale}
Cw_cb2_2 cb2_2 vss {0.15f*wire_scale*cap_scale}
Cw_cb0_3 cb0_3 vss {0.15f*wire_scale*cap_scale}
Cw_cb1_3 cb1_3 vss {0.15f*wire_scale*cap_scale}
Cw_cb2_3 cb2_3 vss {0.15f*wire_scale*cap_scale}
Cw_cb0_4 cb0_4 vss {0.15f*wire_scale*cap_scale}
Cw_cb1_4 cb1_4 vss {0.15f*wire_scale*cap_scale}
Cw_cb2_4 cb2_4 vss {0.15f*wire_scale*cap_scale}
Cw_cb0_5 cb0_5 vss {0.15f*wire_scale*cap_scale}
Cw_cb1_5 cb1_5 vss {0.15f*wire_scale*cap_scale}
Cw_cb2_5 cb2_5 vss {0.15f*wire_scale*cap_scale}
Cw_cb0_6 cb0_6 vss {0.15f*wire_scale*cap_scale}
Cw_cb1_6 cb1_6 vss {0.15f*wire_scale*cap_scale}
Cw_cb2_6 cb2_6 vss {0.15f*wire_scale*cap_scale}
Cw_cb0_7 cb0_7 vss {0.15f*wire_scale*cap_scale}
Cw_cb1_7 cb1_7 vss {0.15f*wire_scale*cap_scale}
Cw_cb2_7 cb2_7 vss {0.15f*wire_scale*cap_scale}
Cw_cb0_8 cb0_8 vss {0.15f*wire_scale*cap_scale}
Cw_cb1_8 cb1_8 vss {0.15f*wire_scale*cap_scale}
Cw_cb2_8 cb2_8 vss {0.15f*wire_scale*cap_scale}
Cw_cb0_9 cb0_9 vss {0.15f*wire_scale*cap_scale}
Cw_cb1_9 cb1_9 vss {0.15f*wire_scale*cap_scale}
Cw_cb2_9 cb2_9 vss {0.15f*wire_scale*cap_scale}
Cw_cb0_10 cb0_10 vss {0.15f*wire_scale*cap_scale}
Cw_cb1_10 cb1_10 vss {0.15f*wire_scale*cap_scale}
Cw_cb2_10 cb2_10 vss {0.15f*wire_scale*cap_scale}
Cw_cb0_11 cb0_11 vss {0.15f*wire_scale*cap_scale}
Cw_cb1_11 cb1_11 vss {0.15f*wire_scale*cap_scale}
Cw_cb2_11 cb2_11 vss {0.15f*wire_scale*cap_scale}
Cw_cb0_12 cb0_12 vss {0.15f*wire_scale*cap_scale}
Cw_cb1_12 cb1_12 vss {0.15f*wire_scale*cap_scale}
Cw_cb2_12 cb2_12 vss {0.15f*wire_scale*cap_scale}
Cw_cb0_13 cb0_13 vss {0.15f*wire_scale*cap_scale}
Cw_cb1_13 cb1_13 vss {0.15f*wire_scale*cap_scale}
Cw_cb2_13 cb2_13 vss {0.15f*wire_scale*cap_scale}
Cw_cb0_14 cb0_14 vss {0.15f*wire_scale*cap_scale}
Cw_cb1_14 cb1_14 vss {0.15f*wire_scale*cap_scale}
Cw_cb2_14 cb2_14 vss {0.15f*wire_scale*cap_scale}
Cw_cb0_15 cb0_15 vss {0.15f*wire_scale*cap_scale}
Cw_cb1_15 cb1_15 vss {0.15f*wire_scale*cap_scale}
Cw_cb2_15 cb2_15 vss {0.15f*wire_scale*cap_scale}

.ends ring_oscillator
