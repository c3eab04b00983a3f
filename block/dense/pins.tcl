# every placed instance, and the Metal1 shapes of its signal pins in the master's own coordinates, from ODB in um
if { ![info exists ::env(ODB)] || ![info exists ::env(OUT)] } {
  puts stderr "pins.tcl: ODB and OUT must be set"
  exit 1
}
read_db $::env(ODB)
set block [ord::get_db_block]
set dbu [expr { double([$block getDbUnitsPerMicron]) }]
set out [open $::env(OUT) w]

foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set origin [$inst getLocation]
  puts $out [format "inst %s %s %s %.4f %.4f %.4f %.4f" [$inst getName] [$master getName] [$inst getOrient] \
    [expr { [lindex $origin 0] / $dbu }] [expr { [lindex $origin 1] / $dbu }] \
    [expr { [$master getWidth] / $dbu }] [expr { [$master getHeight] / $dbu }]]
  foreach iterm [$inst getITerms] {
    set mterm [$iterm getMTerm]
    if { [$mterm getSigType] in {POWER GROUND} } {
      continue
    }
    set net [$iterm getNet]
    set name [expr { $net eq "NULL" ? "-" : [$net getName] }]
    foreach mpin [$mterm getMPins] {
      foreach box [$mpin getGeometry] {
        set layer [$box getTechLayer]
        if { $layer eq "NULL" } {
          continue
        }
        puts $out [format "pin %s %s %s %s %.4f %.4f %.4f %.4f" [$inst getName] [$mterm getName] $name \
          [$layer getName] [expr { [$box xMin] / $dbu }] [expr { [$box yMin] / $dbu }] \
          [expr { [$box xMax] / $dbu }] [expr { [$box yMax] / $dbu }]]
      }
    }
  }
}
close $out
