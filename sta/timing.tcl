set design $env(DD_DESIGN)
set library_dir $env(DD_LIBRARY_DIR)
set netlist $env(DD_NETLIST)
set out_dir $env(DD_OUT_DIR)
set constraints_dir $env(DD_CONSTRAINTS_DIR)

proc fail {message} {
  puts stderr "sta: $message"
  exit 1
}

# Timing through the asynchronous clear and preset arcs is off by default; the reset paths need it.
set sta_preset_clear_arcs_enabled 1
set sta_recovery_removal_checks_enabled 1

# DESIGN
set libraries [lsort [glob -nocomplain -directory $library_dir *.lib]]
if {[llength $libraries] == 0} { fail "no Liberty files in $library_dir" }
foreach library $libraries { read_liberty $library }
read_verilog $netlist
link_design $design

# CONSTRAINTS
source [file join $constraints_dir conditions.sdc]
source [file join $constraints_dir $design.sdc]
check_setup -verbose

# REPORTS
# A register input without a setup or recovery table is no endpoint of its own, so a second report
# names every register input but the clock and takes its paths unconstrained.
file mkdir $out_dir
set base [file join $out_dir $design]
set count 1000
set clock_pins [lmap pin [all_registers -clock_pins] {get_full_name $pin}]
set register_pins {}
foreach pin [get_pins -quiet -of_objects [all_registers -cells] -filter "direction == input"] {
  if {[lsearch -exact $clock_pins [get_full_name $pin]] < 0} { lappend register_pins $pin }
}
foreach {format file} [list end $base.end.rpt full_clock_expanded $base.paths.rpt] {
  report_checks -path_delay max -group_path_count $count -endpoint_path_count $count -format $format \
    -digits 6 > $file
  if {[llength $register_pins] > 0} {
    report_checks -path_delay max -unconstrained -to $register_pins -group_path_count $count \
      -endpoint_path_count $count -format $format -digits 6 >> $file
  }
}
report_check_types -recovery -removal -verbose > $base.recovery.rpt
set stream [open $base.end.rpt]
puts [read $stream]
close $stream

# PATH TABLE
# Each path runs from its first edge line (the launching clock or input port), or from the latch D pin
# after "time given to startpoint", to its last edge line before "data arrival time".
proc read_paths {report} {
  set stream [open $report r]
  set paths {}
  set blocks 0
  set group ""
  set in_data 0
  set edges {}
  while {[gets $stream line] >= 0} {
    if {[regexp {^Startpoint: } $line]} {
      incr blocks
      set group ""
      set in_data 1
      set edges {}
    } elseif {[regexp {^Path Group: (\S+)} $line -> name]} {
      set group $name
    } elseif {$in_data && [regexp {time given to startpoint} $line]} {
      set edges {}
    } elseif {$in_data && [regexp {^\s*-?[0-9.]+\s+(-?[0-9.]+)\s+([\^v])\s+(\S+)\s+\(.*\)\s*$} $line -> time edge pin]} {
      lappend edges [list $pin [expr {$edge eq "^" ? "rise" : "fall"}] $time]
    } elseif {$in_data && [regexp {data arrival time} $line]} {
      set in_data 0
      if {$group eq "" || [llength $edges] == 0} {
        close $stream
        fail "$report: a path without a group or edge lines"
      }
      lappend paths [list $group [lindex $edges 0] [lindex $edges end]]
    }
  }
  close $stream
  if {$blocks != [llength $paths]} { fail "$report: $blocks paths start but [llength $paths] reach their arrival" }
  return $paths
}

set rows [dict create]
foreach path [read_paths $base.paths.rpt] {
  lassign $path group start end
  lassign $start start_pin start_edge start_time
  lassign $end end_pin end_edge end_time
  set arrival [expr {$end_time - $start_time}]
  set key [list $start_pin $start_edge $end_pin $end_edge]
  if {[dict exists $rows $key] && [lindex [dict get $rows $key] 3] >= $arrival} continue
  dict set rows $key [list $group $start_time $end_time $arrival]
}
if {[dict size $rows] == 0} { fail "$design: no timed path" }

set stream [open $base.paths.csv w]
puts $stream "group,start_pin,start_edge,start_time_ns,end_pin,end_edge,end_time_ns,arrival_ns"
dict for {key times} $rows {
  lassign $key start_pin start_edge end_pin end_edge
  lassign $times group start_time end_time arrival
  puts $stream [format "%s,%s,%s,%.6f,%s,%s,%.6f,%.6f" $group $start_pin $start_edge $start_time \
    $end_pin $end_edge $end_time $arrival]
}
close $stream

# CONDITIONS
set stream [open $base.conditions.csv w]
puts $stream "port,direction,transition_ns,load_pf"
foreach port [all_inputs] { puts $stream "[get_full_name $port],input,$input_transition,0" }
foreach port [all_outputs] { puts $stream "[get_full_name $port],output,0,$output_load" }
close $stream

# CLOCKS
set stream [open $base.clocks.csv w]
puts $stream "clock,port,period_ns,rise_ns,fall_ns"
foreach clock [all_clocks] {
  lassign [$clock waveform] rise fall
  foreach source [get_property $clock sources] {
    puts $stream [format "%s,%s,%.6f,%.6f,%.6f" [get_name $clock] [get_full_name $source] \
      [get_property $clock period] [expr {$rise * 1e9}] [expr {$fall * 1e9}]]
  }
}
close $stream

# SDF
write_sdf -digits 6 -no_timestamp $base.sdf
puts "sta: $design: [dict size $rows] path ends -> $base.paths.csv, $base.sdf"
