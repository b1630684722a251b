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
     - per tail, a base switched by EN and binary units switched by TR0 to TR3, all in 16/0.5
       fingers as the IREF diode (T3: base 36, bits 9 to 72; T4: base 5, bits 1 to 8)
     - VSS T3 T4 VNT EN TR0 TR1 TR2 TR3
   * - lna_mirror
     - IREF diode (tail gate line), pfet mirror with its cascode MN1C on a tap of the VCAS
       resistor, replica of M1, the replica loop of M2 (sense
       replica MR2 at V(Y), OTA, control pfet MPC with its baseline MPB, diode MRD that makes
       VBCS, preset of VO during fast charge), the pfet replica of M2P on VBCP with its sink,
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
       ``layout/lna_core.tcl``
     - VDD VSS RFIN OUTP OUTN IREF ICAS EN EN_B FC TR0 TR1 TR2 TR3
   * - dunwakelna
     - lna_core, lna_bias, lna_ctrl
     - VDD VSS RFIN OUTP OUTN PD TRIM0 TRIM1 TRIM2 TRIM3

With EN low every path from VDD to VSS is cut: the bias core and its outputs are railed off, the
gate lines of M1, M2, the replicas, the tails, VCAS, VBNC and the VGS-over-R node VC are pulled
to VSS, MPNC is off, the gate line of M2P and its replica, the OTA output VO and the
VGS-over-R mirror are pulled to VDD, and the M3 and M4 gates sit at VDD with their tails off.
The supply current with PD high is given in the README with the run that made it.
