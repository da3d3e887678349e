# cdac_switches: the sampling edge kicked the sampled nodes while the TP reset opened

**What failed.** Codes sat 0 to 2 LSB below the code of their own sampled
ratio in every conversion run, never above: at tt (schematic, two-conversion
deck, `signoff sim signoff/melsense.toml conversion --corner tt`) the
temperature code was 501 against 501, the process code 637 against 639. The
row (3 LSB) was met, with little margin left for mismatch and the hot corner.

**Trace.** A copy of the conversion deck that also saved the preamp's inner
nodes, the driver rail VR, a switch gate and RST (tt, schematic; a scratch
run, not a bench):
- At the clock edge that ends sampling, VR fell 63 mV within 0.5 ns
  (1.800 to 1.737 V) and recovered over ~5 ns. The NMOS gate of every
  conducting bottom-plate switch sits at VR, so the sampled nodes followed
  through the gate capacitance: E_H -2.7 mV (temperature mode), E_L -7.7 mV
  and VPROC -5.4 mV (process mode), and TP with its plates (-5.9 and -9.3 mV
  against TN).
- RST fell 0.5 to 0.8 ns after SAMP, inside that kick: the reset, still
  conducting, let charge onto TP while its plates were displaced, a sampling
  error that the "own ratio" (read at the edge, before the kick) cannot see.
- AZ fell 2.6 ns later, while TP - TN was still 0.3 to 2 mV away from its
  final value, so the output offset storage kept part of that transient:
  fitting the stage-2 input against stage 1's output at the last two strobes
  gave a stored error of 0.64 mV (temperature) and 1.88 mV (process) at
  stage 2's input, 24 and 71 uV referred to the preamp input. The process
  conversion's bit-1 trial saw -71 uV and was decided the wrong way.

**Cause.** The plate-control delay pairs (csw_dlp, 15 of them) ran on VR.
Their first inverters have long-L (L 5) input gates driven by the logic's
flops; at each clock edge the switching gates moved ~0.1 pC of channel and
overlap charge into VR, whose only reservoir is its 1.9 pF MIM behind the
PD header.

**Fix.** The delay pairs moved off VR, so nothing that switches at the edge
loads the rail that holds the switch gates. First on VDDA: same scratch deck,
tt, with the extracted array, the kick fell to E_H -0.85 mV and E_L -1.4 mV,
TP - TN to -1.5 mV at most, the stored error to 12 and 17 uV at the preamp
input, and the codes to 501 against 501 and 639 against 639. On VDDA they
leaked in power-down with VDDD below VDDA (failure note on the split-supply
leak), so they now have their own PD-switched rail VD; `conversion` at tt
(`signoff sim signoff/melsense.toml conversion --corner tt`, extracted array)
then gave 501 against 501 and 638 against 639; that process ratio sits
0.07 LSB above the 638/639 step (1023 µ = 639.07), so ~6 uV of residual
offset decides it. At 110 C (same run) 621 against 621 and 590 against 590.
