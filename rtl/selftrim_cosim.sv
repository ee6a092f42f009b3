// ============================================================================
// selftrim_cosim.sv - selftrim on one input and one output vector
// ============================================================================
`timescale 1ns/1ps

// d_cosim takes each vector's nodes from the most significant bit down, so an
// instance lists i[12] (cmp_q) first and o[19] (code_out[6]) first.
module selftrim_cosim (
    input  logic [12:0] i,
    output logic [19:0] o
);

  selftrim engine (
      .clk      (i[0]),
      .rst_n    (i[1]),
      .mode     (i[2]),
      .cal      (i[3]),
      .t        (i[10:4]),
      .ready    (i[11]),
      .cmp_q    (i[12]),
      .strobe   (o[0]),
      .code     (o[7:1]),
      .sw_in    (o[8]),
      .sw_short (o[9]),
      .sw_x1    (o[10]),
      .sw_out   (o[11]),
      .done     (o[12]),
      .code_out (o[19:13])
  );

endmodule
