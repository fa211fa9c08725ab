# Shifter column placement

# The column sits clear of the kit's VSS stripes on TopMetal1, so that no VSS via stack from
# Metal1 to TopMetal1 passes a VDDH strap. Rows alternate R0 and MX from the bottom, so an R0
# row and the MX row below it share a VSS line.
set column_sites 84
set placements {
  shift_1 7
  shift_0 8
  bank_0 11
  shift_2 12
  shift_3 16
}

set block [ord::get_db_block]
set rows [lsort -command {apply {{a b} {expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}}}} \
  [$block getRows]]
set site_width [[[lindex $rows 0] getSite] getWidth]

# Place and hold each cell of the column
foreach {name index} $placements {
  set row [lindex $rows $index]
  set inst [$block findInst $name]
  if { $inst == "NULL" } {
    error "no instance $name to place in the shifter column"
  }
  lassign [$row getOrigin] row_x row_y
  set x [expr { $row_x + $column_sites * $site_width }]
  $inst setOrient [$row getOrient]
  $inst setLocation $x $row_y
  $inst setPlacementStatus FIRM
  puts "placed $name in [$row getName] at $x $row_y [$row getOrient]"
}

# Hold the 3.3 V nets, so that no repair step puts a core buffer on them
set high_nets [get_nets {y[*] rst_n_hv iso_n_hv}]
if { [llength $high_nets] != 6 } {
  error "expected the four outputs, the reset and the isolation input as 3.3 V nets, found [llength $high_nets]"
}
set_dont_touch $high_nets
puts "held [llength $high_nets] nets at 3.3 V don't-touch"
