baomedi median error, two inputs 20 mV apart with the median one of them, the third far
.include cells/baomedi.spice
.include benches/fixture.sp

* states of 6 us, 20 mV landings take the longest; each end of the range is a run of its own, starting from these values
.param a1=0.75 b1=0.77 c1=1.7 a2=0.77 b2=1.7 c2=0.75 a3=1.7 b3=0.75 c3=0.77 a4=0.7 b4=0.72 c4=1.7
VA a 0 pwl(0 {a1} 10u {a1} 10.005u {a2} 16u {a2} 16.005u {a3} 22u {a3} 22.005u {a4})
VB b 0 pwl(0 {b1} 10u {b1} 10.005u {b2} 16u {b2} 16.005u {b3} 22u {b3} 22.005u {b4})
VC c 0 pwl(0 {c1} 10u {c1} 10.005u {c2} 16u {c2} 16.005u {c3} 22u {c3} 22.005u {c4})
X1 a in1 column
X2 b in2 column
X3 c in3 column
XDUT vdd 0 in1 in2 in3 out ib en baomedi

.control
* inputs of the four states at each end, then the medians: low end with the third input far above, high end far below
compose ends values 0.75 0.77 1.7 0.77 1.7 0.75 1.7 0.75 0.77 0.7 0.72 1.7 1.65 1.63 0.7 1.63 0.7 1.65 0.7 1.65 1.63 1.7 1.68 0.7
compose medians values 0.77 0.77 0.77 0.72 1.63 1.63 1.63 1.68
compose tend values 9.95u 15.95u 21.95u 27.95u
let worst = 0
let j = 0
while j < 2
  let p = ends[12*j]
  alterparam a1 = $&p
  let p = ends[12*j + 1]
  alterparam b1 = $&p
  let p = ends[12*j + 2]
  alterparam c1 = $&p
  let p = ends[12*j + 3]
  alterparam a2 = $&p
  let p = ends[12*j + 4]
  alterparam b2 = $&p
  let p = ends[12*j + 5]
  alterparam c2 = $&p
  let p = ends[12*j + 6]
  alterparam a3 = $&p
  let p = ends[12*j + 7]
  alterparam b3 = $&p
  let p = ends[12*j + 8]
  alterparam c3 = $&p
  let p = ends[12*j + 9]
  alterparam a4 = $&p
  let p = ends[12*j + 10]
  alterparam b4 = $&p
  let p = ends[12*j + 11]
  alterparam c4 = $&p
  reset
  tran 20n 28u
  let runworst = 0
  let k = 0
  while k < 4
    let t = tend[k]
    let m = medians[4*const.j + k]
    meas tran o find v(out) at=$&t
    if abs(o - m) gt runworst
      let runworst = abs(o - m)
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
