// Temperature sweep on the melsense model: one word for each temperature and
// mode, the logic's output beside the model's own ideal.
//
// Plusargs: +params=FILE (read by the model) +tmin=-20 +tmax=110 +tstep=1
// +modes=01 (0 temperature, 1 process) +repeat=1 (words at each point)
// +fine=0|1 +seed=N +noise=0|1.
//
// Plain words (+fine=0, FINE low): one conversion a word, unit 0 on E_L. The
// first conversion after PD release is not printed. For each conversion
//   point t_c=<T> mode=<m> code=<DOUT> ideal=<ideal code>
// Fine words (+fine=1, FINE high from before PD release): 24 conversions a
// word, conversion j in DEM state j mod 6, summed by the logic on DSUM. The
// first word after release (25 conversions, the first dropped by the logic) is
// printed as the first point. For each word
//   word t_c=<T> mode=<m> dsum=<DSUM> ideal=<sum over the word's 24 conversions
//        of the model's ideal code in that conversion's state>
// and last `sweep done points=<N>` (N lines printed).
//
// The front end is static in the model, so the temperature and MODE change in
// the output clock (clock 11) of the conversion, or of the word's last
// conversion, before: MODE is taken, and the plates sampled, at the next edge.

`timescale 1ns / 1ps

module sweep_tb;
  localparam real T_CLK = 1000.0 / 1.2;      // ns, 1.2 MHz
  localparam int  WORD = 24;                  // conversions in a fine word
  localparam int  CLOCKS = 12;                // clocks a conversion

  logic       CLK = 0, PD = 1, MODE = 0, FINE = 0;
  logic [9:0] DOUT;
  logic       DVALID, DMODE, DSVALID;
  logic [14:0] DSUM;
  melsense_model dut (.*);

  always #(T_CLK / 2) CLK = ~CLK;

  real   tmin = -20.0, tmax = 110.0, tstep = 1.0;
  string modes = "01";
  int    n_t, points = 0, repeats = 1, fine = 0;
  real   t_list[$];
  bit    m_list[$];

  // Wait for the next rising edge after which `flag` is high, at most max_clocks
  // clocks; fatal if none comes.
  task automatic next_flag(input int max_clocks, input bit word);
    bit seen = 0;
    for (int k = 0; k < max_clocks && !seen; k++) begin
      @(posedge CLK);
      #1;
      seen = word ? DSVALID === 1'b1 : DVALID === 1'b1;
    end
    if (!seen) $fatal(1, "sweep: no %s within %0d clocks", word ? "DSVALID" : "DVALID", max_clocks);
  endtask

  // The ideal sum of a fine word: four conversions in each of the six states.
  function automatic int ideal_word(input real t, input bit m);
    int sum = 0;
    for (int j = 0; j < WORD; j++) sum += dut.ideal_code_in(t, m, j % 6);
    return sum;
  endfunction

  initial begin
    void'($value$plusargs("tmin=%f", tmin));
    void'($value$plusargs("tmax=%f", tmax));
    void'($value$plusargs("tstep=%f", tstep));
    void'($value$plusargs("modes=%s", modes));
    void'($value$plusargs("repeat=%d", repeats));
    void'($value$plusargs("fine=%d", fine));
    if (tstep <= 0.0 || tmax < tmin) $fatal(1, "sweep: bad range tmin %g tmax %g tstep %g", tmin, tmax, tstep);
    if (modes.len() == 0) $fatal(1, "sweep: no modes");
    if (repeats < 1) $fatal(1, "sweep: +repeat=%0d, at least 1", repeats);
    if (fine != 0 && fine != 1) $fatal(1, "sweep: +fine=%0d is not 0 or 1", fine);
    n_t = $rtoi((tmax - tmin) / tstep + 1e-6) + 1;
    for (int k = 0; k < n_t; k++)
      for (int j = 0; j < modes.len(); j++)
        for (int r = 0; r < repeats; r++) begin
          if (modes[j] != "0" && modes[j] != "1") $fatal(1, "sweep: mode '%s' is not 0 or 1", modes);
          t_list.push_back(tmin + k * tstep);
          m_list.push_back(modes[j] == "1");
        end

    wait (dut.loaded);
    dut.temp_c = t_list[0];
    MODE = m_list[0];
    FINE = fine;
    repeat (3) @(posedge CLK);
    #100 PD = 0;
    if (!fine) next_flag(20, 0);   // the first conversion after release, not printed
    for (int k = 0; k < t_list.size(); k++) begin
      // Inside the output clock: set the next conversion's (word's) temperature and mode.
      dut.temp_c = t_list[k];
      MODE = m_list[k];
      if (fine) begin
        // the first word after release runs one more conversion (dropped by the logic)
        next_flag((k == 0 ? WORD + 1 : WORD) * CLOCKS + 3, 1);
        $display("word t_c=%0g mode=%0d dsum=%0d ideal=%0d", t_list[k], m_list[k], DSUM,
                 ideal_word(t_list[k], m_list[k]));
      end else begin
        next_flag(13, 0);
        $display("point t_c=%0g mode=%0d code=%0d ideal=%0d", t_list[k], m_list[k], DOUT,
                 dut.ideal_code(t_list[k], m_list[k]));
      end
      points++;
    end
    $display("sweep done points=%0d", points);
    $finish;
  end
endmodule
