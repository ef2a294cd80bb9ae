.subckt feedback_divider in ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 out vddr vdd vss
* JUNCTIONS
* Each side of a device is its own diffusion, its fins at the 27 nm fin pitch by 50 nm to the
* contact, bounded on the three sides off the gate. No diffusion is taken as shared.
.func jarea(n) {n*27n*50n}
.func jperim(n) {n*27n+100n}

* INPUT
Ni1p ckr in vddr vddr pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ one fin a side keeps the ring node load small
Ni1n ckr in vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ one fin a side keeps the ring node load small
Ni2p ck0 ckr vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ level restore, two fins drive the ten clock-gate fins of cell 0 at 12 GHz
Ni2n ck0 ckr vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ level restore, two fins drive the ten clock-gate fins of cell 0 at 12 GHz

* CELL 0
* Each 2/3 cell holds its output q in one TSPC flip-flop (next state NOR of q and m AND ratio)
* and its modulus m in another (modulus in AND q). The ratio device sits next to the latch node
* because m rises right after the clock edge and would otherwise couple into the held node.
Nq0pq ff0a q0 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ toggle term of the next-state AOI21, two fins settle it in half a 12 GHz cycle at ss with doubled wire load
Nq0pm ff0c m0 ff0a vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ swallow term, two fins settle it in half a 12 GHz cycle at ss with doubled wire load
Nq0pp ff0c ratio0 ff0a vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ ratio bit, two fins settle it in half a 12 GHz cycle at ss with doubled wire load
Nq0pk qx0 ck0 ff0c vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ clock device next to the latch node, two fins settle it in half a 12 GHz cycle at ss with doubled wire load
Nq0nq qx0 q0 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ toggle term, minimum
Nq0np qx0 ratio0 ff0d vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ ratio bit next to the latch node, minimum
Nq0nm ff0d m0 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ swallow term, minimum
Nq0pk2 qy0 ck0 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ precharge, minimum
Nq0nx qy0 qx0 ff0e vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ evaluate, two fins settle it in half a 12 GHz cycle at ss with doubled wire load
Nq0nk2 ff0e ck0 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ evaluate clock, two fins settle it in half a 12 GHz cycle at ss with doubled wire load
Nq0py q0 qy0 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ output pull-up, minimum
Nq0nk3 q0 ck0 ff0f vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ output clock, minimum
Nq0ny ff0f qy0 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ output pull-down, minimum
Nb0p qb0 q0 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ static clock for the next cell, eight one-fin gates
Nb0n qb0 q0 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ static clock for the next cell, eight one-fin gates
Nd0p modb0 m1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ modulus from the next cell, inverted for the NOR2
Nd0n modb0 m1 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ modulus from the next cell, inverted for the NOR2
Nm0pd mm0a modb0 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ NOR2 pull-up, modulus in, two fins settle it in half a 12 GHz cycle at ss with doubled wire load
Nm0pb mm0c qb0 mm0a vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ NOR2 pull-up, phase, two fins settle it in half a 12 GHz cycle at ss with doubled wire load
Nm0pk mx0 ck0 mm0c vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ clock device, two fins settle it in half a 12 GHz cycle at ss with doubled wire load
Nm0nd mx0 modb0 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ NOR2 pull-down, minimum
Nm0nb mx0 qb0 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ NOR2 pull-down, minimum
Nm0pk2 my0 ck0 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ precharge, minimum
Nm0nx my0 mx0 mm0e vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ evaluate, two fins settle it in half a 12 GHz cycle at ss with doubled wire load
Nm0nk2 mm0e ck0 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ evaluate clock, two fins settle it in half a 12 GHz cycle at ss with doubled wire load
Nm0py m0 my0 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ output pull-up, minimum
Nm0nk3 m0 ck0 mm0f vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ output clock, minimum
Nm0ny mm0f my0 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ output pull-down, minimum

* CELL 1
Nq1pq ff1a q1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ toggle term of the next-state AOI21, minimum
Nq1pm ff1c m1 ff1a vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ swallow term, minimum
Nq1pp ff1c ratio1 ff1a vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ ratio bit, minimum
Nq1pk qx1 qb0 ff1c vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ clock device next to the latch node, minimum
Nq1nq qx1 q1 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ toggle term, minimum
Nq1np qx1 ratio1 ff1d vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ ratio bit next to the latch node, minimum
Nq1nm ff1d m1 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ swallow term, minimum
Nq1pk2 qy1 qb0 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ precharge, minimum
Nq1nx qy1 qx1 ff1e vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ evaluate, minimum
Nq1nk2 ff1e qb0 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ evaluate clock, minimum
Nq1py q1 qy1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ output pull-up, minimum
Nq1nk3 q1 qb0 ff1f vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ output clock, minimum
Nq1ny ff1f qy1 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ output pull-down, minimum
Nb1p qb1 q1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ static clock for the next cell, eight one-fin gates
Nb1n qb1 q1 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ static clock for the next cell, eight one-fin gates
Nd1p modb1 m2 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ modulus from the next cell, inverted for the NOR2
Nd1n modb1 m2 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ modulus from the next cell, inverted for the NOR2
Nm1pd mm1a modb1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ NOR2 pull-up, modulus in, minimum
Nm1pb mm1c qb1 mm1a vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ NOR2 pull-up, phase, minimum
Nm1pk mx1 qb0 mm1c vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ clock device, minimum
Nm1nd mx1 modb1 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ NOR2 pull-down, minimum
Nm1nb mx1 qb1 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ NOR2 pull-down, minimum
Nm1pk2 my1 qb0 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ precharge, minimum
Nm1nx my1 mx1 mm1e vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ evaluate, minimum
Nm1nk2 mm1e qb0 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ evaluate clock, minimum
Nm1py m1 my1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ output pull-up, minimum
Nm1nk3 m1 qb0 mm1f vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ output clock, minimum
Nm1ny mm1f my1 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ output pull-down, minimum

* CELL 2
Nq2pq ff2a q2 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ toggle term of the next-state AOI21, minimum
Nq2pm ff2c m2 ff2a vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ swallow term, minimum
Nq2pp ff2c ratio2 ff2a vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ ratio bit, minimum
Nq2pk qx2 qb1 ff2c vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ clock device next to the latch node, minimum
Nq2nq qx2 q2 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ toggle term, minimum
Nq2np qx2 ratio2 ff2d vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ ratio bit next to the latch node, minimum
Nq2nm ff2d m2 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ swallow term, minimum
Nq2pk2 qy2 qb1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ precharge, minimum
Nq2nx qy2 qx2 ff2e vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ evaluate, minimum
Nq2nk2 ff2e qb1 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ evaluate clock, minimum
Nq2py q2 qy2 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ output pull-up, minimum
Nq2nk3 q2 qb1 ff2f vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ output clock, minimum
Nq2ny ff2f qy2 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ output pull-down, minimum
Nb2p qb2 q2 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ static clock for the next cell, eight one-fin gates
Nb2n qb2 q2 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ static clock for the next cell, eight one-fin gates
* The inverted modulus of cell 3 is also the divider output. It is low for one clock period of
* cell 3 and rises once every N input cycles.
Nd2p out m3 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ also drives the output, a few fins of counter gate at fin/N
Nd2n out m3 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ also drives the output, a few fins of counter gate at fin/N
Nm2pd mm2a out vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ NOR2 pull-up, modulus in, minimum
Nm2pb mm2c qb2 mm2a vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ NOR2 pull-up, phase, minimum
Nm2pk mx2 qb1 mm2c vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ clock device, minimum
Nm2nd mx2 out vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ NOR2 pull-down, minimum
Nm2nb mx2 qb2 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ NOR2 pull-down, minimum
Nm2pk2 my2 qb1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ precharge, minimum
Nm2nx my2 mx2 mm2e vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ evaluate, minimum
Nm2nk2 mm2e qb1 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ evaluate clock, minimum
Nm2py m2 my2 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ output pull-up, minimum
Nm2nk3 m2 qb1 mm2f vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ output clock, minimum
Nm2ny mm2f my2 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ output pull-down, minimum

* CELL 3
Nq3pq ff3a q3 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ toggle term of the next-state AOI21, minimum
Nq3pm ff3c m3 ff3a vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ swallow term, minimum
Nq3pp ff3c ratio3 ff3a vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ ratio bit, minimum
Nq3pk qx3 qb2 ff3c vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ clock device next to the latch node, minimum
Nq3nq qx3 q3 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ toggle term, minimum
Nq3np qx3 ratio3 ff3d vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ ratio bit next to the latch node, minimum
Nq3nm ff3d m3 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ swallow term, minimum
Nq3pk2 qy3 qb2 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ precharge, minimum
Nq3nx qy3 qx3 ff3e vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ evaluate, minimum
Nq3nk2 ff3e qb2 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ evaluate clock, minimum
Nq3py q3 qy3 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ output pull-up, minimum
Nq3nk3 q3 qb2 ff3f vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ output clock, minimum
Nq3ny ff3f qy3 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ output pull-down, minimum
Nb3p qb3 q3 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ static clock for the next cell, eight one-fin gates
Nb3n qb3 q3 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ static clock for the next cell, eight one-fin gates
Nd3p modb3 q4 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ modulus from the next cell, inverted for the NOR2
Nd3n modb3 q4 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ modulus from the next cell, inverted for the NOR2
Nm3pd mm3a modb3 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ NOR2 pull-up, modulus in, minimum
Nm3pb mm3c qb3 mm3a vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ NOR2 pull-up, phase, minimum
Nm3pk mx3 qb2 mm3c vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ clock device, minimum
Nm3nd mx3 modb3 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ NOR2 pull-down, minimum
Nm3nb mx3 qb3 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ NOR2 pull-down, minimum
Nm3pk2 my3 qb2 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ precharge, minimum
Nm3nx my3 mx3 mm3e vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ evaluate, minimum
Nm3nk2 mm3e qb2 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ evaluate clock, minimum
Nm3py m3 my3 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ output pull-up, minimum
Nm3nk3 m3 qb2 mm3f vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ output clock, minimum
Nm3ny mm3f my3 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ output pull-down, minimum

* RANGE EXTENSION
* With ratio5 low, q4 stays high and cell 3 ends the chain. ratio4 is not used, because over
* N = 16 to 32 it is the complement of ratio5.
Ne1p e4a q4 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ NAND2 pull-up, minimum
Ne2p e4a ratio5 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ NAND2 pull-up, holds q4 high when off, minimum
Nekp x4 qb3 e4a vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ clock device, minimum
Ne2n x4 ratio5 e4d vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ NAND2 pull-down, ratio5 next to the latch node
Ne1n e4d q4 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ NAND2 pull-down, minimum
Nek2p y4 qb3 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ precharge, minimum
Nexn y4 x4 e4e vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ evaluate, minimum
Nek2n e4e qb3 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ evaluate clock, minimum
Neyp q4 y4 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ output pull-up, minimum
Nek3n q4 qb3 e4f vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ output clock, minimum
Neyn e4f y4 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ output pull-down, minimum

* WIRE LOADS
Cw_ckr ckr vss {0.15f*wire_scale*cap_scale}
Cw_ck0 ck0 vss {0.15f*wire_scale*cap_scale}
Cw_qx0 qx0 vss {0.15f*wire_scale*cap_scale}
Cw_qy0 qy0 vss {0.15f*wire_scale*cap_scale}
Cw_q0 q0 vss {0.15f*wire_scale*cap_scale}
Cw_ff0a ff0a vss {0.15f*wire_scale*cap_scale}
Cw_ff0c ff0c vss {0.15f*wire_scale*cap_scale}
Cw_ff0d ff0d vss {0.15f*wire_scale*cap_scale}
Cw_ff0e ff0e vss {0.15f*wire_scale*cap_scale}
Cw_ff0f ff0f vss {0.15f*wire_scale*cap_scale}
Cw_qb0 qb0 vss {0.15f*wire_scale*cap_scale}
Cw_mx0 mx0 vss {0.15f*wire_scale*cap_scale}
Cw_my0 my0 vss {0.15f*wire_scale*cap_scale}
Cw_m0 m0 vss {0.15f*wire_scale*cap_scale}
Cw_mm0a mm0a vss {0.15f*wire_scale*cap_scale}
Cw_mm0c mm0c vss {0.15f*wire_scale*cap_scale}
Cw_mm0e mm0e vss {0.15f*wire_scale*cap_scale}
Cw_mm0f mm0f vss {0.15f*wire_scale*cap_scale}
Cw_modb0 modb0 vss {0.15f*wire_scale*cap_scale}
Cw_qx1 qx1 vss {0.15f*wire_scale*cap_scale}
Cw_qy1 qy1 vss {0.15f*wire_scale*cap_scale}
Cw_q1 q1 vss {0.15f*wire_scale*cap_scale}
Cw_ff1a ff1a vss {0.15f*wire_scale*cap_scale}
Cw_ff1c ff1c vss {0.15f*wire_scale*cap_scale}
Cw_ff1d ff1d vss {0.15f*wire_scale*cap_scale}
Cw_ff1e ff1e vss {0.15f*wire_scale*cap_scale}
Cw_ff1f ff1f vss {0.15f*wire_scale*cap_scale}
Cw_qb1 qb1 vss {0.15f*wire_scale*cap_scale}
Cw_mx1 mx1 vss {0.15f*wire_scale*cap_scale}
Cw_my1 my1 vss {0.15f*wire_scale*cap_scale}
Cw_m1 m1 vss {0.15f*wire_scale*cap_scale}
Cw_mm1a mm1a vss {0.15f*wire_scale*cap_scale}
Cw_mm1c mm1c vss {0.15f*wire_scale*cap_scale}
Cw_mm1e mm1e vss {0.15f*wire_scale*cap_scale}
Cw_mm1f mm1f vss {0.15f*wire_scale*cap_scale}
Cw_modb1 modb1 vss {0.15f*wire_scale*cap_scale}
Cw_qx2 qx2 vss {0.15f*wire_scale*cap_scale}
Cw_qy2 qy2 vss {0.15f*wire_scale*cap_scale}
Cw_q2 q2 vss {0.15f*wire_scale*cap_scale}
Cw_ff2a ff2a vss {0.15f*wire_scale*cap_scale}
Cw_ff2c ff2c vss {0.15f*wire_scale*cap_scale}
Cw_ff2d ff2d vss {0.15f*wire_scale*cap_scale}
Cw_ff2e ff2e vss {0.15f*wire_scale*cap_scale}
Cw_ff2f ff2f vss {0.15f*wire_scale*cap_scale}
Cw_qb2 qb2 vss {0.15f*wire_scale*cap_scale}
Cw_mx2 mx2 vss {0.15f*wire_scale*cap_scale}
Cw_my2 my2 vss {0.15f*wire_scale*cap_scale}
Cw_m2 m2 vss {0.15f*wire_scale*cap_scale}
Cw_mm2a mm2a vss {0.15f*wire_scale*cap_scale}
Cw_mm2c mm2c vss {0.15f*wire_scale*cap_scale}
Cw_mm2e mm2e vss {0.15f*wire_scale*cap_scale}
Cw_mm2f mm2f vss {0.15f*wire_scale*cap_scale}
Cw_qx3 qx3 vss {0.15f*wire_scale*cap_scale}
Cw_qy3 qy3 vss {0.15f*wire_scale*cap_scale}
Cw_q3 q3 vss {0.15f*wire_scale*cap_scale}
Cw_ff3a ff3a vss {0.15f*wire_scale*cap_scale}
Cw_ff3c ff3c vss {0.15f*wire_scale*cap_scale}
Cw_ff3d ff3d vss {0.15f*wire_scale*cap_scale}
Cw_ff3e ff3e vss {0.15f*wire_scale*cap_scale}
Cw_ff3f ff3f vss {0.15f*wire_scale*cap_scale}
Cw_qb3 qb3 vss {0.15f*wire_scale*cap_scale}
Cw_mx3 mx3 vss {0.15f*wire_scale*cap_scale}
Cw_my3 my3 vss {0.15f*wire_scale*cap_scale}
Cw_m3 m3 vss {0.15f*wire_scale*cap_scale}
Cw_mm3a mm3a vss {0.15f*wire_scale*cap_scale}
Cw_mm3c mm3c vss {0.15f*wire_scale*cap_scale}
Cw_mm3e mm3e vss {0.15f*wire_scale*cap_scale}
Cw_mm3f mm3f vss {0.15f*wire_scale*cap_scale}
Cw_modb3 modb3 vss {0.15f*wire_scale*cap_scale}
Cw_e4a e4a vss {0.15f*wire_scale*cap_scale}
Cw_x4 x4 vss {0.15f*wire_scale*cap_scale}
Cw_e4d e4d vss {0.15f*wire_scale*cap_scale}
Cw_y4 y4 vss {0.15f*wire_scale*cap_scale}
Cw_e4e e4e vss {0.15f*wire_scale*cap_scale}
Cw_q4 q4 vss {0.15f*wire_scale*cap_scale}
Cw_e4f e4f vss {0.15f*wire_scale*cap_scale}
.ends
