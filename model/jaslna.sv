// Real-number model of the jaslna UWB low-noise amplifier.
`timescale 1ns / 1fs

// rfin is the wave incident from a 50 ohm source, which is the pin voltage when the
// input is matched, and rfout is the voltage across the 50 ohm and 150 fF load, so
// rfout / rfin is S21. S11 is reported but never applied to rfin.
module jaslna #(
  parameter string  PARAM_FILE  = "",      // empty: +params=FILE, and +carrier=HZ if given
  parameter real    CARRIER_HZ  = 6.85e9,
  parameter real    NOISE_BW_HZ = 0.0,
  parameter integer SEED        = 1,
  parameter real    STEP_NS     = 1.0,     // envelope update while waking
  parameter bit     REPORT      = 1'b1     // print the figures at start
) (
  input  var real   rfin,
  output var real   rfout,
  input  var real   vcc,
  input  var real   iref,
  input  logic      pd,
  input  logic [3:0] trim,
  output var real   icc
);

  localparam real BOLTZMANN  = 1.380649e-23;
  localparam real IREF_MIN_A = 25.0e-6;
  localparam real VCC_MIN    = 1.71;
  localparam real VCC_MAX    = 1.89;
  localparam integer MAX_ROWS = 64;

  // PARAMETERS FROM THE FILE
  string  corner;
  integer code_nominal;
  real    current_a [0:15];
  integer rows;
  real    band_hz [0:MAX_ROWS-1];
  real    band_coefficient [0:MAX_ROWS-1][0:8];  // s21, s11, nf, each q0 q1 q2
  real    iip3_dbm;
  real    supply_current_a;
  real    sleep_current_a;
  real    rail_ns;
  real    settle_ns;

  // DERIVED
  string  source_path;
  real    carrier_hz;
  real    vip3;                                 // peak input volts at IIP3
  real    tau_ns;
  real    gain [0:15];                          // linear, at carrier_hz
  real    noise_rms [0:15];                     // incident-wave volts

  // STATE
  integer unknown_inputs = 0;
  integer missing_iref = 0;
  bit     loaded;
  bit     unknown;
  bit     enabled;
  bit     starved;
  bit     waking;
  bit     band_reported;
  bit     vcc_reported;
  real    wake_start_ns;
  real    envelope;
  real    noisy_input;
  integer noise_seed = SEED;

  // READER
  string  words [$];
  integer source_line;

  function automatic real not_a_number();
    return $bitstoreal(64'h7ff8000000000000);
  endfunction

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  function automatic bit is_integer(input string word);
    if (word.len() == 0) return 0;
    for (int i = 0; i < word.len(); i++)
      if (!is_digit(word[i])) return 0;
    return 1;
  endfunction

  function automatic bit is_real(input string word);
    int i;
    int digits;

    i = 0;
    if (i < word.len() && (word[i] == "+" || word[i] == "-")) i++;
    digits = 0;
    while (i < word.len() && is_digit(word[i])) begin i++; digits++; end
    if (i < word.len() && word[i] == ".") begin
      i++;
      while (i < word.len() && is_digit(word[i])) begin i++; digits++; end
    end
    if (digits == 0) return 0;

    if (i < word.len() && (word[i] == "e" || word[i] == "E")) begin
      i++;
      if (i < word.len() && (word[i] == "+" || word[i] == "-")) i++;
      digits = 0;
      while (i < word.len() && is_digit(word[i])) begin i++; digits++; end
      if (digits == 0) return 0;
    end
    return i == word.len();
  endfunction

  task automatic split_line(input string line);
    int start;
    byte character;  // space, tab, newline and carriage return separate words

    words.delete();
    start = -1;
    for (int i = 0; i <= line.len(); i++) begin
      character = (i < line.len()) ? line[i] : 8'd32;
      if (character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13) begin
        if (start >= 0) words.push_back(line.substr(start, i - 1));
        start = -1;
      end else if (start < 0) begin
        start = i;
      end
    end
  endtask

  task automatic reject(input string reason);
    if (source_line > 0) $fatal(1, "jaslna: %s line %0d: %s", source_path, source_line, reason);
    $fatal(1, "jaslna: %s: %s", source_path, reason);
  endtask

  task automatic expect_words(input integer count);
    if (words.size() != count)
      reject($sformatf("%s needs %0d values, found %0d", words[0], count - 1, words.size() - 1));
  endtask

  task automatic take_real(input integer index, output real value);
    string word;

    word = words[index];
    if (!is_real(word)) reject($sformatf("'%s' is not a number", word));
    value = word.atoreal();
    if (!(value - value == 0.0)) reject($sformatf("'%s' is not finite", word));
  endtask

  task automatic take_code(input integer index, output integer code);
    string word;

    word = words[index];
    if (!is_integer(word) || word.len() > 2 || word.atoi() > 15)
      reject($sformatf("'%s' is not a code from 0 to 15", word));
    code = word.atoi();
  endtask

  task automatic take_scalar(input real lowest, inout bit seen, output real value);
    expect_words(2);
    if (seen) reject($sformatf("%s given twice", words[0]));
    take_real(1, value);
    if (value < lowest) reject($sformatf("%s below %g", words[0], lowest));
    seen = 1;
  endtask

  task automatic read_parameters(input string path);
    integer file;
    integer code;
    string  line;
    string  key;
    real    value;
    bit     have_corner, have_code_nominal, have_iip3, have_supply, have_sleep, have_rail, have_settle;
    bit [15:0] have_current;

    source_path = path;
    source_line = 0;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "jaslna: cannot open parameter file '%s'", path);

    rows = 0;
    have_current = '0;
    while ($fgets(line, file) != 0) begin
      source_line++;
      split_line(line);
      if (words.size() == 0) continue;
      key = words[0];
      if (key[0] == "#") continue;

      if (key == "corner") begin
        expect_words(2);
        if (have_corner) reject("corner given twice");
        corner = words[1];
        have_corner = 1;
      end else if (key == "code_nominal") begin
        expect_words(2);
        if (have_code_nominal) reject("code_nominal given twice");
        take_code(1, code_nominal);
        have_code_nominal = 1;
      end else if (key == "current") begin
        expect_words(3);
        take_code(1, code);
        if (have_current[code]) reject($sformatf("current for code %0d given twice", code));
        take_real(2, value);
        if (value <= 0.0) reject($sformatf("current for code %0d is not positive", code));
        current_a[code] = value;
        have_current[code] = 1;
      end else if (key == "band") begin
        expect_words(11);
        if (rows == MAX_ROWS) reject($sformatf("more than %0d band rows", MAX_ROWS));
        take_real(1, value);
        if (value <= 0.0) reject("band frequency is not positive");
        if (rows > 0 && value <= band_hz[rows - 1]) reject("band rows must ascend in frequency");
        band_hz[rows] = value;
        for (int column = 0; column < 9; column++) begin
          take_real(column + 2, value);
          band_coefficient[rows][column] = value;
        end
        rows++;
      end else if (key == "iip3_dbm") begin
        take_scalar(-1.0e3, have_iip3, iip3_dbm);
      end else if (key == "supply_current_a") begin
        take_scalar(0.0, have_supply, supply_current_a);
      end else if (key == "sleep_current_a") begin
        take_scalar(0.0, have_sleep, sleep_current_a);
      end else if (key == "rail_ns") begin
        take_scalar(0.0, have_rail, rail_ns);
      end else if (key == "settle_ns") begin
        take_scalar(1.0e-3, have_settle, settle_ns);
      end else begin
        reject($sformatf("unknown key '%s'", key));
      end
    end
    $fclose(file);

    // COMPLETENESS
    source_line = 0;
    if (!have_corner) reject("missing corner");
    if (!have_code_nominal) reject("missing code_nominal");
    for (int i = 0; i < 16; i++)
      if (!have_current[i]) reject($sformatf("missing current for code %0d", i));
    if (rows < 2) reject($sformatf("needs 2 to %0d band rows, found %0d", MAX_ROWS, rows));
    if (!have_iip3) reject("missing iip3_dbm");
    if (!have_supply) reject("missing supply_current_a");
    if (!have_sleep) reject("missing sleep_current_a");
    if (!have_rail) reject("missing rail_ns");
    if (!have_settle) reject("missing settle_ns");
  endtask

  // BAND TABLES
  // quantity 0 is S21, 1 is S11, 2 is NF, each in dB
  function automatic real band_db(input real frequency_hz, input integer quantity, input integer code);
    integer row;
    real    weight, x, q0, q1, q2;

    if (code < 0 || code > 15) $fatal(1, "jaslna: code %0d is outside 0 to 15", code);
    x = $ln(current_a[code] / current_a[code_nominal]);

    if (!band_reported && (frequency_hz < band_hz[0] || frequency_hz > band_hz[rows - 1])) begin
      $warning("jaslna: %g Hz is outside the characterised band (%g to %g Hz), the end row is held",
               frequency_hz, band_hz[0], band_hz[rows - 1]);
      band_reported = 1;
    end

    row = 0;
    weight = 0.0;
    if (frequency_hz >= band_hz[rows - 1]) begin
      row = rows - 2;
      weight = 1.0;
    end else if (frequency_hz > band_hz[0]) begin
      while (frequency_hz > band_hz[row + 1]) row++;
      weight = (frequency_hz - band_hz[row]) / (band_hz[row + 1] - band_hz[row]);
    end

    q0 = (1.0 - weight) * band_coefficient[row][3 * quantity]     + weight * band_coefficient[row + 1][3 * quantity];
    q1 = (1.0 - weight) * band_coefficient[row][3 * quantity + 1] + weight * band_coefficient[row + 1][3 * quantity + 1];
    q2 = (1.0 - weight) * band_coefficient[row][3 * quantity + 2] + weight * band_coefficient[row + 1][3 * quantity + 2];
    return q0 + q1 * x + q2 * x * x;
  endfunction

  function automatic real s21_db(input real frequency_hz, input integer code);
    return band_db(frequency_hz, 0, code);
  endfunction

  function automatic real s11_db(input real frequency_hz, input integer code);
    return band_db(frequency_hz, 1, code);
  endfunction

  function automatic real nf_db(input real frequency_hz, input integer code);
    return band_db(frequency_hz, 2, code);
  endfunction

  function automatic real p1db_dbm();
    return iip3_dbm + 10.0 * $log10(1.0 - 10.0 ** (-0.05));
  endfunction

  // SIGNAL PATH
  function automatic real wake_envelope(input real since_ns);
    if (since_ns <= rail_ns) return 0.0;
    return 1.0 - $exp(-(since_ns - rail_ns) / tau_ns);
  endfunction

  // Beyond vip3 / 2 the cubic turns back, so the output is held at its peak there.
  function automatic real amplify(input real linear_gain, input real input_v);
    if (input_v >  vip3 / 2.0) return  linear_gain * vip3 / 3.0;
    if (input_v < -vip3 / 2.0) return -linear_gain * vip3 / 3.0;
    return linear_gain * input_v * (1.0 - 4.0 / 3.0 * (input_v / vip3) ** 2);
  endfunction

  task automatic derive();
    real noise_factor;

    if (STEP_NS <= 0.0) $fatal(1, "jaslna: STEP_NS must be positive");
    if (NOISE_BW_HZ < 0.0) $fatal(1, "jaslna: NOISE_BW_HZ must not be negative");
    vip3 = $sqrt(2.0 * 50.0 * 10.0 ** ((iip3_dbm - 30.0) / 10.0));
    tau_ns = settle_ns / $ln(50.0);

    // The source's own noise in the incident wave is half its open-circuit EMF,
    // sqrt(4 k T0 Rs B) / 2, so the added input noise is sqrt(k T0 Rs (F - 1) B).
    for (int code = 0; code < 16; code++) begin
      gain[code] = 10.0 ** (s21_db(carrier_hz, code) / 20.0);
      noise_factor = 10.0 ** (nf_db(carrier_hz, code) / 10.0);
      if (NOISE_BW_HZ > 0.0 && noise_factor < 1.0)
        $fatal(1, "jaslna: NF below 0 dB at code %0d, no noise can be added", code);
      noise_rms[code] = $sqrt(BOLTZMANN * 290.0 * 50.0 * (noise_factor - 1.0) * NOISE_BW_HZ);
    end
  endtask

  task automatic print_figures(input real s21_value, input integer code);
    $display("jaslna: corner %s, code %0d, carrier %g Hz, from %s", corner, code, carrier_hz, source_path);
    $display("s21_model_db = %.4f", s21_value);
    $display("s11_model_db = %.4f", s11_db(carrier_hz, code));
    $display("nf_model_db = %.4f", nf_db(carrier_hz, code));
    $display("iip3_model_dbm = %.4f", iip3_dbm);
    $display("p1db_model_dbm = %.4f", p1db_dbm());
    $display("wake_model_ns = %.4f", rail_ns + settle_ns);
    $display("sleep_model_ua = %.6g", sleep_current_a * 1.0e6);
  endtask

  // PIN STATE
  // The header never turns on without iref, so a starved macro stays asleep and the
  // wake-up restarts from the moment iref returns.
  task automatic update_state(input bit pins_changed);
    bit now_unknown;
    bit now_enabled;

    now_unknown = $isunknown(pd) || (pd === 1'b0 && $isunknown(trim));
    if (now_unknown && pins_changed) begin
      unknown_inputs++;
      $error("jaslna: pd = %b, trim = %b, rfout and icc are NaN", pd, trim);
    end

    if (pd === 1'b0 && iref < IREF_MIN_A) begin
      if (!starved) begin
        missing_iref++;
        $warning("jaslna: pd is low with iref = %g A, below %g A, the macro stays asleep", iref, IREF_MIN_A);
      end
      starved = 1;
    end else begin
      starved = 0;
    end

    if (pd === 1'b0 && !vcc_reported && (vcc < VCC_MIN || vcc > VCC_MAX)) begin
      $warning("jaslna: vcc = %g V is outside the operating conditions (%g to %g V)", vcc, VCC_MIN, VCC_MAX);
      vcc_reported = 1;
    end

    now_enabled = pd === 1'b0 && !starved;
    if (now_enabled && !enabled) begin
      wake_start_ns = $realtime;
      waking = 1;
    end
    if (!now_enabled) waking = 0;
    enabled = now_enabled;
    unknown = now_unknown;
  endtask

  // Awake, icc = envelope * supply_current_a + sleep_current_a.
  task automatic evaluate();
    if (unknown) begin
      rfout = not_a_number();
      icc = not_a_number();
    end else if (!enabled) begin
      envelope = 0.0;
      rfout = 0.0;
      icc = sleep_current_a;
    end else begin
      envelope = wake_envelope($realtime - wake_start_ns);
      if (envelope == 1.0) waking = 0;
      rfout = envelope * amplify(gain[trim], noisy_input);
      icc = envelope * supply_current_a + sleep_current_a;
    end
  endtask

  // START
  // The first update waits for #0, so that a bench's own time-zero assignments are seen.
  initial begin
    string path;

    path = PARAM_FILE;
    carrier_hz = CARRIER_HZ;
    if (path == "") begin
      if (!$value$plusargs("params=%s", path))
        $fatal(1, "jaslna: PARAM_FILE is empty and no +params=FILE was given");
      if ($value$plusargs("carrier=%f", carrier_hz) && !(carrier_hz > 0.0))
        $fatal(1, "jaslna: +carrier must be a positive frequency");
    end
    read_parameters(path);
    derive();

    #0;
    noisy_input = rfin;
    loaded = 1;
    update_state(1);
    evaluate();
    if (REPORT) begin
      if ($isunknown(trim)) begin
        $display("jaslna: trim is unknown, figures at code_nominal");
        print_figures(s21_db(carrier_hz, code_nominal), code_nominal);
      end else begin
        print_figures(s21_db(carrier_hz, trim), trim);
      end
    end
  end

  // EVENTS
  always @(pd or trim)
    if (loaded) begin
      update_state(1);
      evaluate();
    end

  always @(iref or vcc)
    if (loaded) begin
      update_state(0);
      evaluate();
    end

  always @(rfin)
    if (loaded) begin
      noisy_input = rfin;
      if (NOISE_BW_HZ > 0.0 && !$isunknown(trim))
        noisy_input += noise_rms[trim] * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
      evaluate();
    end

  always begin
    wait (waking);
    #(STEP_NS);
    if (loaded) evaluate();
  end

endmodule
