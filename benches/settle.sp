baomedi settling to 2 mV of the median after 1 V input steps, both edges
.include cells/baomedi.spice

.subckt column src in
R1 src in 20k
C1 in 0 2p
.ends

* one selector per case; inputs step at 12 us and back at 26 us
.subckt case vdd vgen en out a0=0.7 a1=0.7 b0=0.72 b1=1.68 c0=1.7 c1=1.7
VA a 0 pwl(0 {a0} 12u {a0} 12.005u {a1} 26u {a1} 26.005u {a0})
VB b 0 pwl(0 {b0} 12u {b0} 12.005u {b1} 26u {b1} 26.005u {b0})
VC c 0 pwl(0 {c0} 12u {c0} 12.005u {c1} 26u {c1} 26.005u {c0})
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

* median input, 0.96 V, the most that keeps the inputs 20 mV apart in range
X1 vdd vgen en o1 case a0=0.7 a1=0.7 b0=0.72 b1=1.68 c0=1.7 c1=1.7
* all three inputs together
X2 vdd vgen en o2 case a0=0.7 a1=1.66 b0=0.72 b1=1.68 c0=0.74 c1=1.7
* a saturated preamplifier takes over, 100 mV from the old output, and its mirror
X3 vdd vgen en o3 case a0=1.6 a1=1.6 b0=1.7 b1=1.7 c0=1.7 c1=0.7
X4 vdd vgen en o4 case a0=0.8 a1=0.8 b0=0.7 b1=0.7 c0=0.7 c1=1.7
* non-median input lands 20 mV and 50 mV from the old output, and mirrors
X5 vdd vgen en o5 case a0=1.66 a1=1.66 b0=1.68 b1=1.68 c0=1.7 c1=0.7
X6 vdd vgen en o6 case a0=1.6 a1=1.6 b0=1.65 b1=1.65 c0=1.7 c1=0.7
X7 vdd vgen en o7 case a0=0.74 a1=0.74 b0=0.72 b1=0.72 c0=0.7 c1=1.7
X8 vdd vgen en o8 case a0=0.8 a1=0.8 b0=0.75 b1=0.75 c0=0.7 c1=1.7
* an input leaves the lower clamp for a 20 mV landing near the top, and its mirror
X9 vdd vgen en o9 case a0=0.7 a1=1.7 b0=1.66 b1=1.66 c0=1.68 c1=1.68
X10 vdd vgen en o10 case a0=1.7 a1=0.7 b0=0.74 b1=0.74 c0=0.72 c1=0.72

.control
tran 20n 40u

* medians before and after the step, in case order
compose before values 0.72 0.72 1.7 0.7 1.68 1.65 0.72 0.75 1.66 0.74
compose after values 1.68 1.68 1.6 0.8 1.66 1.6 0.74 0.8 1.68 0.72

* time from each edge to the last exit from the 2 mV band; a case still outside at the window end takes the window
let worst = 0
let static = 0
let k = 0
while k < 10
  let n = k + 1
  foreach edge 1 2
    if $edge eq 1
      let ts = 12u
      let target = after[k]
    else
      let ts = 26u
      let target = before[k]
    end
    let tw = ts + 13.9u
    let err = abs(v(o$&n) - target)
    meas tran ef find err at=$&tw
    if ef gt 0.002
      let t = 13.9u
    else
      meas tran tx when err=0.002 cross=last from=$&ts to=$&tw
      let t = tx - ts
    end
    if t gt worst
      let worst = t
    end
    if ef gt static
      let static = ef
    end
    echo "case $&n edge $edge: $&t s, static error $&ef V"
  end
  let k = k + 1
end
let settle_us = 1e6*worst
let static_error_mv = 1000*static
echo "settle_us = $&settle_us"
echo "static_error_mv = $&static_error_mv"
.endc
.end
