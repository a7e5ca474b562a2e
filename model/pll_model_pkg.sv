// Loop model parameters and equations

`timescale 1ps/1fs

package pll_model_pkg;

  localparam int BANDS = 16;
  localparam int TRIMS = 16;
  localparam int MAX_TUNE = 32;
  localparam real PS = 1e-12;

  // Filter state from t0 on, with the pump current held constant. While the ladder forces it,
  // vctrl is driven from v_force through the source resistance r_source and C1 follows through
  // R. While a supply rail clamps it, vctrl sits at v_force and C1 moves toward the rail
  // through R.
  typedef struct {
    int  id;
    real t0;
    real v1;
    real v2;
    real i;
    bit  forced;
    bit  clamped;
    real v_force;
    real r_source;
  } segment_t;

  // Oscillator phase (cycles) at t0, with the band and filter segment that hold from t0 on
  typedef struct {
    int       version;
    segment_t seg;
    int       band;
    real      t0;
    real      phase0;
  } trajectory_t;

  // Parameter set of one corner
  string corner;
  real   vdd;
  real   f_ref;
  int    n_div;
  real   v_force[4];
  real   r_force[4];
  int    n_tune;
  real   tune_v[MAX_TUNE];
  real   band_f[BANDS][MAX_TUNE];
  real   icp_up[TRIMS];
  real   icp_dn[TRIMS];
  real   leak;
  real   r;
  real   c1;
  real   c2;
  real   t_reset;
  real   t_fb_delay;
  real   t_static;
  real   dbl_lock;

  // Linear oscillator override, f = f_fit + kvco_fit * (v - v_fit) on every band
  bit  linear;
  real f_fit;
  real kvco_fit;
  real v_fit;

  // Simulation time in seconds; $realtime goes through a variable, since Verilator truncates it
  // to whole time units inside a real product.
  function automatic real now();
    real t;
    t = $realtime;
    return t * PS;
  endfunction

  function automatic void fail(string text);
    $fdisplay(32'h8000_0002, "pllmodel: error: %s", text);
    $fatal(1, "%s", text);
  endfunction

  // Parameter file

  function automatic bit is_space(byte c);
    return c == " " || c == "\t" || c == "\r" || c == "\n";
  endfunction

  function automatic void split(string line, ref string words[$]);
    string word = "";
    words.delete();
    for (int k = 0; k < line.len(); k++) begin
      if (is_space(line[k])) begin
        if (word.len() > 0) words.push_back(word);
        word = "";
      end else begin
        word = {word, string'(line[k])};
      end
    end
    if (word.len() > 0) words.push_back(word);
  endfunction

  function automatic real to_real(string word, string where);
    real value;
    bit  digit = 0;
    for (int k = 0; k < word.len(); k++) begin
      byte c = word[k];
      if (c >= "0" && c <= "9") digit = 1;
      else if (!(c == "." || c == "e" || c == "E" || c == "+" || c == "-"))
        fail($sformatf("%s: '%s' is not a number", where, word));
    end
    if (!digit || $sscanf(word, "%f", value) != 1)
      fail($sformatf("%s: '%s' is not a number", where, word));
    return value;
  endfunction

  function automatic int to_int(string word, string where);
    real value = to_real(word, where);
    if (value != $floor(value) || value < 0 || value > 1e6)
      fail($sformatf("%s: '%s' is not a count", where, word));
    return int'(value);
  endfunction

  function automatic void expect_words(string words[$], int count, string where);
    if (words.size() != count)
      fail($sformatf("%s: %0d values, %0d expected", where, words.size() - 1, count - 1));
  endfunction

  function automatic void load(string path);
    int    fd;
    int    number = 0;
    string line;
    string words[$];
    string where;
    int    seen[string];
    bit    band_seen[BANDS];
    bit    up_seen[TRIMS];
    bit    dn_seen[TRIMS];
    string required[15] = '{"corner", "vdd", "f_ref", "n_div", "vforce", "r_force", "tune_v",
                            "leak", "r", "c1", "c2", "t_reset", "t_fb_delay", "t_static",
                            "dbl_lock"};

    fd = $fopen(path, "r");
    if (fd == 0) fail($sformatf("cannot open parameter file %s", path));
    n_tune = 0;

    // read one key a line
    while ($fgets(line, fd) > 0) begin
      number++;
      where = $sformatf("%s:%0d", path, number);
      split(line, words);
      if (words.size() == 0 || words[0][0] == "#") continue;
      case (words[0])
        "corner": begin expect_words(words, 2, where); corner = words[1]; end
        "vdd": begin expect_words(words, 2, where); vdd = to_real(words[1], where); end
        "f_ref": begin expect_words(words, 2, where); f_ref = to_real(words[1], where); end
        "n_div": begin expect_words(words, 2, where); n_div = to_int(words[1], where); end
        "vforce": begin
          expect_words(words, 4, where);
          v_force[0] = 0.0;
          for (int k = 1; k <= 3; k++) v_force[k] = to_real(words[k], where);
        end
        "r_force": begin
          expect_words(words, 4, where);
          r_force[0] = 0.0;
          for (int k = 1; k <= 3; k++) begin
            r_force[k] = to_real(words[k], where);
            if (r_force[k] <= 0) fail($sformatf("%s: r_force must be positive", where));
          end
        end
        "tune_v": begin
          if (words.size() < 2) fail($sformatf("%s: tune_v has no count", where));
          n_tune = to_int(words[1], where);
          if (n_tune < 2 || n_tune > MAX_TUNE)
            fail($sformatf("%s: %0d tuning points, 2 to %0d allowed", where, n_tune, MAX_TUNE));
          expect_words(words, n_tune + 2, where);
          for (int k = 0; k < n_tune; k++) begin
            tune_v[k] = to_real(words[k + 2], where);
            if (k > 0 && tune_v[k] <= tune_v[k - 1])
              fail($sformatf("%s: tuning voltages must ascend", where));
          end
        end
        "band_f": begin
          int band;
          if (n_tune == 0) fail($sformatf("%s: band_f before tune_v", where));
          if (words.size() < 2) fail($sformatf("%s: band_f has no band", where));
          band = to_int(words[1], where);
          if (band >= BANDS) fail($sformatf("%s: band %0d out of range", where, band));
          if (band_seen[band]) fail($sformatf("%s: band %0d given twice", where, band));
          expect_words(words, n_tune + 2, where);
          for (int k = 0; k < n_tune; k++) begin
            band_f[band][k] = to_real(words[k + 2], where);
            if (band_f[band][k] <= 0) fail($sformatf("%s: frequency must be positive", where));
          end
          band_seen[band] = 1;
        end
        "icp_up", "icp_dn": begin
          int trim;
          expect_words(words, 3, where);
          trim = to_int(words[1], where);
          if (trim >= TRIMS) fail($sformatf("%s: trim %0d out of range", where, trim));
          if (words[0] == "icp_up") begin
            if (up_seen[trim]) fail($sformatf("%s: icp_up %0d given twice", where, trim));
            icp_up[trim] = to_real(words[2], where);
            up_seen[trim] = 1;
          end else begin
            if (dn_seen[trim]) fail($sformatf("%s: icp_dn %0d given twice", where, trim));
            icp_dn[trim] = to_real(words[2], where);
            dn_seen[trim] = 1;
          end
        end
        "leak": begin expect_words(words, 2, where); leak = to_real(words[1], where); end
        "r": begin expect_words(words, 2, where); r = to_real(words[1], where); end
        "c1": begin expect_words(words, 2, where); c1 = to_real(words[1], where); end
        "c2": begin expect_words(words, 2, where); c2 = to_real(words[1], where); end
        "t_reset": begin expect_words(words, 2, where); t_reset = to_real(words[1], where); end
        "t_fb_delay": begin
          expect_words(words, 2, where);
          t_fb_delay = to_real(words[1], where);
        end
        "t_static": begin expect_words(words, 2, where); t_static = to_real(words[1], where); end
        "dbl_lock": begin expect_words(words, 2, where); dbl_lock = to_real(words[1], where); end
        default: fail($sformatf("%s: unknown key '%s'", where, words[0]));
      endcase
      if (words[0] != "band_f" && words[0] != "icp_up" && words[0] != "icp_dn") begin
        if (seen.exists(words[0])) fail($sformatf("%s: key '%s' given twice", where, words[0]));
        seen[words[0]] = 1;
      end
    end
    $fclose(fd);

    // check completeness and ranges
    foreach (required[k])
      if (!seen.exists(required[k])) fail($sformatf("%s: no '%s' line", path, required[k]));
    // A run with the linear override reads no band table, so its file may leave bands out.
    if (!linear)
      for (int k = 0; k < BANDS; k++)
        if (!band_seen[k])
          fail($sformatf("%s: no band_f line for band %0d, needed without +f_fit", path, k));
    for (int k = 0; k < TRIMS; k++) begin
      if (!up_seen[k]) fail($sformatf("%s: no icp_up line for trim %0d", path, k));
      if (!dn_seen[k]) fail($sformatf("%s: no icp_dn line for trim %0d", path, k));
    end
    if (vdd <= 0 || f_ref <= 0 || n_div < 2 || n_div % 2 != 0)
      fail($sformatf("%s: vdd, f_ref or n_div out of range", path));
    if (r <= 0 || c1 <= 0 || c2 <= 0 || t_reset < 0 || t_fb_delay < 0)
      fail($sformatf("%s: r, c1, c2, t_reset or t_fb_delay out of range", path));
    if (t_static > 1e-9 || t_static < -1e-9)
      fail($sformatf("%s: t_static lies beyond 1 ns", path));
  endfunction

  // Detector's own static offset at a trim, positive when fb_ck lags: the pump's mismatch over
  // the reset pulse and its leakage over the rest of the cycle, made up by one current alone
  function automatic real own_offset(int trim);
    real period = 1.0 / f_ref;
    real charge = (icp_up[trim] - icp_dn[trim]) * t_reset + leak * (period - t_reset);
    if (charge > 0) return -charge / (icp_dn[trim] + leak);
    return -charge / (icp_up[trim] - leak);
  endfunction

  // Reference delay at the detector, negative for a fb_ck delay, that settles the undelayed
  // edges t_static apart
  function automatic real detector_skew(int trim);
    return t_static - own_offset(trim);
  endfunction

  // Loop filter: R in series with C1, C2 on vctrl, driven by a constant current, or by the
  // ladder through its source resistance

  // Settled level of a forced segment, where no current flows through R
  function automatic real forced_level(segment_t seg);
    return seg.v_force + seg.i * seg.r_source;
  endfunction

  // Share of C1's distance from the settled level that a forced vctrl keeps
  function automatic real forced_share(segment_t seg);
    return seg.r_source / (r + seg.r_source);
  endfunction

  function automatic real tau(segment_t seg);
    if (seg.forced) return (r + seg.r_source) * c1;
    return r * c1 * c2 / (c1 + c2);
  endfunction

  function automatic bit held(segment_t seg);
    return seg.clamped;
  endfunction

  // vctrl(t) = a + b * s + c * exp(-s / tau) with s = t - seg.t0. A forced segment takes C2 as
  // settled at once, since Rs C2 is a few ns against the microsecond of (R + Rs) C1.
  function automatic void coefficients(input segment_t seg, output real a, output real b,
                                       output real c);
    real ctot = c1 + c2;
    real d0 = seg.v2 - seg.v1;
    real d_end = seg.i * r * c1 / ctot;
    if (seg.forced) begin
      a = forced_level(seg);
      b = 0.0;
      c = forced_share(seg) * (seg.v1 - a);
      return;
    end
    a = (c1 * seg.v1 + c2 * seg.v2 + c1 * d_end) / ctot;
    b = seg.i / ctot;
    c = c1 * (d0 - d_end) / ctot;
  endfunction

  function automatic real vctrl_at(segment_t seg, real t);
    real a, b, c, s;
    if (held(seg)) return seg.v_force;
    coefficients(seg, a, b, c);
    s = t - seg.t0;
    return a + b * s + c * $exp(-s / tau(seg));
  endfunction

  function automatic real c1_node_at(segment_t seg, real t);
    real d0, d_end, level;
    if (seg.forced) begin
      level = forced_level(seg);
      return level + (seg.v1 - level) * $exp(-(t - seg.t0) / tau(seg));
    end
    if (seg.clamped) return seg.v_force + (seg.v1 - seg.v_force) * $exp(-(t - seg.t0) / (r * c1));
    d0 = seg.v2 - seg.v1;
    d_end = seg.i * r * c1 / (c1 + c2);
    return vctrl_at(seg, t) - (d_end + (d0 - d_end) * $exp(-(t - seg.t0) / tau(seg)));
  endfunction

  // Integral of vctrl over [sa, sb], times relative to seg.t0
  function automatic real vctrl_integral(segment_t seg, real sa, real sb);
    real a, b, c;
    real decay = tau(seg);
    if (held(seg)) return seg.v_force * (sb - sa);
    coefficients(seg, a, b, c);
    return a * (sb - sa) + 0.5 * b * (sb - sa) * (sb + sa)
           + c * decay * ($exp(-sa / decay) - $exp(-sb / decay));
  endfunction

  // Oscillator tuning: piecewise linear in vctrl, end slopes continued

  function automatic int tune_segment(real v);
    int j = 0;
    while (j < n_tune - 2 && v >= tune_v[j + 1]) j++;
    return j;
  endfunction

  function automatic real slope(int band, int j);
    if (linear) return kvco_fit;
    return (band_f[band][j + 1] - band_f[band][j]) / (tune_v[j + 1] - tune_v[j]);
  endfunction

  function automatic real freq(int band, real v);
    int j;
    if (linear) return f_fit + kvco_fit * (v - v_fit);
    j = tune_segment(v);
    return band_f[band][j] + slope(band, j) * (v - tune_v[j]);
  endfunction

  // Find s in [lo, hi] where a monotone vctrl crosses level, by safeguarded Newton steps. Stop
  // on the converged point before stepping on, since an exact root lands on a bracket end and
  // the safeguard would swap it for the bracket's midpoint.
  function automatic real crossing(segment_t seg, real level, real lo, real hi);
    real a, b, c, s;
    real span = tau(seg);
    bit  rising;
    coefficients(seg, a, b, c);
    rising = vctrl_at(seg, seg.t0 + hi) > vctrl_at(seg, seg.t0 + lo);
    s = 0.5 * (lo + hi);
    for (int k = 0; k < 100 && hi - lo > 1e-18; k++) begin
      real decay = $exp(-s / span);
      real error = a + b * s + c * decay - level;
      real gradient = b - c / span * decay;
      if (error < 1e-12 && error > -1e-12) break;
      if ((error < 0) == rising) lo = s;
      else hi = s;
      if (gradient != 0.0) s = s - error / gradient;
      if (gradient == 0.0 || s <= lo || s >= hi) s = 0.5 * (lo + hi);
    end
    return s;
  endfunction

  // First time after seg.t0 at which vctrl reaches level, or -1 if it stays short of it. The
  // start is taken as seg.v2 itself, since the closed form there can round past a rail that a
  // released clamp leaves, which would find that rail again at once.
  function automatic real reach_time(segment_t seg, real level, real horizon);
    real a, b, c, ratio;
    real ends[3];
    int  pieces = 0;
    if (held(seg)) return -1.0;
    coefficients(seg, a, b, c);
    ends[0] = 0.0;
    ratio = (c != 0.0) ? b * tau(seg) / c : 0.0;
    if (ratio > 0.0 && ratio < 1.0) begin
      pieces++;
      ends[pieces] = -tau(seg) * $ln(ratio);
    end
    pieces++;
    ends[pieces] = horizon;
    for (int k = 0; k < pieces; k++) begin
      real va = (k == 0) ? seg.v2 : vctrl_at(seg, seg.t0 + ends[k]);
      real vb = vctrl_at(seg, seg.t0 + ends[k + 1]);
      if ((va < level && vb >= level) || (va > level && vb <= level))
        return seg.t0 + crossing(seg, level, ends[k], ends[k + 1]);
    end
    return -1.0;
  endfunction

  // Cycles gained over [sa, sb] on tuning segment j, f = f_base + k * v
  function automatic real segment_gain(segment_t seg, int band, int j, real sa, real sb);
    real k = slope(band, j);
    real f_base = linear ? f_fit - kvco_fit * v_fit : band_f[band][j] - k * tune_v[j];
    return f_base * (sb - sa) + k * vctrl_integral(seg, sa, sb);
  endfunction

  // Pieces of [sa, sb] split where vctrl turns or crosses a tuning breakpoint
  localparam int MAX_PIECES = 2 * MAX_TUNE + 4;
  real piece_start[MAX_PIECES];
  real piece_end[MAX_PIECES];
  int  piece_tune[MAX_PIECES];
  int  piece_count;

  function automatic void add_piece(segment_t seg, real sa, real sb);
    real v_mid = vctrl_at(seg, seg.t0 + 0.5 * (sa + sb));
    piece_start[piece_count] = sa;
    piece_end[piece_count] = sb;
    piece_tune[piece_count] = linear ? 0 : tune_segment(v_mid);
    piece_count++;
  endfunction

  function automatic void split_pieces(segment_t seg, real sa, real sb);
    real a, b, c, ratio;
    real turns[3];
    int  parts = 1;
    coefficients(seg, a, b, c);
    turns[0] = sa;
    ratio = (c != 0.0) ? b * tau(seg) / c : 0.0;
    if (!held(seg) && ratio > 0.0) begin
      real se = -tau(seg) * $ln(ratio);
      if (se > sa && se < sb) begin
        turns[parts] = se;
        parts++;
      end
    end
    turns[parts] = sb;
    piece_count = 0;
    for (int m = 0; m < parts; m++) begin
      real s = turns[m];
      real va = vctrl_at(seg, seg.t0 + turns[m]);
      real vb = vctrl_at(seg, seg.t0 + turns[m + 1]);
      if (!linear && !held(seg)) begin
        for (int n = 1; n <= n_tune - 2; n++) begin
          int  j = (vb > va) ? n : n_tune - 1 - n;
          real level = tune_v[j];
          if ((level > va && level < vb) || (level < va && level > vb)) begin
            real sx = crossing(seg, level, s, turns[m + 1]);
            add_piece(seg, s, sx);
            s = sx;
          end
        end
      end
      add_piece(seg, s, turns[m + 1]);
    end
  endfunction

  function automatic void check_positive(segment_t seg, int band, real s);
    real v = vctrl_at(seg, seg.t0 + s);
    if (freq(band, v) <= 0)
      fail($sformatf("band %0d gives no positive frequency at vctrl %.4f V", band, v));
  endfunction

  // Oscillator cycles gained between times ta and tb within one segment
  function automatic real phase_gain(segment_t seg, int band, real ta, real tb);
    real total = 0.0;
    if (tb <= ta) return 0.0;
    split_pieces(seg, ta - seg.t0, tb - seg.t0);
    for (int k = 0; k < piece_count; k++) begin
      check_positive(seg, band, piece_start[k]);
      total += segment_gain(seg, band, piece_tune[k], piece_start[k], piece_end[k]);
    end
    check_positive(seg, band, tb - seg.t0);
    return total;
  endfunction

  function automatic real phase_at(trajectory_t traj, real t);
    return traj.phase0 + phase_gain(traj.seg, traj.band, traj.t0, t);
  endfunction

  // Time at which the oscillator phase reaches target: find the piece that holds it, then
  // take safeguarded Newton steps within that piece
  function automatic real time_at_phase(trajectory_t traj, real target);
    segment_t seg = traj.seg;
    real      need = target - traj.phase0;
    real      sa = traj.t0 - seg.t0;
    real      span, f0;
    if (need <= 0.0) return traj.t0;
    f0 = freq(traj.band, vctrl_at(seg, traj.t0));
    if (f0 <= 0) fail($sformatf("band %0d has no positive frequency", traj.band));
    span = 1.5 * need / f0;
    for (int attempt = 0; attempt < 60; attempt++) begin
      real total = 0.0;
      split_pieces(seg, sa, sa + span);
      for (int k = 0; k < piece_count; k++) begin
        int  j = piece_tune[k];
        real gain;
        check_positive(seg, traj.band, piece_start[k]);
        gain = segment_gain(seg, traj.band, j, piece_start[k], piece_end[k]);
        if (total + gain >= need) begin
          real rest = need - total;
          real lo = piece_start[k];
          real hi = piece_end[k];
          real s0 = lo;
          real s = lo + rest / freq(traj.band, vctrl_at(seg, seg.t0 + lo));
          check_positive(seg, traj.band, hi);
          for (int n = 0; n < 100; n++) begin
            real error, next;
            if (s <= lo || s >= hi) s = 0.5 * (lo + hi);
            error = segment_gain(seg, traj.band, j, s0, s) - rest;
            if (error < 0) lo = s;
            else hi = s;
            if ((error < 1e-9 && error > -1e-9) || hi - lo < 1e-20) break;
            next = s - error / freq(traj.band, vctrl_at(seg, seg.t0 + s));
            s = next;
          end
          return seg.t0 + s;
        end
        total += gain;
      end
      span *= 2.0;
    end
    fail("oscillator phase does not reach its target");
    return traj.t0;
  endfunction

  // Seeded uniform numbers in [0, 1), xorshift64
  longint unsigned rng_state = 64'h2545_f491_4f6c_dd1d;

  function automatic void seed(longint unsigned value);
    rng_state = (value == 0) ? 64'h2545_f491_4f6c_dd1d : value;
  endfunction

  function automatic real uniform();
    rng_state ^= rng_state << 13;
    rng_state ^= rng_state >> 7;
    rng_state ^= rng_state << 17;
    return real'(rng_state >> 11) / 9007199254740992.0;
  endfunction

endpackage
