// Power-up offset search for the TOUSCA channel. EN low resets everything
// at once; its release is synchronised to the falling clock edge. FAST follows
// EN up at once and is held for the charging phase, the loops settle quietly
// at code 32, and the six trim bits are decided from the most significant
// down. The comparator strobes on the rising edge, so every register here
// moves on the falling edge, where the latched decision is stable.
`timescale 1ns / 1ps

module tousca_sar #(
    parameter int FAST_CYCLES    = 48,
    parameter int QUIET_CYCLES   = 16,
    parameter int CYCLES_PER_BIT = 3
) (
    input  logic       clk,
    input  logic       en,
    input  logic       cmp,
    output logic       fast,
    output logic       cmp_en,
    output logic       done,
    output logic [5:0] trim
);

  typedef enum logic [1:0] {
    CHARGE,
    SETTLE,
    SEARCH,
    FINISHED
  } phase_t;

  localparam int COUNT_BITS = $clog2(FAST_CYCLES + QUIET_CYCLES + CYCLES_PER_BIT);

  logic [1:0] en_sync;
  logic run;

  phase_t phase;
  logic [COUNT_BITS-1:0] count;
  logic [2:0] bit_index;
  logic [5:0] code;

  // reset release synchroniser
  always_ff @(negedge clk or negedge en) begin
    if (!en) en_sync <= 2'b00;
    else en_sync <= {en_sync[0], 1'b1};
  end

  assign run = en_sync[1];

  // search sequencer
  always_ff @(negedge clk or negedge run) begin
    if (!run) begin
      phase     <= CHARGE;
      count     <= '0;
      bit_index <= 3'd5;
      code      <= 6'd32;
    end else begin
      case (phase)
        CHARGE: begin
          if (count == COUNT_BITS'(FAST_CYCLES - 1)) begin
            phase <= SETTLE;
            count <= '0;
          end else begin
            count <= count + 1'b1;
          end
        end

        // The trial of bit 5 is code 32 itself, so the last settle cycle
        // reads its decision.
        SETTLE: begin
          if (count == COUNT_BITS'(QUIET_CYCLES - 1)) begin
            phase <= SEARCH;
            count <= '0;
            code  <= next_code(code, bit_index, cmp);
            bit_index <= bit_index - 1'b1;
          end else begin
            count <= count + 1'b1;
          end
        end

        SEARCH: begin
          if (count == COUNT_BITS'(CYCLES_PER_BIT - 1)) begin
            count <= '0;
            code  <= next_code(code, bit_index, cmp);
            if (bit_index == 3'd0) phase <= FINISHED;
            else bit_index <= bit_index - 1'b1;
          end else begin
            count <= count + 1'b1;
          end
        end

        default: ;
      endcase
    end
  end

  // Keep the bit under trial while OUT is still below BUF (cmp high), then
  // try the next one.
  function automatic logic [5:0] next_code(input logic [5:0] current, input logic [2:0] index,
                                           input logic keep);
    logic [5:0] result;
    result = current;
    result[index] = keep;
    if (index != 3'd0) result[index-1] = 1'b1;
    return result;
  endfunction

  // FAST rises with EN itself, not with the synchronised release, so the WE
  // amplifier's clamp holds MP_PASS from the first microsecond.
  assign fast   = en && (phase == CHARGE);
  assign cmp_en = run && (phase == SETTLE || phase == SEARCH);
  assign done   = run && (phase == FINISHED);
  assign trim   = code;

endmodule
