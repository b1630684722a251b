Design failures
===============

Each failure met while building the first cut, with its cause and its fix.

Core drew no current
   The mirror had IREF and the tail gate line VNT as two ports, and the reference diode sat on
   VNT, so the reference current charged an open node and the core stayed off. The diode now
   sits on IREF, which is also the gate line of the tail units.

M2 ran 20% above its current
   The M2 replica sits at VGS while M2 sits at 1.05 V of drain, and channel-length modulation at
   0.15 um put 7.7 mA into M2 against the 6.4 mA planned, 19.7 mW in all. The pfet that feeds the
   replica went from 9.2 to 7.6 um.

CX1 too small for its rule
   The first CX1 of 4 pF has 133 ohm of reactance at 0.3 GHz against RS4/5 = 130 ohm. It is now
   6 pF.

Leaf netlists not loadable by hand
   xschem comments out the .subckt line of the top cell, so a deck that includes a leaf netlist
   outside the sign-off tool finds no subcircuit. The build netlists with top_is_subckt set.

S-parameter sweep short of 6 GHz
   A dec sweep ends at the last point at or below its stop, 5.96 GHz for 40 points a decade, so
   the K band of 10 MHz to 6 GHz lay outside the data and the extraction refused it. The sweep
   stops at 6.5 GHz.

Trim search blind to ngspice errors
   ngspice writes control-block errors to standard error, which the first trim command did not
   read, and an expression inside echo is not evaluated. The command now reads both streams and
   evaluates every figure into a vector first.
