row strip through a retention entry and exit: decoder, 16 wordline drivers, row 15 on vddr
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/decoder.sp
.include ../spice/wordline_driver.sp
.include ../spice/bitcell8t.sp

* vret is V_ret, RETENTION_SUPPLY of veescaledsram/model.py
.param vret=0.45 violate=0
* violate = 1 keeps vdd up while vddr and ret fall to vret, the case that the supply order rules out
.param vdd_off={violate*vdd}

* supplies
* vdd falls over 1 us and rises over 1 us, vddr moves only while vdd is below 0.2 V
vdd vdd 0 pwl(0 {vdd} 100n {vdd} 1100n {vdd_off} 2200n {vdd_off} 3200n {vdd})
vbench vbench 0 pwl(0 {vdd} 100n {vdd} 1100n {vdd_off} 2200n {vdd_off} 3200n {vdd})
vddr vddr 0 pwl(0 {vdd} 1200n {vdd} 1400n {vret} 1900n {vret} 2100n {vdd})

* retention pin on vddr
* ret drives 256 um of gate (32 cuts and 32 clamps), so it gets the stronger inverter
vret_n ret_n 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 3350n 0 3350.1n {vdd})
xdrv_ret ret ret_n vddr 0 sg13g2_inv_4

* periphery held active
* the address selects row 15 throughout, and the enables turn on once ret is high and off
* before it falls, so the row 15 driver is active through the whole of vdd's fall and rise
xdrv_a0 a0 0 vbench 0 sg13g2_inv_1
xdrv_a1 a1 0 vbench 0 sg13g2_inv_1
xdrv_a2 a2 0 vbench 0 sg13g2_inv_1
xdrv_a3 a3 0 vbench 0 sg13g2_inv_1
ven_n en_n 0 pwl(0 {vdd} 40n {vdd} 40.1n 0 3300n 0 3300.1n {vdd})
xdrv_wwl_en wwl_en en_n vbench 0 sg13g2_inv_1
xdrv_rwl_en rwl_en en_n vbench 0 sg13g2_inv_1
xdrv_pch_b pch_b en_n vbench 0 sg13g2_inv_1
* underdrive low keeps the strong pull-up leg in every driver, the harder case for the clamp, because
* underdrive high cuts that leg and adds a pull-down of its own
xdrv_underdrive underdrive vbench vbench 0 sg13g2_inv_1

* decoder and drivers
xdec a0 a1 a2 a3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdd 0 decoder
xwl0 sel0 wwl_en rwl_en pch_b ret underdrive wwl0 rwl0 vdd 0 wordline_driver
xwl1 sel1 wwl_en rwl_en pch_b ret underdrive wwl1 rwl1 vdd 0 wordline_driver
xwl2 sel2 wwl_en rwl_en pch_b ret underdrive wwl2 rwl2 vdd 0 wordline_driver
xwl3 sel3 wwl_en rwl_en pch_b ret underdrive wwl3 rwl3 vdd 0 wordline_driver
xwl4 sel4 wwl_en rwl_en pch_b ret underdrive wwl4 rwl4 vdd 0 wordline_driver
xwl5 sel5 wwl_en rwl_en pch_b ret underdrive wwl5 rwl5 vdd 0 wordline_driver
xwl6 sel6 wwl_en rwl_en pch_b ret underdrive wwl6 rwl6 vdd 0 wordline_driver
xwl7 sel7 wwl_en rwl_en pch_b ret underdrive wwl7 rwl7 vdd 0 wordline_driver
xwl8 sel8 wwl_en rwl_en pch_b ret underdrive wwl8 rwl8 vdd 0 wordline_driver
xwl9 sel9 wwl_en rwl_en pch_b ret underdrive wwl9 rwl9 vdd 0 wordline_driver
xwl10 sel10 wwl_en rwl_en pch_b ret underdrive wwl10 rwl10 vdd 0 wordline_driver
xwl11 sel11 wwl_en rwl_en pch_b ret underdrive wwl11 rwl11 vdd 0 wordline_driver
xwl12 sel12 wwl_en rwl_en pch_b ret underdrive wwl12 rwl12 vdd 0 wordline_driver
xwl13 sel13 wwl_en rwl_en pch_b ret underdrive wwl13 rwl13 vdd 0 wordline_driver
xwl14 sel14 wwl_en rwl_en pch_b ret underdrive wwl14 rwl14 vdd 0 wordline_driver
xwl15 sel15 wwl_en rwl_en pch_b ret underdrive wwl15 rwl15 vdd 0 wordline_driver

* wire load of each line in the extracted array (WORDLINE_FF and READ_WORDLINE_FF of the array netlist)
cwwl0 wwl0 0 22.3f
crwl0 rwl0 0 25.7f
cwwl1 wwl1 0 22.3f
crwl1 rwl1 0 25.7f
cwwl2 wwl2 0 22.3f
crwl2 rwl2 0 25.7f
cwwl3 wwl3 0 22.3f
crwl3 rwl3 0 25.7f
cwwl4 wwl4 0 22.3f
crwl4 rwl4 0 25.7f
cwwl5 wwl5 0 22.3f
crwl5 rwl5 0 25.7f
cwwl6 wwl6 0 22.3f
crwl6 rwl6 0 25.7f
cwwl7 wwl7 0 22.3f
crwl7 rwl7 0 25.7f
cwwl8 wwl8 0 22.3f
crwl8 rwl8 0 25.7f
cwwl9 wwl9 0 22.3f
crwl9 rwl9 0 25.7f
cwwl10 wwl10 0 22.3f
crwl10 rwl10 0 25.7f
cwwl11 wwl11 0 22.3f
crwl11 rwl11 0 25.7f
cwwl12 wwl12 0 22.3f
crwl12 rwl12 0 25.7f
cwwl13 wwl13 0 22.3f
crwl13 rwl13 0 25.7f
cwwl14 wwl14 0 22.3f
crwl14 rwl14 0 25.7f
cwwl15 wwl15 0 22.3f
crwl15 rwl15 0 25.7f

* cell gates of rows 0 to 14
* one kit device with m stands for a line's 32 access or 16 read gates: the strip runs without
* mismatch, and a rise on these lines shows in their own level, since they hold no data
xacc0 0 wwl0 0 0 sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=32
xrd0 0 rwl0 0 0 sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u m=16
xacc1 0 wwl1 0 0 sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=32
xrd1 0 rwl1 0 0 sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u m=16
xacc2 0 wwl2 0 0 sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=32
xrd2 0 rwl2 0 0 sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u m=16
xacc3 0 wwl3 0 0 sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=32
xrd3 0 rwl3 0 0 sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u m=16
xacc4 0 wwl4 0 0 sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=32
xrd4 0 rwl4 0 0 sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u m=16
xacc5 0 wwl5 0 0 sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=32
xrd5 0 rwl5 0 0 sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u m=16
xacc6 0 wwl6 0 0 sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=32
xrd6 0 rwl6 0 0 sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u m=16
xacc7 0 wwl7 0 0 sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=32
xrd7 0 rwl7 0 0 sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u m=16
xacc8 0 wwl8 0 0 sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=32
xrd8 0 rwl8 0 0 sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u m=16
xacc9 0 wwl9 0 0 sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=32
xrd9 0 rwl9 0 0 sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u m=16
xacc10 0 wwl10 0 0 sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=32
xrd10 0 rwl10 0 0 sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u m=16
xacc11 0 wwl11 0 0 sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=32
xrd11 0 rwl11 0 0 sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u m=16
xacc12 0 wwl12 0 0 sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=32
xrd12 0 rwl12 0 0 sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u m=16
xacc13 0 wwl13 0 0 sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=32
xrd13 0 rwl13 0 0 sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u m=16
xacc14 0 wwl14 0 0 sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u m=32
xrd14 0 rwl14 0 0 sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u m=16

* row 15 whole on vddr, read bitlines resting at vdd
xr15c0 wwl15 rwl15 wbl0 wblb0 vdd r15c0_q r15c0_qb vddr 0 bitcell8t
xr15c1 wwl15 rwl15 wbl1 wblb1 vdd r15c1_q r15c1_qb vddr 0 bitcell8t
xr15c2 wwl15 rwl15 wbl2 wblb2 vdd r15c2_q r15c2_qb vddr 0 bitcell8t
xr15c3 wwl15 rwl15 wbl3 wblb3 vdd r15c3_q r15c3_qb vddr 0 bitcell8t
xr15c4 wwl15 rwl15 wbl4 wblb4 vdd r15c4_q r15c4_qb vddr 0 bitcell8t
xr15c5 wwl15 rwl15 wbl5 wblb5 vdd r15c5_q r15c5_qb vddr 0 bitcell8t
xr15c6 wwl15 rwl15 wbl6 wblb6 vdd r15c6_q r15c6_qb vddr 0 bitcell8t
xr15c7 wwl15 rwl15 wbl7 wblb7 vdd r15c7_q r15c7_qb vddr 0 bitcell8t
xr15c8 wwl15 rwl15 wbl8 wblb8 vdd r15c8_q r15c8_qb vddr 0 bitcell8t
xr15c9 wwl15 rwl15 wbl9 wblb9 vdd r15c9_q r15c9_qb vddr 0 bitcell8t
xr15c10 wwl15 rwl15 wbl10 wblb10 vdd r15c10_q r15c10_qb vddr 0 bitcell8t
xr15c11 wwl15 rwl15 wbl11 wblb11 vdd r15c11_q r15c11_qb vddr 0 bitcell8t
xr15c12 wwl15 rwl15 wbl12 wblb12 vdd r15c12_q r15c12_qb vddr 0 bitcell8t
xr15c13 wwl15 rwl15 wbl13 wblb13 vdd r15c13_q r15c13_qb vddr 0 bitcell8t
xr15c14 wwl15 rwl15 wbl14 wblb14 vdd r15c14_q r15c14_qb vddr 0 bitcell8t
xr15c15 wwl15 rwl15 wbl15 wblb15 vdd r15c15_q r15c15_qb vddr 0 bitcell8t

* write bitlines at the inverse of the stored data, so a rising write wordline writes the cells
* even columns store 1 and odd columns 0
xdrv_wbl0 wbl0 vbench vbench 0 sg13g2_inv_1
xdrv_wblb0 wblb0 0 vbench 0 sg13g2_inv_1
xdrv_wbl1 wbl1 0 vbench 0 sg13g2_inv_1
xdrv_wblb1 wblb1 vbench vbench 0 sg13g2_inv_1
xdrv_wbl2 wbl2 vbench vbench 0 sg13g2_inv_1
xdrv_wblb2 wblb2 0 vbench 0 sg13g2_inv_1
xdrv_wbl3 wbl3 0 vbench 0 sg13g2_inv_1
xdrv_wblb3 wblb3 vbench vbench 0 sg13g2_inv_1
xdrv_wbl4 wbl4 vbench vbench 0 sg13g2_inv_1
xdrv_wblb4 wblb4 0 vbench 0 sg13g2_inv_1
xdrv_wbl5 wbl5 0 vbench 0 sg13g2_inv_1
xdrv_wblb5 wblb5 vbench vbench 0 sg13g2_inv_1
xdrv_wbl6 wbl6 vbench vbench 0 sg13g2_inv_1
xdrv_wblb6 wblb6 0 vbench 0 sg13g2_inv_1
xdrv_wbl7 wbl7 0 vbench 0 sg13g2_inv_1
xdrv_wblb7 wblb7 vbench vbench 0 sg13g2_inv_1
xdrv_wbl8 wbl8 vbench vbench 0 sg13g2_inv_1
xdrv_wblb8 wblb8 0 vbench 0 sg13g2_inv_1
xdrv_wbl9 wbl9 0 vbench 0 sg13g2_inv_1
xdrv_wblb9 wblb9 vbench vbench 0 sg13g2_inv_1
xdrv_wbl10 wbl10 vbench vbench 0 sg13g2_inv_1
xdrv_wblb10 wblb10 0 vbench 0 sg13g2_inv_1
xdrv_wbl11 wbl11 0 vbench 0 sg13g2_inv_1
xdrv_wblb11 wblb11 vbench vbench 0 sg13g2_inv_1
xdrv_wbl12 wbl12 vbench vbench 0 sg13g2_inv_1
xdrv_wblb12 wblb12 0 vbench 0 sg13g2_inv_1
xdrv_wbl13 wbl13 0 vbench 0 sg13g2_inv_1
xdrv_wblb13 wblb13 vbench vbench 0 sg13g2_inv_1
xdrv_wbl14 wbl14 vbench vbench 0 sg13g2_inv_1
xdrv_wblb14 wblb14 0 vbench 0 sg13g2_inv_1
xdrv_wbl15 wbl15 0 vbench 0 sg13g2_inv_1
xdrv_wblb15 wblb15 vbench vbench 0 sg13g2_inv_1

* stored data
.ic v(r15c0_q)={vdd} v(r15c0_qb)=0
.ic v(r15c1_q)=0 v(r15c1_qb)={vdd}
.ic v(r15c2_q)={vdd} v(r15c2_qb)=0
.ic v(r15c3_q)=0 v(r15c3_qb)={vdd}
.ic v(r15c4_q)={vdd} v(r15c4_qb)=0
.ic v(r15c5_q)=0 v(r15c5_qb)={vdd}
.ic v(r15c6_q)={vdd} v(r15c6_qb)=0
.ic v(r15c7_q)=0 v(r15c7_qb)={vdd}
.ic v(r15c8_q)={vdd} v(r15c8_qb)=0
.ic v(r15c9_q)=0 v(r15c9_qb)={vdd}
.ic v(r15c10_q)={vdd} v(r15c10_qb)=0
.ic v(r15c11_q)=0 v(r15c11_qb)={vdd}
.ic v(r15c12_q)={vdd} v(r15c12_qb)=0
.ic v(r15c13_q)=0 v(r15c13_qb)={vdd}
.ic v(r15c14_q)={vdd} v(r15c14_qb)=0
.ic v(r15c15_q)=0 v(r15c15_qb)={vdd}

.param max_step=5n
.csparam max_step_cs={max_step}
.csparam vret_cs={vret}

.control
save ret vddr wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 r15c0_q r15c2_q r15c4_q r15c6_q r15c8_q r15c10_q r15c12_q r15c14_q r15c1_q r15c3_q r15c5_q r15c7_q r15c9_q r15c11_q r15c13_q r15c15_q
tran 1n 3400n 0 $&max_step_cs

* window while ret is high
* half of vret lies below every level that ret holds while high
let t_on = -1
let t_off = -1
let ret_half = vret_cs/2
meas tran t_on when v(ret)=$&ret_half rise=1
meas tran t_off when v(ret)=$&ret_half fall=1
let window_ok = (t_on gt 0) * (t_off gt t_on)
if window_ok eq 0
  let t_on = 0
  let t_off = 1n
end

* highest wordline
* taken from the vectors, because a max over a window that the run missed reads 0 without an error;
* time points outside the window sit at -10 V, so a line with none inside is not counted
let inside = (time ge t_on) * (time le t_off)
let window_points = mean(inside)*length(inside)
let wl_max = -10
let wl_measured = 0
foreach line wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
  let peak = vecmax(v($line)*inside - 10*(1 - inside))
  let wl_measured = wl_measured + (peak gt -5)
  if peak gt wl_max
    let wl_max = peak
  end
end
let wl_max_mv = wl_max*1e3
if window_ok * (wl_measured eq 32)
  echo "wl_max_mv = $&wl_max_mv"
else
  echo "error: ret window found $&window_ok, wordline peaks measured $&wl_measured of 32"
end
echo "wl_measured = $&wl_measured"
echo "window_points = $&window_points"

* row 15 after ret has fallen, against the preload
let level = v(vddr)[length(vddr)-1]
let bit_errors = 0
let bits_checked = 0
foreach node r15c0_q r15c2_q r15c4_q r15c6_q r15c8_q r15c10_q r15c12_q r15c14_q
  let stored = -1
  meas tran stored find v($node) at=3399n
  let bits_checked = bits_checked + (stored gt -0.5)
  let bit_errors = bit_errors + (stored lt 0.5*level)
end
foreach node r15c1_q r15c3_q r15c5_q r15c7_q r15c9_q r15c11_q r15c13_q r15c15_q
  let stored = -1
  meas tran stored find v($node) at=3399n
  let bits_checked = bits_checked + (stored gt -0.5)
  let bit_errors = bit_errors + (abs(stored) gt 0.5*level)
end
if bits_checked eq 16
  echo "bit_errors = $&bit_errors"
else
  echo "error: row 15 bits measured $&bits_checked of 16"
end
echo "bits_checked = $&bits_checked"
.endc
.end
