# mdac4 first stage and its folded-cascode unit amplifier
include mdac4_common.tcl
topology nmos_input

# The rail devices' V_DS set the folding node, the tail and the cascodes'
# sources. The boosters' loop gain is a target for the booster design.
device input nfet_01v8_lvt gm_id 18 length 0.15
device tail nfet_01v8_lvt gm_id 14 length 1 vds 0.2
device psrc pfet_01v8_lvt gm_id 12 length 0.5 vds 0.2
device pcas pfet_01v8_lvt gm_id 14 length 0.5 boost 100
device ncas nfet_01v8_lvt gm_id 18 length 0.5 boost 100
device sink nfet_01v8_lvt gm_id 12 length 0.5 vds 0.2
reset_switch nfet_01v8_lvt 0.15

vary input.gm_id {15 18 21}
vary input.length {0.15 0.18 0.25 0.35}
vary {ncas.boost pcas.boost} {50 100}
vary fold {0.3 0.4 0.5}
vary mim_side {5.4 6.0}
