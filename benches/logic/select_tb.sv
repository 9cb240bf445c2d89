// Testbench that drives the selection logic into the ideal model and checks every sample.
`timescale 1ps / 1ps

module select_tb;

  localparam int PERIOD = 8000;          // clk_fs, 125 MHz
  localparam int RANDOM_WORDS = 2000;
  localparam real FULL_SCALE = 1023.0;

  logic        clk_fs = 1'b0;
  logic        reset_n;
  logic        clock_on = 1'b0;
  logic [10:0] word_i = 'x;
  logic [10:0] word_q = 'x;
  logic [35:0] sel_i, sel_q;
  logic        sign_i, sign_q, load;
  real         i_dac_re, i_dac_im, v_port_re, v_port_im;

  select dut (.*);

  mondra_model model (
    .sel_i, .sel_q, .sign_i, .sign_q, .load,
    .i_leak_re(0.0), .i_leak_im(0.0),
    .i_dac_re, .i_dac_im, .v_port_re, .v_port_im
  );

  always #(PERIOD / 2) if (clock_on) clk_fs = !clk_fs;

  // RESET
  // Counts output bits that are unknown, and known bits away from MID. The clock is still at
  // first, as in the core, whose sample clock is held by the same reset.
  int reset_unknowns = 0;
  int failures = 0;

  task automatic check_reset();
    logic [74:0] outputs;
    outputs = {sel_i, sel_q, sign_i, sign_q, load};
    for (int n = 0; n < $bits(outputs); n++)
      if (outputs[n] !== 1'b0 && outputs[n] !== 1'b1)
        reset_unknowns++;
      else if (outputs[n] !== 1'b0)
        failures++;
  endtask

  // EXPECTED OUTPUT
  // With ideal parameters the model gives the commanded complex word. The full-scale phasors
  // are taken from the model's parameter file, never from the model's output, so a swapped
  // sign or rail shows.
  real gain_i_re, gain_i_im, gain_q_re, gain_q_im;
  int  checks = 0;

  task automatic read_gains();
    string file_name, line, key;
    int file, cells, found;
    real re, im;
    found = 0;
    if (!$value$plusargs("model_params=%s", file_name))
      $fatal(1, "select_tb: no +model_params");
    file = $fopen(file_name, "r");
    if (file == 0)
      $fatal(1, "select_tb: cannot read %s", file_name);
    while ($fgets(line, file)) begin
      if ($sscanf(line, "%s %d %f %f", key, cells, re, im) == 4 && cells == 36) begin
        if (key == "gain_i") begin
          gain_i_re = re;
          gain_i_im = im;
          found++;
        end else if (key == "gain_q") begin
          gain_q_re = re;
          gain_q_im = im;
          found++;
        end
      end
    end
    $fclose(file);
    if (found != 2)
      $fatal(1, "select_tb: %s lacks the full-scale gain_i or gain_q", file_name);
  endtask

  function automatic int value(input logic [10:0] word);
    int number = $signed(word);
    return number < -1023 ? -1023 : number;
  endfunction

  task automatic apply(input logic [10:0] next_i, input logic [10:0] next_q);
    @(negedge clk_fs);
    word_i = next_i;
    word_q = next_q;
    @(posedge clk_fs);
    #(PERIOD - 1000);
  endtask

  task automatic check(input logic [10:0] next_i, input logic [10:0] next_q);
    real expected_re, expected_im, error;
    apply(next_i, next_q);
    expected_re = (value(next_i) * gain_i_re + value(next_q) * gain_q_re) / FULL_SCALE;
    expected_im = (value(next_i) * gain_i_im + value(next_q) * gain_q_im) / FULL_SCALE;
    error = $sqrt((i_dac_re - expected_re) ** 2 + (i_dac_im - expected_im) ** 2);
    checks++;

    // A zero word carries sign 0, which the output can't show.
    if ((value(next_i) == 0 && sign_i !== 1'b0) || (value(next_q) == 0 && sign_q !== 1'b0)) begin
      failures++;
      $display("miss: a zero word gives a sign");
    end

    // A quarter LSB of tolerance, so a slip of one LSB on either rail fails.
    if (error > 0.25 * $sqrt(gain_i_re ** 2 + gain_i_im ** 2) / FULL_SCALE) begin
      failures++;
      if (failures <= 20)
        $display("miss: I %0d Q %0d gives %g%+gj, expected %g%+gj",
                 value(next_i), value(next_q), i_dac_re, i_dac_im, expected_re, expected_im);
    end
  endtask

  // STIMULUS
  int seed = 20261220;
  int code;

  initial begin
    read_gains();
    #1 reset_n = 1'b0;
    #(PERIOD);
    check_reset();
    clock_on = 1'b1;
    repeat (3) @(posedge clk_fs);
    #1000;
    check_reset();
    word_i = '0;
    word_q = '0;
    @(negedge clk_fs) reset_n = 1'b1;

    // zero and full scale in every quadrant
    check(11'sd0, 11'sd0);
    for (int quadrant = 0; quadrant < 4; quadrant++) begin
      check(quadrant[0] ? -11'sd1023 : 11'sd1023, quadrant[1] ? -11'sd1023 : 11'sd1023);
      check(quadrant[0] ? -11'sd1023 : 11'sd1023, 11'sd0);
      check(11'sd0, quadrant[1] ? -11'sd1023 : 11'sd1023);
    end
    check(-11'sd1024, -11'sd1024);
    check(-11'sd1024, 11'sd1023);
    check(11'sd1023, -11'sd1024);

    // every thermometer boundary on each rail, both signs
    for (int unit = 1; unit < 32; unit++)
      for (int offset = -2; offset <= 1; offset++) begin
        code = 32 * unit + offset;
        if (code > 1023) continue;
        check(code, 11'sd0);
        check(-code, 11'sd0);
        check(11'sd0, code);
        check(11'sd0, -code);
        check(code, 1023 - code);
        check(-code, code - 1023);
      end

    // cells that carry both bits
    check(11'sd600, -11'sd400);
    check(-11'sd600, 11'sd400);
    check(11'sd517, 11'sd517);
    check(-11'sd517, -11'sd517);
    check(11'sd31, -11'sd31);
    check(11'sd992, 11'sd991);
    for (int code = 1; code < 1024; code = code * 2 + 1)
      check(code, -code);

    // random words
    for (int n = 0; n < RANDOM_WORDS; n++)
      check($random(seed), $random(seed));

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
