module lockdet #(
  parameter int WINDOW_CYCLES = 64,
  parameter int LOCK_WINDOWS = 2,
  parameter int TOLERANCE = 1
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic [4:0] fb_step,
  output logic       lock,
  output logic       lost
);
  localparam logic signed [11:0] EXPECTED = 12'sd4 * 12'(WINDOW_CYCLES);
  localparam logic signed [11:0] LIMIT = 12'(TOLERANCE);

  logic [$clog2(WINDOW_CYCLES)-1:0] timer;
  logic [10:0] count, total;
  logic [1:0] good;
  logic signed [11:0] drift, drift_next;

  assign total = count + 11'(fb_step);

  // feedback minus reference summed over every window since the anchor. a count restarted
  // each window would pass a clock up to 0.39% off for ever.
  assign drift_next = drift + $signed({1'b0, total}) - EXPECTED;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      timer <= '0;
      count <= '0;
      good <= '0;
      drift <= '0;
      lock <= 1'b0;
      lost <= 1'b0;
    end else begin
      lost <= 1'b0;

      if (!enable) begin
        timer <= '0;
        count <= '0;
        good <= '0;
        drift <= '0;
        lock <= 1'b0;
      end else begin
        timer <= timer + 1'b1;
        count <= total;

        if (timer == WINDOW_CYCLES - 1) begin
          count <= '0;

          if (drift_next > LIMIT || drift_next < -LIMIT) begin
            // while acquiring, the anchor moves to this window's end
            drift <= '0;
            good <= '0;
            if (lock) begin
              lock <= 1'b0;
              lost <= 1'b1;
            end
          end else begin
            drift <= drift_next;
            if (good < 2'(LOCK_WINDOWS)) good <= good + 1'b1;
            if (good == 2'(LOCK_WINDOWS - 1)) lock <= 1'b1;
          end
        end
      end
    end
endmodule
