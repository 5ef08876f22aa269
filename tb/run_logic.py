#!/usr/bin/env python3
# ============================================================================
# run_logic.py
# Icarus run of the adc_correct testbench
# ============================================================================

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tb import streams  # noqa: E402

FIGURES = ("failures", "vectors", "unknown_outputs")
SOURCES = ("rtl/adc_correct.sv", "tb/tb_adc_correct.sv")
TOP = "tb_adc_correct"


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Log
# ----------------------------------------------------------------------------

def parse(text):
    """Figures of a simulation log; each must appear once, as a whole number."""
    figures = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\b", line)
        if not match or match.group(1) not in FIGURES:
            continue
        name = match.group(1)
        value = re.fullmatch(rf"\s*{name}\s*=\s*(\d+)\s*", line)
        if not value:
            raise BenchError(f"cannot read the line '{line.strip()}'")
        if name in figures:
            raise BenchError(f"{name} is printed twice")
        figures[name] = int(value.group(1))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the simulation log")
    return figures


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def run(command, log):
    result = subprocess.run(command, cwd=log.parent, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-10:])
        raise BenchError(f"{command[0]} exited with {result.returncode}:\n{tail}")
    return result.stdout


def compile_bench(folder, root=ROOT):
    image = pathlib.Path(folder) / "logic_tb.vvp"
    run(["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", str(image)]
        + [str(pathlib.Path(root) / source) for source in SOURCES], pathlib.Path(folder) / "logic_compile.log")
    return image


def simulate(folder, image, stream, samples, reset_sample):
    return run(["vvp", "-n", str(image), f"+stream={pathlib.Path(stream).resolve()}", f"+samples={samples}",
                f"+reset_sample={reset_sample}"], pathlib.Path(folder) / "logic_sim.log")


def bench(folder, root=ROOT):
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    stream = streams.build()
    samples = len(stream["words"])
    streams.write(folder / "logic_stream.hex", stream["words"], stream["codes"])
    print(f"logic: {samples} samples written, second reset at sample {stream['reset_sample']}")

    image = compile_bench(folder, root)
    output = simulate(folder, image, folder / "logic_stream.hex", samples, stream["reset_sample"])
    for line in output.splitlines():
        if line.startswith("miss at sample"):
            print(f"logic: {line}")
    return parse(output)


def main():
    parser = argparse.ArgumentParser(description="Icarus run of the adc_correct testbench")
    parser.add_argument("--dir", help="run folder (default: SIGNOFF_DIR)")
    arguments = parser.parse_args()

    folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("run_logic: no run folder (SIGNOFF_DIR or --dir)", file=sys.stderr)
        sys.exit(2)
    try:
        figures = bench(folder)
    except (BenchError, streams.StreamError, OSError) as error:
        print(f"run_logic: {error}", file=sys.stderr)
        sys.exit(1)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    main()
