# The clock nets are buffered here in place of the tree builder, which puts two levels of buffers
# on every gated net and balances the branches with delay buffers. A clock net is split only where
# its sinks exceed the kit's fanout limit of 8. The sinks are taken in order of x and dealt into
# as few groups as the limit allows, each behind one buffer at the group's centre. Hold is left
# to the repair after this step.
proc clock_tree_synthesis {args} {
  set block [ord::get_db_block]
  set limit 8
  set master [[ord::get_db] findMaster $::env(SEQUENCER_CLOCK_BUFFER)]
  set added 0

  foreach net [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} [$block getNets]] {
    if {[$net getSigType] ne "CLOCK" && ![sequencer_clock_net $net]} continue
    set sinks {}
    foreach iterm [$net getITerms] {
      if {[$iterm isInputSignal]} { lappend sinks $iterm }
    }
    set count [llength $sinks]
    if {$count <= $limit} continue

    set groups [expr {($count + $limit - 1) / $limit}]
    set sorted [lsort -command {apply {{a b} {
      expr {[lindex [$a getAvgXY] 1] - [lindex [$b getAvgXY] 1]}
    }}} $sinks]
    for {set group 0} {$group < $groups} {incr group} {
      set first [expr {$group * $count / $groups}]
      set last [expr {($group + 1) * $count / $groups - 1}]
      set members [lrange $sorted $first $last]

      set name "clockbuf_${group}_[$net getName]"
      set inst [odb::dbInst_create $block $master $name]
      set branch [odb::dbNet_create $block "clocknet_${group}_[$net getName]"]
      $branch setSigType CLOCK
      set x 0
      set y 0
      foreach iterm $members {
        lassign [$iterm getAvgXY] ok sink_x sink_y
        incr x $sink_x
        incr y $sink_y
        $iterm disconnect
        $iterm connect $branch
      }
      set size [llength $members]
      $inst setLocation [expr {$x / $size}] [expr {$y / $size}]
      $inst setPlacementStatus PLACED
      [$inst findITerm A] connect $net
      [$inst findITerm X] connect $branch
      incr added
      utl::info FLW 10 "$name drives $size sinks of [$net getName]"
    }
  }
  utl::info FLW 11 "$added clock buffers"
}

# a net that drives a register's or a clock gate's clock pin
proc sequencer_clock_net {net} {
  foreach iterm [$net getITerms] {
    if {[$iterm isInputSignal] && [[$iterm getMTerm] getName] in {CLK}} { return 1 }
  }
  return 0
}
