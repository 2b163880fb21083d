"""The variability study's ngspice side (the specification, paragraph 'The same release carries the
variability study'): seeded draws of every transistor's Vth, L and W (draws), the deck of a sample
(decks/templates/variability.sp.j2, rendered by deck), the points each input arc is run at (points),
the runs in a process pool (runs), ngspice's spread per point (spread), and the check of the series
gate source on a single NMOS and PMOS (series_check)."""
