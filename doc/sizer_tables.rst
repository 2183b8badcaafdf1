Device tables
=============

Every sizing step of the sizer is a look-up in a table of the kit's devices,
as in the gm/ID method. ``sizer tables`` sweeps nfet_01v8_lvt, pfet_01v8_lvt
and nfet_03v3_nvt with ngspice at every corner of
``signoff/mdac4.limits.toml``, and on a smaller grid at the two process
crossings of ``sizer/crossings.toml`` (see Crossings), and writes one table
a corner and device to ``build/tables/CORNER/DEVICE.tsv``. ``make`` runs it
whenever the sizer's table code, the limits file, the crossings file or the
stage file changes. ``sizer::lookup`` then interpolates any quantity at a
given L, VDS and VSB, either at a VGS or at a gm/ID.

Corners
-------

The corners are read from the ``[[corner]]`` tables of the limits file, so a
new corner needs no code. The corner's ``process`` names the section of the
kit's combined model library, and ``temp`` sets the temperature. ``vdd``,
``res`` and ``cap`` are copied into the header but do not change a FET table.

ngspice spends 9 s of the 9.5 s it takes to load a whole section on the
legacy discrete models (RF, vpp capacitors, SONOS, SRAM), none of which
define our devices. The sweeps therefore take the section's ``.param`` lines
and its ``continuous/`` includes and leave the ``corners/`` and ``rescap/``
includes out. Any other kind of line in the section stops the build. The
second simulation below loads the whole section, so it checks this shortcut
as well.

Sweep
-----

Each device is drawn once for every L of its grid, all on the same four
nodes, so one nested DC sweep (VGS inner, VDS outer) covers the whole L axis.
VSB is stepped with ``alter`` between sweeps. Every device is one finger
(nf = 1) of the width that the layouts draw, the ``finger_width`` of
``sizer/stages/mdac4.tcl`` (5 um today), and every quantity per width is
divided by that width. The junctions and diffusion squares are the ones that
xschem's sky130 symbols write for one finger: ad = as = 0.29 W,
pd = ps = 2 (W + 0.29) and nrd = nrs = 0.29/W. The model's own default,
nrd = nrs = 0.14/W, would give about half the diffusion resistance that the
schematics see. The drain and source columns leave the junctions out,
because the junctions depend on how the device is drawn (see Junctions).

The sweeps run under ngspice's ``ngbehavior=hsa``, which the kit's spinit
sets and under which sign-off and every bench run the models.
``sizer::spice::run`` writes a ``.spiceinit`` with ``set ngbehavior=hsa`` and
``set num_threads=1`` into the run folder, and the build stops unless ngspice
reports the compatibility modes ``hs a`` in its output. Without hsa the kit's
models read nf, ad and as differently, and the native's vth at tt, L = 0.6 um
and 5 um reads -53 mV instead of +36 mV.

Under hsa ngspice picks a model bin by W/nf, with wmin <= W/nf < wmax. 5 um is
the lower edge of the [5, 7) um bin of both low-threshold devices and lands in
it (nlowvt_model.13 and plowvt_model.13 at L = 0.5 um, the same bin as an
nf = 8 device of 40 um), and it lies inside the native's [4, 101) um bin. The
models are continuous across that edge: ID at 4.999 um and at 5 um differs by
less than 0.15% at tt. The schematic writer draws ceil(W / finger_width)
fingers, so most drawn fingers are a little narrower than 5 um and fall into
the [3, 5) um bin. The input pair's check below, at 4.8 um fingers, agrees
with the table within 1%.

=============  =============================================  =============
Device         L (um)                                         VGS (V)
=============  =============================================  =============
nfet_01v8_lvt  0.15, 0.165, 0.18, 0.2, 0.225, 0.25, 0.28,     -0.2 to 1.5
               0.35, 0.4, 0.5, 0.6, 0.8, 1, 1.5, 2, 3, 4
pfet_01v8_lvt  0.35, 0.4, 0.5, 0.6, 0.8, 1, 1.5, 2, 3, 4      -0.4 to 1.5
nfet_03v3_nvt  0.5, 0.6, 0.7, 0.8, 0.9                        -0.8 to 1.5
=============  =============================================  =============

VGS moves in 10 mV steps, VDS from 0.05 V to 1.5 V in 50 mV steps and VSB
from 0 to 1.0 V in 0.2 V steps, for every device. VSB reaches 1.0 V because
the summing-node reset switch sits at VSUM, which the NMOS-input unit puts
near 0.8 V to 0.9 V. The pfet is swept with
negative drain voltages and a positive bulk, and its table holds magnitudes,
so its VGS of -0.4 V is a gate 0.4 V above the source. The pfet stays at
L = 0.35 um or more, as the project's requirements ask. The native stops at
L = 0.9 um because the kit has no model bin for it beyond 0.908 um.

The nfet_01v8_lvt table has 523,260 rows, the pfet's 343,800 and the
native's 207,900. With every row the sweep records ID, gm, gds, gmbs, vth,
vdsat, the core's own vgs and vds, the intrinsic capacitances and the
overlap capacitances of every instance.

Every sweep starts far enough below threshold that gm/ID has levelled off.
In the kit's models gm/ID only rises as VGS falls, towards its
weak-inversion value, and has no peak of its own. None of the three models
carries gate or GIDL current (igcmod = 0, agidl = 0), and the table's ID is
the channel current. The greatest gm/ID of every block of a table is
therefore at its first VGS point, and the look-up's search above the peak
takes the whole sweep. At tt, gm/ID rises by at most 0.02% over the first
0.1 V of the nfet_01v8_lvt sweeps, 0.05% for the pfet and 0.04% for the
native. From the earlier starts (0 V, 0 V and -0.6 V) it rose by up to
0.54%, 10.5% and 0.44%, so part of the top of weak inversion lay below the
sweep. Every device reaches gm/ID = 25 at tt at every L, VDS and VSB of its
grid. The least tops are 25.7 for nfet_01v8_lvt (L = 0.15 um,
VDS = 1.5 V), 27.5 for the pfet and 25.4 for the native (L = 0.5 um,
VDS = 1.5 V). These figures are from ``tclsh tests/all.tcl
sizer_tables_built`` at commit 5958679, whose tests hold the rise below 0.1%
and the tops at 25 or more. The figures of the earlier starts are from the
same tests (commit 9af772f) run against the tables of commit cf7584d, where
the three rise tests fail.

Each corner and device is one ngspice run with one thread, in its own folder
``build/tables/run/CORNER/DEVICE/`` (deck ``sweep.spice``, ``.spiceinit`` and
``sweep.log``). ``sizer tables`` starts them as child processes
(``sizer tables -only CORNER/DEVICE``), as many at a time as ``nproc``
reports or as ``-jobs N`` says. A failed run names its deck and the end of
its log, the others still finish, and ``sizer tables`` then exits 1. A table
is written under a temporary name and renamed when it is complete.
``rm -rf build/tables; taskset -c 0,1 make tables`` took 74.6 s and 71.8 s
at commit 2f31f90, and 93.9 s at commit 58ea53b, where VSB reaches 1.0 V,
inside the three minutes allowed for the tables. Most of it is the
nfet_01v8_lvt runs, with 17 lengths of 171 VGS points each. With the
junction runs of commit f5e365c, ``rm -rf build/tables; taskset -c 4,5 make
tables`` took 148.7 s. ``taskset -c 4,5 tclsh sizer/bin/sizer tables -jobs
2`` on an export of commit ee2e859, before the junction runs, took 136.8 s
ten minutes earlier and 154.1 s right after, on the same two cores while
other jobs used the rest of the machine, so the junction runs cost less
than that spread.

Since commit abc8173 the tables of the two crossings are built as well, and
the table writer is faster. It reads the header of a raw file line by line
and its data as bytes, and its inner loop names the ngspice readings, so
that Tcl compiles it. Every table of the four corners came out byte for
byte the same as at commit 8f450de. One nfet_01v8_lvt table at tt took
20.2 s against 24.0 s on one core (``taskset -c 0 tclsh sizer/bin/sizer
tables -only tt/nfet_01v8_lvt``), and ngspice is now most of it. The
crossings' tables took 7.7 s, 5.5 s and 4.8 s for the three devices at
sf_cold. ``rm -rf build/tables; taskset -c 0,1 make tables`` took 122.9 s
and 106.0 s for the 18 tables at commit abc8173, and 112.6 s and 110.1 s
for the 12 tables at commit 8f450de, run in turn on the same two cores while
other jobs used the machine. Earlier that hour commit 8f450de had taken
150.3 s and 146.9 s, so the machine's spread is larger than what the
crossings add. The largest grids run first and the crossings' small ones
fill the tail. With the crossings' grid of commit f983b1d (VSB to 0.8 V,
nfet_01v8_lvt from 0.25 um), ``taskset -c 2,3 tclsh sizer/bin/sizer tables
-jobs 2`` into a fresh folder took 113.1 s for the 18 tables, while other
jobs used the machine.

Short channels
--------------

The amplifier's nfet_01v8_lvt input pair may use short channels, so its
table starts at L = 0.15 um, the kit's shortest. Between 0.15 and 0.35 um
ID/W and gm/gds bend strongly with L (at gm/ID = 12, gm/gds goes from 23 at
0.18 um to 42 at 0.25 um), and linear interpolation needs the seven lengths
below 0.35 um. Halfway between them, at gm/ID = 20, VDS = 0.6 V and
VSB = 0.2 V, the table is within 1.6% of a simulation in ID/W and 1.5% in
gm/gds (the second simulation below, which allows 3%).

The kit's L bins for nfet_01v8_lvt have their lower edges at 0.15, 0.18,
0.25, 0.5, 1, 2, 4 and 8 um, and ngspice picks a bin with lmin <= L < lmax.
The 5 um finger at L = 0.15 um lands in nlowvt_model.16, the
[0.15, 0.18) x [5, 7) um bin, as ngspice reports under hsa in the second
simulation. The grid points 0.18 and 0.25 um are lower edges, so the table
holds the bin above at each of them.

At tt the bins meet without a step. No quantity changes by more than about
0.01% from 0.01 nm below 0.18 or 0.25 um to the edge itself, and the table
agrees with simulations just below the edges as it does at 0.15 um. At the
other three corners the bins do not meet, and the model jumps at the edges.
The kit's ss and ff sections cause it, not the temperature. A one-off deck,
not kept in the repository, found no jump for tt at -40 and 85 C and jumps
for ss and ff at 27 C. The table below gives the larger jump of each
quantity at gm/ID = 12 and 20, as the value at the edge over the value just
below it. VGS is the one that the tt table gives at the edge, with
VDS = 0.6 V and VSB = 0.2 V.

=======  ========  =======  ======  =======  =====
Corner   Edge      ID/W     gm/ID   gm/gds   Cgg
=======  ========  =======  ======  =======  =====
ss_hot   0.18 um   +3.0%    -1.3%   +8.1%    -0.6%
ss_hot   0.25 um   +7.7%    -1.5%   +5.5%    +0.3%
ff_cold  0.18 um   -17.9%   +4.6%   -12.2%   +0.2%
ff_cold  0.25 um   -5.2%    +1.0%   -7.9%    -0.1%
ss_cold  0.18 um   +20.0%   -4.3%   +11.7%   -0.5%
ss_cold  0.25 um   +5.9%    -0.6%   +5.4%    +0.3%
=======  ========  =======  ======  =======  =====

At ss_hot, ff_cold and ss_cold the table is therefore not continuous with
the model below 0.18 and 0.25 um. It matches the model at its grid points,
but just below each edge it gives the bin above, so a look-up there is off
by up to the jump (ID/W by 20% at ss_cold just below 0.18 um). A device
drawn at a grid length has no such error. The edges at 0.5, 1, 2 and 4 um, which the
grid had before, were not measured here. The figures are from ``tclsh
tests/all.tcl sizer_tables_ac`` at commit 5958679, whose bin-edge tests
hold the list of quantities that jump by more than 2% at each corner.

Reading ngspice
---------------

ngspice reports the BSIM4 capacitances of the intrinsic device only, as
cXY = dQX/dVY, so every off-diagonal one is negative. The overlap
capacitances (cgso, cgdo, cgbo) are separate readings, and so are the
junctions (capbd, capbs), which the table keeps apart. The table combines
the readings as follows. Every gate column must be positive, and so must
the drain and source columns with the swept finger's own junctions added,
or the build stops.

======  ==================================  ===================================
Column  From the ngspice readings           Meaning
======  ==================================  ===================================
cgg_w   cgg + cgso + cgdo + cgbo            gate to everything
cgs_w   -cgs + cgso                         gate to source
cgd_w   -cgd + cgdo                         gate to drain (Miller)
cdd_w   cdd + cgdo                          drain to everything, no junction
cdb_w   -cdb                                drain to bulk, no junction
csb_w   -csb                                source to bulk, no junction
======  ==================================  ===================================

The kit's devices also carry source and drain diffusion resistors outside
the BSIM4 core (about 27 ohm each for nfet_01v8_lvt at 5 um, 91 ohm for the
pfet), and ngspice's gm, gds and gmbs belong to the core. For
nfet_01v8_lvt at 50 uA that gm is 1.3% above the gm seen at the terminals,
and the gap grows with current. We find the two resistors of each instance
at its point of largest current, from the terminal voltages against the
core's vgs and vds, and divide gm by
1 + (gm + gmbs) Rs + gds (Rs + Rd). gm/gds and gmb/gm keep the core's ratios,
because the terminal gds and gmbs share that divisor. fT is
gm / (2 pi Cgg) with the terminal gm and the total Cgg. ID, vth and vdsat
come from BSIM4 as they are, in the nfet's sense for the pfet, so vth is
positive for an enhancement device and negative for the native at short L.

Junctions
---------

The drain and source junctions of a drawn device depend on how its fingers
share their diffusions. xschem's sky130 symbols give a device of width W in
nf fingers int((nf + 1)/2) drain strips and int((nf + 2)/2) source strips,
each W/nf wide and 0.29 um long, and count every strip's perimeter whole:

.. code-block:: none

   ad = int((nf+1)/2) (W/nf) 0.29      pd = 2 int((nf+1)/2) (W/nf + 0.29)
   as = int((nf+2)/2) (W/nf) 0.29      ps = 2 int((nf+2)/2) (W/nf + 0.29)

A finger of an nf = 8 device therefore has half the drain area and
perimeter of the table's single finger, and int((nf+1)/2)/nf in general.
Scaling the single finger's junction by that share is not enough, because
BSIM4 (permod = 1) splits the perimeter into the gate edge, which every
finger keeps whole, and the rest: a junction is ad C_j + (pd - W) C_jsw +
W C_jswg. In the kit's nfet_01v8_lvt the gate edge (cjswgs 0.180 fF/um) is
5.6 times the rest of the sidewall (cjsws 0.032 fF/um), and in the pfet
2.6 times. We write a junction as

.. code-block:: none

   C_junction = ad cj_area + pd cj_perimeter + W cj_gate

so that the drawn ad, pd and W enter as xschem writes them, and
cj_gate = C_jswg - C_jsw corrects the gate edge (it is negative for the
native, whose gate edge is the smaller). Each table run holds three more
fingers at the finger width and the longest L, turned off with the gate
0.5 V below the source (above it for the pfet): the swept finger's
geometry, the same without its area, and that at twice the perimeter.
Their capbd and capbs give the three terms of the drain and the source
exactly. They run in a deck of their own (``junction.spice``), swept over
VDS at every VSB, because a junction depends on its own voltage alone. The
terms of the drain are kept at every VDB = VDS + VSB of the grid (0.05 V to
2.5 V) and those of the source at every VSB, in the header, and the build
stops if the source's terms change with VDS or the drain's differ between
two points of the same VDB by more than 1e-6. With the gate on the source
the native conducts, and in a trial its source junction moved with VDS by
a few parts in a million, which that check stopped.

The sizer builds C_dd, C_db and C_sb of every device from its own drawn nf
("Sizer: equations, choice of N and the schematic writer", section The unit
amplifier).

Table format
------------

A table is tab-separated text. Header lines start with ``#`` and hold a key
and its value:

==========  ===========================================================
Key         Value
==========  ===========================================================
generator   the command that wrote it
corner      corner name
device      device name
polarity    nfet or pfet, and for the pfet that voltages and currents
            are magnitudes
model       model library and section
temp        temperature
vdd         the corner's supply, which the sweep does not use
passives    the corner's res and cap, which FET tables do not depend on
instance    W, nf, junctions, nrd and nrs of the swept device
junction    how the junction terms were found, and that the drain and
            source columns leave the junctions out
width       the finger width and the stage file it was read from
spiceinit   the start-up lines of the run folder (hsa, one thread)
gm          where gm is taken
grid        only in a crossing's table: that its grid is reduced, and
            to which L and VSB
l, vds,     every grid value of that axis
vsb, vgs
vdb         every VDS + VSB of the grid, the axis of the drain's
            junction terms
``cjd_*``   the drain's junction terms cjd_area, cjd_perimeter and
            cjd_gate at every vdb, in F/um2, F/um and F/um
``cjs_*``   the source's junction terms cjs_area, cjs_perimeter and
            cjs_gate at every vsb
order       the row order, VGS fastest, then VDS, then L, then VSB
units       the unit of every column
==========  ===========================================================

The column names follow on one line, then one row a grid point:

========  =======  ==============================================
Column    Unit     Quantity
========  =======  ==============================================
l         um       channel length
vds       V        drain-source voltage
vsb       V        source-bulk voltage
vgs       V        gate-source voltage
id_w      A/um     drain current per width
gm_id     1/V      gm/ID
gm_gds    1        intrinsic gain
gmb_gm    1        body-effect ratio
vth       V        threshold voltage
vdsat     V        saturation voltage
ft        Hz       transit frequency
cgg_w     F/um     capacitances per width, as in the table above
cgs_w     F/um
cgd_w     F/um
cdd_w     F/um
cdb_w     F/um
csb_w     F/um
========  =======  ==============================================

Look-up
-------

.. code-block:: tcl

   sizer::lookup CORNER DEVICE QUANTITY L VDS VSB BY VALUE

returns QUANTITY at L (um), VDS and VSB (V, magnitudes for the pfet), where
BY is ``gm_id`` (VALUE in 1/V) or ``vgs`` (VALUE in V). QUANTITY is one of the
table's columns from ``id_w`` to ``csb_w``, ``vgs`` or a junction term
(``cjd_area`` to ``cjs_gate``). A junction term is interpolated linearly in
VDB = VDS + VSB for the drain and in VSB for the source, and BY and VALUE do
not change it, but L, VDS and VSB must still lie in the table. For example,
the Cgg per width of an nfet_01v8_lvt input device at L = 0.5 um,
VDS = 0.6 V, VSB = 0.2 V and gm/ID = 12 at tt is

.. code-block:: tcl

   sizer::lookup tt nfet_01v8_lvt cgg_w 0.5 0.6 0.2 gm_id 12   ;# 3.01e-15

Each table is read and checked once a process, which takes about 4 s for
nfet_01v8_lvt and 2 s for the others, and kept while its file is unchanged.
A look-up takes the grid points on either side of L, VDS and VSB (one point
where the value lies on the grid) and interpolates linearly between them. In each of these up to eight columns it
interpolates linearly along VGS, or, for a look-up by gm/ID, between the two
rows whose gm/ID brackets VALUE. gm/ID is searched from its greatest value
upwards in VGS only, because below a peak the same value would come again
at a lower VGS. In the kit's models the greatest value is at the first VGS
point (see Sweep).

A request outside the grid is an error that names the axis, the value and the
range, and so is a gm/ID above the peak or below the least value of any of
the columns used. Nothing is clamped. CORNER may be a corner of the limits
file or a crossing, and a name that is neither is an error that lists both.
A missing table, an unknown device, an unknown quantity and a table that
fails its checks are errors too.
A table fails when a header key is missing or given twice, an axis is not a
rising list of finite numbers, the vdb axis does not reach from the least
VDS to the greatest VDS + VSB, a junction term has not one value for every
point of its axis or is not a finite number (above zero, but for the gate
terms), the corner or device differs from the one asked for, a crossing's
table has no grid line or a corner's has one, the polarity
is not the device's, the column names differ, a row
has the wrong number of fields, any value is not a finite number, or a row
is missing or out of place. Every one of these errors names the file and the
line, and a missing key is reported at the last line of the header.

Second simulation
-----------------

``tests/sizer_tables_ac.test`` compares the tt tables with ngspice runs in one
deck that loads the whole model section and runs under hsa through
``sizer::spice::run``. Each device is simulated three times at one point,
once as the table's single finger and once each with seven and eight
fingers of the same width (W = 35 um and 40 um) whose ad, as, pd, ps, nrd
and nrs are the expressions of the kit's xschem symbol, copied unchanged,
as a schematic netlist carries them. Every instance is biased from a source
at 0.3 V (nfet) or 1.2 V (pfet) instead of ground and takes VGS from the
table at gm/ID = 12. Capacitances come from the imaginary part of terminal
currents at 1 MHz with one terminal driven at a time: Cgg from the gate
current with the gate driven, Cgd from the gate current with the drain
driven (the Miller current), Cgs the same with the source driven, Cdd from
the drain current with the drain driven, and Cdb and Csb from the drain and
source currents with the bulk driven. gm, gds and gmbs come from .op runs
with VGS, VDS or VSB moved by 1 mV either way, ID from the .op itself, and
fT from that gm and Cgg. The deck prints its figures into a file of its run
folder, because ngspice's warnings on stderr can break into a line of its
output.

The single finger must agree within 5% for the gate capacitances and fT,
1% for gm/ID and ID/W and 3% for gm/gds and gmb/gm. The eight fingers must
agree within 2% for ID/W, gm/ID, gm/gds, gmb/gm, Cgg, Cgs, Cgd and fT. The
figures below are from ``tclsh tests/all.tcl sizer_tables_ac`` at commit
202bf03, and came out the same at commit f5e365c. The error is table
against simulation.

==============  ==========  =========  ==========  ==========  ========  ========
Device          Point       Quantity   Table       nf = 1      Error     nf = 8
==============  ==========  =========  ==========  ==========  ========  ========
nfet_01v8_lvt   L 0.5 um,   Cgg/W      3.013 fF    2.991 fF    +0.73%    +0.73%
                VDS 0.6 V,  Cgd/W      0.2612 fF   0.2615 fF   -0.12%    -0.12%
                VSB 0.2 V   Cgs/W      2.497 fF    2.472 fF    +1.04%    +1.04%
                            gm/ID      12          11.996      +0.03%    +0.02%
                            ID/W       6.149 uA    6.144 uA    +0.09%    +0.09%
                            gm/gds     72.15       72.26       -0.15%    +0.32%
                            gmb/gm     0.1550      0.1550      +0.01%    +0.09%
                            fT         3.892 GHz   3.921 GHz   -0.74%    -0.76%
pfet_01v8_lvt   L 0.5 um,   Cgg/W      1.612 fF    1.608 fF    +0.26%    +0.26%
                VDS 0.6 V,  Cgd/W      0.02021 fF  0.02040 fF  -0.93%    -0.93%
                VSB 0.2 V   Cgs/W      0.9522 fF   0.9470 fF   +0.55%    +0.55%
                            gm/ID      12          12.000      -0.00%    -0.00%
                            ID/W       0.8255 uA   0.8253 uA   +0.03%    +0.03%
                            gm/gds     22.08       22.08       -0.01%    -0.01%
                            gmb/gm     0.1979      0.1979      +0.00%    -0.00%
                            fT         0.9777 GHz  0.9803 GHz  -0.26%    -0.26%
nfet_03v3_nvt   L 0.6 um,   Cgg/W      1.408 fF    1.403 fF    +0.33%    +0.25%
                VDS 0.6 V,  Cgd/W      0.2723 fF   0.2728 fF   -0.17%    -0.17%
                VSB 0.2 V   Cgs/W      1.031 fF    1.025 fF    +0.58%    +0.45%
                            gm/ID      12          11.996      +0.03%    +0.54%
                            ID/W       3.862 uA    3.859 uA    +0.08%    -1.19%
                            gm/gds     10.27       10.26       +0.05%    +0.15%
                            gmb/gm     0.1767      0.1767      -0.01%    +0.07%
                            fT         5.234 GHz   5.252 GHz   -0.34%    -1.03%
==============  ==========  =========  ==========  ==========  ========  ========

Per width means per um of W. The low-threshold devices read the same at
nf = 8 as at nf = 1 for everything but the junctions. The native's
threshold shift in the kit has terms in 1/W of the whole device, so its
nf = 8 device draws 1.2% more current than eight single fingers would. With
the core's gm instead of the terminal gm, gm/ID would come out 1.2% high for
nfet_01v8_lvt at this point, which the 1% limit catches. The pfet's Cgd is
small because its overlap capacitance is 20 aF/um in the kit.

Cdd, Cdb and Csb are held to the sizer's figures for the device as drawn
(``sizer::model::drawn``): the table's columns without junctions and the
junction terms at the drawn ad, as, pd and ps, within 5% at nf = 1, 7 and 8.
The table below gives the error, sizer against simulation, from ``tclsh
tests/all.tcl sizer_tables_ac`` at commit f5e365c. The last column is the
table's Cdd and Cdb of the single finger against the eight fingers, as the
sizer took them before (commit 202bf03).

==============  ========  =========  ========  ========  ========  ============
Device          Quantity  Sizer,     nf = 1    nf = 7    nf = 8    Before,
                          nf = 8                                   nf = 8
==============  ========  =========  ========  ========  ========  ============
nfet_01v8_lvt   Cdd/W     0.4951 fF  -0.05%    -0.27%    -0.29%    +32.6%
                Cdb/W     0.3764 fF  -1.70%    -3.56%    -4.13%    +37.4%
                Csb/W     0.5713 fF  +1.88%    +3.49%    +3.65%
pfet_01v8_lvt   Cdd/W     0.2692 fF  -0.00%    -0.08%    -0.10%    +61.3%
                Cdb/W     0.3407 fF  -0.76%    -1.23%    -1.42%    +46.5%
                Csb/W     0.5053 fF  +0.78%    +1.18%    +1.21%
nfet_03v3_nvt   Cdd/W     0.3968 fF  +0.05%    -0.06%    -0.07%    +47.1%
                Cdb/W     0.1733 fF  -1.10%    -2.38%    -3.03%    +102%
                Csb/W     0.2718 fF  +1.19%    +2.31%    +2.35%
==============  ========  =========  ========  ========  ========  ============

Cdd, which the sizer's C_M and folding node take, agrees within 0.3%. Cdb
and Csb stand off by up to 4% in opposite directions, more at eight fingers
than at one. The junctions are not the cause: the sizer's drain junction of
the eight-finger nfet_01v8_lvt equals the capbd that ngspice's .op reports
for it (9.319 fF at VDB = 0.8 V, in a one-off deck not kept in the
repository), so the .op's intrinsic cdb and csb and the bulk-driven AC
currents differ, for a reason not found yet.

nfet_01v8_lvt is also simulated as a single finger at L = 0.15 um and just
below the bin edges, at 0.17999 and 0.24999 um, with VDS = 0.6 V,
VSB = 0.2 V and gm/ID = 12, and halfway between the short lengths of the
grid at gm/ID = 20. ngspice's ``showmod`` names the model bin of every
instance, and the one at 0.15 um must be nlowvt_model.16 with its limits
around 0.15 um and 5 um. ID/W must agree within 1%, gm/gds within 3% and Cgg
within 5% at the first three points, and ID/W and gm/gds within 3% halfway
between grid points. The figures below are from ``tclsh tests/all.tcl
sizer_tables_ac`` at commit 5958679, in which the rows of the table above
came out unchanged.

=============  ========  ==========  ==========  ======
Point          Quantity  Table       Simulation  Error
=============  ========  ==========  ==========  ======
L 0.15 um      ID/W      19.91 uA    19.89 uA    +0.09%
               gm/gds    15.27       15.28       -0.06%
               Cgg/W     1.200 fF    1.182 fF    +1.53%
L 0.17999 um   ID/W      17.92 uA    17.90 uA    +0.10%
               gm/gds    23.08       23.07       +0.04%
               Cgg/W     1.369 fF    1.349 fF    +1.48%
L 0.24999 um   ID/W      12.17 uA    12.16 uA    +0.09%
               gm/gds    41.99       42.05       -0.13%
               Cgg/W     1.738 fF    1.718 fF    +1.15%
=============  ========  ==========  ==========  ======

Halfway between grid points the error of ID/W lies between -1.61%
(0.315 um) and +1.38% (0.1575 um), and that of gm/gds between -1.46%
(0.2125 um) and +0.59% (0.1575 um). The same test file runs the bin-edge
decks of the section on short channels at every corner.

The same test run against the tt tables of the earlier recipe (6 um, the
model's nrd and nrs, no hsa, as built by commit 6953bd4, with the table
folder pointed at them and a polarity line added to the nfet tables) failed
26 of its 60 cases: ID/W was 5.6% off for both
low-threshold devices, gm/gds 8.2% for nfet_01v8_lvt, Cgs 8.1% for the pfet,
and the native's ID/W a factor of three.

``tests/sizer_mdac4.test`` checks the unit's input capacitance c_i, which is
Cgg/W times the unit's width, against a second simulation as well. The unit's
input device (pfet_01v8_lvt, W 66.94 um, L 0.5 um) is drawn with 14 fingers as
the schematic writer would draw it, biased at the VGS that the table gives for
its gm/ID of 16 with VDS 0.45 V and VSB 0, and its Cgg is taken from the gate
current at 1 MHz under hsa. c_i is 84.23 fF against 84.71 fF simulated
(-0.58%, ``tclsh tests/all.tcl sizer_mdac4`` at commit 202bf03), and the test
allows 3%.

``tests/sizer_tables_built.test`` loads every table that ``make`` built, at
every corner of the limits file, and checks that gm/ID stays below q/kT at
the corner's temperature and reaches at least half of it, that every
capacitance, ID/W and fT is positive, and that the header records the
stage's finger width, nrd and nrs of 0.29/W and hsa. The kit gives drain
and source junctions the same law, so the drain's terms at VDB = v must be
the source's at VSB = v within 1e-4, and the swept finger's junction must
be positive on both sides. At tt it also checks that every sweep starts
where gm/ID has levelled off and that every L reaches gm/ID = 25, as given
under Sweep.

Crossings
---------

The boosters' pairs must stay in saturation at the sf and fs crossings at
-40 C and 1.3 V (design review, section "Review of the booster change", U3),
and neither crossing is a corner of the limits file. ``sizer/crossings.toml``
names them as ``[[corner]]`` tables in the limits file's format, ``sf_cold``
and ``fs_cold``, and ``sizer tables`` builds their tables beside the
corners' (``-crossings FILE`` names another file). Sign-off never reads
this file and runs neither crossing. A crossing with the name of a corner
of the limits file, a process that is no section of the kit's library and
a garbled file each stop ``sizer tables`` before any run. The name clash
stops every look-up too, because both tables would share one folder.

The crossings' tables serve the boosters' check alone, so their grid is
reduced to keep ``make tables`` inside its three minutes:

=============  ==================================================  ==================
Device         L (um)                                              VSB (V)
=============  ==================================================  ==================
nfet_01v8_lvt  0.25, 0.28, 0.35, 0.4, 0.5, 0.6, 0.8, 1              0 to 0.8 by 0.2
pfet_01v8_lvt  0.35, 0.4, 0.5, 0.6, 0.8, 1                         0 to 0.8 by 0.2
nfet_03v3_nvt  0.5 to 0.9, as in the full grid                     0, 0.2, 0.4
=============  ==================================================  ==================

VGS and VDS keep their full axes. Each list is a run of the full grid, so a
look-up inside it interpolates between the same points as at a corner. At a
crossing the sizer looks up only the cascodes (at V_SB 0.2 V) and the
boosters' parts, whose pairs sit about 0.6 V over their rail, so VSB
reaches 0.8 V for both 1.8 V devices since commit f983b1d (abc8173 stopped
at 0.4 V, which the boosters' pairs outran), and nfet_01v8_lvt starts at
the turning mirror's 0.25 um. A
crossing's table says so in its ``grid`` header line, and a look-up outside
it is an error that names the reduction:

.. code-block:: tcl

   sizer::lookup sf_cold nfet_01v8_lvt vgs 2 0.6 0.2 gm_id 12
   ;# L = 2 um is outside the table (0.25 to 1 um), which holds the reduced grid of a crossing

The junction fingers of a crossing sit at the device's longest L of the full
grid, as at the corners, because a junction does not depend on L. A length
or a VSB that the boosters need beyond these lists is added in
``crossing_grid`` of ``sizer/tables.tcl``, at about 0.6 s of the two-core
build for each length of nfet_01v8_lvt.

The stage file's ``crossings`` key reads the same file into the stage as
``crossings``, in the shape of ``corners`` (name to vdd, temp and cap) with
the process added. Its path is taken from the stage file's folder, and
``sizer/stages/mdac4_common.tcl`` gives ``crossings ../crossings.toml``. A
crossing without ``cap`` takes the typical capacitors, a crossing with the
name of a corner of the stage is an error, and a stage without the key has
no ``crossings``.

In this kit ``fs`` is the slow NMOS and fast PMOS crossing. The continuous
models move only the threshold at a process corner (their mobility and
oxide terms are commented out), and the ``fs`` section gives the
low-threshold nfet 27 mV more (19 mV at ss) and the low-threshold pfet a
threshold 155 mV nearer zero (90 mV at ff). The legacy corner files agree,
with the oxide 5.2% thicker for the nfet and 5.2% thinner for the pfet at
fs. The V_GS that gm/ID = 12 needs at L = 0.5 um (0.6 um for the native),
VDS = 0.6 V and VSB = 0.2 V, from ``sizer::lookup`` at commit abc8173:

========  =============  =============  =============
Corner    nfet_01v8_lvt  pfet_01v8_lvt  nfet_03v3_nvt
========  =============  =============  =============
ss_cold   0.765 V        0.807 V        0.227 V
ff_cold   0.718 V        0.609 V        0.164 V
sf_cold   0.706 V        0.867 V        0.135 V
fs_cold   0.777 V        0.541 V        0.256 V
========  =============  =============  =============

The crossing where the boosters' NMOS pair has its least V_GS and the PMOS
mirror diode its largest V_SG, which the design review calls fs, is
therefore the kit's ``sf``. Both crossings are built, so the check sees it.
``tests/sizer_crossings.test`` holds the order that fs as the fast NMOS
crossing would give (nfet V_GS at fs_cold below ss_cold's, pfet |V_GS| at
fs_cold above ff_cold's), and those two cases are listed misses. It also
holds the kit's own order.

The same test file compares the fs_cold tables with a deck of its own that
loads the whole ``fs`` section at -40 C under hsa. Each device is one
finger drawn with the xschem symbol's expressions, biased from a source at
0.3 V (nfet) or 1.2 V (pfet) at the table's V_GS for gm/ID = 12, with
ID from the .op and gm from VGS moved by 1 mV either way. Both must agree
within 2%. From ``tclsh tests/all.tcl sizer_crossings`` at commit abc8173,
table against simulation:

=============  ========  ==========  ==========  ======
Device         Quantity  Table       Simulation  Error
=============  ========  ==========  ==========  ======
nfet_01v8_lvt  ID/W      8.894 uA    8.886 uA    +0.09%
               gm/ID     12          11.995      +0.04%
pfet_01v8_lvt  ID/W      1.2227 uA   1.2220 uA   +0.06%
               gm/ID     12          11.999      +0.01%
nfet_03v3_nvt  ID/W      5.590 uA    5.585 uA    +0.09%
               gm/ID     12          11.995      +0.05%
=============  ========  ==========  ==========  ======

The test file also reads good, garbled, clashing and missing crossings
files, a crossing at the process ``nokit``, the stage key, look-ups at both
crossings and outside their grids, and an unknown crossing.
``tests/sizer_tables_built.test`` checks the crossings' tables as it checks
the corners', and that each holds its reduced grid.

Figures
-------

The figures show gm/ID against ID/W and gm/gds against gm/ID for every L at
tt, VDS = 0.6 V and VSB = 0. They were made from the tables of ``make tables``
at commit 2f31f90 with ``tclsh sizer/bin/sizer plot -corner tt -out
doc/figures`` at commit 845625b, which needs gnuplot. Past the tenth L the
colors come again, dashed.

.. image:: figures/tables_nfet_01v8_lvt_tt.png

.. image:: figures/tables_pfet_01v8_lvt_tt.png

.. image:: figures/tables_nfet_03v3_nvt_tt.png

The native's gm/ID flattens at 25 1/V for L = 0.5 um and 34 1/V from 0.6 um,
because its subthreshold slope is poor at short L, so a look-up above those
values at short L is an error even where longer devices reach it.
