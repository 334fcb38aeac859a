# ----------------------------------------------------------------------------
# crossed_corners.py  Block benches at the crossed corners
# ----------------------------------------------------------------------------

import hashlib
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

CONFIG = "corners/crossed.toml"
RECORD = "doc/runs/crossed_corners.txt"
RERUN_RECORD = "doc/runs/crossed_corners_rerun.txt"
OUT = "build/crossed"
BENCHES = ["ota1_loop", "ota1_noise", "ota2_loop", "comparator_offset", "quantizer_kick",
           "quantizer_thresholds", "bias_startup", "cc_codes", "dac_settle", "reset_release",
           "branch_resistance"]
PARALLEL = 2

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"(\w+)=({NUMBER}(?:\.\.{NUMBER})?)")
ROW = re.compile(r"row ([\w.+-]+), (met|missed|not measured|measured)(?: on the schematic)?: (.*)")


@dataclass
class Outcome:
    bench: str
    corner: str
    figures: dict = field(default_factory=dict)
    rows: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)

    @property
    def missed(self):
        return [name for name, (status, _) in self.rows.items() if status == "missed"]


def command(bench, corner):
    return ["signoff", "sim", CONFIG, bench, "--corner", corner,
            "--samples", "0", "-j", "1", "--out", f"{OUT}/{bench}/{corner}"]


def plan(config):
    """Corners, and the rows that one nominal run of each bench must print."""
    settings = tomllib.loads(Path(config).read_text())
    corners = [corner["name"] for corner in settings.get("corner", [])]
    rows = {bench: [] for bench in BENCHES}
    for row in settings.get("spec", []):
        bench = row["figure"].rpartition(".")[0]
        if bench in rows and not row.get("samples"):
            rows[bench].append(row["name"])
    if not corners or not all(rows.values()):
        raise ValueError(f"{config}: no corners, or a bench without a row")
    return corners, rows


def netlists(config):
    """Which cells are simulated from their layout, in words."""
    cells = tomllib.loads(Path(config).read_text()).get("cell", [])
    drawn = [cell["name"] for cell in cells if cell.get("layout")]
    if not drawn:
        return "schematic netlists"
    return f"{', '.join(drawn)} extracted from the layout, the other cells from their schematics"


# ----------------------------------------------------------------------------
# Parsing what signoff sim prints
# ----------------------------------------------------------------------------

def parse(bench, corner, expected, text, status):
    """Figures and row verdicts of one run; anything unexpected is a failure."""
    outcome = Outcome(bench, corner)
    summary = f"{bench} {corner}: "
    summaries = 0

    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("Not a sign-off."):
            continue
        if line.startswith(summary):
            summaries += 1
            for item in line[len(summary):].split(", "):
                match = FIGURE.fullmatch(item)
                if not match:
                    outcome.failures.append(f"run: {line[len(summary):]}")
                    break
                outcome.figures[match[1]] = match[2]
            continue
        match = ROW.fullmatch(line)
        if match and match[2] in ("met", "missed"):
            outcome.rows[match[1]] = (match[2], match[3].removesuffix(f" at {corner}"))
        elif match and match[2] == "not measured":
            outcome.failures.append(f"row {match[1]} not measured")
        else:
            outcome.failures.append(f"unparsed line: {line}")

    # consistency of the whole output
    if summaries != 1:
        outcome.failures.append(f"{summaries} figure lines for {bench} at {corner}, expected 1")
    if summaries == 1 and not outcome.figures:
        outcome.failures.append("no figure was printed")
    for name in expected:
        if name not in outcome.rows:
            outcome.failures.append(f"row {name} was not judged")
    bad = bool(outcome.failures or outcome.missed)
    if status != int(bad):
        outcome.failures.append(f"exit status {status} with {len(outcome.missed)} rows missed")
    return outcome


def run(bench, corner, expected, inputs=(), before=None):
    def moved():
        return set(changed(before, fingerprint(inputs))) if before is not None else set()

    # sources are compared on both sides of the run, because an edit that is
    # undone before the last run still leaves runs of another version
    edited = moved()
    try:
        result = subprocess.run(command(bench, corner), capture_output=True, text=True)
    except OSError as error:
        return Outcome(bench, corner, failures=[f"signoff did not start: {error}"])
    outcome = parse(bench, corner, expected, result.stdout, result.returncode)
    if outcome.failures and result.stderr.strip():
        outcome.failures.append("stderr: " + " / ".join(result.stderr.strip().splitlines()[-3:]))
    edited |= moved()
    if edited:
        outcome.failures.append(f"run on changed sources: {', '.join(sorted(edited))}")
    return outcome


# ----------------------------------------------------------------------------
# Sources under simulation
# ----------------------------------------------------------------------------

def sources(config):
    """Files that the runs read: cells, decks with their includes and post scripts, measurement code.

    A command bench writes its decks from its script and the channel helpers,
    so the whole benches folder stands for it.
    """
    settings = tomllib.loads(Path(config).read_text())
    files = [config, "padprobe"]
    files += [cell[key] for cell in settings.get("cell", []) for key in ("schematic", "layout") if key in cell]
    for bench in settings.get("bench", []):
        if bench["name"] not in BENCHES:
            continue
        if "command" in bench:
            files += ["benches"]
            continue
        files += [bench["deck"], bench["post"].split()[-1]]
        files += re.findall(r"(?im)^\.include\s+(\S+)", Path(bench["deck"]).read_text())
    return list(dict.fromkeys(files))


def fingerprint(paths):
    """Content hash of every file that the runs read."""
    files = []
    for path in map(Path, paths):
        files += sorted(path.rglob("*")) if path.is_dir() else [path]
    return {str(file): hashlib.sha256(file.read_bytes()).hexdigest()
            for file in files if file.is_file() and "__pycache__" not in file.parts}


def changed(before, after):
    return sorted(name for name in before.keys() | after.keys() if before.get(name) != after.get(name))


def version(paths):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    edits = subprocess.run(["git", "status", "--porcelain", "--", *paths], capture_output=True, text=True)
    if commit.returncode or edits.returncode:
        return "not a git tree"
    files = [line[3:] for line in edits.stdout.splitlines()]
    return f"commit {commit.stdout.strip()}" + f", with uncommitted {', '.join(files)}" * bool(files)


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def line_of(outcome):
    words = [f"{outcome.bench:<18} {outcome.corner:<17}"]
    words += [f"{name}={value}" for name, value in outcome.figures.items()]
    words += [f"| {name} {status} {text}" for name, (status, text) in outcome.rows.items()]
    words += [f"| FAILED {failure}" for failure in outcome.failures]
    return " ".join(words)


def record(outcomes, corners, sources="", moved=(), netlist="schematic netlists", name=Path(RECORD).name):
    example = " ".join(command("BENCH", "CORNER"))
    failed = [outcome for outcome in outcomes if outcome.failures]
    missed = [(outcome, name) for outcome in outcomes for name in outcome.missed]
    lines = [
        f"# {name}  Block benches at the crossed corners",
        "# Generated by scripts/crossed_corners.py (make crossed). Each line is one run of",
        f"#   {example}",
        f"# on {netlist}, at the corners of corners/crossed.toml:",
        f"#   {', '.join(corners)}",
        "# Mismatch rows are held at typical and are left out here (--samples 0).",
        f"# Sources: {sources}",
        "",
    ]
    lines += [line_of(outcome) for outcome in outcomes]
    lines += ["", f"# {len(outcomes)} runs, {len(failed)} failed, {len(missed)} rows missed"]
    if moved:
        lines += [f"# failed: sources changed while the runs went on, so they mix versions: {', '.join(moved)}"]
    lines += [f"# failed: {outcome.bench} at {outcome.corner}: {'; '.join(outcome.failures)}"
              for outcome in failed]
    lines += [f"# missed: {name} at {outcome.corner}: {outcome.rows[name][1]}"
              for outcome, name in missed]
    return "\n".join(lines) + "\n"


def selection(names):
    """The benches to run and their record: all of them, or a rerun of some after a change."""
    unknown = sorted(set(names) - set(BENCHES))
    if unknown:
        raise SystemExit(f"crossed_corners.py: no crossed bench {', '.join(unknown)}")
    if not names or set(names) == set(BENCHES):
        return BENCHES, RECORD
    return [bench for bench in BENCHES if bench in names], RERUN_RECORD


def arguments(words):
    """Bench names and the number of runs at once (-j N, two by default)."""
    words, jobs = list(words), PARALLEL
    if "-j" in words:
        at = words.index("-j")
        try:
            jobs = int(words[at + 1])
        except (IndexError, ValueError):
            raise SystemExit("crossed_corners.py: -j takes a whole number") from None
        if jobs < 1:
            raise SystemExit("crossed_corners.py: -j takes a whole number") from None
        del words[at:at + 2]
    return words, jobs


def main(words=()):
    names, workers = arguments(words)
    benches, target = selection(names)
    corners, rows = plan(CONFIG)
    inputs = sources(CONFIG)
    tree, before = version(inputs), fingerprint(inputs)
    jobs = [(bench, corner) for corner in corners for bench in benches]
    with ThreadPoolExecutor(workers) as pool:
        futures = {job: pool.submit(run, *job, rows[job[0]], inputs, before) for job in jobs}
        done = {}
        for job, future in futures.items():
            done[job] = future.result()
            print(line_of(done[job]), flush=True)

    # bench by bench in the record, whatever order the runs ended in
    outcomes = [done[(bench, corner)] for bench in benches for corner in corners]
    moved = changed(before, fingerprint(inputs))
    text = record(outcomes, corners, tree, moved, netlists(CONFIG), Path(target).name)
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(text)
    print(text.rsplit("\n\n", 1)[-1], end="")
    return int(bool(moved) or any(outcome.failures or outcome.missed for outcome in outcomes))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
