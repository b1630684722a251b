# dunwakelna

dunwakelna is a SKY130 hard macro for a duty-cycled sub-GHz radio SoC: a wideband noise-cancelling
LNA for 0.3 to 1.0 GHz with a single-ended input and a differential output. A common-gate input
device sets the match, a common-source stage on the same input senses the signal without the
common-gate noise, and an asymmetric, capacitively cross-coupled combiner sums the two paths so
that the channel noise of the common-gate device leaves as a common-mode term. The common-source
stage reuses its current in a pfet on top of the nfet, so both transconductances count. A
constant-gm bias on res_high_po sets every current, a 4-bit trim DAC on the combiner tails sets
the gain, and the macro wakes from power-down in well under a microsecond.

```
          Rs 50R     pad 0.5 pF                        +------------------ lna_core ------------------+
  Vs --/\/\/--+--------+------ RFIN --+--> lna_cg   M1 common gate + MC1, RL1 ------------ X ---+    |
              |        |              |                                                         |    |
            choke    (outside)        +--> lna_cs   CIN2/M2 nfet, CIN2P/M2P pfet, RL2 ------ Y ---+    |
            26 nH                                                                               |    |
                                           lna_comb  M3 (gate from X), M4 (gate from Y)          |--> OUTP, OUTN
                                                     CX2: Y to source of M3                     |    (mixer input)
                                                     CX1: X to source of M4                     |    |
                                                     RS3, RS4 to bypassed tails T3, T4          |    |
                                           lna_trim  base + binary sinks on T3, T4 -------------+    |
                                           lna_mirror replicas of M1, M2 and M2P, VCAS, IREF line    |
                                                     +-----------------------------------------------+
  lna_bias   beta multiplier, level-sensitive start-up, bias-valid sense, fast-charge one-shot
  lna_ctrl   en = !pd, en_b = pd, tr = trim & en, fc = en & !fc_done (kit standard cells)
```

## Results

Every figure below is from `signoff run signoff/dunwakelna.toml`, the run that `.ci/run` makes.
The core is the extracted layout of lna_core (capacitance only), and lna_bias and the logic are
simulated from their schematic netlists. signoff calls these rows "met on the schematic" because
lna_bias has no layout. Gain and NF are judged at the code that the production trim picks for each
corner. The last column is the same row on the blocks' netlists (`signoff sim ... --schematic`,
no wire loads) at the corner where the extracted figure is worst.

| Row | Limit | tt | ss_cold | ff_hot | ss_hot | ff_cold | schematic, worst corner |
|---|---|---|---|---|---|---|---|
| Gain after wake-up, 0.9 GHz (function) | at least 10 dB | 11.85 | 11.32 | 11.95 | 12.49 | 12.05 | 12.00 (ss_cold) |
| Gain, 0.3 to 1.0 GHz, trimmed | at least 10 dB | 11.57 | 10.25 | 12.17 | 11.53 | 12.34 | 10.53 (ss_cold) |
| NF, 0.4 to 1.0 GHz, trimmed | at most 4.5 dB | 3.60 | 3.55 | 3.99 | 4.38 | 3.10 | 4.18 (ss_hot) |
| S11, 0.3 to 1.0 GHz, code 8 | at most -8 dB | -9.43 | -8.67 | -9.67 | -9.05 | -9.78 | -8.93 (ss_cold) |
| Wake-up from PD falling | at most 1000 ns | 197 | 439 | 212 | 496 | 223 | 481 (ss_hot) |
| Supply current, PD high | at most 5 uA | 0.003 | 0.001 | 0.108 | 0.008 | 0.002 | 0.106 (ff_hot) |
| Mid-band gain after trim | 11 to 13 dB | 12.39 | 11.35 | 12.83 | 12.58 | 12.88 | 11.19 (ss_cold), 12.89 (ff_cold) |
| Supply power, code 8 | at most 20 mW at tt | 17.79 | 9.71 | 32.38 | 14.34 | 21.66 | 17.77 (tt) |
| Rollett K, 10 MHz to 6 GHz, code 8 | at least 1 | 62 | 76 | 53 | 68 | 52 | 33 (ff_cold) |
| Bias current after every start-up case | at least 1 uA | 40.4 | 27.3 | 59.2 | 38.7 | 41.2 | 27.3 (ss_cold) |
| Mid-band gain at code 8, untrimmed | reported | 12.39 | 11.96 | 12.44 | 13.10 | 12.47 | |
| NF at code 8 with CX1 and CX2 | reported | 3.60 | 3.41 | 3.97 | 4.27 | 3.04 | |
| NF at code 8 without CX1 and CX2 | reported | 10.12 | 9.98 | 9.95 | 11.60 | 7.57 | |

Supply power is limited at tt only, and the other corners are given for the SoC's budget. The
fixed-seed mismatch run of 30 samples at tt, each trimmed, gives NF of 3.49 to 3.75 dB and gain
of at least 11.43 dB over 0.3 to 1.0 GHz. With fast devices at 85 C and 1.62 V, a crossing that
the corners leave out, the gain at code 15 is 11.34 dB (row headroom_gain) and the trimmed NF is
4.14 dB (row nf_low_supply_hot). At 27 C and 1.8 V the trim reaches 12.62 dB at code 15 with
fast silicon and 10.19 dB at code 0 with slow silicon (rows trim_reach_high and trim_reach_low).

Every binding row is met at the five corners. The margins are thinner than we aimed for: NF
4.38 dB at ss_hot against an aim of 4.2 dB, gain_min 10.25 dB at ss_cold against 10.5 dB, and a
trimmed gain of 11.35 to 12.88 dB against 12 plus or minus 0.7 dB. The gain at a fixed code still
follows the supply by about 0.45 dB for 10% (doc/design_review.rst, row 17). The row
model_agreement, the logic rows and the stretch rows for NF (3.5 dB), power (10 mW) and IIP3 are
not met or not built yet, and stand in `signoff/pending` with their reasons.

`make records` reruns the trim ends at the five corners, every bench at the twelve crossings
that no corner holds (doc/records/crossings.toml), and the mismatch rows at ss_hot, into
`doc/records/`. In the last records every binding row holds at the crossings except the gain
after trim at 85 C and 1.98 V, which reaches 13.28 dB with slow devices and high resistors and
capacitors (row gain_trimmed_high_supply_hot, pending) and about 13.07 dB with the passives
crossed. At ss_hot one mismatch sample of 30 reads NF 4.51 dB against 4.5 dB. These stand in
`signoff/pending` too. The code-0 and code-15 ends keep S11 at -8.28 dB or better and K above 36.

The layout of lna_core is drawn by `layout/lna_core.tcl` with the kit's Magic device generators,
968 by 258 um. `signoff run signoff/lna_core.toml` checks its DRC in KLayout and Magic, its LVS
against the blocks' netlists, a gain row on the extracted core at the five corners, and two
planted faults. doc/lna_core_layout.png is generated from the built GDS by
scripts/layout_png.py (`make layout-png`).

## Sign-off

The project needs the `signoff` command, which judges every row of the specification from the
benches here. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. While items
stand in `signoff/pending` the verdict is at best `SIGNOFF OPEN`.

## Use

Two commands do all the set-up and work, `make sim` and `make check`. Each installs the Python
packages and builds the netlists first.

| Command | What it does |
|---|---|
| `make sim` | the whole LNA on transistors at tt, every bench of `signoff/dunwakelna.toml`, printing its figures |
| `make check` | the tests of the measurement code (`python3 -m pytest -q tests`) |
| `make records` | the runs kept outside CI (trim ends, crossings, mismatch at ss_hot), written to `doc/records/` |
| `make layout` | lna_core drawn in Magic into `build/layout/`, and its LVS netlist into `build/lvs/` |
| `make deps` | the Python packages in `requirements.txt`, installed with pip (run by the three above) |

`make all` netlists the xschem leaves into `build/xschem/`, draws lna_core, and synthesises
`lna_ctrl` with Yosys onto sky130_fd_sc_hd, then converts the gate netlist into
`build/logic/lna_ctrl.spice`. CI
(`.ci/run`) builds, runs `make check` and then `signoff run` on each configuration in `signoff/`.
The whole of `.ci/run` took 419 s of wall time on 8 cores, in a clean clone with an empty HOME.

The tools are ngspice 45, xschem, Magic, Netgen, KLayout, Yosys with read_slang, the sky130A PDK
under `$PDK_ROOT`, and Python 3 with numpy, scikit-rf and pytest.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols: lna_cg, lna_cs, lna_comb, lna_trim, lna_mirror, lna_bias |
| `spice/` | lna_core and the top cell dunwakelna, hand-written above the leaves |
| `layout/` | the Magic Tcl script that draws lna_core |
| `rtl/` | lna_ctrl in SystemVerilog |
| `benches/` | ngspice testbenches, and in `environment.spice` the fixture around the macro (source, pad, choke, mixer input, drivers) |
| `dunwakelna/` | measurement code (NF, S-parameters, wake-up), the trim search and the noise bench without CX1 and CX2 |
| `scripts/` | synthesis of lna_ctrl and its conversion to SPICE, the records, the layout picture |
| `signoff/` | the sign-off configurations of the macro and of the drawn core, the locked limits and the pending list |
| `doc/` | blocks and ports, sizing note, design review table, design failures, records kept outside CI |
| `tests/` | tests of the measurement code, with the decks they run in `tests/cases/`, and the planted faults in `tests/faults/` |
