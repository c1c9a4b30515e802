# krebb_ctrl constraints
current_design krebb_ctrl

# Buffered LAUNCH, 10 MHz
set period 100.0
create_clock -name launch -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks launch]
set_clock_transition 0.15 [get_clocks launch]

# Derate of 5% on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [all_outputs]

# Replica arbiter
# REP_LATE is decided after the rising edge, once REP and CAP have arrived (about 11 ns at ss),
# so we give it half the high phase. It falls again when REP and CAP fall, at least the capture
# delay after the falling edge that reads it.
set_input_delay -max 25.0 -clock launch [get_ports rep_late]
set_input_delay -min 1.0 -clock launch -clock_fall -add_delay [get_ports rep_late]

# Asynchronous inputs
# The monitor arbiter and the limit comparators move at any time and each enters a two-stage
# synchroniser, so their paths are false. EN clears the reset synchroniser and the input
# synchronisers at once, and its release reaches the loop only through the three stages of
# reset_sync, so its recovery and removal are not timed either.
set_false_path -from [get_ports {mon_nslow mon_done lim_p lim_n en}]

# Pump gate
# The step registers change on the falling edge and the gate latches pass them while the clock is
# high. A latch must not borrow, so that each pump pulse carries the decision of the falling edge
# before it.
set_max_time_borrow 0 [all_registers -level_sensitive]

# The pump outputs are the low phase of the clock ANDed with the latch outputs, so the clock is
# data in that gate. The latch opens on the same rising edge that closes the gate, so a latch
# output that reaches the gate before the gate's clock has fallen makes a pump glitch. OpenSTA
# infers no gating check where the gated clock drives only a port, so we hold every latch output
# back by 2 ns, about twice the gate clock's delay at the fast corner, and the flow pads it with
# delay cells. OpenSTA warns that a gate input is no endpoint but times it as an internal one.
# ctrl_sta.tcl measures both sides of the gate against its own clock at each corner.
proc gate_driver {net} {
  set driver [get_pins -of_objects $net -filter "direction==output"]
  while {[llength $driver] == 1} {
    set inputs [get_pins -of_objects [get_cells -of_objects $driver] -filter "direction==input"]
    if {[llength $inputs] != 1} { break }
    set driver [get_pins -of_objects [get_nets -of_objects $inputs] -filter "direction==output"]
  }
  return $driver
}

proc gate_enables {ports} {
  set latches {}
  foreach cell [all_registers -level_sensitive] { lappend latches [get_full_name $cell] }
  set enables {}
  foreach port $ports {
    set gate [get_cells -of_objects [gate_driver [get_nets $port]]]
    foreach pin [get_pins -of_objects $gate -filter "direction==input"] {
      set source [get_cells -of_objects [gate_driver [get_nets -of_objects $pin]]]
      if {[get_full_name $source] in $latches} { lappend enables $pin }
    }
  }
  if {[llength $enables] != [llength $ports]} { error "pump gates not found" }
  return $enables
}

set_min_delay 2.0 -from [all_registers -level_sensitive] -to [gate_enables {pw_up pw_dn nw_up nw_dn fine}]

# PW_UP, PW_DN, NW_UP and NW_DN are pulses of the clock itself and feed the pump switches, where
# no register captures them, so they get no output delay. FINE selects the pump leg, so it must
# settle before the low phase starts and hold until the pulse has ended.
set_output_delay -max 1.0 -clock launch -clock_fall [get_ports fine]
set_output_delay -min 0.0 -clock launch -add_delay [get_ports fine]

# MON_GO starts the monitor lines and LOCK is a status flag. Both change on the falling edge and
# need only settle within the cycle.
set_output_delay -max 20.0 -clock launch -clock_fall [get_ports {mon_go lock}]
set_output_delay -min 0.0 -clock launch -clock_fall [get_ports {mon_go lock}]
