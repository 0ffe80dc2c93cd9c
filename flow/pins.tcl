# Pins sit on Metal2 tracks (0.48 um pitch from x = 0). The row strip takes x below 32.22 um and
# the array's column i is centred at 36.72 + 6.0 i um above the block.
set top [lindex $::env(DIE_AREA) 3]

proc pin {name x y} {
  set track [expr {round($x / 0.48) * 0.48}]
  place_pin -pin_name $name -layer Metal2 -location [list $track $y] \
    -pin_size {0.20 0.80} -force_to_die_boundary
}

# row strip and phase buffers
set x 2.88
foreach name {a[0] a[1] a[2] a[3] pch_b wwl_en rwl_en underdrive} {
  pin $name $x $top
  set x [expr {$x + 3.36}]
}
set x 2.88
foreach name {clk mode we re ret addr[0] addr[1] addr[2] addr[3]} {
  pin $name $x 0
  set x [expr {$x + 3.36}]
}

# column strip
pin lat 33.12 $top
for {set column 0} {$column < 16} {incr column} {
  set centre [expr {36.72 + 6.0 * $column}]
  pin "d\[$column\]" [expr {$centre - 1.44}] $top
  pin "en\[$column\]" [expr {$centre + 1.44}] $top
  pin "din\[$column\]" [expr {$centre - 1.44}] 0
  pin "bm\[$column\]" [expr {$centre + 1.44}] 0
}
