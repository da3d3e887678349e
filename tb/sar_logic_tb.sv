// Self-checking bench of rtl/sar_logic.sv with an ideal comparator: the charge
// balance of the two banks is computed from the bottom-plate controls, so the
// bench checks sequencing, the decoder and the SAR register together.
// Prints "N passed, N failed" on its last line.
`timescale 1ns / 1ps
module sar_logic_tb;
  logic CLK = 0, PD = 1, MODE = 0, CMP = 0;
  logic SAMP, CLKC, DVALID, DMODE;
  logic [9:0] H, VL, DOUT;
  logic [9:4] VP;
  sar_logic dut (.*);

  real vbe = 0.74, dvbe = 0.0446, vproc = 0.65;
  real q_sample;           // top-plate charge fixed at the end of sampling (units x volts)
  int passed = 0, failed = 0;

  always #416.667 CLK = ~CLK;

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

  int want, mode_at_start;
  real t_rise, high_ns;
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
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end
endmodule
