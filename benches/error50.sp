baomedi median error, inputs 50 mV apart, six orders, median from 0.75 V to 1.65 V
.include cells/baomedi.spice
.include benches/fixture.sp

* states of 5 us through the six orders; each set of levels is a run of its own
.param lo=0.7 mi=0.75 hi=0.8
VA a 0 pwl(0 {lo} 6u {lo} 6.005u {lo} 11u {lo} 11.005u {mi} 16u {mi} 16.005u {mi} 21u {mi} 21.005u {hi} 26u {hi} 26.005u {hi})
VB b 0 pwl(0 {mi} 6u {mi} 6.005u {hi} 11u {hi} 11.005u {lo} 16u {lo} 16.005u {hi} 21u {hi} 21.005u {lo} 26u {lo} 26.005u {mi})
VC c 0 pwl(0 {hi} 6u {hi} 6.005u {mi} 11u {mi} 11.005u {hi} 16u {hi} 16.005u {lo} 21u {lo} 21.005u {mi} 26u {mi} 26.005u {lo})
X1 a in1 column
X2 b in2 column
X3 c in3 column
XDUT vdd 0 in1 in2 in3 out ib en baomedi

.control
* medians 0.75 V, 1.2 V and 1.65 V with neighbours 50 mV away, and 0.9 V and 1.5 V with one far neighbour
compose levels values 0.7 0.75 0.8 0.7 0.9 1.7 1.15 1.2 1.25 0.7 1.5 1.7 1.6 1.65 1.7
compose tend values 5.95u 10.95u 15.95u 20.95u 25.95u 30.95u

* worst static error at the end of each state
let worst = 0
let j = 0
while j < 5
  let low = levels[3*j]
  let mid = levels[3*j + 1]
  let high = levels[3*j + 2]
  alterparam lo = $&low
  alterparam mi = $&mid
  alterparam hi = $&high
  reset
  tran 20n 31u
  let runworst = 0
  let k = 0
  while k < 6
    let t = tend[k]
    meas tran o find v(out) at=$&t
    if abs(o - mid) gt runworst
      let runworst = abs(o - mid)
    end
    let k = k + 1
  end
  setplot const
  if tran1.runworst gt worst
    let worst = tran1.runworst
  end
  destroy tran1
  let j = j + 1
end
let error_mv = 1000*worst
echo "error_mv = $&error_mv"
.endc
.end
