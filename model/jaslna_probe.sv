// Prints the model's figures for one parameter file, gain setting, trim code and carrier.
`timescale 1ns / 1fs

module jaslna_probe;

  localparam real    AMPLITUDE_V = 1.0e-3;
  localparam integer SAMPLES     = 32;     // per period
  localparam integer PERIODS     = 64;
  localparam real    TOLERANCE_DB = 0.01;

  real        rfin;
  real        rfout;
  real        vcc;
  real        iref;
  real        icc;
  logic       pd;
  logic       lowband;
  logic [3:0] trim;

  jaslna #(.REPORT(1'b0)) dut (
    .rfin(rfin), .rfout(rfout), .vcc(vcc), .iref(iref), .pd(pd), .lowband(lowband), .trim(trim), .icc(icc)
  );

  initial begin
    string  code_text;
    string  carrier_text;
    string  lowband_text;
    integer code;
    integer setting;
    real    carrier_hz;
    real    sample_ns;
    real    phase;
    real    in_sine, in_cosine, out_sine, out_cosine;
    real    measured_db;
    real    expected_db;

    // PLUSARGS
    if (!$value$plusargs("code=%s", code_text) || !dut.is_integer(code_text) || code_text.atoi() > 15)
      $fatal(1, "jaslna_probe: +code=N with N from 0 to 15 is needed");
    if (!$value$plusargs("carrier=%s", carrier_text) || !dut.is_real(carrier_text) || carrier_text.atoreal() <= 0.0)
      $fatal(1, "jaslna_probe: +carrier=HZ is needed");
    if (!$value$plusargs("lowband=%s", lowband_text) || (lowband_text != "0" && lowband_text != "1"))
      $fatal(1, "jaslna_probe: +lowband=0 or +lowband=1 is needed");
    code = code_text.atoi();
    setting = lowband_text.atoi();
    carrier_hz = carrier_text.atoreal();

    // WAKE
    rfin = 0.0;
    vcc = 1.8;
    iref = 50.0e-6;
    trim = code;
    lowband = setting;
    pd = 1'b1;
    #10 pd = 1'b0;
    wait (dut.loaded);
    #(dut.rail_ns[setting] + 10.0 * (dut.delay_ns[setting] - dut.rail_ns[setting]) + 2.0 * dut.STEP_NS);
    if (dut.envelope != 1.0) $fatal(1, "jaslna_probe: envelope %g is not settled", dut.envelope);

    // TONE
    // Phases are taken from the sample index, so the correlation holds whole periods
    // even where the sample time is rounded to the time step.
    sample_ns = 1.0e9 / (carrier_hz * SAMPLES);
    in_sine = 0.0;
    in_cosine = 0.0;
    out_sine = 0.0;
    out_cosine = 0.0;
    for (int k = 0; k < SAMPLES * PERIODS; k++) begin
      phase = 2.0 * 3.14159265358979323846 * (k % SAMPLES) / SAMPLES;
      rfin = AMPLITUDE_V * $sin(phase);
      #(sample_ns);
      in_sine    += rfin * $sin(phase);
      in_cosine  += rfin * $cos(phase);
      out_sine   += rfout * $sin(phase);
      out_cosine += rfout * $cos(phase);
    end
    measured_db = 10.0 * $log10((out_sine ** 2 + out_cosine ** 2) / (in_sine ** 2 + in_cosine ** 2));

    // CHECKS
    // The tone's own compression is 1 - (A / vip3)^2 in the fundamental.
    if (AMPLITUDE_V > dut.vip3[setting] / 2.0)
      $fatal(1, "jaslna_probe: the tone is beyond the cubic's peak at IIP3 %g dBm", dut.iip3_dbm[setting]);
    expected_db = dut.s21_db(setting, dut.carrier_hz, code)
                  + 20.0 * $log10(1.0 - (AMPLITUDE_V / dut.vip3[setting]) ** 2);
    if (dut.carrier_hz / carrier_hz - 1.0 > 1.0e-12 || carrier_hz / dut.carrier_hz - 1.0 > 1.0e-12)
      $fatal(1, "jaslna_probe: model carrier %g Hz differs from %g Hz", dut.carrier_hz, carrier_hz);
    if (!(measured_db - expected_db < TOLERANCE_DB && expected_db - measured_db < TOLERANCE_DB))
      $fatal(1, "jaslna_probe: measured S21 %.4f dB, table %.4f dB", measured_db, expected_db);
    if (dut.unknown_inputs != 0 || dut.missing_iref != 0)
      $fatal(1, "jaslna_probe: the model reported %0d unknown inputs and %0d missing iref",
             dut.unknown_inputs, dut.missing_iref);

    if (dut.setting != setting)
      $fatal(1, "jaslna_probe: the model is in setting %0d, not %0d", dut.setting, setting);

    dut.print_figures(setting, measured_db, code);
    $finish;
  end

endmodule
