# A folded-cascode unit on square-law devices, for the sizer's own tests
corners synthetic_corners.toml
design_corner tt
devices synthetic
topology pmos_input

synthetic pfet_01v8_lvt {kp 2.4e-4 cg 1e-14 cd 2e-15 cov 3e-16 intrinsic 60 gmb 0.2 vth 0.45}
synthetic nfet_01v8_lvt {kp 6e-4 cg 1e-14 cd 2e-15 cov 3e-16 intrinsic 50 gmb 0.2 vth 0.4}
synthetic_corner ss_hot {kp 0.7 cg 1.1 intrinsic 0.9}

# MIM unit in F/um2 and F/um
mim typical 2.0e-15 0.19e-15
mim high 2.231e-15 0.35e-15
mim low 1.778e-15 0.03e-15
mim_side 5.4
cj_units 2
feedback_cj 2
sampling_cj 8

ck 60e-15
load 0.5e-12
load_cj 0
cmfb_load 0
vcm 0.65
swing 0.28
headroom 0.025
hold 20e-9
dead_time 1e-9
track 23e-9
track_error 1e-4
reference 0.8
settle_to 1e-3
pole_ratio 3
tau_limit 2.6e-9
noise_limit 250e-6
margin 0.15
current_limit 1.6e-3
gain_limit 2900
gain_error_limit 0.4
phase_margin 60
next_stage_noise 40e-6
gamma 0.667
unit_current 10e-6
fold 0.5
finger_width 4

grid 1 1000 8
gm_id_range 2 30

device input pfet_01v8_lvt gm_id 20 length 0.5
device tail pfet_01v8_lvt gm_id 8 length 1 vds 0.4
device sink nfet_01v8_lvt gm_id 16 length 1 vds 0.2
device ncas nfet_01v8_lvt gm_id 20 length 0.5
device pcas pfet_01v8_lvt gm_id 20 length 0.5
device psrc pfet_01v8_lvt gm_id 16 length 1 vds 0.2
reset_switch nfet_01v8_lvt 0.5

# Boosters of A_b = 16 at tt. The NMOS pair of the PMOS cascode's booster
# has a V_DS of 0.2 V + V_GS,n - V_GS,p, so its PMOS mirror runs at a high
# gm/ID. The 5 fF a unit at each booster's output raises the tails, and
# with them the pairs' g_m, enough to hold the noise at gm/ID 20 inside
# its limit.
booster pcas symmetrical placement 1.1 cc 5e-15 \
    pair {nfet_01v8_lvt gm_id 24 length 0.3} mirror {pfet_01v8_lvt gm_id 24 length 0.4} \
    turn {nfet_01v8_lvt gm_id 10 length 0.4} tail {nfet_01v8_lvt gm_id 10 length 1}
booster ncas symmetrical placement 1.1 cc 5e-15 \
    pair {pfet_01v8_lvt gm_id 24 length 0.3} mirror {nfet_01v8_lvt gm_id 20 length 0.4} \
    turn {pfet_01v8_lvt gm_id 12 length 0.4} tail {pfet_01v8_lvt gm_id 10 length 1}

vary input.gm_id {12 16 20}
