.subckt ring_oscillator inject band0 band1 band2 band3 ring0 ring1 ring2 vddr vss
.param drive=9.473m vt=0.1967 alpha=1.757 slope=46.4m knee=73.43m
.param device=24.92f
.param unit_gm=2.5m switch_vt=0.3 switch_slope=30m saturation=80m saturation_slope=0.37

* STAGES
* Each device is a current source whose drive is a power of a softplus overdrive, so the stage
* still switches with the trip point in weak inversion at a vddr of 0.5 V. The tanh term is the
* triode knee near the rail. The pull-ups draw from vddr, so the header sees the ring's load.
Bup0 vddr ring1 I = {drive}*pwr({slope}*ln(1+exp((v(vddr,ring0)-{vt})/{slope})),{alpha})*tanh(v(vddr,ring1)/{knee})
Bdown0 ring1 vss I = {drive}*pwr({slope}*ln(1+exp((v(ring0,vss)-{vt})/{slope})),{alpha})*tanh(v(ring1,vss)/{knee})
Bup1 vddr ring2 I = {drive}*pwr({slope}*ln(1+exp((v(vddr,ring1)-{vt})/{slope})),{alpha})*tanh(v(vddr,ring2)/{knee})
Bdown1 ring2 vss I = {drive}*pwr({slope}*ln(1+exp((v(ring1,vss)-{vt})/{slope})),{alpha})*tanh(v(ring2,vss)/{knee})
Bup2 vddr ring0 I = {drive}*pwr({slope}*ln(1+exp((v(vddr,ring2)-{vt})/{slope})),{alpha})*tanh(v(vddr,ring0)/{knee})
Bdown2 ring0 vss I = {drive}*pwr({slope}*ln(1+exp((v(ring2,vss)-{vt})/{slope})),{alpha})*tanh(v(ring0,vss)/{knee})
Cfix0 ring0 vss {(48f+device)*cap_scale}
Cfix1 ring1 vss {(48f+device)*cap_scale}
Cfix2 ring2 vss {(48f+device)*cap_scale}

* INJECTION SWITCH
* Every switch is an NMOS fit to the kit device at DC: a saturation current of 2.5 mA/V per 24
* fins above a 0.3 V threshold, with the lower terminal as the source and a tanh knee in vds.
Binject ring1 ring2 I = 2*{unit_gm}*{switch_slope}*ln(1+exp((v(inject,vss)-min(v(ring1,vss),v(ring2,vss))-{switch_vt})/{switch_slope}))
+ * tanh(v(ring1,ring2)/({saturation}+{saturation_slope}*{switch_slope}*ln(1+exp((v(inject,vss)-min(v(ring1,vss),v(ring2,vss))-{switch_vt})/{switch_slope}))))
Cinject inject vss {1.8f*cap_scale}

* BANDS
* Units of 14.4 fF behind switches of 24 fins a unit. A switch stops conducting as its node rises
* to within a threshold of vdd, so a unit follows only the lower part of the swing and the band
* step shrinks with vddr as in the transistor ring.
Bsw00 ring0 cb00 I = 1*{unit_gm}*{switch_slope}*ln(1+exp((v(band0,vss)-min(v(ring0,vss),v(cb00,vss))-{switch_vt})/{switch_slope}))
+ * tanh(v(ring0,cb00)/({saturation}+{saturation_slope}*{switch_slope}*ln(1+exp((v(band0,vss)-min(v(ring0,vss),v(cb00,vss))-{switch_vt})/{switch_slope}))))
Bsw01 ring0 cb01 I = 2*{unit_gm}*{switch_slope}*ln(1+exp((v(band1,vss)-min(v(ring0,vss),v(cb01,vss))-{switch_vt})/{switch_slope}))
+ * tanh(v(ring0,cb01)/({saturation}+{saturation_slope}*{switch_slope}*ln(1+exp((v(band1,vss)-min(v(ring0,vss),v(cb01,vss))-{switch_vt})/{switch_slope}))))
Bsw02 ring0 cb02 I = 4*{unit_gm}*{switch_slope}*ln(1+exp((v(band2,vss)-min(v(ring0,vss),v(cb02,vss))-{switch_vt})/{switch_slope}))
+ * tanh(v(ring0,cb02)/({saturation}+{saturation_slope}*{switch_slope}*ln(1+exp((v(band2,vss)-min(v(ring0,vss),v(cb02,vss))-{switch_vt})/{switch_slope}))))
Bsw03 ring0 cb03 I = 8*{unit_gm}*{switch_slope}*ln(1+exp((v(band3,vss)-min(v(ring0,vss),v(cb03,vss))-{switch_vt})/{switch_slope}))
+ * tanh(v(ring0,cb03)/({saturation}+{saturation_slope}*{switch_slope}*ln(1+exp((v(band3,vss)-min(v(ring0,vss),v(cb03,vss))-{switch_vt})/{switch_slope}))))
Bsw10 ring1 cb10 I = 1*{unit_gm}*{switch_slope}*ln(1+exp((v(band0,vss)-min(v(ring1,vss),v(cb10,vss))-{switch_vt})/{switch_slope}))
+ * tanh(v(ring1,cb10)/({saturation}+{saturation_slope}*{switch_slope}*ln(1+exp((v(band0,vss)-min(v(ring1,vss),v(cb10,vss))-{switch_vt})/{switch_slope}))))
Bsw11 ring1 cb11 I = 2*{unit_gm}*{switch_slope}*ln(1+exp((v(band1,vss)-min(v(ring1,vss),v(cb11,vss))-{switch_vt})/{switch_slope}))
+ * tanh(v(ring1,cb11)/({saturation}+{saturation_slope}*{switch_slope}*ln(1+exp((v(band1,vss)-min(v(ring1,vss),v(cb11,vss))-{switch_vt})/{switch_slope}))))
Bsw12 ring1 cb12 I = 4*{unit_gm}*{switch_slope}*ln(1+exp((v(band2,vss)-min(v(ring1,vss),v(cb12,vss))-{switch_vt})/{switch_slope}))
+ * tanh(v(ring1,cb12)/({saturation}+{saturation_slope}*{switch_slope}*ln(1+exp((v(band2,vss)-min(v(ring1,vss),v(cb12,vss))-{switch_vt})/{switch_slope}))))
Bsw13 ring1 cb13 I = 8*{unit_gm}*{switch_slope}*ln(1+exp((v(band3,vss)-min(v(ring1,vss),v(cb13,vss))-{switch_vt})/{switch_slope}))
+ * tanh(v(ring1,cb13)/({saturation}+{saturation_slope}*{switch_slope}*ln(1+exp((v(band3,vss)-min(v(ring1,vss),v(cb13,vss))-{switch_vt})/{switch_slope}))))
Bsw20 ring2 cb20 I = 1*{unit_gm}*{switch_slope}*ln(1+exp((v(band0,vss)-min(v(ring2,vss),v(cb20,vss))-{switch_vt})/{switch_slope}))
+ * tanh(v(ring2,cb20)/({saturation}+{saturation_slope}*{switch_slope}*ln(1+exp((v(band0,vss)-min(v(ring2,vss),v(cb20,vss))-{switch_vt})/{switch_slope}))))
Bsw21 ring2 cb21 I = 2*{unit_gm}*{switch_slope}*ln(1+exp((v(band1,vss)-min(v(ring2,vss),v(cb21,vss))-{switch_vt})/{switch_slope}))
+ * tanh(v(ring2,cb21)/({saturation}+{saturation_slope}*{switch_slope}*ln(1+exp((v(band1,vss)-min(v(ring2,vss),v(cb21,vss))-{switch_vt})/{switch_slope}))))
Bsw22 ring2 cb22 I = 4*{unit_gm}*{switch_slope}*ln(1+exp((v(band2,vss)-min(v(ring2,vss),v(cb22,vss))-{switch_vt})/{switch_slope}))
+ * tanh(v(ring2,cb22)/({saturation}+{saturation_slope}*{switch_slope}*ln(1+exp((v(band2,vss)-min(v(ring2,vss),v(cb22,vss))-{switch_vt})/{switch_slope}))))
Bsw23 ring2 cb23 I = 8*{unit_gm}*{switch_slope}*ln(1+exp((v(band3,vss)-min(v(ring2,vss),v(cb23,vss))-{switch_vt})/{switch_slope}))
+ * tanh(v(ring2,cb23)/({saturation}+{saturation_slope}*{switch_slope}*ln(1+exp((v(band3,vss)-min(v(ring2,vss),v(cb23,vss))-{switch_vt})/{switch_slope}))))
Ccb00 cb00 vss {14.4f*cap_scale}
Ccb01 cb01 vss {28.8f*cap_scale}
Ccb02 cb02 vss {57.6f*cap_scale}
Ccb03 cb03 vss {115.2f*cap_scale}
Ccb10 cb10 vss {14.4f*cap_scale}
Ccb11 cb11 vss {28.8f*cap_scale}
Ccb12 cb12 vss {57.6f*cap_scale}
Ccb13 cb13 vss {115.2f*cap_scale}
Ccb20 cb20 vss {14.4f*cap_scale}
Ccb21 cb21 vss {28.8f*cap_scale}
Ccb22 cb22 vss {57.6f*cap_scale}
Ccb23 cb23 vss {115.2f*cap_scale}
.ends
