# ----------------------------------------------------------------------------
# bench_support.py   shared paths and runs of the bench tests
# ----------------------------------------------------------------------------

import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "bench"
NETLIST_SCRIPT = ROOT / "design" / "readout_amp" / "netlist.sh"
NETLIST        = ROOT / "build" / "readout_amp" / "readout_amp.spice"
CONNECTIVITY   = CASES / "readout_amp_connectivity.txt"
TOP            = "readout_amp"

# Stress stand-in at rest: every VCE under the limit, XQ4 set in no run and
# both MOS gates inside the rating
STRESS_STANDIN = {"vce_first": 1.41, "vce_last": 1.41, "vce_powerup": 1.41, "powerup_block": 1.0,
                  "vgs_nmos": 0.6, "vgs_pmos": 0.8}

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from lynkor import ngspice  # noqa: E402


def load_measure():
    """bench/measure.py as a module."""
    spec = importlib.util.spec_from_file_location("measure", BENCH / "measure.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_bench(name, netlist, folder, params=None, figures=()):
    """A bench deck on a stand-in netlist at 2 V and 27 C, with its post step where it has one."""
    post = f"{sys.executable} bench/measure.py {name}" if name in ("ac", "stress", "step", "startup") else None
    deck = ngspice.compose(BENCH / f"{name}.sp", netlist, vdd=2.0, temp=27, params=params)
    return ngspice.run(deck, folder, figures, post=post, timeout=300)


def copy_bench(name, text, folder):
    """A changed copy of a bench deck, with the files that it includes beside it."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    for line in text.splitlines():
        match = ngspice.INCLUDE_LINE.match(line)
        if match and (BENCH / match[1]).is_file():
            shutil.copyfile(BENCH / match[1], Path(folder) / match[1])
    return path


def run_measure(kind, folder):
    """measure.py as the post step runs it, as (exit code, stdout, stderr)."""
    done = subprocess.run([sys.executable, str(BENCH / "measure.py"), kind, str(folder)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout, done.stderr


def netlist_schematic(output):
    """The committed schematics, netlisted by the design's own script into output."""
    done = subprocess.run(["bash", str(NETLIST_SCRIPT), str(output)], capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    return output


def connectivity(text):
    """{cell: (ports, [(instance, nets, model)])} from rows 'cell instance model net ...'."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) < 3 or words[0].startswith("#"):
            continue
        ports, instances = found.setdefault(words[0], ([], []))
        if words[1] == ".ports":
            ports.extend(words[3:])
        else:
            instances.append((words[1], words[3:], words[2]))
    return found


# ----------------------------------------------------------------------------
# Block netlist
# ----------------------------------------------------------------------------

def cards(text):
    """Lines of a SPICE netlist with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = re.sub(r"\s(\$|;).*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def words_before_parameters(card):
    words = []
    for word in card.split():
        if "=" in word or word.lower() == "params:":
            break
        words.append(word.lower())
    return words


def subcircuits(text):
    """{name: (ports, [(instance, nodes, model)])} of every .subckt, in lower case."""
    found, current = {}, None
    for card in cards(text):
        words = words_before_parameters(card)
        if words[0] == ".subckt":
            current = found[words[1]] = (words[2:], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            current[1].append((words[0], words[1:-1], words[-1]))
    return found


def flatten(library, top=TOP):
    """{instance path: (model, nets)} of every device under the top cell, nets named from the top."""
    devices = {}
    if top not in library:
        raise AssertionError(f"the block's description has no cell {top}")

    def visit(name, path, nets):
        ports, instances = library[name]
        for instance, nodes, model in instances:
            where = tuple(nets.get(node, f"{path}.{node}" if path else node) for node in nodes)
            full = f"{path}.{instance}" if path else instance
            if model in library:
                visit(model, full, dict(zip(library[model][0], where)))
            else:
                devices[full] = (model, where)

    visit(top, "", {port: port for port in library[top][0]})
    return devices


def block_devices():
    """Every device of readout_amp, from the built netlist or else from the connectivity table."""
    if NETLIST.is_file():
        return flatten(subcircuits(NETLIST.read_text()))
    if CONNECTIVITY.is_file():
        return flatten(connectivity(CONNECTIVITY.read_text().lower()))
    pytest.fail(f"neither {NETLIST.relative_to(ROOT)} nor {CONNECTIVITY.relative_to(ROOT)} exists")
