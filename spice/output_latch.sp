* transparent while lat is high, dout follows sout without inversion
.subckt output_latch sout lat dout vdd vss

* lat complement
* one local inverter, light load on the shared lat line
xlatb_up latb lat vdd vdd sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlatb_down latb lat vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* input transmission gate
* small, so sout and the keeper gate see little extra load, and the pmos 0.15u long against leakage
xpass_n sout lat store vss sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpass_p sout latb store vdd sg13_lv_pmos w=0.30u l=0.15u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* forward inverter
* sized to drive the output buffer gate with sharp edges
* pmos here and in the output buffer 0.15u long and a quarter wider, the same drive at about
* two thirds of the standby leakage
xfwd_up held store vdd vdd sg13_lv_pmos w=0.50u l=0.15u as=0.170p ad=0.170p ps=1.68u pd=1.68u
xfwd_down held store vss vss sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u

* clocked feedback, on only while lat is low
* minimum devices, since the clocking removes any fight with the input
xfb_up fb_p held vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfb_up_clk store lat fb_p vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfb_down_clk store latb fb_n vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfb_down fb_n held vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* output buffer
* about 130 ps edges into the 10 fF pin load at ss, 1.08 V, 0 C
xout_up dout held vdd vdd sg13_lv_pmos w=1.25u l=0.15u as=0.425p ad=0.425p ps=3.18u pd=3.18u
xout_down dout held vss vss sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
.ends output_latch
