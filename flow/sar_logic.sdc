# melsense SAR logic: timing constraints for the stock flow and for the
# per-corner timing in benches/flow.py. Times in ns, loads in pF.

current_design sar_logic

# ---- Clock ------------------------------------------------------------------
# 1.2 MHz conversion clock, 12 clocks a conversion at 100 kS/s.
set period 833.333
set half   [expr {$period / 2.0}]
create_clock -name CLK -period $period [get_ports CLK]
# Jitter and duty-cycle error of the clock from outside.
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold  0.05 [get_clocks CLK]

# ---- Derate: 5 % early and late, on cells and nets --------------------------
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ---- Design rules -------------------------------------------------------------
# The kit's Liberty sets max transition (1.5 ns) and each output's max
# capacitance, but no max fanout: 20 here, so that the flow's repair splits
# the reset net of the ~90 flops into buffered groups. The clock tree's leaf
# buffers (clkbuf_16) take up to 17 flops as the flow builds them.
set_max_fanout 20 [current_design]

# ---- Drive of the inputs ----------------------------------------------------
# CLK, PD, MODE and FINE come from the chip's logic, CMP from the comparator's
# SR latch (NAND pairs of about a drive-1 gate): a drive-1 buffer stands for each.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X \
    [get_ports {CLK PD MODE FINE CMP}]

# ---- CMP: the comparator's decision ------------------------------------------
# The strobe CLKC rises when CLK falls; the StrongARM latch decides within
# ~10 ns at the slow corner near its trip point and its SR latch holds the
# answer until the next decision, one clock later. The logic reads CMP at the
# next CLK rise. Max: the decision with margin (50 ns after the CLK fall,
# gate and wire of the strobe included). Min: 0, the earliest change is the
# strobe's own edge.
set_input_delay -clock CLK -clock_fall -max 50.0 [get_ports CMP]
set_input_delay -clock CLK -clock_fall -min 0.0  [get_ports CMP]

# ---- MODE and FINE: taken at each word start ----------------------------------
# A register of the chip's logic on the same clock drives each; it is given
# half a clock to arrive and may change right at the edge.
set_input_delay -clock CLK -max $half [get_ports {MODE FINE}]
set_input_delay -clock CLK -min 0.0   [get_ports {MODE FINE}]

# ---- PD: asynchronous ---------------------------------------------------------
# PD sets the synchroniser and resets the sequencer, SAR register, DEM pointer,
# word count, sum and controls at once; its release reaches the logic only
# through the two-flop synchroniser (while pd_sync is high every other
# register's D equals its reset value, so the release of their resets changes
# nothing). Its edges keep no relation to CLK: the input delay only gives the
# port an arrival, and the bound is a max delay with the clock's latency left
# out. What is timed: the 20 ns max delay from PD to the recovery checks of the
# flops' reset and set pins and through the logic it reaches; and, only where
# sta_preset_clear_arcs_enabled is set (flow/sta.tcl sets it; OpenSTA leaves
# clear and preset arcs untimed by default, so the flow's own repair does not
# see them), through those pins' clear and preset arcs to the controls, SEL and
# CLKC (the bounds at the end of this file): PD puts them in the sampling state
# and SEL at 000001 within 20 ns. No hold or removal check: PD is not clocked.
set_input_delay -clock CLK 0.0 [get_ports PD]
set_max_delay 20.0 -ignore_clock_latency -from [get_ports PD]
set_false_path -hold -from [get_ports PD]

# ---- Controls to the analog blocks --------------------------------------------
# SAMP, H, VL and VP are flop outputs into cdac_switches' delay and
# break-before-make cells (gate inputs and the route across the macro, about
# 20 fF). The CDAC must settle in the first half of the clock, before the
# strobe: the controls are given 20 ns after the CLK rise (output delay =
# period - 20), and may not change before the edge (min 0).
set controls [get_ports {SAMP H[*] VL[*] VP[*]}]
set_load 0.020 $controls
set_output_delay -clock CLK -max [expr {$period - 20.0}] $controls
set_output_delay -clock CLK -min 0.0 $controls

# ---- SEL: the DEM state, to the front end's level shifters ---------------------
# Flop outputs that move at the edge that starts clock 11; the emitters settle
# through clocks 11 and 0. Gate inputs of the level shifters and the route:
# 20 fF. Given the same 20 ns as the controls, and no change before the edge.
set sel [get_ports {SEL[*]}]
set_load 0.020 $sel
set_output_delay -clock CLK -max [expr {$period - 20.0}] $sel
set_output_delay -clock CLK -min 0.0 $sel

# ---- CLKC: the comparator strobe ----------------------------------------------
# CLKC = !CLK & cmp_en, one gate, into the StrongARM's clock inverter (~2 fF)
# across the macro: 10 fF. Its rise follows the CLK fall, and its lateness adds
# to the decision time that CMP's 50 ns covers: the output delay, against the
# next CLK rise, leaves the strobe 10 ns after the CLK fall. The enable's path
# (launched at the rise; cmp_en moves only while CLK is high) meets the same
# required time. The strobe is an output, not a clock: no register is clocked
# by it and no tree is built on it.
set_load 0.010 [get_ports CLKC]
set_output_delay -clock CLK -max [expr {$half - 10.0}] [get_ports CLKC]
set_output_delay -clock CLK -min 0.0 [get_ports CLKC]

# ---- Code out: DOUT, DVALID, DMODE, DSUM, DSVALID -------------------------------
# To the array processor's cell rows, read on the same clock: half a clock.
set dout [get_ports {DOUT[*] DVALID DMODE DSUM[*] DSVALID}]
set_load 0.010 $dout
set_output_delay -clock CLK -max $half $dout
set_output_delay -clock CLK -min 0.0   $dout

# ---- PD to the controls, SEL and CLKC ------------------------------------------
# A max delay to an output port counts the port's output delay as well, so
# each bound is 20 ns plus that port's output delay. Timed through the clear
# and preset arcs only (see PD above).
set_max_delay [expr {20.0 + $period - 20.0}] -ignore_clock_latency \
    -from [get_ports PD] -to [concat $controls $sel]
set_max_delay [expr {20.0 + $half - 10.0}] -ignore_clock_latency \
    -from [get_ports PD] -to [get_ports CLKC]
