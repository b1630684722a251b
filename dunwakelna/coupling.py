import os
from pathlib import Path

from dunwakelna import blocks
from dunwakelna.data import MeasurementError, run
from dunwakelna.noise import max_noise_figure
from dunwakelna.deck import simulate

# The coupling capacitors by the nets that they join: inside lna_comb in the blocks' netlists,
# and as Magic names the same nets in the flat extraction of lna_core. The extraction also
# holds the fringe between the two plates' metals as a wiring capacitor on the same nets, and
# it goes with the MIM units.
COUPLING = {
    "CX1": ({"s4", "x"}, {"xcomb_s4", "x"}),
    "CX2": ({"s3", "y"}, {"xcomb_s3", "y"}),
}
MIM = "sky130_fd_pr__cap_mim_m3_1"

NOISE = """
.param code={code}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
noise v(outp,outn) v.xfix.vs lin 61 0.4g 1.0g
setplot noise1
wrdata {data} onoise_spectrum inoise_spectrum
.endc
"""


def without_coupling(text):
    """The netlist with every MIM unit of CX1 and CX2 taken out, and how many of each went.

    Wiring capacitors between the same two nets of the flat extraction go too, and are not
    counted as units.
    """
    removed = {name: 0 for name in COUPLING}
    kept = []
    for subckt, line, words in blocks.in_subcircuits(text):
        if len(words) >= 4 and words[0][0] in "xX" and words[3] == MIM:
            nets = {words[1].lower(), words[2].lower()}
            hit = [name for name, (schematic, extracted) in COUPLING.items()
                   if (subckt == "lna_comb" and nets == schematic) or (subckt == "lna_core" and nets == extracted)]
            if hit:
                removed[hit[0]] += 1
                continue
        if len(words) == 4 and words[0][0] in "cC" and subckt == "lna_core":
            nets = {words[1].lower(), words[2].lower()}
            if any(nets == extracted for _, extracted in COUPLING.values()):
                continue
        kept.append(line)
    missing = [name for name, count in removed.items() if count == 0]
    if missing:
        raise MeasurementError(f"no MIM of {', '.join(missing)} found in the netlist")
    return "\n".join(kept) + "\n", removed


def main(argv=None):
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    code = int(float(os.environ.get("SIGNOFF_CODE", "8")))

    opened, removed = without_coupling(netlist.read_text())
    (folder / "netlist_nocc.spice").write_text(opened)

    simulate(folder, "noise_cc", NOISE.format(code=code, data="noise_cc.dat"))
    simulate(folder, "noise_nocc", NOISE.format(code=code, data="noise_nocc.dat"), netlist=folder / "netlist_nocc.spice")

    print(f"cx1_units_opened = {removed['CX1']}")
    print(f"cx2_units_opened = {removed['CX2']}")
    print(f"nf_cc_max_db = {max_noise_figure(folder / 'noise_cc.dat', temp, 50.0, 0.4e9, 1.0e9):.4f}")
    print(f"nf_nocc_max_db = {max_noise_figure(folder / 'noise_nocc.dat', temp, 50.0, 0.4e9, 1.0e9):.4f}")


if __name__ == "__main__":
    run(main)
