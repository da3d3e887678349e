// Self-checking logic bench of melsense: rtl/sar_logic.sv inside the
// real-number model, comparator noise off (+noise=0), every code checked
// against the model's own ideal code.
//
// Checks on the main instance (dut):
//   - conversions from -20 to 110 C in both modes, MODE changed between them;
//   - MODE changed inside a conversion (every clock, both halves): the code
//     and DMODE follow the mode taken at the conversion's start;
//   - PD raised in every clock of a conversion, both halves, and at five phases
//     of the DVALID clock: the controls take the sampling state at once, the
//     outputs clear at the next clock edge, and the first code after PD falls
//     is valid;
//   - always: DVALID high for exactly one clock or not at all, never rising
//     while PD is high; DOUT, DMODE and DSUM change only with a new DVALID or
//     when cleared after PD; DSVALID only with DVALID;
//   - DEM and the fine word (design review R18, R21), against a scoreboard
//     kept from the bench's own FINE and MODE: SEL one-hot at every clock,
//     000001 in PD and outside fine words, moving only at the edge that starts
//     clock 11; in each word conversion j in state j mod 6, each state in four
//     of its 24 summed conversions; DSUM the sum of the word's 24 codes with
//     one clock of DSVALID at the 24th DVALID, 0 after a plain conversion;
//     MODE and FINE held through a word; PD inside a word drops it; the first
//     word after PD release with FINE = 1 drops its first conversion, and its
//     DSVALID comes 301 clock edges after PD falls.
// Reset test, two more instances from power-up (every flop unknown), clock
// running: PD rises; the controls (SAMP, CLKC, H, VL, VP, SEL) must be known at
// once and the outputs (DOUT, DVALID, DMODE, DSUM, DSVALID) at the next rising
// clock edge (the
// header of sar_logic: the synchroniser is set at once by PD, the outputs
// clear at the clock edge through it). Instance pw0 with MODE, FINE and CMP
// known, instance pwx with MODE, FINE and CMP unknown during reset, then once
// more after PD raised mid-conversion with them unknown. The main instance's
// PD events are counted the same way.
//
// Prints one `FAIL ...` line a failed check, the count of checks, then
// `failures = N` and `reset_unknowns = N` (X or Z among the 62 output bits,
// summed over every count taken).

`timescale 1ns / 1ps

module logic_tb;
  localparam real T_CLK = 1000.0 / 1.2;      // ns, 1.2 MHz

  logic CLK = 0;
  always #(T_CLK / 2) CLK = ~CLK;

  int failures = 0, checks = 0, reset_unknowns = 0, counts = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  // X or Z among the 62 output bits {SAMP, CLKC, H, VL, VP, SEL, DOUT, DVALID,
  // DMODE, DSUM, DSVALID}; `part` picks the controls (34 bits) or the outputs (28).
  localparam int NB = 62;
  function automatic int unknowns(input logic [NB-1:0] v, input logic [NB-1:0] part);
    int n = 0;
    for (int i = 0; i < NB; i++) if (part[i] && v[i] !== 1'b0 && v[i] !== 1'b1) n++;
    return n;
  endfunction
  localparam logic [NB-1:0] CONTROLS = {34'h3_ffff_ffff, 28'h000_0000};
  localparam logic [NB-1:0] OUTPUTS  = {34'h0_0000_0000, 28'hfff_ffff};
  localparam logic [NB-1:0] RESET_STATE = {1'b1, 1'b0, 10'h3ff, 10'd0, 6'd0, 6'b000001, 10'd0, 1'b0, 1'b0, 15'd0, 1'b0};

  task automatic count(input string what, input logic [NB-1:0] v, input logic [NB-1:0] part);
    int n = unknowns(v, part);
    reset_unknowns += n;
    counts++;
    if (n > 0) $display("FAIL %s: %0d unknown bits (%b)", what, n, v);
  endtask

  // ---- Main instance ---------------------------------------------------------------
  logic       PD = 1, MODE = 0, FINE = 0;
  logic [9:0] DOUT;
  logic       DVALID, DMODE, DSVALID;
  logic [14:0] DSUM;
  melsense_model dut (.CLK, .PD, .MODE, .FINE, .DOUT, .DVALID, .DMODE, .DSUM, .DSVALID);
  wire [NB-1:0] dut_bits = {dut.SAMP, dut.CLKC, dut.H, dut.VL, dut.VP, dut.sel, DOUT, DVALID, DMODE, DSUM, DSVALID};

  // DVALID: exactly one clock, never rising while PD is high.
  real t_rise;
  bit  high = 0;
  always @(posedge DVALID) if (DVALID === 1'b1) begin
    t_rise = $realtime;
    high = 1;
    check(PD === 1'b0, $sformatf("DVALID rose at %0.1f ns while PD was high", $realtime));
  end
  always @(negedge DVALID) if (high) begin
    high = 0;
    check($realtime - t_rise > T_CLK - 1.0 && $realtime - t_rise < T_CLK + 1.0,
          $sformatf("DVALID high %0.1f ns from %0.1f ns, not one clock", $realtime - t_rise, t_rise));
  end

  // DOUT, DMODE and DSUM: change only with a new DVALID, or to zero after PD
  // rose; DSVALID high only with DVALID.
  logic [9:0] last_dout;
  logic       last_dmode;
  logic [14:0] last_dsum;
  bit         pd_since = 1;              // power-up counts as a PD
  always @(posedge PD) pd_since = 1;
  always @(posedge CLK) begin
    real edge_t;
    bit  new_code;
    edge_t = $realtime;
    #1;
    new_code = high && t_rise == edge_t;
    if ((DOUT !== last_dout || DMODE !== last_dmode || DSUM !== last_dsum)
        && !new_code && !(pd_since && DOUT === 10'd0 && DMODE === 1'b0 && DSUM === 15'd0))
      check(0, $sformatf("DOUT %b DMODE %b DSUM %0d changed at %0.1f ns without DVALID or PD", DOUT, DMODE, DSUM, edge_t));
    if (DSVALID === 1'b1 ? DVALID !== 1'b1 : (DSVALID !== 1'b0 && PD === 1'b0))
      check(0, $sformatf("DSVALID %b DVALID %b at %0.1f ns", DSVALID, DVALID, edge_t));
    if (new_code) pd_since = 0;
    last_dout = DOUT;
    last_dmode = DMODE;
    last_dsum = DSUM;
  end

  // Wait for the next DVALID (seen 1 ns after a rising edge), at most max_clocks.
  task automatic next_code(input int max_clocks, input string what);
    bit seen = 0;
    for (int k = 0; k < max_clocks && !seen; k++) begin
      @(posedge CLK);
      #1;
      seen = DVALID === 1'b1;
    end
    if (!seen) check(0, $sformatf("%s: no DVALID within %0d clocks", what, max_clocks));
  endtask

  task automatic check_code(input string what, input real t, input bit m);
    int want = dut.ideal_code(t, m);
    check(DVALID === 1'b1 && DOUT === want[9:0] && DMODE === m,
          $sformatf("%s (%0g C, mode %0d): DOUT %0d DMODE %b DVALID %b, ideal %0d",
                    what, t, m, DOUT, DMODE, DVALID, want));
  endtask

  task automatic set_point(input real t, input bit m);
    dut.temp_c = t;
    MODE = m;
  endtask

  // Temperatures across the range [C]; phases inside a clock: both halves, and
  // five of the DVALID clock.
  localparam int NT = 14;
  function automatic real temps(input int k);
    case (k)
      0: return -20.0;   1: return -11.3;   2: return 1.67;   3: return 10.0;   4: return 23.33;
      5: return 27.0;    6: return 37.7;    7: return 45.0;   8: return 55.5;   9: return 66.67;
      10: return 77.1;   11: return 88.33;  12: return 99.9;  default: return 110.0;
    endcase
  endfunction
  function automatic real pd_phase(input int h);  return h == 0 ? 0.25 : 0.75; endfunction
  function automatic real dv_phase(input int k);
    case (k)
      0: return 0.05;  1: return 0.3;  2: return 0.5;  3: return 0.7;  default: return 0.95;
    endcase
  endfunction

  // PD raised in clock s (0 samples, 1..10 trials, 11 presents the code) of a
  // conversion at (t, m), at phase h of that clock; released with (t2, m2) set.
  task automatic pd_event(input int s, input real h, input real t, input bit m, input real t2, input bit m2);
    string where = $sformatf("PD in clock %0d at %0.2f", s, h);
    set_point(t, m);
    repeat (s + 1) @(posedge CLK);
    if (s == 11) begin
      #1 check_code({where, ": code in the DVALID clock"}, t, m);
      #(h * T_CLK - 1.0);
    end else
      #(h * T_CLK);
    PD = 1;
    #1;
    count({where, ", controls at once"}, dut_bits, CONTROLS);
    check(dut.SAMP === 1'b1 && dut.CLKC === 1'b0 && dut.H === 10'h3ff && dut.VL === 10'd0 && dut.VP === 6'd0
          && dut.sel === 6'b000001,
          $sformatf("%s: controls SAMP %b CLKC %b H %h VL %h VP %h SEL %b, not the reset state", where,
                    dut.SAMP, dut.CLKC, dut.H, dut.VL, dut.VP, dut.sel));
    @(posedge CLK);
    #1;
    count({where, ", outputs at the next edge"}, dut_bits, OUTPUTS);
    check(DOUT === 10'd0 && DMODE === 1'b0 && DVALID === 1'b0 && DSUM === 15'd0 && DSVALID === 1'b0,
          $sformatf("%s: outputs DOUT %b DMODE %b DVALID %b DSUM %0d DSVALID %b one edge later, not cleared",
                    where, DOUT, DMODE, DVALID, DSUM, DSVALID));
    repeat (2) @(posedge CLK);
    set_point(t2, m2);
    #(0.4 * T_CLK) PD = 0;
    next_code(16, {where, ", after release"});
    check_code({where, ": first code after release"}, t2, m2);
  endtask


  // ---- DEM and fine-word scoreboard (main instance) --------------------------------
  // FINE and MODE at the last two rising edges: when SAMP falls (the clock-1
  // edge) a word that starts takes those of the edge before (its clock-0 edge).
  int   edges = 0;
  logic fine_now, fine_prev, mode_now, mode_prev;
  always @(posedge CLK) begin
    edges++;
    fine_prev = fine_now;  fine_now = FINE;
    mode_prev = mode_now;  mode_now = MODE;
  end

  bit   sb_open = 0, sb_fine = 0, sb_drop = 0, sb_fresh = 1, sb_pending = 0, sb_mode = 0;
  int   sb_idx = 0, sb_sum = 0, sb_words = 0, sb_state_n[6];
  int   edge_dsvalid = -1;
  real  t_dsvalid = 0.0;
  logic [14:0] sb_dsum = 15'd0;
  function automatic logic [5:0] state(input int k);  return 6'b000001 << k; endfunction

  always @(posedge PD) begin
    sb_open = 0;  sb_fresh = 1;  sb_pending = 0;  sb_drop = 0;  sb_dsum = 15'd0;
  end

  always @(negedge dut.SAMP) if (PD === 1'b0) begin
    int k;
    if (!sb_open) begin
      sb_open = 1;
      sb_fine = fine_prev;
      sb_mode = mode_prev;
      sb_drop = fine_prev && sb_fresh;
      sb_idx = 0;
      sb_sum = 0;
      foreach (sb_state_n[i]) sb_state_n[i] = 0;
    end
    k = (!sb_fine || sb_drop) ? 0 : sb_idx % 6;
    check(dut.sel === state(k), $sformatf("%s conversion %0d at %0.1f ns: SEL %b, want state %0d",
                                          sb_fine ? (sb_drop ? "dropped" : "fine-word") : "plain",
                                          sb_idx, $realtime, dut.sel, k));
    sb_pending = 1;
  end

  // SEL: one-hot at every clock, 000001 in PD, moving only at the edge that
  // raises DVALID (the start of clock 11) or to 000001 by PD; the scoreboard's
  // step at each DVALID.
  logic [5:0] last_sel = 6'b000001;
  bit   last_dvalid = 0, pd_seen = 0;
  always @(posedge PD) pd_seen = 1;
  always @(posedge CLK) begin
    bit rose;
    #1;
    rose = DVALID === 1'b1 && !last_dvalid;
    last_dvalid = DVALID === 1'b1;
    check($onehot(dut.sel), $sformatf("SEL %b not one-hot at %0.1f ns", dut.sel, $realtime));
    if (PD === 1'b1) check(dut.sel === 6'b000001, $sformatf("SEL %b in PD at %0.1f ns", dut.sel, $realtime));
    if (dut.sel !== last_sel && !rose && !(pd_seen && dut.sel === 6'b000001))
      check(0, $sformatf("SEL %b -> %b at %0.1f ns, not at the start of clock 11", last_sel, dut.sel, $realtime));
    last_sel = dut.sel;
    pd_seen = PD === 1'b1;
    if (rose) begin
      check(sb_pending, $sformatf("DVALID at %0.1f ns without a conversion seen to start", $realtime));
      check(DMODE === sb_mode, $sformatf("DMODE %b at %0.1f ns, the word's MODE %b", DMODE, $realtime, sb_mode));
      sb_pending = 0;
      sb_fresh = 0;
      if (sb_fine && !sb_drop) begin
        sb_sum += DOUT;
        sb_state_n[sb_idx % 6]++;
        sb_idx++;
      end
      sb_drop = 0;
      if (!sb_fine || sb_idx == 24) begin
        sb_open = 0;
        if (sb_fine) begin
          foreach (sb_state_n[i])
            check(sb_state_n[i] == 4, $sformatf("word ending at %0.1f ns: state %0d in %0d conversions, not 4",
                                                $realtime, i, sb_state_n[i]));
          sb_dsum = sb_sum;
          sb_words++;
          edge_dsvalid = edges;
          t_dsvalid = $realtime - 1.0;
        end else
          sb_dsum = 15'd0;
        check(DSVALID === sb_fine && DSUM === sb_dsum,
              $sformatf("%s word's end at %0.1f ns: DSVALID %b DSUM %0d, want %b and %0d",
                        sb_fine ? "fine" : "plain", $realtime, DSVALID, DSUM, sb_fine, sb_dsum));
        check(dut.sel === 6'b000001, $sformatf("SEL %b after a word's end at %0.1f ns", dut.sel, $realtime));
      end else begin
        check(DSVALID === 1'b0 && DSUM === sb_dsum,
              $sformatf("inside a word at %0.1f ns: DSVALID %b DSUM %0d, want 0 and %0d held",
                        $realtime, DSVALID, DSUM, sb_dsum));
        check(dut.sel === state(sb_idx % 6), $sformatf("SEL %b at %0.1f ns for the next conversion, want state %0d",
                                                       dut.sel, $realtime, sb_idx % 6));
      end
    end
  end

  // One fine word, or its first n conversions, with MODE m: each code against
  // the ideal, the temperature moved at each DVALID; MODE and FINE toggled at
  // every clock-0 edge inside the word (the logic holds them), set to next_m and
  // next_fine after the last code for what follows.
  task automatic fine_word(input int n, input bit m, input int off, input int first_max,
                           input bit next_m, input bit next_fine, input string what);
    real t = dut.temp_c;
    for (int j = 0; j < n; j++) begin
      next_code(j == 0 ? first_max : 13, what);
      check_code($sformatf("%s, code %0d", what, j), t, m);
      t = temps((5 * j + off) % NT);
      dut.temp_c = t;
      MODE = (j % 2 == 0) ? !m : m;
      FINE = (j % 3 != 0);
      if (j == n - 1) begin
        MODE = next_m;
        FINE = next_fine;
      end
    end
  endtask

  bit pw0_done = 0, pwx_done = 0;

  initial begin
    int  n, sum;
    real t;
    bit  m;
    n = 0;
    wait (dut.loaded);
    if (dut.noise_on != 0) $fatal(1, "logic bench: the comparator noise must be off (+noise=0)");

    // Conversions across the range, both modes, MODE changed between them
    // (the order of the two modes alternates from one temperature to the next).
    set_point(temps(0), 0);
    repeat (3) @(posedge CLK);
    #(0.4 * T_CLK) PD = 0;
    for (int k = 0; k < NT; k++)
      for (int j = 0; j < 2; j++) begin
        m = (k % 2 == 0) ? j : 1 - j;
        set_point(temps(k), m);
        next_code(n == 0 ? 16 : 13, "conversion");
        check_code($sformatf("conversion %0d", n), temps(k), m);
        n++;
      end

    // MODE changed inside the conversion: clock s (0..10), both halves.
    for (int s = 0; s <= 10; s++)
      for (int h = 0; h < 2; h++) begin
        t = temps((s + 3 * h) % NT);
        m = (s + h) % 2;
        set_point(t, m);
        repeat (s + 1) @(posedge CLK);
        #(pd_phase(h) * T_CLK) MODE = !m;
        next_code(13, "mode change");
        check_code($sformatf("MODE changed in clock %0d at %0.2f", s, pd_phase(h)), t, m);
      end

    // PD in every clock, both halves, then at five phases of the DVALID clock.
    for (int s = 0; s <= 11; s++)
      for (int h = 0; h < 2; h++)
        pd_event(s, pd_phase(h), temps((2 * s + h) % NT), (s + h) % 2, temps((5 * s + 3 * h + 1) % NT), (s + h + 1) % 2);
    for (int k = 0; k < 5; k++)
      pd_event(11, dv_phase(k), temps((3 * k + 2) % NT), k % 2, temps((7 * k + 4) % NT), (k + 1) % 2);

    // One more conversion, to see the last DVALID through.
    set_point(45.0, 0);
    next_code(13, "last conversion");
    check_code("last conversion", 45.0, 0);

    // Fine words (design review R18, R21). (a) PD in the DVALID clock, FINE = 1
    // at release: 25 conversions, the first dropped; DSVALID 301 edges after
    // PD falls.
    FINE = 1;
    set_point(temps(3), 0);
    #(0.3 * T_CLK - 1.0) PD = 1;
    repeat (3) @(posedge CLK);
    #(0.4 * T_CLK) PD = 0;
    t = $realtime;
    n = edges;
    fine_word(25, 0, 1, 16, 1, 1, "first fine word after PD");
    #1 check(edge_dsvalid - n == 301, $sformatf("first DSVALID %0d rising edges after PD fell, want 301", edge_dsvalid - n));
    $display("first DSVALID after PD release: %0.2f us, %0d clock edges", (t_dsvalid - t) / 1000.0, edge_dsvalid - n);
    // (b) the next word, process mode, no conversion dropped.
    fine_word(24, 1, 4, 13, 0, 1, "second fine word");
    // (c) PD in clock 6 of the eleventh conversion of the next word: SEL at
    // 000001 at once, DSUM held until the next edge and then cleared, the word
    // dropped.
    fine_word(10, 0, 7, 13, 0, 1, "word cut by PD");
    repeat (7) @(posedge CLK);
    sum = sb_dsum;
    #(0.6 * T_CLK) PD = 1;
    #1 check(dut.sel === 6'b000001 && DSUM === sum[14:0] && sum != 0,
             $sformatf("PD inside a word: SEL %b at once, DSUM %0d until the edge, want %0d", dut.sel, DSUM, sum));
    @(posedge CLK);
    #1 check(DSUM === 15'd0 && DSVALID === 1'b0, $sformatf("PD inside a word: DSUM %0d DSVALID %b at the next edge", DSUM, DSVALID));
    repeat (2) @(posedge CLK);
    set_point(temps(9), 1);
    FINE = 0;
    #(0.4 * T_CLK) PD = 0;
    // (d) FINE = 0: plain conversions (SEL 000001, DSUM 0), then a fine word
    // that does not follow PD: 24 conversions, none dropped.
    for (int j = 0; j < 3; j++) begin
      next_code(j == 0 ? 16 : 13, "plain conversion");
      check_code($sformatf("plain conversion %0d after fine words", j), dut.temp_c, MODE);
      dut.temp_c = temps((j + 5) % NT);
    end
    MODE = 0;
    FINE = 1;
    fine_word(24, 0, 2, 13, 1, 1, "fine word after plain ones");
    // (e) PD at the middle of the DSVALID clock of the next word; FINE = 1 at
    // release, PD falling at another phase: 25 conversions again.
    fine_word(24, 1, 6, 13, 0, 1, "word with PD in its DSVALID clock");
    check(DSVALID === 1'b1, "the DSVALID clock before PD");
    #(0.5 * T_CLK - 1.0) PD = 1;
    @(posedge CLK);
    #1 check(DSUM === 15'd0 && DSVALID === 1'b0 && DOUT === 10'd0,
             $sformatf("PD in the DSVALID clock: DSUM %0d DSVALID %b DOUT %0d at the next edge", DSUM, DSVALID, DOUT));
    repeat (2) @(posedge CLK);
    set_point(temps(11), 1);
    #(0.8 * T_CLK) PD = 0;
    t = $realtime;
    n = edges;
    fine_word(25, 1, 8, 16, 0, 0, "fine word after PD, process mode");
    #1 check(edge_dsvalid - n == 301, $sformatf("DSVALID %0d rising edges after PD fell, want 301", edge_dsvalid - n));
    next_code(13, "plain conversion after fine words");
    check_code("plain conversion after fine words", dut.temp_c, 0);
    check(sb_words == 5, $sformatf("%0d fine words ended, want 5", sb_words));
    @(posedge CLK);

    wait (pw0_done && pwx_done);
    $display("logic bench: %0d checks, %0d reset counts", checks, counts);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

  // ---- Reset test: instance pw0, MODE, FINE and CMP known during reset -------------------
  logic       PD0, MODE0 = 0, FINE0 = 1;
  logic [9:0] DOUT0;
  logic       DVALID0, DMODE0;
  logic       DSVALID0;
  logic [14:0] DSUM0;
  melsense_model pw0 (.CLK, .PD(PD0), .MODE(MODE0), .FINE(FINE0), .DOUT(DOUT0), .DVALID(DVALID0), .DMODE(DMODE0),
                      .DSUM(DSUM0), .DSVALID(DSVALID0));
  wire [NB-1:0] pw0_bits = {pw0.SAMP, pw0.CLKC, pw0.H, pw0.VL, pw0.VP, pw0.sel, DOUT0, DVALID0, DMODE0, DSUM0, DSVALID0};

  initial begin
    int want;
    force pw0.CMP = 1'b0;
    wait (pw0.loaded);
    pw0.temp_c = 27.0;
    #100 PD0 = 1;                       // PD rises from power-up, before the first clock edge
    #1 count("power-up, MODE, FINE and CMP known: controls at once", pw0_bits, CONTROLS);
    @(posedge CLK);
    #1 count("power-up, MODE, FINE and CMP known: outputs at the first edge", pw0_bits, OUTPUTS);
    check(pw0_bits === RESET_STATE,
          $sformatf("power-up, MODE, FINE and CMP known: %b after reset, not the reset state", pw0_bits));
    repeat (2) @(posedge CLK);
    release pw0.CMP;
    #(0.4 * T_CLK) PD0 = 0;
    for (int k = 0; k < 16 && DVALID0 !== 1'b1; k++) begin @(posedge CLK); #1; end
    want = pw0.ideal_code(27.0, 0);
    check(DVALID0 === 1'b1 && DOUT0 === want[9:0] && DMODE0 === 1'b0,
          $sformatf("power-up, MODE, FINE and CMP known: first code %0d DMODE %b DVALID %b, ideal %0d",
                    DOUT0, DMODE0, DVALID0, want));
    pw0_done = 1;
  end

  // ---- Reset test: instance pwx, MODE, FINE and CMP unknown during reset -----------------
  logic       PDX, MODEX, FINEX;         // unknown from power-up
  logic [9:0] DOUTX;
  logic       DVALIDX, DMODEX;
  logic       DSVALIDX;
  logic [14:0] DSUMX;
  melsense_model pwx (.CLK, .PD(PDX), .MODE(MODEX), .FINE(FINEX), .DOUT(DOUTX), .DVALID(DVALIDX), .DMODE(DMODEX),
                      .DSUM(DSUMX), .DSVALID(DSVALIDX));
  wire [NB-1:0] pwx_bits = {pwx.SAMP, pwx.CLKC, pwx.H, pwx.VL, pwx.VP, pwx.sel, DOUTX, DVALIDX, DMODEX, DSUMX, DSVALIDX};

  task automatic pwx_code(input string what, input real t, input bit m);
    int want = pwx.ideal_code(t, m);
    for (int k = 0; k < 16 && DVALIDX !== 1'b1; k++) begin @(posedge CLK); #1; end
    check(DVALIDX === 1'b1 && DOUTX === want[9:0] && DMODEX === m,
          $sformatf("%s: first code %0d DMODE %b DVALID %b, ideal %0d (%0g C, mode %0d)",
                    what, DOUTX, DMODEX, DVALIDX, want, t, m));
  endtask

  initial begin
    wait (pwx.loaded);
    pwx.temp_c = 60.0;
    // CMP is unknown until the comparator's first decision; PD unknown for two clocks.
    #(2.3 * T_CLK) PDX = 1;
    #1 count("power-up, MODE, FINE and CMP unknown: controls at once", pwx_bits, CONTROLS);
    @(posedge CLK);
    #1 count("power-up, MODE, FINE and CMP unknown: outputs at the first edge", pwx_bits, OUTPUTS);
    check(pwx_bits === RESET_STATE,
          $sformatf("power-up, MODE, FINE and CMP unknown: %b after reset, not the reset state", pwx_bits));
    repeat (2) @(posedge CLK);
    MODEX = 1;                           // known before PD falls
    FINEX = 1;
    #(0.4 * T_CLK) PDX = 0;
    pwx_code("power-up, MODE, FINE and CMP unknown", 60.0, 1);
    // PD mid-conversion (clock 5), MODE, FINE and CMP unknown again.
    MODEX = 0;
    repeat (6) @(posedge CLK);
    #(0.5 * T_CLK);
    force pwx.CMP = 1'bx;
    MODEX = 1'bx;
    FINEX = 1'bx;
    PDX = 1;
    #1 count("PD mid-conversion, MODE, FINE and CMP unknown: controls at once", pwx_bits, CONTROLS);
    @(posedge CLK);
    #1 count("PD mid-conversion, MODE, FINE and CMP unknown: outputs at the next edge", pwx_bits, OUTPUTS);
    repeat (2) @(posedge CLK);
    release pwx.CMP;
    MODEX = 0;
    FINEX = 0;
    #(0.4 * T_CLK) PDX = 0;
    pwx_code("PD mid-conversion, MODE, FINE and CMP unknown", 60.0, 0);
    pwx_done = 1;
  end

  initial begin
    #50_000_000;                         // 50 ms of simulated time: far beyond the sequence
    $fatal(1, "logic bench: did not finish");
  end
endmodule
