# ----------------------------------------------------------------------------
# record_run.py  Run one long bench and record what it printed
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

CONFIG = "signoff/padprobe.toml"


def main():
    if len(sys.argv) < 4:
        sys.exit("usage: record_run.py BENCH CORNER RECORD [signoff sim options]")
    bench, corner, record = sys.argv[1:4]
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner] + sys.argv[4:]
    result = subprocess.run(command, capture_output=True, text=True)
    lines = [
        f"# {bench} at {corner}, schematic netlists with the compensation array extracted, written by scripts/record_run.py",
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
