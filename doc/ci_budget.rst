CI budget
=========

A CI run must end within 60 minutes on a two-core machine, which is 7,200
core-seconds. Every bench that joins CI must fit the table below. The times
are wall-clock seconds of each step of ``.ci/run``, measured on a fresh clone
of commit b634fdf with the whole sequence pinned to two cores
(``taskset -c 0,1``) and an empty HOME. The installs of ``.ci/run`` are not
counted, because they depend on the package mirror.

Steps
-----

==============================  ==========  =====================================
Step                            Seconds     Command
==============================  ==========  =====================================
netlists (xschem, 1 cell)       0.2         ``make netlists``
layouts (Magic, 1 cell)         1.0         ``make layouts``
device tables, 4 corners        50          ``make tables``
own tests (247)                 112         ``make test``
sign-off, whole                 103         ``signoff run signoff/mdac4.toml``
   drc (Magic and KLayout)      9           as reported by the run
   lvs                          2           as reported by the run
   pex                          2           as reported by the run
   latch bench, 3 corners       100         spec check, corners side by side
   faults (1 entry)             2           as reported by the run
total                           266
==============================  ==========  =====================================

The device tables row was measured again at commit 6d04d83, when the sweeps
moved to hsa and 5 um fingers and the limits file gained its fourth corner,
ss_cold. ``rm -rf build/tables; taskset -c 0,1 make tables`` took 49.4 s and
50.0 s in two runs, well inside the three minutes allowed for the tables. The
earlier recipe (6 um, no hsa, commit 6953bd4) took 37.5 s for the same four
corners on the same machine, and 57 s for three corners in the timed run of
b634fdf, so the machines differ and the total mixes the two runs. The other
rows are from b634fdf.

Of the own tests, ``tests/latch_tau.test`` takes about 31 s, because it runs
the latch bench and an operating point on the schematic netlist at tt, and
the tests of the device tables load every table (about 3 s each).

Latch bench
-----------

The latch bench runs 39 transients of 5 ns a corner (26 bisection steps and 13
resolution times). On the extracted latch one corner took 47 s of one core
(``taskset -c 0 signoff sim signoff/mdac4.toml latch --corner tt``, extraction
included), against about 21 s on the schematic netlist.

Since commit 83bcdc0 the bench also writes the node voltages of two decisions
(13.6 MB a corner) and a second post script reduces them to the device-voltage
figures, which takes about 2 s. Timed again at that commit on another machine,
one corner took 29.8 s at tt, 26.3 s at ss_hot, 31.3 s at ff_cold and 30.7 s at
ss_cold, and the spec check of ``taskset -c 0,1 signoff run
signoff/mdac4.toml`` ran the four corners in 67 s.

Total
-----

About 280 s of the 3,600 s allowed, so the stage benches have nearly the whole
budget.
