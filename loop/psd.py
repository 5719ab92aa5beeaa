#!/usr/bin/env python3
"""Welch's estimate of a record's one-sided power spectral density (numpy's FFT only).

  psd.py FILE --fs FS --nseg N ?--column K?

FILE holds one sample a line, or with --column K whitespace-separated columns of which
column K (from 0) is the record: ngspice's wrdata writes "time value" lines, and a
record of millions of samples is read in place rather than rewritten without its time.
Periodic Hann windows of N samples (a power of two), no overlap, each segment's mean
removed, periodograms averaged. Prints "f P" lines, P in units^2/Hz, for the bins
1 .. N/2-1.
"""
import argparse
import sys

import numpy as np


def fail(msg):
    print(f"psd.py: {msg}", file=sys.stderr)
    sys.exit(1)


def main(argv):
    ap = argparse.ArgumentParser(prog='psd.py')
    ap.add_argument('file')
    ap.add_argument('--fs', type=float, required=True)
    ap.add_argument('--nseg', type=int, required=True)
    ap.add_argument('--column', type=int, default=None)
    try:
        a = ap.parse_args(argv)
    except SystemExit as e:
        sys.exit(1 if e.code else 0)
    n = a.nseg
    if n < 8 or n & (n - 1):
        fail(f"--nseg {n} is not a power of two of 8 or more")
    if not a.fs > 0:
        fail(f"--fs {a.fs} is not a positive rate")
    if a.column is not None and a.column < 0:
        fail(f"--column {a.column} is not a column number of 0 or more")
    try:
        if a.column is None:
            x = np.loadtxt(a.file, ndmin=1)
        else:
            x = np.loadtxt(a.file, usecols=a.column, ndmin=1)
    except (OSError, ValueError) as e:
        fail(f"{a.file}: {e}")
    nsegs = len(x) // n
    if nsegs < 1:
        fail(f"{a.file}: {len(x)} samples, segments of {n}")
    w = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(n) / n)
    seg = x[:nsegs * n].reshape(nsegs, n)
    seg = seg - seg.mean(axis=1, keepdims=True)
    p = np.mean(np.abs(np.fft.rfft(seg * w, axis=1)) ** 2, axis=0)
    p = 2.0 * p / (a.fs * np.sum(w ** 2))
    for k in range(1, n // 2):
        print(f"{k * a.fs / n:.10g} {p[k]:.10g}")


if __name__ == '__main__':
    main(sys.argv[1:])
