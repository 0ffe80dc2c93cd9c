* one column: d = 1 drives wbl high and wblb low; en = 0 drives both high, so a masked cell is
* only half selected
.subckt write_driver d en wbl wblb vdd vss

* input inverters, small loads on the sequencer outputs
xpi db d vdd vdd sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xni db d vss vss sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* en rests high, so this pmos is off in standby; 0.15u long halves its leakage
xpe enb en vdd vdd sg13_lv_pmos w=0.60u l=0.15u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xne enb en vss vss sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* predrivers, wbl input = nor(d, enb) and wblb input = nor(db, enb)
* the gating sits here rather than in the bitline drivers, whose wide devices would leak twice
* as much in a stack
* series pmos at 0.60u, the width of the inverters they replace, since at 1.20u the access
* energy was 19 fJ higher (energy, tt, 1.2 V); 0.15u long, because a pmos of 0.13u leaks about
* twice as much at ff, 70 C, and the predrivers have a cycle to settle
xpa1 wa1 enb vdd vdd sg13_lv_pmos w=0.60u l=0.15u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpa2 wa d wa1 vdd sg13_lv_pmos w=0.60u l=0.15u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xna1 wa d vss vss sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xna2 wa enb vss vss sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpb1 wb1 enb vdd vdd sg13_lv_pmos w=0.60u l=0.15u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpb2 wb db wb1 vdd sg13_lv_pmos w=0.60u l=0.15u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnb1 wb db vss vss sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnb2 wb enb vss vss sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bitline drivers
* nmos holds the low bitline near ground against the cell pull-up through the access device
* pmos 1.50u by 0.15u, the drive of 1.20u by 0.13u at two thirds of its standby leakage
xpbl wbl wa vdd vdd sg13_lv_pmos w=1.50u l=0.15u as=0.510p ad=0.510p ps=3.68u pd=3.68u
xnbl wbl wa vss vss sg13_lv_nmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpblb wblb wb vdd vdd sg13_lv_pmos w=1.50u l=0.15u as=0.510p ad=0.510p ps=3.68u pd=3.68u
xnblb wblb wb vss vss sg13_lv_nmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
.ends write_driver
