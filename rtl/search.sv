module search #(
  parameter int SETTLE_CYCLES = 13,
  parameter int WINDOW_CYCLES = 128,
  parameter int CAL_MARGIN = 6
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [4:0] fb_step,
  output logic [2:0] band,
  output logic       done,
  output logic       cal_fail
);
  localparam logic [11:0] TARGET = 12'(4 * WINDOW_CYCLES);

  // the settle timer runs four cycles longer because the band output is registered and the
  // count lags the pair's sample by three cycles
  localparam int SETTLE_TOTAL = SETTLE_CYCLES + 4;

  localparam logic [1:0] IDLE = 2'd0, SETTLE = 2'd1, COUNT = 2'd2;

  logic [1:0] phase;
  logic [1:0] compare;
  logic [7:0] timer;
  logic [11:0] count, total;
  logic [2:0] kept, lower, keep;
  logic [11:0] last_count, count_lower, count_upper;
  logic [11:0] error_lower, error_upper;

  assign total = count + 12'(fb_step);

  // sar decision: keep the trial bit while the band is not above the target
  assign keep = (total <= TARGET) ? band : kept;

  // neighbour compare between lower and lower + 1
  assign count_lower = (band == lower) ? total : last_count;
  assign count_upper = (band == lower) ? last_count : total;
  assign error_lower = (count_lower > TARGET) ? count_lower - TARGET : TARGET - count_lower;
  assign error_upper = (count_upper > TARGET) ? count_upper - TARGET : TARGET - count_upper;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase <= IDLE;
      compare <= '0;
      timer <= '0;
      count <= '0;
      band <= 3'd4;
      kept <= '0;
      lower <= '0;
      last_count <= '0;
      done <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      done <= 1'b0;

      if (start) begin
        phase <= SETTLE;
        compare <= '0;
        timer <= '0;
        count <= '0;
        band <= 3'd4;
        kept <= '0;
        cal_fail <= 1'b0;
      end else
        case (phase)
          SETTLE: begin
            timer <= timer + 1'b1;
            if (timer == SETTLE_TOTAL - 1) begin
              phase <= COUNT;
              timer <= '0;
              count <= '0;
            end
          end

          COUNT: begin
            timer <= timer + 1'b1;
            count <= total;
            if (timer == WINDOW_CYCLES - 1) begin
              timer <= '0;
              last_count <= total;
              phase <= SETTLE;
              compare <= compare + 1'b1;

              case (compare)
                2'd0: begin
                  kept <= keep;
                  band <= keep | 3'b010;
                end
                2'd1: begin
                  kept <= keep;
                  band <= keep | 3'b001;
                end
                2'd2: begin
                  lower <= keep;
                  if (keep == 3'd7) begin
                    phase <= IDLE;
                    done <= 1'b1;
                    cal_fail <= total < TARGET - CAL_MARGIN;
                  end else
                    band <= (band == keep) ? keep + 1'b1 : keep;
                end
                default: begin
                  phase <= IDLE;
                  done <= 1'b1;
                  if (error_upper < error_lower) band <= lower + 1'b1;
                  else begin
                    band <= lower;
                    cal_fail <= lower == 3'd0 && count_lower > TARGET + CAL_MARGIN;
                  end
                end
              endcase
            end
          end

          default: ;
        endcase
    end
endmodule
