Amplifier and bias
==================

The stage's amplifier (``xschem/ota.sch``) is a fully differential folded
cascode with an nfet_01v8_lvt input pair at VSUM, drawn at the unit and N that
``sizer size`` chooses (doc/sizer.rst). Its bias (``xschem/bias.sch``) makes
every gate voltage from the 10 uA of IBIAS. Both cells are laid out by
Magic generators that read their sizes from the schematic netlists, and both
pass DRC and LVS in sign-off. The benches simulate the extracted amplifier.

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
in PH2 they are switched in parallel with CCP/CCM, so in steady state CMFB
sits at VBNC plus the output common mode less VCM. The outputs are shorted
together in PH1 (design review T1). The switches are transmission gates, and
the amplifier makes PH1 and PH2's complements itself.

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

Bench figures
-------------

The ``ota`` and ``sizer`` benches (doc/benches.rst) ran on the schematic
netlists with ``signoff sim signoff/mdac4.toml ota --schematic --corner C``
and the same for ``sizer``, at commit 8976273 (``sizer bench ota -corner C``
gives the same figures). The sizer's figures are from
``build/sizer/predictions.tsv`` of the same commit. ``tests/ota_bench.test`` runs the ``ota`` bench on the extracted amplifier at every corner (figures under Extracted figures) and
holds the margin (at least 60 degrees), the current (at most 1.8 mA), the
output common mode (within 10 mV of VCM), the gain over the swing (at least
2900) and the common-mode step (within 1 mV in 19 ns); the misses are listed
in ``tests/misses``.

=========================  ======  ======  =======  =======
Figure                     tt      ss_hot  ff_cold  ss_cold
=========================  ======  ======  =======  =======
DC gain at VCM             2395    1573    3017     377
DC gain at ±0.28 V a side  1945    520     2802     234
output common mode, mV     -4.3    3.1     -2.7     -1.5
current, ota and bias, mA  1.758   1.793   1.739    1.685
loop crossing, MHz         85.3    72.3    106.5    99.8
phase margin, degrees      73.0    75.0    72.2     78.7
common-mode step, mV       103.6   97.3    110.4    97.5
settled within 1 mV, ns    13.1    7.7     12.2     28.5
=========================  ======  ======  =======  =======

=============================  ======  ======  =======  =======
Figure                         tt      ss_hot  ff_cold  ss_cold
=============================  ======  ======  =======  =======
tau fitted, ns                 3.75    8.49    3.59     8.62
tau predicted, ns              1.168   1.459   0.918    1.098
tau_error_pct                  -68.8   -82.8   -74.4    -87.3
settled to 0.1% of R, ns       17.8    34.1    19.3     35.3
predicted with slewing, ns     8.16    10.00   6.58     7.92
folding node lowest, V         1.184   1.073   1.308    1.086
folding node highest, V        1.272   1.149   1.391    1.158
PMOS cascode gate lowest, V    0.691   0.530   0.790    0.356
PMOS cascode gate highest, V   0.756   0.630   0.850    0.401
NMOS cascode gate lowest, V    0.746   0.766   0.733    0.817
NMOS cascode gate highest, V   0.790   0.803   0.783    0.853
hold noise at the input, uV    70.6    74.6    65.4     50.9
predicted, uV                  45.1    46.8    42.6     38.2
noise_error_pct                -36.8   -37.9   -35.4    -25.7
=============================  ======  ======  =======  =======

The phase margin of the hold-phase loop is 72 to 79 degrees and the
current of amplifier, boosters and bias stays under the 1.8 mA of the budget
(1.793 mA at ss_hot). The rest is not met yet:

- Settling. Each step rises with about the predicted time constant, then
  overshoots and comes back with a time constant of several ns. That is the
  doublet of the PMOS cascodes' boosters: each drives the gate of a 559 um
  cascode (about 2.4 pF), and its closed-loop bandwidth lies below the main
  loop's 72 MHz to 106 MHz crossing. At twice the first design's current
  (commit 5c7b7c9) the step settled in 31 ns at tt and 49 ns at ss_hot. The
  boosters now run at 40 uA a side with L = 1 um loads, whose mirror pole sits
  higher, and 0.3 pF at the output, which settles tt within the hold (17.8 ns)
  but leaves ss_hot and ss_cold near 35 ns, at 0.1 mA more. A smaller PMOS
  cascode (gm/ID 12 at 0.35 um, about a third of the gate) would ease the
  booster, but the sizer's own gain check then fails even with a loop gain of
  100, and the sizer does not weigh the boosters' speed yet. Because of the
  doublet the fit between 10% and 0.1% of the step measures the tail, so
  ``tau_error_pct`` reads -69% to -87%.
- DC gain over the swing. The boosters reach a loop gain of 20 to 40, not the
  100 that the sizer asked for (doc/sizer.rst), so the gain at the ends of
  ±0.28 V is 1945 at tt, 520 at ss_hot and 2802 at ff_cold against 2900. The
  faster boosters cost gain: with 20 uA a side and L = 2 um loads it was 2227,
  524 and 3320. At ss_cold the PMOS cascodes' boosters run out of headroom: their
  input pair's sources sit near 0.26 V under gates at 1.08 V while their
  outputs must pull the cascode gates down to 0.36 V, so their input devices
  leave saturation and the DC gain falls to 377 at VCM. A variant with NMOS
  source followers ahead of a PMOS-pair booster, tried on a scratch copy of
  the schematic and not kept, held the gain at ss_cold (2304 at the ends of
  the swing, 1003 at ss_hot), but its extra poles and noise left the step
  settling in 60 ns at ss_hot and ss_cold and the hold noise near 92 uV.
- Noise. The simulated hold noise is 26% to 38% above the sizer's, which
  counts only the pair, the folding sources and the sinks. The boosters, the
  switched-capacitor network and the bias are not in the model.
- The common mode. A step of about 100 mV, from a 0.3 V step through 1 pF
  onto each output, settles within 1 mV in 7.7 ns to 13.1 ns, but at ss_cold
  it takes 28.5 ns, longer than the hold. The bench starts from the steady
  state: a bench switch holds CMFB at VBNC plus the output common mode less
  VCM for the operating point and opens at 0.5 ns. With the 1 GH inductor of
  the .noise deck in its place the transient diverged (672 V at 36 ns, tt, in
  a scratch deck that is not committed).
- VBNC is trimmed by the width of its replica (MK1, 2.8 um) so that the output
  common mode sits within 5 mV of VCM at all four corners. A change of the
  folding sources or the tail moves it again.

Extracted figures
-----------------

Sign-off extracts the layouts with Magic, with wiring capacitance and no wire
resistance (``parasitics = "c"``). The extracted amplifier has 2841 fF of
wiring capacitance and the bias cell 239 fF (``ota.wiring_fF`` and
``bias.wiring_fF``). Both benches name the amplifier and the bias as their
cells, so both run extracted. The ``sizer`` bench ran in
``signoff run signoff/mdac4.toml`` and the ``ota`` bench in
``tclsh tests/all.tcl ota_bench`` (``sizer bench ota -netlist extracted -corner
C``), both at commit 525d4bb. The schematic's figures of the section above
follow in parentheses.

============================  ==============  ==============  ==============  ==============
Figure                        tt              ss_hot          ff_cold         ss_cold
============================  ==============  ==============  ==============  ==============
DC gain at VCM                2404 (2395)     1534 (1573)     3075 (3017)     368 (377)
DC gain at ±0.28 V a side     1927 (1945)     470 (520)       2826 (2802)     223 (234)
output common mode, mV        -3.3 (-4.3)     6.8 (3.1)       -4.7 (-2.7)     1.9 (-1.5)
current, ota and bias, mA     1.761 (1.758)   1.791 (1.793)   1.749 (1.739)   1.677 (1.685)
loop crossing, MHz            78.4 (85.3)     67.1 (72.3)     96.5 (106.5)    92.4 (99.8)
phase margin, degrees         72.6 (73.0)     74.8 (75.0)     71.2 (72.2)     77.7 (78.7)
settled within 1 mV, ns       9.3 (13.1)      8.2 (7.7)       14.5 (12.2)     34.0 (28.5)
tau fitted, ns                4.91 (3.75)     5.91 (8.49)     4.11 (3.59)     15.23 (8.62)
tau_error_pct                 -76.2 (-68.8)   -75.3 (-82.8)   -77.7 (-74.4)   -92.8 (-87.3)
settled to 0.1% of R, ns      19.9 (17.8)     22.8 (34.1)     21.8 (19.3)     58.6 (35.3)
hold noise at the input, uV   67.6 (70.6)     72.0 (74.6)     62.1 (65.4)     49.4 (50.9)
noise_error_pct               -34.0 (-36.8)   -35.7 (-37.9)   -32.0 (-35.4)   -23.4 (-25.7)
============================  ==============  ==============  ==============  ==============

The wiring capacitance lowers the loop crossing by 7% to 9% and leaves the
margin within 1.0 degree of the schematic's. The gain and the settling keep
the schematic's faults. At ss_cold the booster doublet is slower still, and
the step takes 59 ns to settle, where the hold allows 19 ns. The hold noise
is 1.5 uV to 3.3 uV lower. More load capacitance narrows the noise band,
which would explain that, but no run has separated it. The layout's two
halves are not exact mirror images (the capacitor column stands on one side),
and the gain at the two ends of the swing differs by about 2% (1963 and 1927
at tt), where the schematic's are equal. Before the main branches had their
end dummies (commit fe317bd) it differed by 4% to 6%. The output common mode
moves by up to 3.7 mV from the schematic's and stays within 6.8 mV of VCM.

What is left is listed in ``signoff/pending``: the rows and budgets that the
extracted amplifier misses, and the benches not written yet.
