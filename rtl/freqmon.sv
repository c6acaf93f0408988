module freqmon #(
  parameter int WINDOW_CYCLES = 8192,
  parameter int LIMIT = 10
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [4:0]  fb_step,
  output logic [15:0] count,
  output logic        done,
  output logic        flag
);
  // counted in feedback cycles, a quarter of a clk_fb4 cycle each
  localparam logic [17:0] EXPECTED = 18'(4 * WINDOW_CYCLES);
  localparam logic [17:0] SPAN = 18'(4 * LIMIT);

  logic running;
  logic [$clog2(WINDOW_CYCLES)-1:0] timer;
  logic [17:0] sum, total;

  assign total = sum + 18'(fb_step);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      running <= 1'b0;
      timer <= '0;
      sum <= '0;
      count <= '0;
      done <= 1'b0;
      flag <= 1'b0;
    end else if (start) begin
      running <= 1'b1;
      timer <= '0;
      sum <= '0;
      done <= 1'b0;
      flag <= 1'b0;
    end else if (running) begin
      timer <= timer + 1'b1;
      sum <= total;
      if (timer == WINDOW_CYCLES - 1) begin
        running <= 1'b0;
        done <= 1'b1;
        count <= (total > 18'hffff) ? 16'hffff : total[15:0];
        flag <= (total > EXPECTED + SPAN) || (total < EXPECTED - SPAN);
      end
    end
endmodule
