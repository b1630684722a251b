Combiner sizing
===============

The combiner is sized from its small-signal equations. The figures that close the loop (gain, NF,
headroom) come from the testbenches and are quoted in the README with the run that made them.

Current-mode equations
----------------------

The common-gate device M1 and the common-source stage inject the stage-1 signal currents

- iX = (gm1 + gmb1) vin into X,
- iY = -gm2 vin into Y, with gm2 = gm(M2) + gm(M2P).

The common-source stage reuses its current. The nfet M2 and the pfet M2P sit in series between
VDD and VSS with Y between them, each gate coupled from RFIN by its own MIM and biased from its own
replica, so both transconductances add while the supply carries the nfet's current only. RL2
carries the difference of the two currents and sets the DC level of Y.

CX2 ties the source of M3 to Y and CX1 ties the source of M4 to X. The gates of M3 and M4 are
coupled from X and Y by 3 pF each and biased at VDD through 10 kohm, so each combiner device sees
vgs = +-(vX - vY). The local loads are GX' = 1/RL1 + 1/RS4 and GY' = 1/RL2 + 1/RS3 plus the output
conductance of M2 and M2P, and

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
scratch run on the blocks' netlists that `make all` builds, with the estimated wire loads that
stood in lna_core before it was drawn.

=================  ==========  ==================================================
Element            Value       Reason
=================  ==========  ==================================================
M1                 140/0.15    1.22 mA, gm1 + gmb1 near 20 mS for the match
MC1                70/0.15     cascode on VCAS, so that M1 does not follow VDD
M2                 900/0.15    5.7 mA, gm 86 mS
M2P                700/0.15    4.4 mA of M2's current reused, gm 41 mS
CIN2, CIN2P        16, 10 pF   G2 and G2P see about 0.9 of RFIN
RL1                650 ohm     0.8 V drop at tt
RS4                650 ohm     GX' = 3.1 mS
RL2                520 ohm     1.3 mA, Y at 1.14 V
RS3                150 ohm     GY' = 17.7 mS with the output conductance of M2 and M2P
M3                 300/0.15    2.3 mA at code 8, gm3 34 mS
M4                 16/0.15     0.26 mA at code 8
CX2                40 pF       13 ohm at 0.3 GHz, well under 1/gm3 and RS3/5
CX1                6 pF        88 ohm at 0.3 GHz, under RS4/5 = 130 ohm
CT3, CT4           14.5, 4 pF  tail bypass
RD3, RD4           32 ohm      12.4 dB at code 8 at tt
=================  ==========  ==================================================

GY' stands about 10% below gm2 Rs GX'. The residual M1 noise is lowest there at 1 GHz, where
the X path lags Y by its pole, and a balance at mid-band would cost more at the band edge.

The drops in RL1 and RL2 are larger than the plan's because the gates of M3 and M4 no longer sit
on X and Y. X and Y only have to keep MC1, M2 and M2P in saturation, while the sources of M3 and
M4 sit one VGS below VDD, whatever X and Y do. This is what keeps the tail sinks in saturation at
1.62 V with fast devices at 85 C, where constant-gm bias makes every I R drop largest.

Y sits where the two mirrored currents meet in RL2, so it moves with their ratio. In the same
scratch run over the five corners and six crossings (ff at 85 C and 1.62 V, ss at -40 C and
1.98 V, ss at 85 C and 1.98 V, slow devices with low resistors and capacitors at 85 C at both
supply ends, fast devices with high ones at -40 C and 1.98 V), Y stays between 1.03 and 1.36 V. M2P keeps at least 0.48 V across it
against a saturation voltage of at most 0.27 V. The pfet replica MRP sits at its own VSG, near
0.85 V, while M2P sits near 0.65 V, so the ratio of their currents is about 55 at tt rather than
the width ratio of 70.

The pfet M2P adds input capacitance, about 0.6 pF and its Miller part. M2 went from 1400 to
900 um to make room for it, CIN2P stays at 10 pF, and the choke went from 38 to 26 nH to centre
the match again with the extracted capacitance of RFIN (254 fF to VSS).

M2 has no cascode. A cascode on M2 held its current to half the supply sensitivity, but added
0.3 dB of NF at 1 GHz. The M2 replica sits at VGS while M2 sits near 1.1 V, and the pfet that feeds
the replica is sized for that drain bias at tt.

The gate filters of M1, M2 and M2P are 5 kohm. They settle within 100 ns after the fast-charge
window, and their noise is shunted by the coupling capacitors.

Trim
----

Every tail sink and the IREF diode are made of 2/0.5 fingers, so each ratio is a finger count and
the layout draws identical fingers. The IREF diode has two fingers. T3 has a base of 40 fingers
and binary bits of 10, 20, 40 and 80, and T4 a base of 5 and bits of 1, 2, 4 and 8. The gain rises
steeply at low codes and flattens at high codes, where gm3 is large against GY', so the base was
cut from seven units to five and the bits made a third larger to reach 12.5 dB at code 15 with
fast silicon and 11.5 dB at code 0 with slow silicon.

Output load
-----------

At a fixed gain G the output resistors add F - 1 = 8 RD' / (G^2 Rs), so RD' wants to be small and
the stage-1 transconductance large. RD is 32 ohm, so RD' is 31 ohm with half of the 2 kohm mixer
resistance. Unequal RD3 and RD4 were tried and rejected, because the noise of M3 and M4 reaches the
outputs partly as common mode only while the two loads are equal.
