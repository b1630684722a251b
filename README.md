# dunwakelna

dunwakelna is a SKY130 hard macro for a duty-cycled sub-GHz radio SoC: a wideband noise-cancelling
LNA for 0.3 to 1.0 GHz with a single-ended input and a differential output. A common-gate input
device sets the match, a common-source device on the same input senses the signal without the
common-gate noise, and an asymmetric, capacitively cross-coupled combiner sums the two paths so
that the channel noise of the common-gate device leaves as a common-mode term. A constant-gm bias
on res_high_po sets every current, a 4-bit trim DAC on the combiner tails sets the gain, and the
macro wakes from power-down in well under a microsecond.

```
          Rs 50R     pad 0.5 pF                        +------------------ lna_core ------------------+
  Vs --/\/\/--+--------+------ RFIN --+--> lna_cg   M1 common gate + MC1, RL1 ------------ X ---+    |
              |        |              |                                                         |    |
            choke    (outside)        +--> lna_cs   CIN2, M2 common source, RL2 ----------- Y ---+    |
            38 nH                                                                               |    |
                                           lna_comb  M3 (gate from X), M4 (gate from Y)          |--> OUTP, OUTN
                                                     CX2: Y to source of M3                     |    (mixer input)
                                                     CX1: X to source of M4                     |    |
                                                     RS3, RS4 to bypassed tails T3, T4          |    |
                                           lna_trim  7 base units + binary units on T3, T4 -----+    |
                                           lna_mirror replicas of M1 and M2, VCAS, tail gate line    |
                                                     +-----------------------------------------------+
  lna_bias   beta multiplier, level-sensitive start-up, bias-valid sense, fast-charge one-shot
  lna_ctrl   en = !pd, en_b = pd, tr = trim & en, fc = en & !fc_done (kit standard cells)
```

## Results

Every figure below is from `signoff run signoff/dunwakelna.toml`, the run that `.ci/run` makes, on
the schematic netlists with estimated wire loads. Nothing is extracted from a layout yet. Gain and
NF are judged at the code that the production trim picks for each corner.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Gain after wake-up, 0.9 GHz (function) | at least 10 dB | 11.94 | 11.78 | 11.69 |
| Gain, 0.3 to 1.0 GHz, trimmed | at least 10 dB | 11.51 | 10.07 | 11.76 |
| NF, 0.4 to 1.0 GHz, trimmed | at most 4.5 dB | 4.02 | 4.00 | 4.21 |
| S11, 0.3 to 1.0 GHz, code 8 | at most -8 dB | -10.7 | -9.7 | -11.2 |
| Wake-up from PD falling | at most 1000 ns | 162 | 411 | 98 |
| Supply current, PD high | at most 5 uA | 0.004 | 0.001 | 0.108 |
| Mid-band gain after trim | 11 to 13 dB | 12.33 | 11.24 | 12.40 |
| Supply power | at most 20 mW | 18.6 | | |
| Rollett K, 10 MHz to 6 GHz, code 8 | at least 1 | 66 | 83 | 54 |
| Bias current after every start-up case | at least 1 uA | 40.4 | 27.3 | 59.3 |
| Mid-band gain at code 8, untrimmed | reported | 12.50 | 12.47 | 12.15 |
| NF at code 8 with CX1 and CX2 | reported | 3.98 | 3.65 | 4.26 |
| NF at code 8 without CX1 and CX2 | reported | 9.30 | 9.13 | 9.25 |

The fixed-seed mismatch run of 30 samples at tt, each trimmed, gives NF of 3.94 to 4.16 dB and
gain of at least 11.34 dB over 0.3 to 1.0 GHz. With fast devices at 85 C and 1.62 V, a crossing
that the corners leave out, the gain at code 15 is 11.4 dB (row headroom_gain) and the trimmed NF
is 4.59 dB, above its limit (row nf_low_supply_hot). The row model_agreement, the logic rows and
the stretch rows for NF (3.5 dB), power (10 mW) and IIP3 are not met or not built yet. All of
these stand in `signoff/pending` with their reasons. `make records` reruns the trim ends and the
crossings outside CI into `doc/records/`.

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
| `make records` | the runs kept outside CI (trim ends, crossings), written to `doc/records/` |
| `make deps` | the Python packages in `requirements.txt`, installed with pip (run by the three above) |

`make all` netlists the xschem leaves into `build/xschem/` and synthesises `lna_ctrl` with Yosys
onto sky130_fd_sc_hd, then converts the gate netlist into `build/logic/lna_ctrl.spice`. CI
(`.ci/run`) builds, runs `make check` and then `signoff run` on each configuration in `signoff/`.
The whole of `.ci/run` took 106 s of wall time on 8 cores.

The tools are ngspice 45, xschem, Yosys with read_slang, the sky130A PDK under `$PDK_ROOT`, and
Python 3 with numpy, scikit-rf and pytest.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols: lna_cg, lna_cs, lna_comb, lna_trim, lna_mirror, lna_bias |
| `spice/` | lna_core and the top cell dunwakelna, hand-written above the leaves |
| `rtl/` | lna_ctrl in SystemVerilog |
| `benches/` | ngspice testbenches, and in `environment.spice` the fixture around the macro (source, pad, choke, mixer input, drivers) |
| `dunwakelna/` | measurement code (NF, S-parameters, wake-up) and the trim search |
| `scripts/` | synthesis of lna_ctrl and its conversion to SPICE |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | blocks and ports, sizing note, design review table, design failures, records kept outside CI |
| `tests/` | tests of the measurement code, with the decks they run in `tests/cases/` |
