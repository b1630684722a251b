Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and worked by reading
and hand calculation. A second set of cases came later from another reading of the plan. Each row
gives the failing case, its severity, what was done about it, and the test or run that covers it.
Rows 12 to 14 are the later cases. Rows 15 to 18 are the misses that the runs at the crossings
showed on the first cut. Rows 19 to 22 come from the review of the current-reuse stage, held as
the first one: one reviewer with only the specification and the changed plan, who worked the
cases with hand calculation and reduced ngspice decks of its own.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - NF had no output-load term. At a gain of 4 the loads add 8 RD'/(G^2 Rs), 2.4 with 600 ohm
       loads, so NF was above 5 dB before any transistor noise.
     - high
     - RD is 55 ohm and RD' 52 ohm, fed by about 130 mS of stage-1 transconductance. The mixer
       resistor is noiseless.
     - rows nf_max and nf_mismatch (trim bench), noise bench
   * - 2
     - With large CX1 and CX2 the combiner applies one weight to vX - vY, so the first weighting
       equation was wrong and RS noise was missing.
     - high
     - Current-mode equations and the cancellation condition RL1 || RS4 = gm2 Rs (RL2 || RS3) in
       the sizing note.
     - noise bench with and without CX1 and CX2
   * - 3
     - Constant-gm bias makes every I R drop about 2.1 times larger at ff_hot than at ss_cold, so
       the tails left saturation at tt and ff_hot.
     - high
     - Gates of M3 and M4 coupled by 3 pF and biased at VDD (see row 12), so the tails keep their
       headroom at every corner.
     - headroom bench, row headroom_gain
   * - 4
     - An edge-triggered start-up kick ends near 0.5 V during a 100 us ramp at ss_cold, and the
       beta multiplier stays off.
     - high
     - Level-sensitive start-up that injects while en is high and the core current is low.
     - startup bench, row startup
   * - 5
     - Uniform tail units cannot give +-2 dB in 0.4 dB steps, because the gain rises only as
       I^a with a near 0.2 to 0.5.
     - high
     - Fixed base of seven units plus binary units on each tail. The model bench prints its gain
       at every code, and the record of the search over every code gives the transistors'.
     - trim bench, row gain_trimmed
   * - 6
     - Every bench ran at code 8, so gain and NF were never judged at the code that ships.
     - medium
     - The trim bench picks the code and judges gain and NF there, for every corner and
       mismatch sample.
     - rows gain_min, nf_max, gain_mismatch, nf_mismatch
   * - 7
     - The droop at 1.0 GHz came to 1.84 dB, and the MIM model has no bottom plate.
     - medium
     - Bottom-plate estimates on the ports in lna_core. Every pole is in the gain rows.
     - row gain_min
   * - 8
     - The wake-up figure compared the gain with the end of its own run, so a slow node passed
       and a circuit that never woke read 0 ns.
     - medium
     - The reference gain comes from .ac at the enabled operating point, and its supply current
       must match the transient's within 2%. The last 100 ns must agree within 0.2 dB.
     - wakeup bench, extraction tests with a slow tail and a circuit that never wakes
   * - 9
     - The control logic has no clock, so the flow reports no constrained path and slack cannot
       fail.
     - medium
     - The SDC bounds every path from pd, trim and fc_done to the outputs, and the flow's check
       fails when any output has no constrained path.
     - ctrl_flow bench, rows logic_slack and logic_violations, tests/test_ctrl_flow.py
   * - 10
     - Ports with dc 0 on OUTP and OUTN pull the outputs to 0.14 V, so S11 and K came from a
       circuit with its combiner off.
     - medium
     - The ports are DC-blocked and the bench prints the output operating point.
     - sp bench (outp_dc, outn_dc)
   * - 11
     - A 3 us wake-up transient over three corners took half of CI.
     - medium
     - 1.5 us at a 50 ps step (first at 35 ps), three saved vectors, no planted fault on the
       wake-up rows.
     - CI wall time in the README
   * - 12
     - With fast devices at 85 C and 1.62 V, X and Y sit near 0.97 V, so DC-coupled combiner
       gates leave the tails at about 0.1 V at code 15. Sign-off runs 85 C only at 1.98 V.
     - high
     - Gates of M3 and M4 biased apart, coupled from X and Y, with CX1 and CX2 on X and Y.
     - headroom bench at ff_hot and 1.62 V, row headroom_gain
   * - 13
     - A choke modelled as 20 ohm in series puts its RF loss in the DC path of M1, 33 mV of
       source bias that a real 1 ohm winding does not have.
     - medium
     - The loss is 1552 ohm across the 38 nH choke with 1 ohm in series. The headroom bench runs a
       2 ohm winding.
     - headroom bench
   * - 14
     - Seven base units give only +0.67 dB from code 8 to code 15, so a die 1.1 dB low cannot
       reach 11 dB after drift.
     - medium
     - Designed for about 12.4 dB at code 8 at tt, so that 12 dB falls near code 5.
     - trim bench, rows gain_trimmed, trim_reach_high and trim_reach_low
   * - 15
     - NF at 85 C. Every noise term grows with absolute temperature while the source stays at
       290 K, and slow silicon trims to a low code, so NF reached 5.09 dB with slow devices,
       high resistors and capacitors, 85 C and 1.62 V.
     - high
     - Corner ss_hot added. A pfet shares the current of M2 (current reuse), the combiner runs
       stronger and RD is 32 ohm. The attempts are in the failure notes.
     - row nf_max at five corners, doc/records/crossings.txt
   * - 16
     - Gain after a 27 C trim with fast devices, low resistors and capacitors, -40 C and 1.98 V:
       13.29 dB against 11 to 13 dB.
     - high
     - Corner ff_cold added. The current-reuse stage brought the trimmed gain inside the window.
       The supply sensitivity of row 17 remains.
     - row gain_trimmed at five corners, doc/records/crossings.txt
   * - 17
     - Gain at a fixed code follows the supply by about 0.5 dB for 10%, because the current of M2
       follows its drain voltage and its drain follows VDD.
     - medium
     - None in this release. A cascode on M2 cost NF or left M2 in triode at ss_cold, and a longer
       M2 cost NF (failure notes). The window holds at the five corners, and three crossings at
       85 C and 1.98 V miss it by up to 0.28 dB (pending).
     - rows gain_trimmed and gain_min at ss_cold and ff_cold, row gain_trimmed_high_supply_hot,
       both supply ends in doc/records/crossings.txt
   * - 18
     - Gain falls 1.2 to 1.5 dB from 0.4 to 1.0 GHz, so gain_min had 0.07 dB of margin at
       ss_cold. The X node, loaded by the gate of M3 through CC3, has its pole near 1.3 GHz.
     - medium
     - The droop stays. The stronger combiner and the current-reuse stage lifted the gain at
       1.0 GHz at the code that each corner trims to.
     - row gain_min at five corners
   * - 19
     - S11 at 1.0 GHz with the gate capacitance of M2P added to RFIN: -7.9 dB at tt in the
       reviewer's reduced deck, -6.7 dB with wire loads and bottom plates.
     - high
     - M2 went from 1400 to 900 um, CIN2P is 10 pF, and the choke went from 38 to 26 nH. The
       reduced deck held ideal gate biases and a lumped load at X. The sp bench runs the whole
       macro.
     - row s11_max at five corners on the extracted core, doc/records/crossings.txt
   * - 20
     - Fast charge ending before the bias is up: a window of 150 ns from EN against a start-up
       of up to 200 ns, after which G2P still has to fall 1.08 V through RBP.
     - none
     - Not a fault of this circuit. fc_done comes from the one-shot in lna_bias, which starts
       only when the bias-valid sense is true, so FC lasts from EN until one whole one-shot
       period after the bias is valid.
     - row wakeup at five corners, t_fc_done_ns of the startup bench
   * - 21
     - The DC level of Y is set by the difference of two mirrored currents through RL2. With
       mismatch at ss, 1.98 V and 85 C the reviewer's mean plus three sigma leaves M2P 0.26 V
       against a saturation voltage of 0.20 V.
     - medium
     - None beyond the sizes: M2P keeps at least 0.48 V against at most 0.27 V over the corners
       and six crossings (sizing note). A replica of the whole stage, or a slow servo on VBCP,
       would remove the spread and is left for a later revision.
     - rows gain_mismatch and nf_mismatch (30 samples at tt), doc/records/mismatch_ss_hot.txt,
       crossing ss_hot_hi in doc/records/crossings.txt
   * - 22
     - The plan's tail currents and power were wrong: 0.96 to 4.82 mA from code 0 to 15, and at
       tt codes 14 and 15 draw over 20 mW.
     - low
     - The sizing note gives the corrected figures. The power row is judged at code 8, and tt
       trims near code 8. Codes 14 and 15 serve fast silicon, whose power the specification
       does not bound.
     - row power at tt, records of the trim ends

Review of the drawn core, the model and the trim
------------------------------------------------

A later review read the drawn core, the model and the trim code with their logs, and ran a copy
of the extracted core. Its rows on the trim, the gate resistance, the layout and the gain's
tracking are answered below. Its rows on the model's block runs, the model's tests, the output
balance and the README's results table come with the model and the datasheet of a later
revision and stand in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 23
     - The trim's model of gain against code and its current check were simulated at the die's
       own corner and mismatch sample, so the check could not fail and the pick was a search
       over codes. Against one typical model an ss die reads -18% and an ff die +30%.
     - high
     - The model that steps the codes is built in the same run at tt, 27 C and 1.8 V with no
       mismatch, from the kit's own tt section. The current window is 0.55 to 1.75 times the
       typical current, sized from the process corners and four sigmas of the mismatch run.
     - rows gain_trimmed, gain_min, nf_max and their mismatch rows (trim bench prints
       tester_current_ma and typical_current_ma), trim tests, doc/records/trim_search.txt
   * - 24
     - No run holds the gate resistance. With 8 to 10 um fingers gm Rg was near 1 on M1, M2 and
       M3, and NF with the estimates in series read 3.60 to 4.31 dB at tt.
     - high
     - RF fingers of 1.5 to 2.5 um, with Rg and gm Rg written beside each device (0.02 to 0.06
       at ff_cold). Both ends cannot be contacted at L 0.15.
     - doc/records/gate_resistance_before.txt and doc/records/gate_resistance.txt
   * - 25
     - Stage currents leave through single via cuts, far above the kit's DC rules.
     - high
     - The redrawn core takes every current over 0.1 mA in metal4 drops spread along the
       device's drain and source straps, each with the via2 and via3 cuts for its share under the
       kit's DC rules, and the resistor heads through 14 via1, 33 via2 and 15 via3 cuts. The
       currents and cuts stand beside each group in the layout script.
     - current and resistance table of the blocks note, ``build/layout/paths.txt``
   * - 26
     - About 24 ohm of unextracted wire in the sources of M2 and M2P, and more on RFIN and RD.
     - high
     - gm R of the source paths is 0.02 to 0.06 at tt (M2 0.52 ohm, M2P 0.59, M3 1.67, M1 0.97),
       RFIN about 1.8 ohm from the pin, an RD strip's wiring 2.2% of the strip. The extraction
       still holds no resistance, so these are the layout's own estimates.
     - same table
   * - 27
     - The common centroids hold in x only, replicas are single fingers without dummies.
     - medium
     - Each replica sits at the centre of its device's array with dummies at both ends, MR2
       and MRP on a metal2 strap joining their device's finger sources. RD3 and RD4 are four
       equal strips each, ABBA BAAB between dummies. The trim units are tapped at every unit.
       RL1 with RS4 and RL2 with RS3 are not yet made of one unit strip, the pfet mirror's
       fingers are not equal, and the trim row's centroid is one-dimensional.
     - layout, pending list (layout_matching)
   * - 28
     - The core is 3.7 to 1, with one metal3 track a net and capacitors far from their nodes.
     - medium
     - Four tiers of row, channel and MIM shelf, 460 by 432 um (0.199 mm², 1.07 to 1). The gate,
       source and output couplings of the combiner stand on the shelf over M3 and M4. Its RF
       nets came out with more capacitance than before except X and DR2, which costs S11 and NF
       at 1 GHz on the extracted core.
     - area figure of signoff/lna_core.toml, RF-net table of the blocks note, pending list
       (layout_rf_nets, s11_max, nf_max, s11_trim_ends)
   * - 29
     - Gain after trim follows supply and temperature (11.35 to 13.28 dB).
     - high
     - M2's replica held at V(Y) by a loop, the beta-multiplier core near threshold as the gain
       devices are, and a fifth of the reference from a VGS-over-R branch. The tail drains at a
       fixed voltage and RD from the bias resistor's strip were tried and not kept
       (doc/failures.rst).
     - rows gain_trimmed and gain_trimmed_high_supply_hot, loop_phase_margin,
       doc/records/crossings.txt
   * - 30
     - MFC2P and MSRP are nfets passing a level near VDD - VSG, off at fast, cold, high supply.
     - medium
     - Every fast-charge branch is switched at its source, and the switch across RBP is a
       transmission gate.
     - row wakeup at five corners, VBCP and G2P in the record of the wake-up
   * - 31
     - RD was annotated as 32 ohm while the kit gives about 43 ohm with the heads.
     - medium
     - RD is three 5.73/1.2 um strips, 46 ohm with the kit's heads (43% of it), written beside
       the devices and in the sizing note.
     - sizing note, rows nf_max and gain_trimmed

Review of the gain's tracking
-----------------------------

The revision of rows 29 and 30 was reviewed before it was built by one reviewer who had only the
specification, the architecture and the change, and who worked with hand calculation and small
ngspice runs of single devices on the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 32
     - The planned VBG generator conducts in power-down: 31 uA at ff, 85 C, 1.98 V.
     - high
     - First a series switch, then the generator was removed (it did not reduce the drift).
     - row pd_current
   * - 33
     - Pfet fast-charge switches are 0.5 to 75 Gohm at ss, -40 C, 1.62 V, and nfets 3.5 to
       19 kohm at ff, 85 C, 1.98 V.
     - high
     - Source switching, and a transmission gate across RBP.
     - row wakeup at five corners
   * - 34
     - The OTA's input pair leaves saturation at low supply: loop gain 8 dB at Y = 1.15 V with
       4 um pfet loads at ss, -40 C, 1.62 V.
     - high
     - Loads 16 um wide for a lower VSG and the pair 8 um wide. Loop gain 50 to 53 dB at every
       corner, with Y at 0.9 to 1.35 V.
     - row loop_phase_margin at five corners
   * - 35
     - A baseline MPB of half of MP2 leaves MPC 4 uA at ff_cold, so an offset of about one
       sigma turns the loop off.
     - high
     - MPB is a quarter of MP2, and MPC (L 0.5) covers the rest at every corner.
     - rows nf_mismatch and gain_mismatch, doc/records/mismatch_ss_hot.txt
   * - 36
     - T3 at code 15 falls to 0.16 V at ss_cold with the fixed gate bias.
     - medium
     - The fixed gate bias was removed. The tail units are 16 um fingers, and code 15 carries
       6% less current.
     - row headroom_vds_margin
   * - 37
     - VBG still follows 42% to 56% of the supply.
     - low
     - Moot, VBG was removed.
     - none
   * - 38
     - The fast-charge level of VBCS repeats the diode replica's error: M2 at 1.79 times its
       loop current during fast charge at ff_cold.
     - low
     - Kept, because fast charge ends before the final settling and VO is preset from a diode
       half of MPC. Wake-up is 161 to 438 ns on the schematic.
     - row wakeup
   * - 39
     - The trim budget around 12.2 dB leaves 0.31 and 0.17 dB before model error and mismatch.
     - low
     - The reference's temperature term narrowed the drift to 0.90 dB on the schematic.
     - rows gain_trimmed and gain_trimmed_high_supply_hot, doc/records/crossings.txt

Review of the gain's revision
-----------------------------

A later review read the gain's revision (the replica loop, the VGS-over-R branch, the narrow RF
fingers, the typical trim model and the 24 nH choke) and ran a copy of its extracted core. Its
rows are answered here. The Kelvin connections of the replicas came with the redraw of the
core.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 40
     - S11 was judged at code 8, but the trim shipped code 3 at ss_cold and ss_hot, where S11 read
       -7.83 and -7.88 dB on the extracted core, and -7.67 dB at code 0.
     - high
     - S11 and K are read by the trim bench at the code that it picks. M1 runs 25% more current
       for an input conductance near 22 mS, with RL1 and RS4 set so that X and GX' stay.
     - rows s11_max and stability_k (trim bench), s11_trim_ends (sp bench at codes 0 and 15,
       ss_cold and ss_hot), doc/records/choke_tolerance.txt
   * - 41
     - The trim was off-centre: a typical die shipped code 4, codes 9 to 15 were never used, the
       used steps ran 0.42 to 0.76 dB, and the slow die's low code cost NF at ss_hot.
     - high
     - T3 base 54 with bits of 6 to 48 units, T4 in half units on the code's complements, RD
       39 ohm. The typical die ships code 9, and NF at ss_hot is 4.25 dB at the slow die's code.
       The routine reads the die's roll-off from mid-band to 0.9 GHz along its measured current,
       from the typical design with its resistors 10% low and high, and picks the nearest code
       at all five corners (doc/records/trim_search.txt, the run of this revision).
     - rows nf_max, gain_trimmed, trim_reach_high and trim_reach_low, doc/records/trim_search.txt
   * - 42
     - CI took 2380 s on 8 cores, most of it building the typical model in each trim run.
     - medium
     - The typical model is a committed table, made by ``make typical`` from the trim bench's
       own sweep, and swept again only at the typical corner, which fails when it no longer
       matches. A mismatch sample runs only the tester, the pick and the gain and NF check.
     - the CI wall time that ``.ci/run`` prints, trim tests
   * - 43
     - The bias left regulation at 1.62 V at ss_cold (MFC and MC2 out of saturation, MN1C in
       triode, MN2 without a cascode), so IREF rose 8.9% and the gain 0.75 dB over the supply.
     - high
     - The VGS-over-R branch restacked as a two-stage loop, the beta multiplier cascoded on its
       own VBNC, MN1C on a tap of the VCAS resistor and the VP line twice as wide.
     - rows bias_iref_supply, bias_m2_supply and gain_supply (regulation bench),
       bias_loop_phase_margin and startup
   * - 44
     - The replica loop's phase margin was 31.6 to 40.4 degrees on the extracted core, because
       DR2's track put a pole inside the loop's unity gain, and a larger CCO slowed the wake-up.
     - high
     - RZ, 2 kohm in series with CCO, a zero near 22 MHz. The redrawn core puts the OTA beside
       MR2, so DR2 carries 74 fF against 197 fF before.
     - rows loop_phase_margin and wakeup on the redrawn core
   * - 45
     - The replica loop holds MR2 exactly, so a drop in M2's source wiring is left uncorrected.
     - high
     - MR2 and MRP sit inside their devices' arrays, and a metal2 strap along each group joins
       the replica's source to the device's finger sources. M2's source path is 0.52 ohm to the
       VSS track. M1's source is RFIN, so MR1 keeps its own strap to VSS and RFIN's path is in
       the table instead.
     - current and resistance table of the blocks note
   * - 46
     - The match was kept by retuning the choke while RFIN's capacitance grew, leaving under
       0.1 dB for the choke's tolerance.
     - medium
     - The input conductance rose with M1's current, and RFIN's admittance is written in the
       blocks note. The choke stays at 24 nH.
     - doc/records/choke_tolerance.txt (S11 with the choke at 22.8 and 25.2 nH)

Review of the complementary trim DAC
------------------------------------

The change of rows 41 (T4 on the complements of the code, four inverters in lna_trim, RD 39
ohm) was reviewed before it was built by one reviewer who had only the specification, the plan
and the change, and who worked with a hand model of the combiner fitted to the plan's figures
and five small ngspice runs of single devices on the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 47
     - The reviewed DAC (T3 = 50 + 5c, T4 = 1 + 0.25 (15 - c)) left 1.05 dB above typical, so a
       fast die with a low mismatch sample pegs at code 15 about 0.5 dB under the target.
     - medium
     - T3 = 54 + 6c and T4 = 0.5 + 0.5 (15 - c), with 1.30 dB above code 8 and 2.21 dB below it
       in the typical table. A fast die ships code 13 (doc/records/trim_search.txt), so a fast die with a mismatch sample more
       than about 0.4 dB low still pegs at 15, inside the gain window. No run holds that case,
       since the mismatch rows run at tt and the mismatch record at ss_hot.
     - rows trim_reach_high and gain_trimmed, nf_mismatch and gain_mismatch at tt
   * - 48
     - A 4/0.5 finger carries 0.80 to 0.96 of a quarter unit against a 16/0.5 diode, so T4's
       small units are not what their count says.
     - low
     - T4's units are 8/0.5 half units, nearer the diode's width. Their ratio was not run alone.
       Its effect is in every figure on transistors, and the trim's steps come from the typical
       table of the design itself.
     - trim bench, typical table
   * - 49
     - With M4 at one unit or less the output is nearly single-ended (OUTP about -30 dB against
       OUTN at code 8 by hand).
     - low
     - None required by the specification, whose rows read the differential voltage. The
       output balance and common mode go into the datasheet for the mixer's designer.
     - pending list (datasheet_next_stage)
   * - 50
     - The plan stated three trim targets, and its headroom table took code 15 only, while T4
       now carries its most at code 0.
     - low
     - The trim's target is 12.45 dB, stated once in the trim routine and in the blocks and
       sizing notes. T4 carries at most 8 units at code 0, against 20 at code 15 before, so its
       drop in RS4 is smaller than the one the headroom row held. The headroom bench was not run
       at code 0.
     - row headroom_vds_margin at code 15
