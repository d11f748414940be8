baomedi output noise, 1 Hz to 1 MHz, from .noise
.include cells/baomedi.spice

.subckt column src in
R1 src in 20k
C1 in 0 2p
.ends

VDD vdd 0 {vdd}
VGEN vgen 0 {vdd}
VEN en0 0 {vdd}
REN en0 en 1k
VA a 0 0.9
VB b 0 dc 1.2 ac 1
VC c 0 1.5
X1 a in1 column
X2 b in2 column
X3 c in3 column
IB vgen ib 0.5u
RB vgen ib 100meg
XDUT vdd 0 in1 in2 in3 out ib en baomedi

.control
op
let vout = v(out)
echo "vout_op = $&vout"
if abs(vout - 1.2) gt 0.01
  echo "error: the operating point settled off the median"
end
noise v(out) VB dec 20 1 1meg
setplot noise2
let noise_uv = 1e6*onoise_total
echo "noise_uv = $&noise_uv"
.endc
.end
