baomedi wake-up from EN to 2 mV of the median, inputs held
.include cells/baomedi.spice

.subckt column src in
R1 src in 20k
C1 in 0 2p
.ends

* the bias generator comes up with EN; each set of inputs is a run of its own
.param a=0.7 b=0.75 c=0.8
VA a 0 {a}
VB b 0 {b}
VC c 0 {c}
X1 a in1 column
X2 b in2 column
X3 c in3 column
VDD vdd 0 {vdd}
VGEN vgen 0 {vdd}
VEN en0 0 pwl(0 0 1u 0 1.005u {vdd})
REN en0 en 1k
* exactly ibias from the generator once EN is high; its 100 MOhm output resistance only while EN is low
.param ibias=0.5u
IB vgen ib pwl(0 0 1u 0 1.005u {ibias})
SRB vgen ib vgen en0 generator_off
.model generator_off sw vt=1 ron=100meg roff=1e16
XDUT vdd 0 in1 in2 in3 out ib en baomedi

.control
* medians 0.75 V, 1.2 V and 1.65 V, then every input at 1.7 V
compose inputs values 0.7 0.75 0.8 1.5 1.2 0.9 1.7 1.6 1.65 1.7 1.7 1.7
compose median values 0.75 1.2 1.65 1.7
let worst = 0
let static = 0
let k = 0
while k < 4
  let p = inputs[3*k]
  alterparam a = $&p
  let p = inputs[3*k + 1]
  alterparam b = $&p
  let p = inputs[3*k + 2]
  alterparam c = $&p
  reset
  tran 20n 20u
  let m = const.median[const.k]
  let err = abs(v(out) - m)
  meas tran ef find err at=19.9u
  if ef gt 0.002
    let t = 19u
  else
    meas tran tx when err=0.002 cross=last from=1u to=19.9u
    let t = tx - 1u
  end
  echo "median $&m: $&t s, static error $&ef V"
  setplot const
  if tran1.t gt worst
    let worst = tran1.t
  end
  if tran1.ef gt static
    let static = tran1.ef
  end
  destroy tran1
  let k = k + 1
end
let wake_us = 1e6*worst
let static_error_mv = 1000*static
echo "wake_us = $&wake_us"
echo "static_error_mv = $&static_error_mv"
.endc
.end
