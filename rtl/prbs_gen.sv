// ---------------------------------------------------------------------------
// prbs_gen.sv  shared PRBS7 and PRBS31 byte stream, a lane every 8 bits
// ---------------------------------------------------------------------------
// One byte a ckw cycle, bit 0 first on the line. Lane i takes the stream of
// lane 0 delayed by i bytes, so neighbours never share a phase of either
// sequence. The four newest bytes are the generator's state, and the
// stream runs whether or not a lane sends it, so every lane starts on a
// clean sequence.

module prbs_gen #(
  parameter int LANES = 16
) (
  input  logic               ckw,
  input  logic               rst_n,
  input  logic               poly31,
  output logic [8*LANES-1:0] lane_bytes
);

  logic [8*LANES-1:0] history;
  logic [31:0]        recent;
  logic               stuck7;
  logic [7:0]         next7;
  logic [7:0]         next31;

  // recent[31] is the newest bit, recent[32 - k] the bit k back
  assign recent = {history[7:0], history[15:8], history[23:16], history[31:24]};

  // PRBS31 can leave seven zeros behind when the select turns to PRBS7, so
  // a one is put in where the seven-bit state would lock up
  assign stuck7 = recent[31:25] == 7'd0;

  // Recurrences out[n] = out[n-7] ^ out[n-6] and out[n-31] ^ out[n-28]
  always @(*) begin
    next31      = recent[8:1] ^ recent[11:4];
    next7[5:0]  = recent[30:25] ^ recent[31:26] ^ {5'd0, stuck7};
    next7[6]    = recent[31] ^ next7[0];
    next7[7]    = next7[0] ^ next7[1];
  end

  // The reset comes from the TX core domain and seeds the state alone
  always_ff @(posedge ckw)
    if (!rst_n)
      history[31:0] <= '1;
    else
      history <= {history[8*LANES-9:0], poly31 ? next31 : next7};

  assign lane_bytes = history;

endmodule
