latch trip point with a gate offset on the input device and on each cross-coupled device

* benches/latch_offset.tcl writes both files beside its copy of this deck
.include models.spice
.include latch.spice
.param vdd=1.4
.temp 27

.param vcm=0.65 coarse=0 fine=0
.param dv={coarse + fine}
.param shift_m4=0 shift_m6=0 shift_m7=0 shift_m8=0 shift_m9=0

VDD vdd 0 {vdd}
VCLK clk 0 pulse({vdd} 0 0.5n 100p 100p 24.9n 50n)
VP inp 0 {vcm + dv/2}
VM inm 0 {vcm - dv/2}
xdut inp inm clk q qb vdd 0 latch
CQ q 0 5f
CQB qb 0 5f
.ic v(q)=0

.control
set num_threads=1
let stop = 5n

* one case a column: none, then 10 mV on the gate of M4, M6, M7, M8, M9
compose m4 values 0 10m 0 0 0 0
compose m6 values 0 0 10m 0 0 0
compose m7 values 0 0 0 10m 0 0
compose m8 values 0 0 0 0 10m 0
compose m9 values 0 0 0 0 0 10m
let trips = vector(6)
let shift = 0
let half = 0
let trip = 0
let case = 0

while case < 6
  let shift = m4[case]
  alterparam shift_m4 = $&shift
  let shift = m6[case]
  alterparam shift_m6 = $&shift
  let shift = m7[case]
  alterparam shift_m7 = $&shift
  let shift = m8[case]
  alterparam shift_m8 = $&shift
  let shift = m9[case]
  alterparam shift_m9 = $&shift

  * same bisection as benches/latch.sp
  let lo = -20m
  let hi = 20m
  let step = 0
  while step < 26
    let mid = (lo + hi)/2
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
  let trips[case] = (lo + hi)/2
  let case = case + 1
end

let trip = trips[0]*1e3
echo "offset_mv = $&trip"
let trip = (trips[1] - trips[0])*1e3
echo "shift_m4_mv = $&trip"
let trip = (trips[2] - trips[0])*1e3
echo "shift_m6_mv = $&trip"
let trip = (trips[3] - trips[0])*1e3
echo "shift_m7_mv = $&trip"
let trip = (trips[4] - trips[0])*1e3
echo "shift_m8_mv = $&trip"
let trip = (trips[5] - trips[0])*1e3
echo "shift_m9_mv = $&trip"
.endc
.end
