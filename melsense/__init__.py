"""melsense measurement code: the ratio, the codes and the benches' figures.

Product code: the benches' post-processing and command benches import it, and
tests/ holds its tests on signals with known answers.
"""
