// Self-checking bench of krebb_ctrl around a behavioural model of the wells, replica and monitors
`timescale 1ns/1ps
module ctrl_bench;

  logic clk = 1'b0, en = 1'b0;
  logic rep_late = 1'b0, mon_nslow = 1'b0, mon_done = 1'b0, lim_p = 1'b0, lim_n = 1'b0;
  logic pw_up, pw_dn, nw_up, nw_dn, fine, mon_go, lock;

  krebb_ctrl dut (.*);

  always #50 clk = ~clk;

  // Plant: wells in volts of forward bias, replica and lines from them
  real vpw = 0.0, vnw = 0.0;
  real coarse_step = 0.012;   // V into the well load
  real reverse_ratio = 0.8;   // reverse step against forward, as near the rail
  real leak = 0.0;            // V lost by each well every cycle (junctions at 70 C)
  real limit = 0.44;
  real d0 = 5.0, target = 4.7;
  real replica_delay, n_line, p_line, n_skew = 0.0;
  logic force_late = 1'b0, force_lim_p = 1'b0;

  function automatic real line_delay(input real own, input real other, input real skew);
    return 20.0 * $exp(-0.25 * (own - 0.25) / 0.035 + 0.05 * (other - 0.25) / 0.035 + skew);
  endfunction

  always @(posedge clk) begin
    vpw = (vpw > leak) ? vpw - leak : 0.0;
    vnw = (vnw > leak) ? vnw - leak : 0.0;
    replica_delay = d0 * (1.0 - 0.125 * (vpw + vnw));
    rep_late <= force_late || (replica_delay > target);
    n_line = line_delay(vpw, vnw, n_skew);
    p_line = line_delay(vnw, vpw, 0.5);
  end

  always_comb begin
    lim_p = force_lim_p || (vpw > limit);
    lim_n = vnw > limit;
  end

  // Monitor lines race from each rising MON_GO; the arbiter output rises with the first line
  realtime mon_start;
  always @(posedge mon_go) mon_start = $realtime;
  always @(negedge mon_go) begin
    mon_done  <= 1'b0;
    mon_nslow <= 1'b0;
  end
  always @(posedge clk or negedge clk)
    if (mon_go && !mon_done && ($realtime - mon_start) > ((n_line < p_line) ? n_line : p_line)) begin
      mon_nslow <= n_line > p_line;
      mon_done  <= 1'b1;
    end

  // Pumps act over the pulse, with the leg that FINE selects
  function automatic real step(input logic fine_leg);
    return fine_leg ? coarse_step / 4.0 : coarse_step;
  endfunction
  always @(posedge pw_up) vpw = vpw + step(fine);
  always @(posedge nw_dn) vnw = vnw + step(fine);
  always @(posedge pw_dn) vpw = (vpw > reverse_ratio * step(fine)) ? vpw - reverse_ratio * step(fine) : 0.0;
  always @(posedge nw_up) vnw = (vnw > reverse_ratio * step(fine)) ? vnw - reverse_ratio * step(fine) : 0.0;

  // Checks that hold in every cycle
  integer failures = 0;

  // The limit reaches the controller through its synchroniser, so allow three cycles
  integer lim_p_cycles = 0;
  always @(negedge clk) lim_p_cycles = lim_p ? lim_p_cycles + 1 : 0;
  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0.1f ns: %s", $realtime / 1.0ns, what);
  endtask

  always @(posedge clk) begin
    #1;
    if (pw_up || pw_dn || nw_up || nw_dn) fail("pump on in the high phase");
  end
  always @(negedge clk) begin
    #1;
    if (pw_up && pw_dn) fail("VPW pumped both ways");
    if (nw_up && nw_dn) fail("VNW pumped both ways");
    if (!en && (pw_up || pw_dn || nw_up || nw_dn || lock || mon_go)) fail("output active in reset");
    if (lim_p_cycles > 3 && pw_up) fail("VPW forward step past its limit");
  end


  // MON_GO stays low for exactly one cycle after a balance decision
  integer mon_low_cycles = 0;
  logic mon_started = 1'b0;
  always @(negedge clk) begin
    #2;
    if (!en) begin
      mon_started = 1'b0;
      mon_low_cycles = 0;
    end else if (!mon_go) begin
      if (mon_started) mon_low_cycles++;
    end else begin
      mon_started = 1'b1;
      if (mon_low_cycles > 1) fail("MON_GO low for more than one cycle");
      mon_low_cycles = 0;
    end
  end

  // Lock bookkeeping
  integer cycle = 0, lock_cycle = -1, drops = 0;
  logic lock_seen = 1'b0;
  always @(posedge clk) begin
    cycle++;
    if (lock && !lock_seen && lock_cycle < 0) lock_cycle = cycle;
    if (!lock && lock_seen) drops++;
    lock_seen = lock;
  end

  task automatic restart_plant(input real reverse, input real leakage, input real skew,
                               input logic at_limit = 1'b0);
    en = 1'b0;
    repeat (3) @(posedge clk);
    vpw = 0.0;
    vnw = 0.0;
    reverse_ratio = reverse;
    leak = leakage;
    n_skew = skew;
    force_late = 1'b0;
    force_lim_p = at_limit;
    lock_cycle = -1;
    drops = 0;
    cycle = 0;
    lock_seen = 1'b0;
    @(negedge clk);
    #10 en = 1'b1;
  endtask

  // Lock within 120 cycles and hold it for 400 more, balanced within 5%
  task automatic lock_case(input real reverse, input real leakage, input real skew, input string name);
    real balance_pct;
    restart_plant(reverse, leakage, skew);
    repeat (520) @(posedge clk);
    balance_pct = 200.0 * (n_line - p_line) / (n_line + p_line);
    $display("case %s: lock at cycle %0d, drops %0d, vpw %.3f vnw %.3f, replica %.3f, balance %.1f%%",
             name, lock_cycle, drops, vpw, vnw, replica_delay, balance_pct);
    if (lock_cycle < 0 || lock_cycle > 120) fail({name, ": no lock within 120 cycles"});
    if (drops != 0) fail({name, ": lock dropped"});
    if (balance_pct > 5.0 || balance_pct < -5.0) fail({name, ": monitors unbalanced after lock"});
    if (replica_delay > 1.03 * target || replica_delay < 0.97 * target) fail({name, ": lock error over 3%"});
  endtask

  initial begin
    lock_case(0.8, 0.0, 0.0, "reverse 0.8");
    lock_case(1.0, 0.0, 0.0, "reverse 1.0");
    lock_case(0.5, 0.0, 0.3, "reverse 0.5, skewed");
    lock_case(0.8, 0.001, 0.0, "leakage 1 mV a cycle");

    // A replica that stays late ends lock after the restart count
    force_late = 1'b1;
    repeat (40) @(posedge clk);
    if (lock) fail("lock held with the replica always late");
    force_late = 1'b0;

    // A refused forward VPW step goes to VNW reverse
    restart_plant(0.8, 0.0, 0.0, 1'b1);
    repeat (200) @(posedge clk);
    if (vpw != 0.0) fail("VPW moved forward at its limit");

    // EN low resets everything
    en = 1'b0;
    repeat (2) @(negedge clk);
    #5;
    if (lock || mon_go || pw_up || pw_dn || nw_up || nw_dn || fine) fail("outputs not reset by EN");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
