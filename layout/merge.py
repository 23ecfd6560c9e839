"""bulrail extracted views with merged fingers"""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
NUMBER = re.compile(r"^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpf])?$", re.I)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, None: 1.0}


def logical_lines(text):
    """Lines with '+' continuations joined; comments dropped."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.strip())
    return lines


def split_instance(fields):
    """(nets, model, {param: value}) of an X line."""
    params = OrderedDict()
    positional = []
    for field in fields[1:]:
        if "=" in field:
            key, value = field.split("=", 1)
            params[key.lower()] = value
        else:
            positional.append(field)
    return positional[:-1], positional[-1], params


def number(value, where):
    """A SPICE number, with its scale suffix (Magic writes ps=2.70336k)."""
    match = NUMBER.match(value)
    if not match:
        raise ValueError(f"{where}: parameter value {value!r} is not a number")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[suffix]


def merge(text, name):
    """The merged netlist and a summary line.

    Magic writes every finger and dummy as a transistor of its own, which doubled the amplifier's
    simulation time. A finger joins a device when model, l, gate, body, per-finger w and the two
    diffusion nets agree (drain and source in either order), so dummies join dummies. A device whose
    terminals are all one net is dropped: nothing of it reaches a node. A dummy whose body is another
    net is kept, since Magic writes most of a shared diffusion's area on it. Every capacitance is
    kept, parallel ones summed.
    """
    lines = logical_lines(text)
    header = [line for line in lines if line.lower().startswith(".subckt")]
    if len(header) != 1 or not lines[-1].lower().startswith(".ends"):
        raise ValueError(f"{name}: expected one flat .subckt ... .ends")
    devices = OrderedDict()
    others = []
    caps = OrderedDict()
    dropped_mos = dropped_res = 0
    for line in lines:
        fields = line.split()
        head = fields[0].lower()
        if head in (".subckt", ".ends"):
            continue
        if head.startswith("x"):
            nets, model, params = split_instance(fields)
            where = f"{name}: {fields[0]}"
            if MOS.match(model):
                if len(nets) != 4:
                    raise ValueError(f"{where}: a transistor with {len(nets)} nets")
                drain, gate, source, body = nets
                if drain == gate == source == body:
                    dropped_mos += 1
                    continue
                nf = number(params.get("nf", "1"), where)
                width = number(params["w"], where)
                length = number(params["l"], where)
                finger = width / nf
                key = (model, length, gate, body, round(finger, 6), frozenset((drain, source)))
                if key not in devices:
                    devices[key] = {"nets": [drain, gate, source, body], "model": model, "w": 0.0,
                                    "l": length, "nf": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
                device = devices[key]
                swapped = drain != device["nets"][0]
                device["w"] += width
                device["nf"] += nf
                for mine, theirs in (("ad", "as"), ("pd", "ps")):
                    first, second = (theirs, mine) if swapped else (mine, theirs)
                    device[mine] += number(params.get(first, "0"), where)
                    device[theirs] += number(params.get(second, "0"), where)
                continue
            if len(set(nets)) == 1:
                dropped_res += 1
                continue
            others.append(line)
            continue
        if head.startswith("c"):
            if len(fields) < 4:
                raise ValueError(f"{name}: capacitor line {line!r} is short")
            pair = tuple(sorted(fields[1:3]))
            if pair[0] == pair[1]:
                continue
            caps[pair] = caps.get(pair, 0.0) + number(fields[3], f"{name}: {fields[0]}")
            continue
        raise ValueError(f"{name}: line {line!r} is neither a device nor a capacitor")

    out = [f"* {name}: Magic's extraction with its fingers merged and its shorted dummies dropped,",
           "* written by layout/merge.py (generated, never committed)",
           f"* {len(devices)} transistors from {sum(int(d['nf']) for d in devices.values())} fingers, "
           f"{dropped_mos} dummy transistors and {dropped_res} dummy resistors dropped, "
           f"{len(caps)} capacitances, {sum(caps.values()) * 1e15:.1f} fF in all",
           header[0]]
    for index, device in enumerate(devices.values()):
        drain, gate, source, body = device["nets"]
        out.append(f"X{index} {drain} {gate} {source} {body} {device['model']} w={device['w']:.6g} "
                   f"l={device['l']:.6g} nf={int(round(device['nf']))} ad={device['ad']:.6g} "
                   f"as={device['as']:.6g} pd={device['pd']:.6g} ps={device['ps']:.6g}")
    out += others
    for index, ((first, second), value) in enumerate(caps.items()):
        out.append(f"Cw{index} {first} {second} {value:.6g}")
    out.append(".ends")
    summary = (f"{name}: {len(devices)} transistors, {len(others)} other devices, {len(caps)} capacitances "
               f"({dropped_mos} dummy transistors, {dropped_res} dummy resistors dropped)")
    return "\n".join(out) + "\n", summary


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="Magic's extracted netlist (signoff extract)")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()
    try:
        text, summary = merge(args.netlist.read_text(), args.netlist.stem)
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"merge: {error}")
    args.out.write_text(text)
    print(summary)


if __name__ == "__main__":
    main()
