Blocks and ports
================

Each leaf is one xschem schematic under ``xschem/``. ``lna_core`` and the top cell ``dunwakelna``
are SPICE netlists above them, and ``lna_ctrl`` is synthesised from ``rtl/lna_ctrl.sv``. The ports
differ from the plan where the design needed it: the mirror has no separate tail gate line (the
IREF diode is that line, VNT of the trim DAC), the combiner gates are biased inside lna_comb, and
the cascode line VCAS comes from a second bias output ICAS.

.. list-table::
   :header-rows: 1
   :widths: 14 44 42

   * - Block
     - Contents
     - Ports, in order
   * - lna_cg
     - M1 common gate with its cascode MC1, RL1, gate filter RF1 with bypass CG1, power-down
       pull-down, fast-charge switch across RF1
     - VDD VSS RFIN X VBCG VCAS EN_B FC
   * - lna_cs
     - current-reuse common source: nfet M2 and pfet M2P in series with Y between them, each gate
       coupled from RFIN (CIN2, CIN2P) and filtered from its bias line (RB2, RBP), RL2, power-down
       pulls of both gates, fast-charge switch across RB2 and transmission gate across RBP
     - VDD VSS RFIN Y VBCS EN_B FC VBCP EN FCB
   * - lna_comb
     - M3, M4, gate couplings CC3 and CC4 with RG3 and RG4 to VDD, RS3, RS4, CX1, CX2, tail
       bypasses CT3 and CT4, RD3, RD4
     - VDD VSS X Y OUTP OUTN T3 T4
   * - lna_trim
     - per tail, a base switched by EN and binary units, T3's on TR0 to TR3 in 16/0.5 fingers
       as the IREF diode (base 54, bits 6 to 48), T4's on the complements of TR0 to TR3 in
       8/0.5 half units (base 1, bits 1 to 8), and the four inverters that make the complements
     - VDD VSS T3 T4 VNT EN TR0 TR1 TR2 TR3
   * - lna_mirror
     - IREF diode (tail gate line), pfet mirror with its cascode MN1C on a tap of the VCAS
       resistor, replica of M1, the replica loop of M2 (sense
       replica MR2 at V(Y), OTA, control pfet MPC with its baseline MPB, diode MRD that makes
       VBCS, compensation CCO with its zero RZ, preset of VO during fast charge), the pfet
       replica of M2P on VBCP with its sink,
       VCAS from ICAS, source-switched fast-charge boosts of VBCS and VBCP, the FC inverter,
       power-down pulls
     - VDD VSS IREF ICAS VBCG VBCS EN EN_B FC VBCP Y FCB
   * - lna_bias
     - beta multiplier on res_high_po with cascoded pfet mirror and cascoded nfets on their
       own gate line VBNC, a VGS-over-R branch held by a two-stage loop that gives a fifth of
       IREF and ICAS, level-sensitive start-up, bias-valid sense, fast-charge one-shot
     - VDD VSS IREF ICAS EN EN_B FC_DONE
   * - lna_ctrl
     - en = !pd, en_b = pd, tr = trim & en, fc = en & !fc_done, on sky130_fd_sc_hd cells
     - VDD VSS PD TRIM0 TRIM1 TRIM2 TRIM3 FC_DONE EN EN_B TR0 TR1 TR2 TR3 FC
   * - lna_core
     - lna_cg, lna_cs, lna_comb, lna_trim and lna_mirror, drawn as one layout by
       ``layout/lna_core.tcl``, and VDD decoupling
     - VDD VSS RFIN OUTP OUTN IREF ICAS EN EN_B FC TR0 TR1 TR2 TR3
   * - dunwakelna
     - lna_core, lna_bias, lna_ctrl
     - VDD VSS RFIN OUTP OUTN PD TRIM0 TRIM1 TRIM2 TRIM3

With EN low every path from VDD to VSS is cut: the bias core and its outputs are railed off, the
gate lines of M1, M2, the replicas, the tails, VCAS, VBNC and the VGS-over-R node VC are pulled
to VSS, MPNC is off, the gate line of M2P and its replica, the OTA output VO and the
VGS-over-R mirror are pulled to VDD, and the M3 and M4 gates sit at VDD with their tails off.
The supply current with PD high is given in the README with the run that made it.

With PD high the T4 bits of lna_trim are switched on, because TR0 to TR3 are low and their
complements high, but the IREF line is pulled to VSS, so no sink conducts.

Input
-----

The core's input at RFIN is the source of M1 and, through CIN2 and CIN2P, the gates of M2 and
M2P with their Miller capacitance. Read from the sp bench's S11 on the extracted core at ss_cold
(commit b1bae17), the input admittance of the core with the 0.5 pF pad is a conductance of 20 to
23 mS and a capacitance of 3.0 to 3.9 pF from 0.3 to 1.0 GHz, the capacitance lower at high
codes, where M3 loads Y more and the Miller part falls. The 24 nH choke tunes it out near
0.55 GHz. The match holds -8 dB at both band edges only while the conductance stays near or
above that of the source, which is why M1 runs at 1.6 mA.

Layout
------

lna_core is drawn by ``layout/lna_core.tcl`` and lna_bias by ``layout/lna_bias.tcl``, each with
the kit's Magic device generators and explicit wires. Both scripts read every device size from
the netlists that ``make netlists`` writes, and ``make layout`` redraws a block whenever its
schematics change. A device the script does not draw, a MIM whose units do not add up, or an odd
finger count in a group split about its axis stops the script before it writes the GDS.

lna_core stands in four tiers, bottom to top: the CG stage, M2 and the replica loop's OTA beside
MR2; the combiner with its loads, MC1 and M2P; the trim DAC; the mirror and bias lines. Each tier
is a row of devices in their own guard rings, a channel of metal3 tracks above it for the nets of
that row, and a shelf of MIM arrays above the channel, whose drops come down into the same
channel. A net with tracks in two channels is joined in metal5, which crosses the rows and the
arrays. RFIN, OUTP and OUTN run to the block's left edge, OUTP and OUTN side by side. The block is
460 by 432 um (0.199 mm², 1.07 to 1), against 1551 by 307 um before. Four 30 by 30 um MIM units
(about 7 pF) decouple VDD from VSS on the trim DAC's shelf. The OTA of the replica loop stands
beside MR2, so that DR2 is short.

Every wire and via that carries more than 0.1 mA is sized from its current, taken at fast
devices, 85 C, 1.98 V and code 15 with about 20% on top, under the kit's DC rules at 90 C (via2
and via3 0.48 mA a cut, via1 0.29 mA, metal3 and metal4 6.8 mA/um). The large devices take their
current in metal4 drops spread along their drain and source straps, each drop with the cuts for
its share, so that the supply is tapped under the device rather than at the end of its row. The
script writes the estimated resistance of every such path to ``build/layout/paths.txt`` (via
cuts at 3.41 and 4.5 ohm, metal4 at 0.047 ohm a square, drops in parallel). The extraction holds
no wire resistance, so these figures are the layout's own budget. From the layout of this
revision:

.. list-table::
   :header-rows: 1
   :widths: 22 14 16 16 16 16

   * - Path
     - Current (mA)
     - Drops
     - Cuts a drop
     - R (ohm)
     - gm R at tt
   * - M1 source, RFIN
     - 1.8 (sized 4)
     - 4
     - 3
     - 0.97
     - 0.02
   * - M1 drain, D1
     - 1.8
     - 4
     - 3
     - 1.03
     -
   * - M2 source, VSS
     - 6.7
     - 6
     - 3
     - 0.52
     - 0.05
   * - M2 drain, Y
     - 6.7
     - 6
     - 3
     - 0.69
     -
   * - M2P source, VDD
     - 5.6
     - 6
     - 3
     - 0.59
     - 0.025
   * - M2P drain, Y
     - 5.6
     - 6
     - 3
     - 0.70
     -
   * - M3 source, S3
     - 3.1
     - 3
     - 3
     - 1.67
     - 0.056
   * - M3 drain, OUTN
     - 3.1
     - 3
     - 3
     - 1.50
     -
   * - MC1 drain, X
     - 1.8
     - 1
     - 5
     - 2.69
     -
   * - MU3B and MU33 sources, VSS
     - 1.3 and 1.1
     - 6 each
     - 3
     - 0.56
     - 0.7 mV drop
   * - one RD strip, both heads
     - 0.8
     - 1 a head
     - 15 (via3), 33 (via2), 14 (via1)
     - 3.38
     - 2.2% of the strip

Currents are those of the operating point at ff_hot and code 13 on the schematic (the largest
of the corners), gm at tt and code 9. RFIN adds its track from the pin to M1's drops, about
0.8 ohm, for about 1.8 ohm from the pin to the sources. The figures are estimates from the drawn
geometry in ``build/layout/paths.txt``; no simulation holds them.

Each replica stands at the centre of its device's array, with the same orientation and two
dummy fingers of the device's width at both ends of the array. MR2's and MRP's sources are tied
to the finger sources of M2 and M2P by one metal2 strap along the group, so that the loop and the
mirror hold the devices' own VGS. M1's source is RFIN, so MR1 keeps its own strap to VSS. The
output loads RD3 and RD4 are four equal 5.73 by 1.49 um strips each, in the order ABBA BAAB
between dummy strips. RL1 with RS4 and RL2 with RS3 are interdigitated between dummies in one
tap ring each, but their lengths differ, so their ratios are not counts of one unit strip. The
tail units of the trim DAC are mirrored about the IREF diode MN0 with dummies at both ends, and
every unit's source strap is tapped to VSS by its own drops. The L 0.15 fingers have their gate
contacts at one end, alternately top and bottom, because the generator cannot contact both ends
at that length.

The RF nets' capacitance in signoff's extraction of each layout, without the coupling between
the two plates of their own MIMs (CIN2, CIN2P, CG1, CC3, CC4, CX1, CX2), against the layout of
commit 16e8e70:

.. list-table::
   :header-rows: 1
   :widths: 16 20 20 44

   * - Net
     - Before (fF)
     - Now (fF)
     - Note
   * - RFIN
     - 349
     - 394
     - two wide jumpers to the shelf of CIN2 and CIN2P
   * - X
     - 162
     - 140
     - MC1, RL1, CC3 and CX1 in one tier
   * - Y
     - 962
     - 1299
     - 6 mA between the tiers of M2 and M2P, CX2 on two shelves, RY in the bias tier
   * - G1
     - 65
     - 129
     - held at RF by CG1
   * - G2
     - 280
     - 376
     -
   * - G2P
     - 230
     - 343
     - CIN2P on the shelf of tier 0, M2P in tier 1
   * - G3
     - 124
     - 156
     -
   * - DR2
     - 197
     - 74
     - OTA beside MR2

Only X and DR2 came out lower. The extra capacitance on RFIN, G2, G2P and Y moves the match
down in frequency: S11 at 1 GHz and code 8 at tt reads -7.96 dB against -8.86 dB before, and NF
at 1 GHz 3.66 against 3.42 dB (ngspice on signoff's extraction of both cores at tt, outside
signoff, before one metal5 jumper of the core moved for DRC). The
layout before carried about 24 ohm in the sources of M2 and M2P and 9 to 19 ohm on RFIN that
no extraction holds. With those estimates in series (24, 24 and 14 ohm) the same runs give the
old core 5.3 dB of gain at mid-band, S11 -6.6 dB and NF 7.4 dB at 1 GHz, and with this layout's
own estimates (0.52, 0.59 and 1.7 ohm) 11.9 dB, -8.76 dB and 3.98 dB. The attempts on these nets
are in the failures note.

lna_bias is drawn in four rows, two to a shared band of tracks. MN1 and MN2 of the beta
multiplier are two-finger units interleaved symmetrically about the centre with a dummy at each
end, their cascodes in the same order, and MP1 and MP2 stand ABBA between the halves of MP4 and
MP16. R1 sets IREF alone and is matched to nothing, so it is one strip as in the schematic. It
is 186 by 212 um (0.039 mm²).
