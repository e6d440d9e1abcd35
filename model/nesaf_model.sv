`timescale 1ns/1fs

// Real-number model of the nesaf converter, built the way the transistors build it. The chain
// is two real poles with unity DC gain, integrated in closed form between events with the input
// held, so the model has no time step of its own. Path K decides at t_r + t_s - tau_K after each
// rising CLK edge t_r against its static threshold, its comparator's offset and a dynamic term
// proportional to the chain's slope, and TH changes at t_r + t_q.
module nesaf_model (
  input  real          VINP,
  input  real          VINN,
  input  logic         CLK,
  output logic [63:1]  TH,
  output real          VCHAIN
);
  localparam int PATHS = 63;
  localparam real TWO_PI = 6.283185307179586;

  localparam int SCALARS = 6;
  localparam int KINDS = 6;

  // parameters
  real a1, a2, f1_hz, f2_hz, t_s, t_q;
  real t_dc[1:PATHS];
  real gain[1:PATHS];
  real off_c[1:PATHS];
  real tau[1:PATHS];
  real dyn_rise[1:PATHS];
  real dyn_fall[1:PATHS];
  real w1, w2;
  bit loaded = 0;

  // decision schedule, in fs after the rising edge
  longint sample_fs[1:PATHS];
  longint update_fs;
  int order[PATHS];

  // chain state: x1 after the first pole, y after the second, u the held input
  real u = 0.0;
  real x1 = 0.0;
  real y = 0.0;
  longint state_fs = 0;
  logic [63:1] decision = '0;

  initial TH = '0;
  initial VCHAIN = 0.0;

  `include "nesaf_text.svh"

  // parameter file

  function automatic string scalar_name(input int index);
    case (index)
      0: return "a1";
      1: return "a2";
      2: return "f1_hz";
      3: return "f2_hz";
      4: return "t_s";
      default: return "t_q";
    endcase
  endfunction

  function automatic string kind_prefix(input int kind);
    case (kind)
      0: return "t_dc_";
      1: return "gain_";
      2: return "off_c_";
      3: return "tau_";
      4: return "dyn_rise_";
      default: return "dyn_fall_";
    endcase
  endfunction

  // Path number K of a name PREFIX followed by K (1 to 63, no leading zero), or 0.
  function automatic int path_of(input string name, input string prefix);
    string digits;
    if (name.len() <= prefix.len() || name.substr(0, prefix.len() - 1) != prefix)
      return 0;
    digits = name.substr(prefix.len(), name.len() - 1);
    if (digits[0] == "0" || digits.len() > 2)
      return 0;
    for (int position = 0; position < digits.len(); position++)
      if (!is_digit(digits[position]))
        return 0;
    if (digits.atoi() > PATHS)
      return 0;
    return digits.atoi();
  endfunction

  task automatic load_parameters(input string path);
    int file;
    int line_number;
    int words;
    string extra;
    int path_number;
    bit known;
    string line;
    string name;
    string text;
    string missing;
    real value;
    longint latest_fs;
    int swap;
    bit scalar_seen[SCALARS];
    bit path_seen[KINDS][1:PATHS];

    foreach (scalar_seen[index])
      scalar_seen[index] = 0;
    foreach (path_seen[kind, k])
      path_seen[kind][k] = 0;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "nesaf_model: cannot open the parameter file %s", path);

    line_number = 0;
    while ($fgets(line, file) != 0) begin
      line_number++;
      split_line(line, words, name, text, extra);
      if (words == 0)
        continue;
      if (words != 2 || !is_plain_number(text))
        $fatal(1, "nesaf_model: %s line %0d is not a name and a plain number: %s", path, line_number, line);
      value = text.atoreal();
      // a number too large for a double reads as infinite
      if (!(value - value == 0.0))
        $fatal(1, "nesaf_model: %s line %0d: %s is not finite", path, line_number, name);

      known = 0;
      for (int index = 0; index < SCALARS; index++) begin
        if (name == scalar_name(index)) begin
          if (scalar_seen[index])
            $fatal(1, "nesaf_model: %s line %0d: %s is given twice", path, line_number, name);
          scalar_seen[index] = 1;
          known = 1;
          case (index)
            0: a1 = value;
            1: a2 = value;
            2: f1_hz = value;
            3: f2_hz = value;
            4: t_s = value;
            default: t_q = value;
          endcase
        end
      end
      for (int kind = 0; kind < KINDS; kind++) begin
        path_number = path_of(name, kind_prefix(kind));
        if (path_number != 0) begin
          if (path_seen[kind][path_number])
            $fatal(1, "nesaf_model: %s line %0d: %s is given twice", path, line_number, name);
          path_seen[kind][path_number] = 1;
          known = 1;
          case (kind)
            0: t_dc[path_number] = value;
            1: gain[path_number] = value;
            2: off_c[path_number] = value;
            3: tau[path_number] = value;
            4: dyn_rise[path_number] = value;
            default: dyn_fall[path_number] = value;
          endcase
        end
      end
      if (!known)
        $fatal(1, "nesaf_model: %s line %0d: unknown name %s", path, line_number, name);
    end
    $fclose(file);

    missing = "";
    for (int index = 0; index < SCALARS; index++)
      if (!scalar_seen[index])
        missing = {missing, " ", scalar_name(index)};
    for (int kind = 0; kind < KINDS; kind++)
      for (int k = 1; k <= PATHS; k++)
        if (!path_seen[kind][k])
          missing = {missing, " ", $sformatf("%s%0d", kind_prefix(kind), k)};
    if (missing.len() != 0)
      $fatal(1, "nesaf_model: %s lacks%s", path, missing);

    // values that the equations cannot use
    if (!(f1_hz > 0.0 && f2_hz > 0.0))
      $fatal(1, "nesaf_model: %s: the poles f1_hz and f2_hz must be positive", path);
    for (int k = 1; k <= PATHS; k++)
      if (!(gain[k] > 0.0))
        $fatal(1, "nesaf_model: %s: gain_%0d must be positive", path, k);

    w1 = TWO_PI * f1_hz;
    w2 = TWO_PI * f2_hz;

    // The state at an earlier instant is gone, so every decision must come at or after its edge,
    // and TH may only change once all 63 have been taken.
    latest_fs = 0;
    for (int k = 1; k <= PATHS; k++) begin
      sample_fs[k] = seconds_to_fs(t_s - tau[k]);
      if (sample_fs[k] < 0)
        $fatal(1, "nesaf_model: %s: path %0d decides %g s before the CLK edge (t_s - tau_%0d)", path, k,
               tau[k] - t_s, k);
      if (sample_fs[k] > latest_fs)
        latest_fs = sample_fs[k];
    end
    update_fs = seconds_to_fs(t_q);
    if (update_fs <= latest_fs)
      $fatal(1, "nesaf_model: %s: t_q = %g s is not later than the latest decision at %g s", path, t_q,
             latest_fs * 1e-15);

    // decision order, earliest first
    for (int index = 0; index < PATHS; index++)
      order[index] = index + 1;
    for (int index = 1; index < PATHS; index++)
      for (int slot = index; slot > 0 && sample_fs[order[slot - 1]] > sample_fs[order[slot]]; slot--) begin
        swap = order[slot];
        order[slot] = order[slot - 1];
        order[slot - 1] = swap;
      end
  endtask

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "nesaf_model: no parameter file given (+params=FILE)");
    load_parameters(path);
    u = VINP - VINN;
    x1 = u;
    y = u;
    VCHAIN = a1 * a2 * y;
    loaded = 1;
  end

  // two poles

  // (1 - exp(-d h)) / d, continuous through d = 0, where it is h
  function automatic real decay_integral(input real d, input real h);
    real dh;
    dh = d * h;
    if (dh < 1e-5)
      return h * (1.0 - dh / 2.0 + dh * dh / 6.0);
    return (1.0 - $exp(-dh)) / d;
  endfunction

  // Moves x1' = w1 (u - x1) and y' = w2 (x1 - y) to now_fs with u held. The coupling term
  // (exp(-w1 h) - exp(-w2 h)) / (w2 - w1) is written as exp(-min(w1, w2) h) times
  // decay_integral(|w2 - w1|, h), which stays finite for wide poles and exact for f1 == f2.
  task automatic advance(input longint now_fs);
    real h;
    real e1;
    real e2;
    real coupling;
    if (now_fs > state_fs) begin
      h = (now_fs - state_fs) * 1e-15;
      e1 = x1 - u;
      e2 = y - u;
      if (w1 <= w2)
        coupling = $exp(-w1 * h) * decay_integral(w2 - w1, h);
      else
        coupling = $exp(-w2 * h) * decay_integral(w1 - w2, h);
      x1 = u + e1 * $exp(-w1 * h);
      y = u + e2 * $exp(-w2 * h) + e1 * w2 * coupling;
      state_fs = now_fs;
      VCHAIN = a1 * a2 * y;
    end
  endtask

  // input changes
  always begin
    @(VINP or VINN);
    // the chain starts at rest with the input that it sees at time zero
    if (current_fs() == 0) begin
      u = VINP - VINN;
      x1 = u;
      y = u;
      VCHAIN = a1 * a2 * y;
    end else begin
      advance(current_fs());
      u = VINP - VINN;
    end
  end

  // decisions
  always begin : decide
    longint edge_fs;
    real slope;
    real threshold;
    int k;

    @(posedge CLK);
    edge_fs = current_fs();
    if (!loaded)
      $fatal(1, "nesaf_model: CLK rose at time zero, before the parameters were read");

    for (int index = 0; index < PATHS; index++) begin
      k = order[index];
      wait_until(edge_fs + sample_fs[k]);
      advance(current_fs());
      slope = w2 * (x1 - y);
      threshold = t_dc[k] + off_c[k] / gain[k] + (slope >= 0.0 ? dyn_rise[k] : dyn_fall[k]) * slope;
      decision[k] = y > threshold;
    end

    wait_until(edge_fs + update_fs);
    TH = decision;
  end

  // A rising edge that comes before the last one's TH update would go unseen by the decision
  // loop above, so it stops the run.
  longint previous_edge_fs = -1;

  always @(posedge CLK) begin
    if (previous_edge_fs >= 0 && current_fs() - previous_edge_fs <= update_fs)
      $fatal(1, "nesaf_model: CLK rose %g s after the edge before, not later than t_q",
             (current_fs() - previous_edge_fs) * 1e-15);
    previous_edge_fs = current_fs();
  end
endmodule
