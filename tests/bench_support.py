# ----------------------------------------------------------------------------
# bench_support.py   shared paths and runs of the bench tests
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "bench"
NETLIST_SCRIPT = ROOT / "design" / "readout_amp" / "netlist.sh"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from lynkor import ngspice  # noqa: E402


def run_bench(name, netlist, folder, params=None, figures=()):
    """A bench deck on a stand-in netlist at 2 V and 27 C, with its post step where it has one."""
    post = f"{sys.executable} bench/measure.py {name}" if name in ("ac", "stress", "step", "startup") else None
    deck = ngspice.compose(BENCH / f"{name}.sp", netlist, vdd=2.0, temp=27, params=params)
    return ngspice.run(deck, folder, figures, post=post, timeout=300)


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
