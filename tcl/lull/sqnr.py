#!/usr/bin/env python3
"""In-band SQNR of a coherent record by FFT."""

import argparse
import sys

import numpy as np


def read_record(path):
    values = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            try:
                value = float(text)
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number: {text!r}")
            if not np.isfinite(value):
                raise ValueError(f"{path}:{number}: not a finite number: {text!r}")
            values.append(value)
    return np.array(values)


def sqnr_db(record, cycles, bit_rate, band):
    spectrum = np.abs(np.fft.rfft(record)) ** 2
    frequencies = np.arange(len(spectrum)) * bit_rate / len(record)
    in_band = (frequencies >= band[0]) & (frequencies <= band[1])
    if not in_band[cycles]:
        raise ValueError(f"the tone bin {cycles} lies outside the band")
    signal = spectrum[cycles]
    noise = spectrum[in_band].sum() - signal
    if signal <= 0.0:
        raise ValueError("the record holds no tone")
    if noise <= 0.0:
        raise ValueError("the record holds no in-band noise, so the SQNR is undefined")
    return 10.0 * np.log10(signal / noise)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record")
    parser.add_argument("--bits", type=int, required=True)
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--fbit", type=float, required=True)
    parser.add_argument("--band", type=float, nargs=2, required=True)
    arguments = parser.parse_args()

    # Read and check the record
    try:
        record = read_record(arguments.record)
    except (OSError, ValueError) as error:
        print(f"sqnr.py: {error}", file=sys.stderr)
        return 1
    if len(record) != arguments.bits:
        print(f"sqnr.py: {arguments.record} holds {len(record)} values, not {arguments.bits}",
              file=sys.stderr)
        return 1
    if not 0 < arguments.cycles < arguments.bits // 2:
        print(f"sqnr.py: {arguments.cycles} cycles do not fit {arguments.bits} values",
              file=sys.stderr)
        return 1

    # Compute the figure
    try:
        value = sqnr_db(record, arguments.cycles, arguments.fbit, arguments.band)
    except ValueError as error:
        print(f"sqnr.py: {error}", file=sys.stderr)
        return 1
    print(f"sqnr_db {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
