`timescale 1ps/1fs

// Output divide-by-2 on rising ring edges
module divide2_model (
  input  logic ring,
  output logic out
);

  initial out = 0;

  always @(posedge ring) out <= !out;

endmodule
