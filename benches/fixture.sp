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
* the bias generator delivers exactly ibias while EN is high; its 100 MOhm output resistance is
* switched in only while EN is low, where the open pin floats to the generator's rail
.param ibias=0.5u
IB vgen ib {enable*ibias}
SRB vgen ib vgen en0 generator_off
.model generator_off sw vt=1 ron=100meg roff=1e16
