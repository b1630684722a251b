# dunwakelna

dunwakelna is a SKY130 hard macro for a duty-cycled sub-GHz radio SoC: a wideband noise-cancelling
LNA for 0.3 to 1.0 GHz with a single-ended input and a differential output. A common-gate input
device sets the match, a common-source stage on the same input senses the signal without the
common-gate noise, and an asymmetric, capacitively cross-coupled combiner sums the two paths so
that the channel noise of the common-gate device leaves as a common-mode term. The common-source
stage reuses its current in a pfet on top of the nfet, so both transconductances count, and a
slow loop holds the nfet's replica at the nfet's own drain voltage so that its current does not
follow the supply. A constant-gm bias on res_high_po, with a fifth of its current from a
VGS-over-R branch, sets every current, a 4-bit trim DAC on the combiner tails sets the gain, and
the macro wakes from power-down in well under a microsecond.

```
          Rs 50R     pad 0.5 pF                        +------------------ lna_core ------------------+
  Vs --/\/\/--+--------+------ RFIN --+--> lna_cg   M1 common gate + MC1, RL1 ------------ X ---+    |
              |        |              |                                                         |    |
            choke    (outside)        +--> lna_cs   CIN2/M2 nfet, CIN2P/M2P pfet, RL2 ------ Y ---+    |
            24 nH                                                                               |    |
                                           lna_comb  M3 (gate from X), M4 (gate from Y)          |--> OUTP, OUTN
                                                     CX2: Y to source of M3                     |    (mixer input)
                                                     CX1: X to source of M4                     |    |
                                                     RS3, RS4 to bypassed tails T3, T4          |    |
                                           lna_trim  base + binary sinks on T3, T4 -------------+    |
                                           lna_mirror replicas of M1, M2P, M2's replica loop, VCAS,  |
                                                      IREF line                                      |
                                                     +-----------------------------------------------+
  lna_bias   beta multiplier with a VGS-over-R branch, level-sensitive start-up, bias-valid sense,
             fast-charge one-shot
  lna_ctrl   en = !pd, en_b = pd, tr = trim & en, fc = en & !fc_done (kit standard cells)
```

## Results

The datasheet, doc/datasheet.rst, has the pins, the operating conditions, the production trim,
the wake-up and power-down behaviour and the model. Its tables and plots are still from the run
of commit 2d8ac19, before the revision below, and are rebuilt with the next revision of the
model.

The figures below are from `signoff run signoff/dunwakelna.toml` on this revision (the clean-clone CI run of commit 9247412, 1580 s on 8 cores),
with lna_core and lna_bias both extracted from their layouts and the logic from its gate
netlist, worst corner first, each at the code that the production trim picks:

| Row | Figure | Limit |
|---|---|---|
| gain_min | 10.51 dB at ss_cold | at least 10 dB |
| nf_max | 4.59 dB at ss_hot (pending) | at most 4.5 dB |
| s11_max | -7.59 dB at ss_hot (pending) | at most -8 dB |
| gain_trimmed | 12.15 to 12.67 dB (12.67 dB at ff_cold) | 11 to 13 dB |
| gain_trimmed_high_supply_hot | 12.66 dB at ss_hot, 1.98 V | 11 to 13 dB |
| nf_low_supply_hot | 3.95 dB at ff_hot, 1.62 V | at most 4.5 dB |
| wakeup | 546 ns at ss_cold | at most 1000 ns |
| pd_current | 0.19 uA at ff_hot | at most 5 uA |
| power | 19.28 mW at tt (code 9) | at most 20 mW |
| stability_k | 58.2 at ff_cold | above 1 |
| model_agreement | 0.082 dB at ss_hot | at most 0.5 dB |
| startup | 33.6 uA at ss_cold | at least 1 uA |
| nf_mismatch, gain_mismatch | 3.83 dB, 10.75 dB over 30 samples at tt | 4.5 dB, 10 dB |
| s11_trim_ends | -7.37 dB at ss_hot, code 15 (pending) | at most -8 dB |
| headroom_vds_margin | 146.5 mV at ff_hot, 1.62 V | at least 50 mV |
| loop_phase_margin | 79.4 degrees at ff_cold | at least 45 degrees |
| bias_loop_phase_margin | 74.0 degrees at ff_hot | at least 45 degrees |
| bias_iref_supply, bias_m2_supply | 0.62%, 1.07% at ss_cold | at most 2% |
| gain_supply | 0.373 dB at ss_cold (pending) | at most 0.3 dB |

`signoff run signoff/lna_bias.toml` judges lna_bias alone: IREF of the extracted block into a
copy of lna_core's IREF diode reads 33.6 to 56.1 uA over the five corners in the same CI run
(row bias_iref_ua, 30 to 62 uA), against 33.8 to 55.9 uA on its schematic.

The trim ships code 9 at tt, 6 on slow and 13 on fast silicon. The redraw of lna_core in this
revision (blocks note, Layout) sizes every path from its current and brings the source paths to
gm R of 0.02 to 0.06, but its RF nets carry more extracted capacitance than the long row did, so
S11 and NF at 1 GHz moved past their limits at the slow corners: s11_max, nf_max and
s11_trim_ends stand in `signoff/pending` with four recorded attempts. The long row's figures
(S11 -8.36 dB, NF 4.25 dB) came from an extraction without its estimated 24 ohm in the sources
of M2 and M2P and 9 to 19 ohm on RFIN, with which the same core gives 5.3 dB of gain at tt
(blocks note). gain_supply, a row of our own on the gain's change from 1.62 to 1.98 V at code 8,
stands in the pending list with three recorded attempts: the bias holds IREF and M2's current,
but the trim DAC's tail units and the nodes X and Y follow VDD. The pending list also holds the
stretch rows for NF (3.5 dB), power (10 mW) and IIP3 (-10 dBm, from the model), which are missed
with no attempt aimed at them, the matching that needs schematic revisions, the RF nets'
capacitance, the records on the redrawn core, the model from block runs and the rebuilt
datasheet.

`make records` reruns the runs too long for CI into `doc/records/`: the trim ends at the five
corners, every bench at the twelve crossings that no corner holds (doc/records/crossings.toml),
the mismatch rows at ss_hot, the two-tone intermodulation at tt, the search over all 16 codes
against which the production trim is checked, the NF with the estimated poly gate resistances in
series with the RF fingers (doc/records/gate_resistance.txt, and gate_resistance_before.txt for
the 8 to 10 um fingers of commit 99e227b), and S11 with the external choke 5% off its value
(doc/records/choke_tolerance.txt). Each record below was run on the layout before the redraw
of this revision (the extracted core of commit cc4168b and later, before RD became four strips and
the core gained its decoupling), and none has been run on the redrawn core yet (pending list,
records_redraw):

- crossings (commit ca0d3e3, before the routine read the roll-off from the current, so the fast
  crossings shipped one code lower than they would now; pending): every binding row is met at all twelve (NF 4.20 dB, S11 -8.44 dB,
  gain_min 10.82 dB, trimmed gain 12.09 to 12.84 dB, wake-up 461 ns at worst, headroom margin
  89.7 mV, loop margins 65 and 79 degrees); gain_supply reads up to 0.39 dB (fast devices, high
  resistors and capacitors, -40 C), and supply power, a row the specification states at typical
  only, reads up to 30.4 mW (slow devices, low resistors and capacitors, 85 C, 1.98 V);
- mismatch at ss_hot (the routine of this revision): NF 4.20 to 4.36 dB and gain at least
  10.85 dB over 30 samples, codes 3 to 9;
- trim ends: S11 -8.20 dB at worst at codes 0 and 15, while NF at code 0, a code that no corner
  or sample ships, reaches 4.70 dB at ff_hot and 4.88 dB at ss_hot;
- search over every code (the routine of this revision): at the tester's 27 C and 1.8 V the
  routine's code is the nearest one at all five corners (0.08, 0.11 and 0.02 dB from the
  12.45 dB target on the typical, slow and fast dies), reading the fast die's roll-off from
  mid-band to 0.9 GHz as 0.599 dB against its own 0.604 dB;
- two-tone at tt: IIP3 -11.8 dBm on transistors, against -11.0 dBm from the model;
- gate resistance: 0.03 dB of NF at code 8 at tt and ss_hot;
- choke at 22.8 and 25.2 nH: S11 -8.22 dB at worst (ss_hot, 25.2 nH).

The layouts are drawn by `layout/lna_core.tcl` and `layout/lna_bias.tcl` with the kit's Magic
device generators (doc/lna_core_layout.png, doc/lna_bias_layout.png). lna_core is 460 by 432 um
(0.199 mm²) in four tiers of devices, tracks and MIM shelves, and lna_bias 186 by 212 um; the
blocks note has the floorplan, the current and resistance of the main paths and the RF nets'
capacitance. `signoff run signoff/lna_core.toml` checks the core's DRC in KLayout and Magic, its
LVS against the blocks' netlists, a gain row on the extracted core at the five corners, and two
planted faults, and `signoff run signoff/lna_bias.toml` the DRC, LVS and IREF of lna_bias. The macro's configuration plants two more, RL1 drawn ten times short (the
production trim rejects that die, so it is caught by row headroom_gain, the gain at the fixed
code 15) and the trim code not gated by the enable in lna_ctrl (caught by row logic_bench).

## Sign-off

The project needs the `signoff` command, which judges every row of the specification from the
benches here. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. While items
stand in `signoff/pending` the verdict is at best `SIGNOFF OPEN`.

The rows of the gain, NF, match, stability, power, power-down current and wake-up are judged
at the code that the production trim picks at each corner. The trim, supply and wake-up benches
each run the routine first, from the tester's two measurements of the die at 27 C and 1.8 V and
the typical table that the tester holds (`dunwakelna/typical.txt`, the design's gain at each of
the 16 codes at tt with no mismatch, and its current and roll-off from mid-band to 0.9 GHz at
code 8 with every res_high_po resistor moved by -10% and +10%, written by `make typical`; the
routine reads the die's roll-off along its measured current), and then simulate at the picked
code, which they print as `code`. The trim bench's run at tt sweeps the design again and fails
when the committed table no longer matches it. A mismatch sample of the trim bench runs only the
tester, the routine and the gain and NF check. Row s11_trim_ends holds the match at codes 0 and
15 at ss_cold and ss_hot, so that a die at either end of the trim keeps it.

## Use

Two commands do all the set-up and work, `make sim` and `make check`. Each installs the Python
packages and builds the netlists first.

| Command | What it does |
|---|---|
| `make sim` | the whole LNA on transistors at tt, every bench of `signoff/dunwakelna.toml` to the end, then one summary of the rows as signoff printed them with the view of each bench's cells; it fails after the summary if a bench failed or a row was missed (`SIM_JOBS=2` passes `-j 2` to signoff) |
| `make check` | the tests of the measurement code (`python3 -m pytest -q tests`) |
| `make records` | the runs kept outside CI (trim ends, crossings, mismatch at ss_hot, two-tone, search over every code, gate resistance, choke tolerance), written to `doc/records/` |
| `make typical` | the tester's typical table, `dunwakelna/typical.txt`, from the trim bench's sweep of the design at tt |
| `make plots` | the datasheet's plots in `doc/plots/`, from the last `signoff run signoff/dunwakelna.toml` in `build/` |
| `make layout` | lna_core drawn in Magic into `build/layout/` with its path estimates in `paths.txt`, its LVS netlist into `build/lvs/`, and lna_bias into `build/layout_bias/` |
| `make layout-png` | the pictures of both layouts in `doc/` |
| `make deps` | the Python packages in `requirements.txt`, installed with pip (run by the commands above) |

`make all` netlists the xschem leaves into `build/xschem/`, draws lna_core, and synthesises
`lna_ctrl` with Yosys onto sky130_fd_sc_hd, then converts the gate netlist into
`build/logic/lna_ctrl.spice`. CI
(`.ci/run`) builds, runs `make check` and then `signoff run` on each configuration in `signoff/`.
The CI run of commit 70d1c17, in a clean clone with an empty HOME on 8 cores, took 1338 s of
wall time: 364 tests passed, the macro's sign-off ended SIGNOFF OPEN (spec 1070 s, the one
failed row, gain_supply, is in
`signoff/pending`; faults 2 of 2 caught) and the drawn core's SIGNOFF PASS.

The tools are ngspice 45, xschem, Magic, Netgen, KLayout, Yosys with read_slang, Icarus Verilog,
Verilator, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the sky130A PDK under
`$PDK_ROOT`, and Python 3 with numpy, scipy, scikit-rf, matplotlib (for the plots only) and pytest.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols: lna_cg, lna_cs, lna_comb, lna_trim, lna_mirror, lna_bias |
| `spice/` | lna_core and the top cell dunwakelna, hand-written above the leaves |
| `layout/` | the Magic Tcl scripts that draw lna_core and lna_bias |
| `rtl/` | lna_ctrl in SystemVerilog |
| `flow/lna_ctrl/` | the configuration, SDC and timing check of the stock OpenROAD flow for lna_ctrl |
| `benches/` | ngspice testbenches, and in `environment.spice` the fixture around the macro (source, pad, choke, mixer input, drivers) |
| `dunwakelna/` | measurement code (NF, S-parameters, wake-up, IIP3), the model and its block runs, the production trim and the plain decks run at its code, the noise bench without CX1 and CX2, and the logic bench and flow commands |
| `scripts/` | synthesis of lna_ctrl and its conversion to SPICE, the runs of `make sim` and their summary, the records, the layout picture and the datasheet's plots |
| `signoff/` | the sign-off configurations of the macro and of the two drawn blocks, the locked limits and the pending list |
| `doc/` | datasheet and its plots, blocks and ports, sizing note, model note, design review table, design failures, records kept outside CI |
| `tests/` | tests of the measurement code, the model and the trim routine, the logic's self-checking bench and reset test in `tests/ctrl/`, the inputs they use in `tests/cases/`, and the planted faults in `tests/faults/` |
