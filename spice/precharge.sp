* read bitline precharge and half keeper of one column, placed at the sense end of rbl
.subckt precharge pch_b rbl sout vdd vss

* precharge
* a fully discharged rbl of 16 cells is back at 97% of vdd in about 0.8 ns at ss, 1.08 V, 0 C, well inside the 2.5 ns of back-to-back reads
xpre rbl pch_b vdd vdd sg13_lv_pmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* half keeper
* long channel holds it to about a twentieth of the read stack at sf, 0.9 V, 0 C while it still sources about 90 times the leakage of 15 cells at ff, 70 C
xkeep rbl sout vdd vdd sg13_lv_pmos w=0.15u l=2.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends precharge
