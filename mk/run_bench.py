import argparse
import math
import os
import re
import resource
import signal
import statistics
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from odira.measure import NGSPICE_ERROR
CONFIG = ROOT / "signoff" / "odira.toml"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice"
STDCELL = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)")


def bench_entry(name):
    config = tomllib.loads(CONFIG.read_text())
    for bench in config.get("bench", []):
        if bench.get("name") == name:
            if "deck" not in bench:
                raise LookupError(f"bench {name} has no deck in {CONFIG}")
            return bench
    raise LookupError(f"no bench {name} in {CONFIG}")


def netlists():
    """Netlists of the leaf cells that signoff supplies: a drawn cell's extraction, else its schematic."""
    config = tomllib.loads(CONFIG.read_text())
    library = config["library"]
    cells = {cell["name"]: cell for cell in config.get("cell", [])}
    paths = []
    for name in library["cells"]:
        cell = cells.get(name, {})
        if cell.get("schematic") == "":
            continue
        if cell.get("layout"):
            extracted = ROOT / cell.get("extracted", f"build/extracted/{name}.spice")
            if not extracted.exists():
                raise LookupError(f"{extracted} is missing; make extracted writes it")
            paths.append(extracted)
        else:
            paths.append(ROOT / library["schematic"].format(cell=name))
    return paths


def header(options, title):
    suffix = "_mismatch" if options.seed is not None else ""
    diode = f"dio_{options.process}" if options.process in ("tt", "ss", "ff") else "dio_tt"
    lines = [
        f"* {title}",
        f".lib {MODELS}/models/cornerMOSlv.lib mos_{options.process}{suffix}",
        f".lib {MODELS}/models/cornerMOShv.lib mos_{options.process}{suffix}",
        f".lib {MODELS}/models/cornerRES.lib res_{options.passives}{suffix}",
        f".lib {MODELS}/models/cornerCAP.lib cap_{options.passives}{suffix}",
        f".lib {MODELS}/models/cornerHBT.lib hbt_{options.passives}{suffix}",
        f".lib {MODELS}/models/cornerDIO.lib {diode}",
        f".option seed={options.seed if options.seed is not None else 1}",
        f".temp {options.temp}",
        f".param vdd={options.vdd}",
        f".param vdd_lo={options.vdd_lo}",
        f".include {STDCELL}",
    ]
    return lines + [f".include {path}" for path in netlists()]


def deck_body(deck):
    """The deck without its title line and its own includes of the leaf cells, with $ROOT resolved."""
    cells = {path.resolve() for path in netlists()}
    body = []
    for line in (ROOT / deck).read_text().splitlines()[1:]:
        include = re.match(r"^\s*\.include\s+\"?([^\"\s]+)", line, re.IGNORECASE)
        if include and (ROOT / include[1]).resolve() in cells:
            continue
        body.append(line.replace("$ROOT", str(ROOT)))
    return body


def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {MODELS}/osdi/{model}.osdi" for model in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
    return lines + [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]


def timed(command, folder, log, minutes, environment=None):
    """Exit status (None on a time-out), wall and CPU seconds of one command."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    Path(log).parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                   env=environment, start_new_session=True)
        try:
            status = process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            # ngspice runs Icarus inside its own process, so the group holds everything to stop
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            status = None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    return status, time.monotonic() - start, cpu


def figures(log):
    found, problems = [], []
    for line in Path(log).read_text(errors="replace").splitlines():
        if NGSPICE_ERROR.match(line) and not problems:
            problems.append(line.strip())
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            problems.append(f"unparsed line: {line.strip()}")
            continue
        if not math.isfinite(value):
            problems.append(f"{match[1]} is {match[2]}")
            continue
        found.append((match[1], match[2]))
    return found, problems


def run(options):
    try:
        attempt(options)
    except Exception as error:
        record = Path(options.folder) / "figures.txt"
        record.parent.mkdir(parents=True, exist_ok=True)
        record.write_text(f"{options.label} {options.bench}: failed, {type(error).__name__}: {error}\n")


def attempt(options):
    folder = Path(options.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.iterdir():
        if stale.is_file():
            stale.unlink()
    record = folder / "figures.txt"
    bench = bench_entry(options.bench)
    minutes = bench.get("minutes", 30)

    (folder / ".spiceinit").write_text("\n".join(spiceinit()) + "\n")
    deck = header(options, f"{options.bench} at {options.label}") + deck_body(bench["deck"])
    (folder / "run.sp").write_text("\n".join(deck) + "\n")

    failures = []
    status, wall, cpu = timed(["ngspice", "-b", "run.sp"], folder, folder / "run.log", minutes)
    found, problems = figures(folder / "run.log")
    if status is None:
        failures.append(f"ngspice timed out after {minutes} min")
    elif status != 0:
        failures.append(f"ngspice exit {status}")
    failures += problems

    if "post" in bench and not failures:
        environment = dict(os.environ, SIGNOFF_DIR=str(folder))
        command = ["bash", "-e", "-o", "pipefail", "-c", bench["post"]]
        status, post_wall, post_cpu = timed(command, ROOT, folder / "post.log", minutes, environment)
        wall, cpu = wall + post_wall, cpu + post_cpu
        posted, problems = figures(folder / "post.log")
        found += posted
        if status != 0:
            failures.append(f"post-processing exit {status}: " + " ".join(Path(folder / "post.log").read_text().split())[:200])
        failures += problems

    names = {name for name, _ in found}
    if not found:
        failures.append("no figure")
    missing = [name for name in options.needs if name not in names]
    if missing:
        failures.append("no " + ", ".join(missing))

    lines = [f"{options.label} {options.bench}: {name} = {value}" for name, value in found]
    lines += [f"{options.label} {options.bench}: wall_s = {wall:.1f}", f"{options.label} {options.bench}: cpu_s = {cpu:.1f}"]
    if failures:
        log = os.path.relpath(folder / "run.log", ROOT)
        lines.append(f"{options.label} {options.bench}: failed, {'; '.join(failures)} ({log})")
    record.write_text("\n".join(lines) + "\n")


def collect(options):
    """Joins the records of the runs in order; a run with no record is listed as failed."""
    lines = []
    for folder in options.folders:
        record = Path(folder) / "figures.txt"
        label, bench = Path(folder).parent.name, Path(folder).name
        if record.is_file() and record.read_text().strip():
            lines += record.read_text().splitlines()
        else:
            lines.append(f"{label} {bench}: failed, no record in {folder}")
    Path(options.output).write_text("\n".join(lines) + "\n")


def record(options):
    """Runs another target's command, and records its results or its failure with its time."""
    command = options.command[1:] if options.command[:1] == ["--"] else options.command
    status, wall, cpu = timed(command, ROOT, Path(options.log).resolve(), options.minutes)
    results = Path(options.results)
    lines = []
    if status == 0 and results.is_file():
        for line in results.read_text().splitlines():
            label, _, rest = line.partition(": ")
            match = FIGURE.match(rest)
            lines.append(f"{label}: {match[1]} = {match[2]}" if match else f"{label}: failed, unparsed line: {rest}")
    lines += [f"{options.label}: wall_s = {wall:.1f}", f"{options.label}: cpu_s = {cpu:.1f}"]
    if status != 0:
        reason = f"timed out after {options.minutes} min" if status is None else f"exit {status}"
        lines.append(f"{options.label}: failed, {' '.join(command)} {reason} ({options.log})")
    Path(options.output).write_text("\n".join(lines) + "\n")


def summary(options):
    line_pattern = re.compile(r"^(\S+ \S+): (.*)$")
    records = []
    for line in Path(options.results).read_text().splitlines():
        match = line_pattern.match(line)
        if not match:
            raise SystemExit(f"unparsed line in {options.results}: {line}")
        records.append(match.groups())

    # a failed run gives none of its figures to the spread
    failed = sorted({key for key, rest in records if rest.startswith("failed")})
    # a name may be given as bench.figure where two benches print the same figure
    values = {name: [] for name in options.names}
    for key, rest in records:
        name, _, value = rest.partition(" = ")
        bench = key.split()[1]
        for wanted in (name, f"{bench}.{name}"):
            if key not in failed and wanted in values:
                values[wanted].append(float(value))

    rows = [f"{'figure':<16} {'samples':>7} {'mean':>9} {'std':>9} {'min':>9} {'max':>9}"]
    for name, numbers in values.items():
        if len(numbers) < 2:
            rows.append(f"{name:<16} {len(numbers):>7}")
            continue
        rows.append(f"{name:<16} {len(numbers):>7} {statistics.mean(numbers):>9.4f} {statistics.stdev(numbers):>9.4f} "
                    f"{min(numbers):>9.4f} {max(numbers):>9.4f}")
    rows += ["", "std is the sample standard deviation."]
    if failed:
        rows.append("failed runs, left out: " + ", ".join(failed))
    Path(options.output).write_text("\n".join(rows) + "\n")


def main():
    parser = argparse.ArgumentParser(prog="python3 mk/run_bench.py")
    commands = parser.add_subparsers(dest="command", required=True)

    one = commands.add_parser("run", help="one bench at one set of models, temperature and supplies")
    one.add_argument("--bench", required=True)
    one.add_argument("--folder", required=True)
    one.add_argument("--label", required=True)
    one.add_argument("--process", required=True)
    one.add_argument("--passives", required=True)
    one.add_argument("--temp", required=True)
    one.add_argument("--vdd", required=True)
    one.add_argument("--vdd-lo", required=True)
    one.add_argument("--seed", type=int, help="mismatch sample; the kit's mismatch sections are used")
    one.add_argument("--needs", nargs="*", default=[])
    one.set_defaults(run=run)

    join = commands.add_parser("collect")
    join.add_argument("--output", required=True)
    join.add_argument("folders", nargs="*")
    join.set_defaults(run=collect)

    other = commands.add_parser("record")
    other.add_argument("--label", required=True)
    other.add_argument("--log", required=True)
    other.add_argument("--results", required=True)
    other.add_argument("--output", required=True)
    other.add_argument("--minutes", type=int, default=60)
    other.add_argument("command", nargs=argparse.REMAINDER)
    other.set_defaults(run=record)

    spread = commands.add_parser("summary")
    spread.add_argument("--results", required=True)
    spread.add_argument("--output", required=True)
    spread.add_argument("names", nargs="+")
    spread.set_defaults(run=summary)

    options = parser.parse_args()
    options.run(options)


if __name__ == "__main__":
    sys.exit(main())
