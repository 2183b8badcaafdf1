Sizer: equations, choice of N and the schematic writer
======================================================

The sizer designs the amplifier of the stage from the amplifier-scaling and
noise equations of the Pipeline ADC note (sections "Amplifier Scaling" and
"Amplifier Noise"). We describe one unit amplifier by its devices, scale it by
N, find N*, the N of least settling time constant, and draw the N of least tau
that the current budget allows. Of the units that meet every check there, the
one with the least tau is drawn. The same package counts latch decisions for
the note's section "Number of Latch Operation" and writes device sizes into
xschem schematics.

The unit amplifier
------------------

The unit is one slice of the single-stage folded cascode of the architecture
plan ("MDAC4 stage and sizer architecture", section Circuit). The stage file
names its topology. In ``nmos_input`` an nfet_01v8_lvt pair at VSUM folds into
PMOS sources at the top, with PMOS cascodes above the outputs and NMOS
cascodes and sinks below. ``pmos_input`` is the mirror image, a PMOS pair
folding into NMOS sinks. Each device is given by its role, its device type,
its gm/ID and L at the design corner and, for the devices on a rail, its
V_DS.

=====  ==========  ==========  ==================  ==================================
Role   nmos_input  pmos_input  Current a device    Purpose
=====  ==========  ==========  ==================  ==================================
input  n           p           I                   input pair, sets g_m and C_i
tail   n           p           2I                  tail of the pair (may be native)
psrc   p           p           I(1 + f) or fI      source at the top (folding in nmos_input)
pcas   p           p           fI                  PMOS cascode at the output
ncas   n           n           fI                  NMOS cascode at the output
sink   n           n           fI or I(1 + f)      sink at the bottom (folding in pmos_input)
=====  ==========  ==========  ==================  ==================================

I is the unit current of one input device and f (``fold``) the fraction of
it that flows in each cascode branch, so the branch current I_F is fI. The
folding device carries the pair's current and the branch's. The supply current
of a unit is 2I(1 + f) in both topologies. Widths are fixed at the design
corner from I / (I_D/W) at the given gm/ID. At every other corner the same
width carries the same current, so the sizer finds the gm/ID that gives that
current density by bisection. The bias comes from IBIAS through mirrors, so
the currents do not move with the corner.

Only the tail, the sink and the source take a V_DS in the stage file. The
others follow at each corner from VDD and VCM: the cascodes take what is left
between their rail device and the output (ncas VCM - V_DS,sink, pcas
VDD - V_DS,psrc - VCM) with that rail device's V_DS as their V_SB, and the
pair takes what is left between the folding node and the tail, with the tail's
V_DS as its V_SB. VSUM, the pair's gate, is the tail's V_DS plus the pair's
V_GS at that corner (below VDD by the same amount in ``pmos_input``), so it
follows the corner as the bias cell's replica will make it.

From one unit we take

- g_m, the input device's gm,
- c_i, the input device's C_gg,
- r_o, the cascoded resistances up and down in parallel,
- K_th, the thermal noise factor (below).

N units give g_m N, C_i = N c_i and R_o = r_o/N. The DC gain g_m r_o does
not depend on N.

C_M, the drain capacitance C_dd of the two output cascodes, depends on how
each device is drawn at that N. Every role is one device a side of N times
the unit's width, as ``xschem/ota.roles`` has it, in ceil(W / finger_width)
fingers, as the schematic writer draws it. Its C_dd is the table's cdd_w
times W plus the drain junction of the diffusions that xschem's symbols
give those fingers, ad cj_area + pd cj_perimeter + W cj_gate with the
table's junction terms at the device's VDB ("Device tables", section
Junctions). C_db and C_sb are built the same way, C_sb with the source
junction at V_SB. Neighbouring fingers share their drains and sources, so a
drawn device has about half the drain junction of as many single fingers,
and C_M is no longer exactly N times that of one unit.

A booster with loop gain A_b multiplies the cascode's g_m + g_mb by
1 + A_b. The sizer designs each booster and takes A_b from its devices
(doc/boosters.rst). The gain is computed with the outputs at VCM and at
VCM ± ``swing``, where one cascode has 0.28 V less V_DS, and the least of
the three is printed as the gain at the ends of the swing. The gain check
is the effective gain over a segment from the unit's DC transfer
(doc/boosters.rst, Effective gain).

The swing is the smaller of the two distances from VCM to where a cascode
reaches its V_dsat plus the headroom, with its rail device at its own V_DS.
Every rail device and the pair must also keep the headroom above V_dsat. The
gain, the swing and the headroom must hold at every corner.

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

which is the note's sqrt(AB/(c_i c_M)) less the C_f² term, with c_M the
cascodes' C_dd a unit. tau is K/N + P N plus a constant, which is symmetric
in ln N about N*. The curve is flat near the optimum, so a grid point close
to N* in ln N gives almost the least tau. The drawn junctions make C_M a
little less than linear in N, so the formula is a guide, and the sizer
finds N* on its grid.

The load of a following stage
-----------------------------

C_L is the input of a following stage of the same design: its array of eight
C_j at the corner plus 0.6 pF a side of slices and wiring (``load_cj`` and
``load``), until the ``load`` bench measures it. A larger C_j therefore pays
for the load it adds to the next stage (design review T3).

C_k is the top-plate wiring (``ck``, an estimate until the array is
extracted) plus the drain of the summing-node reset switch that the sizer
sizes. That switch is an NMOS whose gate is boosted to VDD + VSUM with its
source at VSUM (design review T4), so it sees V_GS = VDD and V_SB = VSUM. Its
on resistance is the chord at 50 mV of V_DS from the tables, and its
capacitance on the summing node is the drain's with the gate at 0 V. A step of
R/2 at a bottom plate at the start of track reaches the output as G R/2, so
the switch must bring the summing node to ``track_error`` of R at the output
within the track time:

.. code-block:: none

   R_on C_sum <= t_track / ln(G / track_error),  C_sum = C_s + C_f + C_i + C_k

With 23 ns of track and 0.01% of R that is 2.17 ns. C_sum holds the switch's
own drain, one finger with the junction 0.29 W cj_area + 2 (W + 0.29)
cj_perimeter + W cj_gate, which is c per um and the perimeter of the two
ends in C_0. The width is W = r C_0 / (t - r c) with r and c per um, and the
widest of the corners is drawn. The switch is sized again at every N, because
C_i moves its load. For this NMOS only the nfet's corner, the temperature and
VDD matter, and the CI corners hold the slow nfet at 1.3 V at both ends of
the temperature range, so the weakest crossing of the ranges is among them.

Slewing
-------

At the start of hold each summing node jumps by V_o/G_tau for the largest
residue V_o of 0.28 V a side, so the pair's current moves by g_m V_o/G_tau,
at most its own current. Where that exceeds I_F the cascode cuts off (design
review T2) and the output slews at I_F/C_L,total until the error has fallen
to G_tau I_F/g_m, where the pair is linear again. The output then settles
with tau to 0.1% of R (``settle_to`` of ``reference``, 0.4 mV a side):

.. code-block:: none

   t_slew   = (V_o - G_tau I_F/g_m) C_L,total / I_F
   t_settle = t_slew + tau ln((G_tau I_F/g_m) / 0.4 mV)

Without slewing t_settle is tau ln(V_o / 0.4 mV). t_settle must be at most
the hold time less the dead time, divided by 1 + margin. I_F is one of the
sizer's choices, because a small branch saves current and costs slewing.

Folding-node pole
-----------------

The folding node holds the pair's drain, the folding device's drain and the
cascode's source, and the cascode's g_m + g_mb drives it. Its pole must lie at
least ``pole_ratio`` (3) times above 1/tau at every corner, so the sizer holds
omega_f tau >= 3 with

.. code-block:: none

   omega_f = g_m,cas (1 + g_mb/g_m) / (C_dd,input + C_dd,folding + C_gs,cas + C_sb,cas)

Each drain and source is taken with its junction as drawn, and C_sb,cas with
the cascode's own source junction at its V_SB. Until commit 2b8bef1 the
cascode's drain junction stood in for it, which no longer holds with drawn
fingers: at an even nf the source has one strip more than the drain, and it
sits at the rail device's V_DS of 0.2 V, where a junction is larger than at
the drain's VDB. omega_f depends on N only through the junctions, and it
and tau are taken at the drawn N.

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
input pair. Since issue 17 it comes from the noise of the hold-phase network
(doc/boosters.rst, Hold-phase loop), which holds the boosters' devices too;
without boosters that reduces to the folded cascode's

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

N* is set by capacitance ratios, so for a fast unit it can lie far above what
the current budget allows. The sizer draws N* where N* times the unit's
supply current fits ``current_limit``, and otherwise the largest N that fits,
where tau is still falling with N. Every check is taken at that drawn N, at
every corner:

- tau is at most tau_limit / (1 + margin) (design review R3),
- the settling time with slewing is at most (hold - dead_time) / (1 + margin),
- the amplifier current with its boosters is at most current_limit,
- the effective gain's worst segment slope error is within
  gain_error_limit at every corner (doc/boosters.rst),
- the swing is at least the swing needed, and every rail device and the pair
  keep the headroom above V_dsat,
- the folding-node pole is at least pole_ratio / tau,
- the total noise, with K_th from the hold-phase network, is at most
  noise_limit / (1 + margin),
- the main loop and each booster's loop keep phase_margin, each booster's
  unity-gain frequency lies between twice the main loop's crossing and its
  node's pole, and each booster's pair, tail and output range keep the
  headroom at every corner and at the crossings (doc/boosters.rst).

The gain at the ends of the swing is printed beside its target gain_limit,
not checked.

The stage file lists the values that the unit may take (inversion levels,
channel lengths, the PMOS cascode's density, a booster's part, branch
current, MIM unit size). Of the units that pass, the one with the least tau
is drawn. A unit that cannot be evaluated because a current density or a
voltage lies outside the tables is listed as not evaluated. When no unit
passes, ``sizer size`` writes the best one, prints each check it misses
with its figure and exits with status 3 (doc/boosters.rst, When no unit
passes). ``sizer size`` prints every candidate with N*, tau* at
N*, the drawn N and its tau and the other figures at the worst corner, then
the drawn unit at every corner and its device sizes. ``sizer sweep`` prints
tau against N at every corner for the drawn unit, as columns for plotting.

Fault predictions
-----------------

``sizer predict`` evaluates the drawn unit at the drawn N as drawn and with
two faults (design review R1):

- The input pair at half width with the tail current unchanged. Its current
  density doubles, so gm/ID falls, and C_i halves.
- The input pair at half N, with width and tail current halved. gm/ID stays
  the same, g_m and C_i halve, and the folding device keeps its current, so
  the cascode branches carry the current that the pair no longer takes
  (fI + I/2) and the common-mode feedback moves the other current source to
  match.

The reset switch stays as drawn in both. It prints G_tau, g_m, C_i, tau, the
settling time with slewing and the settling error at 20 ns for each case at
every corner, so the sign-off fault entries can start from a prediction. When
no unit passes it predicts for the best one and says so.

Linear network
--------------

The step model and the loops of the boosters are small linear networks: the
hold-phase half circuit has about ten nodes (summing node, folding node,
cascode gates, booster mirror nodes, output, sink drain). ``sizer::network``
(``sizer/network.tcl``) builds such a network from capacitors, conductances,
transconductances and current noise sources, with one or more nodes held by
the input u(t), and analyses it in plain Tcl. A network is a Tcl dict, which
the builders take by variable name and the analyses by value:

.. code-block:: tcl

   set net [sizer::network::create]
   sizer::network::drive net in
   sizer::network::capacitor net in sum 1e-12
   sizer::network::capacitor net sum out 0.25e-12
   sizer::network::capacitor net sum 0 0.1e-12
   sizer::network::transconductance net out 0 sum 0 6e-3 main
   sizer::network::capacitor net out 0 1.5e-12
   sizer::network::fit [sizer::network::step $net out]   ;# 1.53e-9

A transconductance is SPICE's G element: a current GM (v(CTRL_P) - v(CTRL_N))
flows out of OUT_P, through the source and into OUT_N, and GM may take either
sign. It can be given a group, which names the loop that is opened at its
control pair.

===================================================  ===============================================
Call                                                 Returns
===================================================  ===============================================
``ac NET OMEGA``                                     node -> {re im} for u = 1 at OMEGA rad/s
``loop_gain NET GROUP OMEGA``                        {re im} of T(j OMEGA)
``margin NET GROUP ?FMIN FMAX?``                     crossing_hz, phase_margin_deg, dc_gain,
                                                     crossings, and margins (every crossing)
``step NET OUTPUT ?-edge S? ?-stop S? ?-step S?``    {time value} samples of v(OUTPUT)
``fit SAMPLES``                                      tau in s, by the ``sizer`` bench's fit
``noise NET OUTPUT ?FMIN FMAX?``                     output noise power in V²
===================================================  ===============================================

For the loop gain every transconductance of the group is driven by a test
voltage of 1 in place of its control, u is 0, and T = -(v(CTRL_P) -
v(CTRL_N)), so a negative-feedback loop has T > 0 at DC. The members of a
group must share one control pair (a member that senses the pair the other
way round counts with its sign turned).

Every analysis in frequency solves G + jωC by sparse Gaussian elimination with
partial pivoting, one solve a frequency. ``margin`` reads T from 1 Hz to 100
GHz by default on a grid of one point a decade. An interval is halved, down to
1/32 of a decade, while its phase moves by more than 30 degrees, while it
holds a crossing of ``|T|`` = 1 and is wider than a quarter decade, or while
``|T|`` at either end lies within a factor e^w of 1, w being the interval's
width in ln f. Each crossing is then narrowed by false position on ``ln |T|``
against ln f. The phase is followed from the band's low end, where it is taken
between -270 and 90 degrees, so a positive-feedback loop starts at -180
degrees and has no margin. The margin is 180 degrees plus that phase, and the
worst crossing gives crossing_hz and phase_margin_deg. dc_gain is ``|T|`` at
the low end of the band, because the summing node is held only by capacitors
and the network is singular at 0 Hz. ``noise`` solves the adjoint network once
a frequency, at 20 points a decade over the noise bench's 1 kHz to 10 GHz, and
integrates by the trapezoidal rule in ln f.

``step`` ramps u from 0 to 1 over the edge and records from the start of the
ramp, with the ``sizer`` bench's defaults (100 ps edge, 80 ns, 20 ps). It
uses the trapezoidal rule with the LU of C/h + G/2 factored once. A node
whose own C_ii/G_ii is under the step, a node without capacitance among them,
is taken by backward Euler instead, because under the trapezoidal rule its
error alternates from step to step almost undamped. ``fit`` is
``settle::tau`` of ``benches/lib/settle.tcl``, which the package sources from
there.

A node without a path of capacitance or conductance to ground or a driven
node is an error that names it, and so is a network that is singular at the
frequency asked (``ac`` at 0 Hz of the network above names ``sum``). These
errors, a loop without a crossing in the band, one whose ``|T|`` is under 1 at
the band's low end and a step that cannot be fitted have the error code
``SIZER RANGE``. Bad arguments (a value that is not a number, a negative
capacitor, an unknown node, group or option) have ``SIZER INPUT``.

The hand cases are in ``tests/sizer_network.test``, each worked in its
comments: an RC (0.5 - 0.5j at ω = 1/RC, and a fitted tau of RC within 0.5%),
an integrator in unity feedback through a second pole at damping ratios of 0.5
and 1.5 (the margin within 0.01 degrees and the crossing within 1e-4 of their
closed forms), the step of the overdamped loop (a fitted tau of its slow pole,
0.8727 ns, within 1%), the switched-capacitor amplifier above (the note's tau
of 1.5333 ns within 0.5%), kT/C within 1%, the noise of a source inside the
integrator's loop at damping ratios of 0.5 and 0.1 within 1%, a node far
faster than the step, the sign of T for positive and negative feedback, and
loops with three crossings where the worst is the first or the last, in both
orders of the elements, against a scan of T at 400 points a decade.

With ``tclsh tests/all.tcl sizer_network`` at commit a0f570c, the test's
half circuit of ten nodes and the drive took 5.4 ms to 13.7 ms for each of
its three margins, 100 ms to 245 ms for the step and 22 ms to 45 ms for the
noise, over eleven runs while other jobs kept the machine's load near 2.5
(the line it prints into ``build/tests/sizer_network.out``).

A dip or peak of ``|T|`` through 1 that lies between two grid points and moves
the phase at them by less than 30 degrees is missed. The noise grid just
resolves a resonance with a damping ratio of 0.1 (a test holds its noise
within 1%), and a narrower one needs a finer grid.

Stage description
-----------------

A stage file is a Tcl script read in a safe interpreter. Each line is a key and
its values, and ``#`` starts a comment. Lengths are in um and everything else is
in SI units. ``sizer/stages/mdac4.tcl`` is the stage we build and
``sizer/stages/mdac4_pmos.tcl`` the PMOS-input unit kept to compare with it.
Both include ``sizer/stages/mdac4_common.tcl``, which holds what the stage
asks of its amplifier: the corners from the limits file, the capacitors, the
load, the timing and every limit. The devices come from the device tables.
``sizer size -load 0.5e-12`` replaces the fixed part of the load, and every
command prints the C_L it used and where it came from.

==================  ===========================================================
Key                 Meaning
==================  ===========================================================
include             another stage file, read in place (its paths from its own folder)
corners             limits file whose [[corner]] tables give vdd, temp and cap
design_corner       corner at which widths are drawn
devices             ``lookup`` for the device tables, ``synthetic`` for square-law devices
topology            ``nmos_input`` or ``pmos_input``, which sets the roles' polarity
mim                 capacitor corner, F/um² and F/um of one cap_mim_m3_1 unit
mim_side            side of the square MIM unit, um
cj_units            MIM units in one C_j
feedback_cj         C_f in units of C_j
sampling_cj         C_s in units of C_j
load_cj, load       C_L = load_cj C_j + load
ck                  top-plate wiring, to which the reset switch's drain is added
reset_switch        device and L of the summing-node reset switch (an NMOS)
track, track_error  track time, and the summing-node error left, in R at the output
vcm, swing          output common mode, and the swing needed a side (the largest residue)
headroom            V_DS kept above V_dsat
hold, dead_time     hold phase and the part of it lost to edges and switches
reference           R, differential
settle_to           residue error allowed, in R
tau_limit, margin   settling limit and the margin taken from it, the settling time and noise
noise_limit         input-referred noise limit
gain_limit          the gain at the ends of the swing's target, printed, not checked
gain_error_limit    most effective-gain slope error of a segment, %
phase_margin        least phase margin of the main loop and of each booster's loop, degrees
cmfb_load           common-mode feedback capacitance on each output in hold, F
crossings           file of process crossings beside the corners, for the boosters' room
booster             cascode role, kind, placement, cc and its parts (doc/boosters.rst)
pole_ratio          least folding-node pole times tau
current_limit       most amplifier current
next_stage_noise    next stage's sampling noise referred to this input
gamma               thermal noise coefficient
unit_current, fold  I and f of the unit
finger_width        widest finger, for nf
grid                N_min, N_max and steps an octave
gm_id_range         gm/ID bounds of the bisection
device              role, type, then gm_id, length and (rail devices only) vds
vary                one or more names (``input.gm_id``, ``mim_side``, ``booster.pcas.cc``,
                    ``booster.pcas.mirror.gm_id``) and their values
==================  ===========================================================

A misspelt key, a missing one, a key given twice, a device of the wrong
polarity for its role in the topology, a V_DS on a device whose V_DS follows
from the others, a PMOS reset switch or a ``vary`` on a name that the stage
lacks is an error.

Sizing the stage
----------------

With the boosters
~~~~~~~~~~~~~~~~~

``sizer size -out build/sizer`` on ``sizer/stages/mdac4.tcl`` at commit
d76f044, and again at bda4218 with the same figures
(``make build/sizer/predictions.tsv``, three to four minutes on one core
with the tables already built), tries 96 NMOS-input units: input gm/ID
of 18 and 21 at L of 0.15 um and 0.18 um, the PMOS cascode at gm/ID 12 and
14 and L of 0.35 um and 0.5 um, branches of 0.3 and 0.4, MIM sides of
5.4 um and 6.0 um, and the PMOS cascodes' booster mirror at gm/ID 10, 12 and
14. Each cascode has a symmetrical booster (doc/boosters.rst): the PMOS
cascodes' an nfet_01v8_lvt pair at gm/ID 16 on pfet_01v8_lvt mirrors, the
NMOS cascodes' a pfet_01v8_lvt pair at gm/ID 10 on nfet_01v8_lvt mirrors at
gm/ID 18, both placed at 1.1 times twice the loop's crossing with no
capacitor at the output.

25 units pass. 68 miss only the booster loop's 60 degrees, where the
folding node's pole sits 2.6 to 3.5 times above the booster, 50 only the
room at a crossing (the PMOS cascodes' booster pair at sf_cold with its
mirror at gm/ID 10, 36.9 mV short in the unit first tried), and the rest a
mix with the main loop's margin and the gain error. The drawn unit is
candidate 8: input at gm/ID 18 and L = 0.15 um, the PMOS cascode at gm/ID 12
and L = 0.35 um, a branch of 0.4, 5.4 um MIM units and the booster mirror at
gm/ID 12. N* is 861.1 with tau* = 0.342 ns, so N = 51.04 is drawn, the most
that 1.6 mA allows with the boosters' 171 uA inside it.

=======  =====  ======  ======  =====  =====  ======  =====  ======  ======  =====  =====  =====
Corner   G_tau  tau ns  step    t_s    Error  A_eff   Ends   pm      pm      Noise  K_th   Room
                note    tau ns  ns     %              gain   main    boost   uV            mV
=======  =====  ======  ======  =====  =====  ======  =====  ======  ======  =====  =====  =====
tt       5.56   1.252   2.505   8.76   -0.315 1762    1083   66.5    60.0    159.3  8.78   117
ss_hot   5.48   1.553   3.073   10.66  -0.392 1393    444    66.4    60.5    169.2  10.31  86
ff_cold  5.68   0.992   1.836   7.13   -0.257 2207    1604   68.1    60.9    147.6  7.61   157
ss_cold  5.48   1.175   1.854   8.49   -0.273 2003    839    71.6    64.6    125.2  6.67   109
=======  =====  ======  ======  =====  =====  ======  =====  ======  ======  =====  =====  =====

t_s is the settling time with slewing from the note's tau, Error and A_eff
the effective gain's worst segment and its gain, Ends the least gain at the
ends of the swing, pm boost the PMOS cascodes' booster loop (the NMOS
cascodes' keeps 78.7 to 80.9 degrees), Room the least of the boosters'
margins. At the crossings the least room is 5.5 mV at sf_cold and 12.1 mV
at fs_cold. The step model's tau is 1.6 to 2.0 times the note's, and the
hold noise with the network's K_th is 80.5 uV to 123.9 uV.

======================  ================  =============  ==========  ==========
Figure                  Booster study     Drawn unit     Study at    Unit at
                        (design review)   (d76f044)      corners     corners
======================  ================  =============  ==========  ==========
PMOS cascode            150 um, L 0.35    194.6 um,      \-          \-
                        155 uA            L 0.35, 204 uA
its booster             40 uA tail,       20.5 uA tail,  \-          \-
                        80 uA             41 uA a side
gain error %            0.23 to 0.33      0.257 to       simulated   predicted
                                          0.392
settling ns             10.5 to 12.8      7.13 to 10.66  simulated   note's tau
fitted tau ns           2.2 to 2.9        1.84 to 3.07   simulated   step model
hold noise uV           127 to 141        80.5 to 123.9  simulated   network K_th
amplifier and bias mA   1.69 to 1.79      1.600 and      simulated   budget
                                          the bias
======================  ================  =============  ==========  ==========

``sizer predict`` at commit bda4218 gives the input-pair faults for this
unit: with the pair at half width and the tail unchanged it settles in
12.11 ns at ss_hot (0.0026% of R left at 19 ns), and with the pair at half
N it settles in 19.72 ns at ss_hot (0.1813% of R left), 15.81 ns at tt,
12.43 ns at ff_cold and 14.90 ns at ss_cold, each from the note's tau.

The study's figures are ngspice's on its own schematic at the four CI
corners; the unit's are the sizer's predictions, which the amplifier's second
attempt (issue 18) draws and sign-off then measures. The schematic
``xschem/ota.sch`` still holds the first amplifier, so the sign-off benches
run the first amplifier in this unit's hold-phase network of capacitors.

The first attempt
~~~~~~~~~~~~~~~~~

The results below are from ``sizer size`` and ``sizer predict`` on
``sizer/stages/mdac4.tcl`` at commit 183bcd7, before the drawn junctions
(the end of this section gives what they change), with the device tables of
``make tables`` (swept under hsa, four corners, nfet_01v8_lvt from
L = 0.15 um). The stage file tries 144 NMOS-input units: input gm/ID of 15,
18 and 21, input L of 0.15 um, 0.18 um, 0.25 um and 0.35 um, booster loop
gains of 50 and 100, branches of 0.3, 0.4 and 0.5 of the pair's current and
MIM sides of 5.4 um and 6.0 um. The tail is an nfet_01v8_lvt at L = 1 um
and V_DS = 0.2 V (a native tail mirrored too poorly, doc/ota.rst), the
folding sources are pfet_01v8_lvt at gm/ID 12 and V_DS = 0.2 V, the sinks
nfet_01v8_lvt at gm/ID 12 and L = 0.5 um under the common-mode feedback, and
the load is eight C_j plus 0.6 pF.

59 units pass, all with boosters of loop gain 100. Every unit with a loop
gain of 50 misses the gain of 2900 at the high end of the swing, where the
PMOS cascode has 0.17 V of V_DS at 1.3 V (12 of them also miss the folding
pole). Of the units with 100, twelve with a branch of 0.3 and a short pair
put the folding pole under 3/tau, and one misses tau. The boosters to be
designed therefore need a loop gain of about 100 (40 dB) over the swing at
every corner.

The drawn unit has its input at gm/ID 18 and L = 0.15 um, a branch of 0.4
and 5.4 um MIM units. Its N* is 469.5 (487.2 from the parabola) with
tau* = 0.569 ns, far above the budget, so N = 57.14 is drawn, the most that
1.6 mA allows, where tau is 1.459 ns at ss_hot against 2.26 ns.

=======  ======  ======  =====  ======  ======  ======  ======  =====  =====  ======  =====  ========
Corner   C_j fF  C_L pF  G_tau  g_m mS  C_i pF  tau ns  t_s ns  Gain   Swing  VSUM V  Pole   Noise uV
=======  ======  ======  =====  ======  ======  ======  ======  =====  =====  ======  =====  ========
tt       124.8   1.599   5.61   10.29   0.111   1.168   8.16    8584   336    0.841   3.3    123.4
ss_hot   145.2   1.762   5.52   8.98    0.110   1.459   10.00   3554   319    0.869   3.4    124.5
ff_cold  105.0   1.440   5.73   11.97   0.114   0.918   6.58    12264  356    0.816   3.5    119.9
ss_cold  145.2   1.762   5.53   11.86   0.112   1.098   7.92    6572   355    0.934   4.0    103.4
=======  ======  ======  =====  ======  ======  ======  ======  =====  =====  ======  =====  ========

t_s is the settling time of the largest residue with slewing (1.43 ns to
1.79 ns of it slewing), against 16.5 ns. The gain is the least of VCM and
both ends of ±0.28 V, swing is in mV a side, and Pole is omega_f tau. C_k is
40.7 fF to 40.9 fF, of which the reset switch (1.28 um at L = 0.15 um, sized
at ss_hot) adds under 1 fF. VSUM comes out 0.82 V to 0.93 V, above the plan's
0.56 V to 0.75 V, because the pair's V_GS with its body effect is near
0.62 V to 0.73 V over the tail's 0.2 V.

======  ==============  =======  ====  ===  =====  =====
Role    Device          W um     L um  nf   gm/ID  I uA
======  ==============  =======  ====  ===  =====  =====
input   nfet_01v8_lvt   96.84    0.15  20   18.00  571.4
tail    nfet_01v8_lvt   621.79   1.00  125  14.00  1142.9
psrc    pfet_01v8_lvt   1276.96  0.50  256  12.00  800.0
pcas    pfet_01v8_lvt   559.36   0.50  112  14.00  228.6
ncas    nfet_01v8_lvt   134.61   0.50  27   18.00  228.6
sink    nfet_01v8_lvt   43.10    0.50  9    12.00  228.6
reset   nfet_01v8_lvt   1.28     0.15  1    \-     \-
======  ==============  =======  ====  ===  =====  =====

Widths and currents are a device's at N = 57.14 and gm/ID is at tt.

``sizer predict`` at the same commit gives the two input-pair faults at the
drawn N:

==============================  =======  ======  ======  ======  ======  ========
Case                            Corner   G_tau   g_m mS  tau ns  t_s ns  Error %
==============================  =======  ======  ======  ======  ======  ========
as drawn                        ss_hot   5.52    8.98    1.459   10.00   0.0002
half width, tail unchanged      tt       5.39    8.55    1.350   9.22    0.0001
half width, tail unchanged      ss_hot   5.33    7.51    1.684   11.33   0.0013
half width, tail unchanged      ff_cold  5.47    9.90    1.057   7.37    0.0000
half width, tail unchanged      ss_cold  5.34    9.60    1.310   9.12    0.0001
half N                          tt       5.39    5.14    2.242   14.69   0.0209
half N                          ss_hot   5.33    4.49    2.817   18.45   0.1177
half N                          ff_cold  5.46    5.98    1.747   11.45   0.0019
half N                          ss_cold  5.33    5.93    2.119   13.88   0.0128
==============================  =======  ======  ======  ======  ======  ========

At the drawn N C_i is only a small part of G_tau, so the pair at half width
now settles more slowly (tau up 15% at ss_hot), but it still settles to
0.0013% of R and the settling row will not catch it. The pair at half N
misses the 0.1% row at ss_hot only, by 18%.

For comparison, ``sizer size sizer/stages/mdac4_pmos.tcl`` at the same
commit tries 72 PMOS-input units with the same load, budget and checks
(input gm/ID 12, 16 and 20, L 0.35 um and 0.5 um, booster gains of 30 and
100, branches of 0.3, 0.5 and 0.75, MIM sides of 5.4 um and 6.0 um). None
passes. The best (input gm/ID 12, L = 0.35 um, branch 0.3, 5.4 um MIM units)
reaches tau = 2.792 ns at ss_hot and a settling error of 0.11% of R with
N = 61.54 at 1.6 mA (N* = 181, tau* = 2.146 ns), and misses both settling
checks. At ss_hot the drawn NMOS pair has 1.33 times the g_m of that PMOS
pair (8.98 mS against 6.74 mS) with a fifth of its C_i (0.110 pF against
0.580 pF), so the same budget settles 1.9 times faster.

With the drawn junctions (``make build/sizer/predictions.tsv`` at commit
f5e365c, tables rebuilt), the drains of the cascodes and of the folding
sources shrink, and 71 units pass instead of 59. The folding pole no longer
stops the units with a branch of 0.3, but for the input at gm/ID 21 and
L = 0.15 um with 5.4 um units (2.96/tau at tt with boosters of 100). The
sizer now chooses the same unit as before with a branch of 0.3 instead of
0.4, at N = 61.54 instead of 57.14, both the most that 1.6 mA allows. The
unit drawn in ``xschem/ota.sch`` is still the one above. It is kept as the
first amplifier, whose figures doc/ota.rst records, and ``make sizes`` is
run for the sizer's unit in the amplifier's second attempt. Until then
``tests/sizer_ota.test`` lists ``ota_schematic_sizes`` as a miss, and the
``sizer`` and ``ota`` benches build their network and take their prediction
from the new choice while they simulate the first amplifier.

=====================  ===========  ===========  ===========  ===========
At ss_hot              Branch 0.4,  Branch 0.4,  Branch 0.3,  Branch 0.3,
                       before       after        before       after
=====================  ===========  ===========  ===========  ===========
N                      57.14        57.14        61.54        61.54
C_M                    0.374 pF     0.244 pF     0.302 pF     0.197 pF
Folding node           1.556 pF     1.222 pF
tau                    1.459 ns     1.379 ns     1.321 ns     1.261 ns
Pole times tau         3.4          4.0          2.7          3.3
Result                 chosen       passes       fails pole   chosen
=====================  ===========  ===========  ===========  ===========

The rows of the branch-0.3 unit after the change are ``sizer size``'s own
printout. Its figures before, and C_M and the folding node of the
branch-0.4 unit after, come from one-off stage files that hold only that
unit (not kept in the repository), run with the code and tables of commit
ee2e859 and of commit f5e365c. At ss_hot the branch-0.4 unit's folding node
holds 46 fF of the pair's drain, 481 fF of the folding sources' drains,
432 fF of the cascode's C_gs and 262 fF of its C_sb, of which 196 fF is its
source junction. Its drawn drain junction, which stood in before, is
159 fF. ``build/sizer/predictions.tsv`` now holds the branch-0.3 unit at
N = 61.54 (tau 1.011 ns at tt and 1.261 ns at ss_hot, against 1.168 ns and
1.459 ns before).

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

- The common-mode feedback's loop. The unit choice's settling checks use
  the note's one pole; the step model of the hold-phase network, with the
  folding node and the boosters, is fitted for the written unit only
  (doc/boosters.rst).
- The boosters' A_b is taken at VCM over the whole swing, and their tails
  are ideal current sources in the network. A booster pair folded into PMOS
  sources (design review U3's fix where the pair is short) is not a kind of
  the sizer's.
- The pair's current change during slewing is taken as linear in the summing
  node's jump up to the pair's own current, and the kick-back of a following
  stage whose bottom plates still hold the previous code is not in the step.
- The reset switch's narrow width is looked up in tables swept at the stage's
  finger width, and its on resistance is the chord at 50 mV. The series
  resistance of the bottom-plate input switches is not in the track check.
- Each role is drawn as one device a side, as ``xschem/ota.roles`` has it.
  A role split into several instances would have more junction. The reset
  switch is taken as one finger.
- The junction terms are found at the finger width, so a drawn finger of
  another width is off by its effective width's edge (about 0.05 um of W a
  finger for nfet_01v8_lvt), and the drain junction is taken at the
  terminal voltage, without the drop across the diffusion resistor.
- Flicker noise and the noise of the cascodes, the tail, the common-mode
  feedback's switches and the references.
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
input-pair faults (g_m, C_i, G_tau, tau and the current).

The newer parts have their own hand cases. A slewing step (g_m 5 mS,
G_tau 7, C_L,total 2 pF, I_F 100 uA, 0.28 V) slews for 2.8 ns and settles
after 19.202 ns, and a branch just above the pair's 200 uA change does not
slew. The folding-node pole of each topology is 1.25e10 rad/s and 5e9 rad/s
for hand-made devices. The node voltages of both topologies, the reset switch
of the synthetic nfet (1709.40 ohm um at tt, a width of 4.2049 um set at
ss_hot for N = 40, in both orders of the corners), the gain held over the
swing with a gm/gds that falls under 0.3 V (3941 at the low end against 6620
at VCM, both cascodes boosted by 16) and a load of eight C_j are each worked
out in the test's comments. The synthetic stage has a symmetrical booster on
each cascode, whose gain is worked from the synthetic laws (A_b = 16 at tt and
14.4 at ss_hot), and a unit without boosters keeps its cascodes' own gain
of 534.
The N drawn is tested with a budget 0.1% below and above N* times the unit
current. The unit choice is tested in both orders of the candidates: the
least tau of those that pass, the fastest unit rejected for a folding pole
under 3/tau, the best failing unit by the greatest rank, and C_j of 120 fF
against 165 fF, where the faster unit follows the load (on synthetic units
and on the device tables). The worst-corner picks are tested with unequal
values at two corners in both orders, and every check has a case just past its
limit. The checks of the booster change (the slope error of either sign, both
phase margins, the booster between twice the crossing and its node's pole, and
the room of the boosters and at the crossings) have theirs on one passing
unit's figures, and the rank and the best unit are tested with unequal margins
in both orders. When no unit passes, ``sizer size -out`` exits with status 3,
prints the missed check with its figure and writes the predictions, while a
missing or garbled stage file exits with 1 and a bad option with 2. The sign-off fault ``gtau_without_ci`` removes C_i from G_tau and must
fail the hand-calculated G_tau test.

The drawn junctions have hand cases of their own in
``tests/sizer_model.test``. A device of 5 um a unit with the terms
cj_area 1 fF/um², cj_perimeter 0.03 fF/um and cj_gate 0.07 fF/um on the
drain (1.1 fF/um², 0.03 fF/um and 0.12 fF/um on the source) has a drain
junction of 2.1174 fF at nf = 1, 2.4674 fF at nf = 2, 9.5196 fF at nf = 7
and 9.8696 fF at nf = 8, and a source junction of 2.5124 fF, 5.0248 fF,
11.8496 fF and 14.362 fF. A drawn finger keeps int((nf+1)/2)/nf of a single
finger's drain area and perimeter and int((nf+2)/2)/nf of its source's
(1/2 and 5/8 at nf = 8, 4/7 for both at nf = 7). The fingers are tested
just below, at and above a whole number of fingers, the folding pole of
eight such units is 1.243795e10 rad/s, and the reset switch's drain with
these terms is 2.42 fF/um and 0.0174 fF at the ends of the strip. A missing
or garbled term, a negative area term, nf of 0 or 2.5 and an N or finger
width of 0 fail with a clear error. ``tests/sizer_tables_ac.test`` holds the
sizer's C_dd, C_db and C_sb against simulation ("Device tables", section
Second simulation).

.. figure:: figures/tau_vs_n.png

   tau against N for the synthetic unit of the tests, with N* and the N drawn
   within the 1.6 mA budget marked. Made by
   ``make figures``.
