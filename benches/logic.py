import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TIMEOUT_S = 240

# testbench, its sources, the count it prints
BENCHES = (
    ("logic_tb", ("benches/logic/logic_tb.sv", "model/houla_core.sv", "rtl/ctrl.sv"), "failures"),
    ("reset_tb", ("benches/logic/reset_tb.sv", "rtl/ctrl.sv"), "unknown_outputs"),
)


class BenchError(RuntimeError):
    pass


def read_count(text, name):
    """The one `name = N` line of a testbench's output, N a count."""
    pattern = re.compile(rf"^{re.escape(name)}\s*=(.*)$")
    values = [match.group(1).strip() for match in map(pattern.match, text.splitlines()) if match]
    if len(values) != 1:
        raise BenchError(f"{len(values)} lines of '{name} = N', expected one")
    if not re.fullmatch(r"[0-9]+", values[0]):
        raise BenchError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def simulate(run_dir, name, sources, figure):
    image = run_dir / f"{name}.vvp"
    log = run_dir / f"{name}.log"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image)] + [str(ROOT / s) for s in sources],
                           cwd=run_dir, capture_output=True, text=True)
    (run_dir / f"{name}_compile.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0 or not image.is_file():
        raise BenchError(f"{name}: iverilog failed\n{build.stderr.strip()}")

    try:
        run = subprocess.run(["vvp", "-n", str(image)], cwd=run_dir, capture_output=True, text=True,
                             timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{name}: vvp ran past {TIMEOUT_S} s") from error
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{name}: vvp exited with {run.returncode}, see {log}")
    try:
        count = read_count(run.stdout, figure)
    except BenchError as error:
        raise BenchError(f"{name}: {error}, see {log}") from error

    listed = [line for line in run.stdout.splitlines() if line.startswith(("FAIL ", "UNKNOWN ", "houla_core "))]
    for line in listed[:20]:
        print(f"{name}: {line}", file=sys.stderr)
    return count


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        print("logic: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    run_dir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)

    figures = []
    try:
        for name, sources, figure in BENCHES:
            figures.append((figure, simulate(run_dir, name, sources, figure)))
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for figure, count in figures:
        print(f"{figure} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
