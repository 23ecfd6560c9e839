"""bulrail main job at typical"""

import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import follower  # noqa: E402
import gmx  # noqa: E402
import spicerun  # noqa: E402
import trim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "bulrail.toml"
KIT_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
VDD = 1.8
TEMP = 27
MARGIN = 0.05
FOLLOWER_CM = ("0.1", "vdd/2", "vdd-0.1")

# ngspice as the sign-off runs it: HSPICE mode reads the kit's nf and w as it does
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def header():
    """The kit's typical section with its includes made absolute, at 27 C and 1.8 V."""
    if not KIT_LIBRARY.is_file():
        raise ValueError(f"{KIT_LIBRARY}: no such file (is PDK_ROOT set?)")
    section = re.search(r"(?ms)^\.lib tt\s*$(.*?)^\.endl tt", KIT_LIBRARY.read_text())
    if not section:
        raise ValueError(f"{KIT_LIBRARY}: no tt section")
    lines = ["* tt"]
    for line in section.group(1).splitlines():
        include = re.match(r"\s*\.include\s+(\S+)", line)
        if include:
            lines.append(f".include {KIT_LIBRARY.parent / include.group(1)}")
        elif line.startswith(".param"):
            lines.append(line)
    lines += [f".temp {TEMP}", f".param vdd={VDD}"]
    return "\n".join(lines) + "\n"


def netlist():
    """The leaf cells as the sign-off simulates them: drawn leaves extracted, the rest schematic."""
    config = tomllib.loads(CONFIG.read_text())
    library = config["library"]
    extracted = {cell["name"]: cell["extracted"] for cell in config.get("cell", []) if "extracted" in cell}
    parts = []
    for cell in library["cells"]:
        path = ROOT / (extracted.get(cell) or library["schematic"].format(cell=cell))
        if not path.is_file():
            raise ValueError(f"{path}: no such file (run make extracted first)")
        parts.append(f"* {cell}, {'extracted' if cell in extracted else 'schematic'}\n{path.read_text()}")
    return "\n".join(parts)


def prepare(folder):
    """Lay out a run at typical in folder (header, cells, ngspice's start-up file); return the header.

    spicerun reads the header, cells and folder from the variables that the sign-off sets for a
    command bench, so they are set here for this process and its simulations.
    """
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header())
    (folder / "cells.spice").write_text(netlist())
    (folder / ".spiceinit").write_text(SPICEINIT)
    os.environ.update(SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                      SIGNOFF_DIR=str(folder), SPICE_USERINIT_DIR=str(folder))
    return spicerun.header()


def gm_figures(head, rng):
    """The gm bench's figures of one range code at code 8."""
    _, folder = spicerun.run("gm.sp", {"rng": rng, "trim": trim.TRIM_CENTRE}, head, f"gm{rng}")
    table = gmx.read_table(folder / "gm.dat")
    (folder / "gm.dat").rename(folder / f"gm{rng}.dat")
    return gmx.figures(table, MARGIN, VDD - MARGIN)


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm sweeps and the follower at typical")
    parser.add_argument("--out", default=str(ROOT / "build" / "typical"), help="run folder")
    arguments = parser.parse_args(argv)

    folder = Path(arguments.out).resolve()
    head = prepare(folder)

    # gm sweeps at every range code, code 8
    rows = ["| range | gmT mean (uA/V) | flatness (%) | overlap (mV) | least output gm (uA/V) | fold loss (%) |",
            "|---|---|---|---|---|---|"]
    for rng, nominal in trim.NOMINAL_US.items():
        found = gm_figures(head, rng)
        rows.append(f"| {nominal:g} uA/V | {found['gmt_mean_us']:.2f} | {found['dev_pct']:.2f} | "
                    f"{found['overlap_mv']:.0f} | {found['gout_min_us']:.2f} | {found['loss_pct']:.2f} |")

    # the trim, then the follower at the locked common modes and every range code
    measured, code = trim.trim(head)
    rows += ["", f"Trim: gmT reads {measured:.2f} uA/V at range 150 uA/V and code 8, so the trim picks code {code}.",
             "",
             "| range | common mode | UGF (MHz) | phase margin (deg) |", "|---|---|---|---|"]
    for rng, nominal in trim.NOMINAL_US.items():
        for cm in FOLLOWER_CM:
            ugf, pm = follower.loop(head, rng, code, cm, f"follower{rng}_{cm.replace('/', 'over')}")
            rows.append(f"| {nominal:g} uA/V | {cm} | {ugf:.3f} | {pm:.1f} |")

    # print the table and keep it beside the runs
    table = (f"bulrail at typical (tt, {TEMP} C, {VDD} V), drawn leaves extracted; figures only, "
             "`make test` signs them off\n\n" + "\n".join(rows) + "\n")
    (folder / "table.md").write_text(table)
    print(table, end="")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        sys.exit(f"typical: {error}")
