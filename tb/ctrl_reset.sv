// Reset test of krebb_ctrl in Icarus: every output must be known from reset on
`timescale 1ns/1ps
module ctrl_reset;

  logic clk = 1'b0, en;
  logic rep_late = 1'b1, mon_nslow = 1'b0, mon_done = 1'b0, lim_p = 1'b0, lim_n = 1'b0;
  logic pw_up, pw_dn, nw_up, nw_dn, fine, mon_go, lock;

  krebb_ctrl dut (.*);

  always #50 clk = ~clk;

  integer unknown = 0, samples = 0;

  // Sample both phases, away from the edges
  task automatic check(input string phase);
    logic [6:0] outputs;
    outputs = {pw_up, pw_dn, nw_up, nw_dn, fine, mon_go, lock};
    samples++;
    if ($isunknown(outputs)) begin
      unknown++;
      $display("unknown output %b at %0.1f ns (%s)", outputs, $realtime / 1.0ns, phase);
    end
  endtask

  initial begin
    // Reset from power-up, with every register unknown and EN falling before the first clock
    #1 en = 1'b0;
    #20 check("power-up, before any clock");
    repeat (4) begin
      @(posedge clk) #25 check("reset, high");
      @(negedge clk) #25 check("reset, low");
    end
    // Run with the monitors toggling
    en = 1'b1;
    repeat (60) begin
      @(posedge clk) #25 check("run, high");
      mon_done = ~mon_done;
      mon_nslow = $urandom_range(0, 1);
      rep_late = $urandom_range(0, 1);
      @(negedge clk) #25 check("run, low");
    end

    // Reset again in the middle of a run
    en = 1'b0;
    #10 check("reset asserted");
    repeat (3) begin
      @(posedge clk) #25 check("second reset, high");
      @(negedge clk) #25 check("second reset, low");
    end

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
