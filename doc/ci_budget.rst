CI budget
=========

A CI run must end within 60 minutes on a two-core machine, which is 7,200
core-seconds. Every bench that joins CI must fit the table below. The times
are wall-clock seconds of each step of ``.ci/run``, measured on a fresh clone
of commit 259956b with the whole sequence pinned to two cores
(``taskset -c 2,3``) and an empty HOME, one ``make`` target at a time and
then ``signoff run`` and ``make after``. The installs of ``.ci/run`` are not
counted, because they depend on the package mirror. During that run a whole
``.ci/run`` of the same commit ran on cores 0 and 1, and for its first three
minutes a ``signoff run`` on cores 6 and 7.

Steps
-----

================================  ==========  ==========================================
Step                              Seconds     Command
================================  ==========  ==========================================
netlists (xschem, 3 cells)        0.3         ``make netlists``
layouts (Magic, 3 cells)          7.2         ``make layouts``
merged extraction, 3 cells        11.9        ``make pex``
device tables, 4 corners          113.2       ``make tables``
sizes and predictions             63.7        ``make build/sizer/predictions.tsv``
own tests (812)                   318.3       ``make test``
sign-off, whole                   182.5       ``signoff run signoff/mdac4.toml``
tests after sign-off (4)          181.3       ``make after``
total                             878.4
================================  ==========  ==========================================

The whole ``.ci/run`` of commit 259956b on cores 0 and 1, with the installs,
was green in 875 s (14 min 35 s): 812 tests passed with 4 listed misses,
sign-off ended ``SIGNOFF OPEN``, and the 4 tests after it passed.

Two changes took the run from the 52 min 12 s of commit ee2e859 (the review's
fresh clone on two cores) to this. Sign-off now simulates our merged
extraction (doc/extraction.rst, and Merged extraction below), with 73
devices for the amplifier in place of 1,162, and the transients of the
amplifier's benches take a step of 20 ps in place of 5 ps (Steps of the
benches, below). ``tests/ota_bench.test``, which ran the ``ota`` bench on the
extracted amplifier a second time, is gone: its figures are rows of sign-off
now. Of what is left, ``make after`` is the ``sizer`` bench at ss_hot on
sign-off's per-finger extraction, which holds the merged netlist's settling
time to it. The device tables, at about two minutes, are the next largest
step and stay inside their three minutes.

Later runs were timed whole, not step by step, so the table above is still
that of 259956b. The whole ``.ci/run`` of commit ca5c2b4 (970 tests, 6 listed
misses) took 1,354.7 s, with the tables at 149.8 s. That of commit 4ec5c73,
with the same tests and nothing else running on the machine, took about
693 s (11 min 33 s) from the clone to its last line of output, with the
tables at 91.7 s, and that of commit 3e053b7, timed by ``date`` around it,
737.2 s with the tables at 85.5 s.

Earlier runs
------------

The stepwise run of de6103f, on sign-off's per-finger extraction with the
5 ps step, took 2,116 s: netlists 0.3 s, layouts 4.0 s, tables 87 s, sizes
33 s, 656 own tests 1,044 s (of which ``tests/ota_bench.test`` alone took
765 s) and sign-off 947 s, of which the latch and ``sizer`` benches were
938 s. The whole ``.ci/run`` of that commit took 2,124 s (35 min 24 s), and
that of ee2e859 52 min 12 s.

The run of e7fd1df, with the amplifier and its bias as schematics only, took
431 s: netlists 0.3 s, layouts 0.6 s, tables 76 s, sizes 35 s, 599 own tests
202 s and sign-off 117 s, of which the latch and sizer benches were 114 s. A
whole ``.ci/run`` of commit 640b513, with the installs, took 6 min 15 s on the
same two cores.

The run of ea2f718, before the amplifier, took 219 s: netlists 0.1 s, layouts
0.9 s, tables 51 s, 417 own tests 93 s and sign-off 74 s, of which the latch
bench was 72 s.

The device tables are swept under hsa with 5 um fingers since commit 6d04d83.
``rm -rf build/tables; taskset -c 0,1 make tables`` took 49.4 s and 50.0 s at
that commit, and the earlier recipe (6 um, no hsa, commit 6953bd4) took 37.5 s
for the same four corners on the same machine. Since commit f3bfc32
nfet_01v8_lvt is swept at 17 lengths from 0.15 um and every device from a
lower VGS, which brings the tables to 74.6 s and 71.8 s at commit 2f31f90,
and VSB reaches 1.0 V since commit db80f73, which brings them to 93.9 s at
commit 58ea53b.
The junction fingers of every device have a run of their own since commit
f5e365c (doc/sizer_tables.rst), and the tables took 113.2 s in the run at the
top. All of these are inside the three minutes allowed for the tables.

Since commit abc8173 ``make tables`` also builds the tables of the sf and fs
crossings at -40 C and 1.3 V on a reduced grid, six tables more, and the
table writer is faster (device tables notes, sections Sweep and Crossings).
``rm -rf build/tables; taskset -c 0,1 make tables`` took 122.9 s and 106.0 s
for the 18 tables at commit abc8173, and 112.6 s and 110.1 s for the 12
tables of commit 8f450de, the four runs taken in turn on the same two cores
while other jobs used the machine. Earlier that hour 8f450de had taken
150.3 s and 146.9 s on those cores, so the crossings cost less than the
machine's spread, and the step stays near two minutes.

Of the own tests, ``tests/latch_tau.test`` runs the latch bench and an
operating point on the schematic netlist at tt, ``tests/latch_stress.test``
runs one decision for its second reading, and the tests of the device tables
load every table and simulate each device at nf = 1, 7 and 8.
``tests/sizer_bench.test`` runs the latch bench once more through
``sizer bench`` at tt. At commit b91b1f1 it took 23.3 s
(``taskset -c 4,5 tclsh tests/all.tcl sizer_bench``), and the settling,
noise and post-script tests took under a second together. The whole of
``taskset -c 4,5 tclsh tests/all.tcl`` ran 577 tests in 199 s at that commit,
on a tree with the tables built.

Steps of the benches
--------------------

The ``tran`` line's step also caps ngspice's own time step, so a step finer
than a figure needs costs time for nothing. Each transient of the benches
therefore takes the step its figure needs, and each was run once more at
half that step. ``tclsh benches/steps_study.tcl build/signoff/mdac4/spec
CORNER`` reruns the decks that a ``signoff run`` left in its folders with
one line changed, and reduces both runs as the bench does. The decks are
those of the run at commit eef8109, on the merged extraction, and the study
ran one corner a core (``taskset -c 0`` to ``3``), so its times are of one
core with the other three busy.

=========================  ========  ===================================  ===================================
Deck, figure               Step      At the step (tt, ss_hot, ff_cold,    At half the step
                                     ss_cold)
=========================  ========  ===================================  ===================================
``sizer`` step,            20 ps     19.370, 24.550, 20.410, 18.570       19.375, 24.555, 20.415, 18.565
``settle_ns``
``sizer`` step,            20 ps     4887.95, 6178.51, 3592.32, 4507.87   4911.88, 6173.85, 3591.59, 4487.77
``tau_ps``
common-mode step,          20 ps     9.230, 8.170, 14.490, 33.390         9.245, 8.175, 14.575, 33.365
``common_settle_ns``
DC transfer,               10 mV     -0.2388, -0.4119, -0.1882, -1.5603   -0.2387, -0.4111, -0.1881, -1.5593
``gain_error_pct``
latch, ``tau_l_ps``        2 ps      65.13, 108.49, 42.11, 210.13         65.12, 108.52, 42.12, 210.07
=========================  ========  ===================================  ===================================

Every figure moves by under 0.6% at half the step, the settling times by
under 0.1 ns. The ``sizer`` step took 5.4 s to 8.9 s at 20 ps and 10.0 s to
15.0 s at 10 ps, the common-mode step 2.9 s to 3.6 s against 4.6 s to 6.6 s,
the DC transfer 17.8 s to 35.4 s against 31.6 s to 73.1 s, and the latch
bench's 39 decisions 19.3 s to 25.3 s against 36.2 s to 44.7 s. The latch
bench at 4 ps gave the same figures (``tau_l_ps`` 65.13 at tt and 42.09 at
ff_cold) in 23.6 s, no faster than at 2 ps, because its decisions set
ngspice's step themselves, so it keeps 2 ps. The DC transfer's points are
solved one by one, each with gmin stepping, so its time follows the number of
points. The per-finger netlist (1,162 transistors) took over 15 minutes a
corner for the 229 points of 5 mV steps, where the merged one takes about
20 s for 115 points. The old-deck test (``tests/bench_steady.test``) runs the
``sizer`` step at 20 ps on the schematics at ss_cold, in about 15 s.

Latch bench
-----------

The latch bench runs 39 transients of 5 ns a corner (26 bisection steps and 13
resolution times). At commit b634fdf one corner on the extracted latch took
47 s of one core (``taskset -c 0 signoff sim signoff/mdac4.toml latch --corner
tt``, extraction included), against about 21 s on the schematic netlist.

Since commit 83bcdc0 the bench also writes the node voltages of two decisions
(13.6 MB a corner) and a second post script reduces them to the device-voltage
figures, which takes about 2 s. Timed again at that commit, one
corner took 29.8 s at tt, 26.3 s at ss_hot, 31.3 s at ff_cold and 30.7 s at
ss_cold, and the spec check of ``taskset -c 0,1 signoff run
signoff/mdac4.toml`` ran the four corners in 67 s.

Total
-----

About 880 s of the 3,600 s allowed in the run of 259956b, which leaves about
2,700 s for the stage benches. The plan counts about 236 simulated stage
cycles a run with the faults, about 20 minutes on two cores at 10 s a cycle
(design review V3), which would bring the run to about 35 minutes. No stage
exists yet whose cycle could be timed.

Merged extraction
-----------------

Since commit d2bbbb1 sign-off simulates our own merged extraction of every
laid-out cell (``make pex``, see the extraction notes), not its own
per-finger one. ``taskset -c 0,1 make -s pex``, with the cells' folders and
netlists in ``build/pex`` removed first, took 10.1 s and 10.2 s for the three
cells at that commit. For the amplifier alone
Magic took 5.9 s on the flattened GDS, with both netlists written, and 35.1 s
on the hierarchical GDS with only the merged one (``taskset -c 1``), which is
why the script flattens first.

The two netlists of each cell at commit d2bbbb1 have the same capacitors and
nets. The per-finger one is sign-off's own, from ``signoff extract`` on a
configuration without our ``extracted`` key, as ``tests/pex.test`` makes it.

======  ==============  ==================  ============
Cell    Merged devices  Per-finger devices  Wiring (fF)
======  ==============  ==================  ============
latch   25              42                  88.47
ota     73              1,162               2,841.18
bias    29              50                  238.76
======  ==============  ==================  ============

The latch's offset from mismatch was compared once, outside CI, over the 30
fixed-seed samples of ``taskset -c 2,3 signoff sim signoff/mdac4.toml latch
--samples 30 --corner tt`` at commit d2bbbb1. The per-finger run used a scratch
copy of the configuration whose cells file has no ``extracted`` key, so that
sign-off extracted the latch finger by finger. A third run used copies of our
netlists with ``mult`` taken out.

==========================  ===============  =============  ===========
Latch netlist               Offset sigma     Offset mean    Wall time
==========================  ===============  =============  ===========
merged, mult = M            2.36 mV          0.73 mV        435 s
per finger                  2.29 mV          -0.41 mV       618 s
merged, without mult        6.48 mV          2.17 mV        426 s
==========================  ===============  =============  ===========

The times are for the nominal run and the 30 samples on two cores. The nominal
run gave the same figures on both netlists to the printed digits (offset
-0.0486 mV, 1291.2 ps at 10 mV, tau 65.13 ps). The seeds are the same, but the
two netlists list their devices differently, so a sample draws other
mismatches on each and the samples do not pair up. The 3% between the two
sigmas is well inside the 13% standard error of a sigma from 30 samples.
Without ``mult`` each merged device draws the mismatch of a single finger,
and the sigma grows by a factor of 2.7, close to the square root of the input
pair's eight fingers.

``tests/pex.test`` runs the second, per-finger extraction of every cell
through ``signoff extract`` (about 9 s) and took 14.3 s in all
(``taskset -c 0,1 tclsh tests/all.tcl pex``, commit 68e2afc). On the merged
netlists ``taskset -c 0,1 tclsh tests/all.tcl`` took 437 s (714 passed, and
the two tests of ``sizer plot`` failed because gnuplot is not installed on
that machine), with ``tests/ota_bench.test``, since removed, giving the same
figures as the per-finger netlists in the amplifier notes except the
common-mode settling at ss_cold, and
``taskset -c 0,1 signoff run signoff/mdac4.toml`` took 122 s, of which the spec
check took 115 s (commit 68e2afc, with ``build/`` already built). Both ran
while other simulations used the machine's other cores, and not from
a fresh clone as in the table above, so they only show the scale of the change
from 1,044 s and 947 s.

``taskset -c 2,3 signoff sim CONFIG ota --corner ss_cold`` on both netlists at
commit 6720622 took 363 s per finger and 33.5 s merged, extraction included.
Every figure of the bench agreed to the printed digits but one. The
common-mode step settled within 1 mV in 34.0 ns per finger and 33.0 ns merged.
The cause was not looked into. The time at which a slow tail crosses 1 mV
moves with small differences in the waveform, such as other time steps on a
circuit of another size, but that was not shown.
