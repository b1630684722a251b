Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and worked by reading
and hand calculation. A second set of cases came later from another reading of the plan. Each row
gives the failing case, its severity, what was done about it, and the test or run that covers it.
Rows 12 to 14 are the later cases.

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
     - Fixed base of seven units plus binary units on each tail. The sensitivity is read from
       the trim search, which prints the gain at every code.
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
     - Not built yet. The flow's SDC must bound every path from pd, trim and fc_done.
     - pending, row logic_slack
   * - 10
     - Ports with dc 0 on OUTP and OUTN pull the outputs to 0.14 V, so S11 and K came from a
       circuit with its combiner off.
     - medium
     - The ports are DC-blocked and the bench prints the output operating point.
     - sp bench (outp_dc, outn_dc)
   * - 11
     - A 3 us wake-up transient over three corners took half of CI.
     - medium
     - 1.5 us at a 35 ps step, three saved vectors, no planted fault on the wake-up rows.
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
