module seq #(
  parameter int START_CYCLES = 64,
  parameter int SETTLE_CYCLES = 13,
  parameter int ACQUIRE_CYCLES = 1024
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       restart,
  input  logic       ref_lost,
  input  logic       band_override,
  input  logic       search_done,
  input  logic       search_fail,
  input  logic       lock,
  input  logic       lost,
  output logic       hold,
  output logic       loop_open,
  output logic       search_start,
  output logic       track,
  output logic       cal_fail,
  output logic       relock,
  output logic       lol_set,
  output logic [2:0] state
);
  localparam logic [2:0] OFF = 3'd0, START = 3'd1, SEARCH = 3'd2, CLOSE = 3'd3,
                         ACQUIRE = 3'd4, LOCKED = 3'd5, FAIL = 3'd6;

  logic [9:0] timer;
  logic running, reopen;

  assign track = state == ACQUIRE || state == LOCKED;
  assign running = state != OFF && state != START;

  // every way back to the band search, which the band override skips
  always_comb
    if (!en) reopen = 1'b0;
    else if (running && (ref_lost || restart)) reopen = 1'b1;
    else
      case (state)
        START:   reopen = timer == START_CYCLES - 1;
        ACQUIRE: reopen = !lock && timer == ACQUIRE_CYCLES - 1;
        LOCKED:  reopen = lost || !lock;
        default: reopen = 1'b0;
      endcase

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= OFF;
      timer <= '0;
      hold <= 1'b1;
      loop_open <= 1'b1;
      search_start <= 1'b0;
      cal_fail <= 1'b0;
      relock <= 1'b0;
      lol_set <= 1'b0;
    end else begin
      search_start <= 1'b0;
      relock <= 1'b0;
      lol_set <= 1'b0;
      timer <= timer + 1'b1;

      if (!en) begin
        state <= OFF;
        hold <= 1'b1;
        loop_open <= 1'b1;
        cal_fail <= 1'b0;
      end else if (reopen) begin
        // held at the start of the search while the reference is away
        hold <= 1'b1;
        loop_open <= 1'b1;
        cal_fail <= 1'b0;
        timer <= '0;
        state <= band_override ? CLOSE : SEARCH;
        search_start <= !band_override;

        // searches that no write asked for
        if (track && !restart || running && ref_lost && state != SEARCH && state != CLOSE)
          relock <= 1'b1;
        if (state == LOCKED && (ref_lost || !restart)) lol_set <= 1'b1;
      end else
        case (state)
          OFF: begin
            state <= START;
            timer <= '0;
          end

          SEARCH:
            if (search_done) begin
              timer <= '0;
              if (search_fail) begin
                state <= FAIL;
                cal_fail <= 1'b1;
              end else state <= CLOSE;
            end

          // the band settles before hold and loop_open fall together, counted from the band
          // output's change a cycle after this state begins
          CLOSE:
            if (timer == SETTLE_CYCLES) begin
              state <= ACQUIRE;
              timer <= '0;
              hold <= 1'b0;
              loop_open <= 1'b0;
            end

          ACQUIRE:
            if (lock) state <= LOCKED;

          default: ;
        endcase
    end
endmodule
