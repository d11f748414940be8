baomedi output noise, 1 Hz to 1 MHz and to 100 MHz, from .noise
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
  echo "error: the operating point settled off the median, so its noise means nothing"
  quit 1
end

* the row's band
noise v(out) VB dec 20 1 1meg
let noise_uv = 1e6*onoise_total
echo "noise_uv = $&noise_uv"

* the band that the column ADC samples, up past the follower pole, and the spectrum for the plot
noise v(out) VB dec 20 1 100meg
let noise_full_uv = 1e6*onoise_total
echo "noise_full_uv = $&noise_full_uv"
setplot noise3
set wr_singlescale
set wr_vecnames
wrdata noise.dat onoise_spectrum
.endc
.end
