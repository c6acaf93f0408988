module pll_ctrl (
  input  logic       clk_ref4,
  input  logic       rst_n,

  input  logic [2:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,

  input  logic       clk_fb4,
  input  logic       fb4_q,

  output logic [2:0] band,
  output logic [2:0] cp_code,
  output logic       sel32,
  output logic       loop_open,
  output logic       hold,
  output logic       en
);
  // pump dac defaults per ratio
  localparam logic [2:0] CP_CODE_DIV31 = 3'd2;
  localparam logic [2:0] CP_CODE_DIV32 = 3'd2;

  logic rst_ref_n, rst_fb_n;
  logic [4:0] fb_step;
  logic ref_lost, ref_lost_seen;
  logic ctrl_sel32, band_override, cp_override, restart, mon_start;
  logic [2:0] band_value, cp_value, search_band, state;
  logic search_start, search_done, search_fail;
  logic lock, lost, track;
  logic seq_hold, seq_loop_open, cal_fail, relock, lol_set;
  logic [15:0] mon_count;
  logic mon_done, mon_flag;

  // resets
  rstsync u_rst_ref (.clk(clk_ref4), .rst_n, .rst_sync_n(rst_ref_n));
  rstsync u_rst_fb (.clk(clk_fb4), .rst_n, .rst_sync_n(rst_fb_n));

  // feedback count and reference watchdog
  fbcount u_fbcount (
    .clk_ref4, .rst_ref_n, .clk_fb4, .rst_fb_n, .fb4_q, .fb_step
  );

  refwatch u_refwatch (
    .clk_ref4, .rst_ref_n, .clk_fb4, .rst_fb_n, .ref_lost, .ref_lost_seen
  );

  // sequence
  seq u_seq (
    .clk(clk_ref4), .rst_n(rst_ref_n), .en, .restart, .ref_lost(ref_lost_seen),
    .band_override, .search_done, .search_fail, .lock, .lost,
    .hold(seq_hold), .loop_open(seq_loop_open), .search_start, .track, .cal_fail, .relock,
    .lol_set, .state
  );

  search u_search (
    .clk(clk_ref4), .rst_n(rst_ref_n), .start(search_start), .fb_step,
    .band(search_band), .done(search_done), .cal_fail(search_fail)
  );

  lockdet u_lockdet (
    .clk(clk_ref4), .rst_n(rst_ref_n), .enable(track), .fb_step, .lock, .lost
  );

  freqmon u_freqmon (
    .clk(clk_ref4), .rst_n(rst_ref_n), .start(mon_start), .fb_step,
    .count(mon_count), .done(mon_done), .flag(mon_flag)
  );

  regs u_regs (
    .clk(clk_ref4), .rst_n(rst_ref_n), .addr, .wdata, .we, .rdata,
    .en, .sel32(ctrl_sel32), .band_override, .cp_override, .band_value, .cp_value, .restart,
    .mon_start, .lock(state == 3'd5), .lol_set, .cal_fail, .mon_done, .mon_flag, .state,
    .band, .cp_code, .mon_count, .relock
  );

  // analog controls
  // band, pump code and ratio change only while the sequencer holds the loop open, a cycle
  // after hold rises
  always_ff @(posedge clk_ref4 or negedge rst_ref_n)
    if (!rst_ref_n) begin
      band <= 3'd4;
      cp_code <= CP_CODE_DIV32;
      sel32 <= 1'b1;
    end else if (seq_hold) begin
      band <= band_override ? band_value : search_band;
      cp_code <= cp_override ? cp_value : ctrl_sel32 ? CP_CODE_DIV32 : CP_CODE_DIV31;
      sel32 <= ctrl_sel32;
    end

  assign hold = seq_hold || ref_lost;
  assign loop_open = seq_loop_open || ref_lost;
endmodule
