# mdac4 with the PMOS-input unit of the first plan, kept to compare with the NMOS-input one
include mdac4_common.tcl
topology pmos_input

# The PMOS pair folds into the NMOS sinks. The boosters are those of the
# NMOS-input unit.
device input pfet_01v8_lvt gm_id 16 length 0.35
device tail pfet_01v8_lvt gm_id 12 length 1 vds 0.2
device sink nfet_01v8_lvt gm_id 12 length 0.5 vds 0.2
device ncas nfet_01v8_lvt gm_id 18 length 0.5
device pcas pfet_01v8_lvt gm_id 16 length 0.5
device psrc pfet_01v8_lvt gm_id 14 length 1 vds 0.2
reset_switch nfet_01v8_lvt 0.35
include mdac4_boosters.tcl

vary input.gm_id {12 16 20}
vary input.length {0.35 0.5}
vary fold {0.3 0.5 0.75}
vary mim_side {5.4 6.0}
