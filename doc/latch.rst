Dynamic latch
=============

The latch is the comparator of the sub-ADC. It is a StrongARM latch with an SR
latch behind it, drawn in ``xschem/latch.sch`` with the kit's low-threshold
devices. While CLK is high the tail is off and the reset devices pull the
outputs of the cross-coupled pair (``op``, ``om``) and the drains of the input
pair (``xp``, ``xm``) to VDD. An inverter turns CLK into ``clkb``, so the tail
switches on at the falling edge of CLK. The input pair then discharges the two
sides at different rates and the cross-coupled pair regenerates the difference.
Two inverters (``s``, ``r``) drive a NOR SR latch, which holds the decision
through the next reset. Q goes high when INP is above INM.

Ports
-----

=====  =========  ==========================================
Port   Direction  Function
=====  =========  ==========================================
INP    in         positive input
INM    in         negative input
CLK    in         reset while high, decides on the falling edge
Q      out        high when INP > INM
QB     out        complement of Q
VDD    supply     1.3 V to 1.5 V
VSS    supply     ground
=====  =========  ==========================================

Sizes
-----

Every device is a ``nfet_01v8_lvt`` or ``pfet_01v8_lvt``. W and L are in um,
and W is the total over all fingers.

==========================  ======  =====  =====  ==  =====================
Devices                     Type    W      L      nf  Role
==========================  ======  =====  =====  ==  =====================
M1                          nfet    1      0.15   1   clock inverter
M2                          pfet    2      0.35   1   clock inverter
M3                          nfet    4      0.15   2   tail switch
M4, M5                      nfet    24     0.5    8   input pair
M6, M7                      nfet    1.5    0.15   1   cross-coupled pair
M8, M9                      pfet    1.5    0.35   1   cross-coupled pair
M10 to M13                  pfet    1      0.35   1   reset of op, om, xp, xm
M14, M16                    nfet    0.84   0.15   1   output inverters
M15, M17                    pfet    1      0.35   1   output inverters
M18, M19, M22, M23          nfet    0.84   0.15   1   SR latch
M20, M21, M24, M25          pfet    2      0.35   1   SR latch
==========================  ======  =====  =====  ==  =====================

Testbench
---------

``benches/latch.sp`` is the sign-off bench. The inputs sit at 0.65 V common
mode, CLK has 100 ps edges and starts high, and Q and QB each carry 5 fF. Every
transient starts from Q low (``.ic``), CLK falls through VDD/2 at 0.55 ns, and
the run stops at 5 ns.
The deck first bisects the differential input from +-20 mV down to 0.6 nV to
find the trip point (``offset_mv``). It then measures the resolution time, from
CLK falling through VDD/2 to Q rising through VDD/2, for inputs from 10 mV down
to 1 uV above the trip point, three points a decade, into ``regen.txt`` in the
run folder. ``delay_10mv_ps`` is the point at 10 mV.

The post script ``benches/latch_fit.tcl`` fits t_res against ln(dV) over the
points at or below 100 uV and prints minus the slope as ``tau_l_ps``. Above
about 100 uV the imbalance at the start of regeneration is no longer small, and
the curve flattens (56 ps a decade from 10 mV to 1 mV at tt, against 95 ps a
decade below 10 uV). The fit refuses data that span less than four decades,
leave a gap wider than half a decade, or whose resolution time does not rise as
the input falls.

The decisions at 10 mV and at 1 uV also write every node voltage into
``waves_10mv.txt`` and ``waves_1uv.txt``. A second post script,
``benches/latch_stress.tcl``, reads them with the netlist that the run
simulated and prints three figures for the datasheet, which no row judges:

=====================  ==================================================
Figure                 Meaning
=====================  ==================================================
``peak_device_v``      largest voltage between two terminals of any MOS
                       device (drain, gate, source, bulk), in V
``peak_above_vdd_mv``  highest that any net of the cell goes above VDD
``peak_below_vss_mv``  lowest that any net of the cell goes below VSS
=====================  ==================================================

It also prints, as comment lines, the device, terminals and time of each. The
architecture's rule is that no device sees more than 1.95 V between two
terminals at 1.5 V. ``signoff sim`` shows these figures on its summary line.
``signoff run`` does not judge them and does not put them in ``report.json``,
``table.md`` or ``values.csv`` either, so they are read from each corner's
``post.log`` under ``build/signoff/mdac4/spec/latch``. A ``[[goal]]`` cannot
name them, because signoff counts only the rows' figures as figures of the run.

``tests/latch_stress.test`` checks the reduction on small hand-made waveforms
and, as a second reading, runs one decision of the schematic latch at tt and
compares the post script with the maxima that a separate ngspice run measures
with ``meas``. Both give 1.7864 V for the largest device voltage and 386.4 mV
above VDD (``tclsh tests/all.tcl latch_stress``, commit 83bcdc0).

Figures
-------

Schematic netlist, made with
``signoff sim signoff/mdac4.toml latch --schematic --corner CORNER`` at commit
83bcdc0:

========  =======  ======  ========  ========  =============  =============
Corner    Process  VDD     Temp      tau_l_ps  delay_10mv_ps  peak_device_v
========  =======  ======  ========  ========  =============  =============
tt        tt       1.4 V   27 C      41.0      957            1.786
ss_hot    ss       1.3 V   85 C      66.6      1283           1.678
ff_cold   ff       1.5 V   -40 C     27.0      738            1.885
ss_cold   ss       1.3 V   -40 C     113.1     1422           1.618
========  =======  ======  ========  ========  =============  =============

The trip point is within 40 nV of zero at every corner (``offset_mv`` of
-3.0e-5 at tt), because the schematic is symmetric. On the schematic the
stretch row ``latch_tau`` (at most 50 ps) would be met at tt and ff_cold and
missed at ss_hot and ss_cold. The extracted figures below are the ones that
count.

Layout
------

``layout/latch.tcl`` draws the latch in Magic from the schematic netlist, so
every W, L and nf comes from the schematic. The devices are the kit's Magic
device generators. The cell is a stack of four row groups, each inside its own
closed guard ring (p+ tap to VSS around NMOS rows, n+ tap in the n-well to VDD
around PMOS rows). From the bottom up they are the input pair with the tail
switch, the cross-coupled NMOS, the PMOS load and reset row, and the logic
(clock inverter, output inverters and SR latch).

The input pair is four nf=4 pieces, interdigitated as A B | tail | A B with
the right half drawn mirrored (A is M4, B is M5). Mirroring about the cell's
axis turns every M4 piece into an M5 piece, so xp and xm see the same wiring.
Because xp and xm overlap along the row, their tracks swap once at the axis,
with xm passing over xp on a short metal-3 bridge, and INP and INM cross the
same way. clkb runs on the track between om and op. The clock inverter is
drawn as two fingers of half width, one each side of the axis, because a
single drain on one side coupled more to om than to op.

We started from an ABBA pair (common-centroid) wired by the channel router.
After extraction its unequal track neighbours gave a systematic offset of
+2.4 mV at tt. The ABAB arrangement is interdigitated but not common-centroid
(the two devices' centres are about one piece apart), so a gradient along the
row is not cancelled. A cross-quad would cancel it at the cost of a second
pair row.

The cell is 19.4 um by 22.8 um (444 um2) with 88.5 fF of wiring capacitance
(``signoff run signoff/mdac4.toml``). Extracted, om and op each carry 6.6 fF of
wiring, xp and xm 9.7 fF and tail 12.6 fF, and om and op couple to each other
by 0.8 fF. This wiring is why tau_L after extraction is about 1.6 times the
schematic's.

Extracted figures
-----------------

From the latch bench in ``signoff run signoff/mdac4.toml`` on the extracted
netlist (capacitance only), at commit 83bcdc0. The last three columns are
``peak_device_v`` in V, ``peak_above_vdd_mv`` and ``peak_below_vss_mv``:

========  ========  =============  =========  ======  =====  =====
Corner    tau_l_ps  delay_10mv_ps  offset_mv  device  above  below
========  ========  =============  =========  ======  =====  =====
tt        65.1      1291           -0.049     1.576   176.1  99.8
ss_hot    108.5     1757           -0.046     1.469   169.4  102.4
ff_cold   42.1      982            -0.045     1.691   190.7  96.0
ss_cold   210.1     2038           -0.022     1.462   162.2  114.4
========  ========  =============  =========  ======  =====  =====

The stretch row ``latch_tau`` (at most 50 ps) is met at ff_cold only, and
ss_cold, at 210.1 ps, is its worst corner. The offset is what the wiring
leaves. With every mirrored pair of capacitances in the extracted netlist set
equal it falls to -0.015 mV. One corner of the bench takes 26 s to 31 s of one
core (``taskset -c 0 signoff sim signoff/mdac4.toml latch --corner CORNER``,
extraction included): 29.8 s at tt, 26.3 s at ss_hot, 31.3 s at ff_cold and
30.7 s at ss_cold.

The bench starts every decision from Q low. Started from Q high instead (a
copy of the deck with ``.ic v(q)={vdd} v(qb)=0``, bisection only, run with
``signoff sim`` on the extracted latch at tt) the trip point is -0.022 mV
against -0.049 mV, so the state of the SR latch moves the threshold by about
0.03 mV.

Crossings
---------

The latch bench ran once on the extracted latch at every crossing of the
ranges (ss, ff, sf and fs, at -40 C and 85 C, at 1.3 V and 1.5 V, with the
passives high and low), 32 corners and tt, with
``signoff sim signoff/latch_crossings.toml latch``. The latch decided
correctly everywhere. The passive corner changes nothing, because the latch
has no kit resistor or capacitor and the extracted wiring is not scaled by
it. The slowest crossings:

===============  ========  ===============  ============
Crossing         tau_l_ps  delay_10mv_ps    offset_mv
===============  ========  ===============  ============
ss, -40 C, 1.3V  210.1     2038             -0.022
fs, -40 C, 1.3V  88.6      1921             -0.027
ss, -40 C, 1.5V  80.8      1764             -0.027
ss, 85 C, 1.3V   108.5     1757             -0.046
sf, -40 C, 1.3V  135.3     1358             -0.034
===============  ========  ===============  ============

The offset stays between -0.022 mV and -0.066 mV at every crossing. ss at
-40 C and 1.3 V is the slowest case by far, slower than ss_hot, because the
low-threshold devices there have the least overdrive. It is now the CI corner
ss_cold. At that crossing a 10 mV input takes 2.0 ns from the clock edge to Q
and every decade less input adds 0.48 ns. The stage's settling budget leaves 1 ns for the clock
edges and the DAC switches, so the sub-ADC's delay must be counted into the
hold phase at that crossing. The ``settling`` row's reason in
``signoff/pending`` carries this until the stage is built.

The same study, run again with ``signoff sim signoff/latch_crossings.toml
latch`` at commit 511dfe7 with the device-voltage figures, gave the same
tau_l_ps, delay and offset at every crossing. The largest device voltage at
1.5 V is 1.704 V (sf, 85 C, 1.5 V, ``xm`` at 204 mV above VDD against VSS),
followed by 1.701 V at ff, 85 C and 1.699 V at fs, -40 C. At 1.3 V it is at
most 1.492 V. No net goes more than 204 mV above VDD or 116 mV below VSS at
any crossing.

Overshoot after the clock edge
------------------------------

While CLK is high, ``xp``, ``xm``, ``op`` and ``om`` sit at VDD. About 150 ps to
350 ps after CLK falls they rise above VDD before the input pair pulls them
down. On the schematic at tt ``xp`` reaches 1.786 V at 1.4 V (the 1.80 V of the
design review). On the extracted latch the extra wiring on ``xp`` (9.7 fF)
halves the rise, and the largest device voltage at 1.5 V is 1.691 V at ff_cold
and 1.704 V over all crossings. That is 0.25 V inside the rule of 1.95 V, so
the design is left as it is. The drain junctions of the PMOS devices on these
nodes are forward biased by at most 204 mV, far from conduction.

``benches/latch_overshoot.tcl`` (after ``signoff extract signoff/mdac4.toml
latch``, or with ``--schematic`` after ``make netlists``) runs one 10 mV
decision in three versions of the netlist: as drawn, with the tail switch's
gate tied to VSS, and with the reset devices' gates switched off by a step of
their own that starts 250 ps before CLK falls. It also integrates the charge of
the input device on its ``xp`` terminal and on its gate. At ff_cold on the
extracted latch (commit 83bcdc0):

==============  ========  ========  ========  ===========  ==========
Version         xp (mV)   at (ps)   om (mV)   xp at edge   Q_xp (fC)
==============  ========  ========  ========  ===========  ==========
as drawn        181.9     178       190.6     -0.9 mV      -4.99
tail held off   90.6      324       215.2     -0.9 mV      0.03
reset early     204.1     136       248.0     73.3 mV      -5.07
==============  ========  ========  ========  ===========  ==========

xp and om are the peaks above VDD, "at" is the time of xp's peak after CLK
falls, "xp at edge" is xp above VDD as CLK falls, and Q_xp is the change of
the input device's charge on ``xp`` from CLK falling to that peak. Two effects
add up, both on nodes that float once the reset devices are off:

- The reset devices (M10 to M13, 1 um by 0.35 um) turn off as ``clkb`` rises,
  and their channel charge and gate-drain overlap are pushed into ``xp``,
  ``xm``, ``op`` and ``om``. With the tail switch held off this alone lifts
  ``xp`` by 91 mV and ``om`` by 215 mV. Switched early, the reset devices leave
  ``xp`` 73 mV above VDD before the tail moves.
- The tail switch then pulls ``tail`` from 0.48 V to 0.07 V, and the input
  device (24 um by 0.5 um) goes from subthreshold into strong inversion. Its
  gate charge grows by 9.2 fC. The kit's model (BSIM4 with ``xpart = 0``)
  gives part of the new channel charge to the drain terminal, so the device
  draws 5.0 fC of electrons from ``xp``. With the reset devices switched early
  this lifts ``xp`` by a further 131 mV, before the drain current brings it
  down.

On the schematic at tt (``--schematic tt``) the input device draws 4.44 fC
while its gate charge grows by 10.25 fC, the reset devices alone lift ``xp``
by 99 mV, and the input device adds 319 mV to the 102 mV left by an early
reset. ``op`` and ``om`` rise less than ``xp`` on the schematic (157 mV at tt)
but about as much after extraction, where ``om`` is also the node of the
largest device voltage (``om`` against ``s`` at the gates of M14 and M15).

The lowest figure, up to 116 mV below VSS at ``Q``, comes from the SR latch.
While ``QB`` falls, ``Q`` is held only by M19, which ``QB`` is turning off, and
``QB`` pulls ``Q`` down through M19, M21 and their wiring until M21 turns on.

Hand estimate
-------------

At the metastable point the regeneration time constant is C/gm of one output
node. We take it from an ``.op`` with CLK low and both inputs at 0.65 V, where
``op`` and ``om`` both sit at 0.713 V and the input pair is in triode (``xp`` at
21 mV). C at ``om`` sums the drain side of M6, M8 and M10 (cdd, drain overlap,
drain junction), the gate side of M7, M9, M14 and M15 (cgg and the overlaps),
and the charge on ``om`` that follows ``op`` with its sign turned, because
``op`` moves the other way. gm is gm of M6 plus gm of M8.

=========================================  ========  ========  ======
C counted                                  C (fF)    C/gm      vs fit
=========================================  ========  ========  ======
drain and gate sides only                  10.17     31.2 ps   -24%
and the om-op overlaps twice               10.98     33.7 ps   -18%
and the intrinsic om-op charge (test)      12.25     37.6 ps   -8%
=========================================  ========  ========  ======

gm is 325.7 uS (M6 250 uS, M8 76 uS) and the fit gives 41.0 ps with the
monolithic tt library. The last row is the one checked by
``tests/latch_tau.test`` (``make test``), which requires agreement within 35%.
Output conductance accounts for part of the gap. gds of M6 and M8 add up to
23 uS, which would raise the estimate to 40.5 ps. These figures come from
``tclsh tests/all.tcl latch_tau`` at commit 511dfe7, the first that runs the
test under ``ngbehavior=hsa``. Without hsa the fit gave 40.9 ps and gm
325.9 uS, and every C above was the same to 0.01 fF.

Offset of the cross-coupled pair
--------------------------------

``benches/latch_offset.sp`` bisects the trip point as the sign-off bench does,
on a copy of the netlist with a 10 mV source in series with the gate of one
device at a time. ``tclsh benches/latch_offset.tcl`` (after ``make netlists``)
writes the copy into ``build/offset`` and runs it at tt under
``ngbehavior=hsa`` in about 56 s. The
input device M4 is the check of the method, because 10 mV on its gate must
move the trip point by exactly -10 mV, and the script fails otherwise.

=======  ============  =======================
Device   Gate offset   Trip-point shift
=======  ============  =======================
M4       +10 mV        -10.000 mV
M6       +10 mV        -0.576 mV
M7       +10 mV        +0.576 mV
M8       +10 mV        +0.0011 mV
M9       +10 mV        -0.0011 mV
=======  ============  =======================

These shifts are from commit 511dfe7. Before it the study ran without hsa, and
M6 and M7 moved the trip point by 0.588 mV and M8 and M9 by 0.0019 mV. The
kit's models read nf, ad and as as sign-off does only under hsa.

The pfet pair turns on only after ``op`` and ``om`` have fallen by a threshold,
when the decision is mostly made, so its share of the offset is tiny. With
A_VT of 10.9 mV um a device, taken as the plan takes it for the input pair,
the 1-sigma threshold difference of the pfet pair at 1.5/0.35 um is
1.41 x 10.9 mV um / sqrt(0.525 um2) = 21.3 mV, which refers to 2.4 uV at the
input (4.0 uV without hsa), far inside the 2 mV rule. The NMOS pair refers
5.8% of its mismatch to the input.
