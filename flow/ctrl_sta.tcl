# Timing of the routed controller at one corner, or its power from a VCD (CTRL_MODE)
foreach name {CTRL_ODB CTRL_SPEF CTRL_SDC CTRL_LIB CTRL_MODE} {
  if {![info exists ::env($name)]} { error "$name is not set" }
}

read_db $::env(CTRL_ODB)
read_liberty $::env(CTRL_LIB)
read_sdc $::env(CTRL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(CTRL_SPEF)

proc pin_arrival {pin min_max edges} {
  set values {}
  foreach edge $edges {
    set value [get_property $pin arrival_${min_max}_$edge]
    if {$value ne "" && abs($value) < 1e20} { lappend values $value }
  }
  if {$values eq ""} { error "no arrival at [get_full_name $pin]" }
  return [tcl::mathfunc::$min_max {*}$values]
}

# Pump gate: latch output against the gate's own clock, for every pump output. gate_enables
# comes from the SDC.
proc pump_gate_margins {ports} {
  set setup 1e30
  set hold 1e30
  foreach port $ports {
    set enable [gate_enables $port]
    set gate [get_cells -of_objects $enable]
    set clock [get_pins -of_objects $gate -filter "direction==input"]
    set clock [lsearch -all -inline -not $clock $enable]
    if {[llength $clock] != 1} { error "pump gate of $port has no single clock input" }

    # The gate's clock is the low phase, so it rises after the falling edge and falls after the
    # rising edge that opens the latch.
    set opens [pin_arrival $clock min rise]
    set closes [pin_arrival $clock max fall]
    set period [get_property [get_clocks launch] period]
    if {$opens < $period / 4 || $closes > $period / 4} {
      error "pump gate of $port is not clocked by the low phase"
    }
    set gate_setup [expr {$opens - [pin_arrival $enable max {rise fall}]}]
    set gate_hold [expr {[pin_arrival $enable min {rise fall}] - $closes}]
    puts [format "pump gate %s %s: setup %.3f hold %.3f" $port [get_full_name $gate] $gate_setup $gate_hold]
    set setup [expr {min($setup, $gate_setup)}]
    set hold [expr {min($hold, $gate_hold)}]
  }
  puts [format "pump gate setup margin %.3f" $setup]
  puts [format "pump gate hold margin %.3f" $hold]
}

if {$::env(CTRL_MODE) eq "timing"} {
  report_checks -path_delay max -format full_clock_expanded -digits 3
  report_checks -path_delay min -format full_clock_expanded -digits 3
  check_setup -verbose
  report_worst_slack -max -digits 3
  report_worst_slack -min -digits 3

  # RST_N moves only with EN, asynchronously and with the pumps held off, so its clocked arc is
  # left out of the gate's clock arrivals.
  set reset_cells {}
  foreach cell [all_registers -edge_triggered] {
    if {[string match {reset_sync\[2\]*} [get_full_name $cell]]} { lappend reset_cells $cell }
  }
  if {[llength $reset_cells] != 1} { error "reset_sync\[2\] not found" }
  set_disable_timing -from CLK -to Q $reset_cells
  pump_gate_margins {pw_up pw_dn nw_up nw_dn}
} elseif {$::env(CTRL_MODE) eq "power"} {
  read_vcd -scope $::env(CTRL_SCOPE) $::env(CTRL_VCD)
  report_activity_annotation
  report_power -digits 6
} else {
  error "unknown CTRL_MODE $::env(CTRL_MODE)"
}
