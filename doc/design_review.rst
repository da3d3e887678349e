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

*What was done.* STATUS_CASE1

Case 2: hot leakage of the DAC switches shifts E_L
--------------------------------------------------

*The case.* In the sampling clock the ten VBE-bank plates sit at VSS, each with
an off switch to E_L (0.59 V at 110 C). Every 100 nA lost from E_L's 10 uA
lowers E_L by about 0.33 mV and moves mu by about 1.5 codes, about 1 C; the
loss grows exponentially with temperature, so a two-point trim removes only
part of it. A temperature bench of the front end alone cannot see it, and the
conversion row at 27 C compares each code with its own already shifted ratio.

*What was done.* STATUS_CASE2
