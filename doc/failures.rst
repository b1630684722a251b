Design failures
===============

Each failure met while building the first cut, with its cause and its fix. The figures here are
from ``signoff sim signoff/dunwakelna.toml BENCH --corner CORNER`` runs on the schematic, made
while each fix was found, except the first two entries, which came from a scratch deck of
lna_core fed by an ideal 40 uA reference; the README's figures are from the CI run of the final design.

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

Leaf netlist refused after a new port
   Adding ICAS to lna_bias as an iopin in the schematic but as an output in its symbol made xschem
   exit 10 with a netlist written and no message, which make took for a failure. The pin
   directions now agree.

Trim search blind to ngspice errors
   ngspice writes control-block errors to standard error, which the first trim command did not
   read, and an expression inside echo is not evaluated. The command now reads both streams and
   evaluates every figure into a vector first.

Gain followed the supply
   M1 and M2 at 0.15 um raise their current by about 7.5% for each 0.1 V of drain voltage, and
   their drains follow VDD, so the gain moved by +-0.6 dB over the supply range and the trimmed
   gain fell to 10.8 dB at ss_cold. M1 got a cascode on VCAS, a line set by a second bias output
   and held apart from VDD, the pfet mirrors went to 1 um, and the nfet that feeds the pfet diode
   got a cascode. A cascode on M2 was tried and taken out again (next entry).

Cascode on M2 cost noise
   The cascode on M2 halved its supply sensitivity but raised NF at code 8 from 4.07 to 4.37 dB at
   tt, because the noise and the capacitance at its source node reach Y near 1 GHz. M2 has no
   cascode.

Trimmed gain low at ss_cold
   Slow silicon loses about 1 dB from 27 C and 1.8 V to -40 C and 1.62 V, while fast silicon
   loses almost nothing, so a trim to 12.0 dB at 27 C left 10.8 dB at ss_cold. The production
   trim aims at 12.3 dB, which centres the drift of the three process corners in the window.

NF above its limit at ff_hot
   With CIN2 at 5 pF the gate of M2 saw only about half of the input, because the Miller part of
   its capacitance is as large as CIN2, and with CX2 at 20 pF the source of M3 did not follow Y
   below 0.5 GHz. NF reached 4.67 dB at 0.4 GHz at ff_hot. CIN2 went to 10 pF and CX2 to 40 pF,
   which gave 4.21 dB. A CIN2 of 20 pF gave less noise still, but pulled S11 at 1 GHz to -8.6 dB
   at ss_cold, so 10 pF was kept. RD went from 63 to 55 ohm and the choke from 42 to 38 nH with
   these changes.

Wake-up not settled at ss_cold
   The larger CIN2 made the M2 gate line slew-limited by the 41 uA of its replica, and the 20 kohm
   filters left a 200 ns tail after the fast-charge window, so the supply current was still 7%
   low at 1.5 us. During FC the replica now runs five times its current with five times its
   width, which keeps its level, and both gate filters went to 5 kohm. The current then settles
   within 0.2% by 1 us.

NF above its limit at fast, hot and low supply
   At ff, 85 C and 1.62 V the NF reaches 4.59 dB, because M2 loses about 10% of its current when
   its drain follows the supply down, and the trimmed gain falls to 11.6 dB. A larger CIN2 and a
   larger tail base each gave 4.55 dB at a cost elsewhere. Not fixed yet; the row
   nf_low_supply_hot stands in the pending list.
