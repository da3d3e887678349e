// melsense real-number model: the macro's digital ports around the real SAR
// logic (rtl/sar_logic.sv, instantiated as it is), with the analog part as its
// equations.
//
// Front end (static). Base curves, a cubic in the die temperature T [C] each,
// fitted to the front end's DC operating points at the same corner: VBE(T),
// dVBE(T) of a die whose six DEM units all carry their mean current, and
// VPROC(T). Six unit currents I_k = I_u*(1 + e_k), sum_k e_k = 0 (e_k each
// unit's error against the six units' mean, from the DEM runs of the front end
// at the same corner and sample). A unit's error is its Vth mismatch times its
// gm/ID, which falls with temperature: e_k(T) = eps_k*(300.15 K/T_K)^eps_m. In
// state k (sel[k] = 1) unit k feeds E_L and the other five feed E_H, whose
// current is I_u*(5 - e_k):
//   E_L = VBE(T) + V_T*ln(1 + e_k)
//   E_H = VBE(T) + dVBE(T) + n_h*V_T*ln(1 - e_k/5),     V_T = k*(T + 273.15)/q
// n_h: the 50 uA pnp's ideality for a current step, against the 10 uA one's
// (high injection, the same that puts dVBE above (kT/q) ln 5).
// sel comes from the logic (SEL, the wire sel): 000001 outside fine words.
//
// Bottom plates, from the logic's controls (as cdac_switches drives them):
//   BH_i = H[i] ? E_H : E_L                         (delta-VBE bank, i = 0..9)
//   BV_i = VL[i] ? E_L : (VP[i] ? VPROC : VSS)      (VBE bank; VP only for i = 4..9)
//
// Array: two floating nodes, TP (the comparator input) and S (the VBE bank's
// four LSBs, bridged to TP). While SAMP = 1 both are reset to VSS; when SAMP
// falls their charges are frozen,
//   Q_T = C_T*V_T - c_b*V_S - sum_i c_h_i*BH_i - sum_i c_v_i*BV_i   (V_T = n_tp, V_S = 0)
//   Q_S = C_S*V_S - c_b*V_T - sum_{i<4} c_s_i*BV_i
//   C_T = sum c_h + sum c_v + c_b + c_tg,   C_S = sum c_s + c_b + c_sg,
// and after every move of the plates the same two equations, with Q_T and Q_S
// held, are solved for V_T and V_S (a 2x2 linear system).
//
// Sampled noise (kT/C, an ESTIMATE): the TP and TN resets open at the end of
// sampling and leave each node a normal draw of sigma sqrt(k*T/C) on it, C the
// node's whole capacitance (TP: C_T; TN: c_tn, the extracted array's TN with its
// wire and preamp input). V_T starts from n_tp; V_TN stays at n_tn (its plates
// never move). S's own reset noise reaches TP through c_b/C_T and is left out.
//
// Comparator: at each rising edge of CLKC, CMP = (V_T - V_TN > vos + n), n a
// normal draw of sigma vn_rms (an ESTIMATE from .noise); CMP follows T_CMP later
// and holds until the next decision (the latch's SR latch).
//
// Timing: the logic's controls reach the plates T_PLATE after its clock edge
// (the ordered release in cdac_switches opens the TP/TN/S resets first and
// moves the plates 3-5 ns later), so the charge frozen when SAMP falls is that
// of the sampling plates. PD holds SAMP high through the logic's reset, so TP
// and S sit at VSS in power-down.
//
// Parameters: +params=FILE, one `key value` a line (SI units, `#` comments);
// keys in PARAM_KEYS below. A missing, repeated or unknown key, an unreadable
// line or file is fatal. Plusargs +seed=N (noise draws, default 1) and
// +noise=0|1 (default 1; 0 turns off both the comparator noise and kT/C).
//
// Fine word: FINE, DSUM, DSVALID are the real logic's (the logic moves sel and
// sums the codes); the model adds nothing to them.
//
// ideal_code(T, mode) is the model's own ideal code in state 0 (a plain word),
// ideal_code_in(T, mode, k) in state k: a binary search on the same charge
// equation and comparator threshold, without noise, written apart from the
// logic (a bench compares the logic's codes with it).

`timescale 1ns / 1ps

module melsense_model (
    input  logic       CLK,
    input  logic       PD,       // 1 = down
    input  logic       MODE,     // 0 temperature, 1 process; taken at each word start
    input  logic       FINE,     // 1 = DEM on, fine words of 24 conversions
    output logic [9:0] DOUT,
    output logic       DVALID,
    output logic       DMODE,
    output logic [14:0] DSUM,    // sum of a fine word's 24 codes
    output logic       DSVALID
);

  // ---- Die temperature, set by the bench [C] ---------------------------------
  real temp_c = 27.0;

  // ---- Parameters ---------------------------------------------------------------
  // One flat array, in the order of PARAM_KEYS.
  localparam int NU = 6;        // DEM units
  localparam int NP = 50;
  localparam int P_VBE = 0, P_DVBE = 4, P_VPROC = 8, P_CH = 12, P_CV = 22, P_CS = 32,
                 P_CB = 36, P_CSG = 37, P_CTG = 38, P_VOS = 39, P_VN = 40, P_EPS = 41, P_EPSM = 47,
                 P_NH = 48, P_CTN = 49;
  localparam real T_REF = 27.0;               // C, where eps_k are stated
  localparam real K_Q = 8.617333262e-5;       // k/q [V/K]
  localparam real K_B = 1.380649e-23;         // k [J/K]
  localparam real KELVIN = 273.15;
  real   p[NP];
  string key_of[NP];
  bit    loaded = 0;           // set once the parameter file has been read
  int    seed = 1;             // comparator and kT/C noise draws
  int    noise_on = 1;

  localparam real T_PLATE = 5.0;   // ns, logic edge to bottom plates
  localparam real T_CMP   = 2.0;   // ns, CLKC rising to CMP

  function automatic void name_keys();
    for (int k = 0; k < 4; k++) begin
      key_of[P_VBE + k]   = $sformatf("vbe_%0d", k);
      key_of[P_DVBE + k]  = $sformatf("dvbe_%0d", k);
      key_of[P_VPROC + k] = $sformatf("vproc_%0d", k);
      key_of[P_CS + k]    = $sformatf("c_s_%0d", k);
    end
    for (int k = 0; k < 10; k++) begin
      key_of[P_CH + k] = $sformatf("c_h_%0d", k);
      key_of[P_CV + k] = $sformatf("c_v_%0d", k);
    end
    key_of[P_CB] = "c_b";  key_of[P_CSG] = "c_sg";  key_of[P_CTG] = "c_tg";
    key_of[P_VOS] = "vos"; key_of[P_VN] = "vn_rms";
    for (int k = 0; k < NU; k++) key_of[P_EPS + k] = $sformatf("eps_%0d", k);
    key_of[P_EPSM] = "eps_m";  key_of[P_NH] = "n_h";  key_of[P_CTN] = "c_tn";
  endfunction

  task automatic read_params(input string file);
    int    fd, n, line_no, k, hash;
    bit    seen[NP];
    reg [8*512-1:0] text;
    string line, key, val, extra;
    real   v;
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "model: can't open parameter file '%s'", file);
    for (int j = 0; j < NP; j++) seen[j] = 0;
    text = '0;
    line_no = 0;
    while ($fgets(text, fd) != 0) begin
      line = $sformatf("%0s", text);
      text = '0;
      line_no++;
      if (line.len() >= 511) $fatal(1, "model: %s line %0d: longer than 510 characters", file, line_no);
      hash = -1;
      for (int c = 0; c < line.len() && hash < 0; c++) if (line[c] == "#") hash = c;
      if (hash == 0) line = "";
      else if (hash > 0) line = line.substr(0, hash - 1);
      n = $sscanf(line, "%s %s %s", key, val, extra);
      if (n > 0) begin                                        // not blank
        if (n != 2) $fatal(1, "model: %s line %0d: not `key value`: %s", file, line_no, line);
        if ($sscanf(val, "%f%s", v, extra) != 1)
          $fatal(1, "model: %s line %0d: '%s' is not a number", file, line_no, val);
        k = -1;
        for (int j = 0; j < NP; j++) if (key_of[j] == key) k = j;
        if (k < 0) $fatal(1, "model: %s line %0d: unknown key '%s'", file, line_no, key);
        if (seen[k]) $fatal(1, "model: %s line %0d: key '%s' given twice", file, line_no, key);
        p[k] = v;
        seen[k] = 1;
      end
    end
    $fclose(fd);
    for (int j = 0; j < NP; j++)
      if (!seen[j]) $fatal(1, "model: %s has no value for '%s'", file, key_of[j]);
  endtask

  initial begin
    string file;
    real   sum_eps;
    name_keys();
    if (!$value$plusargs("params=%s", file)) $fatal(1, "model: no +params=FILE");
    read_params(file);
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("noise=%d", noise_on));
    sum_eps = 0.0;
    for (int k = 0; k < NU; k++) sum_eps += p[P_EPS + k];
    if (sum_eps > 1e-6 || sum_eps < -1e-6)
      $fatal(1, "model: eps_0..eps_5 sum to %g, not 0 (each is a unit's error against the six units' mean)", sum_eps);
    loaded = 1;
  end

  // ---- Front end ------------------------------------------------------------------
  function automatic real cubic(input int base, input real t);
    return p[base] + p[base + 1] * t + p[base + 2] * t * t + p[base + 3] * t * t * t;
  endfunction
  function automatic real vbe(input real t);   return cubic(P_VBE, t);   endfunction
  function automatic real dvbe(input real t);  return cubic(P_DVBE, t);  endfunction
  function automatic real vproc(input real t); return cubic(P_VPROC, t); endfunction
  function automatic real v_t_of(input real t); return K_Q * (t + KELVIN); endfunction
  // unit k's error at t: eps_k*((T_REF + 273.15)/(t + 273.15))^eps_m
  function automatic real eps(input int k, input real t);
    return p[P_EPS + k] * $pow((T_REF + KELVIN) / (t + KELVIN), p[P_EPSM]);
  endfunction
  // state k: unit k on E_L (current 1 + e_k), the other five on E_H (5 - e_k)
  function automatic real e_l(input real t, input int k);
    return vbe(t) + v_t_of(t) * $ln(1.0 + eps(k, t));
  endfunction
  function automatic real e_h(input real t, input int k);
    return vbe(t) + dvbe(t) + p[P_NH] * v_t_of(t) * $ln(1.0 - eps(k, t) / 5.0);
  endfunction
  // The state of a one-hot sel: the index of its one bit, -1 if it is not one-hot.
  function automatic int state_of(input logic [NU-1:0] s);
    int k = -1, n = 0;
    for (int j = 0; j < NU; j++) if (s[j] === 1'b1) begin k = j; n++; end
    else if (s[j] !== 1'b0) n = 2;
    return n == 1 ? k : -1;
  endfunction

  // ---- Bottom plates -----------------------------------------------------------------
  function automatic real bh(input int i, input logic [9:0] h, input real t, input int k);
    return h[i] ? e_h(t, k) : e_l(t, k);
  endfunction
  function automatic real bv(input int i, input logic [9:0] vl, input logic [9:4] vp, input real t, input int k);
    if (vl[i]) return e_l(t, k);
    if (i >= 4 && vp[i]) return vproc(t);
    return 0.0;
  endfunction

  // ---- Array: the charge equations of TP and S ------------------------------------------
  function automatic real c_t();        // everything on TP
    real c = p[P_CB] + p[P_CTG];
    for (int i = 0; i < 10; i++) c += p[P_CH + i] + p[P_CV + i];
    return c;
  endfunction
  function automatic real c_s();        // everything on S
    real c = p[P_CB] + p[P_CSG];
    for (int i = 0; i < 4; i++) c += p[P_CS + i];
    return c;
  endfunction
  // sum c*V of the plates that face TP, and of those that face S
  function automatic real plates_t(input logic [9:0] h, input logic [9:0] vl, input logic [9:4] vp, input real t,
                                   input int k);
    real q = 0.0;
    for (int i = 0; i < 10; i++) q += p[P_CH + i] * bh(i, h, t, k) + p[P_CV + i] * bv(i, vl, vp, t, k);
    return q;
  endfunction
  function automatic real plates_s(input logic [9:0] vl, input logic [9:4] vp, input real t, input int k);
    real q = 0.0;
    for (int i = 0; i < 4; i++) q += p[P_CS + i] * bv(i, vl, vp, t, k);
    return q;
  endfunction
  // Node voltages for frozen charges q_t, q_s:
  //   [ C_T  -c_b ] [V_T]   [q_t + plates_t]
  //   [-c_b   C_S ] [V_S] = [q_s + plates_s]
  function automatic real solve_vt(input real q_t, input real q_s, input logic [9:0] h,
                                   input logic [9:0] vl, input logic [9:4] vp, input real t, input int k);
    real rt = q_t + plates_t(h, vl, vp, t, k), rs = q_s + plates_s(vl, vp, t, k);
    return (c_s() * rt + p[P_CB] * rs) / (c_t() * c_s() - p[P_CB] * p[P_CB]);
  endfunction
  function automatic real solve_vs(input real q_t, input real q_s, input logic [9:0] h,
                                   input logic [9:0] vl, input logic [9:4] vp, input real t, input int k);
    real rt = q_t + plates_t(h, vl, vp, t, k), rs = q_s + plates_s(vl, vp, t, k);
    return (c_t() * rs + p[P_CB] * rt) / (c_t() * c_s() - p[P_CB] * p[P_CB]);
  endfunction

  // ---- The logic, as it is ------------------------------------------------------------------
  logic       CMP;               // unknown until the comparator's first decision
  logic       SAMP, CLKC;
  logic [9:0] H, VL;
  logic [9:4] VP;
  logic [5:0] sel;               // DEM state from the logic, one-hot: unit k on E_L
  sar_logic sar (.CLK, .PD, .MODE, .FINE, .CMP, .SAMP, .CLKC, .H, .VL, .VP, .SEL(sel),
                 .DOUT, .DVALID, .DMODE, .DSUM, .DSVALID);

  // The plates follow the controls T_PLATE later.
  logic [9:0] h_p, vl_p;
  logic [9:4] vp_p;
  assign #(T_PLATE) h_p  = H;
  assign #(T_PLATE) vl_p = VL;
  assign #(T_PLATE) vp_p = VP;

  real q_t = 0.0, q_s = 0.0;     // charges frozen when SAMP falls
  real v_t = 0.0, v_s = 0.0;     // TP and S
  real v_tn = 0.0;               // TN: reset to VSS, its plates never move; kT/C left when SAMP falls
  int  k_s = 0;                  // DEM state of the conversion, taken when SAMP falls

  // kT/C of a node of capacitance c at the die temperature: one normal draw (an ESTIMATE).
  function automatic real ktc_draw(input real c);
    if (!noise_on) return 0.0;
    return $sqrt(K_B * (temp_c + KELVIN) / c) * $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  always @(negedge SAMP) if (loaded) begin
    real n_tp;
    k_s = state_of(sel);
    if (k_s < 0) $fatal(1, "model: sel = %b is not one-hot when sampling ends", sel);
    n_tp = ktc_draw(c_t());
    v_tn = ktc_draw(p[P_CTN]);
    q_t = c_t() * n_tp - plates_t(h_p, vl_p, vp_p, temp_c, k_s);
    q_s = -plates_s(vl_p, vp_p, temp_c, k_s);
  end

  always @(SAMP or h_p or vl_p or vp_p or temp_c or q_t or q_s or loaded)
    if (!loaded || SAMP !== 1'b0) begin
      v_t = 0.0;
      v_s = 0.0;
      v_tn = 0.0;
    end else begin
      v_t = solve_vt(q_t, q_s, h_p, vl_p, vp_p, temp_c, k_s);
      v_s = solve_vs(q_t, q_s, h_p, vl_p, vp_p, temp_c, k_s);
    end

  // ---- Comparator ---------------------------------------------------------------------
  // vn_rms is an ESTIMATE: the input-referred noise of preamp and latch from
  // ngspice's small-signal .noise, not a transient noise run; each decision
  // draws one normal sample of that sigma.
  function automatic real noise_draw();
    if (!noise_on) return 0.0;
    return p[P_VN] * $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  always @(posedge CLKC) begin
    logic d;
    d = (v_t - v_tn) > (p[P_VOS] + noise_draw());
    CMP <= #(T_CMP) d;
  end

  // ---- The model's own ideal code -----------------------------------------------------
  // Binary search, bit 9 first, on the same charge equation and threshold, no
  // noise, in DEM state k. Sampling state (architecture, principle): temperature
  // mode, delta-VBE plates on E_H and VBE plates on VSS; process mode, delta-VBE
  // plates on E_L, VBE bits 9..4 on VPROC, bits 3..0 on VSS. Trial code D: bit i
  // set puts BH_i on E_H and BV_i on E_L, clear puts them on E_L and VSS. TP
  // above the trip point clears the bit.
  function automatic int ideal_code_in(input real t, input bit mode, input int k);
    logic [9:0] h0  = mode ? 10'd0 : 10'h3ff;
    logic [9:4] vp0 = mode ? 6'h3f : 6'd0;
    real qt = -plates_t(h0, 10'd0, vp0, t, k);
    real qs = -plates_s(10'd0, vp0, t, k);
    logic [9:0] d = 10'd0, trial;
    for (int b = 9; b >= 0; b--) begin
      trial = d | (10'd1 << b);
      if (!(solve_vt(qt, qs, trial, trial, 6'd0, t, k) > p[P_VOS])) d = trial;
    end
    return d;
  endfunction
  // A plain word's: unit 0 on E_L.
  function automatic int ideal_code(input real t, input bit mode);
    return ideal_code_in(t, mode, 0);
  endfunction

endmodule
