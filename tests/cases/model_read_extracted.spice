* sram_array, extracted by Magic, cut down to two columns
.subckt bitline_stub rbl15 vss
C0 rbl15 vss 5f
.ends bitline_stub

.subckt sram_array rwl0 rwl15 rbl14 rbl15 rbl150 sout15 pch_b vdd vss
X0 xr0c15_rn rwl0 rbl15 vss sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X1 rbl15 pch_b vdd vdd sg13_lv_pmos ad=73.25f pd=0.81u as=0.136p ps=1.48u w=0.4u l=0.13u pre_layout=0
Cw7 pch_b rbl15 7.459e-17
Cw485 rbl14 rbl15 3.9e-18
Cw557 rbl15 rwl0 2.8231e-16
Cw564 RBL15 rwl15 0.28066f
Cw573 rbl15 sout15 1.625e-17
Cw574 rbl15 vdd 1.86249e-15
Cw575 rbl15 vss 9.74459e-15
Cw576 rbl150 vss 3e-15
Cw577 rbl14 vss 9.74459e-15
Cw578 rwl15 vss 20.5f
.ends sram_array
