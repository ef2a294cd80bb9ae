.subckt output_buffer in out vdd vss
* JUNCTIONS
* Each side of a device is its own diffusion, its fins at the 27 nm fin pitch by 50 nm to the
* contact, bounded on the three sides off the gate. No diffusion is taken as shared.
.func jarea(n) {n*27n*50n}
.func jperim(n) {n*27n+100n}

* TAPER
Nb1p b1 in vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ small load on the post-divider gate
Nb1n b1 in vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ small load on the post-divider gate
Nb2p b2 b1 vdd vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)} $ stage ratio near 3.5, pmos one fin up for equal edges
Nb2n b2 b1 vss vss nmos_lvt l=20n nfin=7 asej={jarea(7)} adej={jarea(7)} psej={jperim(7)} pdej={jperim(7)} $ stage ratio near 3.5
Nb3p b3 b2 vdd vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)} $ stage ratio near 3, pmos two fins up for equal edges
Nb3n b3 b2 vss vss nmos_lvt l=20n nfin=22 asej={jarea(22)} adej={jarea(22)} psej={jperim(22)} pdej={jperim(22)} $ stage ratio near 3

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
