"""bulrail command-bench runner"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
INCLUDE = re.compile(r"(?im)^\.include\s+\"?(?:\$ROOT|" + re.escape(str(ROOT)) + r")/((?:benches|cells)/[^\"\s]+)\"?\s*$")
COSIM = re.compile(r'sim_args=\["\$ROOT/([^"]+)"\]')
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                     r"no such vector|Undefined parameter|Unable to open|measure .* failed", re.M)


def header(temp=None, vdd=None):
    """The sign-off header of this run, with temperature and supply replaced where given."""
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    if temp is not None:
        text = re.sub(r"(?m)^\.temp .*$", f".temp {temp}", text)
    if vdd is not None:
        text = re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={vdd}", text)
    return text


def deck(name, params, head):
    """A bench deck with the run's header and cells, and its parameters overridden at the end."""
    body = (ROOT / "benches" / name).read_text().replace("$ROOT", str(ROOT))
    title, _, rest = body.partition("\n")
    end = rest.rindex(".end")
    lines = [title, head, f'.include "{os.environ["SIGNOFF_NETLIST"]}"', rest[:end]]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n.end\n"


def cosim_deck(name, params, head):
    """A bench deck whose circuit holds the decoder's d_cosim, laid out as signoff lays out a plain deck: the
    project's includes inlined, and each compiled file that sim_args names linked into the run folder, since
    ngspice reads sim_args lower-cased and leaves $ROOT in it unexpanded."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    def inlined(text, depth=0):
        if depth > 8:
            raise ValueError(f"{name}: includes nested deeper than 8")
        return INCLUDE.sub(lambda found: inlined((ROOT / found.group(1)).read_text(), depth + 1), text)

    def linked(found):
        target = ROOT / found.group(1)
        if not target.is_file():
            raise ValueError(f"{target}: no such file (run make rtl first)")
        link = folder / f"cosim_{target.name.lower()}"
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(target)
        return f'sim_args=["./{link.name}"]'

    text = deck(name, params, head)
    title, _, rest = text.partition("\n")
    return f"{title}\n{COSIM.sub(linked, inlined(rest))}"


def run(name, params, head, label):
    """Run one bench deck in the run folder; return its printed values and the folder."""
    return run_text(deck(name, params, head), label), Path(os.environ.get("SIGNOFF_DIR", "."))


def run_text(text, label):
    """Run a deck's text in the run folder; return its printed values, the last of a repeated name. Any
    ngspice error raises."""
    return dict(run_printed(text, label))


def run_printed(text, label):
    """Run a deck's text in the run folder; return its printed (name, value) pairs in order. Any ngspice
    error raises."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / f"{label}.sp"
    path.write_text(text)
    print(f"running {label}", flush=True)
    environment = dict(os.environ, ROOT=str(ROOT))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, env=environment)
    log = done.stdout + done.stderr
    (folder / f"{label}.log").write_text(log)
    if done.returncode != 0 or FAILURE.search(log):
        found = FAILURE.search(log)
        raise RuntimeError(f"{label}: ngspice failed ({found.group(0) if found else 'exit ' + str(done.returncode)}); see {folder / label}.log")
    printed = []
    for line in log.splitlines():
        match = VALUE.match(line)
        if match:
            printed.append((match.group(1).lower(), float(match.group(2))))
    return printed


def per_code(name, params, head, label, names, codes, table=None):
    """A bench deck's analyses once for each range code in one ngspice run, after alterparam and reset, so
    the kit's models are read once. Returns {code: {name: value}} from the values printed in order; each of
    names must be printed once a code.

    Where the deck writes table with wrdata, each code's table is kept as LABEL{code}.dat in the run folder.
    """
    text = deck(name, params, head)
    if ".control\n" not in text or ".endc" not in text:
        raise ValueError(f"{name}: no control section")
    if table is not None and f"wrdata {table}" not in text:
        raise ValueError(f"{name}: no table {table} written")
    start, end = text.index(".control\n") + len(".control\n"), text.index(".endc")
    body = text[start:end]
    blocks = [f"alterparam rng={code}\nreset\n" + (body if table is None else
                                                     body.replace(f"wrdata {table}", f"wrdata {label}{code}.dat"))
              for code in codes]
    printed = run_printed(text[:start] + "".join(blocks) + text[end:], label)

    # one value of each name a code, in order
    found = {code: {} for code in codes}
    for key in names:
        values = [value for printed_name, value in printed if printed_name == key]
        if len(values) != len(codes):
            raise RuntimeError(f"{label}: {len(values)} values of {key} printed, {len(codes)} expected")
        for code, value in zip(codes, values):
            found[code][key] = value
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    missing = [code for code in codes if table is not None and not (folder / f"{label}{code}.dat").is_file()]
    if missing:
        raise RuntimeError(f"{label}: no table {label}{missing[0]}.dat written")
    return found
