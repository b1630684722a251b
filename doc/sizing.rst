Combiner sizing
===============

The combiner is sized from its small-signal equations. The figures that close the loop (gain, NF,
headroom) come from the testbenches and are quoted in the README with the run that made them.

Current-mode equations
----------------------

The common-gate device M1 and the common-source device M2 inject the stage-1 signal currents

- iX = (gm1 + gmb1) vin into X,
- iY = -gm2 vin into Y.

CX2 ties the source of M3 to Y and CX1 ties the source of M4 to X. The gates of M3 and M4 are
coupled from X and Y by 3 pF each and biased at VDD through 10 kohm, so each combiner device sees
vgs = +-(vX - vY). The local loads are GX' = 1/RL1 + 1/RS4 and GY' = 1/RL2 + 1/RS3, and

- vX - vY = (GY' iX - GX' iY) / D, with D = GX' GY' + GX' gm3 + GY' gm4,
- i(OUTN) - i(OUTP) = (gm3 + gm4)(vX - vY).

The channel noise of M1 enters X as -in/2 and, through the input node, enters Y as -gm2 Rs in/2.
Both terms give vX = vY when

    GY' = gm2 Rs GX', that is RL1 || RS4 = gm2 Rs (RL2 || RS3),

so the M1 noise then leaves as a common-mode term. The condition does not depend on gm3 or gm4,
which set only how much of the stage-1 current reaches the outputs.

With gm4 small, the output current tends to 2 gm2 vin gm3 / (GY' + gm3). M3 is therefore the large
device: it works as a common-gate stage for the Y current, and its gate is driven by the large
swing at the high-impedance node X. M4 carries a small share of the X current.

Chosen values
-------------

Currents and transconductances are from the operating point at tt, 1.8 V, 27 C, code 8, read in a
scratch run on the netlists that `make all` builds.

=================  ==========  ==================================================
Element            Value       Reason
=================  ==========  ==================================================
M1                 140/0.15    1.22 mA, gm1 + gmb1 near 20 mS for the match
MC1                70/0.15     cascode on VCAS, so that M1 does not follow VDD
M2                 1400/0.15   7.1 mA, gm2 112 mS, so gm2 Rs near 5.6
CIN2               10 pF       three times the gate capacitance with its Miller part
RL1                650 ohm     0.8 V drop at tt
RS4                650 ohm     GX' = 3.1 mS
RL2                107 ohm     0.76 V drop at tt, four strips in parallel
RS3                150 ohm     GY' = 16.0 mS = 5.2 GX'
M3                 300/0.15    1.55 mA at code 8, gm3 24 mS
M4                 16/0.15     0.17 mA at code 8
CX2                40 pF       13 ohm at 0.3 GHz, well under 1/gm3 and RS3/5
CX1                6 pF        88 ohm at 0.3 GHz, under RS4/5 = 130 ohm
CT3, CT4           14.5, 4 pF  tail bypass
RD3, RD4           55 ohm      12.5 dB at code 8 at tt
=================  ==========  ==================================================

The drops in RL1 and RL2 are larger than the plan's because the gates of M3 and M4 no longer sit
on X and Y. X and Y only have to keep MC1 and M2 in saturation, while the sources of M3 and M4 sit
one VGS below VDD, whatever X and Y do. This is what keeps the tail sinks in saturation at 1.62 V
with fast devices at 85 C, where constant-gm bias makes every I R drop largest.

CIN2 and CX2 came out twice the first estimate. With 5 pF the gate of M2 saw only about 55% of the
input, because its Miller capacitance is as large as CIN2, and with 20 pF the source of M3 did not
follow Y closely enough below 0.5 GHz. Both cost about 0.2 dB of NF each at ff_hot.

M2 has no cascode. A cascode on M2 held its current to half the supply sensitivity, but added
0.3 dB of NF at 1 GHz. The M2 replica sits at VGS while M2 sits near 1.1 V, and the pfet that feeds
the replica is sized for that drain bias at tt.

The gate filters of M1 and M2 are 5 kohm. With CG1 and CIN2 at 10 pF they settle in 50 ns after
the fast-charge window, and their noise is shunted by the same capacitors.

Output load
-----------

At a fixed gain G the output resistors add F - 1 = 8 RD' / (G^2 Rs), so RD' wants to be small and
the stage-1 transconductance large. RD is 55 ohm, so RD' is 52 ohm with half of the 2 kohm mixer
resistance. Unequal RD3 and RD4 were tried and rejected, because the noise of M3 and M4 reaches the
outputs partly as common mode only while the two loads are equal.
