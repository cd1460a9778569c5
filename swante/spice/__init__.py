import math
import os
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "swante.limits.toml"
RESULT = "R"

# ngspice lines that void a run
_FAILED = re.compile(r"(^|\s)(error|fatal|aborted|doAnalyses|no such vector|"
                     r"timestep too small|singular matrix)\b", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class Part:
    """One ngspice session: a deck, its run folder and the keys it must print."""
    name: str
    corner: Corner
    netlists: list
    circuit: list
    control: list
    expected: list = field(default_factory=list)


def corners(path: Path = LIMITS) -> list:
    with open(path, "rb") as f:
        table = tomllib.load(f)
    found = [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"]))
             for c in table.get("corner", [])]
    if not found:
        raise ValueError(f"{path}: no [[corner]]")
    return found


def kit() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2"
    if not (path / "libs.tech" / "ngspice").is_dir():
        raise SimulationError(f"no ngspice models under {path}")
    return path


def spiceinit(kit_path: Path) -> str:
    """The kit's .spiceinit with its paths made absolute, one thread."""
    text = (kit_path / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    text = text.replace("$PDK_ROOT/$PDK", str(kit_path)).replace("$PDK_ROOT", str(kit_path.parent))
    if "psp103.osdi" not in text:
        raise SimulationError("the kit's .spiceinit loads no PSP103")
    return text + "\nset num_threads=1\n"


def number(value: float) -> str:
    return f"{value:.6g}"


def deck(title: str, part: Part, kit_path: Path) -> str:
    models = kit_path / "libs.tech" / "ngspice" / "models"
    corner = part.corner
    lines = [f"* {title}",
             f".lib {models / 'cornerMOSlv.lib'} mos_{corner.process}"]
    lines += [f".include {Path(n).resolve()}" for n in part.netlists]
    lines += [f".temp {number(corner.temp)}",
              f".param vdd={number(corner.vdd)}",
              *part.circuit,
              ".control",
              "set num_threads=1",
              *part.control,
              "quit",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def parse(text: str, expected) -> dict:
    """Values of the "R key value" lines. Raises SimulationError on a garbled, doubled,
    unexpected, non-finite or missing value."""
    values = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        if not line.startswith(RESULT + " "):
            continue
        fields = line.split()
        if len(fields) != 3:
            raise SimulationError(f"line {line_number}: cannot read {line!r}")
        key, raw = fields[1], fields[2]
        try:
            value = float(raw)
        except ValueError:
            raise SimulationError(f"line {line_number}: {key} is {raw!r}, not a number") from None
        if not math.isfinite(value):
            raise SimulationError(f"line {line_number}: {key} is {raw}")
        if key in values:
            raise SimulationError(f"line {line_number}: {key} printed twice")
        values[key] = value
    expected = set(expected)
    missing = sorted(expected - values.keys())
    if missing:
        raise SimulationError(f"{len(missing)} measurements missing, first {missing[0]}")
    extra = sorted(values.keys() - expected)
    if extra:
        raise SimulationError(f"unexpected measurement {extra[0]}")
    return values


def run(part: Part, folder: Path, kit_path: Path) -> dict:
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit(kit_path))
    (folder / "deck.sp").write_text(deck(f"{part.name} at {part.corner.name}", part, kit_path))
    env = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "deck.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"{part.name}: ngspice exit {done.returncode}, see {folder}/deck.log")
    for line in log.splitlines():
        if _FAILED.search(line) and not line.startswith(RESULT + " "):
            raise SimulationError(f"{part.name}: {line.strip()} (see {folder}/deck.log)")
    try:
        return parse(log, part.expected)
    except SimulationError as error:
        raise SimulationError(f"{part.name}: {error} (see {folder}/deck.log)") from None


def workers() -> int:
    return len(os.sched_getaffinity(0))


def run_parts(parts, root: Path, count: int = 0) -> dict:
    """Runs every part in its own folder root/CORNER/PART; returns (corner, part) -> values."""
    keys = [(p.corner.name, p.name) for p in parts]
    if len(set(keys)) != len(keys):
        raise ValueError("part names must be unique in a corner")
    kit_path = kit()
    with ThreadPoolExecutor(max_workers=count or workers()) as pool:
        futures = {(p.corner.name, p.name): pool.submit(run, p, root / p.corner.name / p.name,
                                                        kit_path)
                   for p in parts}
        return {key: future.result() for key, future in futures.items()}
