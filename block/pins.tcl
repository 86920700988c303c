# every shape of every signal pin of every placed cell, with the cell's master, and of every signal
# port of the block, and the wire and via shapes along the routed paths of the signal nets, with
# its layer and box in um; ombra/block/pinaccess.py decides which pins their net's wiring reaches
read_db $::env(ODB)
set block [ord::get_db_block]
set scale [expr { double([$block getDbUnitsPerMicron]) }]
set out [open $::env(PINS) w]
puts $out "kind,instance,master,pin,net,layer,x0,y0,x1,y1"

proc row { kind instance master pin net layer x0 y0 x1 y1 } {
  global out scale
  puts $out [format "%s,%s,%s,%s,%s,%s,%.3f,%.3f,%.3f,%.3f" $kind $instance $master $pin $net \
    $layer [expr { $x0 / $scale }] [expr { $y0 / $scale }] [expr { $x1 / $scale }] \
    [expr { $y1 / $scale }]]
}

# pin shapes
set pins 0
foreach inst [$block getInsts] {
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if { $net == "NULL" || [$net getSigType] != "SIGNAL" } {
      continue
    }
    set shapes [$iterm getGeometries]
    if { [llength $shapes] == 0 } {
      utl::error ORD 9002 "[$inst getName]/[[$iterm getMTerm] getName] has no pin shape"
    }
    foreach shape $shapes {
      lassign $shape layer box
      row pin [$inst getName] [[$inst getMaster] getName] [[$iterm getMTerm] getName] \
        [$net getName] [$layer getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]
    }
    incr pins
  }
}

# port shapes
set ports 0
foreach bterm [$block getBTerms] {
  set net [$bterm getNet]
  if { $net == "NULL" || [$net getSigType] != "SIGNAL" } {
    continue
  }
  set boxes 0
  foreach bpin [$bterm getBPins] {
    foreach box [$bpin getBoxes] {
      row port "" "" [$bterm getName] [$net getName] [[$box getTechLayer] getName] \
        [$box xMin] [$box yMin] [$box xMax] [$box yMax]
      incr boxes
    }
  }
  if { $boxes == 0 } {
    utl::error ORD 9003 "port [$bterm getName] has no pin shape"
  }
  incr ports
}

# wire and via shapes; a via's boxes are given on each of its layers, placed at its origin.
# the path iterator does not return the router's patch rectangles (RECT in the routed DEF),
# so they are not written; leaving one out can leave a net open in the count, never join one
set path [odb::dbWirePath]
set item [odb::dbWirePathShape]
set shapes 0
foreach net [$block getNets] {
  set wire [$net getWire]
  if { [$net getSigType] != "SIGNAL" || $wire == "NULL" } {
    continue
  }
  set walk [odb::dbWirePathItr]
  $walk begin $wire
  while { [$walk getNextPath $path] } {
    while { [$walk getNextShape $item] } {
      set shape [$item cget -shape]
      incr shapes
      if { ![$shape isVia] } {
        row wire "" "" "" [$net getName] [[$shape getTechLayer] getName] \
          [$shape xMin] [$shape yMin] [$shape xMax] [$shape yMax]
        continue
      }
      set via [$shape getTechVia]
      if { $via == "NULL" } {
        set via [$shape getVia]
      }
      lassign [$shape getViaXY] x y
      foreach box [$via getBoxes] {
        row via "" "" "" [$net getName] [[$box getTechLayer] getName] [expr { $x + [$box xMin] }] \
          [expr { $y + [$box yMin] }] [expr { $x + [$box xMax] }] [expr { $y + [$box yMax] }]
      }
    }
  }
}
close $out
puts "pin table: $pins signal pins, $ports signal ports, $shapes wire and via shapes"
exit
