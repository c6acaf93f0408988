`timescale 1ps/1fs
module tb_monitor #(
  parameter int CASES = 64
) (
  input  logic               rst_n,
  input  logic [2:0]         addr,
  input  logic [7:0]         wdata,
  input  logic               we,
  output logic               clk_ref4,
  output logic [8*CASES-1:0] rdata
);
  initial clk_ref4 = 1'b0;
  always #4000 clk_ref4 = ~clk_ref4;

  // offsets +0.2, -0.2, +0.05 and -0.05 %, four start phases, every div4 power-up state
  for (genvar i = 0; i < CASES; i++) begin : g_case
    localparam real OFFSET = (i / 16) % 4 == 0 ? 0.002 : (i / 16) % 4 == 1 ? -0.002 :
                             (i / 16) % 4 == 2 ? 0.0005 : -0.0005;
    localparam real HALF_PERIOD = 1000.0 / (1.0 + OFFSET);
    localparam real START = 137.0 + 500.0 * ((i / 4) % 4);

    logic fb;
    logic [1:0] div4;

    initial begin
      div4 = 2'(i % 4);
      fb = 1'b0;
      #(START);
      forever begin
        fb = 1'b1;
        #(HALF_PERIOD);
        fb = 1'b0;
        #(HALF_PERIOD);
      end
    end

    always @(posedge fb) div4 <= div4 + 1'b1;

    pll_ctrl u_ctrl (
      .clk_ref4, .rst_n, .addr, .wdata, .we, .rdata(rdata[8*i +: 8]),
      .clk_fb4(div4[1]), .fb4_q(div4[1] ^ div4[0]),
      .band(), .cp_code(), .sel32(), .loop_open(), .hold(), .en()
    );
  end
endmodule
