// Drives mondra_model with a list of signed codes and a leakage of tones, and records the port.
`timescale 1ps / 1fs

module model_testbench;

  localparam real FIRST_LOAD = 1000.0;   // ps, after the model has read its parameters
  localparam real PI = 3.141592653589793;

  logic [35:0] sel_i = '0, sel_q = '0;
  logic        sign_i = 1'b0, sign_q = 1'b0, load = 1'b0;
  real         i_leak_re = 0.0, i_leak_im = 0.0;
  real         i_dac_re, i_dac_im, v_port_re, v_port_im;
  real         leak_dac_re, leak_dac_im, v_leak_re, v_leak_im;

  mondra_model replica (
    .sel_i, .sel_q, .sign_i, .sign_q, .load, .i_leak_re, .i_leak_im,
    .i_dac_re, .i_dac_im, .v_port_re, .v_port_im);

  // The same port with every cell idle, for the leakage alone.
  mondra_model idle (
    .sel_i('0), .sel_q('0), .sign_i(1'b0), .sign_q(1'b0), .load, .i_leak_re, .i_leak_im,
    .i_dac_re(leak_dac_re), .i_dac_im(leak_dac_im), .v_port_re(v_leak_re), .v_port_im(v_leak_im));

  // STIMULUS
  real    sample_ps, grid_ps, record_from_ps;
  int     tone_count, sample_count;
  real    tone_hz [0:63];
  real    tone_re [0:63];
  real    tone_im [0:63];
  int     code_i [0:65535];
  int     code_q [0:65535];
  string  stimulus_name, waveform_name, key;
  int     stimulus, waveform, line_number;

  task automatic check_line(input string name, input int count, input int found);
    line_number++;
    if (found != count || key != name)
      $fatal(1, "model_testbench: %s line %0d: expected %s with %0d values", stimulus_name, line_number, name,
             count - 1);
  endtask

  task automatic read_stimulus;
    real value;
    if (!$value$plusargs("stimulus=%s", stimulus_name)) $fatal(1, "model_testbench: no +stimulus=FILE given");
    if (!$value$plusargs("waveform=%s", waveform_name)) $fatal(1, "model_testbench: no +waveform=FILE given");
    stimulus = $fopen(stimulus_name, "r");
    if (stimulus == 0) $fatal(1, "model_testbench: cannot open %s", stimulus_name);
    line_number = 0;
    check_line("sample_ps", 2, $fscanf(stimulus, "%s %f\n", key, sample_ps));
    check_line("grid_ps", 2, $fscanf(stimulus, "%s %f\n", key, grid_ps));
    check_line("record_from_ps", 2, $fscanf(stimulus, "%s %f\n", key, record_from_ps));
    check_line("tones", 2, $fscanf(stimulus, "%s %d\n", key, tone_count));
    if (tone_count < 0 || tone_count > 64) $fatal(1, "model_testbench: at most 64 tones");
    for (int tone = 0; tone < tone_count; tone++)
      check_line("tone", 4, $fscanf(stimulus, "%s %f %f %f\n", key, tone_hz[tone], tone_re[tone], tone_im[tone]));
    check_line("samples", 2, $fscanf(stimulus, "%s %d\n", key, sample_count));
    if (sample_count < 1 || sample_count > 65536) $fatal(1, "model_testbench: 1 to 65536 samples");
    for (int sample = 0; sample < sample_count; sample++) begin
      check_line("code", 3, $fscanf(stimulus, "%s %d %d\n", key, code_i[sample], code_q[sample]));
      if (code_i[sample] < -1023 || code_i[sample] > 1023 || code_q[sample] < -1023 || code_q[sample] > 1023)
        $fatal(1, "model_testbench: %s line %0d: a code lies outside -1023 to 1023", stimulus_name, line_number);
    end
    check_line("end", 1, $fscanf(stimulus, "%s\n", key));
    if (!(sample_ps > 0.0 && grid_ps > 0.0 && grid_ps <= sample_ps))
      $fatal(1, "model_testbench: the grid must be finer than a sample");
    $fclose(stimulus);
  endtask

  // Units k < m / 32 and binary cell 31 + j from bit 4 - j of the magnitude m.
  function automatic logic [35:0] cells(input int magnitude);
    logic [35:0] bits;
    bits = '0;
    for (int k = 0; k < 31; k++) bits[k] = k < (magnitude >> 5);
    for (int j = 0; j < 5; j++) bits[31 + j] = magnitude[4 - j];
    return bits;
  endfunction

  // SAMPLES
  initial begin
    read_stimulus();
    #(FIRST_LOAD);
    for (int sample = 0; sample < sample_count; sample++) begin
      sel_i = cells(code_i[sample] < 0 ? -code_i[sample] : code_i[sample]);
      sel_q = cells(code_q[sample] < 0 ? -code_q[sample] : code_q[sample]);
      sign_i = code_i[sample] < 0;
      sign_q = code_q[sample] < 0;
      load = !load;
      #(sample_ps);
    end
  end

  // LEAKAGE AND RECORD
  // The leakage is set on each grid point and the port is written a femtosecond later, after
  // both models have taken it.
  initial begin : record
    real time_ps, phase, stop_ps;
    #0;
    wait (waveform_name != "");
    waveform = $fopen(waveform_name, "w");
    if (waveform == 0) $fatal(1, "model_testbench: cannot write %s", waveform_name);
    stop_ps = FIRST_LOAD + sample_count * sample_ps;
    while ($realtime < stop_ps) begin
      time_ps = $realtime;
      i_leak_re = 0.0;
      i_leak_im = 0.0;
      for (int tone = 0; tone < tone_count; tone++) begin
        phase = 2.0 * PI * tone_hz[tone] * time_ps * 1.0e-12;
        i_leak_re += tone_re[tone] * $cos(phase) - tone_im[tone] * $sin(phase);
        i_leak_im += tone_re[tone] * $sin(phase) + tone_im[tone] * $cos(phase);
      end
      #0.001;
      if (time_ps >= record_from_ps)
        $fwrite(waveform, "%.3f %.9e %.9e %.9e %.9e %.9e %.9e\n", time_ps, v_port_re, v_port_im, v_leak_re,
                v_leak_im, i_dac_re, i_dac_im);
      #(grid_ps - 0.001);
    end
    $fclose(waveform);
    $finish;
  end

endmodule
