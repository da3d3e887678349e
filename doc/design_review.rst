Second design review of the plan
================================

A second reading of the plan and the specification (architecture and budgets,
benches) raised the cases below; nothing was simulated for that reading. Each
case is entered here in the project's own words, with what was run to answer
it and where it stands. The first review's findings R1-R11 and their runs are
in docs/review.md.

Case 1: local mismatch of the sense diode hides the process shift
------------------------------------------------------------------

*The case.* The process code is read from one near-minimum ``nfet_01v8``
diode (0.42/0.15 um), chosen small because the corner shift of the threshold
grows as the device shrinks. Its local mismatch grows too: with a threshold
coefficient of about 3.4 mV um, sigma is about 13 mV on 0.063 um^2, and the
process path gives about 700 codes a volt, so about 9 codes on one die and
about 13 codes between two dies. At the 20-code gap about 6 % of slow/typical
pairs would read in the wrong order, and the process bench, run on three
nominal corners without mismatch, could not see it.

*What was done.* The case held for the plan, and was fixed in the circuit and in the bench.
The sense diode in ``frontend`` is 64 near-minimum ``nfet_01v8`` devices
(0.42/0.15 um), eight parallel strings of eight in series, which keeps the
single device's current density and so its corner shift, while the local
spread falls to about one seventh of one device's (device sweeps in ngspice:
7.8-9.2 mV against 58-64 mV for one device). The ``process`` bench now also
runs with the kit's fixed-seed mismatch: each of its three dies (slow,
typical, fast process, each at its own supply, 27 C) is its own draw, three
seeds per sample. The project's row ``process_mismatch`` holds the 20-code
gap over 10 samples. ``signoff sim signoff/melsense.toml process --corner tt``
(schematic): nominal codes 698 / 639 / 596, gap 43 codes; over the 10 samples
the gap ran from 29 to 60 codes (sigma 9.6), so the row is met.

Case 2: hot leakage of the DAC switches shifts E_L
--------------------------------------------------

*The case.* In the sampling clock the ten VBE-bank plates sit at VSS, each with
an off switch to E_L (0.59 V at 110 C). Every 100 nA lost from E_L's 10 uA
lowers E_L by about 0.33 mV and moves mu by about 1.5 codes, about 1 C; the
loss grows exponentially with temperature, so a two-point trim removes only
part of it. A temperature bench of the front end alone cannot see it, and the
conversion row at 27 C compares each code with its own already shifted ratio.

*What was done.* The case held for the plan, and was fixed in the bench, with a budget of
its own. The ``temperature`` bench now loads ``frontend`` with the
transistor-level ``cdac_switches`` held in their clock-0 (sampling) state,
wired to E_L, E_H and VPROC as in the macro, and prints ``el_leak_na``, the
current lost from E_L into the switch block at 110 C, beside the trimmed
error, which now includes that loss. The project's row ``el_leakage`` holds
it at 10 nA or less at ff_hot (10 nA moves mu by about 0.15 code). The
VBE-bank switches that face E_L in that state are standard-Vt nfets, off
with Vgs = 0 (low-Vt devices stay in the delta-VBE bank, where an off switch
has at most 60 mV across it), so the loss is small: ``signoff sim signoff/melsense.toml temperature`` (schematic, nominal)
gave 0.055 nA at tt and 0.146 nA at ff_hot, and the trimmed error with the
switches on was 0.48 / 0.51 / 0.45 C at tt / ss_cold / ff_hot.
