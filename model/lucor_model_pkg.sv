// Shared constants, parameter file reader and seeded noise sources of the lane model.
package lucor_model_pkg;

  // TIMING
  localparam real UI = 625.0;  // ps
  localparam real STEP = UI / 32.0;
  localparam real BENCH_PERIOD = 2.0 * UI;  // 800 MHz bench clocks
  localparam real PS = 1.0e12;  // parameter file is in seconds and volts

  // The transistor lane benches start the transmitter at 2 ns, and bench clock I first crosses at
  // 50 ps, so each bit leaves 1950 ps after an I edge. The model keeps that phase, because the code
  // that the logic finds here is applied to them.
  localparam real FIRST_BIT = 9.765625;  // ps, half a step off the grid
  localparam real FIRST_I_EDGE = FIRST_BIT - 1950.0 + 2.0 * BENCH_PERIOD;  // ps

  // PARAMETER FILE
  function automatic bit is_space(int c);
    return c == " " || c == "\t" || c == "\n" || c == "\r";
  endfunction

  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  // Decimal number with optional sign, fraction and exponent, nothing else.
  function automatic bit is_number(string token, bit integer_only);
    /* verilator no_inline_task */
    int i = 0, digits = 0;
    if (i < token.len() && (token[i] == "+" || token[i] == "-") && !integer_only) i++;
    while (i < token.len() && is_digit(token[i])) begin i++; digits++; end
    if (integer_only) return digits > 0 && i == token.len();
    if (i < token.len() && token[i] == ".") begin
      i++;
      while (i < token.len() && is_digit(token[i])) begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < token.len() && (token[i] == "e" || token[i] == "E")) begin
      i++;
      if (i < token.len() && (token[i] == "+" || token[i] == "-")) i++;
      digits = 0;
      while (i < token.len() && is_digit(token[i])) begin i++; digits++; end
      if (digits == 0) return 0;
    end
    return i == token.len();
  endfunction

  // Reads one token, skipping blanks and comments. Returns "" at end of file.
  function automatic string next_token(int fd);
    /* verilator no_inline_task */
    string token = "";
    int c;
    forever begin
      c = $fgetc(fd);
      if (c == -1) return token;
      if (c == "#") begin
        if (token.len() > 0) return token;
        while (c != -1 && c != "\n") c = $fgetc(fd);
        continue;
      end
      if (is_space(c)) begin
        if (token.len() > 0) return token;
        continue;
      end
      token = {token, string'(c[7:0])};
    end
  endfunction

  // Held in a class so that the reader is compiled once rather than at every call
  class parameter_file;
    static real values[string][$];
    static bit loaded;
    static string file_name;

    static function void load();
      int fd, count;
      string name, token;
      real value;
      if (loaded) return;
      loaded = 1;
      if (!$value$plusargs("params=%s", file_name)) file_name = "model/default.params";
      fd = $fopen(file_name, "r");
      if (fd == 0) $fatal(1, "params: cannot open %s", file_name);
      forever begin
        name = next_token(fd);
        if (name.len() == 0) break;
        if (values.exists(name)) $fatal(1, "params: %s given twice in %s", name, file_name);
        token = next_token(fd);
        if (!is_number(token, 1) || $sscanf(token, "%d", count) != 1 || count < 1)
          $fatal(1, "params: %s has no valid count (%s) in %s", name, token, file_name);
        for (int i = 0; i < count; i++) begin
          token = next_token(fd);
          if (!is_number(token, 0) || $sscanf(token, "%f", value) != 1)
            $fatal(1, "params: value %0d of %s is not a number (%s) in %s", i, name, token, file_name);
          values[name].push_back(value);
        end
      end
      $fclose(fd);
    endfunction

    static function real get(string name, int count, int index);
      load();
      if (!values.exists(name)) $fatal(1, "params: %s missing from %s", name, file_name);
      if (values[name].size() != count)
        $fatal(1, "params: %s has %0d values in %s, the model needs %0d", name, values[name].size(), file_name,
               count);
      return values[name][index];
    endfunction
  endclass

  // Value of NAME, which must hold exactly COUNT entries.
  function automatic real param(string name, int count = 1, int index = 0);
    return parameter_file::get(name, count, index);
  endfunction

  // NOISE
  int unsigned seed_value;
  bit seed_read;

  function automatic longint unsigned seed_state(int unsigned salt);
    longint unsigned state;
    if (!seed_read) begin
      if (!$value$plusargs("seed=%d", seed_value)) seed_value = 1;
      seed_read = 1;
    end
    state = {32'h9E3779B9, seed_value} ^ (64'(salt) * 64'hD1B54A32D192ED03);
    return state == 0 ? 64'h2545F4914F6CDD1D : state;
  endfunction

  // xorshift64*, top 53 bits as a uniform number in (0, 1)
  function automatic real uniform(inout longint unsigned state);
    longint unsigned product;
    state ^= state >> 12;
    state ^= state << 25;
    state ^= state >> 27;
    product = state * 64'h2545F4914F6CDD1D;
    return (real'(product >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian(inout longint unsigned state);
    real u1, u2;
    u1 = uniform(state);
    u2 = uniform(state);
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // HELPERS
  function automatic real tanh(real x);
    real e;
    if (x > 20.0) return 1.0;
    if (x < -20.0) return -1.0;
    e = $exp(2.0 * x);
    return (e - 1.0) / (e + 1.0);
  endfunction

  function automatic real wrap_half_period(real delta);
    while (delta > UI) delta -= BENCH_PERIOD;
    while (delta <= -UI) delta += BENCH_PERIOD;
    return delta;
  endfunction

  function automatic int gray_to_binary(logic [5:0] gray);
    logic [5:0] binary;
    binary[5] = gray[5];
    for (int i = 4; i >= 0; i--) binary[i] = binary[i + 1] ^ gray[i];
    return int'(binary);
  endfunction

endpackage
