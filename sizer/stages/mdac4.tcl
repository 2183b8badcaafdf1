# mdac4 first stage and its folded-cascode unit amplifier
corners ../../signoff/mdac4.limits.toml
design_corner tt
devices lookup

# cap_mim_m3_1 in F/um2 and F/um, from the kit's typical, high and low r+c corners
mim typical 2.00e-15 0.19e-15
mim high 2.231e-15 0.35e-15
mim low 1.778e-15 0.03e-15
mim_side 5.4
cj_units 2
feedback_cj 2
sampling_cj 8

# The load is the input of a following stage (array and eight slices), not the
# 0.5 pF of the first plan. C_k is an estimate of the summing-node switches and
# wiring until the array is extracted.
load 2.5e-12
ck 60e-15

vcm 0.65
swing 0.28
headroom 0.025
hold 20e-9
dead_time 1e-9

tau_limit 2.6e-9
noise_limit 250e-6
margin 0.15
gain_limit 2900
next_stage_noise 40e-6

# 2 mA for the stage less 0.2 mA of boosters and bias, 0.15 mA of latches,
# logic and clocks and 50 uA of ladder
current_limit 1.6e-3

gamma 0.667
unit_current 10e-6
fold 0.5
finger_width 5

grid 1 2000 8
gm_id_range 4 22

# Operating points (|V_DS|, |V_SB|) at VSUM = 0.35 V and VCM = 0.65 V. The
# booster loop gain is an assumption until the boosters are designed.
device input pfet_01v8_lvt gm_id 16 length 0.5 vds 0.45
device tail pfet_01v8_lvt gm_id 10 length 1 vds 0.3
device sink nfet_01v8_lvt gm_id 12 length 1 vds 0.25
device ncas nfet_01v8_lvt gm_id 16 length 0.5 vds 0.35 vsb 0.25 boost 10
device pcas pfet_01v8_lvt gm_id 16 length 0.5 vds 0.35 vsb 0.3 boost 10
device psrc pfet_01v8_lvt gm_id 12 length 1 vds 0.3

vary input.gm_id {12 14 16}
vary input.length {0.35 0.4 0.5}
vary {ncas.length pcas.length} {0.35 0.5}
vary mim_side {5.4 6.0}
vary fold {0.35 0.5}
