// Trim search for the Rudlo filter: successive approximation of the 5-bit code, then two checks.
module rudlo_trim_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       test_en,
  input  logic       cmp,
  input  logic [4:0] fuse_code,
  output logic [4:0] code,
  output logic       test,
  output logic       cmp_reset,
  output logic [4:0] result,
  output logic       done,
  output logic       valid
);

  typedef enum logic [2:0] {
    IDLE,
    POWER_UP,
    SEARCH,
    CHECK_LOW,
    CHECK_HIGH,
    FINISHED
  } state_t;

  state_t     state;
  logic [1:0] test_en_sync;
  logic       waited;        // first power-up cycle is over
  logic [2:0] bit_index;
  logic [4:0] trial;         // code driven while test is 1
  logic [4:0] found;
  logic       low_passed;    // cmp was 1 at the lower check code
  logic       reset_toggle;  // flips at every rising edge that starts a decision
  logic       reset_follow;

  // SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) test_en_sync <= '0;
    else        test_en_sync <= {test_en_sync[0], test_en};

  // SEARCH AND CHECKS
  wire [4:0] trial_bit = 5'b00001 << bit_index;
  wire [4:0] kept      = cmp ? trial : trial & ~trial_bit;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      test         <= 1'b0;
      waited       <= 1'b0;
      bit_index    <= '0;
      trial        <= '0;
      found        <= '0;
      low_passed   <= 1'b0;
      reset_toggle <= 1'b0;
      result       <= '0;
      done         <= 1'b0;
      valid        <= 1'b0;
    end else if (!test_en_sync[1]) begin
      // result and valid stay readable until the next search starts
      state  <= IDLE;
      test   <= 1'b0;
      waited <= 1'b0;
      trial  <= '0;
      done   <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          state  <= POWER_UP;
          test   <= 1'b1;
          result <= '0;
          valid  <= 1'b0;
        end

        POWER_UP: begin
          waited <= 1'b1;
          if (waited) begin
            state        <= SEARCH;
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
          state  <= FINISHED;
          trial  <= found;
          result <= found;
          valid  <= low_passed && !cmp && found != 5'd31;
          done   <= 1'b1;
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

  // CODE MUX
  assign code = test ? trial : fuse_code;

endmodule
