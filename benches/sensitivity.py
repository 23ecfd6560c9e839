"""bulrail gmT mismatch sensitivity"""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import spicerun  # noqa: E402

# blocks whose Vt mismatch reaches gmT through the loop
LOOP_BLOCKS = ("pairs", "tails", "gm_sense", "dyn_bias", "comparator", "comp_bias", "comp_sum", "ib_ptat")

# 1 mV at a gate, within the linear range (0.1 mV gives the same slope within 2 %)
STEP_MV = 1.0
COMMON_MODE = 0.9

DECK = """* sensitivity: gmT at common mode {cm} V, range 150 uA/V, code 8
{head}
.include "{netlist}"
.include {root}/benches/dut.sp
.param rng=1 trim=8
VCM COMMON 0 {cm}
VHALF HALF 0 0 ac 0.5
BINP INPS 0 V = V(COMMON) + V(HALF)
BINN INNS 0 V = V(COMMON) - V(HALF)
RINP INPS INP 1k
RINN INNS INN 1k
GSERVO 0 SERVO OUT MID 1m
VSERVO SERVO XDUT.GP 0
.options reltol=1e-5 abstol=1e-14 vntol=1e-8 gmin=1e-15
.options noopiter gminfactor=2
.control
set num_threads=1
let gmt_us = 0
ac lin 1 1 1
let gmt_us = 1e6*real(i(v.xdut.vpn1) - i(v.xdut.vpn2) - i(v.xdut.vpp1) + i(v.xdut.vpp2))/real(v(inp) - v(inn))
print gmt_us
.endc
.end
"""


def mismatch_coefficients(head):
    """sw_mm_vth0 of each device kind (V um), from the kit files that the header includes."""
    found = {}
    for path in re.findall(r"^\.include\s+(\S+)", head, re.M):
        if Path(path).is_file():
            text = Path(path).read_text(errors="replace")
            for kind, value in re.findall(r"sw_mm_vth0_sky130_fd_pr__(\w+)\s*=\s*([-+0-9.eE]+)", text):
                found[kind] = float(value)
    if not found:
        raise ValueError("no sw_mm_vth0 in the files that the header includes")
    return found


def devices(netlist):
    """(block, instance, kind, w, l, mult) of every transistor of the loop blocks."""
    found = []
    block = None
    for line in netlist.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            block = fields[1]
        elif fields[0].lower() == ".ends":
            block = None
        elif block in LOOP_BLOCKS and fields[0][0] in "xX":
            kind = re.search(r"sky130_fd_pr__([np]fet_\w+)", line)
            if not kind:
                continue
            size = dict(re.findall(r"\b(w|l|mult)=([-+0-9.eE]+)", line))
            found.append((block, fields[0], kind.group(1), float(size["w"]), float(size["l"]),
                          float(size.get("mult", 1))))
    return found


def perturbed(netlist, block, instance, step_mv):
    """The netlist with step_mv in series with one device's gate."""
    lines = []
    current = None
    done = False
    for line in netlist.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            current = fields[1]
        if not done and current == block and fields and fields[0] == instance:
            gate = fields[2]
            fields[2] = f"{gate}_offset"
            lines += [" ".join(fields), f"VOFFSET {gate}_offset {gate} {step_mv}m"]
            done = True
        else:
            lines.append(line)
    if not done:
        raise ValueError(f"{block}/{instance} not found")
    return "\n".join(lines) + "\n"


def gmt_us(folder, label, netlist_text, head):
    """gmT of one netlist, in uA/V."""
    netlist = folder / f"{label}.cells.spice"
    netlist.write_text(netlist_text)
    deck = DECK.format(cm=COMMON_MODE, head=head, netlist=netlist, root=spicerun.ROOT)
    values = spicerun.run_text(deck, label)
    if "gmt_us" not in values or not values["gmt_us"] > 0:
        raise RuntimeError(f"{label}: no gmT printed")
    return values["gmt_us"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    head = spicerun.header()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    coefficients = mismatch_coefficients(head)

    # nominal, then one gate offset at a time
    nominal = gmt_us(folder, "nominal", netlist, head)
    print(f"gmt_nominal_us = {nominal:.5f}")
    rows = []
    for block, instance, kind, width, length, mult in devices(netlist):
        label = f"{block}_{instance}"
        moved = gmt_us(folder, label, perturbed(netlist, block, instance, STEP_MV), head)
        slope = (moved / nominal - 1) * 100 / STEP_MV
        sigma_mv = coefficients[kind] * 1e3 / math.sqrt(width * length * mult)
        rows.append((abs(slope) * sigma_mv, block, instance, kind, width, length, sigma_mv, slope))

    # each device's share, largest first, and the sum by block
    rows.sort(reverse=True)
    print("block instance kind w l sigma_vt_mv slope_pct_per_mv share_pct")
    for share, block, instance, kind, width, length, sigma_mv, slope in rows:
        print(f"{block} {instance} {kind} {width:g} {length:g} {sigma_mv:.3f} {slope:+.3f} {share:.3f}")
    blocks = {}
    for share, block, *_ in rows:
        blocks[block] = blocks.get(block, 0.0) + share ** 2
    for block, total in sorted(blocks.items(), key=lambda item: -item[1]):
        print(f"sigma_{block}_pct = {math.sqrt(total):.4f}")
    print(f"sigma_pct = {math.sqrt(sum(share ** 2 for share, *_ in rows)):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError) as error:
        sys.exit(f"sensitivity: {error}")
