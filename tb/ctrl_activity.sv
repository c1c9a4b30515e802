// Loop run of krebb_ctrl for switching activity: acquisition from reset, then lock with dithering
`timescale 1ns/1ps
module ctrl_activity;

  localparam int Cycles = 1000;

  logic clk = 1'b0, en = 1'b0;
  logic rep_late = 1'b0, mon_nslow = 1'b0, mon_done = 1'b0;
  logic lim_p, lim_n;
  logic pw_up, pw_dn, nw_up, nw_dn, fine, mon_go, lock;

  krebb_ctrl dut (.*);

  always #50 clk = ~clk;

  // Wells in volts of forward bias, and the replica and monitor lines that follow them
  real vpw = 0.0, vnw = 0.0;
  real replica_delay, n_line, p_line;

  function automatic real line_delay(input real own, input real other, input real skew);
    return 20.0 * $exp(-0.25 * (own - 0.25) / 0.035 + 0.05 * (other - 0.25) / 0.035 + skew);
  endfunction

  always @(posedge clk) begin
    replica_delay = 5.0 * (1.0 - 0.125 * (vpw + vnw));
    rep_late <= replica_delay > 4.7;
    n_line = line_delay(vpw, vnw, 0.1);
    p_line = line_delay(vnw, vpw, 0.5);
  end

  assign lim_p = vpw > 0.44;
  assign lim_n = vnw > 0.44;

  // Monitor arbiter: decides once the faster line has arrived, clears with MON_GO. The lines
  // start at the clock edge that raised MON_GO, so the netlist's own delay does not move a decision.
  realtime mon_start;
  always @(posedge mon_go) mon_start = 50.0 * $floor($realtime / 50.0);
  always @(negedge mon_go) begin
    mon_done  <= 1'b0;
    mon_nslow <= 1'b0;
  end
  always @(posedge clk or negedge clk)
    if (mon_go && !mon_done && ($realtime - mon_start) > ((n_line < p_line) ? n_line : p_line)) begin
      mon_nslow <= n_line > p_line;
      mon_done  <= 1'b1;
    end

  // Pumps: coarse 12 mV, fine a quarter of it, reverse steps 80% of forward. The plant reads the
  // pump outputs in the middle of the low phase, because the zero-delay netlist can glitch at the
  // clock edges where the real gate does not.
  function automatic real step(input logic fine_leg);
    return fine_leg ? 0.003 : 0.012;
  endfunction

  function automatic real reverse(input real well, input logic fine_leg);
    return (well > 0.8 * step(fine_leg)) ? well - 0.8 * step(fine_leg) : 0.0;
  endfunction

  integer cycle = 0, lock_cycle = -1, pulses = 0;
  always @(negedge clk) begin
    #25;
    if (pw_up) vpw = vpw + step(fine);
    if (nw_dn) vnw = vnw + step(fine);
    if (pw_dn) vpw = reverse(vpw, fine);
    if (nw_up) vnw = reverse(vnw, fine);
    pulses += pw_up + pw_dn + nw_up + nw_dn;
  end

  always @(posedge clk) begin
    cycle++;
    if (lock && lock_cycle < 0) lock_cycle = cycle;
  end

  initial begin
    repeat (3) @(posedge clk);
    @(negedge clk);
    #10 en = 1'b1;
    cycle = 0;
    if ($test$plusargs("vcd")) begin
      $dumpfile("ctrl_activity.vcd");
      $dumpvars(0, dut);
    end
    repeat (Cycles) @(posedge clk);
    $dumpoff;
    $display("cycles = %0d", Cycles);
    $display("lock_cycle = %0d", lock_cycle);
    $display("pump_pulses = %0d", pulses);
    if (lock_cycle < 0 || !lock) $fatal(1, "the loop did not lock");
    if (pulses < Cycles / 4) $fatal(1, "too few pump pulses");
    $finish;
  end

endmodule
