set results $::env(TILVOX_RESULTS)
set reports $::env(TILVOX_REPORTS)
set check   $::env(TILVOX_CHECK)

proc figure {name value} {
  puts "FIGURE $name $value"
}

# LAYOUT
# DRC, antennas and routing of 6_final.odb, with no Liberty loaded.
if { $check eq "layout" } {
  read_db $results/6_final.odb
  set block [ord::get_db_block]

  set drc_file $reports/final_drc.rpt
  file delete $drc_file
  drt::check_drc -output_file $drc_file
  if { ![file exists $drc_file] } {
    error "check_drc wrote no $drc_file"
  }
  set handle [open $drc_file r]
  set drc 0
  foreach line [split [read $handle] \n] {
    if { [string match "violation type:*" [string trim $line]] } {
      incr drc
    }
  }
  close $handle
  set category [$block findMarkerCategory DRC]
  set markers [expr { $category eq "NULL" ? 0 : [$category getMarkerCount] }]
  if { $markers != $drc } {
    error "check_drc left $markers markers but $drc violations in $drc_file"
  }
  figure drc_violations $drc

  figure antenna_violations [check_antennas -report_file $reports/final_antennas.rpt]

  # A signal net with two or more pins and no wire is unrouted.
  set unrouted 0
  foreach net [$block getNets] {
    if { [$net getSigType] ne "SIGNAL" } {
      continue
    }
    set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
    if { $pins >= 2 && [$net getWire] eq "NULL" } {
      incr unrouted
    }
  }
  figure unrouted_nets $unrouted

  set cells 0
  set instances 0
  foreach inst [$block getInsts] {
    incr instances
    set master [[$inst getMaster] getName]
    if { ![regexp {__(fill|decap|tapvpwrvgnd)_} $master] } {
      incr cells
    }
  }
  figure instances $instances
  figure cell_count $cells

  set core [$block getCoreArea]
  set dbu [$block getDbUnitsPerMicron]
  figure core_area_um2 [expr { double([$core dx]) * [$core dy] / ($dbu * $dbu) }]
  set die [$block getDieArea]
  figure die_area_um2 [expr { double([$die dx]) * [$die dy] / ($dbu * $dbu) }]
  exit
}

# TIMING
# One corner's Liberty alone, the flow's SPEF and the source SDC.
read_liberty $::env(TILVOX_LIB)
read_db $results/6_final.odb
read_spef $results/6_final.spef
read_sdc $::env(TILVOX_SDC)
set_propagated_clock [all_clocks]

# Every endpoint must be constrained, or the slacks below would leave paths out.
set setup_file $reports/final_check_setup_$check.rpt
check_setup -verbose > $setup_file
if { [file size $setup_file] > 0 } {
  error "check_setup reported problems, see $setup_file"
}

report_checks -path_delay max -format full_clock_expanded -digits 4 > $reports/final_setup_$check.rpt
report_checks -path_delay min -format full_clock_expanded -digits 4 > $reports/final_hold_$check.rpt

# The violation counts crash in CheckFanouts unless a check report has run
# first in the session, so the report comes ahead of them.
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/final_electrical_$check.rpt

figure setup_ns [worst_slack -max]
figure hold_ns [worst_slack -min]
figure slew_violations [sta::max_slew_violation_count]
figure capacitance_violations [sta::max_capacitance_violation_count]
figure fanout_violations [sta::max_fanout_violation_count]
