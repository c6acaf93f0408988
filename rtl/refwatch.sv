module refwatch #(
  parameter int SILENT_CYCLES = 8
) (
  input  logic clk_ref4,
  input  logic rst_ref_n,
  input  logic clk_fb4,
  input  logic rst_fb_n,
  output logic ref_lost,
  output logic ref_lost_seen
);
  // reference side
  // the tick toggles every second clk_ref4 cycle, so clk_fb4 samples each level cleanly at least
  // once even when the two clocks are phase locked
  logic [1:0] tick_count;
  logic [1:0] lost_sync;

  always_ff @(posedge clk_ref4 or negedge rst_ref_n)
    if (!rst_ref_n) begin
      tick_count <= '0;
      lost_sync <= '0;
      ref_lost_seen <= 1'b0;
    end else begin
      tick_count <= tick_count + 1'b1;
      lost_sync <= {lost_sync[0], ref_lost};
      ref_lost_seen <= lost_sync[1];
    end

  // feedback side
  logic [2:0] tick_sync;
  logic [1:0] seen_sync;
  logic [3:0] silent;
  logic toggled;

  assign toggled = tick_sync[2] != tick_sync[1];

  always_ff @(posedge clk_fb4 or negedge rst_fb_n)
    if (!rst_fb_n) begin
      tick_sync <= '0;
      seen_sync <= '0;
      silent <= '0;
      ref_lost <= 1'b0;
    end else begin
      tick_sync <= {tick_sync[1:0], tick_count[1]};
      seen_sync <= {seen_sync[0], ref_lost_seen};

      if (toggled) silent <= '0;
      else if (silent < SILENT_CYCLES) silent <= silent + 1'b1;

      // held until the reference side has seen it
      if (!toggled && silent == SILENT_CYCLES - 1) ref_lost <= 1'b1;
      else if (seen_sync[1] && silent < SILENT_CYCLES) ref_lost <= 1'b0;
    end
endmodule
