baomedi function: six orders at three levels, a dead and a saturated column
.include cells/baomedi.spice
.include benches/fixture.sp

* states of 3 us after the first: the other five orders, VIN1 dead, VIN2 saturated; each level is a run of its own
.param lo=0.7 mi=0.85 hi=1.0
VA a 0 pwl(0 {lo} 9u {lo} 9.005u {lo} 12u {lo} 12.005u {mi} 15u {mi} 15.005u {mi} 18u {mi} 18.005u {hi} 21u {hi} 21.005u {hi} 24u {hi} 24.005u 0 27u 0 27.005u {hi})
VB b 0 pwl(0 {mi} 9u {mi} 9.005u {hi} 12u {hi} 12.005u {lo} 15u {lo} 15.005u {hi} 18u {hi} 18.005u {lo} 21u {lo} 21.005u {mi} 24u {mi} 24.005u {lo} 27u {lo} 27.005u {vdd})
VC c 0 pwl(0 {hi} 9u {hi} 9.005u {mi} 12u {mi} 12.005u {hi} 15u {hi} 15.005u {lo} 18u {lo} 18.005u {mi} 21u {mi} 21.005u {lo} 24u {lo} 24.005u {hi} 27u {hi} 27.005u {lo})
X1 a in1 column
X2 b in2 column
X3 c in3 column
XDUT vdd 0 in1 in2 in3 out ib en baomedi

.control
compose levels values 0.7 0.85 1.0 1.05 1.2 1.35 1.4 1.55 1.7
compose tend values 8.95u 11.95u 14.95u 17.95u 20.95u 23.95u 26.95u 29.95u

* a pick is wrong when the output lies 50 mV or more from the median, half the least spacing
let wrong = 0
let j = 0
while j < 3
  let low = levels[3*j]
  let mid = levels[3*j + 1]
  let high = levels[3*j + 2]
  alterparam lo = $&low
  alterparam mi = $&mid
  alterparam hi = $&high
  reset
  tran 20n 30u
  let median = vector(8)*0 + mid
  let median[6] = low
  let median[7] = high
  let runwrong = 0
  let k = 0
  while k < 8
    let t = tend[k]
    meas tran o find v(out) at=$&t
    if abs(o - median[k]) ge 0.05
      let runwrong = runwrong + 1
    end
    let k = k + 1
  end
  setplot const
  let wrong = wrong + tran1.runwrong
  destroy tran1
  let j = j + 1
end
echo "wrong_picks = $&wrong"
.endc
.end
