# The floorplan snaps the core to whole rows from the die's origin, which would leave a margin of a
# full row above and below. The rows are made again 1.26 um (three Metal3 tracks) from each edge.
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
foreach library [[ord::get_db] getLibs] {
  set site [$library findSite $::env(PLACE_SITE)]
  if {$site ne "NULL"} break
}
if {$site eq "NULL"} {
  utl::error FLW 1 "no site $::env(PLACE_SITE)"
}

lassign $::env(CORE_AREA) left bottom right top
set width [$site getWidth]
set height [$site getHeight]
set x [expr {round($left * $dbu)}]
set y [expr {round($bottom * $dbu)}]
set sites [expr {(round($right * $dbu) - $x) / $width}]
set rows [expr {(round($top * $dbu) - $y) / $height}]

foreach row [$block getRows] {
  odb::dbRow_destroy $row
}
for {set index 0} {$index < $rows} {incr index} {
  set orient [expr {$index % 2 ? "MX" : "R0"}]
  odb::dbRow_create $block ROW_$index $site $x [expr {$y + $index * $height}] $orient HORIZONTAL $sites $width
}
utl::info FLW 2 "made $rows rows of $sites sites from y = $bottom um"

# The single tie cell holds every flip-flop's RESET_B high. Its net is kept from the fanout
# repair, because buffers on a constant only add leakage.
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getName] eq "sg13g2_tiehi"} {
    set net [[$inst findITerm L_HI] getNet]
    $net setDoNotTouch 1
    utl::info FLW 3 "tie net [$net getName] kept from repair, [llength [$net getITerms]] pins"
  }
}
