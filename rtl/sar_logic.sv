// melsense SAR logic: sequencer, SAR register, per-bit decoder, PD
// synchroniser, output register, DEM pointer and fine-word sum.
//
// One conversion is 12 clocks: clock 0 samples, clocks 1..10 try bits 9..0,
// clock 11 presents the code. Every control that reaches the analog blocks
// (SAMP, H, VL, VP, SEL, the comparator enable) comes straight from a flop; CLKC
// is the one gate, ~CLK & cmp_en, whose enable changes only while CLK is high.
//
// PD (1 = down) resets the sequencer, the SAR register and the controls at
// once (asynchronously, to the sampling state with everything to VSS but the
// delta-VBE plates). DOUT, DMODE and DVALID clear only at clock edges, through
// the two-flop synchroniser, so a DVALID pulse is either a whole clock or absent.
// After PD falls the synchroniser holds the sampling state for two more clocks,
// then conversions run back to back; the first code is valid.
//
// Bit decisions: CMP = 1 means TP > TN, the trial weight is too large, and the
// trial bit is cleared. Bottom plates during trials: H[i] = 1 puts the delta-VBE
// plate on E_H, else E_L; VL[i] = 1 puts the VBE plate on E_L, else VSS.
// Sampling state: temperature (mode 0) H = all ones, VL = VP = 0;
// process (mode 1) H = 0, VL = 0, VP[9:4] = 1 (VPROC on the six upper VBE bits).
//
// Fine word (FINE = 1): MODE and FINE held through 24 summed conversions,
// conversion j in DEM state j mod 6; SEL moves only at the edge that starts
// clock 11. The first word after PD runs one unsummed conversion first.
// DSUM, DSVALID clear through the synchroniser; CMP only selects between two
// sums whose inputs are flops.

`timescale 1ns / 1ps

module sar_logic (
    input  logic       CLK,
    input  logic       PD,
    input  logic       MODE,     // 0 temperature, 1 process; taken at each word start
    input  logic       FINE,     // 1 = DEM on, 24-conversion words summed on DSUM
    input  logic       CMP,      // comparator: 1 = TP above TN
    output logic       SAMP,     // 1 while sampling: TP/TN/S resets and auto-zero on
    output logic       CLKC,     // comparator strobe, high in the second half of each trial clock
    output logic [9:0] H,        // delta-VBE bank plate: 1 = E_H, 0 = E_L
    output logic [9:0] VL,       // VBE bank plate on E_L
    output logic [9:4] VP,       // VBE bank plate on VPROC (process sampling)
    output logic [5:0] SEL,      // DEM state, one-hot: unit k on E_L
    output logic [9:0] DOUT,
    output logic       DVALID,
    output logic       DMODE,
    output logic [14:0] DSUM,    // sum of a fine word's 24 codes
    output logic       DSVALID
);

  // PD synchroniser: set at once by PD, released through two flops.
  logic pd_meta, pd_sync;
  always_ff @(posedge CLK or posedge PD)
    if (PD) {pd_sync, pd_meta} <= 2'b11;
    else    {pd_sync, pd_meta} <= {pd_meta, 1'b0};

  // Sequencer: step 0 samples, steps 1..10 try bits 9..0, step 11 outputs.
  logic [3:0] step;
  logic       mode_q;
  logic [9:0] code;      // SAR register: decided bits and the bit on trial
  logic       cmp_en;
  // Word: FINE taken, the conversion dropped after PD, a word still open at
  // clock 0, no conversion ended since PD, summed conversions, running sum.
  logic       fine_q, drop_q, open_q, fresh_q;
  logic [4:0] cnt;
  logic [14:0] acc;

  wire        run      = !pd_sync;
  wire        last     = (step == 4'd11);
  wire [3:0]  step_nx  = (!run || last) ? 4'd0 : step + 4'd1;
  // Bit on trial during the current step (steps 1..10), one-hot.
  wire [9:0]  trial    = (step >= 4'd1 && step <= 4'd10) ? (10'b10_0000_0000 >> (step - 4'd1)) : 10'd0;
  // The current trial bit, cleared if the comparator says the weight is too large.
  wire [9:0]  decided  = code & ~(trial & {10{CMP}});
  // Next register: at the end of step s (1..9) the decision on bit 10-s, and bit 9-s on trial.
  wire [9:0]  code_nx  = (step_nx == 4'd1) ? 10'b10_0000_0000
                       : (step_nx >= 4'd2 && step_nx <= 4'd10) ? (decided | (10'b10_0000_0000 >> (step_nx - 4'd1)))
                       : decided;
  wire        start    = (step_nx == 4'd0) && !open_q;    // the clock-0 edge of a word
  wire        mode_nx  = start ? MODE : mode_q;
  wire        samp_nx  = (step_nx == 4'd0);
  wire        word_end = !fine_q || (!drop_q && cnt == 5'd23);
  // Running sum with the code of step 10 (bit 0 on trial): both choices of bit 0 from flops.
  wire [14:0] sum_clr  = acc + {5'd0, code[9:1], 1'b0};
  wire [14:0] sum_set  = sum_clr + 15'd1;
  wire [14:0] sum_nx   = CMP ? sum_clr : sum_set;

  always_ff @(posedge CLK or posedge PD)
    if (PD) begin
      step   <= 4'd0;
      mode_q <= 1'b0;
      code   <= 10'd0;
      cmp_en <= 1'b0;
      SAMP   <= 1'b1;
      H      <= 10'h3ff;
      VL     <= 10'd0;
      VP     <= 6'd0;
      SEL    <= 6'b000001;
      fine_q <= 1'b0;
      drop_q <= 1'b0;
      open_q <= 1'b0;
      fresh_q <= 1'b1;
      cnt    <= 5'd0;
      acc    <= 15'd0;
    end else begin
      step   <= step_nx;
      mode_q <= mode_nx;
      if (start) begin
        fine_q <= FINE;
        drop_q <= FINE && fresh_q;
      end
      // DEM pointer, count and sum move at the edge that starts clock 11.
      if (step == 4'd10) begin
        fresh_q <= 1'b0;
        drop_q  <= 1'b0;
        open_q  <= !word_end;
        SEL     <= word_end ? 6'b000001 : drop_q ? SEL : {SEL[4:0], SEL[5]};
        cnt     <= (word_end || drop_q) ? 5'd0 : cnt + 5'd1;
        acc     <= (word_end || drop_q) ? 15'd0 : sum_nx;
      end
      code   <= samp_nx ? 10'd0 : code_nx;
      cmp_en <= (step_nx >= 4'd1 && step_nx <= 4'd10);
      SAMP   <= samp_nx;
      // Per-bit decoder, registered: sampling state by mode, else the SAR register.
      H      <= samp_nx ? {10{!mode_nx}} : code_nx;
      VL     <= samp_nx ? 10'd0 : code_nx;
      VP     <= samp_nx ? {6{mode_nx}} : 6'd0;
    end

  // Comparator strobe: evaluate while CLK is low; the enable moves only at rising edges.
  assign CLKC = !CLK && cmp_en;

  // Output register: loaded at the end of the last trial, cleared through the synchroniser.
  always_ff @(posedge CLK)
    if (pd_sync) begin
      DOUT    <= 10'd0;
      DMODE   <= 1'b0;
      DVALID  <= 1'b0;
      DSUM    <= 15'd0;
      DSVALID <= 1'b0;
    end else begin
      DVALID  <= (step == 4'd10);
      DSVALID <= (step == 4'd10) && fine_q && word_end;
      if (step == 4'd10) begin
        DOUT  <= decided;
        DMODE <= mode_q;
        if (word_end) DSUM <= fine_q ? sum_nx : 15'd0;
      end
    end

endmodule
