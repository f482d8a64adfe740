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
  parameter real    STEP_NS     = 1.0,     // envelope update while waking or changing setting
  parameter real    WAKE_MARGIN = 0.1,     // fraction added to the characterised wake-up delay
  parameter bit     REPORT      = 1'b1     // print the figures at start
) (
  input  var real   rfin,
  output var real   rfout,
  input  var real   vcc,
  input  var real   iref,
  input  logic      pd,
  input  logic      lowband,
  input  logic [3:0] trim,
  output var real   icc
);

  localparam real BOLTZMANN  = 1.380649e-23;
  localparam real IREF_MIN_A = 25.0e-6;
  localparam real VCC_MIN    = 1.71;
  localparam real VCC_MAX    = 1.89;
  localparam real SETTLED    = 0.02;       // wake-up and setting change end within 2%
  localparam real NEGLIGIBLE = 1.0e-12;    // bias deviation at which a setting change is over
  localparam integer MAX_ROWS = 64;
  localparam integer FULL = 0;             // settings are indexed by the lowband level
  localparam integer LOW  = 1;

  // PARAMETERS FROM THE FILE
  string  corner;
  integer code_nominal;
  real    current_a [0:15];
  real    sleep_current_a;
  integer rows [0:1];
  real    band_hz [0:1][0:MAX_ROWS-1];
  real    band_coefficient [0:1][0:MAX_ROWS-1][0:8];  // s21, s11, nf, each q0 q1 q2
  real    iip3_dbm [0:1];
  real    supply_current_a [0:1];
  real    rail_ns [0:1];
  real    wake_ns [0:1];
  real    switch_step [0:1];                          // bias current's step on a change into the setting
  real    switch_ns [0:1];

  // DERIVED
  string  source_path;
  real    carrier_hz;
  real    vip3 [0:1];                                 // peak input volts at IIP3
  real    delay_ns [0:1];
  real    tau_ns [0:1];
  real    switch_tau_ns [0:1];
  real    law [0:1][0:2];                             // S21 terms at carrier_hz
  real    gain [0:1][0:15];                           // linear, at carrier_hz
  real    noise_rms [0:1][0:15];                      // incident-wave volts

  // STATE
  integer unknown_inputs = 0;
  integer missing_iref = 0;
  bit     loaded;
  bit     unknown;
  bit     enabled;
  bit     starved;
  bit     waking;
  bit     changing;
  bit     band_reported;
  bit     vcc_reported;
  integer setting = FULL;
  integer wake_setting = FULL;
  real    wake_start_ns;
  real    change_start_ns;
  real    envelope;
  real    deviation;
  real    noisy_input;
  integer noise_seed = SEED;

  // READER
  string  words [$];
  integer source_line;

  function automatic real not_a_number();
    return $bitstoreal(64'h7ff8000000000000);
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic string setting_name(input integer index);
    if (index == LOW) return "low";
    return "full";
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

  task automatic take_scalar(input string prefix, input real lowest, input bit seen, output real value);
    expect_words(2);
    if (seen) reject($sformatf("%s%s given twice", prefix, words[0]));
    take_real(1, value);
    if (value < lowest) reject($sformatf("%s%s below %g", prefix, words[0], lowest));
  endtask

  // Keys before the first setting line hold for both settings, and the keys after a
  // setting line belong to that setting until the next one.
  task automatic read_parameters(input string path);
    integer file;
    integer code;
    integer section;
    string  line;
    string  key;
    string  prefix;
    real    value;
    bit     have_corner, have_code_nominal, have_sleep;
    bit [15:0] have_current;
    bit [1:0]  have_setting, have_iip3, have_supply, have_rail, have_wake, have_step, have_switch;

    source_path = path;
    source_line = 0;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "jaslna: cannot open parameter file '%s'", path);

    section = -1;
    rows[FULL] = 0;
    rows[LOW] = 0;
    have_current = '0;
    while ($fgets(line, file) != 0) begin
      source_line++;
      split_line(line);
      if (words.size() == 0) continue;
      key = words[0];
      if (key[0] == "#") continue;
      prefix = "";
      if (section >= 0) prefix = {"setting ", setting_name(section), ": "};

      if (key == "setting") begin
        expect_words(2);
        if (words[1] == "full") section = FULL;
        else if (words[1] == "low") section = LOW;
        else reject($sformatf("unknown setting '%s', expected full or low", words[1]));
        if (have_setting[section]) reject($sformatf("setting %s given twice", words[1]));
        have_setting[section] = 1;

      // COMMON KEYS
      end else if (key == "corner" || key == "code_nominal" || key == "current" || key == "sleep_current_a") begin
        if (section >= 0) reject($sformatf("%s belongs before the first setting line", key));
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
        end else begin
          take_scalar("", 0.0, have_sleep, sleep_current_a);
          have_sleep = 1;
        end

      // SETTING KEYS
      end else if (key == "band" || key == "iip3_dbm" || key == "supply_current_a" || key == "rail_ns" ||
                   key == "wake_ns" || key == "switch_step" || key == "switch_ns") begin
        if (section < 0) reject($sformatf("%s comes before any setting line", key));
        if (key == "band") begin
          expect_words(11);
          if (rows[section] == MAX_ROWS) reject($sformatf("%smore than %0d band rows", prefix, MAX_ROWS));
          take_real(1, value);
          if (value <= 0.0) reject("band frequency is not positive");
          if (rows[section] > 0 && value <= band_hz[section][rows[section] - 1])
            reject("band rows must ascend in frequency");
          band_hz[section][rows[section]] = value;
          for (int column = 0; column < 9; column++) begin
            take_real(column + 2, value);
            band_coefficient[section][rows[section]][column] = value;
          end
          rows[section]++;
        end else if (key == "iip3_dbm") begin
          take_scalar(prefix, -1.0e3, have_iip3[section], value);
          iip3_dbm[section] = value;
          have_iip3[section] = 1;
        end else if (key == "supply_current_a") begin
          take_scalar(prefix, 0.0, have_supply[section], value);
          supply_current_a[section] = value;
          have_supply[section] = 1;
        end else if (key == "rail_ns") begin
          take_scalar(prefix, 0.0, have_rail[section], value);
          rail_ns[section] = value;
          have_rail[section] = 1;
        end else if (key == "wake_ns") begin
          take_scalar(prefix, 1.0e-3, have_wake[section], value);
          wake_ns[section] = value;
          have_wake[section] = 1;
        end else if (key == "switch_step") begin
          take_scalar(prefix, -1.0e3, have_step[section], value);
          switch_step[section] = value;
          have_step[section] = 1;
        end else begin
          take_scalar(prefix, 0.0, have_switch[section], value);
          switch_ns[section] = value;
          have_switch[section] = 1;
        end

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
    if (!have_sleep) reject("missing sleep_current_a");

    for (int index = FULL; index <= LOW; index++) begin
      prefix = {"setting ", setting_name(index), ": "};
      if (!have_setting[index]) reject($sformatf("missing setting %s", setting_name(index)));
      if (rows[index] < 2)
        reject($sformatf("%sneeds 2 to %0d band rows, found %0d", prefix, MAX_ROWS, rows[index]));
      if (!have_iip3[index]) reject({prefix, "missing iip3_dbm"});
      if (!have_supply[index]) reject({prefix, "missing supply_current_a"});
      if (!have_rail[index]) reject({prefix, "missing rail_ns"});
      if (!have_wake[index]) reject({prefix, "missing wake_ns"});
      if (!have_step[index]) reject({prefix, "missing switch_step"});
      if (!have_switch[index]) reject({prefix, "missing switch_ns"});
      if (wake_ns[index] <= rail_ns[index]) reject({prefix, "wake_ns must exceed rail_ns"});
      if (switch_step[index] <= -1.0) reject({prefix, "switch_step must be above -1"});
      if (magnitude(switch_step[index]) > SETTLED && switch_ns[index] <= 0.0)
        reject({prefix, "switch_ns must be positive for a step above 2%"});
    end
  endtask

  // BAND TABLES
  // quantity 0 is S21, 1 is S11, 2 is NF, each in dB; term 0, 1 or 2 is q0, q1 or q2
  function automatic real band_term(input integer index, input real frequency_hz, input integer quantity,
                                    input integer term);
    integer row;
    integer last;
    real    weight;

    last = rows[index] - 1;
    if (!band_reported && (frequency_hz < band_hz[index][0] || frequency_hz > band_hz[index][last])) begin
      $warning("jaslna: %g Hz is outside the %s band's characterised range (%g to %g Hz), the end row is held",
               frequency_hz, setting_name(index), band_hz[index][0], band_hz[index][last]);
      band_reported = 1;
    end

    row = 0;
    weight = 0.0;
    if (frequency_hz >= band_hz[index][last]) begin
      row = last - 1;
      weight = 1.0;
    end else if (frequency_hz > band_hz[index][0]) begin
      while (frequency_hz > band_hz[index][row + 1]) row++;
      weight = (frequency_hz - band_hz[index][row]) / (band_hz[index][row + 1] - band_hz[index][row]);
    end
    return (1.0 - weight) * band_coefficient[index][row][3 * quantity + term]
           + weight * band_coefficient[index][row + 1][3 * quantity + term];
  endfunction

  function automatic real code_x(input integer code);
    if (code < 0 || code > 15) $fatal(1, "jaslna: code %0d is outside 0 to 15", code);
    return $ln(current_a[code] / current_a[code_nominal]);
  endfunction

  function automatic real band_db(input integer index, input real frequency_hz, input integer quantity,
                                  input integer code);
    real x, q0, q1, q2;

    x = code_x(code);
    q0 = band_term(index, frequency_hz, quantity, 0);
    q1 = band_term(index, frequency_hz, quantity, 1);
    q2 = band_term(index, frequency_hz, quantity, 2);
    return q0 + q1 * x + q2 * x * x;
  endfunction

  function automatic real s21_db(input integer index, input real frequency_hz, input integer code);
    return band_db(index, frequency_hz, 0, code);
  endfunction

  function automatic real s11_db(input integer index, input real frequency_hz, input integer code);
    return band_db(index, frequency_hz, 1, code);
  endfunction

  function automatic real nf_db(input integer index, input real frequency_hz, input integer code);
    return band_db(index, frequency_hz, 2, code);
  endfunction

  function automatic real p1db_dbm(input integer index);
    return iip3_dbm[index] + 10.0 * $log10(1.0 - 10.0 ** (-0.05));
  endfunction

  // SIGNAL PATH
  // The wake-up delay is wake_ns, pd falling to the gain stage's current within 2% in a block run
  // where the supply, bias, gain stage and buffer wake together, plus WAKE_MARGIN of it, so that
  // route loads the block runs only estimate can't make the model early. The envelope stays at 0
  // until Q1's base clamp lets go at rail_ns and then rises exponentially, within 2% at that delay.
  function automatic real wake_envelope(input integer index, input real since_ns);
    if (since_ns <= rail_ns[index]) return 0.0;
    return 1.0 - $exp(-(since_ns - rail_ns[index]) / tau_ns[index]);
  endfunction

  // A change of setting while awake switches the tables at once. The bias current then steps by
  // switch_step and decays back to within 2% after switch_ns, both from the block runs, and the
  // gain follows it through the code law. icc and the input noise switch at once.
  function automatic real shifted_gain(input integer index, input integer code, input real bias_deviation);
    real x;

    x = code_x(code) + $ln(1.0 + bias_deviation);
    return 10.0 ** ((law[index][0] + law[index][1] * x + law[index][2] * x * x) / 20.0);
  endfunction

  // Beyond vip3 / 2 the cubic turns back, so the output is held at its peak there.
  function automatic real amplify(input integer index, input real linear_gain, input real input_v);
    if (input_v >  vip3[index] / 2.0) return  linear_gain * vip3[index] / 3.0;
    if (input_v < -vip3[index] / 2.0) return -linear_gain * vip3[index] / 3.0;
    return linear_gain * input_v * (1.0 - 4.0 / 3.0 * (input_v / vip3[index]) ** 2);
  endfunction

  task automatic derive();
    real noise_factor;

    if (STEP_NS <= 0.0) $fatal(1, "jaslna: STEP_NS must be positive");
    if (NOISE_BW_HZ < 0.0) $fatal(1, "jaslna: NOISE_BW_HZ must not be negative");
    if (WAKE_MARGIN < 0.0) $fatal(1, "jaslna: WAKE_MARGIN must not be negative");

    for (int index = FULL; index <= LOW; index++) begin
      vip3[index] = $sqrt(2.0 * 50.0 * 10.0 ** ((iip3_dbm[index] - 30.0) / 10.0));
      delay_ns[index] = wake_ns[index] * (1.0 + WAKE_MARGIN);
      tau_ns[index] = (delay_ns[index] - rail_ns[index]) / $ln(50.0);
      switch_tau_ns[index] = 0.0;
      if (magnitude(switch_step[index]) > SETTLED)
        switch_tau_ns[index] = switch_ns[index] / $ln(magnitude(switch_step[index]) / SETTLED);
      for (int term = 0; term < 3; term++)
        law[index][term] = band_term(index, carrier_hz, 0, term);

      // The source's own noise in the incident wave is half its open-circuit EMF,
      // sqrt(4 k T0 Rs B) / 2, so the added input noise is sqrt(k T0 Rs (F - 1) B).
      for (int code = 0; code < 16; code++) begin
        gain[index][code] = 10.0 ** (s21_db(index, carrier_hz, code) / 20.0);
        noise_factor = 10.0 ** (nf_db(index, carrier_hz, code) / 10.0);
        if (NOISE_BW_HZ > 0.0 && noise_factor < 1.0)
          $fatal(1, "jaslna: NF below 0 dB in the %s band at code %0d, no noise can be added",
                 setting_name(index), code);
        noise_rms[index][code] = $sqrt(BOLTZMANN * 290.0 * 50.0 * (noise_factor - 1.0) * NOISE_BW_HZ);
      end
    end
  endtask

  task automatic print_figures(input integer index, input real s21_value, input integer code);
    $display("jaslna: corner %s, %s band, code %0d, carrier %g Hz, from %s",
             corner, setting_name(index), code, carrier_hz, source_path);
    $display("s21_model_db = %.4f", s21_value);
    $display("s11_model_db = %.4f", s11_db(index, carrier_hz, code));
    $display("nf_model_db = %.4f", nf_db(index, carrier_hz, code));
    $display("iip3_model_dbm = %.4f", iip3_dbm[index]);
    $display("p1db_model_dbm = %.4f", p1db_dbm(index));
    $display("wake_model_ns = %.4f", delay_ns[index]);
    $display("switch_model_ns = %.4f", switch_ns[index]);
    $display("sleep_model_ua = %.6g", sleep_current_a * 1.0e6);
  endtask

  // PIN STATE
  // The header never turns on without iref, so a starved macro stays asleep and the
  // wake-up restarts from the moment iref returns. lowband is read at wake-up and while
  // awake, never in sleep.
  task automatic update_state(input bit pins_changed);
    bit now_unknown;
    bit now_enabled;

    now_unknown = $isunknown(pd) || (pd === 1'b0 && ($isunknown(trim) || $isunknown(lowband)));
    if (now_unknown && pins_changed) begin
      unknown_inputs++;
      $error("jaslna: pd = %b, lowband = %b, trim = %b, rfout and icc are NaN", pd, lowband, trim);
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
      changing = 0;
      if (!$isunknown(lowband)) setting = lowband;
      wake_setting = setting;
    end else if (now_enabled && !$isunknown(lowband) && lowband != setting) begin
      setting = lowband;
      change_start_ns = $realtime;
      changing = switch_tau_ns[setting] > 0.0;
    end
    if (!now_enabled) begin
      waking = 0;
      changing = 0;
    end
    enabled = now_enabled;
    unknown = now_unknown;
  endtask

  // Awake, icc = envelope * supply_current_a + sleep_current_a.
  task automatic evaluate();
    real linear_gain;

    if (unknown) begin
      rfout = not_a_number();
      icc = not_a_number();
    end else if (!enabled) begin
      envelope = 0.0;
      rfout = 0.0;
      icc = sleep_current_a;
    end else begin
      envelope = wake_envelope(wake_setting, $realtime - wake_start_ns);
      if (envelope == 1.0) waking = 0;
      linear_gain = gain[setting][trim];
      deviation = 0.0;
      if (changing) begin
        deviation = switch_step[setting] * $exp(-($realtime - change_start_ns) / switch_tau_ns[setting]);
        if (magnitude(deviation) < NEGLIGIBLE) begin
          changing = 0;
          deviation = 0.0;
        end else begin
          linear_gain = shifted_gain(setting, trim, deviation);
        end
      end
      rfout = envelope * amplify(setting, linear_gain, noisy_input);
      icc = envelope * supply_current_a[setting] + sleep_current_a;
    end
  endtask

  // START
  // The first update waits for #0, so that a bench's own time-zero assignments are seen.
  initial begin
    string  path;
    integer shown;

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
      shown = $isunknown(lowband) ? FULL : lowband;
      if ($isunknown(lowband)) $display("jaslna: lowband is unknown, figures of the full band");
      if ($isunknown(trim)) begin
        $display("jaslna: trim is unknown, figures at code_nominal");
        print_figures(shown, s21_db(shown, carrier_hz, code_nominal), code_nominal);
      end else begin
        print_figures(shown, s21_db(shown, carrier_hz, trim), trim);
      end
    end
  end

  // EVENTS
  always @(pd or lowband or trim)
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
        noisy_input += noise_rms[setting][trim] * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
      evaluate();
    end

  always begin
    wait (waking || changing);
    #(STEP_NS);
    if (loaded) evaluate();
  end

endmodule
