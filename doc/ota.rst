Amplifier and bias
==================

The stage's amplifier (``xschem/ota.sch``) is a fully differential folded
cascode with an nfet_01v8_lvt input pair at VSUM, drawn at the unit and N that
``sizer size`` chooses (doc/sizer.rst). Its bias (``xschem/bias.sch``) makes
every gate voltage from the 10 uA of IBIAS. Both cells are laid out by
Magic generators that read their sizes from the schematic netlists, and both
pass DRC and LVS in sign-off. The benches simulate the extracted amplifier,
and rows of the project's own in ``signoff/mdac4.toml`` hold its budgets.

Circuit
-------

The input pair MIP/MIM sits on the tail MT. Each input drain is a folding
node, fed by a PMOS source (MSP/MSM) that carries the pair's current and the
branch's. The branch runs through a PMOS cascode (MCP/MCM) to the output and
through an NMOS cascode (MNP/MNM) to a sink (MKP/MKM). The sinks' gates are
the common-mode feedback node CMFB, so the whole branch current is under the
feedback and any error of the bias mirrors becomes a gate voltage, not an
output offset.

Four gain boosters hold the cascodes' sources at references 0.2 V from the
rails (VRP and VRN). The two PMOS cascodes have boosters with an nfet_01v8_lvt
pair, because their inputs sit 0.2 V under VDD. The NMOS cascodes have
boosters with a native nfet_03v3_nvt pair, because their inputs sit 0.2 V
over VSS. Each booster is a five-transistor amplifier with a PMOS mirror load,
and each PMOS cascode's booster has 0.3 pF of MIM at its output.

The common-mode feedback is switched-capacitor. CCP/CCM (98 fF) couple the
outputs to CMFB. In PH1 CSP/CSM (50 fF) are charged between VCM and VBNC, and
in PH2 they are switched in parallel with CCP/CCM, so without the clocks'
coupling CMFB would sit at VBNC plus the output common mode less VCM. On the
extracted cell, clocked, the clock lines couple into these capacitors' plates
and move that balance, and the output common mode settles outside ±10 mV of
VCM at each of the four corners. The outputs are shorted together in PH1
(design review T1). The switches are transmission gates, and the amplifier
makes PH1 and PH2's complements itself.

Clamps (design review T2): MQP/MQM keep each folding node within a threshold
of VDD, MBPxQ keeps each PMOS cascode gate under its booster's tail plus a
threshold, and MQNP/MQNM keep each NMOS cascode gate over VRP less a
threshold. None conducts at the operating point.

The bias cell mirrors IBIAS to 10 uA branches. The folding sources, the tail
and the sinks' reference VBNC come from replicas of 1/80, 1/114 and 1/23 of
their devices, each held at a V_DS of 0.2 V by a cascode whose gate is a
matched device over a 20 kohm xhigh-poly resistor carrying 10 uA. VSUM is an
input device at the pair's current density over the same 0.2 V, as the
sizer's VSUM is the tail's V_DS plus the pair's V_GS. VRN and VRP are 10 uA
through 20 kohm from each rail.

Every element of both cells is a kit device (nfet_01v8_lvt,
pfet_01v8_lvt at L of 0.35 um or more, nfet_03v3_nvt, cap_mim_m3_1 and
res_xhigh_po_0p35).

========  ============================  ======================================
Port      Cell                          Use
========  ============================  ======================================
INP, INM  ota                           inputs, the summing nodes
OUTP      ota                           OUTP = A (INP - INM)
OUTM      ota                           the other output
CMFB      ota                           feedback node, for the benches' DC path
VCM       ota                           output common mode
PH1, PH2  ota                           track and hold clocks
IBIAS     bias                          10 uA into the cell
VBT, VBP  bias to ota                   tail and folding-source gates
VBNC      bias to ota                   the sinks' gate at VCM, CMFB's reference
VRN, VRP  bias to ota                   booster references, 0.2 V from VSS and VDD
VBB       bias to ota                   booster tails
VSUM      bias                          the summing nodes' reset level
========  ============================  ======================================

Sizes
-----

The sizer's roles reach ``xschem/ota.sch`` through ``xschem/ota.roles`` (the
instance and the part of a role's width it takes): ``make sizes`` runs
``sizer size -out build/sizer`` and then ``sizer write``, and
``tests/sizer_ota.test`` holds the committed schematic to what ``sizer size``
prints. The boosters, switches, clamps, capacitors and bias replicas are sized
by hand in the schematics.

========  ==============  =============  ====  ===  ======================================
Device    Type            W um           L um  nf   Note
========  ==============  =============  ====  ===  ======================================
MIP       nfet_01v8_lvt   96.80          0.15  20   input, 571 uA, gm/ID 18 at tt
MT        nfet_01v8_lvt   621.25         1     125  tail, 1.14 mA at V_DS 0.2 V
MSP       pfet_01v8_lvt   1277.44        0.5   256  folding source, 800 uA
MCP       pfet_01v8_lvt   558.88         0.5   112  PMOS cascode, 229 uA
MNP       nfet_01v8_lvt   134.73         0.5   27   NMOS cascode
MKP       nfet_01v8_lvt   43.11          0.5   9    sink, gate on CMFB
MBP1A     nfet_01v8_lvt   6              1     4    PMOS-cascode booster pair, 80 uA tail
MBP1LA    pfet_01v8_lvt   16             1     4    its mirror load
CBP1      cap_mim_m3_1    12.25 x 12.25  \-    \-   0.3 pF at that booster's output
MBN1A     nfet_03v3_nvt   60             0.9   12   NMOS-cascode booster pair, 20 uA tail
CCP       cap_mim_m3_1    7 x 7          \-    \-   98 fF
CSP       cap_mim_m3_1    5 x 5          \-    \-   50 fF
========  ==============  =============  ====  ===  ======================================

Layout
------

``layout/ota.tcl`` and ``layout/bias.tcl`` read the netlists that xschem
writes and draw every device with the kit's Magic generators, through the same
procedures of ``layout/common.tcl`` as the latch (``make layouts``). Devices
stand in rows, and each run of rows of one kind sits inside a closed guard
ring: a p+ tap ring around NMOS rows and an n+ tap ring in the n-well around
PMOS rows. The ring's top and bottom sides carry the m1 rails. VSS rails are
joined on m2 over the rings' left sides and VDD rails over their right sides.
A row whose sources are on a supply faces its ring's rail. Between two rows
is a channel of m2 tracks, and a net that reaches more than one channel runs
on an m3 spine.

The amplifier has five rings, bottom to top:

=====  ====  ==================================================================
Ring   Tap   Rows, bottom to top
=====  ====  ==================================================================
1      p+    three of the tail's five groups, the input pair, the NMOS
             cascodes, the sinks around the tail's other two groups
2      n+    folding sources, two rows of PMOS cascodes, folding sources
3      n+    folding sources, two rows
4      p+    booster tails and clock inverters, the PMOS cascodes' booster
             pairs with the clamps, the native booster pairs, the NMOS
             switches with the output short and the NMOS cascode clamps
5      n+    booster mirrors and clock inverters, PMOS switches
=====  ====  ==================================================================

The input pair is ABBA, each device in two groups of 10 fingers. The folding
sources (eight groups a side) and the PMOS cascodes (four) are ABBA in every
row, so each side's groups sit symmetric about the axis, and the NMOS
cascodes alternate in three groups a side. Each booster's pair and mirror are
ABBA, and the two sides' boosters are mirror images about the axis. Every row
of the main branches and of the boosters' pairs and mirrors ends in a dummy
at each side, two fingers wide in the main branches and one in the boosters.
A dummy has gate, source and drain on its ring's supply, and LVS drops it as
a shorted device. Where a supply pin cannot face its own rail (a dummy's gate, and the
clamps' VDD drains in ring 4) it takes a track like a signal, and the supply
gets a spine down to its nearest rail.

The six MIM capacitors stand in a column right of the rings, the largest
(CBP1 and CBP2) at the bottom. The top plate of each reaches its net's spine
on an m4 lane at the capacitor's middle, and the bottom plate on an m4 lane
above it. The m3 pad of a via3 is wider than a spine, so the amplifier's
spines keep a pitch of 0.7 um.

.. image:: figures/ota_layout.png

The figure (``make figures``) shows diffusion, tap, poly, li, m1 to m4 and the
MIM layer of ``build/gds/ota.gds``.

The amplifier measures 126.2 um by 124.5 um as the generator prints it, and
the bias cell 34.0 um by 36.7 um. The bias cell has two rings, NMOS and PMOS,
each with two rows. Each mirror's devices are split into halves, one in each
row, the second row in the reverse order of the first, with the diode in the
middle and a dummy at each end of every mirror. The five xhigh-poly resistors
stand upright in the upper NMOS row.

Figures of the first amplifier
------------------------------

This amplifier, with the sizes of commit 525d4bb, is the first recorded
attempt at the amplifier's rows. The ``ota`` and ``sizer`` benches
(doc/benches.rst) ran in ``signoff run signoff/mdac4.toml`` at commit
eef8109, on the merged extraction of the amplifier and its bias
(doc/extraction.rst), with every transient started from the steady state.
The network and the predictions are those of ``build/sizer/predictions.tsv``
at that commit, the sizer's choice before the drawn junctions, which is this
amplifier. The rows of the project's own hold the amplifier at every corner,
and those it misses are listed in ``signoff/pending``.

=========================================  ========  ========  ========  ========  ==============
Figure                                     tt        ss_hot    ff_cold   ss_cold   Row
=========================================  ========  ========  ========  ========  ==============
effective-gain error, %                    -0.239    -0.412    -0.188    -1.560    -0.4 to 0.4
  centre segment, %                        -0.235    -0.377    -0.187    -1.511
effective gain, worst segment              2343      1334      3042      349
G_tau (the sizer's)                        5.61      5.52      5.73      5.53
DC gain at VCM                             2404      1534      3075      368
DC gain at the ends, lesser                1927      471       2826      223       at least 2900
loop crossing, MHz                         78.4      67.1      96.5      92.4
phase margin, degrees                      72.6      74.8      71.2      77.7      at least 60
current, amplifier and bias                1.761     1.791     1.749     1.677     at most 1.7 mA
output common mode, CMFB on a DC path, mV  -3.3      6.8       -4.7      1.9       -10 to 10
common-mode step, mV                       98.0      92.3      104.3     92.5
settled within 1 mV, ns                    9.23      8.17      14.49     33.39     at most 19
settled to 0.1% of R, ns                   19.37     24.55     20.41     18.57     at most 19
tau fitted, ns                             4.888     6.179     3.592     4.508
tau predicted, ns                          1.168     1.459     0.918     1.098
tau_error_pct                              -76.1     -76.4     -74.5     -75.6     -25 to 25
predicted with slewing, ns                 8.16      10.00     6.58      7.92
common mode at the step, mV                -0.88     -0.63     -1.12     -0.87
common mode at 91 ns, mV                   3.81      7.60      3.61      4.03
folding node, V                            1.184 to  1.068 to  1.308 to  1.085 to
                                           1.265     1.141     1.385     1.149
PMOS cascode gate, V                       0.697 to  0.570 to  0.799 to  0.366 to
                                           0.750     0.622     0.848     0.398
NMOS cascode gate, V                       0.753 to  0.777 to  0.739 to  0.828 to
                                           0.785     0.806     0.774     0.853
hold noise at the input, uV                67.6      72.0      62.1      49.4
noise_error_pct                            -34.0     -35.7     -32.0     -23.4     -25 to 25
=========================================  ========  ========  ========  ========  ==============

Since the drawn junctions (commit 2b8bef1) the sizer chooses another unit
(doc/sizer.rst), so in ``signoff run`` at commit 259956b the benches take
that unit's G_tau and predictions. The settling times, the margins, the
gains and the current came out the same, the effective-gain error moved by
under 0.01 points (-0.414% at ss_hot and -1.569% at ss_cold), and
``tau_error_pct`` read -77.8% to -79.6% against a prediction of 0.80 ns to
1.26 ns. ``signoff/pending`` gives those figures.

The phase margin and the step's start meet their rows at every corner. The
output common mode meets its row only with CMFB on the ``ota`` bench's DC
path. Clocked, the extracted amplifier fails it at each of the four corners.
The rest is missed:

- Settling. From the steady state, with no residue before it, the largest
  step settles in 18.57 ns to 24.55 ns. In a clocked stage at ss_cold the
  output short leaves part of the previous residue on the outputs at the end
  of track, and the step misses the 19 ns there too.
  Each step rises with about the predicted time constant, then overshoots and
  comes back with the tail of the PMOS cascodes' boosters, whose doublet lies
  below the loop's 67 MHz to 97 MHz crossing. The fit between 10% and 0.1%
  of the step measures that tail, so ``tau_error_pct`` reads -74% to -76%.
- Gain. At ss_hot the effective gain over an end segment is 1334 against
  the 1380 that G_tau = 5.52 needs for 0.4%, and at ss_cold the PMOS
  cascodes' boosters leave saturation: their pair's sources sit near 0.26 V
  under gates at 1.08 V while their outputs must pull the cascode gates down
  to 0.37 V, so the gain at VCM is 368 and the error 1.56%. The incremental
  gain at the ends of ±0.28 V misses the first plan's 2900 at every corner.
  The first amplifier alone already misses the stage's gain-error row
  (``mdac4:spec:gain_error``) at ss_cold, and at ff, 85 C at both 1.3 V and
  1.5 V.
- Current. The amplifier and its bias draw 1.677 mA to 1.791 mA against
  1.7 mA. They were drawn against the earlier 1.8 mA, before the bias had a
  0.1 mA line of its own.
- Common-mode step. At ss_cold a 100 mV step takes 33.4 ns to come within
  1 mV.
- Noise. The simulated hold noise is 23% to 36% above the sizer's, which
  counts only the pair, the folding sources and the sinks. The boosters, the
  switched-capacitor network and the bias are not in the model.

During the hold the outputs' common mode moves from within 1.2 mV of VCM at
the step toward the switched-capacitor feedback's level, which in this single
hold from a held CMFB lies near ``cm_offset_mv`` from VCM (7.6 mV at 91 ns at
ss_hot, against 6.8 mV). That level is set by VBNC, trimmed by the width of
its replica (MK1, 2.8 um), so a change of the folding sources or the tail
moves it again.

Earlier figures
~~~~~~~~~~~~~~~

Up to commit 525d4bb the step started from ``.ic v(cmfb)=0.55``, which left
the outputs 0.10 V to 0.15 V above VCM through the hold (design review U2).
On sign-off's per-finger extraction the step then settled in 19.9 ns at tt,
22.8 ns at ss_hot, 21.8 ns at ff_cold and 58.6 ns at ss_cold, with tau fitted
at 4.91 ns, 5.91 ns, 4.11 ns and 15.23 ns. On the schematic at ss_cold it
settled in 35.31 ns from the .ic and in 16.79 ns from the steady state
(``signoff sim signoff/mdac4.toml sizer --schematic --corner ss_cold`` at
commits ee2e859 and 675e0b5). The ``ota`` bench's figures other than the
common-mode step did not depend on the start.

The merged extraction gives the per-finger one's figures. The ``sizer``
bench at ss_hot settled in 24.550 ns on both (``tclsh tests/all.tcl -after``
at commit 9a6bb63), and the whole ``sizer`` bench at every corner gave the
same settling times, to the printed digit, in a ``signoff run`` on
sign-off's per-finger extraction at commit f5caf86, whose step deck was the
same but for a servo of gain 100. That run was stopped before its ``ota``
bench finished, because its DC sweep of 5 mV steps took over 15 minutes a
corner on 1,162 transistors.

The layout's two halves are not exact mirror images (the capacitor column
stands on one side), and the gain at the two ends of the swing differs by
about 2% (1963 and 1927 at tt), where the schematic's are equal.
