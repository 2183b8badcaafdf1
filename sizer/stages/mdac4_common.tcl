# What the mdac4 stage asks of its amplifier, whichever unit is drawn
corners ../../signoff/mdac4.limits.toml
crossings ../crossings.toml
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

# The load is the input of a following stage: its array of eight C_j at the
# corner and 0.6 pF of slices and wiring until the load bench measures it.
# C_k is the top-plate wiring, an estimate until the array is extracted, and
# the reset switch that the sizer sizes.
load_cj 8
load 0.6e-12
ck 40e-15

# The common-mode feedback's capacitors on each output in hold, 98 fF and
# the 50 fF switched beside it (doc/ota.rst, Circuit)
cmfb_load 0.148e-12

vcm 0.65
swing 0.28
headroom 0.025
hold 20e-9
dead_time 1e-9

# 25 ns of track less the non-overlap and the early end of PH1E
track 23e-9
track_error 1e-4

reference 0.8
settle_to 1e-3
tau_limit 2.6e-9
noise_limit 250e-6
margin 0.15
# The first plan's gain at the ends of the swing, printed as the
# amplifier's own target. The unit choice takes the effective gain over a
# segment: the finite gain's share of the 0.5% gain error row, in %
# (architecture, Budgets: Gain error), and both loops' phase margin.
gain_limit 2900
gain_error_limit 0.4
phase_margin 60
pole_ratio 3
next_stage_noise 40e-6

# The amplifier with its boosters (architecture, Budgets: Current): 2 mA
# for the stage less 0.1 mA of bias, 0.15 mA of latches, logic and clocks,
# 50 uA of ladder and about 20 uA of IBIAS and the references
current_limit 1.6e-3

gamma 0.667
unit_current 10e-6
fold 0.5
finger_width 5

grid 1 4000 8
gm_id_range 4 28
