* single-ended read sense stage, a skewed inverter with a high trip point
.subckt sense rbl sout vdd vss

* wide pull-up lifts the trip point, so a short fall of rbl raises sout
xup sout rbl vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
* minimum pull-down only has to return sout low during precharge
xdown sout rbl vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends sense
