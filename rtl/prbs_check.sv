// ---------------------------------------------------------------------------
// prbs_check.sv  self-synchronising PRBS7 and PRBS31 checker
// ---------------------------------------------------------------------------
// Every received bit is compared with the XOR of the received bits at its
// taps, so the checker locks after 7 (31) bits with no seed. One line error
// shows as three error bits, and the count is in checker errors.

module prbs_check (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        poly31,
  input  logic [31:0] word,
  input  logic        count_en,
  input  logic        clear,
  output logic        error_any,
  output logic        locked,
  output logic [23:0] errors
);

  logic [30:0] history;
  logic [62:0] stream;
  logic [31:0] flags;
  logic [5:0]  flag_count;

  // Error flags
  assign stream = {word, history};

  for (genvar i = 0; i < 32; i++) begin : flag
    assign flags[i] = poly31 ? stream[31 + i] ^ stream[i] ^ stream[i + 3]
                             : stream[31 + i] ^ stream[24 + i] ^ stream[25 + i];
  end

  assign flag_count = 6'($countones(flags));

  // Lock and count
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history   <= 31'd0;
      error_any <= 1'b0;
      locked    <= 1'b0;
      errors    <= 24'd0;
    end else begin
      history   <= word[31:1];
      error_any <= |flags;
      if (clear)
        locked <= 1'b0;
      else if (flags == 32'd0)
        locked <= 1'b1;
      if (clear)
        errors <= 24'd0;
      else if (count_en && errors < 24'hffffff - 24'd32)
        errors <= errors + {18'd0, flag_count};
    end
  end

endmodule
