"""ngspice runs for the command benches, inside the folder that signoff gives each run."""

import fcntl
import hashlib
import json
import os
import pathlib
import re
import resource
import shutil
import subprocess
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
COSIM = ROOT / "build" / "rtl" / "cal_sar_cosim"


class SimulationError(RuntimeError):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; run this bench through signoff")
    return value


def corner():
    return {
        "name": setting("SIGNOFF_CORNER"),
        "vdd": float(setting("SIGNOFF_VDD")),
        "vddd": float(os.environ.get("SIGNOFF_VDDD", setting("SIGNOFF_VDD"))),
        "temp": float(setting("SIGNOFF_TEMP")),
        "seed": os.environ.get("SIGNOFF_SEED", ""),
    }


def folder():
    """The run's folder. ngspice reads signoff's own .spiceinit from SPICE_USERINIT_DIR, so none
    is written here: a file in the folder would take its place."""
    path = pathlib.Path(setting("SIGNOFF_DIR"))
    path.mkdir(parents=True, exist_ok=True)
    init = pathlib.Path(setting("SPICE_USERINIT_DIR")) / ".spiceinit"
    if not init.is_file():
        raise SimulationError(f"{init} is missing")
    return path


def stdcells():
    """Kit standard cells that the levels (core, filter) use beside the listed blocks."""
    path = pathlib.Path(setting("PDK_ROOT")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not path.exists():
        raise SimulationError(f"{path} is missing")
    return path


SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", re.MULTILINE | re.DOTALL | re.IGNORECASE)


def conflicting_subcircuits(text):
    """Names of subcircuits that TEXT defines more than once with different bodies.

    signoff's cell netlist repeats a listed block's children after the block, so ngspice warns of
    redefinitions and keeps the first copy. That is harmless only while the copies are equal.
    """
    bodies = {}
    for match in SUBCIRCUIT.finditer(text):
        body = " ".join(match.group(0).split()).lower()
        bodies.setdefault(match.group(1).lower(), set()).add(body)
    return sorted(name for name, found in bodies.items() if len(found) > 1)


def read_log(text, stop_figure=None, messages=""):
    """Printed figures of ngspice's output TEXT, and the lines of TEXT and MESSAGES that void the run.

    MESSAGES is what ngspice wrote to stderr, kept apart because its notes
    would otherwise land inside the printed lines. One 'tran simulation
    interrupted' is the deck's own stop when STOP_FIGURE, the measure of its
    stopping condition, was printed.
    """
    # a singular matrix during gmin stepping is only a warning, so it is not matched here
    problems = [line for line in (text + "\n" + messages).splitlines()
                if re.search(r"^\s*Error\b|Timestep too small|simulation\(s\) aborted|simulation interrupted", line)]
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    stops = [line for line in problems if line.strip() == "tran simulation interrupted"]
    if stop_figure and len(stops) == 1 and stop_figure.lower() in figures:
        problems.remove(stops[0])
    return figures, problems


def run(name, body, expect=(), title=None, stop_figure=None):
    """Write NAME.sp from the signoff header, its cells and body; return printed figures.

    A deck that ngspice rejects, a run that stops early or a missing figure
    raises SimulationError, so the bench exits non-zero. A deck that ends its
    transient with its own 'stop when' names STOP_FIGURE, a measure of the
    stopping condition; one interruption is then accepted if that figure was
    measured.
    """
    if not COSIM.exists() and "cal_sar_cosim" in body:
        raise SimulationError(f"{COSIM} is missing; build the logic first (make rtl)")
    where = folder()
    conflicts = conflicting_subcircuits(pathlib.Path(setting("SIGNOFF_NETLIST")).read_text())
    if conflicts:
        raise SimulationError(f"the cell netlist defines {', '.join(conflicts)} twice with different text")
    deck = where / f"{name}.sp"
    if "cal_sar_cosim" in body:
        # ngspice lowercases the path in sim_args, so a project under a folder with capitals
        # loads no logic and the run hangs or never finishes its search. The image is reached
        # through a lower-case link in the run's own folder, as signoff does for its decks.
        link = where / f"cosim{os.getpid()}"
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(COSIM)
        body = body.replace("$ROOT/build/rtl/cal_sar_cosim", link.name)
    deck.write_text("\n".join([
        title or f"* {name}",
        f".include {setting('SIGNOFF_HEADER')}",
        f".include {setting('SIGNOFF_NETLIST')}",
        f".include {stdcells()}",
        body.replace("$ROOT", str(ROOT)),
        ".end",
        "",
    ]))
    log = where / f"{name}.log"
    err = where / f"{name}.err"
    start_wall = time.perf_counter()
    start_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    # stderr apart: its unbuffered notes split the buffered figure lines of stdout
    with open(log, "w") as out_handle, open(err, "w") as err_handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=where, stdout=out_handle,
                                stderr=err_handle, stdin=subprocess.DEVNULL)
    end_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.perf_counter() - start_wall
    cpu = (end_cpu.ru_utime - start_cpu.ru_utime) + (end_cpu.ru_stime - start_cpu.ru_stime)
    figures, problems = read_log(log.read_text(errors="replace"), stop_figure,
                                 err.read_text(errors="replace"))
    if result.returncode != 0 or problems:
        detail = problems[0] if problems else f"exit {result.returncode}"
        raise SimulationError(f"{deck}: {detail}")
    figures["run_wall_s"] = wall
    figures["run_cpu_s"] = cpu
    missing = [key for key in expect if key.lower() not in figures]
    if missing:
        raise SimulationError(f"{deck}: no figure {', '.join(missing)} (see {log.name})")
    return figures


def uncommented(text):
    """TEXT without its comment lines, which ngspice ignores (signoff titles each copy by bench)."""
    return "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("*"))


def run_key(body):
    """Digest of everything that ngspice reads for a deck of BODY in this run's setting."""
    digest = hashlib.sha256()
    sources = [pathlib.Path(setting("SIGNOFF_HEADER")), pathlib.Path(setting("SIGNOFF_NETLIST")), stdcells(),
               pathlib.Path(setting("SPICE_USERINIT_DIR")) / ".spiceinit"]
    for path in sources:
        digest.update(uncommented(path.read_text(errors="replace")).encode())
        digest.update(b"\0")
    digest.update(body.encode())
    if "cal_sar_cosim" in body:
        digest.update(b"\0")
        digest.update(COSIM.read_bytes())
    return digest.hexdigest()


def shared_folder():
    """Where the benches of one signoff run share their runs: beside its spec folder, which every
    run of signoff empties first, so nothing is shared from an earlier run. None outside signoff's
    layout (OUT/spec/BENCH/CORNER)."""
    where = folder().resolve()
    if where.parents[1].name != "spec":
        return None
    return where.parents[2] / "shared_runs"


def run_shared(name, body, expect=(), title=None, stop_figure=None):
    """run(), shared by the benches that need the same deck at the same corner and sample.

    The calibration transient is the same in every command bench, so the first bench of a signoff
    run to need it runs it and the others wait for its figures. The key covers the whole text that
    ngspice reads, so only an identical run is shared. A bench that takes the figures gets a copy
    of the deck and log, and NAME.shared names the run that made them.
    """
    shared = shared_folder()
    if shared is None:
        return run(name, body, expect, title, stop_figure)
    shared.mkdir(parents=True, exist_ok=True)
    key = run_key((title or "") + "\0" + body)
    result = shared / f"{key}.json"
    with open(shared / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if result.exists():
            record = json.loads(result.read_text())
            where = folder()
            origin = pathlib.Path(record["folder"])
            for suffix in (".sp", ".log", ".err"):
                source = origin / f"{record['name']}{suffix}"
                if source.exists():
                    shutil.copyfile(source, where / f"{name}{suffix}")
            (where / f"{name}.shared").write_text(f"run as {record['name']} in {origin}\n")
            figures = record["figures"]
        else:
            figures = run(name, body, expect, title, stop_figure)
            result.write_text(json.dumps({"folder": str(folder()), "name": name, "figures": figures}))
    missing = [key for key in expect if key.lower() not in figures]
    if missing:
        raise SimulationError(f"{name}: no figure {', '.join(missing)} in the shared run")
    return figures


def report(figures):
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
