// Self-checking bench of rtl/sar_logic.sv with an ideal comparator: the charge
// balance of the two banks is computed from the bottom-plate controls, so the
// bench checks sequencing, the decoder and the SAR register together, then the
// fine word: the DEM states, the sum, the dropped first conversion after PD,
// MODE and FINE held through a word, PD inside a word.
// Prints "N passed, N failed" on its last line; a run that hangs fails on a
// count of clocks.
`timescale 1ns / 1ps
module sar_logic_tb;
  logic CLK = 0, PD = 1, MODE = 0, FINE = 0, CMP = 0;
  logic SAMP, CLKC, DVALID, DMODE, DSVALID;
  logic [9:0] H, VL, DOUT;
  logic [9:4] VP;
  logic [5:0] SEL;
  logic [14:0] DSUM;
  sar_logic dut (.*);

  real vbe = 0.74, dvbe = 0.0446, vproc = 0.65;
  real q_sample;           // top-plate charge fixed at the end of sampling (units x volts)
  int passed = 0, failed = 0;

  always #416.667 CLK = ~CLK;

  // Watchdog: the whole sequence takes about 1000 clocks.
  localparam int MAX_CLOCKS = 4000;
  int edges = 0;
  always @(posedge CLK) begin
    edges++;
    if (edges > MAX_CLOCKS) begin
      failed++;
      $display("watchdog: no end after %0d clocks", MAX_CLOCKS);
      $display("%0d passed, %0d failed", passed, failed);
      $finish;
    end
  end

  // SEL one-hot at every clock, 000001 while PD is high.
  always @(posedge CLK) begin
    #1;
    if (!$onehot(SEL) || (PD && SEL !== 6'b000001)) begin
      failed++;
      $display("SEL %b at %0.1f ns (PD %b)", SEL, $realtime, PD);
    end
  end

  // Charge on the top plate: delta-VBE bank 2^i units on E_H or E_L, VBE bank
  // 2^i/16 units on E_L or VSS (VP: VPROC), top plate reset to 0 while SAMP.
  function automatic real plates();
    real q = 0;
    for (int i = 0; i < 10; i++) begin
      q += (2.0 ** i) * (H[i] ? vbe + dvbe : vbe);
      q += (2.0 ** i) / 16.0 * (VL[i] ? vbe : 0.0);
      if (i >= 4 && VP[i]) q += (2.0 ** i) / 16.0 * vproc;
    end
    return q;
  endfunction

  // The last rising edge with SAMP high ends the sampling: take the charge from
  // the plates as they stood during that clock (values before the edge's updates).
  always @(posedge CLK) if (SAMP) q_sample <= plates();
  // The comparator decides in the second half of the clock: TP > 0 clears.
  always @(posedge CLKC) CMP = (plates() - q_sample) > 0;

  function automatic int expected(input logic mode);
    real ratio;
    if (!mode) ratio = 16.0 * dvbe / (vbe + 16.0 * dvbe);
    else       ratio = (63.0 / 63.9375) * vproc / (vbe + 16.0 * dvbe);
    return $floor(1023.0 * ratio + 1e-9);
  endfunction

  function automatic void check(input bit ok, input string what);
    if (ok) passed++;
    else begin failed++; $display("%s", what); end
  endfunction

  // A new point for each conversion of the fine words, so that the codes differ.
  function automatic void point(input int j);
    vbe = 0.59 + 0.021 * (j % 11);
    dvbe = 0.0375 + 0.0019 * (j % 7);
  endfunction

  // One fine word of n conversions (25 after PD: the first not summed), with
  // the word's MODE m; MODE toggles and FINE falls after its first sample.
  // Checks SEL at each sample, each code, DSUM held until the word's last
  // code and then the sum, DSVALID with the last DVALID only.
  task automatic fine_word(input int n, input bit m, input string what);
    int sum = 0, first = n - 24, w;
    logic [14:0] held = DSUM;
    for (int j = 0; j < n; j++) begin
      int k = j < first ? 0 : (j - first) % 6;
      @(negedge SAMP);
      check(SEL === 6'b1 << k, $sformatf("%s, conversion %0d: SEL %b, want state %0d", what, j, SEL, k));
      if (j == 0) begin MODE = !m; FINE = 0; end
      else MODE = !MODE;
      @(posedge DVALID);
      #1;
      w = expected(m);
      check(DOUT == w && DMODE == m,
            $sformatf("%s, conversion %0d: DOUT %0d DMODE %b, want %0d mode %0d", what, j, DOUT, DMODE, w, m));
      if (j >= first) sum += DOUT;
      if (j < n - 1)
        check(DSVALID === 1'b0 && DSUM === held,
              $sformatf("%s, conversion %0d: DSVALID %b DSUM %0d, want 0 and %0d held", what, j, DSVALID, DSUM, held));
      else
        check(DSVALID === 1'b1 && DSUM == sum,
              $sformatf("%s, last conversion: DSVALID %b DSUM %0d, want 1 and %0d", what, DSVALID, DSUM, sum));
      point(j + n);
      if (j == n - 2) begin MODE = m; FINE = 1; end      // as they were at the word's start
    end
    @(posedge CLK);
    #1;
    check(DSVALID === 1'b0 && DSUM == sum, $sformatf("%s: DSVALID %b DSUM %0d one clock later", what, DSVALID, DSUM));
  endtask

  int want, mode_at_start, dsvalids = 0, edge_release, sum_word;
  real t_rise, high_ns;
  int edge_dsvalid;
  always @(posedge DSVALID) begin dsvalids++; edge_dsvalid = edges; end
  real pd_phase[5] = '{0.05, 0.3, 0.5, 0.7, 0.95};
  initial begin
    repeat (3) @(posedge CLK);
    #100 PD = 0;
    for (int n = 0; n < 6; n++) begin
      MODE = n % 3 == 2;
      vbe = 0.59 + 0.05 * n; dvbe = 0.0375 + 0.004 * n;
      @(posedge DVALID);
      #1;
      want = expected(DMODE);
      if (DOUT == want && DMODE == (n % 3 == 2)) passed++;
      else begin failed++; $display("conversion %0d: DOUT %0d DMODE %0d, want %0d mode %0d", n, DOUT, DMODE, want, n % 3 == 2); end
    end
    // PD raised at five phases of the DVALID clock (design review R9): DVALID
    // must stay high for the whole clock, and then the outputs clear at the
    // next edge; after PD falls again the first code is valid.
    foreach (pd_phase[k]) begin
      @(posedge DVALID);
      t_rise = $realtime;
      #(pd_phase[k] * 833.333) PD = 1;
      @(negedge DVALID);
      high_ns = $realtime - t_rise;
      if (high_ns > 833.333 - 1 && high_ns < 833.333 + 1) passed++;
      else begin failed++; $display("PD at %0.2f of the DVALID clock: DVALID high %0.1f ns", pd_phase[k], high_ns); end
      #1;
      if (DOUT === 10'd0 && DMODE === 1'b0) passed++;
      else begin failed++; $display("PD at %0.2f: DOUT %b DMODE %b after DVALID fell", pd_phase[k], DOUT, DMODE); end
      repeat (3) @(posedge CLK);
      #100 PD = 0;
      MODE = 0;
      @(posedge DVALID);
      #1;
      want = expected(DMODE);
      if (DOUT == want && DMODE == 0) passed++;
      else begin failed++; $display("first code after PD at %0.2f: DOUT %0d, want %0d", pd_phase[k], DOUT, want); end
    end
    check(dsvalids == 0 && DSUM === 15'd0, $sformatf("plain conversions: %0d DSVALID, DSUM %0d", dsvalids, DSUM));

    // Fine words: from PD release, 25 conversions (the first dropped, R21), the
    // DSVALID 301 rising edges after PD falls; then a word of 24 in process mode.
    @(posedge DVALID);
    #1 PD = 1;
    FINE = 1;
    MODE = 0;
    point(0);
    repeat (3) @(posedge CLK);
    #100 PD = 0;
    edge_release = edges;
    fine_word(25, 0, "first fine word after PD");
    check(edge_dsvalid - edge_release == 301,
          $sformatf("DSVALID %0d rising edges after PD fell, want 301", edge_dsvalid - edge_release));
    MODE = 1;
    fine_word(24, 1, "second fine word");
    sum_word = DSUM;
    // PD inside the next fine word (FINE still 1): SEL to 000001 at once, DSUM
    // held until the next edge and then cleared, the word dropped.
    repeat (8) @(posedge DVALID);
    @(negedge SAMP);
    check(SEL === 6'b000100, $sformatf("ninth conversion of a word: SEL %b, want state 2", SEL));
    repeat (3) @(posedge CLK);
    #200 PD = 1;
    #1 check(SEL === 6'b000001 && DSUM == sum_word,
             $sformatf("PD inside a word: SEL %b at once, DSUM %0d (want %0d until the edge)", SEL, DSUM, sum_word));
    @(posedge CLK);
    #1 check(DSUM === 15'd0 && DSVALID === 1'b0, $sformatf("PD inside a word: DSUM %0d DSVALID %b at the next edge", DSUM, DSVALID));
    repeat (2) @(posedge CLK);
    FINE = 0;
    #100 PD = 0;
    // FINE = 0: plain conversions, SEL 000001, DSUM and DSVALID 0.
    for (int j = 0; j < 2; j++) begin
      @(negedge SAMP);
      check(SEL === 6'b000001, $sformatf("plain conversion after PD: SEL %b", SEL));
      @(posedge DVALID);
      #1 check(DSVALID === 1'b0 && DSUM === 15'd0,
               $sformatf("plain conversion after PD: DSVALID %b DSUM %0d", DSVALID, DSUM));
    end
    check(dsvalids == 2, $sformatf("%0d DSVALID pulses in all, want 2", dsvalids));
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end
endmodule
