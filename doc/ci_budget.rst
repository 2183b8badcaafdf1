CI budget
=========

A CI run must end within 60 minutes on a two-core machine, which is 7,200
core-seconds. Every bench that joins CI must fit the table below. The times
are wall-clock seconds of each step of ``.ci/run``, measured on this machine
with the step pinned to two cores (``taskset -c 0,1``). The installs of
``.ci/run`` are not counted, because they depend on the package mirror.

Steps
-----

==============================  ==========  =====================================
Step                            Seconds     Command
==============================  ==========  =====================================
netlists (xschem, 1 cell)       0.1         ``make netlists``
layouts (Magic, 1 cell)         1.2         ``make layouts``
own tests                       47          ``make test``
sign-off, whole                 75          ``signoff run signoff/mdac4.toml``
   drc (Magic and KLayout)      9           as reported by the run
   lvs                          2           as reported by the run
   pex                          2           as reported by the run
   latch bench, 3 corners       74          spec check, corners side by side
==============================  ==========  =====================================

The sign-off run was made on the latch layout of commit 1eed694. Of the own
tests, ``tests/latch_tau.test`` takes about 31 s, because it runs the latch
bench and an operating point on the schematic netlist at tt.

Latch bench
-----------

The latch bench runs 39 transients of 5 ns a corner (26 bisection steps and 13
resolution times). On the extracted latch one corner took 47 s of one core
(``taskset -c 0 signoff sim signoff/mdac4.toml latch --corner tt``, extraction
included), against about 21 s on the schematic netlist.

Total
-----

About 125 s of the 3,600 s allowed, so the stage benches have nearly the whole
budget.
