baomedi median error, inputs 50 mV apart, six orders, median from 0.75 V to 1.65 V
.include cells/baomedi.spice

.subckt column src in
R1 src in 20k
C1 in 0 2p
.ends

* one selector per median level, states of 5 us through the six orders
.subckt level vdd vgen en out lo=0.7 mi=0.75 hi=0.8
VA a 0 pwl(0 {lo} 6u {lo} 6.005u {lo} 11u {lo} 11.005u {mi} 16u {mi} 16.005u {mi} 21u {mi} 21.005u {hi} 26u {hi} 26.005u {hi})
VB b 0 pwl(0 {mi} 6u {mi} 6.005u {hi} 11u {hi} 11.005u {lo} 16u {lo} 16.005u {hi} 21u {hi} 21.005u {lo} 26u {lo} 26.005u {mi})
VC c 0 pwl(0 {hi} 6u {hi} 6.005u {mi} 11u {mi} 11.005u {hi} 16u {hi} 16.005u {lo} 21u {lo} 21.005u {mi} 26u {mi} 26.005u {lo})
X1 a in1 column
X2 b in2 column
X3 c in3 column
IB vgen ib 0.5u
RB vgen ib 100meg
XDUT vdd 0 in1 in2 in3 out ib en baomedi
.ends

VDD vdd 0 {vdd}
VGEN vgen 0 {vdd}
VEN en0 0 {vdd}
REN en0 en 1k
XA vdd vgen en outa level lo=0.7 mi=0.75 hi=0.8
XB vdd vgen en outb level lo=1.15 mi=1.2 hi=1.25
XC vdd vgen en outc level lo=1.6 mi=1.65 hi=1.7
XD vdd vgen en outd level lo=0.7 mi=0.9 hi=1.7
XE vdd vgen en oute level lo=0.7 mi=1.5 hi=1.7

.control
tran 20n 31u

* worst static error at the end of each state
compose tend values 5.95u 10.95u 15.95u 20.95u 25.95u 30.95u
let worst = 0
let k = 0
while k < 6
  let t = tend[k]
  meas tran oa find v(outa) at=$&t
  meas tran ob find v(outb) at=$&t
  meas tran oc find v(outc) at=$&t
  meas tran od find v(outd) at=$&t
  meas tran oe find v(oute) at=$&t
  let e = vector(5)
  let e[0] = abs(oa - 0.75)
  let e[1] = abs(ob - 1.2)
  let e[2] = abs(oc - 1.65)
  let e[3] = abs(od - 0.9)
  let e[4] = abs(oe - 1.5)
  if vecmax(e) gt worst
    let worst = vecmax(e)
  end
  let k = k + 1
end
let error_mv = 1000*worst
echo "error_mv = $&error_mv"
.endc
.end
