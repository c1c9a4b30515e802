// Replays input vectors into krebb_ctrl, one a cycle, and prints its outputs in each low phase
`timescale 1ns/1ps
module ctrl_vectors_tb;

  localparam int Cycles = 400;

  logic clk = 1'b0, en = 1'b0;
  logic rep_late = 1'b0, mon_nslow = 1'b0, mon_done = 1'b0, lim_p = 1'b0, lim_n = 1'b0;
  logic pw_up, pw_dn, nw_up, nw_dn, fine, mon_go, lock;
  logic [5:0] vectors [Cycles];

  krebb_ctrl dut (.*);

  // Each vector is {en, rep_late, mon_done, mon_nslow, lim_p, lim_n}. A cycle is a rising edge,
  // a falling edge 50 ns later, and 25 ns after that the outputs are printed and the next
  // vector is applied, so EN and the inputs move only in the low phase.
  initial begin
    $readmemb("vectors.txt", vectors);
    for (int k = 0; k < Cycles; k++) begin
      #25 clk = 1'b1;
      #50 clk = 1'b0;
      #25 $display("%0d %b%b%b%b%b %b%b", k, pw_up, pw_dn, nw_up, nw_dn, fine, mon_go, lock);
      {en, rep_late, mon_done, mon_nslow, lim_p, lim_n} = vectors[k];
    end
    $finish;
  end

endmodule
