# Reset loop margin

In reset the integrator's input is tied to col through the reset gate, a unity-feedback loop that
settles the trip point with the whole column load. The integrator bench showed only the integrating
loop. With the reset gate brought out on its own port (rs, tied to col in pixel_core) the bench breaks
the reset loop with a second probe, and the first run read a phase margin of 54.6 deg at the slow
corner (crossover 137 MHz), below the 55 deg of the stability row. The second pole is the reset gate's
resistance into the input node, which carries Cf0 and the selected gain units to vfb, the coupling MIM,
the offset array and the input nfet: about 250 fF. At 1.71 V and 0 C the gate's pfet half is off near
0.6 V and its standard nfet half had 0.45 V of overdrive.

The nfet half of the reset gate is now nfet_01v8_lvt of W 2. The reset loop reads 71.7 to 77.7 deg at
the three corners and 72.1 deg or more at the crossings (integrator bench, schematic), and pm_deg now
reports the worse of the two loops.
