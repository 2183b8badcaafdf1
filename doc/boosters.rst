Sizer: boosters, effective gain and the hold-phase loop
=======================================================

The first amplifier's boosters were sized by hand, and they set both its
gain and its settling (doc/ota.rst). Since issue 17 the sizer designs each
booster as part of the unit, takes the gain check from the unit's DC
transfer, and predicts the step that the ``sizer`` bench measures from a
small linear network of the hold-phase loop (architecture, Sizer: Model).
This page gives the equations and their checks; doc/sizer.rst gives the
rest of the sizer and the figures of the stage.

Boosters
--------

A ``booster`` line of the stage file boosts one cascode (``pcas`` or
``ncas``). It names the kind, the placement, a capacitor ``cc`` at its output
(F a unit) and each part's device, gm/ID and L:

.. code-block:: none

   booster pcas symmetrical placement 1.1 cc 0 \
       pair {nfet_01v8_lvt gm_id 16 length 0.5} mirror {pfet_01v8_lvt gm_id 10 length 0.5} \
       turn {nfet_01v8_lvt gm_id 12 length 0.25} tail {nfet_01v8_lvt gm_id 12 length 1}

A symmetrical booster is a pair on 1:1 mirrors of the other polarity and a
mirror of the pair's polarity that turns one side to the output. A simple
booster is a pair on a mirror load. The pair senses the node under its
cascode against a reference at the same level (VDD - V_DS,psrc for a PMOS
cascode, V_DS,sink for an NMOS one), and its tail is of the pair's
polarity. A mirror or turning mirror of the wrong polarity is refused.

The parts' widths are set at the design corner by their gm/ID at the bias
found there, and at every other corner the same densities are looked up at
that corner's bias. The bias is found in three passes, because each V_DS
and V_SB follows the V_GS of the pass before. In the frame of an NMOS pair
(a PMOS pair's levels are measured down from VDD):

.. code-block:: none

   source    = V_sensed - V_GS,pair           (the pair's V_SB and the tail's V_DS)
   drains    = VDD - V_SG,mirror
   V_DS,pair = drains - source
   gate      = V_sensed - V_SG,pcas           (PMOS cascode; V_sensed + V_GS,ncas for NMOS)

Three margins must stay at or above zero at every corner, each counting the
stage's headroom (25 mV): the pair (V_DS,pair - V_dsat,pair), the tail
(source - V_dsat,tail), and the output range. The range runs from the
turning mirror's V_dsat (a simple booster: the pair's source plus its
V_dsat) to VDD less the mirror's V_dsat, and it must hold the cascode's
gate with the outputs at VCM and at both ends of the swing.

Per ampere of tail current, the booster's g_m is half the tail's current
times the pair's gm/ID, and its DC gain is

.. code-block:: none

   A_b = g_m,pair / (g_ds,mirror output + g_ds,turning output)

which multiplies the cascode's g_m + g_mb in the output resistance
(doc/sizer.rst, The unit amplifier). A_b depends on the parts' densities
alone, not on the booster's current.

The tail current
~~~~~~~~~~~~~~~~

The booster's current sets its unity-gain frequency, omega_ub = g_m,pair /
C_out, where C_out is the cascode's gate less its C_gs (inside the booster's
loop the folding node follows the gate, so C_gs carries little current),
the output devices' drains and ``cc``. The sizer puts omega_ub at
``placement`` times twice the main loop's crossing at every corner, and the
greatest need over the corners sets the tail current a unit:

.. code-block:: none

   target = 2 placement omega_c
   I_tail = target (C_gate + cc) / (g_m per A - target C_drain per A)

omega_c is 1/tau in the first pass and the hold-phase network's crossing,
with the boosters of the pass before, in the three passes after it. N then
follows from the current budget with the boosters' current inside it (two
boosters a role; a symmetrical booster draws twice its tail, a simple one
its tail), and the passes repeat. A booster whose drains load it faster
than its g_m grows has no answer and the unit is not evaluated. The
boosters scale with N, so a unit drawn at another N keeps its boosters'
placement (design review U6).

The booster's checks at the N drawn, at every corner:

- omega_ub at least twice the main loop's crossing (``booster_slow``),
- omega_ub at most the pole of the node it senses, the cascode's g_m + g_mb
  over that node's capacitance (``booster_fast``),
- at least ``phase_margin`` (60 degrees) in its own loop, broken at its
  pair, with the main loop closed (``booster_phase_margin``),
- the three margins above (``booster_room``), and the same margins at the
  crossings of ``sizer/crossings.toml`` (``crossing_room``).

The crossings sf_cold and fs_cold (1.3 V, -40 C) are not corners of the
limits file, so ``sizer tables`` builds tables for them on a reduced grid
(doc/sizer_tables.rst), and the sizer finds the cascodes there at their
design densities and the boosters' parts at theirs.

Effective gain
--------------

The gain check is the effective gain over a segment (architecture, Budgets:
Gain error). The output resistance of one side is found again with the
outputs at every 20 mV from VCM - 0.285 V to VCM + 0.285 V, each cascode at
its own density at that bias with its booster's A_b. Between those points
ln R is linear. At each V_od from -0.57 V to 0.57 V in 10 mV steps (the
``ota`` bench's sweep) the differential gain is

.. code-block:: none

   A(V_od) = g_m (R(VCM + V_od/2) + R(VCM - V_od/2)) / 2

and V_id is the integral of 1/A from V_od = 0. The points {V_od, V_id} go
through ``transfer::reduce`` of ``benches/lib/transfer.tcl``, the same
procedure as the bench's, with the unit's own G_tau at that corner. The
worst slope error of the three segments must be within ``gain_error_limit``
(0.4%). The least incremental gain at the ends of ±0.28 V a side is printed
beside it as ``ends``, against the first plan's 2900, and is no longer a
check. A constant gain of 1000 with G_tau = 6 gives the hand slope error
of -0.596421% and an effective gain of 1000 (``tests/sizer_booster.test``).

Hold-phase loop
---------------

``sizer/loop.tcl`` builds the differential half circuit of the hold phase
for N units at a corner with ``sizer/network.tcl`` (doc/sizer.rst, Linear
network): the drive steps the bottom plate of C_s, C_f runs from the output
back to the summing node, C_i + C_k and C_M + C_L load those nodes, the pair
draws g_m v(s) from the folding node, the cascodes run from the node under
them to the output with their g_m, g_mb, g_ds, C_gs and C_sb, and each
booster's pair, mirrors and turning mirror drive the cascode's gate through
their own nodes, so the mirror poles and the doublet are in it. An
unboosted cascode's gate is held. The main loop is broken at the pair and
each booster's loop at its pair.

From that network the sizer takes, at the N drawn:

- the main loop's phase margin (``phase_margin``, at least 60 degrees) and
  crossing,
- each booster's loop margin, its omega_ub and its node's pole,
- K_th: gamma times the output noise of every device over the output noise
  of the input pair alone, each integrated over 1 kHz to 10 GHz. Every
  device's drain noise 4kT gamma g_m enters at its drain, so the boosters'
  noise reaches the output through the folding node, as the plan asks. With
  no booster and cascodes whose g_m is far above the nodes' conductance this
  is gamma (1 + (g_m,sink + g_m,psrc) / g_m), the note's K_th for a folded
  cascode (hand case: 1.083875 for 4 mS, 0.5 mS and 2 mS). The noise check
  takes this K_th.
- the step model, for the unit that is written: the largest residue's step
  (0.28 V a side) from the slewing check's start, a ramp at the slew rate
  down to where the pair is linear again, then the network's response
  scaled to what is left, recorded for 80 ns at the bench's 20 ps and fitted
  by ``settle::tau`` of ``benches/lib/settle.tcl``, the ``sizer`` bench's
  own fit. That fitted tau is ``tau_s`` in ``build/sizer/predictions.tsv``,
  with the note's tau beside it as ``tau_note_s``. With cascodes whose g_m
  is far above their nodes' conductance the network has one pole and the
  fitted tau is the note's (hand case: 2.6675 ns, within 1%).

The common-mode feedback's capacitors (``cmfb_load``, 148 fF a side, from
doc/ota.rst) load each output in hold and are part of C_M.

What the unit choice still takes from the note
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The settling checks (tau and the settling time with slewing) still use the
note's tau, because the step model takes 0.1 s to 0.25 s a corner and the
stage tries 96 units. The step model is run for the unit that is written,
and its tau is printed and written beside the note's. For the unit chosen
at the commit of doc/sizer.rst's figures the step model's tau is about twice
the note's, as the booster study's fitted tau was (design review U1).

When no unit passes
-------------------

When no unit keeps every check, ``sizer size`` writes the best one, ranked
by its worst-corner margin against the specification's rows (settling
within the hold less the dead time, the gain error's 0.4% and the noise
limit, as parts of each limit; current counts only where a unit exceeds the
budget, because N is drawn within it). It prints "it misses:" with each
missed check's figure, corner and limit, writes the sizes and predictions
with ``-out``, and exits with status 3, which ``make`` reports and goes
past (design review U7). A usage error exits with 2, and missing or
garbled input, or no unit that could be evaluated, with 1.
