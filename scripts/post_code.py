#!/usr/bin/env python3
# ============================================================================
# post_code.py
# Code error, SNDR and fitted delay of a code run
# ============================================================================

import argparse
import os

import numpy as np

import adcmeas

BITS = [f"code{bit}" for bit in range(7, -1, -1)]


def header(path):
    try:
        with open(path) as handle:
            return handle.readline().split()
    except OSError as error:
        raise adcmeas.MeasureError(f"cannot read {path}: {error.strerror}")


def figures(path, vref, first, record, latency, signal_bin):
    names = ["time", "clk_src", "srcp", "srcn", "valid"] + BITS
    counted = "counted" in header(path)
    table = adcmeas.read_table(path, names + ["counted"] if counted else names)
    time = table["time"]
    high = np.max(table["clk_src"])
    falls = adcmeas.crossings(time, table["clk_src"], high / 2, -1)

    # the deck marks the time from which its state was checked as settled
    if counted:
        marked = np.interp(falls, time, table["counted"]) >= 0.5
        if not np.any(marked):
            raise adcmeas.MeasureError("no clock edge inside the counted time")
        first = int(np.argmax(marked))
    if len(falls) < first + record + latency:
        raise adcmeas.MeasureError(f"{len(falls)} clock periods, {first + record + latency} needed")

    edges = falls[first:first + record]
    reads = falls[first + latency:first + latency + record]
    valid = np.interp(reads, time, table["valid"])
    if np.any(valid < 0.5):
        raise adcmeas.MeasureError("output not valid at a read time")

    codes = adcmeas.read_codes(time, [table[name] for name in BITS], reads)
    source = table["srcp"] - table["srcn"]
    largest, delay = adcmeas.code_error(time, source, edges, codes, vref)
    return {
        "max_error_lsb": largest,
        "sndr32_db": adcmeas.sndr(codes, signal_bin),
        "fit_delay_ps": delay * 1e12,
        "codes": codes,
        "edges": edges,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="?", help="wrdata file (default: code.dat in SIGNOFF_DIR)")
    parser.add_argument("--vref", type=float, default=0.5)
    parser.add_argument("--first", type=int, default=6,
                        help="first sampled clock period, where the data has no counted column")
    parser.add_argument("--record", type=int, default=32)
    parser.add_argument("--latency", type=int, default=5, help="clock periods from sample to read")
    parser.add_argument("--bin", type=int, default=15, help="signal bin of the record")
    parser.add_argument("--codes", action="store_true", help="also print the codes")
    arguments = parser.parse_args()

    path = arguments.data or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "code.dat")
    try:
        result = figures(path, arguments.vref, arguments.first, arguments.record,
                         arguments.latency, arguments.bin)
    except adcmeas.MeasureError as error:
        adcmeas.fail(str(error))

    if arguments.codes:
        print("codes:", " ".join(str(code) for code in result["codes"]))
    print(f"max_error_lsb = {result['max_error_lsb']:.0f}")
    print(f"sndr32_db = {result['sndr32_db']:.2f}")
    print(f"fit_delay_ps = {result['fit_delay_ps']:.0f}")


if __name__ == "__main__":
    main()
