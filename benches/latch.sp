latch trip point and regeneration time

.param vcm=0.65 coarse=0 fine=0 delta=0
.param dv={coarse + fine + delta}

VDD vdd 0 {vdd}
VCLK clk 0 pulse({vdd} 0 0.5n 100p 100p 24.9n 50n)
VP inp 0 {vcm + dv/2}
VM inm 0 {vcm - dv/2}
xdut inp inm clk q qb vdd 0 latch

* one decoder gate on each output
CQ q 0 5f
CQB qb 0 5f

* every decision starts from Q low
.ic v(q)=0

.control
set num_threads=1
let stop = 5n

* waveforms for benches/latch_stress.tcl, one column a vector under its name
set wr_singlescale
set wr_vecnames

* vectors made before the first tran live in the const plot and outlast reset
let half = 0
let trip = 0
let offset_mv = 0
let amount = 0
let t_res = 0
let delay_10mv_ps = 0

* trip point, bisected from +-20 mV down to 0.6 nV
let lo = -20m
let hi = 20m
let step = 0
while step < 26
  let mid = (lo + hi)/2
  * alterparam passes six digits, so the value is split at 1 uV
  let coarse = floor(mid*1e6)*1e-6
  let fine = mid - coarse
  alterparam coarse = $&coarse
  alterparam fine = $&fine
  reset
  tran 2p $&stop
  let half = v(vdd)[0]/2
  if v(q)[length(v(q)) - 1] > half
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end
let trip = (lo + hi)/2
if abs(trip) > 19m
  echo "error: no trip point within +-20 mV"
  quit 1
end
let offset_mv = trip*1e3
print offset_mv

let coarse = floor(trip*1e6)*1e-6
let fine = trip - coarse
alterparam coarse = $&coarse
alterparam fine = $&fine

* resolution time above the trip point, 10 mV down to 1 uV
echo "# delta_v t_res_s" > regen.txt
foreach delta 10m 4.64m 2.15m 1m 464u 215u 100u 46.4u 21.5u 10u 4.64u 2.15u 1u
  alterparam delta = $delta
  reset
  tran 2p $&stop
  meas tran clock_fall when v(clk)=$&half fall=1
  meas tran q_rise when v(q)=$&half rise=1
  let t_res = q_rise - clock_fall
  let amount = $delta
  echo "$&amount $&t_res" >> regen.txt
  if abs(amount - 10m) < 1u
    let delay_10mv_ps = t_res*1e12
    wrdata waves_10mv.txt all
  end
  if abs(amount - 1u) < 1n
    wrdata waves_1uv.txt all
  end
end
print delay_10mv_ps
.endc
.end
