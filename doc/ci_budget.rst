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
device tables, 3 corners        57          ``make tables``
own tests (247)                 112         ``make test``
sign-off, whole                 103         ``signoff run signoff/mdac4.toml``
   drc (Magic and KLayout)      9           as reported by the run
   lvs                          2           as reported by the run
   pex                          2           as reported by the run
   latch bench, 3 corners       100         spec check, corners side by side
   faults (1 entry)             2           as reported by the run
total                           274
==============================  ==========  =====================================

The device tables for four corners (``tests/cases/tables/four_corners.toml``,
which adds sf at 1.3 V and -40 C) took 66 s on two cores, so a fourth CI corner
fits the three-minute limit of the tables. Of the own tests,
``tests/latch_tau.test`` takes about 31 s, because it runs the latch bench and
an operating point on the schematic netlist at tt, and the tests of the device
tables load every table (about 3 s each).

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
