"""Command bench of the control logic: the self-checking bench against the model, and the reset test, in Icarus."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# name: top module, sources, figure it prints
RUNS = {
    "logic_bench": (["tests/logic/lofilter_ctrl_model.sv", "tests/logic/logic_bench.sv", "rtl/lofilter_ctrl.sv"],
                    "failures"),
    "logic_reset": (["tests/logic/logic_reset.sv", "rtl/lofilter_ctrl.sv"], "unknown_outputs"),
}


class LogicError(Exception):
    pass


def read_count(text, name):
    """The single 'name = N' line of a run's output, N a whole number; a missing, repeated or garbled one fails."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
    if not lines:
        raise LogicError(f"no {name} line in the output")
    if len(lines) > 1:
        raise LogicError(f"{len(lines)} {name} lines in the output")
    found = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not found:
        raise LogicError(f"garbled line: {lines[0]!r}")
    return int(found[1])


def finished(text):
    """Icarus names $finish on its way out; a run that stops for want of events does not."""
    if not re.search(r"\$finish called at", text):
        raise LogicError("the run ended without reaching $finish")


def run(command, log):
    # the benches end themselves at a fixed simulated time, so no wall-clock limit is set
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise LogicError(f"{command[0]}: {error}") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{' '.join(command[:2])} exited with {result.returncode}, see {log}")
    return result.stdout


def build_and_run(folder, top):
    sources, figure = RUNS[top]
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", top, *sources], folder / f"{top}.build.log")
    output = run(["vvp", "-n", str(image)], folder / f"{top}.log")
    finished(output)
    return output, read_count(output, figure)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    status = 0
    for top, (_, figure) in RUNS.items():
        try:
            output, count = build_and_run(folder, top)
        except LogicError as error:
            print(f"{top}: {error}", file=sys.stderr)
            status = 1
            continue
        for line in output.splitlines():
            if not re.match(rf"\s*{figure}\b", line) and "$finish called" not in line:
                print(line)
        print(f"{figure} = {count}")
    return status


if __name__ == "__main__":
    sys.exit(main())
