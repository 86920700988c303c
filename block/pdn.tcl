# supplies and the two well nets
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
add_global_connection -net {VNW} -pin_pattern {^VNW$} -power
add_global_connection -net {VPW} -pin_pattern {^VPW$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS} -secondary_power {VNW VPW}

# a Metal4 and Metal5 ring outside the rows carries the block pins; every rail and strap
# rises to it only beyond the row ends, because a via stack over a cell would meet its pins
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4 Metal5}
add_pdn_ring -grid {grid} -layers {Metal5 Metal4} -widths {1.0} -spacings {0.6} \
  -core_offsets {1.2} -nets {VDD VSS VNW VPW}

# 0.28 um Metal1 rails on the rows' VSS and VDD lines
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.28} -pitch {7.56} -offset {0} -nets {VSS} \
  -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.28} -pitch {7.56} -offset {3.78} -nets {VDD} \
  -extend_to_core_ring

# Metal3 bias straps along every row, over the taps' bars at tracks 2 and 16 (VPW) and 7 and 11
# (VNW); the rows alternate R0 and MX and the bars are symmetric about the row centre, so one
# pitch serves every row
add_pdn_stripe -grid {grid} -layer {Metal3} -width {0.20} -pitch {7.56} -offset {0.84} -nets {VPW} \
  -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {Metal3} -width {0.20} -pitch {7.56} -offset {6.72} -nets {VPW} \
  -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {Metal3} -width {0.20} -pitch {7.56} -offset {2.94} -nets {VNW} \
  -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {Metal3} -width {0.20} -pitch {7.56} -offset {4.62} -nets {VNW} \
  -extend_to_core_ring

add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
add_pdn_connect -grid {grid} -layers {Metal3 Metal4}
add_pdn_connect -grid {grid} -layers {Metal4 Metal5}
