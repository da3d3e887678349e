// Temperature sweep on the melsense model: one conversion for each temperature
// and mode, the logic's code beside the model's own ideal code.
//
// Plusargs: +params=FILE (read by the model) +tmin=-20 +tmax=110 +tstep=1
// +modes=01 (0 temperature, 1 process) +seed=N +noise=0|1.
// Prints, for each conversion,
//   point t_c=<T> mode=<m> code=<DOUT> ideal=<ideal code>
// and last `sweep done points=<N>`.
//
// The front end is static in the model, so the temperature and MODE change in
// the output clock (clock 11) of the conversion before: MODE is taken, and the
// plates sampled, at the next edge.

`timescale 1ns / 1ps

module sweep_tb;
  localparam real T_CLK = 1000.0 / 1.2;      // ns, 1.2 MHz

  logic       CLK = 0, PD = 1, MODE = 0, FINE = 0;
  logic [9:0] DOUT;
  logic       DVALID, DMODE, DSVALID;
  logic [14:0] DSUM;
  melsense_model dut (.*);

  always #(T_CLK / 2) CLK = ~CLK;

  real   tmin = -20.0, tmax = 110.0, tstep = 1.0;
  string modes = "01";
  int    n_t, points = 0;
  real   t_list[$];
  bit    m_list[$];

  // Wait for the next DVALID, at most max_clocks clocks; fatal if none comes.
  task automatic next_code(input int max_clocks);
    bit seen = 0;
    for (int k = 0; k < max_clocks && !seen; k++) begin
      @(posedge CLK);
      #1;
      seen = DVALID === 1'b1;
    end
    if (!seen) $fatal(1, "sweep: no DVALID within %0d clocks", max_clocks);
  endtask

  initial begin
    void'($value$plusargs("tmin=%f", tmin));
    void'($value$plusargs("tmax=%f", tmax));
    void'($value$plusargs("tstep=%f", tstep));
    void'($value$plusargs("modes=%s", modes));
    if (tstep <= 0.0 || tmax < tmin) $fatal(1, "sweep: bad range tmin %g tmax %g tstep %g", tmin, tmax, tstep);
    if (modes.len() == 0) $fatal(1, "sweep: no modes");
    n_t = $rtoi((tmax - tmin) / tstep + 1e-6) + 1;
    for (int k = 0; k < n_t; k++)
      for (int j = 0; j < modes.len(); j++) begin
        if (modes[j] != "0" && modes[j] != "1") $fatal(1, "sweep: mode '%s' is not 0 or 1", modes);
        t_list.push_back(tmin + k * tstep);
        m_list.push_back(modes[j] == "1");
      end

    wait (dut.loaded);
    dut.temp_c = t_list[0];
    MODE = m_list[0];
    repeat (3) @(posedge CLK);
    #100 PD = 0;
    next_code(20);                 // the first conversion after release, not printed
    for (int k = 0; k < t_list.size(); k++) begin
      // Inside the output clock: set the next conversion's temperature and mode.
      dut.temp_c = t_list[k];
      MODE = m_list[k];
      next_code(13);
      $display("point t_c=%0g mode=%0d code=%0d ideal=%0d", t_list[k], m_list[k], DOUT,
               dut.ideal_code(t_list[k], m_list[k]));
      points++;
    end
    $display("sweep done points=%0d", points);
    $finish;
  end
endmodule
