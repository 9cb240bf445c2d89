// Real-number model of the Mondra mixing DAC: the carrier phasor of its output as a Norton current into the port.
`timescale 1ps / 1fs

module mondra_model (
  input  logic [35:0] sel_i,
  input  logic [35:0] sel_q,
  input  logic        sign_i,      // high: the I word is negative
  input  logic        sign_q,      // high: the Q word is negative
  input  logic        load,        // level, one toggle a sample
  input  real         i_leak_re,   // leakage Norton current, mA
  input  real         i_leak_im,
  output real         i_dac_re,    // replica Norton current, mA
  output real         i_dac_im,
  output real         v_port_re,   // port voltage, V
  output real         v_port_im
);

  localparam int CELLS = 36;
  localparam int POINTS = 3;
  localparam real FULL_SCALE = 1023.0;

  // PARAMETERS
  real weight [0:CELLS-1];             // LSB
  real gain_cells [0:1][0:POINTS-1];   // loaded cells at each table point, I then Q
  real gain_re [0:1][0:POINTS-1];      // full-scale I-only and Q-only phasors, mA
  real gain_im [0:1][0:POINTS-1];
  real negative_i_re, negative_i_im;   // a negative I word gives minus this times the positive output
  real negative_q_re, negative_q_im;
  real summation_equal_re, summation_equal_im;
  real summation_opposite_re, summation_opposite_im;
  real admittance_re, admittance_im;           // port with no cell connected, mS
  real admittance_lsb_re, admittance_lsb_im;   // per LSB connected, mS
  real update_q, update_i;                     // ps after the load toggle

  // LATCHED STATE
  logic [35:0] bits_i = '0, bits_q = '0;
  logic        negative_i = 1'b0, negative_q = 1'b0;
  logic        strobe_i = 1'b0, strobe_q = 1'b0;
  logic        load_seen = 1'bx;
  bit          ready = 1'b0;

  // PARAMETER FILE
  string tokens [0:7];
  int    token_count;
  string file_name;
  int    file;
  int    line_number;
  string line;

  task automatic stop(input string message);
    $fatal(1, "mondra_model: %s line %0d: %s", file_name, line_number, message);
  endtask

  function automatic bit is_space(input byte character);
    // Icarus reads "\r" as a plain r, so the control characters are given by code.
    return character == " " || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  task automatic split(input string text);
    int start;
    token_count = 0;
    start = -1;
    for (int index = 0; index <= text.len(); index++) begin
      if (index == text.len() || is_space(text[index]) || text[index] == "#") begin
        if (start >= 0) begin
          if (token_count == 8) stop("too many fields");
          tokens[token_count] = text.substr(start, index - 1);
          token_count++;
          start = -1;
        end
        if (index < text.len() && text[index] == "#") break;
      end else if (start < 0) begin
        start = index;
      end
    end
  endtask

  function automatic real number(input string token);
    real value;
    int digits;
    digits = 0;
    for (int index = 0; index < token.len(); index++) begin
      byte character = token[index];
      if (character >= "0" && character <= "9") digits++;
      else if (!(character == "." || character == "e" || character == "E" || character == "+" || character == "-"))
        $fatal(1, "mondra_model: %s line %0d: not a number: %s", file_name, line_number, token);
    end
    if (digits == 0 || $sscanf(token, "%f", value) != 1)
      $fatal(1, "mondra_model: %s line %0d: not a number: %s", file_name, line_number, token);
    if (value != value || value > 1.0e30 || value < -1.0e30)
      $fatal(1, "mondra_model: %s line %0d: not a finite number: %s", file_name, line_number, token);
    return value;
  endfunction

  // Reads the next line that holds fields; the file must not end before it.
  task automatic next_line(input string key, input int values);
    token_count = 0;
    while (token_count == 0) begin
      if ($feof(file) || $fgets(line, file) == 0) begin
        line_number++;
        stop({"the file ends before ", key});
      end
      line_number++;
      split(line);
    end
    if (tokens[0] != key) stop({"expected ", key, ", found ", tokens[0]});
    if (token_count != values + 1) stop($sformatf("%s takes %0d values, found %0d", key, values, token_count - 1));
  endtask

  task automatic read_parameters;
    if (!$value$plusargs("model_params=%s", file_name)) begin
      line_number = 0;
      file_name = "(none)";
      stop("no +model_params=FILE given");
    end
    file = $fopen(file_name, "r");
    line_number = 0;
    if (file == 0) stop("cannot open the parameter file");

    next_line("format", 2);
    if (tokens[1] != "mondra_model" || tokens[2] != "1") stop("not a mondra_model format 1 file");

    for (int k = 0; k < CELLS; k++) begin
      next_line("weight", 2);
      if (number(tokens[1]) != k) stop($sformatf("expected the weight of cell %0d", k));
      weight[k] = number(tokens[2]);
      if (weight[k] <= 0.0 || weight[k] > 64.0) stop("a cell weight must lie in (0, 64] LSB");
    end

    for (int rail = 0; rail < 2; rail++)
      for (int point = 0; point < POINTS; point++) begin
        next_line(rail == 0 ? "gain_i" : "gain_q", 3);
        gain_cells[rail][point] = number(tokens[1]);
        gain_re[rail][point] = number(tokens[2]);
        gain_im[rail][point] = number(tokens[3]);
      end
    for (int rail = 0; rail < 2; rail++)
      if (!(gain_cells[rail][0] < gain_cells[rail][1] && gain_cells[rail][1] < gain_cells[rail][2]))
        stop("the gain tables must rise in loaded cells");

    next_line("negative_i", 2);
    negative_i_re = number(tokens[1]);
    negative_i_im = number(tokens[2]);
    next_line("negative_q", 2);
    negative_q_re = number(tokens[1]);
    negative_q_im = number(tokens[2]);
    next_line("summation_equal", 2);
    summation_equal_re = number(tokens[1]);
    summation_equal_im = number(tokens[2]);
    next_line("summation_opposite", 2);
    summation_opposite_re = number(tokens[1]);
    summation_opposite_im = number(tokens[2]);
    next_line("port_admittance", 2);
    admittance_re = number(tokens[1]);
    admittance_im = number(tokens[2]);
    next_line("port_admittance_lsb", 2);
    admittance_lsb_re = number(tokens[1]);
    admittance_lsb_im = number(tokens[2]);
    next_line("update_q", 1);
    update_q = number(tokens[1]);
    next_line("update_i", 1);
    update_i = number(tokens[1]);
    if (update_q < 0.0 || update_i < 0.0 || update_q > 8000.0 || update_i > 8000.0)
      stop("update times must lie within one 8 ns sample");
    next_line("end", 0);
    $fclose(file);
  endtask

  // EQUATIONS
  // Quadratic through the three table points, in loaded cells.
  task automatic gain(input int rail, input real cells, output real out_re, output real out_im);
    real basis;
    out_re = 0.0;
    out_im = 0.0;
    for (int point = 0; point < POINTS; point++) begin
      basis = 1.0;
      for (int other = 0; other < POINTS; other++)
        if (other != point)
          basis = basis * (cells - gain_cells[rail][other]) / (gain_cells[rail][point] - gain_cells[rail][other]);
      out_re += basis * gain_re[rail][point];
      out_im += basis * gain_im[rail][point];
    end
  endtask

  task automatic evaluate;
    real only_i, only_q, shared, connected;
    real loaded_i, loaded_q;
    real a_re, a_im, b_re, b_im, s_re, s_im, g_re, g_im;
    real sum_re, sum_im, y_re, y_im, total_re, total_im, magnitude;

    // cell sums in LSB
    only_i = 0.0;
    only_q = 0.0;
    shared = 0.0;
    loaded_i = 0.0;
    loaded_q = 0.0;
    for (int k = 0; k < CELLS; k++) begin
      if (bits_i[k] && !bits_q[k]) only_i += weight[k];
      if (bits_q[k] && !bits_i[k]) only_q += weight[k];
      if (bits_i[k] && bits_q[k]) shared += weight[k];
      if (bits_i[k]) loaded_i += 1.0;
      if (bits_q[k]) loaded_q += 1.0;
    end

    // signed rail phasors s_I G_I(n_I) and s_Q G_Q(n_Q)
    gain(0, loaded_i, g_re, g_im);
    if (negative_i) begin
      a_re = -(negative_i_re * g_re - negative_i_im * g_im);
      a_im = -(negative_i_re * g_im + negative_i_im * g_re);
    end else begin
      a_re = g_re;
      a_im = g_im;
    end
    gain(1, loaded_q, g_re, g_im);
    if (negative_q) begin
      b_re = -(negative_q_re * g_re - negative_q_im * g_im);
      b_im = -(negative_q_re * g_im + negative_q_im * g_re);
    end else begin
      b_re = g_re;
      b_im = g_im;
    end

    // summation term of the cells with both bits
    if (negative_i == negative_q) begin
      s_re = 1.0 + summation_equal_re;
      s_im = summation_equal_im;
    end else begin
      s_re = 1.0 + summation_opposite_re;
      s_im = summation_opposite_im;
    end
    sum_re = (s_re * (a_re + b_re) - s_im * (a_im + b_im)) * shared;
    sum_im = (s_re * (a_im + b_im) + s_im * (a_re + b_re)) * shared;

    i_dac_re = (a_re * only_i + b_re * only_q + sum_re) / FULL_SCALE;
    i_dac_im = (a_im * only_i + b_im * only_q + sum_im) / FULL_SCALE;

    // Each set bit connects its k to the output lines for half of the cycle.
    connected = 0.0;
    for (int k = 0; k < CELLS; k++)
      connected += 0.5 * weight[k] * (bits_i[k] + bits_q[k]);
    y_re = admittance_re + connected * admittance_lsb_re;
    y_im = admittance_im + connected * admittance_lsb_im;
    magnitude = y_re * y_re + y_im * y_im;
    if (magnitude == 0.0) $fatal(1, "mondra_model: the port admittance is zero");

    // v_port = Z_port(n) (i_leak + i_dac)
    total_re = i_leak_re + i_dac_re;
    total_im = i_leak_im + i_dac_im;
    v_port_re = (total_re * y_re + total_im * y_im) / magnitude;
    v_port_im = (total_im * y_re - total_re * y_im) / magnitude;
  endtask

  // UPDATES
  initial begin
    read_parameters();
    load_seen = load;
    ready = 1'b1;
    evaluate();
  end

  // Each toggle of load sends one strobe down each rail, after that rail's own update time.
  // Two toggles closer than the update time would merge into one strobe, which a sample of 8 ns never gives.
  always @(load) begin
    if ((load_seen === 1'b0 || load_seen === 1'b1) && (load === 1'b0 || load === 1'b1)) begin
      strobe_q <= #(update_q) !strobe_q;
      strobe_i <= #(update_i) !strobe_i;
    end
    load_seen = load;
  end

  always @(strobe_q) begin
    // Icarus misreads $isunknown of a concatenation, so each input is checked on its own.
    if ($isunknown(sel_q) || $isunknown(sign_q)) $fatal(1, "mondra_model: sel_q or sign_q is unknown at the Q update");
    bits_q = sel_q;
    negative_q = sign_q;
    if (ready) evaluate();
  end

  always @(strobe_i) begin
    if ($isunknown(sel_i) || $isunknown(sign_i)) $fatal(1, "mondra_model: sel_i or sign_i is unknown at the I update");
    bits_i = sel_i;
    negative_i = sign_i;
    if (ready) evaluate();
  end

  always @(i_leak_re or i_leak_im) if (ready) evaluate();

endmodule
