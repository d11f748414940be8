* column lines, supplies, enable and bias current of the selector benches
* the last .param wins, so a deck powers the selector down with .param enable=0 after the include
.param enable=1

.subckt column src in
R1 src in 20k
C1 in 0 2p
.ends

VDD vdd 0 {vdd}
VGEN vgen 0 {vdd}
VEN en0 0 {enable*vdd}
REN en0 en 1k
IB vgen ib {enable*0.5u}
RB vgen ib 100meg
