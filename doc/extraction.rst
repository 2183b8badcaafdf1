Merged extraction
=================

Sign-off simulates every laid-out cell (latch, ota and bias) on a netlist that
we extract ourselves, named as ``extracted`` in ``signoff/cells.toml``. It is
Magic's extraction of the cell's GDS with sign-off's own settings, except that
parallel fingers are merged into one device. The amplifier then has 73 device
lines in place of 1,162, with the same wiring capacitance. Sign-off holds the
netlist to the schematic (LVS) and requires at least half of Magic's
capacitance in it (pex). Two faults that neither check can see are covered by
``tests/pex.test``: wrong junction areas after the merge, and widths merged
that should not be (the design review, section "Review of the merged
extraction", findings V1 and V2).

``make pex`` writes ``build/pex/CELL.spice`` for every cell in ``LAID_OUT``.
``make all`` and ``make test`` include it, so CI builds it before sign-off.

How the netlist is made
-----------------------

Magic runs ``layout/extract.tcl`` in ``build/pex/CELL``. The script reads
``build/gds/CELL.gds``, flattens the top cell into ``CELL_flat`` and extracts
it with the settings of sign-off's own extraction script:

=================================  ==============================================
Setting                            Effect
=================================  ==============================================
``extract do local``               the ``.ext`` file stays in the run folder
``extract no resistance``          capacitance only, as ``parasitics = "c"``
``extract do aliases``             every label of a net is kept
``ext2spice lvs``                  device lines in the form netgen reads
``ext2spice hierarchy off``        one flat subcircuit
``ext2spice subcircuit top on``    the top cell is written as a subcircuit
``ext2spice cthresh 0``            every coupling capacitance, however small
=================================  ==============================================

The one extraction is written twice: ``merged.spice`` with ``ext2spice merge
conservative`` and ``fingers.spice`` with ``merge none``. The conservative
merge joins only devices of the same model, width and length whose four
terminals are the same nets, drain and source in either order. ``aggressive``
also joins unequal widths on the same nets into one device of the smallest
width with a fractional count, which LVS refuses (V2). MIM capacitors and poly
resistors are never merged. Magic extracts the flattened amplifier in about
6 s, against 35 s for its hierarchical GDS (the CI budget, section "Merged
extraction").

``layout/pex.tcl`` then turns ``merged.spice`` into ``build/pex/CELL.spice`` in
three steps.

Junctions
~~~~~~~~~

Magic gives a merged device the ``ad``, ``as``, ``pd`` and ``ps`` of one of its
fingers, and the fingers differ. An end finger owns a whole end strip of
diffusion, while an inner finger owns half of a shared one. In the amplifier
Magic's merged netlist puts 45.3 um2 of NMOS junction on ``snm`` and 25.8 um2
on ``snp``, where the fingers have 28.7 um2 on each, so two mirrored nodes
come out 58% high and 10% low. The outputs come out 9% low and ``tail`` 7%
low.

Each merged transistor therefore gets the sum of its fingers' ``ad``, ``as``,
``pd`` and ``ps`` divided by its count. The fingers are taken from
``fingers.spice``, grouped as Magic merges them (model, W, L, gate, bulk, and
drain and source in either order). A finger turned the other way round
contributes its ``ad`` and ``pd`` to the merged device's source side and its
``as`` and ``ps`` to the drain side. A device that was not merged goes through
the same rule with its single finger. For example, four fingers of W = 1 um
over the strips S D S D S, written per finger as

=======  ===========  =========  =========
Finger   Drain node   ad (um2)   as (um2)
=======  ===========  =========  =========
1        D            0.145      0.29
2        S (turned)   0.145      0.145
3        D            0.145      0.145
4        S (turned)   0.29       0.145
=======  ===========  =========  =========

have 0.58 um2 on D and 0.87 um2 on S. Magic kept finger 1, which with M = 4
puts 1.16 um2 on S. The merged device gets ``ad=0.145 as=0.2175``, which gives
0.58 and 0.87 um2 again.

Magic writes the count as the instance multiplier ``M``. The kit's models
divide the mismatch of the threshold by sqrt(l w mult), and ``mult`` is a
parameter of the model's subcircuit that ``M`` does not set. Every merged
device therefore also gets ``mult`` equal to its count, so that one merged
device draws the mismatch of all its fingers together.

The step fails with a message, and writes no netlist, when a merged device has
no parallel fingers, when a group's count differs from its number of fingers,
when fingers are left over, or when a device other than a transistor carries a
count.

Net names
~~~~~~~~~

Magic names unlabelled nets after their position (``a_n10196_6609#``), and the
benches probe inner nets by their schematic names (``v(x1.foldp)``). netgen
matches the merged netlist against ``build/netlist/CELL.spice`` with the kit's
setup, leaving out the capacitors and the dummies whose drain, gate and source
are one net, as sign-off's LVS does. After a unique match
``netgen::matching node`` gives the schematic name of every layout node. This
run only names the nets. Sign-off still runs its own LVS on the result.

The step fails, again without a netlist, when the circuits do not match or match
only with some nets interchangeable, when a layout node has no schematic net
(such as a piece of metal that only capacitors touch), when two nodes would get
one name, or when a port of the schematic has no net in the layout.

Writing
~~~~~~~

The subcircuit takes the schematic's name and port order. Devices and
capacitors keep Magic's names and order. Capacitors of zero value, 55 of them
in the amplifier, are left out, as sign-off leaves them out of its own netlist.

What the tests hold
-------------------

``tests/pex.test`` compares every cell's merged netlist with sign-off's own
per-finger extraction. It runs ``signoff extract`` in a scratch project under
``build/tests/pex/reference`` whose configuration has no ``extracted`` key,
because with the key set ``signoff extract`` writes a copy of our netlist to
``build/extracted`` rather than its own. For every cell:

- the subcircuit has the schematic's port order and the per-finger netlist's
  nets, and no Magic-made name,
- on every node, for each model, the total junction area and perimeter (the
  sum over devices of ``ad``, ``as``, ``pd`` and ``ps`` times the count) equals
  the per-finger netlist's to the finest decimal place that netlist prints,
- the capacitors, zeros aside, are the same node pairs with the same six
  digits,
- every group of parallel transistors has as large a count as sign-off has
  fingers, so nothing was merged across widths,
- every merged device carries ``mult`` equal to its ``M``.

The same totals differ on Magic's own merged amplifier, so the check does see
the fault it is there for. A hand case in ``tests/cases/pex_merged.spice`` and
``pex_fingers.spice`` holds the averaging: four fingers with sources at both
ends, three fingers of which Magic's kept one is turned against the other two,
devices parallel only in part or of another width, which keep their own
values, and a MIM capacitor and a resistor, which pass unchanged. Bad input
(a missing netlist, a garbled line, a merged device without fingers, a count
one above or one below its fingers, a failed match, a node without a name)
must fail with its message and leave no netlist.

``tests/after/pex_settling.test`` runs once ``signoff run`` has run
(``make after``). It takes the ``sizer`` bench's settling time at ss_hot on
the merged netlist from the run's ``spec/values.csv`` (the row
``ota_settling``), runs the same bench with ``signoff sim`` in the same kind
of scratch project, on sign-off's per-finger extraction, and holds the two
within 1%. At commit 9a6bb63 both read 24.550 ns. The per-finger run takes
about three minutes of one core.

Figures
-------

Both netlists of each cell, at commit d2bbbb1, counted from
``build/pex/CELL.spice`` and sign-off's per-finger netlist of the test above.
The wiring capacitance is the sum of the capacitors, and sign-off's pex check
reports the same figures for the merged netlists
(``signoff run signoff/mdac4.toml --only drawn``).

======  ==============  ===============  ===========  ============
Cell    Merged devices  Per-finger       Capacitors   Wiring (fF)
======  ==============  ===============  ===========  ============
latch   25              42               95           88.47
ota     73              1,162            493          2,841.18
bias    29              50               137          238.76
======  ==============  ===============  ===========  ============

Sign-off's LVS counts 25, 65 and 27 devices, without the shorted dummies. The
CI budget, section "Merged extraction", gives the run time of ``make pex`` and
the latch's offset over the mismatch samples on both netlists.
