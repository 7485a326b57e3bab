# Route check and cell count of the routed mdll_ctrl

foreach name {MDLL_ODB MDLL_REPORT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "layout: $name is not set"
    exit 2
  }
}
read_db $::env(MDLL_ODB)
set block [ord::get_db_block]

# Check spacing and shorts afresh with the router's own rules
drt::check_drc -output_file $::env(MDLL_REPORT) -marker_name mdll_check
set category [$block findMarkerCategory mdll_check]
if {$category eq "NULL"} {
  set markers 0
} else {
  set markers [$category getMarkerCount]
}

# Count antenna faults and signal nets with no wire
set antennas [check_antennas]
set unrouted 0
foreach net [$block getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} { incr unrouted }
}

# Count the cells that carry logic, and their area
set logic 0
set area 0
set instances 0
foreach inst [$block getInsts] {
  incr instances
  set master [$inst getMaster]
  if {[$master isFiller] || [$master getType] in {CORE_WELLTAP CORE_SPACER ENDCAP}} continue
  if {[string match TAPCELL* [$master getName]] || [string match DECAP* [$master getName]]} continue
  incr logic
  set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set unit [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
set die [$block getDieArea]

puts "layout: drc_markers = $markers"
puts "layout: antenna_nets = $antennas"
puts "layout: unrouted_nets = $unrouted"
puts "layout: instances = $instances"
puts "layout: logic_cells = $logic"
puts [format "layout: cell_area_um2 = %.3f" [expr {double($area) / $unit / $unit}]]
puts [format "layout: core_area_um2 = %.3f" [expr {double([$core dx]) * [$core dy] / $unit / $unit}]]
puts [format "layout: die_area_um2 = %.3f" [expr {double([$die dx]) * [$die dy] / $unit / $unit}]]
