# make convert: the summary could not read the benches' figures

**Seen.** `make convert` ran the temperature and conversion benches at tt
and then stopped in `tools/convert_summary.py`, which reported "no line of bench
conversion". With that fixed it stopped again because "the temperature bench
printed no trim_a".

**Cause.** The summary parsed the one-line digests that `signoff sim` prints.
Their layout varies: a row with an `at` point prints `conversion tt temp=27:`
where the summary expected a single word before the colon. The digest is also
cut short ("... and 13 more"), so trim_a and trim_b, which the temperature
bench prints last, never appear in it.

**Fix.** The summary now reads the `name = value` lines that the benches write
in their own run folders (`signoff sim ... --out build/convert/BENCH`): the
conversion deck's run.log and post.log, and the temperature bench's
command.log. It stops when a folder does not hold exactly one run or when a
figure is missing. Run again at tt (schematic): codes 501, 501 and 638, with
an estimated 27.07 C from the code on a 27 C die.
