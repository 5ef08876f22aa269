# ============================================================================
# blocks.py
# Block simulations in ngspice and their waveforms
# ============================================================================

import dataclasses
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent

# the benches' wrdata reader
sys.path.insert(0, str(ROOT / "scripts"))
import adcmeas  # noqa: E402

DECKS = pathlib.Path(__file__).resolve().parent / "decks"

PERIOD = 25e-9
EDGE = 0.1e-9
SETTLED_SPAN = 100e-9


class BlockError(Exception):
    pass


# ----------------------------------------------------------------------------
# Running ngspice
# ----------------------------------------------------------------------------

# Lines of an ngspice log that void its results
ERROR_LINE = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                        r"unable to open|could not find|no such vector|is not a valid|is not available|"
                        r"warning from checkvalid", re.I | re.M)


@dataclasses.dataclass
class Environment:
    header: pathlib.Path
    netlist: pathlib.Path
    folder: pathlib.Path
    temperature: float
    seed: int = None

    @classmethod
    def from_signoff(cls):
        names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BlockError(f"{', '.join(missing)} not set: the model bench runs under signoff")
        seed = os.environ.get("SIGNOFF_SEED", "")
        try:
            temperature = float(os.environ["SIGNOFF_TEMP"])
            seed = int(seed) if seed else None
        except ValueError:
            raise BlockError("SIGNOFF_TEMP or SIGNOFF_SEED is not a number")
        environment = cls(pathlib.Path(os.environ["SIGNOFF_HEADER"]), pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
                          pathlib.Path(os.environ["SIGNOFF_DIR"]), temperature, seed)
        for path in (environment.header, environment.netlist):
            if not path.is_file():
                raise BlockError(f"{path} does not exist")
        return environment


def fill(template, values):
    """Deck text from a template in model/decks, with @name@ fields filled in."""
    text = (DECKS / template).read_text()
    for name, value in values.items():
        text = text.replace(f"@{name}@", str(value))
    left = sorted(set(re.findall(r"@(\w+)@", text)))
    if left:
        raise BlockError(f"{template}: fields {', '.join(left)} not filled")
    return text


def run(environment, name, text, marker, minutes=10):
    """Runs one deck in batch mode; its log must end with the marker line."""
    folder = environment.folder
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    try:
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                  stderr=subprocess.STDOUT, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise BlockError(f"{name}: ngspice ran over {minutes} minutes")
    except OSError as error:
        raise BlockError(f"{name}: cannot run ngspice: {error.strerror}")
    output = log.read_text(errors="replace")
    for line in output.splitlines():
        if line.startswith("not settled"):
            raise BlockError(f"{name}: {line.strip()}")
    errors = [match.group(0) for match in ERROR_LINE.finditer(output)]
    if done.returncode != 0 or errors:
        reason = errors[0].strip() if errors else f"exit code {done.returncode}"
        raise BlockError(f"{name}: ngspice failed ({reason}); see {log}")
    if marker not in output:
        raise BlockError(f"{name}: ngspice stopped before its results; see {log}")
    return output


def read_table(path, names):
    """Columns of a wrdata file, read as the converter benches read theirs."""
    try:
        return adcmeas.read_table(path, names)
    except adcmeas.MeasureError as error:
        raise BlockError(str(error))


def value_at(table, name, instants):
    time = table["time"]
    instants = np.atleast_1d(instants)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise BlockError(f"{name} is not in the waveform at every instant asked for")
    return np.interp(instants, time, table[name])


# ----------------------------------------------------------------------------
# Stage transfer: held inputs through stages 1 and 2
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Sample:
    level: float          # differential input (V)
    ramp: bool = False    # crosses the level at the sampling edge
    stretched: bool = False


# Levels stay at least 45 mV from every stage-1 threshold and 35 mV from
# every stage-2 threshold, and cover the three segments of both stages.
TRANSFER_SAMPLES = (
    Sample(-0.36), Sample(-0.24), Sample(-0.02), Sample(0.0, ramp=True),
    Sample(0.03), Sample(0.26), Sample(0.36),
    Sample(0.46, stretched=True), Sample(-0.46, stretched=True),
)

# start-up periods before the first sample, which the settled checks follow
WARMUP_PERIODS = 11
RAMP_SLOPE = 2 * np.pi * 18.75e6 * 0.472    # V/s, the code sine's peak slope
RAMP_HALF = 2e-9
STRETCH = 20e-9
INPUT_MOVE = 3e-9                           # after a stage-1 sampling edge
VCM = 0.6


@dataclasses.dataclass
class TransferPlan:
    samples: tuple
    falls: np.ndarray          # start of each falling clock edge, start-up first
    rises: np.ndarray          # start of the rising edge after each fall
    first: int                 # index of the first sample's fall
    stop: float

    @property
    def edges(self):
        """Sampling instants of the samples: middle of their falling clock edges."""
        return self.falls[self.first:] + EDGE / 2

    @property
    def stage1_ends(self):
        return self.rises[self.first:]

    @property
    def stage2_ends(self):
        return np.append(self.falls[self.first + 1:], self.stop - EDGE)

    def clock(self, high):
        points = [(0.0, 0.0), (EDGE, high)]
        for fall, rise in zip(self.falls, self.rises):
            points += [(fall, high), (fall + EDGE, 0.0), (rise, 0.0), (rise + EDGE, high)]
        return points

    def source(self, sign):
        """PWL points of one input side, 0.6 V plus or minus half the differential level."""
        def side(level):
            return VCM + sign * level / 2

        points = [(0.0, side(self.samples[0].level))]
        for index, sample in enumerate(self.samples):
            edge = self.edges[index]
            start = sample.level - RAMP_SLOPE * RAMP_HALF if sample.ramp else sample.level
            if index > 0:
                move = self.edges[index - 1] + INPUT_MOVE
                points += [(move, points[-1][1]), (move + 1e-9, side(start))]
            if sample.ramp:
                points += [(edge - RAMP_HALF, side(start)),
                           (edge + RAMP_HALF, side(sample.level + RAMP_SLOPE * RAMP_HALF))]
        points.append((self.stop, points[-1][1]))
        return points


def transfer_plan(samples=TRANSFER_SAMPLES):
    """Clock and input timing: start-up periods at 40 MHz, then one period per sample."""
    falls = [period * PERIOD + PERIOD / 2 for period in range(WARMUP_PERIODS)]
    rises = [(period + 1) * PERIOD for period in range(WARMUP_PERIODS)]
    high = PERIOD / 2
    for sample in samples:
        falls.append(rises[-1] + high)
        rises.append(falls[-1] + PERIOD / 2 + STRETCH * sample.stretched)
        high = PERIOD / 2 + STRETCH * sample.stretched
    return TransferPlan(tuple(samples), np.array(falls), np.array(rises), WARMUP_PERIODS,
                        rises[-1] + high + EDGE)


def pwl(points):
    return " ".join(f"{time * 1e9:.4f}n {value:.6f}" for time, value in points)


def transfer_deck(environment, plan, high):
    ns = 1e-9

    # settled checks over the last four start-up periods
    first = plan.falls[plan.first]

    def before(offset):
        return f"{(first - offset) / ns:.4f}n"

    return fill("transfer.sp", {
        "header": environment.header, "netlist": environment.netlist, "root": ROOT,
        "source_p": pwl(plan.source(+1)), "source_n": pwl(plan.source(-1)), "clock": pwl(plan.clock(high)),
        "stop": f"{plan.stop / ns:.4f}n", "from": before(137.5 * ns),
        "level_at": before(100 * ns), "stage1_at": before(113 * ns), "stage2_at": before(100.5 * ns),
    })


TRANSFER_COLUMNS = ["time", "clk_src", "srcp", "srcn", "r1p", "r1n", "r2p", "r2n", "d0", "d1", "d2", "d3"]
READ_EARLY = 0.05e-9       # before the clock edge that ends a hold
SETTLED_EARLY = 0.5e-9     # before the end of a stretched hold
DIGITS_AFTER = 10e-9       # after the deciding edge


@dataclasses.dataclass
class Hold:
    """One stage's samples from a transfer run."""
    inputs: np.ndarray         # differential input at the sampling instant
    bits: np.ndarray           # (n, 2) lo and hi decisions
    ends: np.ndarray           # residue at the normal end of hold
    settled: np.ndarray        # residue late in a stretched hold, nan elsewhere
    waves: list                # (time from the hold's clock edge, residue) of each stretched hold


def read_transfer(path, plan, high):
    table = read_table(path, TRANSFER_COLUMNS)
    table["vin"] = table["srcp"] - table["srcn"]
    table["r1"] = table["r1p"] - table["r1n"]
    table["r2"] = table["r2p"] - table["r2n"]
    stretched = np.array([sample.stretched for sample in plan.samples])
    edges = plan.edges
    stage2_edges = plan.stage1_ends + EDGE / 2

    def bits(names, instants):
        levels = np.stack([value_at(table, name, instants) for name in names], axis=1)
        if np.any(np.abs(levels - high / 2) < 0.3 * high):
            raise BlockError("a digit is mid-level where it is read")
        return (levels > high / 2).astype(int)

    def waves(signal, starts, ends):
        found = []
        for start, end in zip(starts[stretched], ends[stretched]):
            inside = (table["time"] >= start - 1e-9) & (table["time"] <= end)
            found.append((table["time"][inside] - start, table[signal][inside]))
        return found

    def settled(signal, ends):
        values = np.full(len(plan.samples), np.nan)
        values[stretched] = value_at(table, signal, ends[stretched] - SETTLED_EARLY)
        return values

    # a normal hold ends half a period after its edge, stretched or not
    stage1 = Hold(value_at(table, "vin", edges), bits(["d0", "d1"], edges + DIGITS_AFTER),
                  value_at(table, "r1", edges + PERIOD / 2 - EDGE / 2 - READ_EARLY),
                  settled("r1", plan.stage1_ends), waves("r1", edges, plan.stage1_ends))
    stage2 = Hold(value_at(table, "r1", plan.stage1_ends - READ_EARLY),
                  bits(["d2", "d3"], stage2_edges + DIGITS_AFTER),
                  value_at(table, "r2", stage2_edges + PERIOD / 2 - EDGE / 2 - READ_EARLY),
                  settled("r2", plan.stage2_ends), waves("r2", stage2_edges, plan.stage2_ends))
    return stage1, stage2


# ----------------------------------------------------------------------------
# Amplifiers in their hold loops
# ----------------------------------------------------------------------------

AMPLIFIER_VALUES = ["offset1", "offset2", "offset3", "offset4", "offset5", "offset6", "noise1", "noise2"]


def amplifier_deck(environment, capacitors):
    return fill("amplifiers.sp", {"header": environment.header, "netlist": environment.netlist, "root": ROOT,
                                  **capacitors})


def printed_values(output, names):
    """Values that ngspice printed as 'name = number', each exactly once."""
    found = {}
    for name in names:
        matches = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", output)
        if len(matches) != 1:
            raise BlockError(f"{name} is printed {len(matches)} times, not once")
        try:
            found[name] = float(matches[0])
        except ValueError:
            raise BlockError(f"{name} is printed as {matches[0]!r}, not a number")
        if not np.isfinite(found[name]):
            raise BlockError(f"{name} is not finite")
    return found


def amplifier_results(output):
    return printed_values(output, AMPLIFIER_VALUES)


# ----------------------------------------------------------------------------
# Latch trip points
# ----------------------------------------------------------------------------

LATCHES = 15               # two in each of six stages, three in the flash
LATCH_PERIOD = 3e-9
LATCH_STEPS = 19
LATCH_SPAN = 45e-3         # largest differential input either way (V)
LATCH_COMMON = 0.11


@dataclasses.dataclass
class LatchPlan:
    steps: np.ndarray      # differential input of each decision
    stop: float

    @property
    def reads(self):
        """End of each evaluation, while the clock is low."""
        return (np.arange(len(self.steps)) + 2) * LATCH_PERIOD - 2 * EDGE

    def clock(self, high):
        points = [(0.0, high)]
        for index in range(len(self.steps) + 1):
            start = index * LATCH_PERIOD
            points += [(start + LATCH_PERIOD / 2, high), (start + LATCH_PERIOD / 2 + EDGE, 0.0),
                       (start + LATCH_PERIOD - EDGE, 0.0), (start + LATCH_PERIOD, high)]
        return points

    def source(self, sign):
        points = [(0.0, LATCH_COMMON + sign * self.steps[0] / 2)]
        for index, step in enumerate(self.steps):
            change = (index + 1) * LATCH_PERIOD + LATCH_PERIOD / 4
            points += [(change, points[-1][1]), (change + EDGE, LATCH_COMMON + sign * step / 2)]
        points.append((self.stop, points[-1][1]))
        return points


def latch_plan():
    steps = np.linspace(-LATCH_SPAN, LATCH_SPAN, LATCH_STEPS)
    return LatchPlan(steps, (len(steps) + 1) * LATCH_PERIOD + LATCH_PERIOD / 2)


def latch_deck(environment, plan, high):
    instances = "\n".join(f"x{index} inp inn lat q{index} qb{index} dp{index} dn{index} vddd 0 strongarm"
                          for index in range(LATCHES))
    return fill("latches.sp", {
        "header": environment.header, "netlist": environment.netlist,
        "input_p": pwl(plan.source(+1)), "input_n": pwl(plan.source(-1)), "clock": pwl(plan.clock(high)),
        "latches": instances, "outputs": " ".join(f"q{index}" for index in range(LATCHES)),
        "stop": f"{plan.stop * 1e9:.4f}n",
    })


def read_latches(path, plan, high):
    """Trip point of each latch, as inp - inn, and whether q falls as inp - inn rises."""
    names = [f"q{index}" for index in range(LATCHES)]
    table = read_table(path, ["time"] + names)
    trips, falling = [], []
    for name in names:
        level = value_at(table, name, plan.reads)
        if np.any(np.abs(level - high / 2) < 0.3 * high):
            raise BlockError(f"latch output {name} is mid-level where it is read")
        decided = level > high / 2
        changes = np.nonzero(decided[1:] != decided[:-1])[0]
        if len(changes) != 1:
            raise BlockError(f"latch output {name} changes {len(changes)} times over the staircase, not once")
        index = changes[0]
        trips.append((plan.steps[index] + plan.steps[index + 1]) / 2)
        falling.append(bool(decided[index]))
    return np.array(trips), np.array(falling)
