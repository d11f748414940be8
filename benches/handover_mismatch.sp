baomedi hand-over under mismatch: landings of 3 to 6 mV from both clamps, each settled to its own final value
.include cells/baomedi.spice
.include benches/fixture.sp

* plain Newton fails on every case's operating point, and gmin stepping starts from zero anyway,
* so go straight to it and save the itl1 iterations
.option noopiter

* the settle bench's hand-over cases 14 to 17 and 22 to 25: VIN1 leaves a clamp at 2 us and lands
* 3, 4, 5 or 6 mV beyond the old median VIN2; each case is a run of its own, and a run is one mismatch sample
.param a0=0.7 a1=1.693 b=1.69 c=1.7
VA a 0 pwl(0 {a0} 2u {a0} 2.005u {a1})
VB b 0 {b}
VC c 0 {c}
X1 a in1 column
X2 b in2 column
X3 c in3 column
XDUT vdd 0 in1 in2 in3 out ib en baomedi

.control
save v(out)
compose landing values 0.003 0.004 0.005 0.006
let missing = 1e30
let worst = 0
let k = 0
while k < 8
  let j = k - 4*floor(k/4)
  let d = landing[j]
  if k lt 4
    * from the lower clamp
    alterparam a0 = 0.7
    let p = 1.69 + d
    alterparam a1 = $&p
    alterparam b = 1.69
    alterparam c = 1.7
  else
    * from the upper clamp
    alterparam a0 = 1.7
    let p = 0.71 - d
    alterparam a1 = $&p
    alterparam b = 0.71
    alterparam c = 0.7
  end
  reset
  tran 20n 16u
  * the band is 2 mV about this sample's own final value, taken at the window's end
  let vf = missing
  let vpeak = missing
  meas tran vf find v(out) at=15.9u
  let err = abs(v(out) - vf)
  meas tran vpeak max err from=2u to=15.9u
  if vf = missing or vpeak = missing
    echo "error: case $&k: the final value or the peak error was not measured"
    quit 1
  end
  if vpeak gt 0.002
    let tx = missing
    meas tran tx when err=0.002 cross=last from=2u to=15.9u
    if tx = missing
      echo "error: case $&k: no last exit from the band"
      quit 1
    end
    let t = tx - 2u
  else
    let t = 0
  end
  let dmv = 1000*d
  let tus = 1e6*t
  echo "case $&k: landing $&dmv mV, $&tus us to 2 mV of the final value $&vf V"
  setplot const
  if tran1.t gt worst
    let worst = tran1.t
  end
  destroy tran1
  let k = k + 1
end
let handover_us = 1e6*worst
echo "handover_us = $&handover_us"
.endc
.end
