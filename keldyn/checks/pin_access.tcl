# Access points of every signal pin

proc fail {message} {
  puts stderr "pin_access.tcl: $message"
  exit 1
}

proc setting {name} {
  if {![info exists ::env($name)] || $::env($name) == ""} {
    fail "$name is not set"
  }
  return $::env($name)
}

proc signal_pins {master} {
  set names {}
  foreach mterm [$master getMTerms] {
    if {[$mterm getSigType] ni {POWER GROUND}} {
      lappend names [$mterm getName]
    }
  }
  return [lsort $names]
}

proc gcd {a b} {
  while {$b != 0} {
    lassign [list $b [expr {$a % $b}]] a b
  }
  return $a
}

proc lcm {a b} {
  return [expr {$a / [gcd $a $b] * $b}]
}

# Track patterns of a layer, each as {start count step}
proc patterns {block layer axis} {
  set grid [$block findTrackGrid [[ord::get_db_tech] findLayer $layer]]
  if {$grid == "NULL"} {
    fail "no tracks on $layer"
  }
  set found {}
  if {$axis == "x"} {
    for {set i 0} {$i < [$grid getNumGridPatternsX]} {incr i} {
      lappend found [$grid getGridPatternX $i]
    }
  } else {
    for {set i 0} {$i < [$grid getNumGridPatternsY]} {incr i} {
      lappend found [$grid getGridPatternY $i]
    }
  }
  if {$found == {}} {
    fail "no $axis tracks on $layer"
  }
  return $found
}

proc write_grids {out block} {
  foreach {layer axis} {Metal1 y Metal2 x} {
    foreach pattern [patterns $block $layer $axis] {
      puts $out "grid $layer $axis [join $pattern { }]"
    }
  }
}

proc attach {inst pin net} {
  set iterm [$inst findITerm $pin]
  if {[$iterm getNet] != "NULL"} {
    $iterm disconnect
  }
  $iterm connect $net
}

proc detach {inst pin} {
  set iterm [$inst findITerm $pin]
  if {[$iterm getNet] != "NULL"} {
    $iterm disconnect
  }
}

# Run pin access. Return {ok {{master pin layer x y} ...}}, x and y from the instance's corner, or
# {failed {{instance pin} ...} {instance ...}}: the pins that have no access point and the instances
# that found no access pattern.
proc attempt {block} {
  # Drop the points of earlier runs, which pin_access leaves in place for the classes it does not redo
  foreach point [$block getAccessPoints] {
    odb::dbAccessPoint_destroy $point
  }
  utl::redirectStringBegin
  set failed [catch {pin_access} message]
  set log [utl::redirectStringEnd]
  if {$failed} {
    set bare {}
    foreach {- inst pin} [regexp -all -inline {No access point for (\S+)/(\S+) \(} $log] {
      lappend bare [list $inst $pin]
    }
    set stuck {}
    foreach {- inst} [regexp -all -inline {No valid pattern for unique instance (\S+), master} $log] {
      lappend stuck $inst
    }
    if {$bare == {} && $stuck == {}} {
      puts stderr $log
      fail "pin_access failed: $message"
    }
    return [list failed $bare $stuck]
  }
  set points {}
  foreach point [$block getAccessPoints] {
    if {[$point getBPin] != "NULL"} {
      continue
    }
    set mpin [$point getMPin]
    lassign [$point getPoint] x y
    lappend points [list [[$mpin getMaster] getName] [[$mpin getMTerm] getName] \
      [[$point getLayer] getName] $x $y]
  }
  return [list ok $points]
}

# Write the points of the pins that a run connected. where maps {master pin} to {instance tail};
# points of the pins in spare are dropped.
proc write_points {out points where {spare {}}} {
  dict for {key value} $where {
    lassign $value inst tail
    puts $out "pin [$inst getName] [join $key { }] $tail"
  }
  foreach point $points {
    lassign $point master pin layer x y
    set key [list $master $pin]
    if {$key in $spare} {
      continue
    }
    if {![dict exists $where $key]} {
      fail "a point of $master/$pin, which this run did not connect"
    }
    lassign [dict get $where $key] inst tail
    lassign [$inst getLocation] left bottom
    set box [$inst getBBox]
    set x [expr {$left + $x}]
    set y [expr {$bottom + $y}]
    # A point outside its instance would mean that points are not kept from the instance's corner
    if {$x < [$box xMin] || $x > [$box xMax] || $y < [$box yMin] || $y > [$box yMax]} {
      fail "point ($x, $y) of [$inst getName]/$pin lies outside the instance"
    }
    puts $out "point [$inst getName] $master $pin $tail $layer $x $y"
  }
}

# Run pin access on the pins in where, which are connected; the others get no points. OpenROAD keeps
# the points of a master pin for each placement class but does not tell Tcl which class a point
# belongs to, so a run connects each master pin on one instance at most. It also connects one pin
# of an instance where it can, because the search for an access pattern over all the pins of a
# cell takes seconds for each class. A pin whose run fails is taken out and tried again alone beside
# each other pin of its cell in turn, since OpenROAD finds no access pattern for some single pins
# that it accesses beside any other; it has no points if every try fails.
proc run_pins {out block where nets} {
  set lonely {}
  while 1 {
    lassign [attempt $block] status result stuck
    if {$status == "ok"} {
      write_points $out $result $where
      break
    }
    # OpenROAD names one instance of each class without a pattern, which in the block may be a
    # neighbour of the same cell and orientation
    set classes {}
    foreach name $stuck {
      set named [$block findInst $name]
      if {$named == "NULL"} {
        fail "pin_access names an unknown instance $name"
      }
      lappend classes [list [[$named getMaster] getName] [$named getOrient]]
    }
    set found 0
    dict for {key value} $where {
      lassign $key master pin
      set inst [lindex $value 0]
      if {[list [$inst getName] $pin] in $result || [$inst getName] in $stuck
          || [list $master [$inst getOrient]] in $classes} {
        lappend lonely [list $key $value]
        detach $inst $pin
        set where [dict remove $where $key]
        set found 1
      }
    }
    if {!$found} {
      fail "pin_access failed on pins that this run did not connect"
    }
  }

  dict for {other value} $where {
    detach [lindex $value 0] [lindex $other 1]
  }
  foreach entry $lonely {
    lassign $entry key value
    lassign $key master pin
    lassign $value inst tail
    set partners [lsearch -all -inline -not -exact [signal_pins [$inst getMaster]] $pin]
    if {$partners == {}} {
      set partners [list ""]
    }
    set verdict nopattern
    foreach partner $partners {
      attach $inst $pin [dict get $nets [list [$inst getName] $pin]]
      set spare {}
      if {$partner != ""} {
        attach $inst $partner [dict get $nets [list [$inst getName] $partner]]
        set spare [list [list $master $partner]]
      }
      lassign [attempt $block] status result stuck
      detach $inst $pin
      if {$partner != ""} {
        detach $inst $partner
      }
      if {$status == "ok"} {
        write_points $out $result [dict create $key $value] $spare
        set verdict ""
        break
      }
      if {[list [$inst getName] $pin] in $result} {
        set verdict noaccess
        break
      }
    }
    if {$verdict != ""} {
      puts $out "pin [$inst getName] $master $pin $tail"
      puts $out "$verdict [$inst getName] $master $pin $tail"
    }
  }
}

# Each cell alone at every site and row of one period of the track grid, in the given orientations
proc sweep {out} {
  set db [ord::get_db]
  foreach lef [setting KD_PA_LEFS] {
    if {![file readable $lef]} {
      fail "cannot read $lef"
    }
    read_lef $lef
  }
  set chip [odb::dbChip_create $db [$db getTech]]
  set block [odb::dbBlock_create $chip kd_pin_access]
  set dbu [$block getDbUnitsPerMicron]

  # Lay the tracks on a trial die to read their pitches
  $block setDieArea [odb::new_Rect 0 0 [expr {100 * $dbu}] [expr {100 * $dbu}]]
  source [setting KD_PA_TRACKS]
  set x_pitch [lindex [patterns $block Metal2 x] 0 2]
  set y_pitch [lindex [patterns $block Metal1 y] 0 2]
  foreach grid [$block getTrackGrids] {
    odb::dbTrackGrid_destroy $grid
  }

  # Placements of each cell: the site columns and rows of one period in each orientation
  set cells {}
  set slot_width 0
  set slot_height 0
  set period_x 1
  set period_y 1
  foreach name [setting KD_PA_CELLS] {
    set master [$db findMaster $name]
    if {$master == "NULL"} {
      fail "no cell $name in the LEFs"
    }
    set site [$master getSite]
    if {$site == "NULL"} {
      fail "$name has no site"
    }
    set site_width [$site getWidth]
    set row_height [$site getHeight]
    set columns [expr {[lcm $site_width $x_pitch] / $site_width}]
    set rows [expr {[lcm $row_height $y_pitch] / $row_height}]
    set period_x [lcm $period_x [lcm $site_width $x_pitch]]
    set period_y [lcm $period_y [lcm $row_height $y_pitch]]
    set slot_width [expr {max($slot_width, [$master getWidth] + $columns * $site_width + 4 * $dbu)}]
    set slot_height [expr {max($slot_height, [$master getHeight] + $rows * $row_height + 4 * $dbu)}]
    set placements {}
    foreach orient [setting KD_PA_ORIENTS] {
      for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
          lappend placements [list $orient $column $row \
            [expr {$column * $site_width}] [expr {$row * $row_height}]]
        }
      }
    }
    puts "pin_access.tcl: $name at $columns sites by $rows rows"
    lappend cells [list $master $placements]
  }

  # One instance for each pin of each cell, in a slot of its own. The slots' corners lie on whole
  # periods of every cell, so that a placement keeps its offsets to the tracks in any slot.
  set instances {}
  set nets [dict create]
  foreach cell $cells {
    lassign $cell master placements
    set pins [signal_pins $master]
    foreach pin $pins {
      set inst [odb::dbInst_create $block $master "[$master getName]_$pin"]
      foreach each $pins {
        dict set nets [list [$inst getName] $each] [odb::dbNet_create $block "[$inst getName]_$each"]
      }
      lappend instances [list $inst $pin $placements]
    }
  }
  set pitch_x [expr {($slot_width + $period_x - 1) / $period_x * $period_x}]
  set pitch_y [expr {($slot_height + $period_y - 1) / $period_y * $period_y}]
  set across [expr {int(ceil(sqrt([llength $instances])))}]
  $block setDieArea [odb::new_Rect 0 0 [expr {$across * $pitch_x}] [expr {$across * $pitch_y}]]
  source [setting KD_PA_TRACKS]
  set_routing_layers -signal [setting KD_PA_LAYERS]
  write_grids $out $block

  # Run r puts the instance of a cell's pin q at placement r + q, so that no two pins of a cell
  # share a placement class
  set runs 0
  foreach entry $instances {
    set runs [expr {max($runs, [llength [lindex $entry 2]])}]
  }
  for {set run 0} {$run < $runs} {incr run} {
    set where [dict create]
    set slot 0
    set last ""
    foreach entry $instances {
      lassign $entry inst pin placements
      set master [[$inst getMaster] getName]
      if {$master != $last} {
        set index 0
        set last $master
      }
      set count [llength $placements]
      if {$run < $count} {
        lassign [lindex $placements [expr {($run + $index) % $count}]] orient column row x y
        $inst setOrient $orient
        $inst setLocation [expr {$slot % $across * $pitch_x + $x}] [expr {$slot / $across * $pitch_y + $y}]
        $inst setPlacementStatus PLACED
        attach $inst $pin [dict get $nets [list [$inst getName] $pin]]
        dict set where [list $master $pin] [list $inst "$orient $column $row"]
      } else {
        detach $inst $pin
      }
      incr index
      incr slot
    }
    run_pins $out $block $where $nets
    puts "pin_access.tcl: run [expr {$run + 1}] of $runs"
  }
}

# The placed block on its own tracks
proc block {out} {
  set odb [setting KD_PA_ODB]
  if {![file readable $odb]} {
    fail "cannot read $odb"
  }
  read_db $odb
  set block [ord::get_db_block]
  if {$block == "NULL"} {
    fail "$odb holds no block"
  }
  set_routing_layers -signal [setting KD_PA_LAYERS]
  write_grids $out $block

  # Take out the signal routing and the cells without signal pins, since the flow ran pin access
  # after placement, before the fill cells went in
  foreach net [$block getNets] {
    if {![$net isSpecial] && [$net getWire] != "NULL"} {
      odb::dbWire_destroy [$net getWire]
    }
  }
  foreach inst [$block getInsts] {
    if {[signal_pins [$inst getMaster]] == {}} {
      odb::dbInst_destroy $inst
    }
  }

  # Take every signal pin off its net until its run; an unconnected pin gets a net of its own. The
  # flow's dont_touch marks would forbid it and go with this copy.
  foreach net [$block getNets] {
    $net setDoNotTouch 0
  }
  set members [dict create]
  set nets [dict create]
  foreach inst [$block getInsts] {
    foreach pin [signal_pins [$inst getMaster]] {
      set iterm [$inst findITerm $pin]
      set net [$iterm getNet]
      if {$net == "NULL"} {
        set net [odb::dbNet_create $block "kd_pin_access_[$inst getName]_$pin"]
      } else {
        $iterm disconnect
      }
      dict set nets [list [$inst getName] $pin] $net
    }
    dict lappend members [[$inst getMaster] getName] $inst
  }

  # Run r connects pin r + t of a cell's instance t, so that each master pin is on one instance
  set runs 0
  dict for {master insts} $members {
    set size [expr {max([llength $insts], [llength [signal_pins [[lindex $insts 0] getMaster]]])}]
    set runs [expr {max($runs, $size)}]
  }
  for {set run 0} {$run < $runs} {incr run} {
    set where [dict create]
    dict for {master insts} $members {
      set pins [signal_pins [[lindex $insts 0] getMaster]]
      set size [expr {max([llength $insts], [llength $pins])}]
      set t 0
      foreach inst $insts {
        set index [expr {($run + $t) % $size}]
        incr t
        if {$run >= $size || $index >= [llength $pins]} {
          continue
        }
        set pin [lindex $pins $index]
        attach $inst $pin [dict get $nets [list [$inst getName] $pin]]
        dict set where [list $master $pin] [list $inst "[$inst getOrient] - -"]
      }
    }
    run_pins $out $block $where $nets
    puts "pin_access.tcl: run [expr {$run + 1}] of $runs"
  }
}

set mode [setting KD_PA_MODE]
set report [setting KD_PA_REPORT]
set_thread_count [setting KD_PA_THREADS]
set out [open $report.part w]
puts $out "keldyn pin access $mode"
if {$mode == "sweep"} {
  sweep $out
} elseif {$mode == "block"} {
  block $out
} else {
  fail "unknown mode $mode"
}
puts $out "end"
close $out
file rename -force $report.part $report
