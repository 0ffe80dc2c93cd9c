* one row: write wordline = sel and wwl_en, read wordline = sel and rwl_en and pch_b
* pch_b is the buffered precharge signal, so rwl cannot rise while precharge is still on
.subckt wordline_driver sel wwl_en rwl_en pch_b ret wwl rwl vdd vss

* write nand2, stack nmos doubled
xpw1 wn sel vdd vdd sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpw2 wn wwl_en vdd vdd sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnw1 wn sel wm vss sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnw2 wm wwl_en vss vss sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* write wordline inverter
* about 30 fF of access gates and wire, 15 ps at 1.08 V
xpwo wwl wn vdd vdd sg13_lv_pmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xnwo wwl wn vss vss sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u

* read nand3, stack nmos tripled
xpr1 rn sel vdd vdd sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpr2 rn rwl_en vdd vdd sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpr3 rn pch_b vdd vdd sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnr1 rn sel rm1 vss sg13_lv_nmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xnr2 rm1 rwl_en rm2 vss sg13_lv_nmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xnr3 rm2 pch_b vss vss sg13_lv_nmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u

* read wordline inverter
* sixteen 0.5 um read gates and wire, about 35 fF
xpro rwl rn vdd vdd sg13_lv_pmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xnro rwl rn vss vss sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
.ends wordline_driver
