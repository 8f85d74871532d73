// Reset test of tousca_sar: counts the output bits that are unknown on each
// clock, from X and from random power-up states.
`timescale 1ns / 1ps

module tousca_sar_reset;

  localparam int RUNS = 6;
  localparam int CLOCKS = 260;
  localparam int FIRST_HIGH_CLOCKS = 120;
  localparam int SECOND_LOW_CLOCKS = 6;
  localparam int PERIOD_NS = 10_000;

  // Run 0 keeps the simulator's X power-up state, every other run is deposited
  // from its own seed.
  function automatic int seed_of(input int run);
    case (run)
      1: return 17;
      2: return 4242;
      3: return 90_001;
      4: return 31_337;
      5: return 271_828;
      default: return 0;
    endcase
  endfunction

  // EN moves this far after a rising edge, away from both clock edges
  function automatic int release_delay_ns(input int run);
    case (run % 4)
      0: return 1_000;
      1: return 3_500;
      2: return 6_000;
      default: return 8_500;
    endcase
  endfunction

  int sampled_bits[RUNS];
  int unknown_bits[RUNS];
  int released_clocks[RUNS];

  logic clk = 1'b0;
  always #(PERIOD_NS / 2) clk = ~clk;

  for (genvar run = 0; run < RUNS; run++) begin : runs
    logic en;
    logic cmp;
    logic fast;
    logic cmp_en;
    logic done;
    logic [5:0] trim;
    logic [15:0] lfsr;
    bit released = 1'b0;

    tousca_sar dut (
        .clk   (clk),
        .en    (en),
        .cmp   (cmp),
        .fast  (fast),
        .cmp_en(cmp_en),
        .done  (done),
        .trim  (trim)
    );

    // power-up state
    // EN stays undriven through time 0 so that its fall does not race the
    // deposit. A seed that leaves en_sync[1] low still clears the sequencer at
    // once, because the deposit itself is a falling edge on run.
    // The enum phase is stepped to its value, since Icarus refuses a cast to a
    // type declared inside the DUT.
    initial begin
      int state;
      int steps;
      en = 1'bx;
      if (seed_of(run) != 0) begin
        state = seed_of(run);
        dut.en_sync = $random(state);
        dut.count = $random(state);
        dut.bit_index = $random(state);
        dut.code = $random(state);
        steps = {$random(state)} % 4;
        dut.phase = dut.phase.first();
        repeat (steps) dut.phase = dut.phase.next();
      end
    end

    // EN: low, first calibration, low, second calibration
    initial begin
      #(1_000 + 500 * run) en = 1'b0;
      repeat (4 + run) @(posedge clk);
      #(release_delay_ns(run)) en = 1'b1;
      repeat (FIRST_HIGH_CLOCKS) @(posedge clk);
      #(release_delay_ns(run + 1)) en = 1'b0;
      repeat (SECOND_LOW_CLOCKS) @(posedge clk);
      #(release_delay_ns(run + 2)) en = 1'b1;
    end

    // Comparator: decides on the rising edge and holds CMP low with EN low.
    initial begin
      lfsr = 16'hace1 ^ 16'(run);
      cmp  = 1'b0;
    end

    always @(posedge clk) begin
      lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      cmp  <= (en === 1'b1) ? lfsr[0] : 1'b0;
    end

    // output check
    // Samples are taken on the rising edge, half a period away from the
    // falling edge where every register of the DUT moves.
    always @(posedge clk) begin
      if (en === 1'b1) released = 1'b1;
      sampled_bits[run] += 9;
      unknown_bits[run] += $countbits({fast, cmp_en, done, trim}, 'x, 'z);
      if (released) released_clocks[run]++;
    end
  end

  // report
  initial begin
    int random_starts;
    int sampled_total;
    int unknown_total;
    random_starts = 0;
    sampled_total = 0;
    unknown_total = 0;
    repeat (CLOCKS) @(posedge clk);
    #1;
    for (int run = 0; run < RUNS; run++) begin
      if (seed_of(run) == 0)
        $display("run %0d start unknown seed none sampled_bits %0d unknown_bits %0d released_clocks %0d",
                 run, sampled_bits[run], unknown_bits[run], released_clocks[run]);
      else
        $display("run %0d start random seed %0d sampled_bits %0d unknown_bits %0d released_clocks %0d",
                 run, seed_of(run), sampled_bits[run], unknown_bits[run], released_clocks[run]);
      if (seed_of(run) != 0) random_starts++;
      sampled_total += sampled_bits[run];
      unknown_total += unknown_bits[run];
    end
    $display("total runs %0d random_starts %0d sampled_bits %0d unknown_bits %0d", RUNS,
             random_starts, sampled_total, unknown_total);
    $finish(0);
  end

endmodule
