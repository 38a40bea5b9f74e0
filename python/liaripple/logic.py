# ==============================================================================
# logic.py : logic bench and reset test in Icarus
# ==============================================================================

import os
import pathlib
import re
import subprocess
import sys
from dataclasses import dataclass

ROOT   = pathlib.Path(__file__).resolve().parents[2]
RTL    = "rtl/liaripple_logic.sv"
MODEL  = "model/liaripple_model.sv"
PARAMS = "tests/logic/logic_bench.params"


class LogicError(Exception):
    pass


@dataclass(frozen=True)
class Bench:
    name: str
    sources: tuple
    figure: str
    plusargs: tuple = ()

    @property
    def closing(self):
        return f"end of {self.name}"


BENCHES = (
    Bench("logic_bench", (RTL, MODEL, "tests/logic/logic_bench.sv"), "failures",
          (f"+model_params={ROOT / PARAMS}",)),
    Bench("reset_test", (RTL, "tests/logic/reset_test.sv"), "unknown_outputs"),
)


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def read_figure(text, figure, closing):
    """The figure's count from a bench's output. It must be printed once, as
    the last figure, and be followed by the closing line."""
    lines = [line.strip() for line in text.splitlines()]
    named = [index for index, line in enumerate(lines) if re.match(rf"{figure}\b", line)]
    if not named:
        raise LogicError(f"no '{figure} = N' line in the output")
    if len(named) > 1:
        raise LogicError(f"'{figure}' is printed {len(named)} times")
    index = named[0]
    match = re.fullmatch(rf"{figure} = (\d+)", lines[index])
    if not match:
        raise LogicError(f"garbled figure line '{lines[index]}'")
    if closing not in lines:
        raise LogicError(f"the run ended without its closing line '{closing}'")
    end = lines.index(closing)
    if end < index:
        raise LogicError(f"'{closing}' comes before the figure")
    if any(re.match(r"\w+ = ", line) for line in lines[index + 1:end]):
        raise LogicError(f"'{figure}' is not the last figure")
    return int(match.group(1))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def execute(command, folder, log):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise LogicError(f"cannot run {command[0]}: {error}")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise LogicError(f"{command[0]} exited with {result.returncode} (log {log}):\n{tail}")
    return result.stdout


def run_bench(bench, folder, root=ROOT):
    sources = [root / source for source in bench.sources]
    for source in sources:
        if not source.is_file():
            raise LogicError(f"{source} is missing")
    image = folder / f"{bench.name}.vvp"
    execute(["iverilog", "-g2012", "-o", str(image)] + [str(source) for source in sources],
            folder, folder / f"{bench.name}.compile.log")
    output = execute(["vvp", "-n", str(image)] + list(bench.plusargs), folder,
                     folder / f"{bench.name}.log")
    return read_figure(output, bench.figure, bench.closing)


def main(environ=os.environ):
    folder = environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    folder = pathlib.Path(folder).resolve()
    try:
        folder.mkdir(parents=True, exist_ok=True)
        found = {bench.figure: run_bench(bench, folder) for bench in BENCHES}
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for figure, value in found.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
