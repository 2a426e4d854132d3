// ---------------------------------------------------------------------------
// clock_buffer.sv  kit buffer cell that carries a generated clock
// ---------------------------------------------------------------------------
// The constraints define each divided clock on u_cell/Y, so the cell is
// instanced here by name and never left to synthesis.

module clock_buffer (
  input  logic in,
  output logic out
);

  BUFx4_ASAP7_75t_R u_cell (
    .A (in),
    .Y (out)
  );

endmodule
