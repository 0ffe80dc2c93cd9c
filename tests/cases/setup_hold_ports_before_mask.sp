* sequencer ports as the routed block had them before the bit-write mask and ret
.subckt sequencer clk mode we re addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7
+ din8 din9 din10 din11 din12 din13 din14 din15 a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11
+ d12 d13 d14 d15 pch_s wwl_s rwl_s lat_s vdd vss
x0 n0 clk vdd vss sg13g2_inv_1
.ends sequencer
