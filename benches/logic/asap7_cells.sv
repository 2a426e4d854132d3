// ---------------------------------------------------------------------------
// asap7_cells.sv  Icarus models of the kit cells instanced in rtl/
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

module BUFx4_ASAP7_75t_R (
  input  logic A,
  output logic Y
);

  assign Y = A;

endmodule
