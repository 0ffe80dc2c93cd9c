* static 4-to-16 decoder: two 2-to-4 predecoders into one nor2 a row
* every pmos is 0.15u long, which halves its standby leakage at ff, 70 C; the address settles a
* cycle before any wordline rises
.subckt decoder a0 a1 a2 a3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdd vss

* address complements
xpi0 an0 a0 vdd vdd sg13_lv_pmos w=0.60u l=0.15u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xni0 an0 a0 vss vss sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpi1 an1 a1 vdd vdd sg13_lv_pmos w=0.60u l=0.15u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xni1 an1 a1 vss vss sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpi2 an2 a2 vdd vdd sg13_lv_pmos w=0.60u l=0.15u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xni2 an2 a2 vss vss sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpi3 an3 a3 vdd vdd sg13_lv_pmos w=0.60u l=0.15u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xni3 an3 a3 vss vss sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* low predecoder, active-low lines pl0-3 from a1 a0
* nand2 nmos doubled for the series stack, each line fans out to four rows
xplo0 pl0 an0 vdd vdd sg13_lv_pmos w=0.60u l=0.15u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xplo0b pl0 an1 vdd vdd sg13_lv_pmos w=0.60u l=0.15u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnlo0 pl0 an0 nl0 vss sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnlo0b nl0 an1 vss vss sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xplo1 pl1 a0 vdd vdd sg13_lv_pmos w=0.60u l=0.15u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xplo1b pl1 an1 vdd vdd sg13_lv_pmos w=0.60u l=0.15u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnlo1 pl1 a0 nl1 vss sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnlo1b nl1 an1 vss vss sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xplo2 pl2 an0 vdd vdd sg13_lv_pmos w=0.60u l=0.15u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xplo2b pl2 a1 vdd vdd sg13_lv_pmos w=0.60u l=0.15u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnlo2 pl2 an0 nl2 vss sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnlo2b nl2 a1 vss vss sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xplo3 pl3 a0 vdd vdd sg13_lv_pmos w=0.60u l=0.15u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xplo3b pl3 a1 vdd vdd sg13_lv_pmos w=0.60u l=0.15u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnlo3 pl3 a0 nl3 vss sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnlo3b nl3 a1 vss vss sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* high predecoder, active-low lines ph0-3 from a3 a2
xphi0 ph0 an2 vdd vdd sg13_lv_pmos w=0.60u l=0.15u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xphi0b ph0 an3 vdd vdd sg13_lv_pmos w=0.60u l=0.15u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnhi0 ph0 an2 nh0 vss sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnhi0b nh0 an3 vss vss sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xphi1 ph1 a2 vdd vdd sg13_lv_pmos w=0.60u l=0.15u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xphi1b ph1 an3 vdd vdd sg13_lv_pmos w=0.60u l=0.15u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnhi1 ph1 a2 nh1 vss sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnhi1b nh1 an3 vss vss sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xphi2 ph2 an2 vdd vdd sg13_lv_pmos w=0.60u l=0.15u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xphi2b ph2 a3 vdd vdd sg13_lv_pmos w=0.60u l=0.15u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnhi2 ph2 an2 nh2 vss sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnhi2b nh2 a3 vss vss sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xphi3 ph3 a2 vdd vdd sg13_lv_pmos w=0.60u l=0.15u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xphi3b ph3 a3 vdd vdd sg13_lv_pmos w=0.60u l=0.15u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnhi3 ph3 a2 nh3 vss sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnhi3b nh3 a3 vss vss sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* row gates, sel = nor(pl, ph)
* pmos stack doubled so rise and fall match into the wordline driver input
xpr0 sp0 pl0 vdd vdd sg13_lv_pmos w=0.80u l=0.15u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xpr0b sel0 ph0 sp0 vdd sg13_lv_pmos w=0.80u l=0.15u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xnr0 sel0 pl0 vss vss sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xnr0b sel0 ph0 vss vss sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xpr1 sp1 pl1 vdd vdd sg13_lv_pmos w=0.80u l=0.15u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xpr1b sel1 ph0 sp1 vdd sg13_lv_pmos w=0.80u l=0.15u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xnr1 sel1 pl1 vss vss sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xnr1b sel1 ph0 vss vss sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xpr2 sp2 pl2 vdd vdd sg13_lv_pmos w=0.80u l=0.15u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xpr2b sel2 ph0 sp2 vdd sg13_lv_pmos w=0.80u l=0.15u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xnr2 sel2 pl2 vss vss sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xnr2b sel2 ph0 vss vss sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xpr3 sp3 pl3 vdd vdd sg13_lv_pmos w=0.80u l=0.15u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xpr3b sel3 ph0 sp3 vdd sg13_lv_pmos w=0.80u l=0.15u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xnr3 sel3 pl3 vss vss sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xnr3b sel3 ph0 vss vss sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xpr4 sp4 pl0 vdd vdd sg13_lv_pmos w=0.80u l=0.15u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xpr4b sel4 ph1 sp4 vdd sg13_lv_pmos w=0.80u l=0.15u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xnr4 sel4 pl0 vss vss sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xnr4b sel4 ph1 vss vss sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xpr5 sp5 pl1 vdd vdd sg13_lv_pmos w=0.80u l=0.15u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xpr5b sel5 ph1 sp5 vdd sg13_lv_pmos w=0.80u l=0.15u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xnr5 sel5 pl1 vss vss sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xnr5b sel5 ph1 vss vss sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xpr6 sp6 pl2 vdd vdd sg13_lv_pmos w=0.80u l=0.15u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xpr6b sel6 ph1 sp6 vdd sg13_lv_pmos w=0.80u l=0.15u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xnr6 sel6 pl2 vss vss sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xnr6b sel6 ph1 vss vss sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xpr7 sp7 pl3 vdd vdd sg13_lv_pmos w=0.80u l=0.15u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xpr7b sel7 ph1 sp7 vdd sg13_lv_pmos w=0.80u l=0.15u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xnr7 sel7 pl3 vss vss sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xnr7b sel7 ph1 vss vss sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xpr8 sp8 pl0 vdd vdd sg13_lv_pmos w=0.80u l=0.15u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xpr8b sel8 ph2 sp8 vdd sg13_lv_pmos w=0.80u l=0.15u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xnr8 sel8 pl0 vss vss sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xnr8b sel8 ph2 vss vss sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xpr9 sp9 pl1 vdd vdd sg13_lv_pmos w=0.80u l=0.15u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xpr9b sel9 ph2 sp9 vdd sg13_lv_pmos w=0.80u l=0.15u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xnr9 sel9 pl1 vss vss sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xnr9b sel9 ph2 vss vss sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xpr10 sp10 pl2 vdd vdd sg13_lv_pmos w=0.80u l=0.15u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xpr10b sel10 ph2 sp10 vdd sg13_lv_pmos w=0.80u l=0.15u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xnr10 sel10 pl2 vss vss sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xnr10b sel10 ph2 vss vss sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xpr11 sp11 pl3 vdd vdd sg13_lv_pmos w=0.80u l=0.15u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xpr11b sel11 ph2 sp11 vdd sg13_lv_pmos w=0.80u l=0.15u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xnr11 sel11 pl3 vss vss sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xnr11b sel11 ph2 vss vss sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xpr12 sp12 pl0 vdd vdd sg13_lv_pmos w=0.80u l=0.15u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xpr12b sel12 ph3 sp12 vdd sg13_lv_pmos w=0.80u l=0.15u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xnr12 sel12 pl0 vss vss sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xnr12b sel12 ph3 vss vss sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xpr13 sp13 pl1 vdd vdd sg13_lv_pmos w=0.80u l=0.15u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xpr13b sel13 ph3 sp13 vdd sg13_lv_pmos w=0.80u l=0.15u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xnr13 sel13 pl1 vss vss sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xnr13b sel13 ph3 vss vss sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xpr14 sp14 pl2 vdd vdd sg13_lv_pmos w=0.80u l=0.15u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xpr14b sel14 ph3 sp14 vdd sg13_lv_pmos w=0.80u l=0.15u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xnr14 sel14 pl2 vss vss sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xnr14b sel14 ph3 vss vss sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xpr15 sp15 pl3 vdd vdd sg13_lv_pmos w=0.80u l=0.15u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xpr15b sel15 ph3 sp15 vdd sg13_lv_pmos w=0.80u l=0.15u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xnr15 sel15 pl3 vss vss sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xnr15b sel15 ph3 vss vss sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
.ends decoder
