// Trim search for the Rudlo filter: the gain code, then the cutoff code, on one successive-approximation engine.
module rudlo_trim_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       test_en,
  input  logic       cmp,
  input  logic [4:0] fuse_code,
  input  logic [4:0] fuse_gcode,
  output logic [4:0] code,
  output logic [4:0] gcode,
  output logic       test,
  output logic       gain_phase,
  output logic       ghalf,
  output logic       cmp_reset,
  output logic       tone_hi,
  output logic [4:0] result,
  output logic [4:0] gresult,
  output logic       done,
  output logic       valid,
  output logic       code_edge
);

  typedef enum logic [2:0] {
    IDLE,
    WAIT,
    SEARCH,
    CHECK_LOW,
    CHECK_HIGH,
    FINISHED
  } state_t;

  state_t     state;
  logic [1:0] test_en_sync;
  logic       waited;        // first wait cycle is over
  logic [2:0] bit_index;
  logic [4:0] trial;         // code under decision, gcode in phase G and code in phase F
  logic [4:0] found;
  logic [4:0] gain_found;    // G, held on gcode through phase F
  logic       low_passed;    // cmp was 1 at the lower check code
  logic       gain_passed;
  logic       reset_toggle;  // flips at every rising edge that starts a decision
  logic       reset_follow;

  // SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) test_en_sync <= '0;
    else        test_en_sync <= {test_en_sync[0], test_en};

  // DECISION AND CHECK RULES
  wire [4:0] trial_bit = 5'b00001 << bit_index;
  wire [4:0] kept      = cmp ? trial : trial & ~trial_bit;

  // Phase G is strict, because its range has margin and an end code means a missing
  // tone or a broken part. Phase F ignores a check that falls outside 0 to 31, because
  // the extreme corners trim at the ends of the cutoff range.
  wire gain_checks  = low_passed && !cmp && found != 5'd0 && found != 5'd31;
  wire cutoff_low   = low_passed || found == 5'd0;
  wire cutoff_high  = !cmp || found >= 5'd30;

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      test         <= 1'b0;
      gain_phase   <= 1'b0;
      ghalf        <= 1'b1;
      tone_hi      <= 1'b0;
      waited       <= 1'b0;
      bit_index    <= '0;
      trial        <= '0;
      found        <= '0;
      gain_found   <= '0;
      low_passed   <= 1'b0;
      gain_passed  <= 1'b0;
      reset_toggle <= 1'b0;
      result       <= '0;
      gresult      <= '0;
      done         <= 1'b0;
      valid        <= 1'b0;
      code_edge    <= 1'b0;
    end else if (!test_en_sync[1]) begin
      // results stay readable until the next search starts
      state      <= IDLE;
      test       <= 1'b0;
      gain_phase <= 1'b0;
      ghalf      <= 1'b1;
      tone_hi    <= 1'b0;
      waited     <= 1'b0;
      trial      <= '0;
      done       <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          state       <= WAIT;
          test        <= 1'b1;
          gain_phase  <= 1'b1;
          ghalf       <= 1'b0;
          gain_found  <= '0;
          gain_passed <= 1'b0;
          result      <= '0;
          gresult     <= '0;
          valid       <= 1'b0;
          code_edge   <= 1'b0;
        end

        WAIT: begin
          waited <= 1'b1;
          if (waited) begin
            state        <= SEARCH;
            waited       <= 1'b0;
            bit_index    <= 3'd4;
            trial        <= 5'b10000;
            reset_toggle <= ~reset_toggle;
          end
        end

        SEARCH: begin
          reset_toggle <= ~reset_toggle;
          if (bit_index != 0) begin
            trial     <= kept | (trial_bit >> 1);
            bit_index <= bit_index - 3'd1;
          end else begin
            state <= CHECK_LOW;
            found <= kept;
            trial <= (kept == 0) ? 5'd0 : kept - 5'd1;
          end
        end

        CHECK_LOW: begin
          state        <= CHECK_HIGH;
          low_passed   <= cmp;
          trial        <= (found >= 5'd30) ? 5'd31 : found + 5'd2;
          reset_toggle <= ~reset_toggle;
        end

        CHECK_HIGH: begin
          if (gain_phase) begin
            // into phase F, the tester changes tone during the next two wait cycles
            state       <= WAIT;
            gain_phase  <= 1'b0;
            ghalf       <= 1'b1;
            tone_hi     <= 1'b1;
            trial       <= '0;
            gain_found  <= found;
            gain_passed <= gain_checks;
          end else begin
            state     <= FINISHED;
            trial     <= found;
            result    <= found;
            gresult   <= gain_found;
            valid     <= gain_passed && cutoff_low && cutoff_high;
            code_edge <= found == 5'd0 || found == 5'd31;
            done      <= 1'b1;
          end
        end

        default: ;
      endcase
    end
  end

  // COMPARATOR RESET
  // The falling-edge copy ends the pulse at mid-cycle, so cmp_reset is high for
  // the first half of each decision cycle without gating the clock.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) reset_follow <= 1'b0;
    else        reset_follow <= reset_toggle;

  assign cmp_reset = reset_toggle ^ reset_follow;

  // CODE MUXES
  // The cutoff code stays at 0 through phase G, where the passband tone must see the DC gain.
  assign code  = !test ? fuse_code  : gain_phase ? 5'd0  : trial;
  assign gcode = !test ? fuse_gcode : gain_phase ? trial : gain_found;

endmodule
