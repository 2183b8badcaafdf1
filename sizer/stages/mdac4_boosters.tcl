# The boosters of the mdac4 stage's cascodes, for both of its units
# Each cascode's booster (doc/boosters.rst). The sizer sets each
# tail current so that the booster's unity-gain frequency is placement
# times twice the loop's crossing; cc is a capacitor at its output, per unit.
# The PMOS cascodes' boosters are symmetrical OTAs, whose output reaches
# down to the cascode gate near 0.3 V (design review U1). The NMOS
# cascodes' sense the sinks' drains 0.2 V over VSS, where a native pair's
# tail has no room at ss_cold, so theirs are symmetrical with a PMOS pair.
booster pcas symmetrical placement 1.1 cc 0 \
    pair {nfet_01v8_lvt gm_id 16 length 0.5} mirror {pfet_01v8_lvt gm_id 10 length 0.5} \
    turn {nfet_01v8_lvt gm_id 12 length 0.25} tail {nfet_01v8_lvt gm_id 12 length 1}
booster ncas symmetrical placement 1.1 cc 0 \
    pair {pfet_01v8_lvt gm_id 10 length 0.5} mirror {nfet_01v8_lvt gm_id 18 length 0.5} \
    turn {pfet_01v8_lvt gm_id 12 length 0.5} tail {pfet_01v8_lvt gm_id 12 length 1}
