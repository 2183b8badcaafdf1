# mdac4 first stage and its folded-cascode unit amplifier
include mdac4_common.tcl
topology nmos_input

# The rail devices' V_DS set the folding node, the tail and the cascodes'
# sources. The PMOS cascodes are drawn small and dense, because their gate
# is their booster's load (design review U1).
device input nfet_01v8_lvt gm_id 18 length 0.15
device tail nfet_01v8_lvt gm_id 14 length 1 vds 0.2
device psrc pfet_01v8_lvt gm_id 12 length 0.5 vds 0.2
device pcas pfet_01v8_lvt gm_id 14 length 0.35
device ncas nfet_01v8_lvt gm_id 18 length 0.5
device sink nfet_01v8_lvt gm_id 12 length 0.5 vds 0.2
reset_switch nfet_01v8_lvt 0.15

include mdac4_boosters.tcl

vary input.gm_id {18 21}
vary input.length {0.15 0.18}
vary pcas.gm_id {12 14}
vary pcas.length {0.35 0.5}
vary fold {0.3 0.4}
vary mim_side {5.4 6.0}
# the PMOS cascodes' booster mirror: a deeper V_SG leaves its pair less room
# at sf_cold, a shallower one a lower mirror pole in the booster's loop
vary booster.pcas.mirror.gm_id {10 12 14}
