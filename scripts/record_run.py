# ----------------------------------------------------------------------------
# record_run.py  Run one long bench and record what it printed
# ----------------------------------------------------------------------------

import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = "signoff/padprobe.toml"


def commit():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"record_run.py: git describe failed: {result.stderr.strip()}")
    return result.stdout.strip()


def netlists():
    cells = tomllib.loads(Path(CONFIG).read_text()).get("cell", [])
    drawn = sorted(cell["name"] for cell in cells if "layout" in cell)
    if not drawn:
        return "schematic for every cell"
    return f"extracted for {', '.join(drawn)}, schematic for the rest"


def main():
    if len(sys.argv) < 4:
        sys.exit("usage: record_run.py BENCH CORNER RECORD [signoff sim options]")
    bench, corner, record = sys.argv[1:4]
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner] + sys.argv[4:]
    started_at = commit()
    result = subprocess.run(command, capture_output=True, text=True)
    lines = [
        f"# {bench} at {corner}, written by scripts/record_run.py",
        f"# commit: {started_at}",
        f"# netlists: {netlists()}",
        f"# command: {' '.join(command)}",
        f"# exit status: {result.returncode}",
        "",
        result.stdout.strip(),
    ]
    if result.returncode != 0 or "error" in result.stdout.lower():
        lines += ["", "# the run failed; its log is under build/signoff", result.stderr.strip()]
    Path(record).parent.mkdir(parents=True, exist_ok=True)
    Path(record).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    sys.exit(result.returncode)


if __name__ == "__main__":
    main()
