Design review
=============

The stage plan was read before any design work by reviewers who had only the
requirements and the plan, and later by a second reading of the plan against
the specification. Each finding below came with a concrete failing case. A
finding that a part not built yet must cover names that part, and its rule
stands in the reason of the matching row of ``signoff/pending`` until the part
lands.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Halving the input pair's width at the same tail current also halves
       C_i. At N* G_tau drops from about 11 to 8.5 while g_m falls only
       12%, so tau improves from 2.4 ns to 2.0 ns and settling passes.
     - a required fault is not caught
     - The half-width fault is planted as written and listed as a miss with
       the sizer's figures if it passes. A half-N fault (width and tail
       current halved, tau near 3.6 ns) is added beside it.
     - ``sizer predict`` prints both cases (doc/sizer.rst). For the
       NMOS-input unit at the drawn N the half-width pair settles to 0.0013%
       at ss_hot and the half-N pair to 0.118% (commit 5155688). Both
       ``[[fault]]`` entries wait for the amplifier
       (``unbuilt:fault:half_input_pair``)
   * - R2
     - 4 um2 input devices give 3.9 mV a pair and 7.7 mV after the
       divide-by-two network. The 3-sigma of the worst of eight latches is
       5.6 sigma, so the row reads 43 mV to 46 mV against 40 mV.
     - blocks a binding row
     - Input devices of at least 12 um2, network capacitors at least four
       times the latch input, a PMOS latch pair under 2 mV, 6.5 mV a latch.
     - the latch's input pair is 24 um by 0.5 um (12 um2), and
       doc/latch.rst gives the offset share of each pair. The rest waits for
       the ``mc`` bench and a sizer test of the 5.6 factor.
   * - R3
     - With no settling constraint the least-current unit sits at the bottom
       of the density grid. At ss_hot tau at N* reaches about 10 ns and the
       error at 20 ns about 10% of R.
     - breaks the sizer and settling
     - Settling (tau at most 2.6 ns with 15% margin at every corner) is a
       constraint of the unit choice.
     - ``slow_least_current_rejected`` in tests/sizer_size.test, in both
       orders of the candidates
   * - R4
     - A sweep of N* and one step either side can only read -1, 0 or +1, and
       the tau curve is flat near N*. G_tau without C_i puts N* four steps
       high and still passes.
     - the sizer's validation cannot fail
     - Sweep N*·2^(k/2) for k from -3 to 3, fit a parabola in ln N, void the
       figure when the least tau is at an end.
     - the ``gtau_without_ci`` fault entry, caught by the hand-calculated
       G_tau test. The ``nsweep`` bench is not built yet
       (``mdac4:spec:optimum_n``)
   * - R5
     - The frozen charge is on the whole summing node, so the sampling noise
       is (G_tau/G) kT/C_s a side, 165 uV rather than 100 uV at 85 C. A bench
       integrating noise on C_s alone reads about 50 uV low.
     - halves the noise margin and hides it
     - Sizer and bench use kT C_sum/C_s², the bench scales summing-node noise
       by C_sum/C_s, and a trnoise transient repeats the figure.
     - ``noise_sampling_hand`` in tests/sizer_model.test. The ``noise``
       bench is not built yet (``mdac4:spec:noise``)
   * - R6
     - Fit points 10 mV from the end thresholds take the next code when a
       latch is 12 mV off, and gain_error then reads near -200%.
     - false failures of three rows
     - D1 to D8 are read at every point, and a wrong code voids the figure
       with a message.
     - not built yet: the ``residue`` bench with a planted wrong-code point
   * - R7
     - In hold the summing nodes and the CMFB node reach DC only through off
       switches, so the .noise operating point is open loop and the outputs
       rail.
     - noise rows cannot run
     - Bench-only 100 Gohm paths on labelled nets, and the figure is void
       unless outputs sit within 10 mV of VCM and summing nodes within 10 mV
       of VSUM.
     - not built yet: the ``noise`` bench with a case that removes the paths
   * - R8
     - About 4,000 stage cycles with the faults against about 1 s a cycle of
       CI time on two cores.
     - CI cannot finish
     - ``mc`` simulates only what mismatch moves, transients start with .ic
       on the CMFB node, thresholds are bisected on the ``subadc`` cell, and
       doc/ci_budget.rst keeps the count.
     - doc/ci_budget.rst, measured with taskset -c 0,1 at each new bench
   * - R9
     - Bisecting eight thresholds one latch at a time costs about 10,500
       core-seconds over 30 samples.
     - CI cannot finish
     - Eight extracted ``slice`` cells with their own inputs, bisected
       together, and ladder taps from one operating point.
     - not built yet: the ``mc`` bench (``unbuilt:cell:slice``)
   * - R10
     - Taking delta_j against C_f/2 keeps a ratio term that the residue bench
       does not see at segment centres, so ``mc`` and ``residue`` disagree at
       the end segments.
     - false failure of segment_offset
     - One definition, -sum(n_j (delta_j - mean delta))/8, in both benches,
       with the ratio part printed apart.
     - not built yet: ``mc`` and ``residue`` on one sample, in the study
   * - R11
     - A 5 um plus 5 um gate passing 0.65 V at ss, -40 C, 1.3 V is 24 kohm,
       so 1.5% of the previous residue is left on C_f after 24 ns, at a
       crossing CI does not run.
     - a binding-row miss passes CI
     - The crossings study runs that corner first with the reset checked,
       and the residue bench alternates the sign of consecutive residues.
     - not built yet: the crossings study (``unbuilt:study:crossings``)
   * - R12
     - A fit over ±0.22 V of residue reads 0.38% on an amplifier whose
       whole segment is 0.65% off.
     - a binding-row miss passes CI
     - Outer fit points 10 mV inside the thresholds at the corners, with the
       wrong-code void kept.
     - not built yet: the ``residue`` bench
   * - R13
     - Nine conversions give no offset for the end segments. One C_j 5% high
       reads -0.42% of R on three segments and -0.61% on nine.
     - a binding-row miss passes
     - 15 conversions, nine centres and six slope points.
     - not built yet: the ``residue`` bench

Second reading of the plan
--------------------------

Neither case was simulated for this table. Both hold for the plan as written.
Case S1 was then worked through the sizer's model, as the table says.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The 0.5 pF test load is far below what a following stage of the same
       kind presents. Its array is 8 x 120 fF a side and its eight slices
       add about 1.6 pF, so the load is near 2.5 pF. C_L,total then rises
       from 1.3 pF to 3.3 pF, tau at 6 mS and G_tau of 11 from 2.4 ns to
       6 ns, and the error at 20 ns to about 2% of R. Every row still passes
       with 0.5 pF.
     - a binding-row miss passes CI
     - The benches load each output with the simulated input capacitance of
       a following stage (array and eight slices), the amplifier is sized
       for that load, and the slice networks are made small enough to keep
       the current row.
     - the sizer's load follows the stage (eight C_j at the corner plus
       0.6 pF of slices and wiring). With it no PMOS-input unit settles
       within 1.6 mA (best tau 2.79 ns at ss_hot), and the NMOS-input unit
       drawn by ``sizer size`` reaches 1.46 ns at ss_hot with N = 57.1 at
       1.6 mA (commit 5155688, doc/sizer.rst). The benches with a simulated
       following stage are not built yet (``mdac4:spec:settling``)
   * - S2
     - A latch 40 mV off lets an input lie 140 mV from its segment centre,
       so the residue reaches ±0.56 V and one output 0.93 V. At 1.3 V that
       leaves 0.37 V for the PMOS source and cascode. The residue bench
       stops at ±0.36 V and the settling bench at ±0.4 V, so an amplifier
       whose PMOS stack needs 0.40 V passes every row and then misses gain
       error with a latch inside its allowed offset.
     - a binding-row miss passes CI
     - The residue and settling benches add end-segment inputs of ±0.94 V,
       which give residues of ±0.56 V without forcing a latch, and the DC
       gain of 69 dB is required over that range.
     - the sizer holds the DC gain at both ends of ±0.28 V a side at every
       corner (``gain_over_swing_hand`` in tests/sizer_model.test), which
       asks boosters of loop gain 100 of the drawn unit. The ``residue`` and
       ``settling`` benches are not built yet (``mdac4:spec:gain_error``,
       ``mdac4:spec:settling``)

Review of the amplifier change
------------------------------

With the input of a following stage as load (S1) no PMOS-input unit settled,
so the plan moved to an nfet_01v8_lvt pair at VSUM, a load that follows C_j
and the N of least tau within the current budget. That change was read once
more, hunting faults at limits, errors and mode changes.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - In track the amplifier runs open loop against the output reset
       switches, so its offset (about 1.7 mV at 1 sigma) times g_m R_on (46
       at ss_hot) puts about 0.23 V on C_f's output plate for a 3-sigma
       part, and every residue carries it. CI's corners carry no mismatch.
     - breaks gain error and the residue range
     - C_f is disconnected from the output in track and its output plate
       held at VCM by its own switch. The outputs are shorted together while
       the CMFB holds their common mode.
     - the output short in track is in ``xschem/ota.sch`` (MSON/MSOP,
       doc/ota.rst). The C_f switches belong to the array, and the
       ``residue`` bench's end-segment conversions with a 5 mV source in
       series with one amplifier input are not built yet
       (``unbuilt:cell:capdac``, ``mdac4:spec:gain_error``)
   * - T2
     - The summing node jumps by V_o/G_tau at the start of hold, so the
       pair's current moves by more than the folding branch carries. The
       cascode cuts off, the output slews at I_F/C_L,total and the booster
       runs to a rail. A following stage's bottom plates throw about 0.3 pC
       back onto the output.
     - breaks settling at cold and on end-segment codes
     - The sizer's settling check includes slewing, with I_F among its
       choices. The folding nodes and booster outputs are clamped, each C_j's
       bottom plates are shorted after hold, and the settling bench loads the
       outputs with a following ``capdac``.
     - the slewing time in ``sizer size`` and the hand case
       ``slewing_hand`` in tests/sizer_model.test (2.8 ns of slewing,
       19.202 ns in all). The clamps are in ``xschem/ota.sch``, and the
       ``sizer`` bench prints the folding node and booster outputs during the
       largest step, which stay off the rails at every corner (doc/ota.rst).
       The shorting switches and the ``settling`` bench with a following
       array are not built yet (``unbuilt:cell:capdac``,
       ``mdac4:spec:settling``)
   * - T3
     - With C_L held at 2.5 pF, 165 fF units beat 120 fF units, and the order
       reverses when the load follows C_j. A C_k of 15 fF is below the
       junctions of the summing switches alone.
     - breaks the unit choice and its margin
     - C_L is eight C_j at the corner plus 0.6 pF of slices and wiring,
       C_k comes from the reset switches that the sizer sizes plus the
       top-plate wiring, and with no unit keeping the margin the sizer stops
       with an error.
     - ``load_follows_cj_choice`` in tests/sizer_size.test and
       ``load_follows_cj_tables`` in tests/sizer_mdac4.test, in both orders,
       and the hand cases ``load_follows_cj``, ``switch_hand`` and
       ``amplifier_hand`` in tests/sizer_model.test. The ``load`` bench that
       will replace the 0.6 pF is not built yet (``unbuilt:cell:capdac``)
   * - T4
     - VSUM follows the pair's V_GS, so a PMOS or transmission-gate reset
       switch loses its overdrive at some crossings, and a summing node can
       be left millivolts off VSUM after a full-scale input change.
     - breaks gain and settling after a large input change
     - NMOS reset switches with the gate boosted to VDD + VSUM, sized at the
       weakest crossing.
     - the reset switch in ``sizer size``, sized at the widest of the
       corners (``switch_width_hand`` in both orders). The switch cell, the
       ``residue`` bench with a full-scale change and the crossings study are
       not built yet (``unbuilt:cell:capdac``, ``unbuilt:study:crossings``)
   * - T5
     - Clocked at 20 MS/s, clock coupling on the extracted cell moves the
       output common mode outside ±10 mV at every corner, and ss_cold's step
       misses 19 ns.
     - rows pass unclocked
     - Rows name their conditions.
     - no clocked bench yet

Review of the booster change
----------------------------

The first amplifier (commit 525d4bb, doc/ota.rst) missed its gain at the ends
of the swing and its settling, and its fitted tau was three to ten times the
sizer's. A study on its schematic found the two causes (U1, U2), and the plan
moved to small PMOS cascodes with symmetrical-OTA boosters that the sizer
sizes, the effective gain over a segment, a step model fitted as the bench
fits, and a start from the steady state. The changed plan was then read once
more, hunting faults in the change (U3 to U7).

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - Each five-transistor booster of a PMOS cascode drives about 0.7 pF
       of gate and 0.3 pF of MIM, so its doublet lies below the loop's
       crossing and the step's tail is 4 ns to 15 ns. At ss, -40 C, 1.3 V
       its pair has no headroom and the gain at VCM is 377.
     - breaks settling, gain error and the tau agreement
     - Small, dense PMOS cascodes and symmetrical-OTA boosters sized by
       the sizer, with each booster's loop in its model.
     - The ``ota`` bench's rows ``ota_gain_error``, ``ota_gain_swing``,
       ``ota_phase_margin``, ``ota_current``, ``ota_common_mode`` and
       ``ota_common_step`` in ``signoff/mdac4.toml``, and the ``sizer``
       bench's rows, hold the amplifier at every corner. The first
       amplifier's figures from the steady state are in doc/ota.rst. The
       sizer designs the boosters since issue 17 (doc/boosters.rst); the
       second amplifier is not built yet (``mdac4:spec:ota_*``,
       ``mdac4:spec:tau_prediction``)
   * - U2
     - ``.ic v(cmfb)=0.55`` leaves charge on the feedback capacitors, so
       the outputs sit 0.10 V to 0.15 V above VCM through the hold and the
       top cascode is in triode at ss_cold. From the steady state the first
       amplifier settles at ss_cold in 16.8 ns, not 35 ns.
     - false settling, gain and tau figures
     - Every transient starts from the steady state (U5).
     - ``old_deck_void`` in tests/bench_steady.test runs the old deck
       (the patch ``tests/faults/step_ic.patch`` on a copy of the bench
       library) on the schematics at ss_cold: its outputs start 264 mV
       from VCM and the step is void
   * - U3
     - The booster pair's V_DS is the folding source's V_SD plus its V_GS
       less the mirror diode's V_SG, about 0.03 V at fs, -40 C, 1.3 V, so
       the gain falls towards a few hundred where CI's corners do not look.
     - breaks gain error and settling at the fs crossings
     - The sizer checks the pair's V_DS at every corner and at the sf and fs
       crossings, and folds the pair into PMOS sources where it is short.
     - The sizer checks every booster's pair, tail and output range at
       the four corners and at sf_cold and fs_cold (1.3 V, -40 C), from
       tables that ``sizer tables`` builds at those crossings
       (doc/boosters.rst). Hand cases ``booster_hand``,
       ``booster_pair_short`` (15 mV of room, then 10 mV short) and
       ``booster_frame`` in tests/sizer_booster.test. In the run at d76f044
       the pair that is short is the PMOS cascodes' at sf_cold, not fs
       (36.9 mV short with its mirror at gm/ID 10), and the sizer's choice
       keeps 5.5 mV there. The folded pair is not a kind of the sizer's.
       The simulated crossings study is issue 18's
       (``unbuilt:study:crossings``)
   * - U4
     - Inside the booster's loop the folding node follows the gate, so the
       loop has two integrating nodes, and with the folding pole at 3/tau
       every booster the window allows has a damping ratio of 0.24 or less.
     - breaks settling, stability and the tau agreement
     - The booster modelled inside its loop with the mirror poles, 60
       degrees in both loops, a capacitor at the booster output allowed,
       and the folding pole near 7/tau.
     - The sizer models each booster inside its loop (``sizer/loop.tcl``
       on ``sizer/network.tcl``, with the mirror poles), keeps 60 degrees in
       the main loop and each booster's loop at every corner, allows a
       capacitor ``cc`` at the booster output, and predicts the step with
       the same fit as the ``sizer`` bench (doc/boosters.rst). The main
       loop's simulated margin is the row ``ota_phase_margin``; the booster
       loops' simulated margins in the ``ota`` bench are issue 18's, and
       the step model's agreement with the bench is the row
       ``tau_prediction`` (``mdac4:spec:tau_prediction``)
   * - U5
     - The common-mode gain is 230 to 480, so a feedback node held 0.3 mV
       off puts the outputs 0.1 V away again, and an end-segment conversion
       at ss_hot would start above the output's ceiling.
     - false settling and gain readings at 1.3 V
     - DC runs with a servo and then a held CMFB find the value at which
       the outputs' common mode is within 0.1 mV of VCM, a bench switch
       holds CMFB there until the first step, and a transient that starts
       more than 10 mV off is void.
     - ``hold::steady`` and ``hold::start`` in both transients (the
       ``sizer`` step and the ``ota`` bench's common-mode step), with
       ``secant_hand``, ``steady_linear``, ``steady_stuck`` (no value within
       0.1 mV after five fails), ``start_limit`` (9.9 mV stands, 10.1 mV
       either side is void) and ``step_deck_hold`` in
       tests/bench_hold.test
   * - U6
     - Boosters sized for the drawn N are loaded by 1.8 to 14 times their
       design capacitance across a sweep of N, so the least tau falls at
       k = -3 and the figure is void at every corner.
     - the N* criterion is never decided
     - The boosters are re-sized at every sweep point, and the prediction
       uses the same boosters.
     - The sizer's boosters scale with N, so a unit drawn at another N
       keeps their placement and A_b, and their tail follows tau at the N
       drawn. The ``nsweep`` bench is not built yet
       (``mdac4:spec:optimum_n``)
   * - U7
     - With the boosters inside the 1.6 mA a unit at 2.20 ns moves to
       2.27 ns, just over the margin, so the sizer writes nothing and
       sign-off measures a design that it never chose. The current lines
       also summed to 2.00 mA before IBIAS and the references' charge.
     - breaks the tool's use and the current row
     - The sizer writes the best unit, prints each missed check and exits
       with a status of its own that the build goes past. The boosters sit
       inside the 1.6 mA and every current line is measured.
     - ``sizer size`` writes the best unit by its worst margin against
       the specification's rows, prints each missed check with its figure
       and exits 3, which ``make`` reports and goes past; the boosters'
       current is inside the 1.6 mA (doc/boosters.rst, When no unit
       passes; tests in tests/sizer_size.test). The amplifier and bias are
       held to 1.7 mA by the row ``ota_current``; the ``current`` bench is
       not built yet (``mdac4:spec:current``)

Review of the merged extraction
-------------------------------

CI's time now rests on our own extraction with parallel devices merged, which
sign-off simulates in place of its per-finger one (doc/extraction.rst). A
review of that change hunted cases where the merged netlist answers
differently.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Magic gives a merged device one finger's ad, as, pd and ps, so a
       node's junction comes out 33% low or 50% high, and neither LVS nor
       the capacitor list shows it.
     - settling, noise and latch resolution read wrong
     - Each merged device gets the sum over its fingers divided by its
       count, and the kit's mult equal to the count for its mismatch term.
     - ``junctions_CELL`` and ``capacitors_CELL`` in tests/pex.test hold
       every node and the capacitor list of the three cells to sign-off's
       per-finger netlist, and ``settling_merged_per_finger`` in
       tests/after/pex_settling.test holds the amplifier's settling at
       ss_hot within 1% (24.550 ns on both at commit 9a6bb63). The latch's
       offset sigma over 30 samples was 2.36 mV merged and 2.29 mV per
       finger (doc/ci_budget.rst)
   * - V2
     - ``merge aggressive`` joins unequal widths on the same nets into one
       narrow device with a fractional count, which LVS refuses.
     - red CI on an extraction artifact
     - ``ext2spice merge conservative``.
     - LVS of every cell's merged netlist in sign-off, and the hand case of
       unequal widths in tests/pex.test
   * - V3
     - Counted from the bench definitions a corner takes about 236 stage
       cycles with the faults, not 170, 39 minutes on two cores at 20 s a
       cycle.
     - threatens the 60-minute limit
     - Recount, time one merged stage cycle, and keep the per-finger
       comparison in the budget.
     - doc/ci_budget.rst. No stage cycle exists yet to be timed
