#!/usr/bin/env python3
# ============================================================================
# replica_loops.py
# Stability of the replica loops in bias
# ============================================================================

import argparse
import os
import re
import subprocess
import sys

import numpy as np

import adcmeas

# feedback device of each replica loop, whose gate is the loop's break point
LOOPS = {"vbref1": "xmac", "vbref2": "xmbc"}


# ----------------------------------------------------------------------------
# Netlist with the loops opened
# ----------------------------------------------------------------------------

def opened_bias(netlist):
    """Copy of subcircuit bias as bias_opened, each feedback gate on its own port."""
    lines = netlist.splitlines()
    start = [i for i, line in enumerate(lines) if re.match(r"\.subckt\s+bias\s", line, re.I)]
    if len(start) != 1:
        raise adcmeas.MeasureError(f"{len(start)} subcircuits named bias in the netlist")

    # joined continuation lines keep every device on one line
    body = []
    for line in lines[start[0]:]:
        if line.startswith("+") and body:
            body[-1] += " " + line[1:].strip()
        else:
            body.append(line)
        if re.match(r"\.ends\b", line, re.I):
            break
    else:
        raise adcmeas.MeasureError("subcircuit bias has no .ends")

    header = body[0].split()
    for net in LOOPS:
        if net not in header[2:]:
            raise adcmeas.MeasureError(f"bias has no port {net}")
    opened = [" ".join([".subckt", "bias_opened"] + header[2:] + [f"{net}_gate" for net in LOOPS])]

    found = {net: 0 for net in LOOPS}
    for line in body[1:]:
        fields = line.split()
        for net, device in LOOPS.items():
            if fields and fields[0].lower() == device:
                if len(fields) < 5 or fields[2] != net:
                    raise adcmeas.MeasureError(f"{device} does not have its gate on {net}")
                fields[2] = f"{net}_gate"
                line = " ".join(fields)
                found[net] += 1
        opened.append(line)
    for net, count in found.items():
        if count != 1:
            raise adcmeas.MeasureError(f"{count} devices {LOOPS[net]} in bias")
    return "\n".join(opened) + "\n"


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

DECK = """\
* replica loops of bias, {case}
.include {header}
.include {netlist}
.include bias_opened.spice

vvdda    vdda  0  {vdd}
iibias   vdda  ibias  10u
vvcm     vcm   0  0.6
vphh     phh   0  {vdd}
vphs     phs   0  0

xbias    ibias vbn vbncas vbp vbpcas vcmx vbref1 vbref2 vdda 0 vbref1_gate vbref2_gate bias_opened

* single-ended Middlebrook probes at the feedback gates
vprb1    vbref1 vbref1_gate dc 0 ac 0
iprb1    0      vbref1_gate dc 0 ac 0
vprb2    vbref2 vbref2_gate dc 0 ac 0
iprb2    0      vbref2_gate dc 0 ac 0

{loads}
.control
set num_threads=1
op
print v(vbref1) v(vbref2) v(vcmx) v(vbn)
{probes}
quit
.endc
.end
"""

PROBE = """\
alter @vprb{n}[acmag] = 1
ac dec 20 1k 10g
set voltage = $curplot
alter @vprb{n}[acmag] = 0
alter @iprb{n}[acmag] = 1
ac dec 20 1k 10g
set current = $curplot
alter @iprb{n}[acmag] = 0
let tv = -{{$voltage}}.v(vbref{n}) / {{$voltage}}.v(vbref{n}_gate)
let iv = {{$current}}.vprb{n}#branch
let ti = -iv / (1 + iv)
let t{n} = (tv*ti - 1) / (tv + ti + 2)
let t_re = real(t{n})
let t_im = imag(t{n})
set wr_singlescale
set wr_vecnames
wrdata {case}_{n}.dat t_re t_im
"""

# every CMFB refreshes its caps from vbref while its stage holds
LOADS = """\
* CMFB of stage 1 and of stages 2 to 6 in their refresh phase
voutcm   outcm 0  0.6
vcmfb1   cmfb1 0  0.5
vcmfb2   cmfb2 0  0.5
xload1   outcm outcm vcm vbref1 cmfb1 phs phh vdda 0 cmfb1
xload2   outcm outcm vcm vbref2 cmfb2 phs phh vdda 0 cmfb2
xload3   outcm outcm vcm vbref2 cmfb2 phs phh vdda 0 cmfb2
xload4   outcm outcm vcm vbref2 cmfb2 phs phh vdda 0 cmfb2
xload5   outcm outcm vcm vbref2 cmfb2 phs phh vdda 0 cmfb2
xload6   outcm outcm vcm vbref2 cmfb2 phs phh vdda 0 cmfb2
"""


def run_case(folder, case, loaded, header, netlist, vdd):
    probes = "".join(PROBE.format(n=n, case=case) for n in (1, 2))
    deck = DECK.format(case=case, header=header, netlist=netlist, vdd=vdd,
                       loads=LOADS if loaded else "", probes=probes)
    path = os.path.join(folder, f"{case}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, f"{case}.log"), "w") as log:
        status = subprocess.run(["ngspice", "-b", f"{case}.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise adcmeas.MeasureError(f"ngspice failed on {case}.sp (see {case}.log)")


def read_loop(path):
    table = adcmeas.read_table(path, ["frequency", "t_re", "t_im"])
    return table["frequency"], table["t_re"] + 1j * table["t_im"]


def figures(paths):
    """Worst phase and gain margins and least DC gain over the loop files."""
    if not paths:
        raise adcmeas.MeasureError("no loop file")
    margins, gain_margins, gains = [], [], []
    for path in paths:
        frequency, loop = read_loop(path)
        gain_db, margin, _ = adcmeas.loop_figures(frequency, loop)
        gains.append(gain_db)
        margins.append(margin)
        gain_margins.append(adcmeas.gain_margin(frequency, loop))
    return {"gain_db": min(gains), "phase_margin_deg": min(margins),
            "gain_margin_db": min(gain_margins)}


def main():
    parser = argparse.ArgumentParser(description="replica loop margins")
    parser.add_argument("data", nargs="*", help="loop files to read instead of simulating")
    arguments = parser.parse_args()

    try:
        if arguments.data:
            paths = arguments.data
        else:
            folder = os.environ.get("SIGNOFF_DIR")
            header = os.environ.get("SIGNOFF_HEADER")
            netlist = os.environ.get("SIGNOFF_NETLIST")
            vdd = os.environ.get("SIGNOFF_VDD")
            if not (folder and header and netlist and vdd):
                raise adcmeas.MeasureError("SIGNOFF_DIR, _HEADER, _NETLIST and _VDD must be set")
            try:
                with open(netlist) as handle:
                    text = handle.read()
            except OSError as error:
                raise adcmeas.MeasureError(f"cannot read {netlist}: {error.strerror}")
            with open(os.path.join(folder, "bias_opened.spice"), "w") as handle:
                handle.write(opened_bias(text))
            paths = []
            for case, loaded in (("unloaded", False), ("loaded", True)):
                run_case(folder, case, loaded, header, netlist, vdd)
                paths += [os.path.join(folder, f"{case}_{n}.dat") for n in (1, 2)]
        result = figures(paths)
    except adcmeas.MeasureError as error:
        adcmeas.fail(str(error))

    for name, value in result.items():
        print(f"{name} = {value:.2f}")


if __name__ == "__main__":
    main()
