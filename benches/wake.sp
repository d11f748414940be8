baomedi wake-up from EN to 2 mV of the median, inputs held
.include cells/baomedi.spice

.subckt column src in
R1 src in 20k
C1 in 0 2p
.ends

* the bias generator comes up with EN
.subckt held vdd vgen en out a=0.7 b=0.75 c=0.8
VA a 0 {a}
VB b 0 {b}
VC c 0 {c}
X1 a in1 column
X2 b in2 column
X3 c in3 column
IB vgen ib pwl(0 0 1u 0 1.005u 0.5u)
RB vgen ib 100meg
XDUT vdd 0 in1 in2 in3 out ib en baomedi
.ends

VDD vdd 0 {vdd}
VGEN vgen 0 {vdd}
VEN en0 0 pwl(0 0 1u 0 1.005u {vdd})
REN en0 en 1k
X1 vdd vgen en o1 held a=0.7 b=0.75 c=0.8
X2 vdd vgen en o2 held a=1.5 b=1.2 c=0.9
X3 vdd vgen en o3 held a=1.7 b=1.6 c=1.65
X4 vdd vgen en o4 held a=1.7 b=1.7 c=1.7

.control
tran 20n 20u
compose median values 0.75 1.2 1.65 1.7
let worst = 0
let static = 0
let k = 0
while k < 4
  let n = k + 1
  let err = abs(v(o$&n) - median[k])
  meas tran ef find err at=19.9u
  if ef gt 0.002
    let t = 19u
  else
    meas tran tx when err=0.002 cross=last from=1u to=19.9u
    let t = tx - 1u
  end
  if t gt worst
    let worst = t
  end
  if ef gt static
    let static = ef
  end
  let m = median[k]
  echo "median $&m: $&t s, static error $&ef V"
  let k = k + 1
end
let wake_us = 1e6*worst
let static_error_mv = 1000*static
echo "wake_us = $&wake_us"
echo "static_error_mv = $&static_error_mv"
.endc
.end
