proc fail { message } {
  puts stderr "report: $message"
  exit 1
}

proc input { name } {
  if { ![info exists ::env($name)] || [string trim $::env($name)] eq "" } {
    fail "$name is not set"
  }
  return [string trim $::env($name)]
}

proc readable { path } {
  if { ![file isfile $path] || ![file readable $path] } {
    fail "cannot read $path"
  }
  return $path
}

proc attempt { what script } {
  if { [catch { uplevel 1 $script } message] } {
    fail "$what: $message"
  }
}

# inputs
set odb [readable [input ODB]]
set sdc [readable [input SDC]]
set spef [readable [input SPEF]]
# one corner of one library a report
set libs [input LIBS]
if { [llength $libs] != 1 } {
  fail "LIBS must name one Liberty file, not [llength $libs]"
}
set lib [readable [lindex $libs 0]]
# transitions of each input a clock period: a plain decimal from 0 to 1, as an input launched once a period
set activity [input ACTIVITY]
if { ![regexp {^([01](\.[0-9]*)?|\.[0-9]+)$} $activity] || $activity > 1 } {
  fail "ACTIVITY must be a decimal number from 0 to 1, not $activity"
}
set out [input OUT]

# design, corner and parasitics
attempt "read_db $odb" { read_db $odb }
set block [ord::get_db_block]
if { $block eq "NULL" || $block eq "" } {
  fail "$odb holds no block"
}
attempt "read_liberty $lib" { read_liberty $lib }
attempt "read_sdc $sdc" { read_sdc $sdc }
attempt "read_spef $spef" { read_spef $spef }

# every placed cell other than fill and taps needs a Liberty cell
set cell_area 0
set instances 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master isFiller] || [$master getType] in {CORE_WELLTAP ENDCAP ENDCAP_PRE ENDCAP_POST} } {
    continue
  }
  set cell [get_cells -quiet [$inst getName]]
  if { $cell eq "" || [get_property $cell liberty_cell] eq "NULL" } {
    fail "[$inst getName] ([$master getName]) has no cell in $lib"
  }
  set cell_area [expr { $cell_area + [$master getWidth] * [$master getHeight] }]
  incr instances
}
if { $instances == 0 } {
  fail "$odb holds no cells"
}

# every driven net needs parasitics; an output pin without a net (the unused side of a tie cell) has none
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
set unannotated {}
set counted 0
foreach line [split $annotation "\n"] {
  if { [regexp {^Found (\d+) (partially )?unannotated drivers\.$} $line -> count partial] } {
    if { $partial ne "" && $count > 0 } {
      fail "$count drivers are partially annotated in $spef"
    }
    if { $partial eq "" } {
      set counted $count
    }
  } elseif { [regexp {^\s+(\S+)$} $line -> name] } {
    lappend unannotated $name
  } elseif { [string trim $line] ne "" } {
    fail "unparsed line of report_parasitic_annotation: $line"
  }
}
if { [llength $unannotated] < $counted } {
  fail "report_parasitic_annotation found $counted unannotated drivers and listed [llength $unannotated]"
}
foreach name $unannotated {
  set inst [$block findInst [file dirname $name]]
  if { $inst eq "NULL" } {
    fail "$name drives a net without parasitics in $spef"
  }
  set term [$inst findITerm [file tail $name]]
  if { $term eq "NULL" || [$term getNet] ne "NULL" } {
    fail "$name drives a net without parasitics in $spef"
  }
}

# input activity per period of the fastest clock
set clocks [all_clocks]
if { [llength $clocks] == 0 } {
  fail "$sdc defines no clock"
}
set period ""
foreach clock $clocks {
  set clock_period [get_property $clock period]
  if { $period eq "" || $clock_period < $period } {
    set period $clock_period
    set clock_name [get_full_name $clock]
  }
}
attempt "set_power_activity" { set_power_activity -input -activity $activity -duty 0.5 }

# worst path from an input to an output
set time_scale [expr { [sta::unit_scale time] / 1e-9 }]
set ends [find_timing_paths -path_delay max -group_path_count 100000 -endpoint_path_count 1]
if { [llength $ends] == 0 } {
  fail "no path from an input to an output"
}
set worst ""
foreach end $ends {
  set points [get_property $end points]
  set start [lindex $points 0]
  set finish [lindex $points end]
  set delay [expr { ([get_property $finish arrival] - [get_property $start arrival]) * $time_scale }]
  if { $worst eq "" || $delay > $worst_delay } {
    set worst $end
    set worst_delay $delay
  }
}
set start_pin [get_property $worst startpoint]
set end_pin [get_property $worst endpoint]
if { ![$start_pin is_top_level_port] || [get_property $start_pin direction] ne "input" } {
  fail "worst path starts at [get_full_name $start_pin], not at an input"
}
if { ![$end_pin is_top_level_port] || [get_property $end_pin direction] ne "output" } {
  fail "worst path ends at [get_full_name $end_pin], not at an output"
}

# path ends do not outlive the power analysis, so the path is kept as text
set path {}
foreach point [get_property $worst points] {
  set pin [get_property $point pin]
  if { [$pin is_top_level_port] } {
    set master port
  } else {
    set master [get_property [get_cells -of_objects $pin] ref_name]
  }
  lappend path "[get_full_name $pin] $master [format %.4f [expr { [get_property $point arrival] * $time_scale }]]"
}
set start_name [get_full_name $start_pin]
set end_name [get_full_name $end_pin]

# outputs without a timed path, such as tied constants
set ended {}
foreach end $ends {
  lappend ended [get_full_name [get_property $end endpoint]]
}
set untimed {}
foreach port [all_outputs] {
  if { [get_full_name $port] ni $ended } {
    lappend untimed [get_full_name $port]
  }
}

# power
set power [sta::design_power [sta::cmd_scene]]
if { [llength $power] != 24 } {
  fail "design_power returned [llength $power] values, not 24"
}
lassign $power internal switching leakage total
if { $total <= 0 } {
  fail "total power is $total"
}

# figures
set dbu [$block getDbUnitsPerMicron]
set die [$block getDieArea]
set core [$block getCoreArea]
set lines {}
lappend lines "design [$block getName]"
lappend lines "liberty $lib"
lappend lines "clock $clock_name [format %.4f [expr { $period * $time_scale }]] ns"
lappend lines "activity $activity"
lappend lines "die [format %.3f [expr { double([$die dx]) / $dbu }]] [format %.3f [expr { double([$die dy]) / $dbu }]] um"
lappend lines "core [format %.3f [expr { double([$core dx]) / $dbu }]] [format %.3f [expr { double([$core dy]) / $dbu }]] um"
lappend lines "cell_area [format %.3f [expr { double($cell_area) / $dbu / $dbu }]] um2"
lappend lines "instances $instances"
lappend lines "worst_start $start_name"
lappend lines "worst_end $end_name"
lappend lines "worst_delay [format %.4f $worst_delay] ns"
foreach point $path {
  lappend lines "path $point"
}
lappend lines [string trim "untimed_outputs [llength $untimed] [join $untimed " "]"]
lappend lines "power_internal [format %.4e $internal] W"
lappend lines "power_switching [format %.4e $switching] W"
lappend lines "power_leakage [format %.4e $leakage] W"
lappend lines "power_total [format %.4e $total] W"

set text "[join $lines \n]\n"
puts -nonewline $text
attempt "write $out" {
  set channel [open $out w]
  puts -nonewline $channel $text
  close $channel
}
