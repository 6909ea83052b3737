// ============================================================================
//  lasquad_model.sv        real-number model of the chain and stage
// ============================================================================

`timescale 1ns / 1ps

module lasquad_model (
  input  logic [3:0] b,
  output real        phase_deg,
  output real        gain_db,
  output logic       settled
);

  import lasquad_complex::*;

  localparam int  BITS       = 4;
  localparam int  STATES     = 2;
  localparam int  MAX_POINTS = 64;
  localparam real CENTRE_HZ  = 12.2e9;
  localparam real STEP_NS    = 0.1;
  localparam real SNAP       = 1e-9;
  localparam real PASSIVE    = 1.001;

  // word bit of each block from rfin: bit22, bit180, bit90, bit45
  localparam int CHAIN [BITS] = '{0, 3, 2, 1};

  // ----------------------------------------------------------------------------
  //  Block data
  // ----------------------------------------------------------------------------
  // Indexed by word bit, then state (0 high-pass, 1 low-pass) and point.

  matrix_t block_s   [BITS][STATES][MAX_POINTS];
  real     tau_ns    [BITS][STATES];
  real     frequency [MAX_POINTS];
  int      points;
  int      centre;
  bit      loaded = 0;

  // gain stage after the last bit, when the block file holds one
  bit      has_stage = 0;
  matrix_t stage_t   [MAX_POINTS];

  // ----------------------------------------------------------------------------
  //  Present state
  // ----------------------------------------------------------------------------

  logic [3:0] target;
  real        edge_ns   [BITS];
  real        remaining [BITS];
  matrix_t    start_s   [BITS][MAX_POINTS];
  matrix_t    present_s [BITS][MAX_POINTS];
  matrix_t    chain_s   [MAX_POINTS];

  // ----------------------------------------------------------------------------
  //  Block file reading
  // ----------------------------------------------------------------------------
  // Every number is read as a word and checked whole, because %f accepts a
  // garbled field such as 1.2.3e4 as 1.2.

  string path;
  int    file;

  function automatic string next_word();
    string word;
    if ($fscanf(file, "%s", word) != 1)
      $fatal(1, "%s: file ends early", path);
    return word;
  endfunction

  function automatic void expect_word(string wanted);
    string word = next_word();
    if (word != wanted)
      $fatal(1, "%s: '%s' where '%s' belongs", path, word, wanted);
  endfunction

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  function automatic bit is_number(string word);
    int position = 0;
    int digits = 0;
    if (position < word.len() && (word[position] == "-" || word[position] == "+"))
      position++;
    while (position < word.len() && is_digit(word[position])) begin
      position++;
      digits++;
    end
    if (position < word.len() && word[position] == ".") begin
      position++;
      while (position < word.len() && is_digit(word[position])) begin
        position++;
        digits++;
      end
    end
    if (digits == 0)
      return 0;
    if (position < word.len() && (word[position] == "e" || word[position] == "E")) begin
      position++;
      digits = 0;
      if (position < word.len() && (word[position] == "-" || word[position] == "+"))
        position++;
      while (position < word.len() && is_digit(word[position])) begin
        position++;
        digits++;
      end
      if (digits == 0)
        return 0;
    end
    return position == word.len();
  endfunction

  function automatic real read_number();
    string word = next_word();
    if (!is_number(word))
      $fatal(1, "%s: '%s' is not a number", path, word);
    return word.atoreal();
  endfunction

  function automatic int read_count();
    string word = next_word();
    foreach (word[position])
      if (!is_digit(word[position]))
        $fatal(1, "%s: '%s' is not a count", path, word);
    return word.atoi();
  endfunction

  function automatic complex_t read_complex();
    real re = read_number();
    real im = read_number();
    return cx(re, im);
  endfunction

  function automatic matrix_t read_point(string name, int point, bit sets_grid);
    matrix_t s;
    real hz = read_number();
    s.m11 = read_complex();
    s.m21 = read_complex();
    s.m12 = read_complex();
    s.m22 = read_complex();

    if (c_abs(s.m21) < 1e-9)
      $fatal(1, "%s: %s point %0d has no transmission", path, name, point);

    if (sets_grid) begin
      if (point > 0 && hz <= frequency[point - 1])
        $fatal(1, "%s: frequencies do not rise at point %0d", path, point);
      frequency[point] = hz;
    end else if (hz < frequency[point] * (1.0 - 1e-9) || hz > frequency[point] * (1.0 + 1e-9)) begin
      $fatal(1, "%s: %s point %0d is at %g Hz, not %g Hz", path, name, point, hz, frequency[point]);
    end
    return s;
  endfunction

  function automatic void read_state(int word_bit, bit state, string name, bit sets_grid);
    string label = $sformatf("block %0d %s", word_bit, name);
    expect_word(name);
    for (int point = 0; point < points; point++) begin
      matrix_t s = read_point(label, point, sets_grid);
      if (c_abs(s.m11) > PASSIVE || c_abs(s.m21) > PASSIVE || c_abs(s.m12) > PASSIVE || c_abs(s.m22) > PASSIVE)
        $fatal(1, "%s: %s point %0d is not passive", path, label, point);
      block_s[word_bit][state][point] = s;
    end
  endfunction

  // The stage has gain, so its matrix is not held to passivity.
  function automatic void read_stage();
    for (int point = 0; point < points; point++)
      stage_t[point] = s_to_t(read_point("stage", point, 0));
    has_stage = 1;
  endfunction

  function automatic void load_blocks();
    bit    seen [BITS];
    string word;
    if (!$value$plusargs("blocks=%s", path))
      $fatal(1, "no block file: give +blocks=PATH");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open block file %s", path);

    expect_word("lasquad_blocks");
    expect_word("points");
    points = read_count();
    if (points < 1 || points > MAX_POINTS)
      $fatal(1, "%s: %0d points, 1 to %0d allowed", path, points, MAX_POINTS);

    for (int block = 0; block < BITS; block++) begin
      int word_bit;
      expect_word("block");
      word_bit = read_count();
      if (word_bit >= BITS || seen[word_bit])
        $fatal(1, "%s: block %0d is out of range or given twice", path, word_bit);
      seen[word_bit] = 1;
      expect_word("tau_hp_ns");
      tau_ns[word_bit][0] = read_number();
      expect_word("tau_lp_ns");
      tau_ns[word_bit][1] = read_number();
      if (tau_ns[word_bit][0] <= 0.0 || tau_ns[word_bit][1] <= 0.0)
        $fatal(1, "%s: block %0d has a time constant of zero or less", path, word_bit);
      read_state(word_bit, 0, "hp", block == 0);
      read_state(word_bit, 1, "lp", 0);
    end

    // optional stage
    word = next_word();
    if (word == "stage") begin
      read_stage();
      expect_word("end");
    end else if (word != "end") begin
      $fatal(1, "%s: '%s' where 'stage' or 'end' belongs", path, word);
    end
    if ($fscanf(file, "%s", word) == 1)
      $fatal(1, "%s: '%s' after the end", path, word);
    $fclose(file);

    centre = -1;
    for (int point = 0; point < points; point++)
      if (frequency[point] > CENTRE_HZ * (1.0 - 1e-6) && frequency[point] < CENTRE_HZ * (1.0 + 1e-6))
        centre = point;
    if (centre < 0)
      $fatal(1, "%s: no point at %g Hz", path, CENTRE_HZ);
    $display("blocks %0d points stage %0d", points, has_stage);
  endfunction

  // ----------------------------------------------------------------------------
  //  Transition and cascade
  // ----------------------------------------------------------------------------
  // After an edge each bit moves from the two-port it had at the edge
  // towards its new state as S = S_new + (S_edge - S_new) exp(-(t - t_edge) /
  // tau), tau being that bit's gate time constant into the new state. The
  // model is evaluated every STEP_NS and holds its value in between. A
  // remainder below SNAP is dropped, which marks the bit settled.

  function automatic void refresh();
    for (int word_bit = 0; word_bit < BITS; word_bit++) begin
      if (remaining[word_bit] > 0.0) begin
        remaining[word_bit] = $exp(-($realtime - edge_ns[word_bit]) / tau_ns[word_bit][target[word_bit]]);
        if (remaining[word_bit] < SNAP)
          remaining[word_bit] = 0.0;
      end
      for (int point = 0; point < points; point++)
        present_s[word_bit][point] = m_blend(start_s[word_bit][point],
                                             block_s[word_bit][target[word_bit]][point], remaining[word_bit]);
    end

    for (int point = 0; point < points; point++) begin
      matrix_t t = s_to_t(present_s[CHAIN[0]][point]);
      for (int position = 1; position < BITS; position++)
        t = m_mul(t, s_to_t(present_s[CHAIN[position]][point]));
      if (has_stage)
        t = m_mul(t, stage_t[point]);
      chain_s[point] = t_to_s(t);
    end

    phase_deg = c_arg_deg(chain_s[centre].m21);
    gain_db = c_db(chain_s[centre].m21);
    settled = remaining[0] == 0.0 && remaining[1] == 0.0 && remaining[2] == 0.0 && remaining[3] == 0.0;
  endfunction

  initial begin
    settled = 0;
    load_blocks();
    target = b;
    for (int word_bit = 0; word_bit < BITS; word_bit++)
      remaining[word_bit] = 0.0;
    refresh();
    loaded = 1;
    forever begin
      #(STEP_NS);
      refresh();
    end
  end

  // Bring every bit to the present time first, so that a bit caught in an
  // earlier transition starts from where it is now.
  always @(b) begin
    if (loaded) begin
      refresh();
      for (int word_bit = 0; word_bit < BITS; word_bit++) begin
        if (b[word_bit] != target[word_bit]) begin
          for (int point = 0; point < points; point++)
            start_s[word_bit][point] = present_s[word_bit][point];
          target[word_bit] = b[word_bit];
          edge_ns[word_bit] = $realtime;
          remaining[word_bit] = 1.0;
        end
      end
      refresh();
    end
  end

  // ----------------------------------------------------------------------------
  //  Reports
  // ----------------------------------------------------------------------------

  // One row per frequency: word, frequency and the present S11, S21, S22.
  task automatic write_present(int output_file, logic [3:0] word);
    for (int point = 0; point < points; point++)
      $fdisplay(output_file, "%b %.9e %.12e %.12e %.12e %.12e %.12e %.12e", word, frequency[point],
                chain_s[point].m11.re, chain_s[point].m11.im,
                chain_s[point].m21.re, chain_s[point].m21.im,
                chain_s[point].m22.re, chain_s[point].m22.im);
  endtask

endmodule
