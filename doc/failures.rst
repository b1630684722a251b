Design failures
===============

Each failure met while building the circuit, with its cause and its fix. Up to the entry on
the low-supply NF, the figures are from ``signoff sim signoff/dunwakelna.toml BENCH --corner
CORNER`` runs on the schematic, made while each fix was found, except the first two entries,
which came from a scratch deck of lna_core fed by an ideal 40 uA reference. The later entries
name their runs. The README's figures are from the CI run of the final design.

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
   larger tail base each gave 4.55 dB at a cost elsewhere. The current-reuse stage of the entry
   on the NF at ss_hot fixed it.

The entries below came with the five corners. Their figures are from scratch runs of the trim
procedure (search at 27 C and 1.8 V, then gain and NF at the corner) on the blocks' netlists
with the estimated wire loads, five corners in one batch, unless an entry names another run.

NF above its limit at ss_hot
   With slow devices, high resistors and capacitors, 85 C and 1.62 V, the first cut gave 5.09 dB
   (doc/records/crossings.txt of the first landing). Every noise term grows with absolute
   temperature while the source stays at 290 K, slow silicon trims to a low code and so to a
   small combiner current, and at 1.0 GHz the X node, loaded by the gate of M3 through CC3, puts
   its pole near 1.3 GHz, so the gain droops and the cancellation of M1 fades. Three attempts:

   1. Tails a third stronger from a smaller IREF diode, with RD from 55 to 48 ohm (commit
      "Tails a third stronger"): 4.98 dB, and gain_min at ss_cold up from 10.07 to 10.44 dB.
      Tails 1.6 times stronger gave 4.92 dB at 19.8 mW. Kept.
   2. One size at a time on the first cut: CIN2 13 pF 5.01 dB, CC3 6 pF 5.05 dB, M3 400 or 200 um
      5.06 or 5.10 dB, M2 1700 um 5.29 dB, CX1 12 pF 5.08 dB, M4 8 um 5.04 dB, M2 at L 0.18 um
      5.56 dB. After attempt 1: choke 32 or 28 nH 4.96 or 4.94 dB, the bottom plates of CC3 and
      CX1 moved off X 4.97 dB. None was kept.
   3. A pfet M2P on top of M2, so that the common-source stage reuses its current, with M2 at
      900 um, the trim re-weighted and RD 31 ohm: 4.24 dB at ss_hot and 17.8 mW at tt, reviewed
      as rows 19 to 22 of the design review. Kept. The extracted figure is in the README.

Trimmed gain above its window at ff_cold
   A trim to 12.3 dB at 27 C and 1.8 V left 13.29 dB with fast devices, low resistors and
   capacitors, -40 C and 1.98 V, and 11.24 dB at ss_cold (first cut). The gain of a die at a
   fixed code follows the supply by about 0.45 dB for 10%, because M2's current follows its
   drain voltage (plus or minus 10% over the supply range at tt), and fast silicon gains another
   0.5 dB from 27 C to -40 C. Three attempts:

   1. Trim targets from 11.9 to 12.3 dB: 12.9 dB at ff_cold with 11.9 dB, but gain_min at ss_cold
      fell to 9.67 dB. Target 12.3 dB kept.
   2. M2 at L 0.18 um with its replica: ff_cold trimmed to 12.84 dB, though the supply
      sensitivity fell only from 0.81 to 0.76 dB over the range, and NF at ss_hot rose to 5.56 dB.
      Not kept.
   3. A cascode on M2 from the VCAS line: the gain moved only 0.46 dB over the supply range at
      27 C, but M2 fell into triode at ss_cold, where VCAS sits lowest, and the gain there at
      code 8 dropped 1.5 dB. Not kept.

   The current-reuse stage of the NF entry gives 12.73 dB at ff_cold and 11.19 dB at ss_cold in
   the same scratch runs, both inside the window. The supply sensitivity itself is unchanged.

Trim range compressed at high codes
   With the stronger tails of the current-reuse stage the gain rose only 0.03 to 0.05 dB a step
   at the top of the range, because gm3 grows large against GY' and the output current
   saturates, so fast silicon reached only 12.27 dB at code 15 (row trim_reach_high wants
   12.5 dB). The base went from seven units to five and the bits from one unit to 1.33, and RD
   was set for 12.53 dB at code 15 with fast silicon and 10.41 dB at code 0 with slow silicon.

Extracted core drew 6% more current than its schematic
   On the first drawn core, supply power at tt read 21.1 mW against 19.7 mW on the schematic
   (``signoff sim signoff/dunwakelna.toml supply --corner tt``, with and without
   ``--schematic``). Every current of the core was high: the layout drew the single 4.5 um
   finger of the IREF diode as two 2.25 um fingers for the common centroid, and a narrower
   finger has another threshold, so every mirror ratio taken from it moved. The IREF diode and
   every tail sink are now made of equal 2/0.5 fingers, and the replicas of M2 and M2P are single
   fingers of their devices' width.

Noise bench blind on the extracted core
   The noise bench opened CX1 and CX2 by their instance names, which the flat extraction does not
   keep, so the case without coupling could not run on the drawn core. The bench is now a command
   that removes the MIM units of CX1 and CX2 from a copy of the netlist by the nets that they
   join, with the fringe capacitance between the same two nets that Magic extracts beside them
   (1.8 pF between S3 and Y).

S11 and gain_min missed on the first extraction of the current-reuse core
   The drawn core put 254 fF from RFIN to VSS, mostly the bottom plates of CIN2 and CIN2P,
   against the 110 fF of the estimate, and 571 fF on Y against 431 fF. On the extracted core at
   ss_cold, S11 reached -7.9 dB at 1.0 GHz and the gain at 1.0 GHz 9.97 dB (scratch runs of the
   trim procedure on the extracted netlist). The choke went from 31 to 26 nH, M3 from 350 back
   to 300 um, which takes capacitance off X, RD from 31 to 32 ohm, and the trim target from 12.3
   to 12.45 dB, so that slow silicon trims one code higher. The same scratch runs, with M3 and
   RD edited into the extracted netlist, then gave -8.47 dB and 10.23 dB there. The README has
   the figures of the layout drawn with these sizes.

Trimmed gain above its window at 85 C and 1.98 V
   The crossings of ``make records`` (doc/records/crossings.txt, on the extracted core) leave
   the trimmed gain at 13.28 dB with slow devices and high resistors and capacitors, 13.06 dB with
   slow devices and low ones, and 13.08 dB with fast devices and high ones, each at 85 C and
   1.98 V. The cause is the supply sensitivity of the entry on ff_cold, and its three attempts
   stand for these cases too. Not fixed: the first case is row gain_trimmed_high_supply_hot, and
   all three stand in the pending list.

One mismatch sample above the NF limit at ss_hot
   The 30-sample mismatch run at ss_hot (doc/records/mismatch_ss_hot.txt, on the extracted core)
   gives NF from 4.32 to 4.51 dB, so sample 24 misses 4.5 dB by 0.01 dB. The nominal NF there is
   4.38 dB, which leaves too little room for the spread of the current-reuse stage. What-if edits
   of the extracted netlist (M2 at 80 or 85 fingers, RD longer) moved it by no more than 0.02 dB.
   A third attempt went after the gain from X. The model at ss_hot and code 5 put NF at 1 GHz
   0.08 dB lower with CC3 doubled to 6 pF and RL1 and RS4 10% longer, because G3 then sees more
   of X and the balance ratio moves from 0.95 to 1.05. On transistors (trim bench on the
   extracted core at the five corners, in a scratch copy) the gain rose, the trim took one to
   three codes less (code 4 at ss_hot), so NF at ss_hot fell only from
   4.38 to 4.36 dB, while gain_min at ss_cold fell from 10.25 to 10.01 dB. It was not kept. The
   sample stood in the pending list with its best figure, 4.51 dB. Fixed by the trim that ships
   near code 8 (entry on the off-centre trim): the rerun on the extracted core of commit 03bcd64
   reads NF 4.18 to 4.30 dB and gain at least 10.89 dB over the 30 samples, which ship codes 3
   to 10 (doc/records/mismatch_ss_hot.txt).

The entries below came with the model, the production trim and the logic flow.

Model IIP3 5 dB above the two-tone record
   The first model took each device's cube alone and read IIP3 -4.4 dBm at tt, while the
   two-tone transient on transistors (doc/records/two_tone_tt.txt) read -9.4 dBm. The squares of
   the devices, mixed again at the tone spacing and at 2f, were missing. With them the model
   reads -8.9 dBm at tt (model bench, tt).

Logic slack negative into 1 pF
   The first run of the stock flow for lna_ctrl missed the 2 ns bound by 0.37 ns at the slow
   corner, because its buf_16 takes 1.6 to 1.8 ns into the 1 pF that the SDC put on en, en_b and
   fc. That load was estimated before lna_core was drawn. The extracted nets with their gates
   are 0.21 to 0.23 pF on en, en_b and fc and at most 0.17 pF on tr, so the SDC now puts twice
   that on each (0.5 and 0.35 pF) for the route to the core, and the slack is +0.19 ns (bench
   ctrl_flow).

The entries below came with the revision that makes the gain a ratio. Unless an entry names
another run, its figures are from scratch operating-point, .ac and .noise runs of the blocks'
netlists (the same decks and fixture as the benches, with the kit's corner files) at the
crossings of process and resistor corner, -40 and 85 C, and 1.62 and 1.98 V. The drift is the
mid-band gain at code 8 against its value at 27 C and 1.8 V on the same process and resistor
corner, which is what a 27 C trim leaves.

Gain drift of 1.85 dB over supply and temperature
   The landed circuit drifts by -1.11 to +0.74 dB. From 1.62 to 1.98 V at tt the gain rose
   0.85 dB: M2's diode replica sat at VDS = VGS = 0.69 V while M2 sat at V(Y), 1.03 to 1.26 V,
   so M2's current followed (5.10 to 6.28 mA). From -40 to 85 C it rose 0.83 dB, because the
   reference current rises as about T^0.8 and the gain devices, near threshold, turn it into
   gm almost one for one. With ideal reference currents in a scratch copy, a current rising
   as T^0.5 left the gain within 0.13 dB over temperature.
   Fix, in three steps that were each kept: M2's replica held at V(Y) by an OTA loop (drift
   width 1.49 dB), the beta-multiplier core four times wider so that it works near threshold as
   the gain devices do (1.27 dB), and a fifth of IREF from a VGS-over-R branch (0.90 dB, -0.63
   to +0.27 dB).

Fixed gate bias for the combiner, tried and removed
   The first revision biased the gates of M3 and M4 from a node VBG made by a diode copy of M3
   over a resistor, so that the tail drains would stop following VDD. It drew 31 uA in
   power-down at ff_hot, because VBG was pulled to VDD and the diode conducted through the
   resistor (fixed with a series switch). It then moved the drift width by 0.02 dB only (1.28
   against 1.26 dB with the gates at VDD, because M2's loop had removed the larger part of the
   supply term), while it left the tail drains 40 to 90 mV lower at 1.62 V, where headroom is
   least. It was removed.

Loop preset on the mirror line slowed the wake-up
   A switch tied the OTA output VO to the pfet mirror line VP during fast charge, so that MPC
   started as a copy of the mirror. The 1.8 pF of compensation then hung on VP, which took
   250 ns to fall at ss_cold, and VBCS stayed at zero until VP was down: wake-up 759 ns at
   ss_cold (wakeup deck on the blocks' netlists). Without the preset VO started at VDD and
   slewed 1 V at about 1.4 V/us after fast charge, while M2 ran on its baseline only: 911 ns at
   ss_hot. Fix: during fast charge VO is the gate of a diode-connected half of MPC fed by one
   IREF unit, which gives MPC its expected current without loading VP. Wake-up is then 161 to
   438 ns over the five corners.

Fast-charge switches that pass a mid-supply level
   With MSRP a pfet in the drain path of the fast replica of M2P, VBCP sat at 0.44 V instead of
   0.75 V during fast charge at ss_hot: a pfet passing 0.75 V with its body at VDD barely turns
   on at slow corners, and an nfet barely turns on at fast, hot, high supply. Fix: every
   fast-charge branch is switched at its source (pfets to VDD, nfets to VSS), where each switch
   sees the full supply on its gate, and the switch across RBP is a transmission gate.

Replica loop fast and thin in phase margin
   With MPC at L 0.5 (needed so that VO stays above the OTA's floor at ss_cold, where the
   mirror's VSG is 1.32 V) the loop's unity gain rose to 105 to 167 MHz with 31 to 43 degrees of
   margin (loop gain by series injection at MPC's gate). Fix: 5 kohm in each source of the OTA
   pair and 3.6 pF from VO to VDD, so unity gain is 30 to 52 MHz with 66 to 73 degrees.

Tail units at the edge of triode at code 15
   The headroom bench's margin VDS - VDSAT of the T3 tail units at code 15, ff_hot and 1.62 V was
   -49 mV on the landed core (2 um fingers). Attempt 1, 8 um fingers and wider switches: 11 mV.
   Attempt 2, 16 um fingers: 29 mV. Attempt 3, kept: the T3 base of 36 units and bits of 9, 18,
   36 and 72, so that code 15 carries 6% less current, with RD lengthened to keep the reach of
   the trim: 73 mV on the schematic, 79 mV on the extracted core (headroom bench, ff_hot).

Output loads from the bias resistor's strip, tried and not kept
   RD drawn as fourteen 5.73/10 um strips in parallel and R1 as eight in series, so that their
   ratio is a count, left the spread between resistor corners at code 8 unchanged (1.5 dB between
   ss with high and with low resistors), because that spread comes from the gain devices' gm
   and not from RD/R1, and widened the drift from 1.29 to 1.45 dB, because RD then has the
   body's temperature coefficient. RD stays three short strips, now 1.2 um, 46 ohm with their
   heads.

Narrow fingers cost gain and NF on the extracted core
   The RF fingers narrowed for gate resistance (1.5 to 2.5 um) stretched the device row from 968
   to 1518 um, with the MIM shelf still packed at the left, so the metal3 tracks of the gate nets
   grew: G3 185 to 296 fF, G2 869 to 1014 fF, G2P 554 to 677 fF. On the schematic 0.3 pF more on
   G3 costs 0.7 dB of gain at 1 GHz and 0.26 dB of NF at ss_hot. The trim bench on the extracted
   core at ss_hot read NF 4.49 to 4.53 dB against 4.38 dB before, and gain_min at ss_cold
   10.17 dB.

S11 and the loop's margin missed on the first clean-clone run of the revision
   The CI run of commit fd9e1bc (extracted core) read S11 -7.84 dB at 1 GHz at ss_cold, where the
   match had slid low with the narrow fingers' capacitance (-27 dB at 0.5 GHz), and the replica
   loop's phase margin 31.5 to 40.3 degrees, against 66 to 73 on the schematic: DR2, the loop's
   high-impedance node, runs on a track from MR2 in the middle of M2 to the OTA at the far end of
   the 1530 um row. Fix: the choke from 26 to 24 nH (its loss resistor kept at Q 10, 980 ohm),
   and CCO from 3.6 to 10.8 pF. The sp and loop benches on the extracted core at the five
   corners then read S11 -8.08 dB at worst (ss_cold) and a phase margin of 55 to 64 degrees
   with unity gain at 9 to 17 MHz. The wake-up bench with the larger CCO then failed at ss_cold
   and ss_hot, because the loop had not settled by the end of the 1.5 us run (supply current 15%
   and 24% off its operating point), so CCO went back to 3.6 pF and the phase margin stands in
   the pending list. The choke stays at 24 nH (trim bench at four corners: gain_min 10.37 dB,
   NF at ss_hot 4.57 dB).

The entries below came with the bias that regulates from 1.62 V. Unless an entry names another
run, its figures are from scratch operating-point, .ac and wake-up runs of the blocks' netlists
with the kit's corner files.

Bias out of regulation at 1.62 V
   With slow devices, high resistors and -40 C, IREF rose 8.9%, M2's current 11% and M2P's 16%
   from 1.62 to 1.98 V, and the mid-band gain at code 8 rose 0.75 dB (0.46 dB at tt), on the
   extracted core. The regulation bench read 8.87%, 11.2% and 0.71 dB there on the schematic.
   The VGS-over-R branch stacked the pfet diode MPC0 (VSG 1.11 V), the follower MC2 and VR
   (0.5 V), which needs about 1.7 V with MC2 in saturation, so MFC had 5 mV across it, MC2 had
   1 mV and the branch's current was (VDD - VSG)/R. The mirror cascode MN1C sat on VCAS with
   48 mV against a VDSAT of 77 mV, because MP0's VSG was 1.32 V, and MN2 of the beta multiplier
   had no cascode, so its drain followed VDD. Fix: the VGS-over-R branch as a two-stage loop,
   MN1 and MN2 under cascodes on VBNC, MN1C on a tap of the VCAS resistor and the VP line twice
   as wide (sizing note, Bias reference). The regulation bench on the extracted core then reads
   at most 0.61% for IREF and 1.06% for M2 at the five corners.

Operating points that ngspice did not find
   With the restacked bias, ngspice's operating point failed its gmin and source stepping at one
   to four of 25 scratch points at -40 C, and in the regulation and bias_loop benches at ss_cold,
   and ngspice fell back to a transient operating point without saying so on stdout. Its
   currents had not settled: IREF at ss_cold and 1.62 V read 33.37 to 33.77 uA from one solver
   option to the next, and one scratch gain was 0.35 dB off. The failing point moved with sizes
   that do not enter the DC solution (CR's value changed it), and a nodeset on almost any group
   of bias nodes, or .options srcsteps=100, let Newton's method converge. VBNC taken from a pfet
   that the core does not feed, and MPC0 without a cascode, made the scratch points converge
   more often, but not always. Fix: the regulation and bias_loop benches start their operating
   point from the node voltages at the end of a 3 us power-up transient, and refuse a run that
   still falls back. The other benches do not check for the fallback. On the extracted core at
   the five corners the logs of the wakeup, startup, supply and loop benches, and of the
   headroom bench at ff_hot, show none; the trim, sp, noise and model benches were not run.

VBNC from a weak source slowed the wake-up
   VBNC first came from a pfet as MP7 (0.42/10, 0.6 to 1.9 uA) into a 0.42/6 diode. It took
   about 300 ns to charge the 0.45 pF of the cascode gates, and the core waited for it: wake-up
   486 ns at ss_hot on the extracted core (wakeup bench) against 418 ns before, and at ss_cold
   the supply current over the run's last 100 ns was 2.9% off its operating point, so the bench
   gave no figure. Fix: MPNC 1/2 (6 to 18 uA) into a 0.6/1 diode, which brings VBNC up within
   about 50 ns of PD falling.

Fast VGS-over-R loop delayed the wake-up at ss_cold
   With CR at 1.8 pF the wake-up on the schematic was 577 ns at ss_cold, with 3.6 pF 547 ns,
   and 526 ns before the bias was restacked; on the extracted core 3.6 pF gave 616.7 ns
   against 614.4 ns before. M1's replica settles within the fast-charge window while M2's loop
   creeps for several hundred ns, and the gain falls as M1's current rises (MP1 5% wider costs
   0.35 dB at ss_cold), so a reference that arrives early holds the gain below its band while
   M2 catches up. Fix: CR at 5.4 pF, which also gives the loop more phase margin: 436 ns at
   ss_cold and 363 ns at ss_hot on the schematic, with no change from a larger CR. The wakeup
   bench on the extracted core at the five corners then reads 500.0 ns at ss_cold and 396.7 ns
   at ss_hot, against 614.4 and 417.8 ns before, and 186.7 to 240.0 ns at the others.

Cascode on the VGS-over-R share of ICAS, tried and removed
   With MPCC cascoded on VBPC, the cascode had -46 mV of margin with slow devices, low resistors,
   85 C and 1.62 V, and 4 mV at tt, 85 C and 1.62 V, because VCAS, near 1.15 V, leaves the ICAS
   outputs about 0.45 V. ICAS only sets cascode gates, so MPCC drives ICAS directly.

Gain over the supply range above 0.3 dB (row gain_supply)
   With the bias regulated, the gain at code 8 changes 0.314 dB at ss_cold and 0.327 dB at
   ff_cold from 1.62 to 1.98 V on the extracted core (regulation bench at the five corners),
   and 0.22 to 0.26 dB at the other corners. IREF then stays within 0.61% and M2's current
   within 1.06%. The rest comes from the signal path. The trim DAC's tail units (16/0.5) carry
   7.5% more at 1.98 V, because their drains follow VDD, which is as much as one code step
   (0.12 dB at ss_cold). M1 rises 3.4% through MP1's VSD, and Y, M2's drain, rises 0.36 V.
   Attempts, each on the schematic at ss_cold:

   - the regulated bias itself, 0.30 dB on the schematic and 0.31 dB extracted;
   - a cascode on MNP, the sink of M2P's replica, gate on ICAS: M2P's change fell from 3.1% to
     1.2%, but the gain's change only from 0.29 to 0.26 dB, and M2P lost 6% of its current, so
     it was not kept;
   - a cascode on MP1 as well, its gate held 1.5 V below VDD by an ideal source in a scratch
     copy: M1's change fell from 3.4% to 2.3%, and the gain's change rose from 0.26 to
     0.27 dB, because M1's current lowers the gain.

   The row stands in the pending list. A drain level for the tail units that does not follow
   VDD is the next lever, and it belongs to lna_trim and lna_comb rather than to the bias.

The entries below came with the trim that ships near code 8. Unless an entry names another run,
its figures are from scratch .ac, .noise and .sp runs of the whole LNA with the kit's corner
files, on the blocks' netlists or on the extracted core as the entry says.

Replica loop's margin missed on the extracted core
   DR2's track across the device row put a pole near 14 MHz inside the loop's unity gain (31.6
   to 40.4 degrees, CI run of fcc3cbd), and a larger CCO slowed the wake-up (entry on the first
   clean-clone run of the revision). Fix: RZ, 2 kohm of res_high_po in series with CCO, a zero
   near 22 MHz. The loop bench on the extracted core then read 69.3 to 79.9 degrees at the five
   corners, and the wake-up bench 621 ns at ss_cold and 418 ns at ss_hot against 614 ns and
   418 ns before (runs of commit f65fa13, before the regulating bias). RZ of 4 kohm gave 58
   degrees at tt and 6 kohm 45 degrees at ss_cold, in scratch copies of the extracted netlist
   with an ideal resistor.

Trim off-centre, with steps from 0.76 to 0.06 dB
   The typical die shipped code 4, slow dies code 3 (NF 4.61 dB at ss_hot, extracted) and fast
   dies code 8, and codes 9 to 15 were never used. Two causes showed in runs with the tail
   sinks as parametrised fingers (blocks' netlists):

   - T4's current lowers the gain and raises NF. At T3 = 100 units and ss_hot, T4 from 8 to 0.5
     units raised the gain from 14.66 to 15.80 dB and lowered NF from 3.85 to 3.47 dB, because
     gm4 loads X more than it adds output current. Trimming T4 with T3 therefore cut the trim's
     slope.
   - With T4 fixed, the gain against T3 compresses as gm3 grows past GY', so the steps of a
     linear DAC ran about 3 to 1 over any range of 3 dB.

   Attempts: T4 fixed at 2 units with T3 = 55 + 5c and RD shortened: steps 0.28 to 0.08 dB;
   the same with T4 = 4.25 - 0.25c on the code's complements: 0.32 to 0.15 dB, but only 3.0 dB
   of range, which the design review showed too narrow above typical for the mismatch spread
   (design review, row 47). Kept: T3 = 54 + 6c and T4 = 0.5 + 0.5 (15 - c) in half units on the
   complements, RD 39 ohm. On the extracted core the typical table then steps 0.38 dB at the
   bottom and 0.18 to 0.23 dB from code 5 up, and the trim bench ships code 9 at tt, 6 on slow
   and 12 on fast silicon, with NF 4.25 dB at ss_hot (trim bench at the five corners, commit
   b1bae17).

S11 missed at the code that ships
   With the row read at the picked code, S11 at ss_cold was -7.83 dB at code 3 (trim bench,
   extracted, commit b397e62), and after the new DAC and the regulating bias -7.88 to -7.96 dB at
   codes 0, 5 and 15 (sp bench, extracted). The input conductance was 17 to 19 mS against the
   20 mS of the source, with 3.6 to 3.9 pF on RFIN and the pad. With that capacitance the best
   choke leaves, by hand, -7.97 dB at both band edges with 18.5 mS, -8.3 dB with 20 mS and
   -8.8 dB with 24 mS, and nothing for the choke's tolerance. Fix: M1 at
   25% more current (MP1 of five fingers), with RL1 520 ohm and RS4 870 ohm, so that X's DC
   level and GX' stay where they were. S11 at ss_cold then reads -8.25, -8.45 and -8.51 dB at
   codes 0, 5 and 15, and -8.12 dB at worst with the choke at 25.2 nH (sp bench, extracted,
   commit b1bae17).

Fast die trimmed one code low
   The search over every code (doc/records/trim_search.txt, extracted core of commit 5e60996)
   finds the routine's code nearest the target at tt and on slow silicon, but on fast silicon
   with low resistors and capacitors it picks code 12, 0.171 dB under the 12.45 dB target at the
   tester's 27 C and 1.8 V, where code 13 lands 0.019 dB over it; half a step there is
   0.095 dB. The routine moves the die's 0.9 GHz gain to mid-band by the typical table's
   difference, 0.74 dB, but the fast die falls only 0.60 dB from mid-band to 0.9 GHz and the slow
   die 0.87 dB, so the fast die is read 0.11 dB high. The trimmed gain stays inside its window
   (12.33 dB at ff_hot, 12.50 dB at ff_cold). Runs of the typical design with one corner part
   at a time (scratch runs at the tester's conditions) put the cause in the resistors: low
   resistors alone took the roll-off to 0.58 dB and the current to 1.21 times typical, fast
   devices alone to 0.77 dB and 0.97 times. Fix: the tester's table adds two runs of the typical
   design at code 8 with every res_high_po resistor moved by -10% and +10% (current 12.02 and
   9.49 mA, roll-off 0.63 and 0.84 dB), and the routine reads the die's roll-off along its
   measured current through them. The search record of the fixed routine reads 0.599 dB against
   the fast die's own 0.604 dB and 0.854 against the slow die's 0.874 dB, and picks the nearest
   code at all five corners (code 13 on the fast die, 0.019 dB over the target).

Wake-up run shortened to 1.2 us
   To bring CI under 30 minutes the wake-up transient was cut from 1.5 us to 1.2 us at a 50 ps
   step. At tt the wake-up time stayed 218.9 ns, but at ss_cold the supply current over the last
   100 ns was 2.17% off its operating point, past the bench's 2%, though the gain had held within
   1 dB since 440 ns (signoff sim of the wakeup bench, extracted core, commit 03bcd64). The bias
   still settles slowly there after the gain has. Fix: the run is 1.5 us again, at the 50 ps step.

Planted RL1 fault not read by its row
   With RL1 drawn ten times short the production trim now rejects the die (the tester's 0.9 GHz
   gain of 8.91 dB leaves no code in the 11 to 13 dB window at ff_hot and 1.62 V), so the trim
   bench ends in an error and row nf_low_supply_hot gave no figure to go from pass to fail (CI run
   of commit eab6754, faults 1 of 2). Fix: the fault names row headroom_gain, the gain at the
   fixed code 15, which reads 9.15 dB with the fault against 11.52 dB without it (signoff sim of
   the headroom bench at ff_hot on a patched copy; faults 2 of 2 in the CI run of 0ddb7ef).

Redrawn core shorted VSS to every bias line
   The first compact draw of lna_core failed LVS with VSS shorted to IREF, ICAS, EN_B, FC and
   the trim bits. The script read MRD's finger width from the netlist as 2.0, and Magic's
   generator, given 2.0 rather than 2, reused the one-finger cell it had made for MPDC (1.0), so
   the script's comb of five fingers lay across a one-finger device and its guard ring. A width
   of 1.75 had also been read as 1 through an integer division of W by nf. Fix: the widths are
   computed in floating point and written with %g; both layout scripts do so.

Gain lost in the first compact floorplan
   With CC3, CX1 and MC1 a tier away from M3, M4 and RL1, G3, X and S4 carried long tracks and
   jumpers, and the gain at 0.65 GHz and code 8 on the extracted core fell to 11.62 dB against
   12.34 dB for the layout before (core_gain bench at tt). Removing the extracted capacitance of
   G3 alone gave back 0.67 dB, of S4 0.51 dB and of X 0.51 dB. Fix: CC3, CX1 and CC4 stand first
   on the shelf over M3 and M4, MC1 beside RL1, and the rest of CX2, whose plates S3 and Y moved
   the gain by less than 0.1 dB, goes to the shelves with room. The gain came back to 12.32 dB.

S11 and NF at 1 GHz on the redrawn core
   The redrawn core reads S11 -7.27 dB and NF 4.68 dB at ss_hot at the trim's code, against
   -8.36 and 4.25 dB before (signoff run of the redraw, first version). At tt and code 8 S11 at
   1 GHz is -7.76 dB against -8.86 dB, because RFIN, G2, G2P and Y carry 50 to 330 fF more than
   before and move the match down in frequency. Removing any one of these nets' capacitance
   gives back 0.8 to 1.1 dB of S11. Attempts, each judged by ngspice on signoff's extraction at tt:
   - 1.2 um between RF tracks that stand side by side: G2 366 to 357 fF and no change of S11,
     for 17 um more height, which took the block over 0.2 mm². Not kept.
   - 3.5 um between the metal5 jumpers of sensitive nets and 1 um beside the power tracks:
     no net moved by more than 15 fF. Not kept.
   - A bias line between each CS gate and Y in the track order, ICAS between G3 and Y, and
     M2P's gate filter and switches back beside M2P: G2P 452 to 343 fF, S11 -7.96 dB. Kept.
   - The choke at 21, 22 and 23 nH against 24 nH: S11 at best -8.20 dB (22 nH), with NF at
     0.3 GHz 0.18 dB worse. Not kept; the choke stays at 24 nH.
   The rows s11_max, nf_max and s11_trim_ends stand in the pending list with their figures. A
   floorplan that keeps the input devices, their MIMs and Y's current in one tier is the next
   lever.

Start-up bench on the extracted lna_bias
   The start-up deck read IREF at the output device MP4C of lna_bias by name, which the
   extraction renumbers, so every case gave no value (signoff run of the redraw, first version).
   Fix: the bench is a command that places a 0 V source between lna_bias and lna_core in a copy
   of the top cell, as the regulation bench does, and the deck reads IREF there.

R1 of the beta multiplier in two strips
   Drawn as two strips of half its length in series, R1 gained a pair of heads and IREF of the
   extracted lna_bias fell 5% below the schematic (41.0 against 43.2 uA at tt, bias_alone bench).
   Fix: R1 is matched to nothing and is drawn as the schematic's one strip.

Metal5 jumpers too close end to end
   The first signed-off version of the redrawn core failed DRC at one place (m5.2, 1.6 um
   spacing, at 215.6 and 167.1 um; signoff run of signoff/lna_core.toml on the working tree
   before commit 9247412). The script kept two metal5 jumpers apart in x only where their
   y ranges came within 2.5 um, but each runs 0.8 um past its ends, so two jumpers in line could
   stand 0.9 um apart. Fix: the jumpers keep 3.5 um between their ends.
