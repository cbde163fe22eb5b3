`timescale 1ns / 1ps

// states and input in differential volts
module clasp_delta_model;

  localparam integer COUNT = 33;
  string names[COUNT] = '{
    "period_s", "vrefp_v", "vrefn_v",
    "r_in1_ohm", "r_dac1_high_ohm", "r_dac1_low_ohm", "c1_f", "a1_db", "gbw1_hz", "vos1_v", "en1_v_rthz",
    "r_in2_ohm", "r_dac2_high_ohm", "r_dac2_low_ohm", "c2_f", "a2_db", "gbw2_hz", "vos2_v", "en2_v_rthz",
    "r_sum_ohm", "r_eld_high_ohm", "r_eld_low_ohm", "vos_comp_v", "t_decide_s", "t_comp_s", "t_dac1_s", "t_dac2_s",
    "t_leg1_s", "t_leg2_s",
    "x1_max_v", "x1_min_v", "x2_max_v", "x2_min_v"};
  real values[COUNT];
  bit found[COUNT];

  // run settings
  string params_path, out_path, states_path;
  integer steps, cycles, seed;
  real vin_dc, vin_amplitude, vin_frequency;

  // block parameters
  real period, vrefp, vrefn, vcm;
  real r_in1, r_dac1_high, r_dac1_low, c1, a1, gbw1, vos1, en1;
  real r_in2, r_dac2_high, r_dac2_low, c2, a2, gbw2, vos2, en2;
  real r_sum, r_eld_high, r_eld_low, vos_comp;
  real t_decide, t_comp, t_dac1, t_dac2, t_leg1, t_leg2;
  real x1_max, x1_min, x2_max, x2_min;

  // states
  real g1, x1, g2, x2;
  real tau1, tau2, h;
  real u, e1, e2, source1, source2, conductance1, conductance2;
  real sum_a, sum_b;
  integer decision, bit_dac2;
  integer sample_step, dac1_step, dac2_step, read_step;
  integer noise_seed;
  integer x1_rail_clocks, x2_rail_clocks;

  function automatic real get(input string name);
    for (int i = 0; i < COUNT; i++)
      if (names[i] == name) begin
        if (!found[i]) begin
          $display("clasp_delta_model: %s is missing from %s", name, params_path);
          $fatal(1);
        end
        return values[i];
      end
    $display("clasp_delta_model: no parameter %s", name);
    $fatal(1);
    return 0.0;
  endfunction

  // "name = value" lines; lines that start with # are comments
  task automatic read_parameters;
    integer file, count;
    string line, name, equals;
    real value;
    file = $fopen(params_path, "r");
    if (file == 0) begin
      $display("clasp_delta_model: cannot open %s", params_path);
      $fatal(1);
    end
    while ($fgets(line, file) > 0) begin
      if (line.len() > 0 && line[0] != "#" && line != "\n") begin
        count = $sscanf(line, "%s %s %f", name, equals, value);
        if (count != 3 || equals != "=") begin
          $display("clasp_delta_model: unreadable line in %s: %s", params_path, line);
          $fatal(1);
        end
        for (int i = 0; i < COUNT; i++)
          if (names[i] == name) begin
            values[i] = value;
            found[i] = 1;
          end
      end
    end
    $fclose(file);
  endtask

  // differential DAC current into the virtual grounds: a bit of +1 puts
  // side a at ref_a and side b at ref_b, and -1 the other way round
  function automatic real dac_current(input integer bit_value, input real ref_a, input real ref_b,
                                      input real r_a, input real r_b);
    if (bit_value > 0)
      return (ref_a - vcm) / r_a - (ref_b - vcm) / r_b;
    else
      return (ref_b - vcm) / r_b - (ref_a - vcm) / r_a;
  endfunction

  initial begin
    if (!$value$plusargs("params=%s", params_path)) params_path = "blocks.txt";
    if (!$value$plusargs("out=%s", out_path)) out_path = "bits.txt";
    if (!$value$plusargs("states=%s", states_path)) states_path = "";
    if (!$value$plusargs("steps=%d", steps)) steps = 128;
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 384;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("vin_dc=%f", vin_dc)) vin_dc = 0.0;
    if (!$value$plusargs("vin_amplitude=%f", vin_amplitude)) vin_amplitude = 0.0;
    if (!$value$plusargs("vin_frequency=%f", vin_frequency)) vin_frequency = 0.0;
    read_parameters();

    period = get("period_s");
    vrefp = get("vrefp_v");
    vrefn = get("vrefn_v");
    vcm = 0.5 * (vrefp + vrefn);
    r_in1 = get("r_in1_ohm");
    r_dac1_high = get("r_dac1_high_ohm");
    r_dac1_low = get("r_dac1_low_ohm");
    c1 = get("c1_f");
    a1 = 10.0 ** (get("a1_db") / 20.0);
    gbw1 = get("gbw1_hz");
    vos1 = get("vos1_v");
    en1 = get("en1_v_rthz");
    r_in2 = get("r_in2_ohm");
    r_dac2_high = get("r_dac2_high_ohm");
    r_dac2_low = get("r_dac2_low_ohm");
    c2 = get("c2_f");
    a2 = 10.0 ** (get("a2_db") / 20.0);
    gbw2 = get("gbw2_hz");
    vos2 = get("vos2_v");
    en2 = get("en2_v_rthz");
    r_sum = get("r_sum_ohm");
    r_eld_high = get("r_eld_high_ohm");
    r_eld_low = get("r_eld_low_ohm");
    vos_comp = get("vos_comp_v");
    t_decide = get("t_decide_s");
    t_comp = get("t_comp_s");
    t_dac1 = get("t_dac1_s");
    t_dac2 = get("t_dac2_s");
    t_leg1 = get("t_leg1_s");
    t_leg2 = get("t_leg2_s");
    x1_max = get("x1_max_v");
    x1_min = get("x1_min_v");
    x2_max = get("x2_max_v");
    x2_min = get("x2_min_v");
    run();
    $display("x1_rail_clocks = %0d", x1_rail_clocks);
    $display("x2_rail_clocks = %0d", x2_rail_clocks);
    $finish;
  end

  // An output held at a rail no longer follows the charge of its capacitor,
  // so the virtual ground takes the step instead and the charge is kept.
  task automatic clip(inout real x, inout real g, input real high, input real low, inout bit railed);
    real limited;
    limited = x > high ? high : (x < low ? low : x);
    if (limited != x) begin
      g = g + limited - x;
      x = limited;
      railed = 1;
    end
  endtask

  task automatic run;
    integer file, states, cycle, step;
    bit railed1, railed2;
    real pi, scale1, scale2, sigma1, sigma2, latch;
    real dac1_high, dac1_low, dac2_high, dac2_low, dac1, dac2;
    real rotate_cos, rotate_sin, tone_sin, tone_cos, next_sin;
    file = $fopen(out_path, "w");
    if (file == 0) begin
      $display("clasp_delta_model: cannot write %s", out_path);
      $fatal(1);
    end
    states = 0;
    if (states_path != "") begin
      states = $fopen(states_path, "w");
      if (states == 0) begin
        $display("clasp_delta_model: cannot write %s", states_path);
        $fatal(1);
      end
    end
    x1_rail_clocks = 0;
    x2_rail_clocks = 0;
    pi = 3.141592653589793;
    h = period / steps;

    // one-pole op-amps: tau x' = -x - A (g - vos), so that A / (2 pi tau) = GBW
    tau1 = a1 / (2.0 * pi * gbw1);
    tau2 = a2 / (2.0 * pi * gbw2);
    conductance1 = 1.0 / r_in1 + 0.5 * (1.0 / r_dac1_high + 1.0 / r_dac1_low);
    conductance2 = 1.0 / r_in2 + 0.5 * (1.0 / r_dac2_high + 1.0 / r_dac2_low);
    scale1 = 1.0 + h * conductance1 / c1 + h * a1 / (tau1 + h);
    scale2 = 1.0 + h * conductance2 / c2 + h * a2 / (tau2 + h);

    // DAC1 sends side a to VREFN for a high bit, DAC2 sends it to VREFP
    dac1_high = dac_current(1, vrefn, vrefp, r_dac1_low, r_dac1_high);
    dac1_low = dac_current(-1, vrefn, vrefp, r_dac1_low, r_dac1_high);
    dac2_high = dac_current(1, vrefp, vrefn, r_dac2_high, r_dac2_low);
    dac2_low = dac_current(-1, vrefp, vrefn, r_dac2_high, r_dac2_low);

    // Input noise is drawn once a clock and held, so sigma^2 = S / (2 T) for
    // the one-sided density S; the band is far below the clock.
    sigma1 = en1 / $sqrt(2.0 * period);
    sigma2 = en2 / $sqrt(2.0 * period);
    noise_seed = seed;
    e1 = 0.0;
    e2 = 0.0;

    // the tone turns by a fixed angle each step
    rotate_cos = $cos(2.0 * pi * vin_frequency * h);
    rotate_sin = $sin(2.0 * pi * vin_frequency * h);
    tone_sin = 0.0;
    tone_cos = 1.0;

    g1 = 0.0; x1 = 0.0; g2 = 0.0; x2 = 0.0;
    decision = -1;
    dac1 = dac1_low;
    dac2 = dac2_low;
    bit_dac2 = -1;

    // Rising edges fall at (k + 1/2) T as in the benches. The comparator
    // decides on x2 as it stood t_decide after the edge (before it, if
    // negative), the retiming latch passes its bit at
    // the falling edge, or when the comparator is done if that is later, and
    // each DAC follows its own driver and leg delays later.
    latch = t_comp > 0.5 * period ? t_comp : 0.5 * period;
    if (t_dac1 + t_leg1 < 0.0 || t_dac2 + t_leg2 < 0.0 || latch + t_dac1 + t_leg1 >= period || latch + t_dac2 + t_leg2 >= period) begin
      $display("clasp_delta_model: DAC delays of %g s and %g s do not fall within the clock after the decision",
               t_dac1 + t_leg1, t_dac2 + t_leg2);
      $fatal(1);
    end
    if (t_decide <= -0.5 * period || t_decide >= 0.5 * period) begin
      $display("clasp_delta_model: a decision time of %g s does not fall within the clock", t_decide);
      $fatal(1);
    end
    sample_step = $rtoi(0.5 * steps + t_decide / h + 0.5);
    dac1_step = $rtoi((0.5 * period + latch + t_dac1 + t_leg1) / h + 0.5) % steps;
    dac2_step = $rtoi((0.5 * period + latch + t_dac2 + t_leg2) / h + 0.5) % steps;
    read_step = $rtoi(0.125 * steps + 0.5);

    for (cycle = 0; cycle < cycles + 2; cycle = cycle + 1) begin
      if (sigma1 > 0.0) e1 = sigma1 * $dist_normal(noise_seed, 0, 1000000) * 1.0e-6;
      if (sigma2 > 0.0) e2 = sigma2 * $dist_normal(noise_seed, 0, 1000000) * 1.0e-6;
      railed1 = 0;
      railed2 = 0;
      for (step = 0; step < steps; step = step + 1) begin

        // comparator on the summing network, ELD leg at the DAC2 bit
        if (step == sample_step) begin
          if (bit_dac2 > 0) begin
            sum_a = ((vcm + 0.5 * x2) * r_eld_low + vrefn * r_sum) / (r_sum + r_eld_low);
            sum_b = ((vcm - 0.5 * x2) * r_eld_high + vrefp * r_sum) / (r_sum + r_eld_high);
          end else begin
            sum_a = ((vcm + 0.5 * x2) * r_eld_high + vrefp * r_sum) / (r_sum + r_eld_high);
            sum_b = ((vcm - 0.5 * x2) * r_eld_low + vrefn * r_sum) / (r_sum + r_eld_low);
          end
          decision = sum_a - sum_b - vos_comp > 0.0 ? 1 : -1;
        end

        // DAC edges of the previous decision
        if (step == dac1_step) dac1 = decision > 0 ? dac1_high : dac1_low;
        if (step == dac2_step) begin
          dac2 = decision > 0 ? dac2_high : dac2_low;
          bit_dac2 = decision;
        end
        // the DAC bit and x1 where the mean's window reads it
        if (step == read_step && cycle > 0)
          $fdisplay(file, "%0d %.9e", bit_dac2, x1);

        // backward Euler of C (g - x)' = source - conductance g and of the op-amp
        u = vin_dc + vin_amplitude * tone_sin;
        source1 = (u + e1) / r_in1 + dac1;
        g1 = (g1 - x1 + h * source1 / c1 + (tau1 * x1 + h * a1 * vos1) / (tau1 + h)) / scale1;
        x1 = (tau1 * x1 - h * a1 * (g1 - vos1)) / (tau1 + h);
        clip(x1, g1, x1_max, x1_min, railed1);
        source2 = (x1 + e2) / r_in2 + dac2;
        g2 = (g2 - x2 + h * source2 / c2 + (tau2 * x2 + h * a2 * vos2) / (tau2 + h)) / scale2;
        x2 = (tau2 * x2 - h * a2 * (g2 - vos2)) / (tau2 + h);
        clip(x2, g2, x2_max, x2_min, railed2);
        if (states != 0)
          $fdisplay(states, "%.6e %.9e %.9e", (cycle * steps + step + 1) * h, x1, x2);

        next_sin = tone_sin * rotate_cos + tone_cos * rotate_sin;
        tone_cos = tone_cos * rotate_cos - tone_sin * rotate_sin;
        tone_sin = next_sin;
      end
      x1_rail_clocks = x1_rail_clocks + railed1;
      x2_rail_clocks = x2_rail_clocks + railed2;
    end
    $fclose(file);
    if (states != 0) $fclose(states);
  endtask

endmodule
