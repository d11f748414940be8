baomedi hand-over time against landing, 3 mV to 50 mV, both directions, outside CI
.include cells/baomedi.spice
.include benches/fixture.sp

* VIN2 holds the output at 1.2 V; VIN1 leaves its clamp at 10 us and lands delta away as the new median
.param delta=0.003 start=0.7 far=1.7
VA a 0 pwl(0 {start} 10u {start} 10.005u {1.2 + delta})
VB b 0 1.2
VC c 0 {far}
X1 a in1 column
X2 b in2 column
X3 c in3 column
XDUT vdd 0 in1 in2 in3 out ib en baomedi

.control
* first from the lower clamp landing above the old output, then from the upper clamp landing below
* the hand-over time runs to 90 % of the move, since the static error blurs a 2 mV window at small landings
compose landing values 0.003 0.005 0.007 0.01 0.015 0.02 0.03 0.05
let below = vector(8)
let above = vector(8)
let k = 0
while k < 16
  let j = k % 8
  let d = landing[j]
  if k lt 8
    alterparam delta = $&d
    alterparam start = 0.7
    alterparam far = 1.7
  else
    let d = -d
    alterparam delta = $&d
    alterparam start = 1.7
    alterparam far = 0.7
  end
  reset
  tran 20n 38u
  meas tran vold find v(out) at=9.9u
  meas tran vnew find v(out) at=37.9u
  let ef = abs(vnew - (1.2 + const.d))
  if ef gt 0.002
    let t = 27.9u
  else
    let vmark = vold + 0.9*(vnew - vold)
    meas tran tx when v(out)=$&vmark cross=last from=10u to=37.9u
    let t = tx - 10u
  end
  setplot const
  if k lt 8
    let above[j] = tran1.t
  else
    let below[j] = tran1.t
  end
  destroy tran1
  let k = k + 1
end
let landing_mv = 1000*landing
let below_us = 1e6*below
let above_us = 1e6*above
print landing_mv above_us below_us > handover.dat
if above_us[5] gt below_us[5]
  let handover_20mv_us = above_us[5]
else
  let handover_20mv_us = below_us[5]
end
echo "handover_20mv_us = $&handover_20mv_us"

.endc
.end
