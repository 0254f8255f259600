# ----------------------------------------------------------------------------
# ngspice.py   run ngspice decks on the SG13G2 models
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

KIT           = "ihp-sg13g2"
PDK_ROOT      = "/opt/pdk"
PROJECT_ROOT  = Path(__file__).resolve().parent.parent
DECK_NAME     = "deck.sp"
LOG_NAME      = "run.log"
POST_LOG_NAME = "post.log"

# ----------------------------------------------------------------------------
# Log reading
# ----------------------------------------------------------------------------

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")

ERROR_LINES = [
    re.compile(r"^\s*(error|fatal)\b(?!\s*=)", re.I),
    re.compile(r"\berror:", re.I),
    re.compile(r"\bmeas\w*\b.*\bfailed\b", re.I),
    re.compile(r"no such vector", re.I),
    re.compile(r"could not find a valid modelname", re.I),
    re.compile(r"\bnot found\b", re.I),
    re.compile(r"is not available or has zero length", re.I),
    re.compile(r"timestep too small", re.I),
    re.compile(r"simulation\(s\) aborted", re.I),
    re.compile(r"unable to open", re.I),
]


class SimulationError(RuntimeError):
    pass


def error_lines(text):
    return [line.strip() for line in text.splitlines() if any(pattern.search(line) for pattern in ERROR_LINES)]


def figures_of(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match[1].lower()] = float(match[2])
        except ValueError:
            continue
    return figures


# ----------------------------------------------------------------------------
# Deck composition
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Corner:
    mos: str = "mos_tt"
    res: str = "res_typ"
    cap: str = "cap_typ"
    hbt: str = "hbt_typ"


TYPICAL = Corner()


def model_lines(corner=TYPICAL):
    return [
        f".lib cornerMOShv.lib {corner.mos}",
        f".lib cornerMOSlv.lib {corner.mos}",
        f".lib cornerHBT.lib {corner.hbt}",
        f".lib cornerRES.lib {corner.res}",
        f".lib cornerCAP.lib {corner.cap}",
    ]


INCLUDE_LINE = re.compile(r"""^\s*\.inc\w*\s+['"]?([^'"\s]+)""", re.I)


def included(lines, folder, parents=()):
    """Lines with every .include of a file in folder read in, as sign-off reads a deck."""
    found = []
    for line in lines:
        match = INCLUDE_LINE.match(line)
        path = (Path(folder) / match[1]).resolve() if match else None
        if path is None or not path.is_file():
            found.append(line)
            continue
        if path in parents:
            raise SimulationError(f"{path} includes itself through {' and '.join(map(str, parents))}")
        found += included(path.read_text().splitlines(), path.parent, (*parents, path))
    return found


def compose(bench, netlist, vdd=2.0, temp=27.0, corner=TYPICAL, params=None):
    """A stand-alone deck: models, vdd, temperature, the cell netlist, then the bench body."""
    bench = Path(bench).resolve()
    title, *body = bench.read_text().splitlines()
    lines = [title, *model_lines(corner), f".param vdd={vdd:g}"]
    lines += [f".param {name}={value}" for name, value in (params or {}).items()]
    lines += [f".temp {temp:g}", f'.include "{Path(netlist).resolve()}"']
    lines += included(body, bench.parent, (bench,))
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------------

def child_environment(folder=None, pdk_root=PDK_ROOT):
    environment = dict(os.environ)
    environment.pop("SPICE_USERINIT_DIR", None)
    environment.update(PDK=KIT, PDK_ROOT=str(pdk_root), OMP_NUM_THREADS="1")
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return environment


def prepare(folder, pdk_root=PDK_ROOT):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit_init = Path(pdk_root, KIT, "libs.tech/ngspice/.spiceinit")
    if not kit_init.is_file():
        raise SimulationError(f"the kit's start-up file {kit_init} is missing")
    shutil.copyfile(kit_init, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as init:
        init.write("\nset num_threads=1\n")
    return folder


def execute(argv, folder, log, environment, timeout, cwd=None):
    # The whole process group is killed on a time-out, so no ngspice outlives the run.
    with open(log, "wb") as stream:
        process = subprocess.Popen(argv, cwd=cwd or folder, env=environment, stdin=subprocess.DEVNULL,
                                   stdout=stream, stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = process.wait(timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise SimulationError(f"{argv[0]} timed out after {timeout:g} s; see {log}") from None
    return code, Path(log).read_text(errors="replace")


def run(deck, folder, figures=(), post=None, timeout=900.0, pdk_root=PDK_ROOT, root=PROJECT_ROOT):
    """Run one deck in its own folder and return {figure: value} from its 'name = value' lines."""
    folder = prepare(folder, pdk_root).resolve()
    (folder / DECK_NAME).write_text(deck if deck.endswith("\n") else deck + "\n")
    environment = child_environment(folder, pdk_root)

    # stdbuf keeps stderr messages from landing in the middle of a printed number
    argv = ["stdbuf", "-oL", "ngspice", "-b", DECK_NAME] if shutil.which("stdbuf") else ["ngspice", "-b", DECK_NAME]
    code, text = execute(argv, folder, folder / LOG_NAME, environment, timeout)
    found = error_lines(text)
    if code != 0 or found:
        reason = f"exit code {code}" if code != 0 else found[0]
        raise SimulationError(f"ngspice failed: {reason}; see {folder / LOG_NAME}")
    values = figures_of(text)

    if post:
        code, text = execute(["bash", "-e", "-o", "pipefail", "-c", post], folder, folder / POST_LOG_NAME,
                             environment, timeout, cwd=root)
        found = error_lines(text)
        if code != 0 or found:
            reason = f"exit code {code}" if code != 0 else found[0]
            raise SimulationError(f"post step '{post}' failed: {reason}; see {folder / POST_LOG_NAME}")
        values |= figures_of(text)

    for name in figures:
        if name.lower() not in values:
            raise SimulationError(f"figure {name} was not printed; see {folder / LOG_NAME}")
        if not math.isfinite(values[name.lower()]):
            raise SimulationError(f"figure {name} is {values[name.lower()]}; see {folder / LOG_NAME}")
    return values


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a bench deck on a cell netlist at one process corner.")
    parser.add_argument("bench", help="bench deck, such as bench/ac.sp")
    parser.add_argument("--netlist", default="build/golden/readout_amp.spice")
    parser.add_argument("--folder", required=True, help="run folder")
    parser.add_argument("--vdd", type=float, default=2.0)
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--process", choices=("typ", "wcs", "bcs"), default="typ",
                        help="typ, or every part at wcs (slow) or bcs (fast)")
    parser.add_argument("--post", help="command run in the project root after ngspice")
    parser.add_argument("--figure", action="append", default=[], help="figure that must be printed")
    parser.add_argument("--timeout", type=float, default=900.0, help="seconds")
    arguments = parser.parse_args(argv)

    start = time.monotonic()
    # devices imports this module, so it is read here
    from lynkor import devices
    deck = compose(arguments.bench, arguments.netlist, arguments.vdd, arguments.temp,
                   corner=devices.PROCESSES[arguments.process])
    try:
        values = run(deck, arguments.folder, arguments.figure, arguments.post, arguments.timeout)
    except SimulationError as error:
        print(f"ngspice.py: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"run time {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
