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

Currents and transconductances are from the operating point at tt, 1.8 V, 27 C, code 8, as the
model bench read it on the extracted core (``signoff sim signoff/dunwakelna.toml model --corner
tt``, commit b1bae17). Rg is the poly gate resistance of the
fingers contacted at one end, 48 ohm/sq W/(3 L nf), which no simulation holds.

=================  ================  ================================================
Element            Value             Reason
=================  ================  ================================================
M1                 80 x 1.75/0.15    1.6 mA, gm1 21 mS, input conductance near 22 mS, Rg 2.3 ohm
MC1                70/0.15           cascode on VCAS, so that M1 does not follow VDD
M2                 450 x 2/0.15      6.2 mA, gm 95 mS, Rg 0.47 ohm
M2P                280 x 2.5/0.15    4.9 mA of M2's current reused, gm 42 mS, Rg 0.95 ohm
CIN2, CIN2P        16, 10 pF         G2 and G2P see about 0.9 of RFIN
RL1                520 ohm           0.8 V drop at tt
RS4                870 ohm           GX' = 3.1 mS with RL1
RL2                520 ohm           Y near 1.15 V
RS3                150 ohm           GY' = 17.7 mS with the output conductance of M2 and M2P
M3                 200 x 1.5/0.15    2.2 mA at code 8, gm3 33 mS, Rg 0.8 ohm
M4                 16 x 1/0.15       0.09 mA at code 8, Rg 6.7 ohm
CX2                40 pF             13 ohm at 0.3 GHz, well under 1/gm3 and RS3/5
CX1                6 pF              88 ohm at 0.3 GHz, under RS4/5 = 174 ohm
CT3, CT4           14.5, 4 pF        tail bypass
RD3, RD4           39 ohm            three 5.73/0.79 um strips, heads half of it
=================  ================  ================================================

The RF fingers are 1.5 to 2.5 um so that gm Rg stays at or below about 0.05 (0.056 on M2 at
ff_cold; M1 at its higher current reads 0.048 at tt and, scaled as before, about 0.06 at
ff_cold). At L 0.15 the kit's generator contacts alternate fingers at one end only,
so the fingers cannot be contacted at both ends. Each replica takes its device's finger, so a
mirror ratio is a finger count.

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
0.3 dB of NF at 1 GHz. M2's current is instead set by a replica held at M2's own drain voltage
(next section).

The gate filters of M1, M2 and M2P are 5 kohm. They settle within 100 ns after the fast-charge
window, and their noise is shunted by the coupling capacitors.

Trim
----

The T3 sinks and the IREF diode are made of 16/0.5 fingers, so each ratio is a finger count and
the layout draws identical fingers. The IREF diode has two fingers. T3 has a base of 54 fingers
and binary bits of 6, 12, 24 and 48, so it carries 54 to 144 units.

T4 runs the other way. Its bits are half units (8/0.5 fingers), switched by the complements of
TR0 to TR3 from four inverters in lna_trim, so T4 carries 8 units at code 0 and half a unit, its
base, at code 15. gm4 loads X more than it adds to the output (it enters D as GY' gm4, and GY'
is about six times GX'), so a larger T4 lowers the gain and raises the noise. At T3 = 100 units
and ss_hot, T4 from 8 to 0.5 units raised the gain from 14.66 to 15.80 dB and lowered NF from
3.85 to 3.47 dB (scratch runs on the blocks' netlists). With T4 falling as T3 rises, the top of
the range keeps steps near 0.2 dB where gm3 grows past GY' and T3 alone would give 0.08 dB.

The typical table (``dunwakelna/typical.txt``, extracted core) steps 0.38 dB from code 0 to 1,
0.25 dB from 4 to 5 and 0.18 to 0.23 dB from code 5 up. The production trim ships code 9 at tt,
6 on slow and 13 on fast silicon, and codes 5 to 13 over 30 mismatch samples at tt (trim bench,
commit b1bae17, before the routine read the roll-off from the current), and codes 3 to 9 over
30 samples at ss_hot (doc/records/mismatch_ss_hot.txt).
RD is 39 ohm so that the typical die ships near code 8 at the target of 12.45 dB. The gain falls
0.74 dB from mid-band to 0.9 GHz on the typical die, 0.60 dB on fast devices with low resistors
and 0.87 dB on slow devices with high resistors, mostly through the resistors (RD and the bias
current that the beta multiplier sets), so the routine reads the die's roll-off along its
measured current from the typical design run with its res_high_po resistors 10% low and 10%
high. The search over every code at the tester's 27 C and 1.8 V (doc/records/trim_search.txt)
then finds the routine's code the nearest one at all five corners, within 0.08, 0.11 and
0.02 dB of the target on the typical, slow and fast dies. A die whose current moves for another
reason is read with the resistors' slope: with only the beta multiplier's resistor 11% short
(a scratch run at tt) the current rose 12.9% and the roll-off fell 0.035 dB, where the routine
reads 0.10 dB, so such a die is placed about 0.07 dB low. T3 at code 15 carries 144 units against 171 before, so the tail units keep more
headroom at 1.62 V with fast devices at 85 C.

Replica loop
------------

M2's current follows its drain voltage strongly (output resistance near 200 ohm), and Y follows
VDD, so a diode replica at VGS left the gain 0.85 dB apart over the supply range. The sense
replica MR2 (five of M2's fingers) is fed by MP2 at node DR2 and its gate is VBCS, the line that
reaches M2 through RB2. An OTA compares DR2 with Y (through RY and CY, so that it sees no RF) and
drives MPC, which with the baseline MPB feeds the diode MRD that makes VBCS. In equilibrium MR2
carries MP2's current at VDS = V(Y), so M2, 90 times MR2, carries 90 times that at its own drain
voltage. M2P then takes what RL2 leaves of M2's current, so Y follows VDD and M2P sits at a fixed
VSD.

=================  ================  ================================================
Element            Value             Reason
=================  ================  ================================================
MP2                56/1              70 uA, so M2 carries 6.3 mA at tt
MPB                12.6/1            a quarter of MP2, keeps M2 biased with the loop off
MPC                4 x 12.5/0.5      L 0.5, so VO stays above the OTA's floor at ss_cold
MA, MB             4 x 2/0.5         input pair near threshold at 10 uA each
RSA, RSB           5 kohm            cut the OTA's gm to about 115 uS
MLA, MLB           8 x 2/0.5         wide, so the pair keeps its VDS at 1.62 V and -40 C
CCO                3.6 pF            dominant pole at VO
RZ                 2 kohm            zero near 22 MHz against the pole of DR2's track
RY, CY             19 kohm, 0.45 pF  18 MHz, keeps RF out of the OTA
MPCD               2 x 12.5/0.5      diode half of MPC while FC is high
=================  ================  ================================================

The loop also has a positive path through M2 itself (VBCS to G2 to Y). At DC its gain (gm2 times
the resistance at Y, about 6) stays well below the replica's, and RB2 with CIN2 and RY with CY
filter it. The phase margin is a row of our own (loop bench). On the extracted core DR2 carries
a track across the device row, which puts a pole near 14 MHz inside the loop's unity gain, and
RZ in series with CCO cancels it: 67.8 to 79.4 degrees at the five corners (loop bench,
commit b1bae17). With EN low VO is pulled to VDD.
During fast charge VO is the gate of MPCD, a diode half of MPC fed by one IREF unit, so the loop
starts near its expected point without loading the mirror line VP.

Bias reference
--------------

Under a constant-gm reference the gain devices, which run near threshold, turn the rising
reference current into gm almost one for one, so the gain rose 0.8 dB from -40 to 85 C. Scratch
runs with ideal references showed the gain flat within 0.13 dB for a current that rises as
T^0.5. The beta-multiplier core is four times wider (MN1 20/2, MN2 80/2, R1 5.2 kohm), so that
it too works near threshold, and a fifth of IREF and ICAS comes from a VGS-over-R branch whose
current falls with temperature.

The reference has to regulate from 1.62 V with slow devices at -40 C, where a pfet's VSG is
1.1 to 1.3 V. Every branch is therefore either cascoded or given its own bias:

- MN1 and MN2 of the beta multiplier stand under the cascodes MN1C and MN2C, so that MN2's drain
  no longer follows VDD and MN1 sits at MN2's VDS. Their gate line VBNC comes from MPNC, a pfet
  switched on by EN_B that the core does not feed, into the diode MNNC. VBNC then exists as soon
  as EN rises, which keeps the wake-up short, and it does not form a second loop with the core.
- The VGS-over-R branch no longer stacks a follower under a pfet diode. That stack needed VR,
  the diode's VSG and the follower's VDSAT, about 1.7 V at ss and -40 C. MFC now feeds VC, where
  MC1, its gate on VR, takes its share and the diode MCD the rest. MC2, twice MCD, draws the
  current of the pfet diode MPC0, and MPCR, a copy of MPC0, feeds RC, so VR settles at MC1's VGS
  and the current in RC is VGS/R as before. MPCI and MPCC copy it into IREF and ICAS.
- MFC, MPCR and MPCI have cascodes on VBPC. MPCC has none, because VCAS leaves the ICAS
  outputs about 0.45 V, and ICAS sets only cascode gates. MPC0 has none either, because its
  cascode kept ngspice from finding the operating point (failure notes).

The VGS-over-R branch is a two-stage loop, VR to VC through MC1 and VC back to VR through MC2,
MPC0 and MPCR. Its gain is 19 to 26 dB, and CR on VR sets its dominant pole. The bias_loop bench
opens it at MC1's gate (a row of our own). On the extracted core at the five corners (``signoff
sim signoff/dunwakelna.toml bias_loop --corner tt,ss_cold,ff_hot,ss_hot,ff_cold --samples 0 -j
2``, lna_bias from its schematic) unity gain is at 3.0 to 10.6 MHz with 78.6 to 93.9 degrees of
phase margin. CR is larger than the margin needs, because a reference that arrives after M1's
replica shortens the wake-up at ss_cold (failure notes).

=================  ================  ================================================
Element            Value             Reason
=================  ================  ================================================
MN1C, MN2C         20/0.5, 80/0.5    cascodes on VBNC, the ratio of MN1 and MN2
MPNC               1/2               switched on by EN_B, 6 to 18 uA into MNNC
MNNC               0.6/1             at ss_cold MN1 and MN2 keep 0.21 V, MN2C 0.19 V
MFC                16/0.5            as MP1, 10 uA at tt into VC
MC1                40/1              VR = VGS near threshold, -1.5 mV/K
MCD, MC2           4/1, 8/1          current gain of 2, so VC stays low-impedance
RC                 62 kohm           8.5 uA at tt
CR                 5.4 pF            dominant pole of the VR loop, slow enough for the wake-up
MPC0, MPCR         32/0.5            diode and its copy into RC
MPCI, MPCC         32/0.5            the fifth of IREF and ICAS
=================  ================  ================================================

In lna_mirror the cascode MN1C had 48 mV against a VDSAT of 77 mV at ss, -40 C and 1.62 V,
because it sat on VCAS while the pfet diode MP0 took 1.32 V. MN1C is now 6/0.5, as the VCAS
diode MNC, and its gate VCN is a tap of the VCAS resistor (RCAS over RCASB, 4.7 kohm each,
together as before), which leaves MN1 0.15 to 0.21 V at every corner. The pfet line VP is twice
as wide, for a VSG 70 mV lower at ss_cold (MP1 66.5/1, MP2 56/1, MPB 12.6/1, MP2F 280/1), and
MP0 is 29.6/1 rather than 32/1, because MN1 at its lower VDS carries 8% less than the IREF diode.

The regulation bench reads IREF in a sense source at lna_bias's port and M2's current summed
over its fingers, at 1.62 and 1.98 V with the corner's process and temperature. Its figures on
the extracted core (``signoff sim signoff/dunwakelna.toml regulation --corner
tt,ss_cold,ff_hot,ss_hot,ff_cold --samples 0 -j 2``), against 8.9%, 11% and 0.75 dB at ss_cold
before:

=========  ===========  ===========  ===========
Corner     IREF         M2           Gain
=========  ===========  ===========  ===========
tt         0.37%        0.77%        0.256 dB
ss_cold    0.61%        1.06%        0.314 dB
ff_hot     0.22%        0.64%        0.221 dB
ss_hot     0.35%        0.61%        0.216 dB
ff_cold    0.45%        1.02%        0.327 dB
=========  ===========  ===========  ===========

The gain still misses its 0.3 dB at ss_cold and ff_cold. That part comes from the signal path
and stands in the pending list (failure notes). Over the process and resistor corners, -40 and
85 C and 1.62 and 1.98 V, the mid-band gain at code 8 stays within -0.29 and +0.20 dB of its
value at 27 C and 1.8 V, against -0.63 and +0.27 dB before (scratch runs on the blocks'
netlists; one of the 20 points, ss with high resistors at -40 C and 1.98 V, came from ngspice's
transient fallback and reads +0.003 dB).

At the five corners, in scratch operating points of the blocks' netlists at each corner's own
supply, every bias branch keeps VDS - VDSAT of 38 mV or more. The exceptions are by design: the
sense device MN5 pulls X down against MP7, and MPNC, whose gate is at VSS, works as a switched
resistor, in triode at ff_hot. The smallest margin of a current source is the OTA tail MTO in
lna_mirror, 38 mV at ss_cold, since Y now sits 30 mV lower at 1.62 V with M2's current held.

Output load
-----------

At a fixed gain G the output resistors add F - 1 = 8 RD' / (G^2 Rs), so RD' wants to be small and
the stage-1 transconductance large. RD is 39 ohm from the kit's card, heads included (the heads
are half of it and carry no temperature coefficient), so RD' is 38 ohm with half of the 2 kohm
mixer resistance. At a gain of 12 dB (G = 4) the loads give F - 1 = 0.38, the largest single
term. Unequal RD3 and RD4 were tried and rejected, because the noise of M3 and M4 reaches the
outputs partly as common mode only while the two loads are equal.
