// krebb_ctrl with one input vector and one output vector, for ngspice's d_cosim
// d_cosim takes each vector's bits most significant first on the instance line.
module krebb_ctrl_cosim (
  input  wire [6:0] ins,   // {lim_n, lim_p, mon_done, mon_nslow, rep_late, en, clk}
  output wire [6:0] outs   // {lock, mon_go, fine, nw_dn, nw_up, pw_dn, pw_up}
);

  krebb_ctrl ctrl (
    .clk       (ins[0]),
    .en        (ins[1]),
    .rep_late  (ins[2]),
    .mon_nslow (ins[3]),
    .mon_done  (ins[4]),
    .lim_p     (ins[5]),
    .lim_n     (ins[6]),
    .pw_up     (outs[0]),
    .pw_dn     (outs[1]),
    .nw_up     (outs[2]),
    .nw_dn     (outs[3]),
    .fine      (outs[4]),
    .mon_go    (outs[5]),
    .lock      (outs[6])
  );

endmodule
