* one row: write wordline = sel and wwl_en, read wordline = sel and rwl_en and pch_b
* pch_b is the buffered precharge signal, so rwl cannot rise while precharge is still on
* ret high holds both wordlines at vss: it cuts each output pull-up and turns on a clamp
.subckt wordline_driver sel wwl_en rwl_en pch_b ret wwl rwl vdd vss

* write nand2, stack nmos doubled
xpw1 wn sel vdd vdd sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpw2 wn wwl_en vdd vdd sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnw1 wn sel wm vss sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnw2 wm wwl_en vss vss sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* write wordline inverter
* about 30 fF of access gates and wire, 15 ps at 1.08 V
* cut on the vdd side, so the node between stays charged while ret is low
* three times the pull-up width: read_delay at ss, 1.08 V, 0 C went from 1.93 to 2.02 ns on the
* extracted array (2.04 ns with 4.00u)
xpwc wp ret vdd vdd sg13_lv_pmos w=6.00u l=0.13u as=2.040p ad=2.040p ps=12.68u pd=12.68u
xpwo wwl wn wp vdd sg13_lv_pmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xnwo wwl wn vss vss sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
* clamp at twice the pull-down, so it wins against a pull-up left on: with both cut gates on vss
* the row strip's lines peaked at 179 mV (ff), under the access threshold, and row 15 kept its data
xnwc wwl ret vss vss sg13_lv_nmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u

* read nand3, stack nmos tripled
xpr1 rn sel vdd vdd sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpr2 rn rwl_en vdd vdd sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpr3 rn pch_b vdd vdd sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnr1 rn sel rm1 vss sg13_lv_nmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xnr2 rm1 rwl_en rm2 vss sg13_lv_nmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xnr3 rm2 pch_b vss vss sg13_lv_nmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u

* read wordline inverter
* sixteen 0.5 um read gates and wire, about 35 fF
* cut and clamp as on the write wordline
xprc rp ret vdd vdd sg13_lv_pmos w=6.00u l=0.13u as=2.040p ad=2.040p ps=12.68u pd=12.68u
xpro rwl rn rp vdd sg13_lv_pmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xnro rwl rn vss vss sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xnrc rwl ret vss vss sg13_lv_nmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
.ends wordline_driver
