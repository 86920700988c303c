# every signal pin of every placed cell, with its box in um and whether its net was routed
read_db $::env(ODB)
set block [ord::get_db_block]
set scale [expr { double([$block getDbUnitsPerMicron]) }]
set out [open $::env(PINS) w]
puts $out "instance,pin,net,routed,x0,y0,x1,y1"
foreach inst [$block getInsts] {
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if { $net == "NULL" || [$net getSigType] != "SIGNAL" } {
      continue
    }
    set box [$iterm getBBox]
    set routed [expr { [$net getWire] != "NULL" }]
    puts $out [format "%s,%s,%s,%d,%.3f,%.3f,%.3f,%.3f" [$inst getName] \
      [[$iterm getMTerm] getName] [$net getName] $routed [expr { [$box xMin] / $scale }] \
      [expr { [$box yMin] / $scale }] [expr { [$box xMax] / $scale }] [expr { [$box yMax] / $scale }]]
  }
}
close $out
exit
