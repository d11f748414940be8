loop gain method check, five loops of known gain opened where the follower drives the feedback net
* each gain stage drives the break from a 36 to 45 kOhm source, like the follower, into a load of a few
* hundred kOhm beside a gate's capacitance, so the source is not small against the load near the crossover

* state 1: transconductor, one pole
GA1 a1 0 f1 0 1m
RA1 a1 0 1meg
CA1 a1 0 530p
EO1 d1 0 a1 0 1
RO1 d1 o1 40k
RL1 f1 0 1meg
CL1 f1 0 0.6p
VINJ1 f1 o1 dc 0 ac 1
IINJ1 0 o1 dc 0 ac 0

* state 2: voltage gain, two poles
EA2 a2 0 0 f2 300
RA2 a2 b2 10k
CA2 b2 0 16n
EB2 c2 0 b2 0 1
RB2 c2 e2 1k
CB2 e2 0 53p
EO2 d2 0 e2 0 1
RO2 d2 o2 36k
RL2 f2 0 400k
CL2 f2 0 0.5p
VINJ2 f2 o2 dc 0 ac 1
IINJ2 0 o2 dc 0 ac 0

* state 3: transconductor, two poles, the lowest margin
GA3 a3 0 f3 0 0.1m
RA3 a3 0 1meg
CA3 a3 0 32p
EB3 c3 0 a3 0 1
RB3 c3 e3 1k
CB3 e3 0 227p
EO3 d3 0 e3 0 1
RO3 d3 o3 45k
RL3 f3 0 1meg
CL3 f3 0 1p
VINJ3 f3 o3 dc 0 ac 1
IINJ3 0 o3 dc 0 ac 0

* state 4: voltage gain, two poles, a heavy load
EA4 a4 0 0 f4 2000
RA4 a4 b4 100k
CA4 b4 0 10.6n
EB4 c4 0 b4 0 1
RB4 c4 e4 1k
CB4 e4 0 40p
EO4 d4 0 e4 0 1
RO4 d4 o4 40k
RL4 f4 0 200k
CL4 f4 0 1.5p
VINJ4 f4 o4 dc 0 ac 1
IINJ4 0 o4 dc 0 ac 0

* state 5: transconductor, one pole, a large gate
GA5 a5 0 f5 0 50u
RA5 a5 0 1meg
CA5 a5 0 8p
EO5 d5 0 a5 0 1
RO5 d5 o5 42k
RL5 f5 0 2meg
CL5 f5 0 3p
VINJ5 f5 o5 dc 0 ac 1
IINJ5 0 o5 dc 0 ac 0
.end
