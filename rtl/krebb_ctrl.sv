// krebb_ctrl: body-bias loop controller.
// Every LAUNCH cycle is one measurement. On the falling edge we read the replica arbiter (rep_late)
// and, in alternate cycles, the monitor arbiter, decide a common step (both wells) or a balance
// step (one well), and fire the chosen pumps in the low phase of the next cycle through a
// latch-based gate, so each pump pulse is exactly one low phase and never glitches.
// Lock is declared once the recent common and balance decisions each hold both signs; after lock
// the loop holds with fine steps and a dead zone, and restarts on a long run of equal decisions.
module krebb_ctrl #(
  parameter int COMMON_HISTORY  = 8,  // common decisions that must hold both signs for lock
  parameter int BALANCE_HISTORY = 4,  // balance decisions that must hold both signs for lock
  parameter int COMMON_RESTART  = 16, // equal common decisions in a row that end lock
  parameter int BALANCE_RESTART = 12, // equal balance decisions in a row that end lock
  parameter int FINE_RUN        = 3   // equal decisions after lock before a coarse step
) (
  input  logic clk,        // buffered LAUNCH
  input  logic en,         // low: reset, pumps off
  input  logic rep_late,   // replica arrived after the capture edge
  input  logic mon_nslow,  // monitor arbiter: the N-line is the slower
  input  logic mon_done,   // monitor arbiter has decided
  input  logic lim_p,      // VPW at its forward limit
  input  logic lim_n,      // VNW at its forward limit
  output logic pw_up,      // VPW forward
  output logic pw_dn,      // VPW reverse
  output logic nw_up,      // VNW reverse
  output logic nw_dn,      // VNW forward
  output logic fine,       // fine pump leg
  output logic mon_go,     // monitor lines run while high
  output logic lock
);

  localparam int CountWidth = $clog2(COMMON_RESTART + BALANCE_RESTART + 1);

  // Reset release on the third rising edge: every falling-edge register sees it half a cycle
  // later, and the input synchronisers below are full by then.
  logic [2:0] reset_sync;
  logic       rst_n;

  always_ff @(posedge clk or negedge en) begin
    if (!en) reset_sync <= 3'b000;
    else     reset_sync <= {reset_sync[1:0], 1'b1};
  end
  assign rst_n = reset_sync[2];

  // Synchronisers for the monitor arbiter and the limit comparators, which move at any time
  logic [1:0] done_sync, nslow_sync, limp_sync, limn_sync;
  logic       done_s, nslow_s, limp_s, limn_s;

  // Cleared by EN itself, so that they hold real values by the time the reset is released
  always_ff @(negedge clk or negedge en) begin
    if (!en) begin
      done_sync  <= '0;
      nslow_sync <= '0;
      limp_sync  <= '0;
      limn_sync  <= '0;
    end else begin
      done_sync  <= {done_sync[0], mon_done};
      nslow_sync <= {nslow_sync[0], mon_nslow};
      limp_sync  <= {limp_sync[0], lim_p};
      limn_sync  <= {limn_sync[0], lim_n};
    end
  end
  assign done_s  = done_sync[1];
  assign nslow_s = nslow_sync[1];
  assign limp_s  = limp_sync[1];
  assign limn_s  = limn_sync[1];

  // Loop state
  logic                       balance_slot;   // this cycle reads the monitors
  logic                       last_late;      // last common decision
  logic [COMMON_HISTORY-1:0]  common_hist;
  logic [BALANCE_HISTORY-1:0] balance_hist;
  logic [3:0]                 common_seen;
  logic [2:0]                 balance_seen;
  logic                       armed;          // monitor result belongs to the current run
  logic                       pending_late;   // first of two equal common decisions after lock
  logic                       pending_valid;
  logic [CountWidth-1:0]      common_run;
  logic [CountWidth-1:0]      balance_run;
  logic                       last_nslow;

  // Step chosen at the falling edge, fired in the next low phase
  logic step_pw_up, step_pw_dn, step_nw_up, step_nw_dn, step_fine;

  // Decisions of this cycle
  logic common_now, balance_now;
  logic common_step;
  logic common_both_signs, balance_both_signs;
  logic restart;

  assign common_now  = rst_n && !balance_slot;
  assign balance_now = rst_n && balance_slot && armed && done_s && mon_go;

  assign common_both_signs  = (common_seen >= 4'(COMMON_HISTORY)) &&
                              (common_hist != '0) && (common_hist != '1);
  assign balance_both_signs = (balance_seen >= 3'(BALANCE_HISTORY)) &&
                              (balance_hist != '0) && (balance_hist != '1);

  // After lock a common step needs two equal decisions in a row
  assign common_step = common_now &&
                       (!lock || (pending_valid && (pending_late == rep_late)));

  assign restart = lock &&
                   ((common_now && common_run >= CountWidth'(COMMON_RESTART - 1) &&
                     rep_late == last_late) ||
                    (balance_now && balance_run >= CountWidth'(BALANCE_RESTART - 1) &&
                     nslow_s == last_nslow));

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      balance_slot  <= 1'b0;
      last_late     <= 1'b0;
      common_hist   <= '0;
      balance_hist  <= '0;
      common_seen   <= '0;
      balance_seen  <= '0;
      armed         <= 1'b0;
      pending_late  <= 1'b0;
      pending_valid <= 1'b0;
      common_run    <= '0;
      balance_run   <= '0;
      last_nslow    <= 1'b0;
      mon_go        <= 1'b0;
      lock          <= 1'b0;
      step_pw_up    <= 1'b0;
      step_pw_dn    <= 1'b0;
      step_nw_up    <= 1'b0;
      step_nw_dn    <= 1'b0;
      step_fine     <= 1'b0;
    end else begin
      balance_slot <= !balance_slot;
      step_pw_up   <= 1'b0;
      step_pw_dn   <= 1'b0;
      step_nw_up   <= 1'b0;
      step_nw_dn   <= 1'b0;
      step_fine    <= lock;
      mon_go       <= 1'b1;

      // Monitor result is fresh once the lines have been seen reset
      if (mon_go && !done_s) armed <= 1'b1;

      if (restart) begin
        lock          <= 1'b0;
        common_hist   <= '0;
        balance_hist  <= '0;
        common_seen   <= '0;
        balance_seen  <= '0;
        pending_valid <= 1'b0;
        common_run    <= '0;
        balance_run   <= '0;
        step_fine     <= 1'b0;
      end else begin

        // Common slot
        if (common_now) begin
          last_late   <= rep_late;
          common_hist <= {common_hist[COMMON_HISTORY-2:0], rep_late};
          if (common_seen < 4'(COMMON_HISTORY)) common_seen <= common_seen + 1'b1;
          common_run  <= (rep_late == last_late) ? common_run + 1'b1 : '0;

          if (lock) begin
            pending_late  <= rep_late;
            pending_valid <= !common_step;
          end

          if (common_step) begin
            // Fine steps hold the lock; a long run of equal decisions (junction leakage at 70 C)
            // gets the coarse leg back.
            step_fine <= lock && (common_run < CountWidth'(FINE_RUN) || rep_late != last_late);
            if (rep_late) begin
              step_pw_up <= !limp_s;
              step_nw_dn <= !limn_s;
            end else begin
              step_pw_dn <= 1'b1;
              step_nw_up <= 1'b1;
            end
          end
        end

        // Balance slot: one well, in the sense of the last common decision
        if (balance_now) begin
          armed        <= 1'b0;
          mon_go       <= 1'b0;
          last_nslow   <= nslow_s;
          balance_hist <= {balance_hist[BALANCE_HISTORY-2:0], nslow_s};
          if (balance_seen < 3'(BALANCE_HISTORY)) balance_seen <= balance_seen + 1'b1;
          balance_run  <= (nslow_s == last_nslow) ? balance_run + 1'b1 : '0;

          // Fine steps hold the balance; a run of equal decisions (the bias settling after a
          // change of the launch pattern) gets the coarse leg back.
          step_fine    <= lock && (balance_run < CountWidth'(FINE_RUN) || nslow_s != last_nslow);

          unique case ({nslow_s, last_late})
            2'b11: if (!limp_s) step_pw_up <= 1'b1; else step_nw_up <= 1'b1;
            2'b10: step_nw_up <= 1'b1;
            2'b01: if (!limn_s) step_nw_dn <= 1'b1; else step_pw_dn <= 1'b1;
            2'b00: step_pw_dn <= 1'b1;
          endcase
        end

        if (!lock && common_both_signs && balance_both_signs) lock <= 1'b1;
      end
    end
  end

  // Pump gate: latch open while the clock is high, pumps on while it is low
  logic gate_pw_up, gate_pw_dn, gate_nw_up, gate_nw_dn, gate_fine;

  always_latch begin
    if (clk) begin
      gate_pw_up = step_pw_up;
      gate_pw_dn = step_pw_dn;
      gate_nw_up = step_nw_up;
      gate_nw_dn = step_nw_dn;
      gate_fine  = step_fine;
    end
  end

  assign pw_up = !clk && rst_n && gate_pw_up;
  assign pw_dn = !clk && rst_n && gate_pw_dn;
  assign nw_up = !clk && rst_n && gate_nw_up;
  assign nw_dn = !clk && rst_n && gate_nw_dn;
  assign fine  = rst_n && gate_fine;

endmodule
