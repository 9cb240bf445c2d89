// Selection logic that turns the baseband's I and Q words into the core's cell selections.
module select (
  input  logic        clk_fs,
  input  logic        reset_n,
  input  logic [10:0] word_i,   // two's complement
  input  logic [10:0] word_q,
  output logic [35:0] sel_i,    // 0..30 units, 31..35 binary cells of 16 to 1 LSB
  output logic [35:0] sel_q,
  output logic        sign_i,   // high for a negative word
  output logic        sign_q,
  output logic        load      // toggles once a sample
);

  // MAGNITUDE AND SIGN
  // -1024 has no sign-magnitude code, so it is taken as -1023.
  function automatic logic [9:0] magnitude(input logic [10:0] word);
    logic [10:0] negated;
    negated = -word;
    if (!word[10])
      return word[9:0];
    else if (negated[10])
      return 10'd1023;
    else
      return negated[9:0];
  endfunction

  // CELL SELECTION
  // Units k below m / 32 are on, and binary cell 31 + j takes bit 4 - j of m.
  function automatic logic [35:0] cells(input logic [9:0] m);
    logic [35:0] bits;
    for (int k = 0; k < 31; k++)
      bits[k] = k < m[9:5];
    for (int j = 0; j < 5; j++)
      bits[31 + j] = m[4 - j];
    return bits;
  endfunction

  // OUTPUT REGISTERS
  // Every output leaves straight from a register. Reset drives every sel bit, both signs and
  // load low; the core loads that word with the first strobe after the release.
  always_ff @(posedge clk_fs or negedge reset_n) begin
    if (!reset_n) begin
      sel_i  <= '0;
      sel_q  <= '0;
      sign_i <= 1'b0;
      sign_q <= 1'b0;
      load   <= 1'b0;
    end else begin
      sel_i  <= cells(magnitude(word_i));
      sel_q  <= cells(magnitude(word_q));
      sign_i <= word_i[10];
      sign_q <= word_q[10];
      load   <= !load;
    end
  end

endmodule
