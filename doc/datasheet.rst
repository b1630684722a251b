dunwakelna datasheet
====================

dunwakelna is a wideband noise-cancelling LNA for 0.3 to 1.0 GHz, a SKY130 hard macro for a
duty-cycled sub-GHz radio. A common-gate device sets the 50 ohm match, a current-reuse
common-source stage on the same input senses the signal without the common-gate noise, and an
asymmetric, capacitively cross-coupled combiner sums the two paths into a differential output,
where the channel noise of the common-gate device leaves as common mode. A constant-gm bias sets
every current, a 4-bit trim of the combiner tails sets the gain at production test, and the LNA
wakes from power-down in under 1 us at every corner.

The figures in the tables and plots of this sheet are from the clean-clone run of commit 2d8ac19,
before the revision that holds M2's replica at its drain voltage, narrows the RF fingers and
adds the temperature term of the reference. Only the production trim below describes the present
design. The README gives the figures of the present design with the runs that made them, and
this sheet is rebuilt from a new run with the model of the next revision.

Pins
----

=========== ========= ======================================================================
Pin         Direction Level and function
=========== ========= ======================================================================
VDD         supply    1.62 to 1.98 V
VSS         ground
RFIN        input     RF input. DC at VSS through the external choke, which carries the
                      common-gate current
OUTP, OUTN  output    differential RF output into the mixer input. OUTP sits within 30 mV of
                      VDD and OUTN 25 to 200 mV below it, with the code
PD          input     1.8 V CMOS, high for power-down
TRIM[3:0]   input     1.8 V CMOS, static gain code, TRIM3 the most significant bit
=========== ========= ======================================================================

Operating conditions
--------------------

=============================== ==========================================================
Condition                       Value
=============================== ==========================================================
Supply                          1.62 to 1.98 V
Temperature                     -40 to 85 C
Source                          50 ohm, through 0.5 pF of pad and ESD capacitance
Input choke, outside the macro  24 nH from RFIN to VSS, Q of 10 at 0.65 GHz, 1 ohm winding
Load                            mixer input of 100 fF on each output and 2 kohm between them
PD and TRIM drivers             sky130_fd_sc_hd__buf_2 in the SoC's 1.8 V domain
=============================== ==========================================================

Gain is v(OUTP, OUTN) over half the source EMF. The choke and the pad stay outside the macro
and are part of every testbench (benches/environment.spice).

Performance
-----------

Every figure in this table comes from ``signoff run signoff/dunwakelna.toml`` in the
clean-clone run of ``.ci/run`` at commit 2d8ac19. lna_core is its extracted layout
(capacitance only), and lna_bias and the logic are simulated from their schematic netlists.
Gain and NF are judged at the code that the production trim picks for each corner, and S11, K,
power and the untrimmed gain at code 8. The supply power is limited at tt only, and the other
corners are given for the SoC's budget. This run holds no figure of the blocks' own netlists.

The corners are those of the specification: tt (1.8 V, 27 C), ss_cold (slow devices, high
resistors and capacitors, 1.62 V, -40 C), ff_hot (fast, low, 1.98 V, 85 C), ss_hot (slow,
high, 1.62 V, 85 C) and ff_cold (fast, low, 1.98 V, -40 C).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - View
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
     - ff_cold
   * - Gain after wake-up at 0.9 GHz (function)
     - at least 10 dB
     - extracted core
     - 11.85
     - 11.32
     - 11.95
     - 12.49
     - 12.05
   * - Gain, 0.3 to 1.0 GHz
     - at least 10 dB
     - extracted core
     - 11.57
     - 10.25
     - 12.17
     - 11.53
     - 12.34
   * - NF, 0.4 to 1.0 GHz
     - at most 4.5 dB
     - extracted core
     - 3.60
     - 3.55
     - 3.99
     - 4.38
     - 3.10
   * - S11, 0.3 to 1.0 GHz
     - at most -8 dB
     - extracted core
     - -9.43
     - -8.67
     - -9.66
     - -9.04
     - -9.78
   * - Wake-up from PD falling (ns)
     - at most 1000 ns
     - extracted core
     - 197
     - 439
     - 212
     - 496
     - 223
   * - Supply current with PD high (uA)
     - at most 5 uA
     - extracted core
     - 0.003
     - 0.001
     - 0.108
     - 0.008
     - 0.002
   * - Mid-band gain after trim
     - 11 to 13 dB
     - extracted core
     - 12.39
     - 11.35
     - 12.83
     - 12.58
     - 12.88
   * - Supply power at code 8 (mW)
     - at most 20 mW at tt
     - extracted core
     - 17.79
     - 9.71
     - 32.38
     - 14.34
     - 21.66
   * - Rollett K, 10 MHz to 6 GHz
     - at least 1
     - extracted core
     - 62
     - 76
     - 53
     - 68
     - 52
   * - Bias current after every start-up case (uA)
     - at least 1 uA
     - extracted core
     - 40.4
     - 27.3
     - 59.2
     - 38.7
     - 41.2
   * - Model against transistors, mid-band gain
     - at most 0.5 dB
     - model and extracted core
     - 0.04
     - 0.03
     - 0.04
     - 0.04
     - 0.04
   * - Code picked by the production trim
     - reported
     - extracted core
     - 8
     - 5
     - 12
     - 5
     - 12
   * - Mid-band gain at code 8, untrimmed
     - reported
     - extracted core
     - 12.39
     - 11.96
     - 12.44
     - 13.10
     - 12.47
   * - NF at code 8 with CX1 and CX2
     - reported
     - extracted core
     - 3.60
     - 3.41
     - 3.97
     - 4.27
     - 3.04
   * - NF at code 8 without CX1 and CX2
     - reported
     - extracted core
     - 10.12
     - 9.98
     - 9.95
     - 11.60
     - 7.57

The logic rows come from the same run:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - View
     - Figure
   * - Failures of the self-checking bench (logic_bench)
     - 0
     - RTL in Verilator, gate netlist in Icarus
     - 0
   * - Unknown outputs with PD asserted (logic_reset)
     - 0
     - RTL and gate netlist in Icarus
     - 0
   * - Worst setup and hold slack, slow and fast, 5% derate (logic_slack), ns
     - at least 0
     - routed layout of the stock OpenROAD flow
     - 0.19
   * - Routing DRC and antenna violations (logic_violations)
     - 0
     - routed layout of the stock OpenROAD flow
     - 0

The fixed-seed mismatch run of 30 samples at tt, each trimmed, gives NF of 3.49 to 3.75 dB and
gain of at least 11.43 dB over the band. Rows of our own at crossings that the corners
leave out:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Where
     - Figure
   * - Gain at code 15 with a 2 ohm choke winding (headroom_gain)
     - at least 10 dB
     - ff_hot and 1.62 V
     - 11.34
   * - NF at the picked code (nf_low_supply_hot)
     - at most 4.5 dB
     - ff_hot and 1.62 V
     - 4.14
   * - Mid-band gain after trim (gain_trimmed_high_supply_hot)
     - 11 to 13 dB
     - ss_hot and 1.98 V
     - 13.28
   * - Code 15 at 27 C and 1.8 V, least over the corners (trim_reach_high)
     - at least 12.5 dB
     - ff_hot process
     - 12.62
   * - Code 0 at 27 C and 1.8 V, most over the corners (trim_reach_low)
     - at most 11.5 dB
     - ss_cold process
     - 10.19

Stretch rows
------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
     - ff_cold
   * - NF, 0.4 to 1.0 GHz (nf_stretch)
     - at most 3.5 dB
     - 3.60
     - 3.55
     - 3.99
     - 4.38
     - 3.10
   * - IIP3 at 0.9 GHz, model (iip3_stretch), dBm
     - at least -10 dBm
     - -8.9
     - -11.5
     - -6.5
     - -9.1
     - -9.8
   * - Supply power (power_budget), mW
     - at most 10 mW at tt
     - 17.79
     - 
     - 
     - 
     - 

The IIP3 is the model's (see below). The two-tone transient on transistors at tt, a record
outside CI (``make records``, doc/records/two_tone_tt.txt), reads -9.41 dBm at -30 dBm per tone
and -9.15 dBm at -36 dBm, against -8.93 dBm from the model.

Figures not met
---------------

These stand in ``signoff/pending``. The first two are missed after three recorded attempts
(doc/failures.rst).

- The gain after trim reaches 13.28 dB at 85 C and 1.98 V with slow devices and high resistors
  and capacitors (row gain_trimmed_high_supply_hot), and 13.06 and 13.08 dB with the passives
  crossed (records of the crossings). The gain at a fixed code follows the supply by about
  0.45 dB for 10%, because M2's current follows its drain voltage, and the trim is made at 1.8 V.
- One of 30 mismatch samples at ss_hot reads NF 4.51 dB against 4.5 dB (record outside CI).
- The stretch rows for NF (3.5 dB), power (10 mW) and IIP3 (-10 dBm) are missed, at 4.38 dB at
  ss_hot, 17.8 mW at tt and -11.5 dBm at ss_cold (model). They gate nothing.

A second, switched-load band is left for a later release.

Production trim
---------------

The die is trimmed once on the tester at 27 C and 1.8 V:

1. Set TRIM to 8, release PD and wait 1 us.
2. Measure the supply current and the gain at 0.9 GHz.
3. ``dunwakelna.trim.pick_code`` moves the measured gain to mid-band and to each code by the
   differences of one typical model, and takes the code whose estimate lies nearest 12.45 dB.
   The typical model is one sweep of the whole design over the 16 codes at tt, 27 C and 1.8 V
   with no mismatch (mid-band gain at every code, 0.9 GHz gain and supply current at code 8),
   and its current and roll-off from mid-band to 0.9 GHz at code 8 with every res_high_po
   resistor moved by -10% and +10%; the routine reads the die's roll-off along its measured
   current and refuses a model without these runs. So the routine knows only what a tester
   knows.
4. A die is rejected, not trimmed, when its supply current lies outside 0.54 to 1.52 times the
   typical model's, or when its best code would leave 11 to 13 dB. The window holds the slow
   and fast corners (0.88 and 1.18 times typical) and four sigmas of the mismatch spread.

The picked code is then verified on transistors at every corner and mismatch sample (trim
bench). At each corner the trim bench also reads S11 and K at the picked code, and the supply
and wake-up benches run the same routine first, so power, power-down current, wake-up time and
gain after wake-up are judged at the code that the die ships with. A mismatch sample runs only
the tester, the routine and the gain and NF check. The search over all 16 codes
(doc/records/trim_search.txt) sets the routine's code beside the code nearest 12 dB at each
corner's own supply and temperature, with the error of each.

Power-down and wake-up
----------------------

With PD high every branch from VDD to VSS is cut, the gates of the signal devices and their
replicas are pulled off, and TR0 to TR3 are held low whatever TRIM holds. The supply current is
then 0.19 uA at most, at ff_hot (supply bench with lna_core and lna_bias extracted, in the
clean-clone CI run of commit 9247412).

When PD falls, the logic raises EN within a few nanoseconds. The level-sensitive start-up of
the beta multiplier injects current until the bias is valid, so it also starts during a slow
supply ramp. Once the bias is valid, the fast-charge one-shot holds FC high while switches
short the gate filters of M1, M2 and M2P and boost their replicas, and the gain settles within 1 dB of its final value in 197 to 496 ns
over the corners. PD high discharges the one-shot, so every wake-up gets a whole window.

Model
-----

The model (``dunwakelna/model.py``, doc/model.rst) is the small-signal circuit of the three
stages as node equations, Y v = j over the fifteen signal nets of lna_core, with every element
from block runs at the same corner. With ideal couplings it reduces to the current-mode combiner

- vX - vY = (GY' iX - GX' iY) / D, with D = GX' GY' + GX' gm3 + GY' gm4,
- v(OUTP, OUTN) = (gm3 + gm4)(vX - vY) RD',

where iX = (gm1 + gmb1) vin, iY = -(gm2 + gm2P) vin, GX' = 1/RL1 + 1/RS4 and GY' = 1/RL2 +
1/RS3 plus the output conductance at Y. The M1 noise leaves as common mode at
GY' = gm2 Rs GX'. Noise adds every device's drain noise and 4kT/R of every resistor through the
same equations, and IIP3 takes each device's cube and its square mixed again at the tone spacing
and at 2f. The model agrees with the transistors on mid-band gain within 0.04 dB at
every corner (row model_agreement).

Plots
-----

The plots are made by ``scripts/datasheet_plots.py`` from the data of the same run. The points
of the trim plot come from the record of the search over every code.

.. image:: plots/gain_nf.png
.. image:: plots/s11.png
.. image:: plots/wakeup.png
.. image:: plots/trim.png
.. image:: lna_core_layout.png

The layout picture is made by ``scripts/layout_png.py`` from the GDS that ``make layout`` draws.
