Device tables
=============

Every sizing step of the sizer is a look-up in a table of the kit's devices,
as in the gm/ID method. ``sizer tables`` sweeps nfet_01v8_lvt, pfet_01v8_lvt
and nfet_03v3_nvt with ngspice at every corner of
``signoff/mdac4.limits.toml`` and writes one table a corner and device to
``build/tables/CORNER/DEVICE.tsv``. ``make`` runs it whenever the sizer's
table code or the limits file changes. ``sizer::lookup`` then interpolates
any quantity at a given L, VDS and VSB, either at a VGS or at a gm/ID.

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
VSB is stepped with ``alter`` between sweeps. Every device is 6 um wide with
nf = 1, and its junctions are xschem's defaults for one finger
(ad = as = 0.29 W, pd = ps = 2 (W + 0.29)). 6 um sits inside a W-bin of every
device ([5, 7) um for the low-threshold devices, [4, 101) um for the native),
so no rounding can move it into the next bin. Every quantity per width is
divided by 6 um.

=============  ============================================  =============
Device         L (um)                                        VGS (V)
=============  ============================================  =============
nfet_01v8_lvt  0.35, 0.4, 0.5, 0.6, 0.8, 1, 1.5, 2, 3, 4     0 to 1.5
pfet_01v8_lvt  0.35, 0.4, 0.5, 0.6, 0.8, 1, 1.5, 2, 3, 4     0 to 1.5
nfet_03v3_nvt  0.5, 0.6, 0.7, 0.8, 0.9                       -0.6 to 1.5
=============  ============================================  =============

VGS moves in 10 mV steps, VDS from 0.05 V to 1.5 V in 50 mV steps and VSB
from 0 to 0.8 V in 0.2 V steps, for every device. The pfet is swept with
negative gate and drain voltages and a positive bulk, and its table holds
magnitudes. The native stops at L = 0.9 um because the kit has no model bin
for it beyond 0.908 um, and it starts at VGS = -0.6 V because its threshold
is near -0.19 V at L = 0.5 um and tt.

A low-threshold table has 226,500 rows and the native's 158,250. With every
row the sweep records ID, gm, gds, gmbs, vth, vdsat, the core's own vgs and
vds, the intrinsic capacitances and the overlap and junction capacitances of
every instance.

Each corner and device is one ngspice run with one thread, in its own folder
``build/tables/run/CORNER/DEVICE/`` (deck ``sweep.spice`` and
``ngspice.log``). ``sizer tables`` starts them as child processes
(``sizer tables -only CORNER/DEVICE``), as many at a time as ``nproc``
reports or as ``-jobs N`` says. A failed run names its deck and the end of
its log, the others still finish, and ``sizer tables`` then exits 1. A table
is written under a temporary name and renamed when it is complete.

Reading ngspice
---------------

ngspice reports the BSIM4 capacitances of the intrinsic device only, as
cXY = dQX/dVY, so every off-diagonal one is negative. The overlap
capacitances (cgso, cgdo, cgbo) and the drain junction (capbd) are separate
readings. The table combines them as follows, and every result must be
positive or the build stops.

======  ==================================  ===================================
Column  From the ngspice readings           Meaning
======  ==================================  ===================================
cgg_w   cgg + cgso + cgdo + cgbo            gate to everything
cgs_w   -cgs + cgso                         gate to source
cgd_w   -cgd + cgdo                         gate to drain (Miller)
cdd_w   cdd + cgdo + capbd                  drain to everything
cdb_w   -cdb + capbd                        drain to bulk
======  ==================================  ===================================

The kit's devices also carry source and drain diffusion resistors outside
the BSIM4 core (about 11 ohm each for nfet_01v8_lvt at 6 um, 36 ohm for the
pfet), and ngspice's gm, gds and gmbs belong to the core. For
nfet_01v8_lvt at 40 uA that gm is 0.6% above the gm seen at the terminals,
and the gap grows with current. We find the two resistors of each instance
at its point of largest current, from the terminal voltages against the
core's vgs and vds, and divide gm by
1 + (gm + gmbs) Rs + gds (Rs + Rd). gm/gds and gmb/gm keep the core's ratios,
because the terminal gds and gmbs share that divisor. fT is
gm / (2 pi Cgg) with the terminal gm and the total Cgg. ID, vth and vdsat
come from BSIM4 as they are, in the nfet's sense for the pfet, so vth is
positive for an enhancement device and negative for the native at short L.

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
model       model library and section
temp        temperature
vdd         the corner's supply, which the sweep does not use
passives    the corner's res and cap, which FET tables do not depend on
instance    W, nf and junction geometry of the swept device
gm          where gm is taken
polarity    nfet or pfet, and for the pfet that voltages and currents
            are magnitudes
l, vds,     every grid value of that axis
vsb, vgs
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
========  =======  ==============================================

Look-up
-------

.. code-block:: tcl

   sizer::lookup CORNER DEVICE QUANTITY L VDS VSB BY VALUE

returns QUANTITY at L (um), VDS and VSB (V, magnitudes for the pfet), where
BY is ``gm_id`` (VALUE in 1/V) or ``vgs`` (VALUE in V). QUANTITY is one of the
table's columns from ``id_w`` to ``cdb_w``, or ``vgs``. For example, the
Cgg per width of an nfet_01v8_lvt input device at L = 0.5 um, VDS = 0.6 V,
VSB = 0.2 V and gm/ID = 12 at tt is

.. code-block:: tcl

   sizer::lookup tt nfet_01v8_lvt cgg_w 0.5 0.6 0.2 gm_id 12   ;# 3.01e-15

Each table is read and checked once a process, which takes about 3 s, and
kept while its file is unchanged. A look-up takes the grid points on either
side of L, VDS and VSB (one point where the value lies on the grid) and
interpolates linearly between them. In each of these up to eight columns it
interpolates linearly along VGS, or, for a look-up by gm/ID, between the two
rows whose gm/ID brackets VALUE. gm/ID is searched from its peak in weak
inversion upwards in VGS only, because below the peak the same value comes
again at a lower VGS.

A request outside the grid is an error that names the axis, the value and the
range, and so is a gm/ID above the peak or below the least value of any of
the columns used. Nothing is clamped. A missing table, an unknown corner or
device, an unknown quantity and a table that fails its checks are errors too.
A table fails when a header key is missing or given twice, an axis is not a
rising list of finite numbers, the corner or device differs from the one
asked for, the polarity is not the device's, the column names differ, a row
has the wrong number of fields, any value is not a finite number, or a row
is missing or out of place. Every one of these errors names the file and the
line, and a missing key is reported at the last line of the header.

Second simulation
-----------------

``tests/sizer_tables_ac.test`` compares the tt tables with ngspice runs of a
single device that loads the whole model section, is biased from a source at
0.3 V (nfet) or 1.2 V (pfet) instead of ground, and takes VGS from the table
at gm/ID = 12. Capacitances come from the imaginary part of terminal currents
at 1 MHz with one terminal driven at a time: Cgg from the gate current with
the gate driven, Cgd from the gate current with the drain driven (the Miller
current), Cgs the same with the source driven, Cdd from the drain current
with the drain driven and Cdb from the drain current with the bulk driven.
gm, gds and gmbs come from .op runs with VGS, VDS or VSB moved by 1 mV either
way, and ID from the .op itself. The capacitances must agree within 5%,
gm/ID and ID/W within 1% and gm/gds and gmb/gm within 3%. The figures below
are from that test.

==============  ==============  =========  ==========  ==========  ======
Device          Point           Quantity   Table       Simulation  Error
==============  ==============  =========  ==========  ==========  ======
nfet_01v8_lvt   L 0.5 um,       Cgg/W      3.013 fF    3.003 fF    +0.36%
                VDS 0.6 V,      Cgd/W      0.2616 fF   0.2618 fF   -0.06%
                VSB 0.2 V       Cgs/W      2.505 fF    2.492 fF    +0.51%
                                Cdd/W      0.6581 fF   0.6584 fF   -0.05%
                                Cdb/W      0.5388 fF   0.5445 fF   -1.05%
                                gm/ID      12          11.997      +0.03%
                                ID/W       6.385 uA    6.378 uA    +0.10%
                                gm/gds     66.22       66.54       -0.48%
                                gmb/gm     0.1544      0.1544      +0.00%
pfet_01v8_lvt   L 0.5 um,       Cgg/W      1.603 fF    1.600 fF    +0.14%
                VDS 0.6 V,      Cgd/W      0.02022 fF  0.02032 fF  -0.48%
                VSB 0.2 V       Cgs/W      0.9396 fF   0.9368 fF   +0.30%
                                Cdd/W      0.4332 fF   0.4332 fF   -0.01%
                                Cdb/W      0.5046 fF   0.5068 fF   -0.44%
                                gm/ID      12          12.000      +0.00%
                                ID/W       0.8864 uA   0.8858 uA   +0.07%
                                gm/gds     21.77       21.77       -0.00%
                                gmb/gm     0.1979      0.1979      +0.00%
nfet_03v3_nvt   L 0.6 um,       Cgg/W      1.413 fF    1.410 fF    +0.21%
                VDS 0.6 V,      Cgd/W      0.2716 fF   0.2718 fF   -0.10%
                VSB 0.2 V       Cgs/W      1.054 fF    1.050 fF    +0.35%
                                Cdd/W      0.5814 fF   0.5813 fF   +0.02%
                                Cdb/W      0.3504 fF   0.3530 fF   -0.74%
                                gm/ID      12          11.995      +0.05%
                                ID/W       5.007 uA    5.002 uA    +0.10%
                                gm/gds     11.07       11.06       +0.09%
                                gmb/gm     0.1381      0.1381      +0.03%
==============  ==============  =========  ==========  ==========  ======

Per width means per um of W. With the core's gm instead of the terminal gm,
gm/ID came out 0.6% high for nfet_01v8_lvt, which this test would still have
passed at 1%. The pfet's Cgd is small because its overlap capacitance is
20 aF/um in the kit.

``tests/sizer_tables_built.test`` loads every table that ``make`` built, at
every corner of the limits file, and checks that gm/ID stays below q/kT at
the corner's temperature and reaches at least half of it, and that every
capacitance, ID/W and fT is positive.

Figures
-------

The figures show gm/ID against ID/W and gm/gds against gm/ID for every L at
tt, VDS = 0.6 V and VSB = 0. They were made from the tables at tt with
``tclsh sizer/bin/sizer plot -corner tt -out doc/figures``, which needs
gnuplot.

.. image:: figures/tables_nfet_01v8_lvt_tt.png

.. image:: figures/tables_pfet_01v8_lvt_tt.png

.. image:: figures/tables_nfet_03v3_nvt_tt.png

The native's gm/ID flattens at 25 1/V for L = 0.5 um and 30 1/V for 0.6 um,
because its subthreshold slope is poor at short L, so a look-up above those
values at short L is an error even where longer devices reach it.
