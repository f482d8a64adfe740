// Self-checking testbench of the jaslna real-number model.
`timescale 1ns / 1fs

module jaslna_tb;

  // HAND VALUES OF model_params_known.txt
  localparam real CARRIER_HZ = 5.0e9;    // midway between the 4 and 6 GHz rows
  localparam real VIP3_V     = 0.1;      // iip3_dbm -10
  localparam real SUPPLY_A   = 0.012;
  localparam real SLEEP_A    = 7.5e-8;
  localparam real RAIL_NS    = 100.0;
  localparam real SETTLE_NS  = 150.0;

  // HAND VALUES OF model_params_two_rows.txt
  localparam real HOLD_CARRIER_HZ = 12.0e9;  // above the last row
  localparam real NOISE_BW_HZ     = 1.0e9;
  localparam real HOLD_S21_DB     = 12.0;
  localparam real HOLD_NF_DB      = 3.0;

  // MEASUREMENT
  localparam integer SAMPLES   = 20;     // per period, 10 ps at 5 GHz
  localparam integer PERIODS   = 8;
  localparam real    SAMPLE_NS = 1.0e9 / (CARRIER_HZ * SAMPLES);
  localparam real    SMALL_V   = 1.0e-4;
  localparam real    GAIN_TOLERANCE_DB = 0.01;
  localparam real    PI = 3.14159265358979323846;

  real        rfin;
  real        rfout;
  real        vcc;
  real        iref;
  real        icc;
  logic       pd;
  logic [3:0] trim;

  real        hold_rfin;
  real        hold_rfout;
  real        hold_vcc;
  real        hold_iref;
  real        hold_icc;
  logic       hold_pd;
  logic [3:0] hold_trim;

  integer checks = 0;
  integer failures = 0;

  jaslna #(
    .PARAM_FILE("tests/cases/model_params_known.txt"),
    .CARRIER_HZ(CARRIER_HZ)
  ) dut (
    .rfin(rfin), .rfout(rfout), .vcc(vcc), .iref(iref), .pd(pd), .trim(trim), .icc(icc)
  );

  jaslna #(
    .PARAM_FILE("tests/cases/model_params_two_rows.txt"),
    .CARRIER_HZ(HOLD_CARRIER_HZ),
    .NOISE_BW_HZ(NOISE_BW_HZ),
    .SEED(7)
  ) hold (
    .rfin(hold_rfin), .rfout(hold_rfout), .vcc(hold_vcc), .iref(hold_iref), .pd(hold_pd),
    .trim(hold_trim), .icc(hold_icc)
  );

  // HELPERS
  function automatic real hand_x(input integer code);
    return $ln((3.0 + code) / 8.0);
  endfunction

  function automatic real hand_s21_db(input integer code);
    return 13.6 + 8.4 * hand_x(code) - 1.4 * hand_x(code) ** 2;
  endfunction

  function automatic real hand_envelope(input real since_ns);
    if (since_ns <= RAIL_NS) return 0.0;
    return 1.0 - $exp(-(since_ns - RAIL_NS) * $ln(50.0) / SETTLE_NS);
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic bit is_nan(input real value);
    return value != value;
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

  task automatic wait_awake();
    #(RAIL_NS + 10.0 * SETTLE_NS);
  endtask

  // STIMULUS
  initial begin
    real    start_ns;
    real    amplitude;
    real    final_v;
    real    gain_db;
    real    small_db;
    real    expected;
    real    residual;
    real    sum_square;
    real    noise_rms;
    integer earlier;

    vcc = 1.8;
    iref = 50.0e-6;
    trim = 4'd5;
    pd = 1'b1;
    rfin = 0.0;
    hold_vcc = 1.8;
    hold_iref = 50.0e-6;
    hold_trim = 4'd5;
    hold_pd = 1'b0;
    hold_rfin = 0.0;
    #20;

    // POWER-DOWN
    rfin = 1.0e-3;
    #1;
    check(rfout == 0.0 && !is_nan(rfout), "pd high, rfout exactly 0");
    check(icc == SLEEP_A, $sformatf("pd high, icc %g A is the sleep current", icc));
    check(dut.unknown_inputs == 0 && dut.missing_iref == 0, "no unknown input or missing iref at start");

    // WAKE-UP
    final_v = 10.0 ** (hand_s21_db(5) / 20.0) * 1.0e-3 * (1.0 - 4.0 / 3.0 * (1.0e-3 / VIP3_V) ** 2);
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
    expected = final_v * hand_envelope(210.0);
    check(magnitude(magnitude(rfout) / expected - 1.0) < 1.0e-9,
          $sformatf("wake-up, fixed step updates rfout with a steady input (%.6f of %.6f V)", magnitude(rfout), expected));

    output_at(start_ns, 0.9 * (RAIL_NS + SETTLE_NS), amplitude);
    check(magnitude(amplitude / final_v - 1.0) > 0.02,
          $sformatf("wake-up, %.2f%% away at 90%% of the delay", 100.0 * (1.0 - amplitude / final_v)));
    output_at(start_ns, RAIL_NS + SETTLE_NS, amplitude);
    check(magnitude(amplitude / final_v - 1.0) <= 0.02 + 1.0e-12,
          $sformatf("wake-up, %.4f%% away at the wake-up delay", 100.0 * (1.0 - amplitude / final_v)));

    output_at(start_ns, RAIL_NS + 10.0 * SETTLE_NS, amplitude);
    check(magnitude(amplitude / final_v - 1.0) < 1.0e-9,
          $sformatf("awake, rfout %.6f V against %.6f V by hand", amplitude, final_v));
    check(icc == SUPPLY_A + SLEEP_A, $sformatf("awake, icc %g A", icc));

    // GAIN AT EVERY CODE
    for (int code = 0; code < 16; code++) begin
      trim = code;
      #1;
      measure_gain_db(SMALL_V, gain_db);
      check(magnitude(gain_db - hand_s21_db(code)) <= GAIN_TOLERANCE_DB,
            $sformatf("code %0d, gain %.4f dB, hand %.4f dB", code, gain_db, hand_s21_db(code)));
    end
    trim = 4'd5;
    #1;

    // BAND FUNCTIONS
    check(magnitude(dut.s11_db(CARRIER_HZ, 0) - (-11.5 + hand_x(0) + 0.5 * hand_x(0) ** 2)) < 1.0e-9,
          $sformatf("s11_db at code 0, %.4f dB", dut.s11_db(CARRIER_HZ, 0)));
    check(magnitude(dut.nf_db(CARRIER_HZ, 15) - (3.0 - 0.5 * hand_x(15) + 0.25 * hand_x(15) ** 2)) < 1.0e-9,
          $sformatf("nf_db at code 15, %.4f dB", dut.nf_db(CARRIER_HZ, 15)));
    check(!dut.band_reported, "carrier inside the band, nothing reported");

    // COMPRESSION
    measure_gain_db(SMALL_V, small_db);
    measure_gain_db(VIP3_V / 10.0, gain_db);
    expected = 20.0 * $log10(1.0 - 0.01);
    check(magnitude(gain_db - small_db - expected) <= GAIN_TOLERANCE_DB,
          $sformatf("compression at vip3 / 10, %.4f dB, hand %.4f dB", gain_db - small_db, expected));

    // UNKNOWN INPUTS
    rfin = 1.0e-3;
    earlier = dut.unknown_inputs;
    pd = 1'bx;
    #1;
    check(is_nan(rfout) && is_nan(icc) && dut.unknown_inputs == earlier + 1, "pd = x gives NaN and is counted");
    pd = 1'b0;
    #1;
    earlier = dut.unknown_inputs;
    pd = 1'bz;
    #1;
    check(is_nan(rfout) && is_nan(icc) && dut.unknown_inputs == earlier + 1, "pd = z gives NaN and is counted");
    pd = 1'b0;
    wait_awake();

    earlier = dut.unknown_inputs;
    trim = 4'b0x01;
    #1;
    check(is_nan(rfout) && is_nan(icc) && dut.unknown_inputs == earlier + 1, "trim bit x gives NaN and is counted");
    trim = 4'd5;
    #1;
    check(magnitude(magnitude(rfout) / final_v - 1.0) < 1.0e-9, "known trim restores the gain");
    earlier = dut.unknown_inputs;
    trim = 4'bz101;
    #1;
    check(is_nan(rfout) && is_nan(icc) && dut.unknown_inputs == earlier + 1, "trim bit z gives NaN and is counted");
    trim = 4'd5;

    pd = 1'b1;
    #1;
    earlier = dut.unknown_inputs;
    trim = 4'b01x1;
    #1;
    check(rfout == 0.0 && icc == SLEEP_A && dut.unknown_inputs == earlier, "trim bit x with pd high is ignored");
    trim = 4'd5;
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
    check(magnitude(magnitude(rfout) / final_v - 1.0) < 1.0e-9, "iref back, the macro wakes");

    // SUPPLY RANGE
    check(!dut.vcc_reported, "vcc 1.8 V not reported");
    vcc = 1.9;
    #1;
    check(dut.vcc_reported && magnitude(magnitude(rfout) / final_v - 1.0) < 1.0e-9,
          "vcc 1.9 V reported, gain unchanged");
    vcc = 1.8;

    // HOLD OUTSIDE THE BAND
    check(hold.band_reported, "carrier above the band reported");
    check(hold.s21_db(HOLD_CARRIER_HZ, 5) == HOLD_S21_DB && hold.s21_db(1.0e9, 5) == 14.0,
          "end rows held outside the band");

    // NOISE
    // Every input change draws one sample, so the residual over G is the added input noise.
    sum_square = 0.0;
    for (int k = 0; k < 20000; k++) begin
      hold_rfin = (k % 2) ? 1.0e-9 : -1.0e-9;
      #(0.01);
      residual = hold_rfout / 10.0 ** (HOLD_S21_DB / 20.0) - hold_rfin;
      sum_square += residual ** 2;
    end
    noise_rms = $sqrt(sum_square / 20000.0);
    expected = $sqrt(1.380649e-23 * 290.0 * 50.0 * (10.0 ** (HOLD_NF_DB / 10.0) - 1.0) * NOISE_BW_HZ);
    check(magnitude(noise_rms / expected - 1.0) < 0.03,
          $sformatf("noise %.4g V rms, hand %.4g V rms", noise_rms, expected));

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
