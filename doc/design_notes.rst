Design notes
============

Each failure met while designing the selector is kept here with its cause and fix.
The figures come from the schematic, from the benches named in each note, run on the circuit as it stood before the fix.

Folding sinks in triode
-----------------------

The first cascode gate line put the folding nodes at 0.26 V, where the two-segment sink stack (W/L of 0.1, 0.375 uA) is in triode.
The loop bench then gave about 70 dB of loop gain at tt.
The NCAS diode was made of three 10 um segments of W = 0.3 um, which lifts the folding nodes to about 0.44 V and the loop gain to 80 dB.

PMOS mirror at the edge of saturation
-------------------------------------

A PMOS unit (W/L of 0.5) as the PCAS diode left only 0.11 V across the weak-inversion mirror, whose output conductance then limited the gain.
The PCAS diode is now a dense device (W = 1 um, L = 10 um), which leaves about 0.3 V across the mirror.

Lower clamp leaking through the rank offset
-------------------------------------------

With rank pairs of L = 0.5 um, drain-induced barrier lowering in the input half (drain at VDD) against the diode half (drain at VR) settled the median preamplifier output 36 mV below VR.
The lower clamp, referenced to VR, then sat 36 mV closer to its threshold at the median input and leaked 0.9 nA at ff_hot.
Because the body effect of the dense follower and the wide diode in the VRL reference differ, VRL tracks VR with a gain a few percent below one, so that leakage varied with the output level and loaded the preamplifier.
The loop gain fell to 62 dB at ff_hot (low end of the range, two equal inputs).
The rank pairs now use L = 1 um, which brought the worst loop gain at ff_hot to 68 dB with 60 degrees of phase margin.

Follower pole under voltage injection
-------------------------------------

The first loop bench took the follower pole from VOUT over VR during the Middlebrook injection.
Above a few megahertz the injected voltage reaches VOUT through the feedback capacitance, so the ratio rose instead of falling and no -3 dB point existed.
The bench now drives an AC current into VR with the loop closed and the injection off, and reads the follower pole from VOUT over VR.

Benches with several selectors in one deck
------------------------------------------

The first transient benches placed one selector for each case in a single deck.
At sf, 3.0 V and -20 C the settle deck with ten selectors had not finished after 14 minutes, while each case alone took under 10 s, because one ringing selector set the time step for all of them.
The same decks needed ngspice's transient fallback for their first operating point at ss_cold.
Every transient bench now simulates one selector and steps through its cases with alterparam and reset, and the DC iteration limit is raised to 500 (itl1), after which every active operating point converges directly.

Power-down operating point
--------------------------

The wake bench starts in power-down, where the internal nodes of the off stages (tails, folding nodes, stack midpoints) have no DC path.
ngspice reaches that state only through its transient operating point, and signoff notes it.
The state is kept, because it starts the wake-up from discharged nodes, which is the slow case.

Inline comments hid devices from the netlist rules
--------------------------------------------------

Once the sizing reasons moved beside the devices as ngspice inline comments (after " $ "), the project's netlist reader in tests/ took the comment words for nodes and a model name, so the gate-length rule skipped those devices and still passed.
The reader now strips inline comments the way ngspice does, a planted case with a commented short park switch must be flagged, and a test checks that every sg13_hv line of every cell is read as a four-terminal device.
