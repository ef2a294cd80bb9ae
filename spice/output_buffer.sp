.subckt output_buffer in out vdd vss
* JUNCTIONS
* Each side of a device is its own diffusion, its fins at the 27 nm fin pitch by 50 nm to the
* contact, bounded on the three sides off the gate. No diffusion is taken as shared.
.func jarea(n) {n*27n*50n}
.func jperim(n) {n*27n+100n}

* TAPER
Nb1p_1 b1 in vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ small load on the post-divider gate, single fins so the mismatch averages
Nb1p_2 b1 in vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nb1n_1 b1 in vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ as the pmos
Nb1n_2 b1 in vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nb2p_1 b2 b1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ stage ratio near 3.5, pmos one fin up for equal edges, single fins
Nb2p_2 b2 b1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nb2p_3 b2 b1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nb2p_4 b2 b1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nb2p_5 b2 b1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nb2p_6 b2 b1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nb2p_7 b2 b1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nb2p_8 b2 b1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nb2n_1 b2 b1 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ stage ratio near 3.5, single fins
Nb2n_2 b2 b1 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nb2n_3 b2 b1 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nb2n_4 b2 b1 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nb2n_5 b2 b1 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nb2n_6 b2 b1 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nb2n_7 b2 b1 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nb3p_1 b3 b2 vdd vdd pmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ stage ratio near 3, pmos two fins up for equal edges, two copies
Nb3p_2 b3 b2 vdd vdd pmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}
Nb3n_1 b3 b2 vss vss nmos_lvt l=20n nfin=11 asej={jarea(11)} adej={jarea(11)} psej={jperim(11)} pdej={jperim(11)} $ stage ratio near 3, two copies
Nb3n_2 b3 b2 vss vss nmos_lvt l=20n nfin=11 asej={jarea(11)} adej={jarea(11)} psej={jperim(11)} pdej={jperim(11)}

* DRIVER
* The output stage is split in two devices a side to stay within 32 fins a device.
Nb4pa out b3 vdd vdd pmos_lvt l=20n nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)} $ 64 fins give edges near 12 ps into 50 fF, so the duty barely moves with the corner
Nb4pb out b3 vdd vdd pmos_lvt l=20n nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)} $ second half of the pull-up
Nb4na out b3 vss vss nmos_lvt l=20n nfin=30 asej={jarea(30)} adej={jarea(30)} psej={jperim(30)} pdej={jperim(30)} $ 60 fins, four short of the pmos for equal rise and fall
Nb4nb out b3 vss vss nmos_lvt l=20n nfin=30 asej={jarea(30)} adej={jarea(30)} psej={jperim(30)} pdej={jperim(30)} $ second half of the pull-down

* WIRE LOADS
Cw_b1 b1 vss {0.15f*wire_scale*cap_scale}
Cw_b2 b2 vss {0.15f*wire_scale*cap_scale}
Cw_b3 b3 vss {0.15f*wire_scale*cap_scale}
.ends
