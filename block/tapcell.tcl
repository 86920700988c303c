# tap columns of every ombra_dh row, from the project's rule in ombra/block/taps.py
set block [ord::get_db_block]
set master [[ord::get_db] findMaster BIASTAP]
if { $master == "NULL" } {
  utl::error ORD 9001 "BIASTAP is not among the masters"
}

# only the double rows hold cells; the kit's rows served to align them with its rail pattern
foreach row [$block getRows] {
  if { [[$row getSite] getName] != "ombra_dh" } {
    odb::dbRow_destroy $row
  }
}

set count 0
foreach row [$block getRows] {
  if { [[$row getSite] getName] != "ombra_dh" } {
    continue
  }
  set origin [$row getOrigin]
  set pitch [$row getSpacing]
  set starts [exec $::env(OMBRA_PYTHON) -m ombra.block.taps [$row getSiteCount]]
  foreach start $starts {
    set inst [odb::dbInst_create $block $master "TAP_[incr count]"]
    $inst setOrient [$row getOrient]
    $inst setLocation [expr { [lindex $origin 0] + $start * $pitch }] [lindex $origin 1]
    $inst setPlacementStatus FIRM
  }
}
puts "placed $count BIASTAP columns"
