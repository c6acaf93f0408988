module regs #(
  parameter logic [7:0] ID = 8'h16
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [2:0]  addr,
  input  logic [7:0]  wdata,
  input  logic        we,
  output logic [7:0]  rdata,

  output logic        en,
  output logic        sel32,
  output logic        band_override,
  output logic        cp_override,
  output logic [2:0]  band_value,
  output logic [2:0]  cp_value,
  output logic        restart,
  output logic        mon_start,

  input  logic        lock,
  input  logic        lol_set,
  input  logic        cal_fail,
  input  logic        mon_done,
  input  logic        mon_flag,
  input  logic [2:0]  state,
  input  logic [2:0]  band,
  input  logic [2:0]  cp_code,
  input  logic [15:0] mon_count,
  input  logic        relock
);
  localparam logic [2:0] CTRL = 3'd0, BAND = 3'd1, CP = 3'd2, STATUS = 3'd3,
                         MON_LO = 3'd4, MON_HI = 3'd5, RELOCKS = 3'd6, ID_ADDR = 3'd7;

  logic lol;
  logic [7:0] relocks;

  // writes
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      en <= 1'b0;
      sel32 <= 1'b1;
      band_override <= 1'b0;
      cp_override <= 1'b0;
      band_value <= '0;
      cp_value <= '0;
      restart <= 1'b0;
      mon_start <= 1'b0;
    end else begin
      restart <= 1'b0;
      mon_start <= 1'b0;
      if (we)
        case (addr)
          CTRL: begin
            en <= wdata[0];
            sel32 <= wdata[1];
            band_override <= wdata[4];
            cp_override <= wdata[5];
            mon_start <= wdata[3];
            restart <= wdata[2] || wdata[1] != sel32 || wdata[4] != band_override
                       || wdata[5] != cp_override;
          end
          BAND: begin
            band_value <= wdata[2:0];
            restart <= 1'b1;
          end
          CP: begin
            cp_value <= wdata[2:0];
            restart <= 1'b1;
          end
          default: ;
        endcase
    end

  // sticky loss of lock, written 1 to clear
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) lol <= 1'b0;
    else if (lol_set) lol <= 1'b1;
    else if (we && addr == STATUS && wdata[1]) lol <= 1'b0;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) relocks <= '0;
    else if (relock && relocks != 8'hff) relocks <= relocks + 1'b1;

  // reads
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rdata <= '0;
    else
      case (addr)
        CTRL:    rdata <= {2'b00, cp_override, band_override, 2'b00, sel32, en};
        BAND:    rdata <= {1'b0, band, 1'b0, band_value};
        CP:      rdata <= {1'b0, cp_code, 1'b0, cp_value};
        STATUS:  rdata <= {state, mon_flag, mon_done, cal_fail, lol, lock};
        MON_LO:  rdata <= mon_count[7:0];
        MON_HI:  rdata <= mon_count[15:8];
        RELOCKS: rdata <= relocks;
        default: rdata <= ID;
      endcase
endmodule
