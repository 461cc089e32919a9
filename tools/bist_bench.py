#!/usr/bin/env python3
import os
import pathlib
import re
import subprocess
import sys

BENCHES = {
    "bist_bench": {
        "top": "bist_tb",
        "sources": ["rtl/bist.sv", "model/ram16x16_model.sv", "bench/bist/bist_tb.sv"],
        "params": "tests/cases/model_params_logic.txt",
        "figures": ["failures", "cases"],
    },
    "bist_reset": {
        "top": "reset_tb",
        "sources": ["rtl/bist.sv", "bench/bist/reset_tb.sv"],
        "params": None,
        "figures": ["unknown_outputs", "output_bits"],
    },
}

RUN_SECONDS = 600
FIGURE = re.compile(r"^(\w+) = (.*)$")
TROUBLE = re.compile(r"^\s*(FATAL|ERROR|error|VVP|Error)\b|\$fatal|\berror:")


class BenchError(Exception):
    pass


def parse_log(text, required):
    """Figures of a finished run, as integers. Anything short of a clean finish raises."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if TROUBLE.search(line):
            raise BenchError(f"line {number}: {line.strip()}")
        match = FIGURE.match(line.strip())
        if not match:
            if " = " in line:
                raise BenchError(f"line {number} is not a figure: {line.strip()}")
            continue
        name, value = match.groups()
        if not re.fullmatch(r"\d+", value.strip()):
            raise BenchError(f"line {number}: {name} is not a count: {value.strip()}")
        if name in figures:
            raise BenchError(f"line {number}: {name} printed twice")
        figures[name] = int(value)
    missing = [name for name in required if name not in figures]
    if missing:
        raise BenchError("missing figures: " + ", ".join(missing))
    return figures


def run(name, root, work):
    bench = BENCHES[name]
    sources = [root / source for source in bench["sources"]]
    for source in sources:
        if not source.is_file():
            raise BenchError(f"missing source {source}")
    work.mkdir(parents=True, exist_ok=True)
    image = work / f"{bench['top']}.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", bench["top"], "-o", str(image)]
        + [str(source) for source in sources],
        capture_output=True, text=True)
    (work / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compiled.stderr}")

    plusargs = ["+vdd=" + os.environ.get("SIGNOFF_VDD", "0.8")]
    if bench["params"]:
        params = root / bench["params"]
        if not params.is_file():
            raise BenchError(f"missing model parameters {params}")
        plusargs.append(f"+params={params}")
    try:
        simulated = subprocess.run(["vvp", "-n", str(image)] + plusargs, cwd=work,
                                   capture_output=True, text=True, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"vvp ran past {RUN_SECONDS} s")
    log = simulated.stdout + simulated.stderr
    (work / "run.log").write_text(log)
    if simulated.returncode != 0:
        raise BenchError(f"vvp exited with {simulated.returncode}:\n{log}")
    return parse_log(log, bench["figures"])


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print("usage: bist_bench.py " + "|".join(BENCHES), file=sys.stderr)
        return 2
    root = pathlib.Path.cwd()
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", root / "build" / "bist" / argv[1]))
    try:
        figures = run(argv[1], root, work)
    except (BenchError, OSError) as problem:
        print(f"{argv[1]}: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
