baomedi output noise, 1 Hz to 1 MHz, from .noise
.include cells/baomedi.spice
.include benches/fixture.sp

VA a 0 0.9
VB b 0 dc 1.2 ac 1
VC c 0 1.5
X1 a in1 column
X2 b in2 column
X3 c in3 column
XDUT vdd 0 in1 in2 in3 out ib en baomedi

.control
op
let vout = v(out)
echo "vout_op = $&vout"
if abs(vout - 1.2) gt 0.01
  echo "error: the operating point settled off the median"
end
noise v(out) VB dec 20 1 1meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat onoise_spectrum
setplot noise2
let noise_uv = 1e6*onoise_total
echo "noise_uv = $&noise_uv"
.endc
.end
