// Self-checking testbench of the jaslna real-number model.
`timescale 1ns / 1fs

module jaslna_tb;

  // HAND VALUES OF model_params_known.txt
  localparam real CARRIER_HZ  = 5.0e9;    // midway between the 4 and 6 GHz rows
  localparam real SLEEP_A     = 7.5e-8;
  localparam real WAKE_MARGIN = 0.1;      // the model's default
  localparam real VIP3_V      = 0.1;      // full band, iip3_dbm -10
  localparam real SUPPLY_A    = 0.012;
  localparam real RAIL_NS     = 100.0;
  localparam real WAKE_NS     = 250.0;
  localparam real STEP_FULL   = 0.3;      // bias step on a change into the full band
  localparam real SWITCH_FULL_NS = 80.0;
  localparam real IIP3_LOW_DBM   = -16.0;
  localparam real SUPPLY_LOW_A   = 0.0125;
  localparam real RAIL_LOW_NS    = 110.0;
  localparam real WAKE_LOW_NS    = 300.0;
  localparam real STEP_LOW       = -0.25;
  localparam real SWITCH_LOW_NS  = 90.0;

  // HAND VALUES OF model_params_two_rows.txt
  localparam real HOLD_CARRIER_HZ = 12.0e9;  // above the last row
  localparam real NOISE_BW_HZ     = 1.0e9;
  localparam real HOLD_S21_DB     = 12.0;
  localparam real HOLD_NF_DB      = 3.0;
  localparam real HOLD_LOW_S21_DB = 15.0;
  localparam real HOLD_LOW_NF_DB  = 4.0;

  // MEASUREMENT
  localparam integer SAMPLES   = 20;     // per period, 10 ps at 5 GHz
  localparam integer PERIODS   = 8;
  localparam real    SAMPLE_NS = 1.0e9 / (CARRIER_HZ * SAMPLES);
  localparam real    SMALL_V   = 1.0e-4;
  localparam real    TONE_V    = 1.0e-3;
  localparam real    GAIN_TOLERANCE_DB = 0.01;
  localparam real    PI = 3.14159265358979323846;
  localparam integer FULL = 0;
  localparam integer LOW  = 1;
  localparam integer PD_PIN      = 0;
  localparam integer TRIM_PIN    = 1;
  localparam integer LOWBAND_PIN = 2;

  real        rfin;
  real        rfout;
  real        vcc;
  real        iref;
  real        icc;
  logic       pd;
  logic       lowband;
  logic [3:0] trim;

  real        hold_rfin;
  real        hold_rfout;
  real        hold_vcc;
  real        hold_iref;
  real        hold_icc;
  logic       hold_pd;
  logic       hold_lowband;
  logic [3:0] hold_trim;

  integer checks = 0;
  integer failures = 0;

  jaslna #(
    .PARAM_FILE("tests/cases/model_params_known.txt"),
    .CARRIER_HZ(CARRIER_HZ)
  ) dut (
    .rfin(rfin), .rfout(rfout), .vcc(vcc), .iref(iref), .pd(pd), .lowband(lowband), .trim(trim),
    .icc(icc)
  );

  jaslna #(
    .PARAM_FILE("tests/cases/model_params_two_rows.txt"),
    .CARRIER_HZ(HOLD_CARRIER_HZ),
    .NOISE_BW_HZ(NOISE_BW_HZ),
    .SEED(7)
  ) hold (
    .rfin(hold_rfin), .rfout(hold_rfout), .vcc(hold_vcc), .iref(hold_iref), .pd(hold_pd),
    .lowband(hold_lowband), .trim(hold_trim), .icc(hold_icc)
  );

  // HELPERS
  function automatic real hand_x(input integer code);
    return $ln((3.0 + code) / 8.0);
  endfunction

  function automatic real law_db(input integer setting, input real x);
    if (setting == LOW) return 15.5 + 7.6 * x - 1.3 * x ** 2;
    return 13.6 + 8.4 * x - 1.4 * x ** 2;
  endfunction

  function automatic real hand_s21_db(input integer setting, input integer code);
    return law_db(setting, hand_x(code));
  endfunction

  function automatic real hand_vip3(input integer setting);
    if (setting == LOW) return $sqrt(100.0 * 10.0 ** ((IIP3_LOW_DBM - 30.0) / 10.0));
    return VIP3_V;
  endfunction

  // Output amplitude for a steady input, with the bias current off by a fraction deviation.
  function automatic real hand_output(input integer setting, input integer code, input real deviation,
                                      input real input_v);
    real linear;

    linear = 10.0 ** (law_db(setting, hand_x(code) + $ln(1.0 + deviation)) / 20.0);
    return linear * input_v * (1.0 - 4.0 / 3.0 * (input_v / hand_vip3(setting)) ** 2);
  endfunction

  function automatic real hand_envelope(input integer setting, input real since_ns);
    real rail, delay;

    rail = setting == LOW ? RAIL_LOW_NS : RAIL_NS;
    delay = (1.0 + WAKE_MARGIN) * (setting == LOW ? WAKE_LOW_NS : WAKE_NS);
    if (since_ns <= rail) return 0.0;
    return 1.0 - $exp(-(since_ns - rail) * $ln(50.0) / (delay - rail));
  endfunction

  function automatic real hand_deviation(input integer setting, input real since_ns);
    real step, settle;

    step = setting == LOW ? STEP_LOW : STEP_FULL;
    settle = setting == LOW ? SWITCH_LOW_NS : SWITCH_FULL_NS;
    return step * $exp(-since_ns * $ln((step < 0.0 ? -step : step) / 0.02) / settle);
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic bit is_nan(input real value);
    return value != value;
  endfunction

  function automatic bit near(input real value, input real expected);
    return magnitude(value / expected - 1.0) < 1.0e-9;
  endfunction

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) failures++;
    $display("%s %s", ok ? "PASS" : "FAIL", what);
  endtask

  // Phases come from the sample index, so the correlation spans whole periods exactly.
  task automatic measure_gain_db(input real amplitude, output real gain_db);
    real phase;
    real in_sine, in_cosine, out_sine, out_cosine;

    in_sine = 0.0;
    in_cosine = 0.0;
    out_sine = 0.0;
    out_cosine = 0.0;
    for (int k = 0; k < SAMPLES * PERIODS; k++) begin
      phase = 2.0 * PI * (k % SAMPLES) / SAMPLES;
      rfin = amplitude * $sin(phase);
      #(SAMPLE_NS);
      in_sine    += rfin * $sin(phase);
      in_cosine  += rfin * $cos(phase);
      out_sine   += rfout * $sin(phase);
      out_cosine += rfout * $cos(phase);
    end
    gain_db = 10.0 * $log10((out_sine ** 2 + out_cosine ** 2) / (in_sine ** 2 + in_cosine ** 2));
  endtask

  // The input flips sign at the instant, so the model evaluates its envelope exactly there.
  task automatic output_at(input real start_ns, input real offset_ns, output real amplitude);
    #(start_ns + offset_ns - $realtime);
    rfin = -rfin;
    #(1.0e-6);
    amplitude = magnitude(rfout);
  endtask

  task automatic drive(input integer pin, input logic [3:0] value);
    case (pin)
      PD_PIN:      pd = value[0];
      TRIM_PIN:    trim = value;
      LOWBAND_PIN: lowband = value[0];
    endcase
  endtask

  // The caller waits after the input is put back, because the pd case is followed by a full wake-up.
  task automatic check_unknown(input integer pin, input logic [3:0] value, input logic [3:0] level,
                               input string what);
    integer earlier;

    earlier = dut.unknown_inputs;
    drive(pin, value);
    #1;
    check(is_nan(rfout) && is_nan(icc) && dut.unknown_inputs == earlier + 1,
          $sformatf("%s gives NaN and is counted", what));
    drive(pin, level);
  endtask

  task automatic wait_awake();
    #(RAIL_LOW_NS + 10.0 * WAKE_LOW_NS);
  endtask

  task automatic check_codes(input integer setting);
    real gain_db;

    for (int code = 0; code < 16; code++) begin
      trim = code;
      #1;
      measure_gain_db(SMALL_V, gain_db);
      check(magnitude(gain_db - hand_s21_db(setting, code)) <= GAIN_TOLERANCE_DB,
            $sformatf("%s band, code %0d, gain %.4f dB, hand %.4f dB", setting == LOW ? "low" : "full",
                      code, gain_db, hand_s21_db(setting, code)));
    end
    trim = 4'd5;
    #1;
  endtask

  task automatic check_compression(input integer setting);
    real small_db, gain_db, expected;

    measure_gain_db(SMALL_V, small_db);
    measure_gain_db(hand_vip3(setting) / 10.0, gain_db);
    expected = 20.0 * $log10(1.0 - 0.01);
    check(magnitude(gain_db - small_db - expected) <= GAIN_TOLERANCE_DB,
          $sformatf("%s band, compression at vip3 / 10, %.4f dB, hand %.4f dB",
                    setting == LOW ? "low" : "full", gain_db - small_db, expected));
  endtask

  // Every input change draws one sample, so the residual over G is the added input noise.
  task automatic check_noise(input real s21_db, input real nf_db, input string what);
    real residual, sum_square, noise_rms, expected;

    sum_square = 0.0;
    for (int k = 0; k < 20000; k++) begin
      hold_rfin = (k % 2) ? 1.0e-9 : -1.0e-9;
      #(0.01);
      residual = hold_rfout / 10.0 ** (s21_db / 20.0) - hold_rfin;
      sum_square += residual ** 2;
    end
    noise_rms = $sqrt(sum_square / 20000.0);
    expected = $sqrt(1.380649e-23 * 290.0 * 50.0 * (10.0 ** (nf_db / 10.0) - 1.0) * NOISE_BW_HZ);
    check(magnitude(noise_rms / expected - 1.0) < 0.03,
          $sformatf("%s, noise %.4g V rms, hand %.4g V rms", what, noise_rms, expected));
  endtask

  // STIMULUS
  initial begin
    real    start_ns;
    real    amplitude;
    real    final_v;
    real    final_low_v;
    real    expected;
    real    delay;
    integer earlier;

    vcc = 1.8;
    iref = 50.0e-6;
    trim = 4'd5;
    lowband = 1'b0;
    pd = 1'b1;
    rfin = 0.0;
    hold_vcc = 1.8;
    hold_iref = 50.0e-6;
    hold_trim = 4'd5;
    hold_lowband = 1'b0;
    hold_pd = 1'b0;
    hold_rfin = 0.0;
    #20;

    // POWER-DOWN
    rfin = TONE_V;
    #1;
    check(rfout == 0.0 && !is_nan(rfout), "pd high, rfout exactly 0");
    check(icc == SLEEP_A, $sformatf("pd high, icc %g A is the sleep current", icc));
    check(dut.unknown_inputs == 0 && dut.missing_iref == 0, "no unknown input or missing iref at start");

    // WAKE-UP
    final_v = hand_output(FULL, 5, 0.0, TONE_V);
    delay = (1.0 + WAKE_MARGIN) * WAKE_NS;
    start_ns = $realtime;
    pd = 1'b0;
    output_at(start_ns, 0.0, amplitude);
    check(amplitude == 0.0, "wake-up, rfout exactly 0 as pd falls");
    output_at(start_ns, 50.0, amplitude);
    check(amplitude == 0.0, "wake-up, rfout exactly 0 at 50 ns");
    output_at(start_ns, RAIL_NS - 0.001, amplitude);
    check(amplitude == 0.0, "wake-up, rfout exactly 0 just before rail_ns");

    output_at(start_ns, 200.0, amplitude);
    #(10.5);
    expected = final_v * hand_envelope(FULL, 210.0);
    check(magnitude(magnitude(rfout) / expected - 1.0) < 1.0e-9,
          $sformatf("wake-up, fixed step updates rfout with a steady input (%.6f of %.6f V)", magnitude(rfout), expected));

    output_at(start_ns, 0.9 * delay, amplitude);
    check(magnitude(amplitude / final_v - 1.0) > 0.02,
          $sformatf("wake-up, %.2f%% away at 90%% of the delay", 100.0 * (1.0 - amplitude / final_v)));
    output_at(start_ns, delay, amplitude);
    check(magnitude(amplitude / final_v - 1.0) <= 0.02 + 1.0e-12,
          $sformatf("wake-up, %.4f%% away at wake_ns plus the margin", 100.0 * (1.0 - amplitude / final_v)));
    check(near(dut.delay_ns[FULL], delay), $sformatf("wake-up delay %.4f ns, hand %.4f ns", dut.delay_ns[FULL], delay));

    output_at(start_ns, RAIL_NS + 10.0 * delay, amplitude);
    check(near(amplitude, final_v), $sformatf("awake, rfout %.6f V against %.6f V by hand", amplitude, final_v));
    check(icc == SUPPLY_A + SLEEP_A, $sformatf("awake, icc %g A", icc));

    // GAIN AT EVERY CODE
    check_codes(FULL);

    // BAND FUNCTIONS
    check(near(dut.s11_db(FULL, CARRIER_HZ, 0), -11.5 + hand_x(0) + 0.5 * hand_x(0) ** 2),
          $sformatf("full band, s11_db at code 0, %.4f dB", dut.s11_db(FULL, CARRIER_HZ, 0)));
    check(near(dut.nf_db(FULL, CARRIER_HZ, 15), 3.0 - 0.5 * hand_x(15) + 0.25 * hand_x(15) ** 2),
          $sformatf("full band, nf_db at code 15, %.4f dB", dut.nf_db(FULL, CARRIER_HZ, 15)));
    check(!dut.band_reported, "carrier inside the band, nothing reported");

    // COMPRESSION
    check_compression(FULL);

    // UNKNOWN INPUTS
    rfin = TONE_V;
    check_unknown(PD_PIN, 1'bx, 1'b0, "pd = x");
    #1;
    check_unknown(PD_PIN, 1'bz, 1'b0, "pd = z");
    wait_awake();

    check_unknown(TRIM_PIN, 4'b0x01, 4'd5, "trim bit x");
    #1;
    check(near(magnitude(rfout), final_v), "known trim restores the gain");
    check_unknown(TRIM_PIN, 4'bz101, 4'd5, "trim bit z");
    #1;

    check_unknown(LOWBAND_PIN, 1'bx, 1'b0, "lowband = x");
    #1;
    check(near(magnitude(rfout), final_v) && !dut.changing,
          "lowband back to its level restores the gain with no setting change");
    check_unknown(LOWBAND_PIN, 1'bz, 1'b0, "lowband = z");
    #1;

    pd = 1'b1;
    #1;
    earlier = dut.unknown_inputs;
    trim = 4'b01x1;
    #1;
    check(rfout == 0.0 && icc == SLEEP_A && dut.unknown_inputs == earlier, "trim bit x with pd high is ignored");
    trim = 4'd5;
    #1;

    // LOWBAND IN SLEEP
    lowband = 1'bx;
    #1;
    check(rfout == 0.0 && icc == SLEEP_A && dut.unknown_inputs == earlier, "lowband = x with pd high is ignored");
    lowband = 1'b1;
    #1;
    check(rfout == 0.0 && icc == SLEEP_A && dut.unknown_inputs == earlier && dut.setting == FULL,
          "lowband raised with pd high, still asleep and the setting untouched");
    lowband = 1'b0;
    #5;
    lowband = 1'b1;
    #5;

    // WAKE-UP INTO THE LOW BAND
    final_low_v = hand_output(LOW, 5, 0.0, TONE_V);
    delay = (1.0 + WAKE_MARGIN) * WAKE_LOW_NS;
    start_ns = $realtime;
    pd = 1'b0;
    output_at(start_ns, RAIL_LOW_NS - 0.001, amplitude);
    check(amplitude == 0.0, "low band wake-up, rfout exactly 0 just before its rail_ns");
    check(dut.setting == LOW && dut.wake_setting == LOW && !dut.changing,
          "wakes into the low band set in sleep, with no setting change");
    output_at(start_ns, 0.9 * delay, amplitude);
    check(magnitude(amplitude / final_low_v - 1.0) > 0.02,
          $sformatf("low band wake-up, %.2f%% away at 90%% of the delay", 100.0 * (1.0 - amplitude / final_low_v)));
    output_at(start_ns, delay, amplitude);
    check(magnitude(amplitude / final_low_v - 1.0) <= 0.02 + 1.0e-12,
          $sformatf("low band wake-up, %.4f%% away at its wake_ns plus the margin",
                    100.0 * (1.0 - amplitude / final_low_v)));
    output_at(start_ns, RAIL_LOW_NS + 10.0 * delay, amplitude);
    check(near(amplitude, final_low_v),
          $sformatf("low band awake, rfout %.6f V against %.6f V by hand", amplitude, final_low_v));
    check(icc == SUPPLY_LOW_A + SLEEP_A, $sformatf("low band awake, icc %g A", icc));

    // LOW BAND TABLES
    check_codes(LOW);
    check(near(dut.s11_db(LOW, CARRIER_HZ, 0), -11.0 + 0.9 * hand_x(0) + 0.45 * hand_x(0) ** 2),
          $sformatf("low band, s11_db at code 0, %.4f dB", dut.s11_db(LOW, CARRIER_HZ, 0)));
    check(near(dut.s11_db(LOW, CARRIER_HZ, 12), -11.0 + 0.9 * hand_x(12) + 0.45 * hand_x(12) ** 2),
          $sformatf("low band, s11_db at code 12, %.4f dB", dut.s11_db(LOW, CARRIER_HZ, 12)));
    check(near(dut.nf_db(LOW, CARRIER_HZ, 15), 3.05 - 0.45 * hand_x(15) + 0.225 * hand_x(15) ** 2),
          $sformatf("low band, nf_db at code 15, %.4f dB", dut.nf_db(LOW, CARRIER_HZ, 15)));
    check(near(dut.nf_db(LOW, CARRIER_HZ, 2), 3.05 - 0.45 * hand_x(2) + 0.225 * hand_x(2) ** 2),
          $sformatf("low band, nf_db at code 2, %.4f dB", dut.nf_db(LOW, CARRIER_HZ, 2)));
    check_compression(LOW);

    // CHANGE WHILE AWAKE, LOW TO FULL
    rfin = TONE_V;
    #1;
    start_ns = $realtime + 10.0;
    #(start_ns - $realtime);
    lowband = 1'b0;
    #(1.0e-6);
    check(near(magnitude(rfout), hand_output(FULL, 5, STEP_FULL, TONE_V)) && dut.changing,
          $sformatf("to the full band, the bias steps by %.2f at once (%.6f V)", STEP_FULL, magnitude(rfout)));
    check(icc == SUPPLY_A + SLEEP_A, "to the full band, icc switches at once");
    output_at(start_ns, 20.0, amplitude);
    expected = hand_output(FULL, 5, hand_deviation(FULL, 20.0), TONE_V);
    check(near(amplitude, expected), $sformatf("to the full band, 20 ns on, %.6f V, hand %.6f V", amplitude, expected));
    output_at(start_ns, SWITCH_FULL_NS, amplitude);
    expected = hand_output(FULL, 5, 0.02, TONE_V);
    check(near(amplitude, expected),
          $sformatf("to the full band, bias within 2%% at switch_ns (%.6f V, hand %.6f V)", amplitude, expected));
    output_at(start_ns, 60.0 * SWITCH_FULL_NS, amplitude);
    check(near(amplitude, final_v) && !dut.changing, "to the full band, settled on the full band's gain");

    // CHANGE WHILE AWAKE, FULL TO LOW WITH A NEW CODE
    // The chip moves lowband and trim together.
    start_ns = $realtime + 10.0;
    #(start_ns - $realtime);
    lowband = 1'b1;
    trim = 4'd7;
    #(1.0e-6);
    check(near(magnitude(rfout), hand_output(LOW, 7, STEP_LOW, TONE_V)),
          $sformatf("to the low band at code 7, the bias steps by %.2f at once (%.6f V)", STEP_LOW, magnitude(rfout)));
    output_at(start_ns, SWITCH_LOW_NS, amplitude);
    expected = hand_output(LOW, 7, -0.02, TONE_V);
    check(near(amplitude, expected),
          $sformatf("to the low band, bias within 2%% at switch_ns (%.6f V, hand %.6f V)", amplitude, expected));
    #(60.0 * SWITCH_LOW_NS);
    rfin = -rfin;
    #1;
    check(near(magnitude(rfout), hand_output(LOW, 7, 0.0, TONE_V)) && !dut.changing,
          "to the low band, settled on the low band's gain at code 7");
    trim = 4'd5;
    lowband = 1'b0;
    #(60.0 * SWITCH_FULL_NS);
    pd = 1'b1;
    #1;

    // NO IREF
    iref = 0.0;
    earlier = dut.missing_iref;
    pd = 1'b0;
    wait_awake();
    rfin = -rfin;
    #1;
    check(rfout == 0.0 && icc == SLEEP_A && dut.missing_iref == earlier + 1,
          $sformatf("no iref, rfout %g V, icc %g A, warnings %0d", rfout, icc, dut.missing_iref - earlier));
    iref = 50.0e-6;
    wait_awake();
    rfin = -rfin;
    #1;
    check(near(magnitude(rfout), final_v), "iref back, the macro wakes");

    // SUPPLY RANGE
    check(!dut.vcc_reported, "vcc 1.8 V not reported");
    vcc = 1.9;
    #1;
    check(dut.vcc_reported && near(magnitude(rfout), final_v), "vcc 1.9 V reported, gain unchanged");
    vcc = 1.8;

    // HOLD OUTSIDE THE BAND
    check(hold.band_reported, "carrier above the band reported");
    check(hold.s21_db(FULL, HOLD_CARRIER_HZ, 5) == HOLD_S21_DB && hold.s21_db(FULL, 1.0e9, 5) == 14.0,
          "full band, end rows held outside the band");
    check(hold.s21_db(LOW, HOLD_CARRIER_HZ, 5) == HOLD_LOW_S21_DB && hold.s21_db(LOW, 1.0e9, 5) == 17.0,
          "low band, end rows held outside the band");

    // NOISE
    check_noise(HOLD_S21_DB, HOLD_NF_DB, "full band");
    hold_lowband = 1'b1;
    #1;
    check(!hold.changing && hold.setting == LOW, "a bias step within 2% switches the setting at once");
    check_noise(HOLD_LOW_S21_DB, HOLD_LOW_NF_DB, "low band");

    // SUMMARY
    if (failures == 0) begin
      $display("jaslna_tb: PASS, %0d checks", checks);
      $finish;
    end
    $display("jaslna_tb: FAIL, %0d of %0d checks", failures, checks);
    $fatal(1, "jaslna_tb failed");
  end

  initial begin
    #1.0e6;
    $fatal(1, "jaslna_tb: timed out");
  end

endmodule
