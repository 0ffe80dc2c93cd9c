* pins to array ports: the sequencer and every driver, sense stage and output latch
* vdd_logic feeds the clock buffer and the sequencer alone, and is tied to vdd in veescaledsram
* supplies come first: ngspice 45 turns a node named vdd into the value of .param vdd
* when it sits past the hundredth node of a subcircuit call
.include decoder.sp
.include wordline_driver.sp
.include write_driver.sp
.include sense.sp
.include output_latch.sp
.include ../build/sequencer/sequencer.sp

.subckt periphery vdd vdd_logic vss ret clk mode we re addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 bm0 bm1 bm2 bm3 bm4 bm5 bm6 bm7 bm8 bm9 bm10 bm11 bm12 bm13 bm14 bm15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 sout0 sout1 sout2 sout3 sout4 sout5 sout6 sout7 sout8 sout9 sout10 sout11 sout12 sout13 sout14 sout15 pch_b

* clock buffer of the macro, so the clock is charged from vdd and timing starts at the pin
xclkbuf clk_buf clk vdd_logic vss sg13g2_buf_4

* sequencer
xseq clk_buf mode we re ret addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 bm0 bm1 bm2 bm3 bm4 bm5 bm6 bm7 bm8 bm9 bm10 bm11 bm12 bm13 bm14 bm15 a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 pch_s wwl_s rwl_s underdrive_s lat_s vdd_logic vss sequencer

* phase buffers, each into sixteen gates and about 50 um of wire
* pch_b and rwl_en set the read delay; the other three have a cycle or more to settle and
* rest low in standby, where a buf_2 leaks half as much as a buf_4
xbufpch pch_b pch_s vdd vss sg13g2_buf_4
xbufwwl wwl_en wwl_s vdd vss sg13g2_buf_2
xbufrwl rwl_en rwl_s vdd vss sg13g2_buf_4
xbuflat lat lat_s vdd vss sg13g2_buf_2
xbufud underdrive underdrive_s vdd vss sg13g2_buf_2
cwwl_en wwl_en vss 10f
crwl_en rwl_en vss 10f
clat lat vss 10f
cunderdrive underdrive vss 10f

* row decoder and wordline drivers
xdec a0 a1 a2 a3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdd vss decoder
xwl0 sel0 wwl_en rwl_en pch_b ret underdrive wwl0 rwl0 vdd vss wordline_driver
xwl1 sel1 wwl_en rwl_en pch_b ret underdrive wwl1 rwl1 vdd vss wordline_driver
xwl2 sel2 wwl_en rwl_en pch_b ret underdrive wwl2 rwl2 vdd vss wordline_driver
xwl3 sel3 wwl_en rwl_en pch_b ret underdrive wwl3 rwl3 vdd vss wordline_driver
xwl4 sel4 wwl_en rwl_en pch_b ret underdrive wwl4 rwl4 vdd vss wordline_driver
xwl5 sel5 wwl_en rwl_en pch_b ret underdrive wwl5 rwl5 vdd vss wordline_driver
xwl6 sel6 wwl_en rwl_en pch_b ret underdrive wwl6 rwl6 vdd vss wordline_driver
xwl7 sel7 wwl_en rwl_en pch_b ret underdrive wwl7 rwl7 vdd vss wordline_driver
xwl8 sel8 wwl_en rwl_en pch_b ret underdrive wwl8 rwl8 vdd vss wordline_driver
xwl9 sel9 wwl_en rwl_en pch_b ret underdrive wwl9 rwl9 vdd vss wordline_driver
xwl10 sel10 wwl_en rwl_en pch_b ret underdrive wwl10 rwl10 vdd vss wordline_driver
xwl11 sel11 wwl_en rwl_en pch_b ret underdrive wwl11 rwl11 vdd vss wordline_driver
xwl12 sel12 wwl_en rwl_en pch_b ret underdrive wwl12 rwl12 vdd vss wordline_driver
xwl13 sel13 wwl_en rwl_en pch_b ret underdrive wwl13 rwl13 vdd vss wordline_driver
xwl14 sel14 wwl_en rwl_en pch_b ret underdrive wwl14 rwl14 vdd vss wordline_driver
xwl15 sel15 wwl_en rwl_en pch_b ret underdrive wwl15 rwl15 vdd vss wordline_driver

* write drivers
xwd0 d0 en0 wbl0 wblb0 vdd vss write_driver
xwd1 d1 en1 wbl1 wblb1 vdd vss write_driver
xwd2 d2 en2 wbl2 wblb2 vdd vss write_driver
xwd3 d3 en3 wbl3 wblb3 vdd vss write_driver
xwd4 d4 en4 wbl4 wblb4 vdd vss write_driver
xwd5 d5 en5 wbl5 wblb5 vdd vss write_driver
xwd6 d6 en6 wbl6 wblb6 vdd vss write_driver
xwd7 d7 en7 wbl7 wblb7 vdd vss write_driver
xwd8 d8 en8 wbl8 wblb8 vdd vss write_driver
xwd9 d9 en9 wbl9 wblb9 vdd vss write_driver
xwd10 d10 en10 wbl10 wblb10 vdd vss write_driver
xwd11 d11 en11 wbl11 wblb11 vdd vss write_driver
xwd12 d12 en12 wbl12 wblb12 vdd vss write_driver
xwd13 d13 en13 wbl13 wblb13 vdd vss write_driver
xwd14 d14 en14 wbl14 wblb14 vdd vss write_driver
xwd15 d15 en15 wbl15 wblb15 vdd vss write_driver

* sense stages
xsa0 rbl0 sout0 vdd vss sense
xsa1 rbl1 sout1 vdd vss sense
xsa2 rbl2 sout2 vdd vss sense
xsa3 rbl3 sout3 vdd vss sense
xsa4 rbl4 sout4 vdd vss sense
xsa5 rbl5 sout5 vdd vss sense
xsa6 rbl6 sout6 vdd vss sense
xsa7 rbl7 sout7 vdd vss sense
xsa8 rbl8 sout8 vdd vss sense
xsa9 rbl9 sout9 vdd vss sense
xsa10 rbl10 sout10 vdd vss sense
xsa11 rbl11 sout11 vdd vss sense
xsa12 rbl12 sout12 vdd vss sense
xsa13 rbl13 sout13 vdd vss sense
xsa14 rbl14 sout14 vdd vss sense
xsa15 rbl15 sout15 vdd vss sense

* output latches
xol0 sout0 lat dout0 vdd vss output_latch
xol1 sout1 lat dout1 vdd vss output_latch
xol2 sout2 lat dout2 vdd vss output_latch
xol3 sout3 lat dout3 vdd vss output_latch
xol4 sout4 lat dout4 vdd vss output_latch
xol5 sout5 lat dout5 vdd vss output_latch
xol6 sout6 lat dout6 vdd vss output_latch
xol7 sout7 lat dout7 vdd vss output_latch
xol8 sout8 lat dout8 vdd vss output_latch
xol9 sout9 lat dout9 vdd vss output_latch
xol10 sout10 lat dout10 vdd vss output_latch
xol11 sout11 lat dout11 vdd vss output_latch
xol12 sout12 lat dout12 vdd vss output_latch
xol13 sout13 lat dout13 vdd vss output_latch
xol14 sout14 lat dout14 vdd vss output_latch
xol15 sout15 lat dout15 vdd vss output_latch
.ends periphery
