.subckt post_divider in sel0 sel1 enable out vddr vdd vss
* JUNCTIONS
* Each side of a device is its own diffusion, its fins at the 27 nm fin pitch by 50 nm to the
* contact, bounded on the three sides off the gate. No diffusion is taken as shared.
.func jarea(n) {n*27n*50n}
.func jperim(n) {n*27n+100n}

* INPUT
* The second stage on vddr gives the vdd stage sharp edges and makes the inversion count of the
* divide-by-1 path even, so the skew of one stage over the corners is taken back by the next.
* The restore's trip point is fixed in vdd while its input is centred at vddr/2, so a restore
* from ckv alone moved the output duty 1.5 to 2 % between the codes that reach 8 GHz. A second
* restore from ckr, one vdd inversion from c1, errs the other way and takes a quarter of the
* drive on c1, where the two slopes cancel.
Ni1p_1 ckr in vddr vddr pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ 3:2 puts the trip point at vddr/2, where the ring node is centred; single fins, so the mismatch averages without more load on ring0
Ni1p_2 ckr in vddr vddr pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ni1p_3 ckr in vddr vddr pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ni1n_1 ckr in vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ as the pmos
Ni1n_2 ckr in vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nv2p_1 ckv ckr vddr vddr pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ 3:2 as the first stage, four times its size for sharp edges into the level restore, single fins
Nv2p_2 ckv ckr vddr vddr pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nv2p_3 ckv ckr vddr vddr pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nv2p_4 ckv ckr vddr vddr pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nv2p_5 ckv ckr vddr vddr pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nv2p_6 ckv ckr vddr vddr pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nv2p_7 ckv ckr vddr vddr pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nv2p_8 ckv ckr vddr vddr pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nv2p_9 ckv ckr vddr vddr pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nv2p_10 ckv ckr vddr vddr pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nv2p_11 ckv ckr vddr vddr pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nv2p_12 ckv ckr vddr vddr pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nv2n_1 ckv ckr vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ as the pmos
Nv2n_2 ckv ckr vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nv2n_3 ckv ckr vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nv2n_4 ckv ckr vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nv2n_5 ckv ckr vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nv2n_6 ckv ckr vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nv2n_7 ckv ckr vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nv2n_8 ckv ckr vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ni2p_1 c1 ckv vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ level restore from ckv, three quarters of the drive on c1
Ni2p_2 c1 ckv vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ni2p_3 c1 ckv vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ni2p_4 c1 ckv vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ni2p_5 c1 ckv vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ni2p_6 c1 ckv vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ni2n_1 c1 ckv vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ as the pmos
Ni2n_2 c1 ckv vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ni2n_3 c1 ckv vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ni2n_4 c1 ckv vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ni2n_5 c1 ckv vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ni2n_6 c1 ckv vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ni3p_1 ckb ckr vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ level restore from ckr, whose trip error with vddr has the opposite sign
Ni3p_2 ckb ckr vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ni3n_1 ckb ckr vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ as the pmos
Ni3n_2 ckb ckr vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ni4p_1 c1 ckb vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ a quarter of the drive on c1, which cancels the slope of the duty with vddr
Ni4p_2 c1 ckb vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ni4n_1 c1 ckb vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ as the pmos
Ni4n_2 c1 ckb vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* DIVIDE BY 2
Nt2pd t2a d2 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ toggle, minimum
Nt2pk t2x c1 t2a vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ clock device next to the latch node, minimum
Nt2nd t2x d2 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ toggle, minimum
Nt2pk2 t2y c1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ precharge, minimum
Nt2nx t2y t2x t2e vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ evaluate, minimum
Nt2nk2 t2e c1 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ evaluate clock, minimum
Nt2py d2 t2y vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ drives the divide-by-4 clock and TG2, minimum
Nt2nk3 d2 c1 t2f vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ output clock, minimum
Nt2ny t2f t2y vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ output pull-down, minimum

* DIVIDE BY 4
Nt4pd t4a d4 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ toggle, minimum
Nt4pk t4x d2 t4a vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ clock device next to the latch node, minimum
Nt4nd t4x d4 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ toggle, minimum
Nt4pk2 t4y d2 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ precharge, minimum
Nt4nx t4y t4x t4e vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ evaluate, minimum
Nt4nk2 t4e d2 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ evaluate clock, minimum
Nt4py d4 t4y vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ drives TG4 only, minimum
Nt4nk3 d4 d2 t4f vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ output clock, minimum
Nt4ny t4f t4y vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ output pull-down, minimum

* SELECT
* sel = 11 selects divide by 4.
Ns0p sel0b sel0 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ static select, minimum
Ns0n sel0b sel0 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ static select, minimum
Ns1p sel1b sel1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ static select, minimum
Ns1n sel1b sel1 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ static select, minimum
Ng1n mid sel0b c1 vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ divide-by-1 path, 6 fins so clk swings fully with sharp edges at 8 GHz
Ng1p mid sel0 c1 vdd pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ equal n and p keep the edges alike
Ng2n mid sel0 d2 vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ divided clocks need no speed, minimum
Ng2p mid sel0b d2 vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ divided clocks need no speed, minimum
Ng3n clk sel1b mid vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ as the first select gate
Ng3p clk sel1 mid vdd pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ as the first select gate
Ng4n clk sel1 d4 vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ divided clocks need no speed, minimum
Ng4p clk sel1b d4 vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ divided clocks need no speed, minimum

* ENABLE SYNCHRONISER
* enable is sampled on the rising edge of clk, so enable_b moves only while out is low. enable_b
* is held dynamically while clk is low. With the ring stopped and clk stuck low (divide by 2 or 4)
* it drifts and out is undefined. In divide by 1 a stopped ring leaves clk high, so out stays low.
Nepd eqa enable vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ enable changes rarely, minimum
Nepk eqx clk eqa vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ clock device next to the latch node, minimum
Nend eqx enable vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ enable changes rarely, minimum
Nepk2 eqy clk vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ precharge, minimum
Nenx eqy eqx eqe vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ evaluate, twice the output stack so the dip on enable_b at each clock edge stays small
Nenk2 eqe clk vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ evaluate clock, as the evaluate device
Nepy enable_b eqy vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ settles well inside the low phase at 8 GHz, minimum
Nenk3 enable_b clk eqf vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ output clock, minimum
Neny eqf eqy vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ output pull-down, minimum

* OUTPUT GATE
Nop1 oa enable_b vdd vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)} $ series pair at twice the nmos fins balances rise and fall
Nop2_1 out clk oa vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ series pair at twice the nmos fins, clock input next to the output; single fins, so the mismatch averages
Nop2_2 out clk oa vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nop2_3 out clk oa vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nop2_4 out clk oa vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nop2_5 out clk oa vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nop2_6 out clk oa vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nop2_7 out clk oa vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nop2_8 out clk oa vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Non1_1 out clk vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ drives the buffer input; single fins, as the pmos
Non1_2 out clk vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Non1_3 out clk vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Non1_4 out clk vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Non2 out enable_b vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ only holds the output low when disabled, minimum

* WIRE LOADS
Cw_ckr ckr vss {0.15f*wire_scale*cap_scale}
Cw_ckv ckv vss {0.15f*wire_scale*cap_scale}
Cw_ckb ckb vss {0.15f*wire_scale*cap_scale}
Cw_c1 c1 vss {0.15f*wire_scale*cap_scale}
Cw_t2a t2a vss {0.15f*wire_scale*cap_scale}
Cw_t2x t2x vss {0.15f*wire_scale*cap_scale}
Cw_t2y t2y vss {0.15f*wire_scale*cap_scale}
Cw_t2e t2e vss {0.15f*wire_scale*cap_scale}
Cw_t2f t2f vss {0.15f*wire_scale*cap_scale}
Cw_d2 d2 vss {0.15f*wire_scale*cap_scale}
Cw_t4a t4a vss {0.15f*wire_scale*cap_scale}
Cw_t4x t4x vss {0.15f*wire_scale*cap_scale}
Cw_t4y t4y vss {0.15f*wire_scale*cap_scale}
Cw_t4e t4e vss {0.15f*wire_scale*cap_scale}
Cw_t4f t4f vss {0.15f*wire_scale*cap_scale}
Cw_d4 d4 vss {0.15f*wire_scale*cap_scale}
Cw_sel0b sel0b vss {0.15f*wire_scale*cap_scale}
Cw_sel1b sel1b vss {0.15f*wire_scale*cap_scale}
Cw_mid mid vss {0.15f*wire_scale*cap_scale}
Cw_clk clk vss {0.15f*wire_scale*cap_scale}
Cw_eqa eqa vss {0.15f*wire_scale*cap_scale}
Cw_eqx eqx vss {0.15f*wire_scale*cap_scale}
Cw_eqy eqy vss {0.15f*wire_scale*cap_scale}
Cw_eqe eqe vss {0.15f*wire_scale*cap_scale}
Cw_eqf eqf vss {0.15f*wire_scale*cap_scale}
Cw_enable_b enable_b vss {0.15f*wire_scale*cap_scale}
Cw_oa oa vss {0.15f*wire_scale*cap_scale}
.ends
