.subckt header_dac therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 bin0 bin1 bin2 bin3 bin4 bin5 enable vddr vdd vss

* JUNCTIONS
* Each side of a device is its own diffusion, its fins at the 27 nm fin pitch by 50 nm to the
* contact, bounded on the three sides off the gate. No diffusion is taken as shared.
.func jarea(n) {n*27n*50n}
.func jperim(n) {n*27n+100n}

* GATE DRIVERS
* One inverter a gate, with a fin for at most 64 stack devices.
Ndp_t0 gt0 therm0 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ndn_t0 gt0 therm0 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ndp_t1 gt1 therm1 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ndn_t1 gt1 therm1 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ndp_t2 gt2 therm2 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ndn_t2 gt2 therm2 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ndp_t3 gt3 therm3 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ndn_t3 gt3 therm3 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ndp_t4 gt4 therm4 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ndn_t4 gt4 therm4 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ndp_t5 gt5 therm5 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ndn_t5 gt5 therm5 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ndp_t6 gt6 therm6 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ndn_t6 gt6 therm6 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ndp_t7 gt7 therm7 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ndn_t7 gt7 therm7 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ndp_t8 gt8 therm8 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ndn_t8 gt8 therm8 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ndp_t9 gt9 therm9 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ndn_t9 gt9 therm9 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ndp_t10 gt10 therm10 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ndn_t10 gt10 therm10 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ndp_t11 gt11 therm11 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ndn_t11 gt11 therm11 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ndp_t12 gt12 therm12 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ndn_t12 gt12 therm12 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ndp_t13 gt13 therm13 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ndn_t13 gt13 therm13 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ndp_t14 gt14 therm14 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ndn_t14 gt14 therm14 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ndp_b0 gb0 bin0 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ndn_b0 gb0 bin0 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ndp_b1 gb1 bin1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ndn_b1 gb1 bin1 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ndp_b2 gb2 bin2 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ndn_b2 gb2 bin2 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ndp_b3 gb3 bin3 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ndn_b3 gb3 bin3 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ndp_b4 gb4 bin4 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ndn_b4 gb4 bin4 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ndp_b5 gb5 bin5 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ndn_b5 gb5 bin5 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ndp_e gbase enable vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ base gate is the largest load
Ndn_e gbase enable vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ base gate is the largest load

* BASE DEVICE
Nbase vddr gbase vdd vdd pmos_lvt l=60n nfin=106 asej={jarea(106)} adej={jarea(106)} psej={jperim(106)} pdej={jperim(106)} $ about 7 mS, so code 0 drops near 140 mV at typical; enable low turns off this device alone, so the ring stops only at code 0

* UNARY UNITS
* Two LSB is a four-high stack of single-fin 60 nm devices. A unit is 32 stacks and bit k
* above 0 is 2^(k-1) of them, each level written as one line with m, so the stacks of a group
* share their middle nodes. Mismatch is 10 mV a device whatever its size, so only the count
* of devices averages. Stacks keep the base device's length and stay within about 1 % of
* their ratio to it over corner and temperature, where single long devices lost up to 9 %
* when hot and would have cut the band overlap there.
Nu0a vddr gt0 su0_1 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32 $ unit 0, 64 LSB
Nu0b su0_1 gt0 su0_2 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32
Nu0c su0_2 gt0 su0_3 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32
Nu0d su0_3 gt0 vdd vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32
Nu1a vddr gt1 su1_1 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32 $ unit 1, 64 LSB
Nu1b su1_1 gt1 su1_2 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32
Nu1c su1_2 gt1 su1_3 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32
Nu1d su1_3 gt1 vdd vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32
Nu2a vddr gt2 su2_1 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32 $ unit 2, 64 LSB
Nu2b su2_1 gt2 su2_2 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32
Nu2c su2_2 gt2 su2_3 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32
Nu2d su2_3 gt2 vdd vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32
Nu3a vddr gt3 su3_1 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32 $ unit 3, 64 LSB
Nu3b su3_1 gt3 su3_2 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32
Nu3c su3_2 gt3 su3_3 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32
Nu3d su3_3 gt3 vdd vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32
Nu4a vddr gt4 su4_1 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32 $ unit 4, 64 LSB
Nu4b su4_1 gt4 su4_2 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32
Nu4c su4_2 gt4 su4_3 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32
Nu4d su4_3 gt4 vdd vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32
Nu5a vddr gt5 su5_1 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32 $ unit 5, 64 LSB
Nu5b su5_1 gt5 su5_2 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32
Nu5c su5_2 gt5 su5_3 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32
Nu5d su5_3 gt5 vdd vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32
Nu6a vddr gt6 su6_1 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32 $ unit 6, 64 LSB
Nu6b su6_1 gt6 su6_2 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32
Nu6c su6_2 gt6 su6_3 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32
Nu6d su6_3 gt6 vdd vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32
Nu7a vddr gt7 su7_1 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32 $ unit 7, 64 LSB
Nu7b su7_1 gt7 su7_2 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32
Nu7c su7_2 gt7 su7_3 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32
Nu7d su7_3 gt7 vdd vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32
Nu8a vddr gt8 su8_1 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32 $ unit 8, 64 LSB
Nu8b su8_1 gt8 su8_2 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32
Nu8c su8_2 gt8 su8_3 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32
Nu8d su8_3 gt8 vdd vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32
Nu9a vddr gt9 su9_1 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32 $ unit 9, 64 LSB
Nu9b su9_1 gt9 su9_2 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32
Nu9c su9_2 gt9 su9_3 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32
Nu9d su9_3 gt9 vdd vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32
Nu10a vddr gt10 su10_1 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32 $ unit 10, 64 LSB
Nu10b su10_1 gt10 su10_2 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32
Nu10c su10_2 gt10 su10_3 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32
Nu10d su10_3 gt10 vdd vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32
Nu11a vddr gt11 su11_1 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32 $ unit 11, 64 LSB
Nu11b su11_1 gt11 su11_2 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32
Nu11c su11_2 gt11 su11_3 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32
Nu11d su11_3 gt11 vdd vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32
Nu12a vddr gt12 su12_1 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32 $ unit 12, 64 LSB
Nu12b su12_1 gt12 su12_2 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32
Nu12c su12_2 gt12 su12_3 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32
Nu12d su12_3 gt12 vdd vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32
Nu13a vddr gt13 su13_1 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32 $ unit 13, 64 LSB
Nu13b su13_1 gt13 su13_2 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32
Nu13c su13_2 gt13 su13_3 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32
Nu13d su13_3 gt13 vdd vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32
Nu14a vddr gt14 su14_1 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32 $ unit 14, 64 LSB
Nu14b su14_1 gt14 su14_2 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32
Nu14c su14_2 gt14 su14_3 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32
Nu14d su14_3 gt14 vdd vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=32

* BINARY BITS
Nbin5a vddr gb5 sb5_1 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=16 $ 32 LSB
Nbin5b sb5_1 gb5 sb5_2 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=16
Nbin5c sb5_2 gb5 sb5_3 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=16
Nbin5d sb5_3 gb5 vdd vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=16
Nbin4a vddr gb4 sb4_1 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=8 $ 16 LSB
Nbin4b sb4_1 gb4 sb4_2 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=8
Nbin4c sb4_2 gb4 sb4_3 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=8
Nbin4d sb4_3 gb4 vdd vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=8
Nbin3a vddr gb3 sb3_1 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=4 $ 8 LSB
Nbin3b sb3_1 gb3 sb3_2 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=4
Nbin3c sb3_2 gb3 sb3_3 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=4
Nbin3d sb3_3 gb3 vdd vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=4
Nbin2a vddr gb2 sb2_1 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=2 $ 4 LSB
Nbin2b sb2_1 gb2 sb2_2 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=2
Nbin2c sb2_2 gb2 sb2_3 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=2
Nbin2d sb2_3 gb2 vdd vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} m=2
Nbin1a vddr gb1 sb1_1 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ 2 LSB
Nbin1b sb1_1 gb1 sb1_2 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nbin1c sb1_2 gb1 sb1_3 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nbin1d sb1_3 gb1 vdd vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nbin0a vddr gb0 sb0_1 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ 1 LSB, eight high
Nbin0b sb0_1 gb0 sb0_2 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nbin0c sb0_2 gb0 sb0_3 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nbin0d sb0_3 gb0 sb0_4 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nbin0e sb0_4 gb0 sb0_5 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nbin0f sb0_5 gb0 sb0_6 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nbin0g sb0_6 gb0 sb0_7 vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nbin0h sb0_7 gb0 vdd vdd pmos_lvt l=60n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* DECOUPLING
Cdecouple vddr vss {2p*cap_scale}

* WIRE LOADS
Cw_gt0 gt0 vss {0.15f*wire_scale*cap_scale}
Cw_gt1 gt1 vss {0.15f*wire_scale*cap_scale}
Cw_gt2 gt2 vss {0.15f*wire_scale*cap_scale}
Cw_gt3 gt3 vss {0.15f*wire_scale*cap_scale}
Cw_gt4 gt4 vss {0.15f*wire_scale*cap_scale}
Cw_gt5 gt5 vss {0.15f*wire_scale*cap_scale}
Cw_gt6 gt6 vss {0.15f*wire_scale*cap_scale}
Cw_gt7 gt7 vss {0.15f*wire_scale*cap_scale}
Cw_gt8 gt8 vss {0.15f*wire_scale*cap_scale}
Cw_gt9 gt9 vss {0.15f*wire_scale*cap_scale}
Cw_gt10 gt10 vss {0.15f*wire_scale*cap_scale}
Cw_gt11 gt11 vss {0.15f*wire_scale*cap_scale}
Cw_gt12 gt12 vss {0.15f*wire_scale*cap_scale}
Cw_gt13 gt13 vss {0.15f*wire_scale*cap_scale}
Cw_gt14 gt14 vss {0.15f*wire_scale*cap_scale}
Cw_gb0 gb0 vss {0.15f*wire_scale*cap_scale}
Cw_gb1 gb1 vss {0.15f*wire_scale*cap_scale}
Cw_gb2 gb2 vss {0.15f*wire_scale*cap_scale}
Cw_gb3 gb3 vss {0.15f*wire_scale*cap_scale}
Cw_gb4 gb4 vss {0.15f*wire_scale*cap_scale}
Cw_gb5 gb5 vss {0.15f*wire_scale*cap_scale}
Cw_gbase gbase vss {0.15f*wire_scale*cap_scale}
Cw_su0_1 su0_1 vss {0.15f*wire_scale*cap_scale}
Cw_su0_2 su0_2 vss {0.15f*wire_scale*cap_scale}
Cw_su0_3 su0_3 vss {0.15f*wire_scale*cap_scale}
Cw_su1_1 su1_1 vss {0.15f*wire_scale*cap_scale}
Cw_su1_2 su1_2 vss {0.15f*wire_scale*cap_scale}
Cw_su1_3 su1_3 vss {0.15f*wire_scale*cap_scale}
Cw_su2_1 su2_1 vss {0.15f*wire_scale*cap_scale}
Cw_su2_2 su2_2 vss {0.15f*wire_scale*cap_scale}
Cw_su2_3 su2_3 vss {0.15f*wire_scale*cap_scale}
Cw_su3_1 su3_1 vss {0.15f*wire_scale*cap_scale}
Cw_su3_2 su3_2 vss {0.15f*wire_scale*cap_scale}
Cw_su3_3 su3_3 vss {0.15f*wire_scale*cap_scale}
Cw_su4_1 su4_1 vss {0.15f*wire_scale*cap_scale}
Cw_su4_2 su4_2 vss {0.15f*wire_scale*cap_scale}
Cw_su4_3 su4_3 vss {0.15f*wire_scale*cap_scale}
Cw_su5_1 su5_1 vss {0.15f*wire_scale*cap_scale}
Cw_su5_2 su5_2 vss {0.15f*wire_scale*cap_scale}
Cw_su5_3 su5_3 vss {0.15f*wire_scale*cap_scale}
Cw_su6_1 su6_1 vss {0.15f*wire_scale*cap_scale}
Cw_su6_2 su6_2 vss {0.15f*wire_scale*cap_scale}
Cw_su6_3 su6_3 vss {0.15f*wire_scale*cap_scale}
Cw_su7_1 su7_1 vss {0.15f*wire_scale*cap_scale}
Cw_su7_2 su7_2 vss {0.15f*wire_scale*cap_scale}
Cw_su7_3 su7_3 vss {0.15f*wire_scale*cap_scale}
Cw_su8_1 su8_1 vss {0.15f*wire_scale*cap_scale}
Cw_su8_2 su8_2 vss {0.15f*wire_scale*cap_scale}
Cw_su8_3 su8_3 vss {0.15f*wire_scale*cap_scale}
Cw_su9_1 su9_1 vss {0.15f*wire_scale*cap_scale}
Cw_su9_2 su9_2 vss {0.15f*wire_scale*cap_scale}
Cw_su9_3 su9_3 vss {0.15f*wire_scale*cap_scale}
Cw_su10_1 su10_1 vss {0.15f*wire_scale*cap_scale}
Cw_su10_2 su10_2 vss {0.15f*wire_scale*cap_scale}
Cw_su10_3 su10_3 vss {0.15f*wire_scale*cap_scale}
Cw_su11_1 su11_1 vss {0.15f*wire_scale*cap_scale}
Cw_su11_2 su11_2 vss {0.15f*wire_scale*cap_scale}
Cw_su11_3 su11_3 vss {0.15f*wire_scale*cap_scale}
Cw_su12_1 su12_1 vss {0.15f*wire_scale*cap_scale}
Cw_su12_2 su12_2 vss {0.15f*wire_scale*cap_scale}
Cw_su12_3 su12_3 vss {0.15f*wire_scale*cap_scale}
Cw_su13_1 su13_1 vss {0.15f*wire_scale*cap_scale}
Cw_su13_2 su13_2 vss {0.15f*wire_scale*cap_scale}
Cw_su13_3 su13_3 vss {0.15f*wire_scale*cap_scale}
Cw_su14_1 su14_1 vss {0.15f*wire_scale*cap_scale}
Cw_su14_2 su14_2 vss {0.15f*wire_scale*cap_scale}
Cw_su14_3 su14_3 vss {0.15f*wire_scale*cap_scale}
Cw_sb5_1 sb5_1 vss {0.15f*wire_scale*cap_scale}
Cw_sb5_2 sb5_2 vss {0.15f*wire_scale*cap_scale}
Cw_sb5_3 sb5_3 vss {0.15f*wire_scale*cap_scale}
Cw_sb4_1 sb4_1 vss {0.15f*wire_scale*cap_scale}
Cw_sb4_2 sb4_2 vss {0.15f*wire_scale*cap_scale}
Cw_sb4_3 sb4_3 vss {0.15f*wire_scale*cap_scale}
Cw_sb3_1 sb3_1 vss {0.15f*wire_scale*cap_scale}
Cw_sb3_2 sb3_2 vss {0.15f*wire_scale*cap_scale}
Cw_sb3_3 sb3_3 vss {0.15f*wire_scale*cap_scale}
Cw_sb2_1 sb2_1 vss {0.15f*wire_scale*cap_scale}
Cw_sb2_2 sb2_2 vss {0.15f*wire_scale*cap_scale}
Cw_sb2_3 sb2_3 vss {0.15f*wire_scale*cap_scale}
Cw_sb1_1 sb1_1 vss {0.15f*wire_scale*cap_scale}
Cw_sb1_2 sb1_2 vss {0.15f*wire_scale*cap_scale}
Cw_sb1_3 sb1_3 vss {0.15f*wire_scale*cap_scale}
Cw_sb0_1 sb0_1 vss {0.15f*wire_scale*cap_scale}
Cw_sb0_2 sb0_2 vss {0.15f*wire_scale*cap_scale}
Cw_sb0_3 sb0_3 vss {0.15f*wire_scale*cap_scale}
Cw_sb0_4 sb0_4 vss {0.15f*wire_scale*cap_scale}
Cw_sb0_5 sb0_5 vss {0.15f*wire_scale*cap_scale}
Cw_sb0_6 sb0_6 vss {0.15f*wire_scale*cap_scale}
Cw_sb0_7 sb0_7 vss {0.15f*wire_scale*cap_scale}

.ends header_dac
