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
//     while PD is high; DOUT and DMODE change only with a new DVALID or when
//     cleared after PD.
// Reset test, two more instances from power-up (every flop unknown), clock
// running: PD rises; the controls (SAMP, CLKC, H, VL, VP) must be known at once
// and the outputs (DOUT, DVALID, DMODE) at the next rising clock edge (the
// header of sar_logic: the synchroniser is set at once by PD, the outputs
// clear at the clock edge through it). Instance pw0 with MODE and CMP known,
// instance pwx with MODE and CMP unknown during reset, then once more after
// PD raised mid-conversion with MODE and CMP unknown. The main instance's
// PD events are counted the same way.
//
// Prints one `FAIL ...` line a failed check, then `failures = N` and
// `reset_unknowns = N` (X or Z among the 40 output bits, summed over every
// count taken).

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

  // X or Z among the 40 output bits {SAMP, CLKC, H, VL, VP, DOUT, DVALID, DMODE};
  // `part` picks the controls (28 bits) or the outputs (12 bits).
  function automatic int unknowns(input logic [39:0] v, input logic [39:0] part);
    int n = 0;
    for (int i = 0; i < 40; i++) if (part[i] && v[i] !== 1'b0 && v[i] !== 1'b1) n++;
    return n;
  endfunction
  localparam logic [39:0] CONTROLS = {28'hfffffff, 12'h000};
  localparam logic [39:0] OUTPUTS  = {28'h0000000, 12'hfff};

  task automatic count(input string what, input logic [39:0] v, input logic [39:0] part);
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
  wire [39:0] dut_bits = {dut.SAMP, dut.CLKC, dut.H, dut.VL, dut.VP, DOUT, DVALID, DMODE};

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

  // DOUT and DMODE: change only with a new DVALID, or to zero after PD rose.
  logic [9:0] last_dout;
  logic       last_dmode;
  bit         pd_since = 1;              // power-up counts as a PD
  always @(posedge PD) pd_since = 1;
  always @(posedge CLK) begin
    real edge_t;
    bit  new_code;
    edge_t = $realtime;
    #1;
    new_code = high && t_rise == edge_t;
    if ((DOUT !== last_dout || DMODE !== last_dmode)
        && !new_code && !(pd_since && DOUT === 10'd0 && DMODE === 1'b0))
      check(0, $sformatf("DOUT %b DMODE %b changed at %0.1f ns without DVALID or PD", DOUT, DMODE, edge_t));
    if (new_code) pd_since = 0;
    last_dout = DOUT;
    last_dmode = DMODE;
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
    check(dut.SAMP === 1'b1 && dut.CLKC === 1'b0 && dut.H === 10'h3ff && dut.VL === 10'd0 && dut.VP === 6'd0,
          $sformatf("%s: controls SAMP %b CLKC %b H %h VL %h VP %h, not the reset state", where,
                    dut.SAMP, dut.CLKC, dut.H, dut.VL, dut.VP));
    @(posedge CLK);
    #1;
    count({where, ", outputs at the next edge"}, dut_bits, OUTPUTS);
    check(DOUT === 10'd0 && DMODE === 1'b0 && DVALID === 1'b0,
          $sformatf("%s: outputs DOUT %b DMODE %b DVALID %b one edge later, not cleared", where, DOUT, DMODE, DVALID));
    repeat (2) @(posedge CLK);
    set_point(t2, m2);
    #(0.4 * T_CLK) PD = 0;
    next_code(16, {where, ", after release"});
    check_code({where, ": first code after release"}, t2, m2);
  endtask

  bit pw0_done = 0, pwx_done = 0;

  initial begin
    int  n;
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
    @(posedge CLK);

    wait (pw0_done && pwx_done);
    $display("logic bench: %0d checks, %0d reset counts", checks, counts);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

  // ---- Reset test: instance pw0, MODE and CMP known during reset -------------------
  logic       PD0, MODE0 = 0;
  logic [9:0] DOUT0;
  logic       DVALID0, DMODE0;
  logic       DSVALID0;
  logic [14:0] DSUM0;
  melsense_model pw0 (.CLK, .PD(PD0), .MODE(MODE0), .FINE(1'b0), .DOUT(DOUT0), .DVALID(DVALID0), .DMODE(DMODE0),
                      .DSUM(DSUM0), .DSVALID(DSVALID0));
  wire [39:0] pw0_bits = {pw0.SAMP, pw0.CLKC, pw0.H, pw0.VL, pw0.VP, DOUT0, DVALID0, DMODE0};

  initial begin
    int want;
    force pw0.CMP = 1'b0;
    wait (pw0.loaded);
    pw0.temp_c = 27.0;
    #100 PD0 = 1;                       // PD rises from power-up, before the first clock edge
    #1 count("power-up, MODE and CMP known: controls at once", pw0_bits, CONTROLS);
    @(posedge CLK);
    #1 count("power-up, MODE and CMP known: outputs at the first edge", pw0_bits, OUTPUTS);
    check(pw0_bits === {1'b1, 1'b0, 10'h3ff, 10'd0, 6'd0, 10'd0, 1'b0, 1'b0},
          $sformatf("power-up, MODE and CMP known: %b after reset, not the reset state", pw0_bits));
    repeat (2) @(posedge CLK);
    release pw0.CMP;
    #(0.4 * T_CLK) PD0 = 0;
    for (int k = 0; k < 16 && DVALID0 !== 1'b1; k++) begin @(posedge CLK); #1; end
    want = pw0.ideal_code(27.0, 0);
    check(DVALID0 === 1'b1 && DOUT0 === want[9:0] && DMODE0 === 1'b0,
          $sformatf("power-up, MODE and CMP known: first code %0d DMODE %b DVALID %b, ideal %0d",
                    DOUT0, DMODE0, DVALID0, want));
    pw0_done = 1;
  end

  // ---- Reset test: instance pwx, MODE and CMP unknown during reset -----------------
  logic       PDX, MODEX;                // both unknown from power-up
  logic [9:0] DOUTX;
  logic       DVALIDX, DMODEX;
  logic       DSVALIDX;
  logic [14:0] DSUMX;
  melsense_model pwx (.CLK, .PD(PDX), .MODE(MODEX), .FINE(1'b0), .DOUT(DOUTX), .DVALID(DVALIDX), .DMODE(DMODEX),
                      .DSUM(DSUMX), .DSVALID(DSVALIDX));
  wire [39:0] pwx_bits = {pwx.SAMP, pwx.CLKC, pwx.H, pwx.VL, pwx.VP, DOUTX, DVALIDX, DMODEX};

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
    #1 count("power-up, MODE and CMP unknown: controls at once", pwx_bits, CONTROLS);
    @(posedge CLK);
    #1 count("power-up, MODE and CMP unknown: outputs at the first edge", pwx_bits, OUTPUTS);
    check(pwx_bits === {1'b1, 1'b0, 10'h3ff, 10'd0, 6'd0, 10'd0, 1'b0, 1'b0},
          $sformatf("power-up, MODE and CMP unknown: %b after reset, not the reset state", pwx_bits));
    repeat (2) @(posedge CLK);
    MODEX = 1;                           // known before PD falls
    #(0.4 * T_CLK) PDX = 0;
    pwx_code("power-up, MODE and CMP unknown", 60.0, 1);
    // PD mid-conversion (clock 5), MODE and CMP unknown again.
    MODEX = 0;
    repeat (6) @(posedge CLK);
    #(0.5 * T_CLK);
    force pwx.CMP = 1'bx;
    MODEX = 1'bx;
    PDX = 1;
    #1 count("PD mid-conversion, MODE and CMP unknown: controls at once", pwx_bits, CONTROLS);
    @(posedge CLK);
    #1 count("PD mid-conversion, MODE and CMP unknown: outputs at the next edge", pwx_bits, OUTPUTS);
    repeat (2) @(posedge CLK);
    release pwx.CMP;
    MODEX = 0;
    #(0.4 * T_CLK) PDX = 0;
    pwx_code("PD mid-conversion, MODE and CMP unknown", 60.0, 0);
    pwx_done = 1;
  end

  initial begin
    #20_000_000;                         // 20 ms of simulated time: far beyond the sequence
    $fatal(1, "logic bench: did not finish");
  end
endmodule
