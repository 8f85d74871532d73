// d_cosim wrapper: vlnggen reorders ports, so the search logic is reached
// through one input vector and one output vector.
`timescale 1ns / 1ps

module tousca_sar_cosim (
    input  logic [2:0] in,   // {cmp, en, clk}
    output logic [8:0] out   // {fast, cmp_en, done, trim[5:0]}
);

  tousca_sar sar (
      .clk   (in[0]),
      .en    (in[1]),
      .cmp   (in[2]),
      .fast  (out[8]),
      .cmp_en(out[7]),
      .done  (out[6]),
      .trim  (out[5:0])
  );

endmodule
