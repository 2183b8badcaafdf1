Layout check: guard rings
=========================

Every MOS device of the stage must sit inside a closed guard ring of its own
kind, with a p+ tap ring in the substrate around NMOS and an n+ tap ring in the
n-well around PMOS. ``checks/guard_rings.py`` reads a GDS with KLayout's
Python module and checks this for each top cell, or for the cell named:

::

   $PYTHON_EXE checks/guard_rings.py build/gds/latch.gds [CELL]

``PYTHON_EXE`` is a Python with the ``klayout`` module. The check flattens the
cell, so devices and rings drawn in subcells count as well. It is the guard-ring
half of the project's own layout check. The other half, for the capacitor
array, is not written yet.

How a device is judged
----------------------

A device is a gate, that is a region of poly over diff. Each finger of a
multi-finger transistor counts as a device of its own. A gate that lies wholly
in an n-well is a PMOS, a gate wholly outside every n-well is an NMOS, and a
gate across an n-well edge fails.

The rings are the merged tap shapes under the right implant. For NMOS this is
tap with psdm outside the n-well. For PMOS it is tap with nsdm inside the
PMOS's own n-well, so a ring in a separate well does not count and only the
part of a ring that lies in the well is kept. A ring is closed around a device
when the device lies in a hole of the merged ring shape. A gate that touches
the hole's edge is inside it. A gap of any width opens the ring, because the
merged shape then has no hole, and so does a gap in the implant alone.

The script prints one line per checked cell, then one line per failure with the
device's centre in um, and a verdict:

::

   latch: devices 28 NMOS and 14 PMOS, closed rings 2 p+ and 2 n+
   guard rings: PASS

=========  ==============================================================
Exit code  Meaning
=========  ==============================================================
0          every device of every checked cell is in a closed ring
1          a device is not in a closed ring of its kind, a gate straddles
           an n-well edge, a checked cell has no device, or a deep n-well
           is drawn
2          no argument, no file, not a GDS stream, a stream KLayout cannot
           read, no cell in the file, or no cell of the given name
=========  ==============================================================

A cell with no device fails, because there is nothing to judge.

``make rings`` builds the layouts and runs the check on every laid-out cell
(latch, ota and bias). It is the command of the ``no_guard_ring`` fault in
``signoff/mdac4.toml``: sign-off plants ``tests/faults/no_guard_ring.patch``,
with which the amplifier's generator erases the tap of its second ring (the
n+ ring around the folding sources and the PMOS cascodes, whose n-well
stays), in a copy of the project, and expects ``make rings`` to fail there
with a line about one of the amplifier's PMOS devices. With the patch applied
by hand to a copy of commit ce4bdcc, ``make rings`` passed the latch, and the
amplifier failed with 496 PMOS gates outside a closed ring and closed rings
2 p+ and 2 n+ in place of 3 n+.

Layers
------

The layer numbers are those of the kit's KLayout DRC deck
(``libs.tech/klayout/drc/sky130A_mr.drc``), which are also what Magic writes.
``tests/guard_rings.test`` reads them from the deck and compares them with the
script. The case generator imports the script's layers.

==========  =========  ==============================================
Layer       GDS        Used for
==========  =========  ==============================================
nwell       64/20      PMOS and the n+ ring's well
dnwell      64/18      refused, see below
diff        65/20      gates
tap         65/44      rings
poly        66/20      gates
nsdm        93/44      n+ ring
psdm        94/20      p+ ring
==========  =========  ==============================================

What is not checked
-------------------

The kit's widths, spacings and enclosures of tap, implant and well are left to
the DRC deck, so a ring that is closed but too narrow, or an n-well that covers
a ring by less than the kit's enclosure, passes here. Whether a ring is
contacted and tied to VSS or VDD is left to LVS. The check does not ask for one
ring per device group, and a device inside a larger ring that holds other
groups passes. Deep n-well, which would need p+ rings inside isolated p-wells,
is not handled, so a cell that draws it fails. Devices are found only as poly
over diff, so a resistor or a capacitor drawn on other layers is not seen.

Test cases
----------

``tests/guard_rings.test`` runs the check on the latch, the amplifier and the
bias cell from ``make layouts`` (``build/gds/latch.gds``, ``build/gds/ota.gds``,
``build/gds/bias.gds``) and on GDS files that
``tests/cases/guard_ring_cases.py`` writes into ``build/tests/guard_rings`` at
test time. The ring in the generated cases is 290 nm wide, and lengths are on
the kit's 5 nm grid. The least tap spacing of the kit is 0.27 um (rule
difftap.3), which the test reads from the deck.

======================  ============================================  ======
Case                    Drawn                                         Result
======================  ============================================  ======
latch                   ``build/gds/latch.gds`` as made               pass
ota                     ``build/gds/ota.gds`` as made                 pass
bias                    ``build/gds/bias.gds`` as made                pass
latch_gap               the latch, 275 nm cut out of its lowest p+    fail
                        ring's left side
latch_no_nring          the latch without its n+ tap                  fail
nmos_closed             NMOS in a closed p+ ring                      pass
nmos_abutted            one side in two pieces that just touch        pass
nmos_gap_grid           a gap of 5 nm in one side                     fail
nmos_gap_space          a gap of 275 nm, one grid step over 0.27 um   fail
nmos_no_ring            the ring removed                              fail
nmos_implant_gap        closed tap, 275 nm gap in the psdm            fail
nmos_ring_nsdm          the ring under nsdm                           fail
nmos_gate_on_edge       gate on the ring's inner edge                 pass
nmos_gate_over_ring     gate 5 nm over the ring's inner edge          fail
nmos_left_ringed        two NMOS, the ring around the left one        fail
nmos_right_ringed       two NMOS, the ring around the right one       fail
pmos_closed             PMOS, n+ ring in the same n-well              pass
pmos_no_ring            the ring removed                              fail
pmos_ring_outside_well  the n-well covers the device only             fail
pmos_well_sliver        the n-well covers 5 nm of one ring side       pass
pmos_well_short         the n-well ends at that side's inner edge     fail
pmos_wells_touch        the ring in a well that touches the device's  pass
pmos_wells_apart        the same, 5 nm apart                          fail
hierarchy               device and ring in subcells, rotated          pass
hierarchy, cell nmos    the device's subcell alone                    fail
two_tops                two top cells, one without a ring             fail
two_tops, cell good     the top cell with its ring                    pass
nmos_closed, nokit      a cell name not in the file                   fail
no_device               a ring and no device                          fail
no_cell                 a GDS stream without a cell                   fail
straddle                a gate across an n-well edge                  fail
deep_nwell              a closed ring beside a deep n-well            fail
missing                 no file                                       fail
text                    a text file                                   fail
truncated               the first half of a GDS                       fail
(no argument)           the usage line                                fail
======================  ============================================  ======

Results
-------

At commit 7ebc82a ``taskset -c 4,5 tclsh tests/all.tcl guard_rings`` passed
its 37 tests in 8 s. The latch gave the two lines shown above. With the
lowest p+ ring cut, 20 NMOS fail (the input pair, the tail switch and the
cross-coupled pair), and without the n+ tap all 14 PMOS fail. One run of the
check on the latch takes 0.2 s.

The whole suite, ``taskset -c 4,5 tclsh tests/all.tcl`` after ``make netlists
layouts tables build/sizer/predictions.tsv``, ended with 636 passed, 0 failed
and the 7 listed misses of ``tests/misses`` at commit 99e6424, in 177 s.
