`timescale 1ns/1fs

// Drives nesaf_adc from a stimulus file and writes one line a decision
module nesaf_model_tb;
  localparam real PI = 3.141592653589793;
  localparam int PATHS = 63;

  real VINP = 0.0;
  real VINN = 0.0;
  logic CLK = 0;
  logic rst_n = 0;
  logic [5:0] D;

  nesaf_adc adc (
    .VINP(VINP),
    .VINN(VINN),
    .CLK(CLK),
    .rst_n(rst_n),
    .D(D)
  );

  // stimulus
  real period;
  real first;
  real step;
  int samples;
  bit sine_input;
  real amplitude;
  real frequency;
  real phase_deg;
  real vcm;
  real pwl_time[$];
  real pwl_value[$];
  int codes_file;
  int words_file = 0;

  `include "nesaf_text.svh"

  // stimulus file

  task automatic read_number(input string path, input int line_number, input string key, input string text,
                             output real value);
    if (!is_plain_number(text))
      $fatal(1, "nesaf_model_tb: %s line %0d: %s wants a plain number, not '%s'", path, line_number, key, text);
    value = text.atoreal();
    if (!(value - value == 0.0))
      $fatal(1, "nesaf_model_tb: %s line %0d: %s is not finite", path, line_number, key);
  endtask

  task automatic read_stimulus(input string path);
    localparam int KEYS = 9;
    string names[KEYS];
    bit seen[KEYS];
    int file;
    int line_number;
    int words;
    int key_index;
    string line;
    string key;
    string text;
    string extra;
    string kind;
    string missing;
    real value;
    real point_value;

    names = '{"period", "first", "samples", "step", "input", "amplitude", "frequency", "phase_deg", "vcm"};
    foreach (seen[index])
      seen[index] = 0;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "nesaf_model_tb: cannot open the stimulus file %s", path);

    line_number = 0;
    while ($fgets(line, file) != 0) begin
      line_number++;
      split_line(line, words, key, text, extra);
      if (words == 0)
        continue;

      if (key == "pwl") begin
        if (words != 3)
          $fatal(1, "nesaf_model_tb: %s line %0d: pwl wants a time and a voltage: %s", path, line_number, line);
        read_number(path, line_number, "the pwl time", text, value);
        read_number(path, line_number, "the pwl voltage", extra, point_value);
        if (pwl_time.size() != 0 && !(value > pwl_time[pwl_time.size() - 1]))
          $fatal(1, "nesaf_model_tb: %s line %0d: pwl times must rise", path, line_number);
        pwl_time.push_back(value);
        pwl_value.push_back(point_value);
        continue;
      end

      key_index = -1;
      for (int index = 0; index < KEYS; index++)
        if (key == names[index])
          key_index = index;
      if (key_index < 0)
        $fatal(1, "nesaf_model_tb: %s line %0d: unknown key %s", path, line_number, key);
      if (seen[key_index])
        $fatal(1, "nesaf_model_tb: %s line %0d: %s is given twice", path, line_number, key);
      if (words != 2)
        $fatal(1, "nesaf_model_tb: %s line %0d: %s wants one value: %s", path, line_number, key, line);
      seen[key_index] = 1;

      if (key == "input") begin
        if (text != "pwl" && text != "sine")
          $fatal(1, "nesaf_model_tb: %s line %0d: input is pwl or sine, not %s", path, line_number, text);
        kind = text;
        continue;
      end
      if (key == "samples") begin
        if (!is_plain_number(text) || text.atoi() < 1 || $sformatf("%0d", text.atoi()) != text)
          $fatal(1, "nesaf_model_tb: %s line %0d: samples wants a positive whole number", path, line_number);
        samples = text.atoi();
        continue;
      end
      read_number(path, line_number, key, text, value);
      if (key == "period")
        period = value;
      else if (key == "first")
        first = value;
      else if (key == "step")
        step = value;
      else if (key == "amplitude")
        amplitude = value;
      else if (key == "frequency")
        frequency = value;
      else if (key == "phase_deg")
        phase_deg = value;
      else
        vcm = value;
    end
    $fclose(file);

    missing = "";
    for (int index = 0; index < 5; index++)
      if (!seen[index])
        missing = {missing, " ", names[index]};
    if (seen[4] && kind == "sine")
      for (int index = 5; index < KEYS; index++)
        if (!seen[index])
          missing = {missing, " ", names[index]};
    if (missing.len() != 0)
      $fatal(1, "nesaf_model_tb: %s lacks%s", path, missing);

    sine_input = kind == "sine";
    if (sine_input && pwl_time.size() != 0)
      $fatal(1, "nesaf_model_tb: %s has pwl lines but a sine input", path);
    if (!sine_input) begin
      if (pwl_time.size() == 0)
        $fatal(1, "nesaf_model_tb: %s has a pwl input without pwl lines", path);
      for (int index = 5; index < 8; index++)
        if (seen[index])
          $fatal(1, "nesaf_model_tb: %s gives %s for a pwl input", path, names[index]);
      // the model reads only VINP - VINN, so a pwl file may leave the common mode out
      if (!seen[8])
        vcm = 1.2;
    end
    if (!(period > 0.0 && step > 0.0 && first > 0.0))
      $fatal(1, "nesaf_model_tb: %s: period, step and first must be positive", path);
    if (seconds_to_fs(step) < 1)
      $fatal(1, "nesaf_model_tb: %s: step is below the 1 fs resolution", path);
  endtask

  // differential input at t seconds
  int segment = 0;

  function automatic real vdiff_at(input real t);
    if (sine_input)
      return amplitude * $sin(2.0 * PI * frequency * t + phase_deg * PI / 180.0);
    if (t <= pwl_time[0])
      return pwl_value[0];
    if (t >= pwl_time[pwl_time.size() - 1])
      return pwl_value[pwl_time.size() - 1];
    while (pwl_time[segment + 1] < t)
      segment++;
    return pwl_value[segment] + (pwl_value[segment + 1] - pwl_value[segment]) * (t - pwl_time[segment])
           / (pwl_time[segment + 1] - pwl_time[segment]);
  endfunction

  // Each update holds the value at the middle of the interval that it starts, so that holding
  // the input adds no half-step delay.
  task automatic drive_input();
    longint step_fs;
    longint index;
    real vd;
    step_fs = seconds_to_fs(step);
    index = 0;
    forever begin
      wait_until(index * step_fs);
      vd = vdiff_at((index * step_fs + step_fs / 2.0) * 1e-15);
      VINP = vcm + vd / 2.0;
      VINN = vcm - vd / 2.0;
      index++;
    end
  endtask

  // CLK switches at the 50 % points of the decks' 100 ps edges. The TH word of each rising edge
  // is read at the next one, before the model updates it. D holds the Gray word of rising edge n
  // from 1.5 to 2.5 periods after it, so it is read at edge n + 2 and written under decision n.
  // Two more edges are run for the last decision's word.
  task automatic drive_clock();
    longint period_fs;
    longint first_fs;
    longint edge_fs;
    string thermometer;
    period_fs = seconds_to_fs(period);
    first_fs = seconds_to_fs(first);
    for (int edge_index = 0; edge_index <= samples + 1; edge_index++) begin
      edge_fs = first_fs + edge_index * period_fs;
      wait_until(edge_fs);
      if (edge_index > 0 && edge_index <= samples) begin
        thermometer = "";
        for (int k = 1; k <= PATHS; k++)
          thermometer = {thermometer, adc.th[k] === 1'b1 ? "1" : adc.th[k] === 1'b0 ? "0" : "x"};
        $fdisplay(codes_file, "%0d %.10e %0d %s", edge_index - 1, (edge_fs - period_fs) * 1e-15,
                  $countones(adc.th), thermometer);
      end
      if (edge_index > 1 && words_file != 0)
        $fdisplay(words_file, "%0d %.10e %b", edge_index - 2, (edge_fs - 2 * period_fs) * 1e-15, D);
      if (edge_index == samples + 1)
        break;
      CLK = 1;
      wait_until(edge_fs + period_fs / 2);
      CLK = 0;
    end
    $fclose(codes_file);
    if (words_file != 0)
      $fclose(words_file);
    $finish;
  endtask

  // rst_n is asserted from time zero and released halfway to the first rising edge
  task automatic release_reset();
    wait_until(seconds_to_fs(first) / 2);
    rst_n = 1;
  endtask

  initial begin
    string stimulus_path;
    string codes_path;
    string words_path;
    if (!$value$plusargs("stimulus=%s", stimulus_path))
      $fatal(1, "nesaf_model_tb: no stimulus file given (+stimulus=FILE)");
    if (!$value$plusargs("codes=%s", codes_path))
      $fatal(1, "nesaf_model_tb: no output file given (+codes=FILE)");
    read_stimulus(stimulus_path);
    codes_file = $fopen(codes_path, "w");
    if (codes_file == 0)
      $fatal(1, "nesaf_model_tb: cannot write %s", codes_path);
    if ($value$plusargs("words=%s", words_path)) begin
      words_file = $fopen(words_path, "w");
      if (words_file == 0)
        $fatal(1, "nesaf_model_tb: cannot write %s", words_path);
    end
    fork
      drive_input();
      release_reset();
      drive_clock();
    join_none
  end
endmodule
