* one row: write wordline = sel and wwl_en, read wordline = sel and rwl_en and pch_b
* pch_b is the buffered precharge signal, so rwl cannot rise while precharge is still on
* ret high holds both wordlines at vss: it cuts each output pull-up and turns on a clamp
* underdrive high drops the write wordline's high level by a ratioed step, for masked writes
.subckt wordline_driver sel wwl_en rwl_en pch_b ret underdrive wwl rwl vdd vss

* write nand2, stack nmos doubled
xpw1 wn sel vdd vdd sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpw2 wn wwl_en vdd vdd sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnw1 wn sel wm vss sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnw2 wm wwl_en vss vss sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* write wordline inverter
* about 30 fF of access gates and wire, a 0.21 ns rise at tt, 1.08 V
* cuts on the vdd side, so the nodes between stay charged while ret is low
* cuts of three times the pull-up's drive: read_delay at ss, 1.08 V, 0 C went from 1.93 to
* 2.02 ns on the extracted array (2.04 ns with 4.00u)
* underdrive cut above the ret cut, so that under ret its charge stays off the wordline (placed
* below it, the row strip's wwl15 reached 41 mV at ff as the driver turned on, against 7.7 mV)
* underdrive cut 10u wide, so that an unmasked write's rise at ss, 1.08 V, 0 C stays near 250 ps
xpwu wq underdrive vdd vdd sg13_lv_pmos w=10.00u l=0.13u as=3.400p ad=3.400p ps=20.68u pd=20.68u
xpwc wp ret wq vdd sg13_lv_pmos w=6.00u l=0.13u as=2.040p ad=2.040p ps=12.68u pd=12.68u
* output pmos 3.20u by 0.18u, the drive of 2.00u by 0.13u at 45% of its leakage, since 15 of
* the 16 drivers hold their wordlines low through standby
xpwo wwl wn wp vdd sg13_lv_pmos w=3.20u l=0.18u as=1.088p ad=1.088p ps=7.08u pd=7.08u
xnwo wwl wn vss vss sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
* clamp at twice the pull-down, so it wins against a pull-up left on: with both cut gates on vss
* the row strip's lines peaked at 179 mV (ff), under the access threshold, and row 15 kept its data
xnwc wwl ret vss vss sg13_lv_nmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u

* underdrive step
* underdrive high leaves only the weak leg pulling up, against the divider, so the level is a ratio that
* sinks most where nmos is fast and pmos slow, and current flows only while the wordline is high
* weak leg with a ret cut of its own, 0.40u long against mismatch and wide enough to reach the level
* in 1.9 ns at ss, 1.08 V, 0 C
xpwkc wk ret vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xpwk wwl wn wk vdd sg13_lv_pmos w=0.80u l=0.40u as=0.272p ad=0.272p ps=2.28u pd=2.28u
* divider 4.00u long, for a level sigma of 1.4 mV and 3.9 uA at tt, 0.9 V
xnwd wwl underdrive vss vss sg13_lv_nmos w=0.20u l=4.00u as=0.068p ad=0.068p ps=1.08u pd=1.08u

* read nand3, stack nmos tripled
xpr1 rn sel vdd vdd sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpr2 rn rwl_en vdd vdd sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpr3 rn pch_b vdd vdd sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnr1 rn sel rm1 vss sg13_lv_nmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xnr2 rm1 rwl_en rm2 vss sg13_lv_nmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xnr3 rm2 pch_b vss vss sg13_lv_nmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u

* read wordline inverter
* sixteen 0.5 um read gates and wire, about 35 fF
* cut, clamp and output pmos as on the write wordline
xprc rp ret vdd vdd sg13_lv_pmos w=6.00u l=0.13u as=2.040p ad=2.040p ps=12.68u pd=12.68u
xpro rwl rn rp vdd sg13_lv_pmos w=3.20u l=0.18u as=1.088p ad=1.088p ps=7.08u pd=7.08u
xnro rwl rn vss vss sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xnrc rwl ret vss vss sg13_lv_nmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
.ends wordline_driver
