// ==========================================================================
// trim_sar_no_exit.sv      trim_sar whose SETTLE and DONE keep trim
// ==========================================================================

`timescale 1ns/1ps

module trim_sar #(
  parameter int NINT = 4
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       sign,
  output logic [5:0] code,
  output logic       half,
  output logic       trim,
  output logic       zero,
  output logic       strobe,
  output logic       ready
);

  localparam int COUNT_BITS = (NINT > 1) ? $clog2(NINT) : 1;

  typedef enum logic [2:0] {
    START     = 3'd0,
    SHORT     = 3'd1,
    INTEGRATE = 3'd2,
    DECIDE    = 3'd3,
    SETTLE    = 3'd4,
    DONE      = 3'd5
  } state_t;

  state_t                state;
  logic [5:0]            trial_bit;
  logic [COUNT_BITS-1:0] count;
  logic [1:0]            reset_sync;
  logic                  run_n;
  logic [5:0]            kept;

  // ---- Reset synchronizer --------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign run_n = reset_sync[1];

  // ---- Search --------------------------------------------------------------

  // sign is sampled only at the edge that ends strobe, after the comparator
  // latch has held it for a whole clock, so it needs no synchronizer.
  assign kept = sign ? (code & ~trial_bit) : code;

  // In reset the hold runs at the middle of the offset-binary range, code
  // 32 with the half element on (31.5 codes), so the untrimmed offset read
  // there carries no half-step bias.
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      state     <= START;
      trial_bit <= 6'b100000;
      count     <= '0;
      code      <= 6'b100000;
      half      <= 1'b1;
      trim      <= 1'b0;
      zero      <= 1'b0;
      strobe    <= 1'b0;
      ready     <= 1'b0;
    end else begin
      case (state)
        START: begin
          trim  <= 1'b1;
          half  <= 1'b1;
          zero  <= 1'b1;
          state <= SHORT;
        end

        SHORT: begin
          zero  <= 1'b0;
          count <= COUNT_BITS'(NINT - 1);
          state <= INTEGRATE;
        end

        INTEGRATE: begin
          if (count == '0) begin
            strobe <= 1'b1;
            state  <= DECIDE;
          end else begin
            count <= count - 1'b1;
          end
        end

        DECIDE: begin
          strobe <= 1'b0;
          if (trial_bit[0]) begin
            code  <= kept;
            half  <= 1'b0;
            trim  <= 1'b0;
            count <= COUNT_BITS'(1);
            state <= SETTLE;
          end else begin
            code      <= kept | (trial_bit >> 1);
            trial_bit <= trial_bit >> 1;
            zero      <= 1'b1;
            state     <= SHORT;
          end
        end

        SETTLE: begin
          if (count == '0) begin
            ready <= 1'b1;
            state <= DONE;
          end else begin
            count <= count - 1'b1;
          end
        end

        DONE: ;

        // Unused encodings restart the search from the middle code.
        default: begin
          state     <= START;
          trial_bit <= 6'b100000;
          code      <= 6'b100000;
          half      <= 1'b1;
          trim      <= 1'b0;
          zero      <= 1'b0;
          strobe    <= 1'b0;
          ready     <= 1'b0;
        end
      endcase
    end
  end

endmodule
