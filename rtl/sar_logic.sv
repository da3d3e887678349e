// melsense SAR logic: sequencer, SAR register, per-bit decoder, PD
// synchroniser and output register.
//
// One conversion is 12 clocks: clock 0 samples, clocks 1..10 try bits 9..0,
// clock 11 presents the code. Every control that reaches the analog blocks
// (SAMP, H, VL, VP, the comparator enable) comes straight from a flop; CLKC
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

`timescale 1ns / 1ps

module sar_logic (
    input  logic       CLK,
    input  logic       PD,
    input  logic       MODE,     // 0 temperature, 1 process; taken at each conversion start
    input  logic       CMP,      // comparator: 1 = TP above TN
    output logic       SAMP,     // 1 while sampling: TP/TN/S resets and auto-zero on
    output logic       CLKC,     // comparator strobe, high in the second half of each trial clock
    output logic [9:0] H,        // delta-VBE bank plate: 1 = E_H, 0 = E_L
    output logic [9:0] VL,       // VBE bank plate on E_L
    output logic [9:4] VP,       // VBE bank plate on VPROC (process sampling)
    output logic [9:0] DOUT,
    output logic       DVALID,
    output logic       DMODE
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
  wire        mode_nx  = (step_nx == 4'd0) ? MODE : mode_q;
  wire        samp_nx  = (step_nx == 4'd0);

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
    end else begin
      step   <= step_nx;
      mode_q <= mode_nx;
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
      DOUT   <= 10'd0;
      DMODE  <= 1'b0;
      DVALID <= 1'b0;
    end else begin
      DVALID <= (step == 4'd10);
      if (step == 4'd10) begin
        DOUT  <= decided;
        DMODE <= mode_q;
      end
    end

endmodule
