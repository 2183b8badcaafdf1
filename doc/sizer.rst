Sizer: equations, choice of N and the schematic writer
=====================================================

The sizer designs the amplifier of the stage from the amplifier-scaling and
noise equations of the Pipeline ADC note (sections "Amplifier Scaling" and
"Amplifier Noise"). We describe one unit amplifier by its devices, scale it by
N, find the N that gives the least settling time constant and then pick the
unit that meets every check at that N with the least current. The same package
counts latch decisions for the note's section "Number of Latch Operation" and
writes device sizes into xschem schematics.

The unit amplifier
------------------

The unit is one slice of the single-stage folded cascode of the architecture
plan ("MDAC4 stage and sizer architecture", section Circuit). It has a PMOS
input pair at VSUM, NMOS folding sinks and cascodes, and PMOS sources and
cascodes. Each device is given by its role, its device type, its gm/ID and L at
the design corner and its operating point (abs(V_DS), abs(V_SB)).

=====  ==================  ============================================
Role   Current a device    Purpose
=====  ==================  ============================================
input  I                   input pair, sets g_m and C_i
tail   2I                  tail source of the pair
sink   I(1 + f)            NMOS folding sink
ncas   fI                  NMOS cascode at the output
pcas   fI                  PMOS cascode at the output
psrc   fI                  PMOS source at the top
=====  ==================  ============================================

I is the unit current of one input device and f the fraction of it that flows
in each cascode branch. The supply current of a unit is 2I(1 + f). Widths are
fixed at the design corner from I / (I_D/W) at the given gm/ID. At every other
corner the same width carries the same current, so the sizer finds the gm/ID
that gives that current density by bisection. The bias comes from IBIAS
through mirrors, so the currents do not move with the corner.

From one unit we take

- g_m, the input device's gm,
- c_i, the input device's C_gg,
- c_M, the drain capacitance C_dd of the two output cascodes,
- r_o, the cascoded resistances up and down in parallel,
- K_th, the thermal noise factor (below).

N units give g_m N, C_i = N c_i, C_M = N c_M and R_o = r_o/N. The DC gain
g_m r_o does not depend on N. A booster with loop gain A_b multiplies the
cascode's g_m + g_mb by 1 + A_b.

The output swing is the smaller of the two distances from VCM to the rails
that the two stacked devices leave, each device keeping its V_dsat plus a
headroom. The gain and the swing must hold at every corner.

Settling
--------

Following the note,

.. code-block:: none

   G_tau = (C_f + C_s + C_i + C_k) / C_f
   tau_A = (C_f (1 - 1/G_tau) + C_M + C_L) / g_m
   tau   = tau_A G_tau

The settling error after the hold time less the dead time for clock edges and
the DAC switches is exp(-t/tau), in % of R for a full-R step. With the stage's
20 ns hold and 1 ns of dead time, t is 19 ns.

With A = C_f + C_s + C_k and B = C_f + C_L, the settling equation becomes
tau N g_m C_f = (A + N c_i)(B + N c_M) - C_f². Its derivative in N vanishes at

.. code-block:: none

   N* = sqrt((A B - C_f²) / (c_i c_M))

which is the note's sqrt(AB/(c_i c_M)) less the C_f² term. tau is K/N + P N
plus a constant, which is symmetric in ln N about N*. The curve is flat near
the optimum, so a grid point close to N* in ln N gives almost the least tau.

Noise
-----

Both noise terms are input-referred and summed over the two sides.

.. code-block:: none

   hold     = 2 (kT/C_s) (C_f / C_L,total) (G_tau / G) K_th
   sampling = 2 kT C_sum / C_s²,  C_sum = G_tau C_f
   total    = sqrt(hold + sampling + next stage²)

C_L,total is the whole load of tau_A, C_f(1 - 1/G_tau) + C_M + C_L, and G is
C_s/C_f. The sampling term freezes the charge of the whole summing node (design
review R5), so it is (G_tau/G) kT/C_s a side rather than kT/C_s. The next
stage's sampling noise divided by G² is a stage input.

K_th refers the noise currents of the devices that reach the output to the
input pair:

.. code-block:: none

   K_th = gamma (1 + (gm_sink + gm_psrc) / gm_input)

We take gamma = 0.667 for every device. The cascodes add little because they
are degenerated, and the tail is common mode. Short-channel excess noise at
L of 0.35 um to 0.5 um can push gamma towards 1, which would raise K_th by
half.

Choice of N and of the unit
---------------------------

tau(N) is computed on a geometric grid at every corner, and N* is the grid
point with the least tau of the worst corner. A least at either end of the grid
is an error, because the true optimum then lies outside it. The sizer also
prints N* from a parabola in ln N through the least point and its neighbours.

The stage file lists the values that the unit may take (inversion levels,
channel lengths, MIM unit size). Every combination is evaluated at its own N*,
and it passes when, at every corner,

- tau is at most tau_limit / (1 + margin) (design review R3),
- the amplifier current is at most current_limit,
- the DC gain is at least gain_limit,
- the swing is at least the swing needed,
- the total noise is at most noise_limit / (1 + margin).

Of the units that pass, the one with the least current is chosen. A unit that
cannot be evaluated because a current density lies outside the tables is
listed as not evaluated. ``sizer size`` prints every candidate with its figures
at the worst corner and what it fails, then the chosen unit at every corner and
its device sizes. ``sizer sweep`` prints tau against N at every corner for the
chosen unit, as columns for plotting.

Fault predictions
-----------------

``sizer predict`` evaluates the chosen unit at N* as drawn and with two faults
(design review R1):

- The input pair at half width with the tail current unchanged. Its current
  density doubles, so gm/ID falls, and C_i halves.
- The input pair at half N, with width and tail current halved. gm/ID stays
  the same, g_m and C_i halve, and the cascode branches carry the current that
  the pair no longer takes (fI + I/2), because the common-mode feedback holds
  the output.

It prints G_tau, g_m, C_i, tau and the settling error at 20 ns for each case
at every corner, so the sign-off fault entries can start from a prediction.

Stage description
-----------------

A stage file is a Tcl script read in a safe interpreter. Each line is a key and
its values, and ``#`` starts a comment. Lengths are in um and everything else is
in SI units. ``sizer/stages/mdac4.tcl`` is the stage we build. It reads its
corners from the limits file, takes the devices from the device tables, and
sets C_L to 2.5 pF, the input of a following stage rather than the 0.5 pF of
the first plan. ``sizer size -load 0.5e-12`` sizes for another load, and every
command prints the C_L it used and where it came from. C_k is an estimate until
the array is extracted.

==================  ===========================================================
Key                 Meaning
==================  ===========================================================
corners             limits file whose [[corner]] tables give vdd, temp and cap
design_corner       corner at which widths are drawn
devices             ``lookup`` for the device tables, ``synthetic`` for square-law devices
mim                 capacitor corner, F/um² and F/um of one cap_mim_m3_1 unit
mim_side            side of the square MIM unit, um
cj_units            MIM units in one C_j
feedback_cj         C_f in units of C_j
sampling_cj         C_s in units of C_j
load, ck            C_L and C_k
vcm, swing          output common mode and the swing needed a side
headroom            V_DS kept above V_dsat
hold, dead_time     hold phase and the part of it lost to edges and switches
tau_limit, margin   settling limit and the margin taken from it and from noise
noise_limit         input-referred noise limit
gain_limit          least DC gain
current_limit       most amplifier current
next_stage_noise    next stage's sampling noise referred to this input
gamma               thermal noise coefficient
unit_current, fold  I and f of the unit
finger_width        widest finger, for nf
grid                N_min, N_max and steps an octave
gm_id_range         gm/ID bounds of the bisection
device              role, type, then gm_id, length, vds, vsb and boost
vary                one or more names (``input.gm_id``, ``mim_side``) and their values
==================  ===========================================================

A misspelt key, a missing one, a key given twice, a device of the wrong
polarity for its role or a ``vary`` on a name that the stage lacks is an error.

Sizing the stage
----------------

The results below are from ``sizer size`` and ``sizer predict`` on
``sizer/stages/mdac4.tcl`` at commit 1fbe9d5, with the device tables of
``make tables`` (swept under hsa, four corners). The stage
file tries 72 units: input gm/ID of 12, 14 and 16, input L of 0.35 um, 0.4 um
and 0.5 um, cascode L of 0.35 um and 0.5 um, MIM sides of 5.4 um and 6.0 um and
cascode branches of 0.35 and 0.5 of the input current.

With C_L = 2.5 pF no unit passes. The fastest (input gm/ID 12, L 0.35 um,
cascodes at 0.35 um, 6.0 um MIM, f = 0.35) reaches tau = 2.52 ns at ss_hot
with N* = 215 and 5.8 mA, against 2.26 ns and 1.6 mA. None of the units meets
the settling check at its N* with that load, so in this model the load, the
budget or the topology must change before the amplifier is drawn.

With C_L = 0.5 pF (``sizer size -load 0.5e-12``) four units pass, and the
least current is drawn by input gm/ID 16 at L = 0.35 um, cascodes at 0.35 um,
5.4 um MIM and f = 0.35, at N* = 53.8 and 1.45 mA.

=======  ======  ======  ======  ======  =======  =====  =====  =========
Corner   C_j fF  G_tau   g_m mS  C_i pF  tau ns   Gain   Swing  Noise uV
=======  ======  ======  ======  ======  =======  =====  =====  =========
tt       124.8   15.08   8.61    2.457   2.032    3809   363    207.6
ss_hot   145.2   14.15   8.05    2.598   2.164    3541   317    205.4
ff_cold  105.0   16.28   9.60    2.308   1.840    4171   415    205.6
ss_cold  145.2   12.99   9.85    2.262   1.596    4561   411    162.2
=======  ======  ======  ======  ======  =======  =====  =====  =========

Swing is in mV a side. The input pair of this unit is 2.8 mm wide, and C_i is
more than twice C_s, so G_tau is 13 to 16 rather than the plan's 11.

For that unit ``sizer predict -load 0.5e-12`` gives the two input-pair faults:

==============================  =======  ======  ======  =======  ========
Case                            Corner   G_tau   g_m mS  tau ns   Error %
==============================  =======  ======  ======  =======  ========
as drawn                        ss_hot   14.15   8.05    2.164    0.0154
half width, tail unchanged      tt       10.60   7.74    1.580    0.0006
half width, tail unchanged      ss_hot   10.10   7.23    1.709    0.0015
half width, tail unchanged      ff_cold  11.21   8.82    1.372    0.0001
half width, tail unchanged      ss_cold  9.36    9.12    1.232    0.0000
half N                          tt       10.16   4.31    2.721    0.0928
half N                          ss_hot   9.68    4.03    2.940    0.1562
half N                          ff_cold  10.78   4.80    2.424    0.0394
half N                          ss_cold  9.10    4.92    2.219    0.0191
==============================  =======  ======  ======  =======  ========

As design review R1 found, the pair at half width settles faster at every
corner (g_m falls about 10% while C_i nearly halves), so the settling row
cannot catch it. The pair at half N misses the 0.1% row at ss_hot only.

Latch counts
------------

``sizer latches BITS`` counts the latch decisions of one conversion. A flash
converter takes 2^B - 1 and a SAR B. A pipeline is given by its stage gains,
each a power of two. The first stage takes 2G latches and every later stage
2G - 2, and a final flash resolves the bits left over. This rule reproduces the
note's table for 7 bits:

.. code-block:: none

   converter                      bits  latch decisions
   flash                             7  127
   G of 8, 34 pipeline               7  16 + 15 = 31
   G of 4, 223 pipeline              7  8 + 6 + 7 = 21
   G of 2, 111112 pipeline           7  4 + 2 + 2 + 2 + 2 + 3 = 15
   SAR                               7  7

Without ``-pipeline`` the three pipelines are stages of one gain until the
final flash has one bit more than a stage resolves, as in the note. Other
pipelines are given as ``-pipeline 4,4,4,2``. Bits and gains are read as
decimal numbers, so ``010`` is ten bits, and ``0x7`` is refused.

Schematic writer
----------------

``sizer write SCHEMATIC SIZES`` writes W, L, nf and m into the attributes of
named instances. The sizes file has one instance a line:

.. code-block:: none

   # input pair
   M1 W=12.5 L=0.5 nf=4 m=2

m goes into the kit symbols' ``mult`` attribute, or into ``m`` where an
instance has no ``mult``. Only the values change, so every other byte of the
file stays as it was, line ends included. An instance that is not there, an
attribute the instance lacks or has without a value (``W=``), or a file that
does not parse as xschem is an error that names the instance and attribute,
and the file is left untouched. The new text goes to a temporary file in
the same folder that then replaces the schematic, so a failed write never
leaves half a file.

What the model leaves out
-------------------------

- The folding node's pole and the boosters' doublet. Settling is one pole.
- Slewing. The plan's settling budget puts it out of reach for the steps needed.
- The input pair's headroom above VSUM and the tail's V_DS.
- Flicker noise and the noise of the cascodes, the tail, the common-mode
  feedback and the references.
- Wiring and common-mode feedback capacitance at the output, unless they are
  counted into C_L.
- The MIM edge bias of the kit (m3_dw and tol_m3).
- Mismatch. The capacitor and latch budgets are the sub-ADC's and the array's.

Tests
-----

The tests are in ``tests/sizer_*.test`` and run with
``tclsh tests/all.tcl sizer_*``. One set of numbers is worked by hand: C_f 0.25 pF,
C_s 1.0 pF, C_i 0.5 pF, C_k 0.05 pF, C_M 0.2 pF, C_L 0.5 pF and g_m 5 mS give
G_tau 7.2, tau_A 183.06 ps and tau 1.318 ns. At 300 K with K_th 1.5 the hold
term is 6.109e-9 V² (78.2 uV) and the sampling term 1.491e-8 V² (122.1 uV).
The synthetic unit of the tests is checked against its own hand calculation,
and its N* against the analytic optimum. Further hand cases cover C_j from the
MIM area and perimeter terms (124.848 fF at the typical corner), the total
noise with the next stage's 40 uV (147.02 uV for a unit of 100 uS, 10 fF and
5 fF at N = 40), the settling error 19 ns into the hold phase, and both
input-pair faults (g_m, C_i, G_tau, tau and the current). The worst-corner
picks are tested with unequal values at two corners in both orders. The sign-off fault ``gtau_without_ci``
removes C_i from G_tau and must fail the hand-calculated G_tau test.

.. figure:: figures/tau_vs_n.png

   tau against N for the synthetic unit of the tests, with N* marked. Made by
   ``make figures``.
