module fbcount (
  input  logic       clk_ref4,
  input  logic       rst_ref_n,
  input  logic       clk_fb4,
  input  logic       rst_fb_n,
  input  logic       fb4_q,
  output logic [4:0] fb_step
);
  localparam int WIDTH = 8;

  function automatic logic [WIDTH-1:0] gray_to_binary(input logic [WIDTH-1:0] gray);
    logic [WIDTH-1:0] binary;
    binary[WIDTH-1] = gray[WIDTH-1];
    for (int i = WIDTH - 2; i >= 0; i--)
      binary[i] = binary[i+1] ^ gray[i];
    return binary;
  endfunction

  function automatic logic [WIDTH-1:0] binary_to_gray(input logic [WIDTH-1:0] binary);
    return binary ^ (binary >> 1);
  endfunction

  // feedback side
  // the falling-edge count copies the rising-edge count rather than counting on its own, so
  // the two can never start out of step
  logic [WIDTH-1:0] count_rise, count_fall;

  always_ff @(posedge clk_fb4 or negedge rst_fb_n)
    if (!rst_fb_n) count_rise <= '0;
    else count_rise <= binary_to_gray(gray_to_binary(count_rise) + 1'b1);

  always_ff @(negedge clk_fb4 or negedge rst_fb_n)
    if (!rst_fb_n) count_fall <= '0;
    else count_fall <= count_rise;

  // two-stage synchroniser, pair and both counts together
  logic [2*WIDTH+1:0] stage1, stage2;

  always_ff @(posedge clk_ref4 or negedge rst_ref_n)
    if (!rst_ref_n) begin
      stage1 <= '0;
      stage2 <= '0;
    end else begin
      stage1 <= {count_fall, count_rise, clk_fb4, fb4_q};
      stage2 <= stage1;
    end

  // coherent read
  // count_rise steps as the pair goes from phase 1 to 2 and count_fall from 3 to 0, so each
  // phase takes the count whose step lies farther away
  logic [1:0] phase;
  logic [WIDTH-1:0] rise, fall;
  logic [WIDTH+1:0] total, total_last, step;

  assign phase = {stage2[1], stage2[1] ^ stage2[0]};
  assign rise = gray_to_binary(stage2[WIDTH+1:2]);
  assign fall = gray_to_binary(stage2[2*WIDTH+1:WIDTH+2]);

  always_comb
    case (phase)
      2'd1, 2'd2: total = {fall, phase};
      2'd0:       total = {rise, 2'd0};
      default:    total = {rise - 1'b1, 2'd3};
    endcase

  assign step = total - total_last;

  always_ff @(posedge clk_ref4 or negedge rst_ref_n)
    if (!rst_ref_n) begin
      total_last <= '0;
      fb_step <= '0;
    end else begin
      total_last <= total;
      fb_step <= (step > 31) ? 5'd31 : step[4:0];
    end
endmodule
