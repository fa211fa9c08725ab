# VDDH supply of the shifter column

# Write the VDDH grid as special wires through OpenDB, after the kit's grid: a Metal3 stripe
# on each VSS line that carries a shifter strap, and one Metal4 riser that joins them and
# leaves the die at its top edge as the VDDH pin. The stripes stay within the column, because
# a VSS via stack from Metal1 to TopMetal1 cannot pass a strap.
set block [ord::get_db_block]
set tech [ord::get_db_tech]
set metal3 [$tech findLayer Metal3]
set metal4 [$tech findLayer Metal4]
set via3 [$tech findLayer Via3]
set die [$block getDieArea]

# Connect the shifters' VDDH pins to a supply net
set net [$block findNet VDDH]
if { $net == "NULL" } {
  set net [odb::dbNet_create $block VDDH]
}
$net setSpecial
$net setSigType POWER
add_global_connection -net VDDH -pin_pattern {^VDDH$} -power
global_connect

# Find the straps of the placed shifters
set straps {}
foreach inst [$block getInsts] {
  if { [lsearch -exact {di_lsup_x1 di_lsup_x2} [[$inst getMaster] getName]] < 0 } {
    continue
  }
  foreach iterm [$inst getITerms] {
    if { [[$iterm getMTerm] getName] != "VDDH" } {
      continue
    }
    set box [$iterm getBBox]
    lappend straps [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
  }
}
if { [llength $straps] == 0 } {
  error "no up-shifter VDDH strap to feed"
}

# Check the column has one left edge; an x2 shifter reaches further right than an x1
set left [lindex $straps 0 0]
set right [lindex $straps 0 2]
foreach strap $straps {
  if { [lindex $strap 0] != $left } {
    error "shifter straps do not line up in one column: $straps"
  }
  set right [expr { min($right, [lindex $strap 2]) }]
}

# Draw the Metal3 stripes on the strap lines and the Metal4 riser
set swire [odb::dbSWire_create $net ROUTED]
set lines [lsort -unique -integer [lmap strap $straps {expr { ([lindex $strap 1] + [lindex $strap 3]) / 2 }}]]
set half_strap [expr { ([lindex $straps 0 3] - [lindex $straps 0 1]) / 2 }]
foreach y $lines {
  set line_right $right
  foreach strap $straps {
    if { ([lindex $strap 1] + [lindex $strap 3]) / 2 == $y } {
      set line_right [expr { max($line_right, [lindex $strap 2]) }]
    }
  }
  odb::dbSBox_create $swire $metal3 $left [expr { $y - $half_strap }] $line_right [expr { $y + $half_strap }] STRIPE
}
set centre [expr { ($left + $right) / 2 }]
set riser_half 500
set riser_bottom [expr { [lindex $lines 0] - $half_strap }]
odb::dbSBox_create $swire $metal4 [expr { $centre - $riser_half }] $riser_bottom \
  [expr { $centre + $riser_half }] [$die yMax] STRIPE

# Join each stripe to the riser with two Via3 cuts
set via [odb::dbVia_create $block vddh_via3]
foreach offset {-205 205} {
  odb::dbBox_create $via $via3 [expr { $offset - 95 }] -95 [expr { $offset + 95 }] 95
}
odb::dbBox_create $via $metal3 -350 -145 350 145
odb::dbBox_create $via $metal4 -350 -145 350 145
foreach y $lines {
  odb::dbSBox_create $swire $via $centre $y STRIPE
}

# Make the riser's top end the block pin
set bterm [$block findBTerm VDDH]
if { $bterm == "NULL" } {
  set bterm [odb::dbBTerm_create $net VDDH]
}
$bterm setIoType INOUT
$bterm setSigType POWER
set bpin [odb::dbBPin_create $bterm]
odb::dbBox_create $bpin $metal4 [expr { $centre - $riser_half }] [expr { [$die yMax] - 1000 }] \
  [expr { $centre + $riser_half }] [$die yMax]
$bpin setPlacementStatus FIRM
puts "VDDH: [llength $lines] Metal3 stripes on y = $lines, Metal4 riser at x = $centre"
