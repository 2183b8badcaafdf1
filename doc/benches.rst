Benches: the settling fit, the noise integral and ``sizer bench``
=================================================================

The sizer predicts the settling time constant and the hold-phase noise of the
stage, and the sign-off rows ``tau_prediction`` and ``noise_prediction`` hold
those predictions to within 25% of ngspice. The ``sizer`` and ``ota`` benches
simulate the amplifier and its bias (doc/ota.rst). This page describes the
settling fit and the noise integral they use, the hold-phase network they
build, and the command that runs any sign-off bench while we design.

Running a bench
---------------

``sizer/bin/sizer bench NAME ?-corner CORNER? ?-netlist schematic|extracted?``
runs ``signoff sim signoff/mdac4.toml NAME --schematic --corner CORNER`` from
the top of the repository and prints each figure of the run as
``name = value``. With ``-netlist extracted`` it leaves ``--schematic`` out, so
the bench runs on the cell that sign-off extracts from ``build/gds``. The
corner is tt unless given, and it must be one of the corners of
``signoff/mdac4.limits.toml``. The command compares nothing with a
limit. It leaves out the rows that ``signoff sim`` judges and its closing
line.

The figures are read from the summary line that ``signoff sim`` prints for the
run (``latch tt: name=value, ...``), so they carry its five significant digits.
A name that the run printed more than once comes as ``LEAST..GREATEST`` and a
failed measure as ``none``, exactly as ``signoff sim`` gives them. When the run
makes more than one group (a bench with mismatch rows), each group follows a
line ``# NAME LABEL``.

The command exits with 2 for an unknown option or a missing value, and with 1
when the corner is unknown, when ``signoff`` is not on the path, when
``signoff sim`` exits non-zero (with its last lines), when it leaves figures
out of its summary (it lists at most 30) and when no figure holds a number.
Note that ``signoff sim`` also exits non-zero when a row that is not a stretch
row misses its limit, so such a run fails here too.

At commit b91b1f1 ``sizer/bin/sizer bench latch -corner tt`` printed
``tau_l_ps = 41.02`` with the trip point, the delays and the device voltages,
in the log of ``tclsh tests/all.tcl sizer_bench`` (``build/tests/sizer_bench.out``).

Reading ngspice output
----------------------

Both libraries read files that ngspice's ``wrdata`` writes with
``set wr_singlescale`` and ``set wr_vecnames`` (``benches/lib/wrdata.tcl``).
The first line names the columns, with the scale first, and every further line
is one point. A file fails when it is missing, when the header does not start
with the expected scale, when the named column is missing, when a line holds
a different number of values, when a value is not a finite decimal number
(``nan``, ``inf`` or ``1e400``), when the scale does not rise from line to
line, or when fewer than two points remain.

=============  ===========  ===================  ===================================
File           Scale        Column               Written by the deck as
=============  ===========  ===================  ===================================
``step.txt``   time         ``vout``             ``let vout = v(outp) - v(outn)``,
                                                 ``wrdata step.txt vout``
``noise.txt``  frequency    ``onoise_spectrum``  ``setplot noise1``,
                                                 ``wrdata noise.txt onoise_spectrum``
=============  ===========  ===================  ===================================

Settling time constant
----------------------

``benches/lib/settle.tcl`` fits tau to a step response. The record must start
at the step. The initial value is the first sample and the final value the
mean of the samples in the last 2% of the record. The error is
``abs(final - v(t))``, and the fit is the least-squares line of ln(error) against t
over the samples whose error lies between 10% and 0.1% of the step. tau is
minus the inverse of its slope. Rising and falling steps are fitted alike.

The final value is only right when the output has settled well before the
end, so the error must reach 0.1% of the step by the middle of the record.
For a single pole that asks for a record of at least 13.8 tau. A record that
stops while the output still moves reads a final value that moves with it,
and its error then falls to 0.1% only in the last samples. The fit also fails
on a step of zero, on fewer than five samples in the window and on an error
that grows across the window.

The deck of the ``sizer`` bench must therefore write a hold phase longer than
the 20 ns of the settling row, at least 35 ns for a tau of 2.5 ns.

Integrated noise
----------------

``benches/lib/noise.tcl`` integrates the output noise density. ngspice's
``onoise_spectrum`` is in V/sqrt(Hz) (``set sqrnoise``, which gives V²/Hz, is
never set in our decks). The power density is integrated with the trapezoid
rule on the points as given, and the result is the square root. The sign-off
band is 1 kHz to 10 GHz, and the deck sets the points with ``dec N``. The
trapezoid on a linear frequency axis reads high where the density falls, by
0.1% of the rms in the kT/C test below at 20 points a decade. The integral fails on a density
that is negative or nan, on a frequency that does not rise and on fewer than
two points.

The hold-phase benches
----------------------

``benches/sizer_step.tcl`` and ``benches/ota.tcl`` are sign-off benches of the
``command`` kind, so each writes its own decks for the corner it is run at,
with the capacitors that the sizer gives for that corner. They read the
columns ``tau_s``, ``noise_hold_v``, ``settle_time_s``, ``G_tau``, ``C_s_F``, ``C_f_F``,
``C_k_F``, ``C_L_F`` and ``vsum_V`` of ``build/sizer/predictions.tsv``, which
``sizer size -out build/sizer`` writes (``make build/sizer/predictions.tsv``).
The decks and their reading are in ``benches/lib/hold.tcl``. Both benches
name ``ota`` and ``bias`` as their cells in ``signoff/cells.toml``, so the
netlist that sign-off hands them holds both, extracted from their layouts or,
with ``--schematic``, from their schematics. A bench stops with an error when
that netlist lacks either cell.

The ``sizer`` bench holds the amplifier (``ota``, inputs on the summing
nodes) and its bias in the hold-phase network of bench capacitors: C_s from a
step source to each summing node, C_f from each output back to its summing
node, C_k on the summing nodes and C_L on the outputs. Bench switches hold the
summing nodes at VSUM until 10 ns, PH1 falls at 10 ns, PH2 rises at 11 ns,
and the bottom plates step by 0.07 V a side over 100 ps, so each output moves
by the largest residue, 0.28 V. The record runs to 91 ns, a stretched hold
against which the settling is taken. The step starts from the steady state
(below). It prints:

=========================  ====================================================
Figure                     Meaning
=========================  ====================================================
``tau_ps``                 tau fitted to the differential step, in ps
``tau_error_pct``          100 (predicted - simulated) / simulated for tau
``settle_ns``              time from the start of hold until the output stays
                           within 0.1% of R (0.8 mV differential) of its value
                           at 91 ns
``settle_predicted_ns``    the sizer's settling time with slewing
``cm_start_mv``            the outputs' common mode less VCM at 11 ns, just
                           before the step
``cm_end_mv``              the same at 91 ns
``fold_min_v``, ``_max``   extremes of the folding node during the step
``gcp_*``, ``gnp_*``       extremes of the PMOS and NMOS cascode gates (the
                           boosters' outputs) during the step
``noise_hold_uv``          .noise at the output in hold, 1 kHz to 10 GHz,
                           divided by G = 4, in uV rms at the input
``noise_error_pct``        100 (predicted - simulated) / simulated for the noise
=========================  ====================================================

For .noise the summing nodes reach DC through 100 Gohm to VSUM (design review
R7). The switched-capacitor feedback node's off switches leak nanoamperes,
which no 100 Gohm path can hold, so a 1 GH inductor ties it at DC to VBNC plus
the output common mode less VCM, where its capacitors would hold it without
the clocks' coupling. Above 1 kHz that path is open and adds no noise. The
noise figures are left out, with the reason in the log, unless the outputs sit
within 10 mV of VCM and the summing nodes within 10 mV of VSUM, so their rows
then fail.

The ``ota`` bench drives the amplifier's inputs directly. A servo through
1 GH sets the differential input that holds the output at a target. A DC
sweep of the target from -0.57 V to +0.57 V in 10 mV steps gives the DC
transfer, from which the bench prints the effective-gain error of each
segment (``gain_error_low_pct``, ``gain_error_centre_pct``,
``gain_error_high_pct``), the worst of them (``gain_error_pct``) and the
effective gain of the worst (``gain_effective``), with the sizer's G_tau at
the corner (Effective gain, below). The servo's gain is 10, because a gain
of 1000 magnified the solver's last digits of the output into steps of
7.6 uV on the input. At -0.56 V, 0 and +0.56 V an AC run at 10 Hz, where the
servo is open, gives the incremental DC gain (``gain_low``, ``gain_mid``,
``gain_high``, and the lesser at the ends, ``gain_ends``). The operating
point gives ``current_ma`` (amplifier and bias from VDD) and ``cm_offset_mv``
(output common mode less VCM). The loop of the hold-phase network is broken
at the amplifier's inputs, where a test source drives them while the summing
nodes keep their capacitors: the loop gain is minus the signal that returns,
which gives ``crossing_mhz``, ``phase_margin_deg`` and ``loop_gain_1k``.
Last, from the steady state, a 0.3 V step at 1 ns through 1 pF onto each
output moves the common mode by about 100 mV, and the bench prints the move
(``common_step_mv``), the time from the kick until the common mode stays
within 1 mV of where it stood (``common_settle_ns``), and ``cm_start_mv`` and
``cm_end_mv`` at 1 ns and at 41 ns.

Six of these figures are held at every corner by rows of the project's own in
``signoff/mdac4.toml``, on the extracted amplifier and bias:

=====================  =======================  ===========================
Row                    Figure                   Limit
=====================  =======================  ===========================
``ota_gain_error``     ``gain_error_pct``       -0.4% to 0.4%
``ota_gain_swing``     ``gain_ends``            at least 2900
``ota_phase_margin``   ``phase_margin_deg``     at least 60 degrees
``ota_current``        ``current_ma``           at most 1.7 mA
``ota_common_mode``    ``cm_offset_mv``         -10 mV to 10 mV
``ota_common_step``    ``common_settle_ns``     at most 19 ns
=====================  =======================  ===========================

Steady state
~~~~~~~~~~~~

The switched-capacitor common-mode feedback has no DC path, and the
amplifier's common-mode gain is a few hundred, so a transient that starts
from an .ic on CMFB, or from a value held a fraction of a millivolt off,
leaves the outputs about 0.1 V from VCM through the whole run (design review
U2 and U5). The first amplifier's step, started from ``.ic v(cmfb)=0.55``,
settled at ss_cold in 35.3 ns on its schematic, and from the steady state in
16.79 ns (``signoff sim signoff/mdac4.toml sizer --schematic --corner
ss_cold`` before and after commit 675e0b5).

Every transient that holds the amplifier therefore starts with DC runs of
its own circuit at time zero that find the CMFB voltage at which the outputs'
common mode equals VCM. A servo on CMFB
(``ECS cmfb 0 vol='v(vbnc) + G * ((v(outp) + v(outm)) / 2 - v(vcm))'``) of
gain 1 and then of gain 10 gives two points, and the secant through the last
two points gives the next value, which a bench switch (1 kohm on, 1e15 ohm
off) holds in the next DC run. Once the common mode is within 0.1 mV of VCM
that value is used, and after five held values the bench fails. One held
value has been enough at every corner so far. A servo of gain 100 in one DC
run did not converge at ff_cold on the merged netlist, and one of 1000 did
not at ss_cold on the schematic. The transient then holds CMFB at the value
through the same switch, which opens before the first step: at 10.5 ns in
the ``sizer`` bench, between PH1's fall and PH2's rise, and at 0.5 ns in the
common-mode step. A transient whose outputs' common mode starts more than
10 mV from VCM is void: the bench stops with ``the step is void`` and its
rows fail. The procedures are ``hold::steady``, ``hold::held`` and ``hold::start`` in ``benches/lib/hold.tcl``.

Effective gain
~~~~~~~~~~~~~~

The residue bench fits a line through each segment of the residue, so the
amplifier's finite gain counts through its effective gain over a segment
rather than its incremental gain at one output. ``benches/lib/transfer.tcl``
reduces the amplifier's DC transfer to that figure. The transfer is a list of
points {V_od V_id}, the differential output and the differential input that
holds it, with V_od rising from a servo sweep. With the stage's G_tau at the
corner, the ideal output of a point is V_od + G_tau V_id. Over each segment
the least-squares line of V_od against the ideal output is fitted, and its
slope error is 100 (slope - 1) %, negative for a finite gain. The effective
gain A_eff is the gain that gives that slope in V_o = V_ideal / (1 +
G_tau/A_eff), which is G_tau slope / (1 - slope).

=========  ==============  =====================================================
Segment    V_od            Reaches
=========  ==============  =====================================================
low        -0.56 to 0.36   10 mV inside the inner threshold at 0.36 V, and out
                           to the end-segment input's residue at -0.56 V
centre     -0.36 to 0.36   10 mV inside both inner thresholds
high       -0.36 to 0.56   the mirror of the low segment
=========  ==============  =====================================================

A point within 1 uV of a segment's end belongs to it. ``gain_error_pct`` is
the worst slope error of the three by magnitude, with its sign, and
``transfer::reduce`` also returns the error of each segment and the name and
slope of the worst. ``transfer::effective_gain`` turns that slope into A_eff
and fails for a slope at or above 1 (gain at or above ideal) or at or below 0.
The reduction fails when the sweep does not reach within 1 mV of -0.56 V and
+0.56 V, when a segment holds fewer than five points, when V_od does not rise,
on a value that is not a finite number and on a G_tau that is not a number
above 1. ``transfer::load`` reads the points from a ``wrdata`` file by column
name (V_od may be the scale) and fails as that reader does. The ``ota`` bench
prints these figures beside its incremental gains (doc/ota.rst has them at
every corner).

For a hand case take 1/a(V) = (1/A0)(1 + V²/Vk²), so V_id = (V + V³/(3
Vk²))/A0. Over a segment of centre m and half-width h the least-squares slope
b of V_id against V_od is (1/A0)(1 + (m² + h²/5)/Vk²). The fitted slope is
then 1/(1 + G_tau b) and A_eff is 1/b, both up to the curve's own share of
about 1e-5. With A0 = 3000, Vk = 0.4 V and G_tau = 6 the incremental gain at
0.56 V is 1014, and:

=========  ======  ======  =======  =======  ===========
Segment    m (V)   h (V)   A0 b     A_eff    Slope error
=========  ======  ======  =======  =======  ===========
centre     0       0.36    1.162    2581.8   -0.2319%
low, high  -+0.1   0.46    1.327    2260.7   -0.2647%
=========  ======  ======  =======  =======  ===========

The effective gain is more than twice the incremental gain at the end of the
swing. The test holds the reduction of this curve on a 0.1 mV grid to the
table within 2e-4 (``tclsh tests/all.tcl transfer`` at commit 98c2835).

Tests
-----

The tests are ``tests/settle.test``, ``tests/noise.test``,
``tests/bench_hold.test``, ``tests/transfer.test`` and
``tests/sizer_bench.test``. The hand cases are
worked out in their comments.

- Settling: 0.5 V (1 - exp(-t/1 ns)), 1 kohm and 1 pF, every 0.1 ns to 20 ns
  (``tests/cases/settle_rc_1ns.txt``) fits to 1 ns within 0.5%. The window
  holds five samples every 0.9 tau and four every 1.2 tau, which must fail.
  The error reaches 0.1% at 6.91 tau, so a record of 13.5 tau fails and one of
  14.2 tau passes. A record that ends 1% short of its final value fails.
- Noise: a flat 10 nV/sqrt(Hz) at each decade from 1 kHz to 10 GHz
  (``tests/cases/noise_flat_10nv.txt``) gives sqrt(1e-16 (1e10 - 1e3)) =
  1.0000 mV. A density falling from 20 nV/sqrt(Hz) at 1 kHz to none at 1 MHz
  and the same spectrum rising both give 14.135 uV.
- kT/C: with R = 1 kohm, C = 1 pF and 300.15 K, sqrt(kT/C) is 64.374 uV. The
  pole is at 159.15 MHz and 1.0131% of the power lies above 10 GHz, so the
  band holds 64.047 uV, and the test allows 2%.
- Hold-phase benches: an exponential step of 0.56 V with tau 1 ns from 11 ns
  gives ``tau_ps = 1000.00`` and ``settle_ns = 6.550`` (1 ns ln(0.56 / 0.8 mV)),
  and a prediction 10% above reads +10.00%. A flat 40 nV/sqrt(Hz) at the
  output is 1 mV at the input. Outputs 9.9 mV from VCM keep the noise figure
  and 10.1 mV void it. The margin is the returned phase in 0 to 360 degrees
  (82.5 degrees from 82.5, -277.5 and 442.5), and the predictions file is
  refused without a column, with a garbled number or without the corner. A
  common-mode record that jumps by 0.1 V at 1 ns and decays with 2 ns settles
  within 1 mV 9.21 ns after the kick (to the record's 20 ps), and one that
  has not settled or has no sample before the kick fails.
- Steady state: the secant through a common mode 10 mV above VCM at
  0.600 V and 290 mV below at 0.601 V gives 0.6000333 V in both orders, and
  two points of one common mode fail. With made-up DC runs, a linear
  common mode is at VCM after one held value, a bent one within a few, and
  one that jumps over VCM fails after five. A step that starts 9.9 mV from VCM
  stands, and 10.1 mV on either side is void, as is one whose start is
  missing or not a number. The step deck's bottom plates and PH2 move over
  100 ps from 11 ns, PH1 falls at 10 ns and CMFB is let go at 10.5 ns with
  no .ic. ``tests/bench_steady.test`` applies ``tests/faults/step_ic.patch``
  (a deliberate test bug that brings back ``.ic v(cmfb)=0.55``) to a copy of
  the bench library and runs that step on the schematics at ss_cold, where
  it must be void: its outputs started 264.1 mV from VCM at commit 675e0b5.
- Effective gain: the hand case above. The same curve with A0 = 1977.6 and
  1987.5 reads -0.401% and -0.399% at the end segments. A square term in the
  curve makes the high end the worst and its mirror the low end, and a gain
  that rises toward the ends makes the centre the worst. A V_id of the
  opposite sign reads a positive error, which is picked over a smaller
  negative one and has no effective gain. A linear gain of 1500 read from
  ``tests/cases/transfer_a1500.txt`` gives A_eff = 1500.00. Four points in a
  segment, a sweep that ends 1.1 mV short of 0.56 V (0.9 mV passes) and a
  G_tau of 1 fail.
- ``sizer bench``: a stand-in ``signoff`` (``tests/cases/signoff_stub``) is
  put first on the path for the figures, a failing run, a run with no figure,
  a cut summary, a bad corner, a netlist other than schematic or extracted
  and the usage errors, and the real latch bench runs once at tt.

Two tests simulate with ngspice through ``sizer/spice.tcl``. At commit
b91b1f1 ``taskset -c 4,5 tclsh tests/all.tcl`` printed these results into
``build/tests/settle.out`` and ``build/tests/noise.out``:

==========================================  ==========  ==========
Simulation                                  Expected    ngspice
==========================================  ==========  ==========
RC step, 2 kohm and 1 pF a side, 1 V fall   2.0000 ns   2.0000 ns
kT/C, 1 kohm into 1 pF, 1 kHz to 10 GHz     64.047 uV   64.116 uV
==========================================  ==========  ==========

The hold-phase benches' figures at every corner are in doc/ota.rst.
