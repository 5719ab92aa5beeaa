#!/usr/bin/env python3
"""Spectral figures of a coherently sampled record: SNDR, SNR, THD in the signal band.

numpy does the FFT post-processing only; the loop, the sizing and the judging are Tcl.

  spectrum.py FILE --n N --bin K --osr OSR [--col C] [--skip S] [--fs-amp A]
              [--time] [--psd OUT]

FILE holds whitespace-separated columns; column C (default 0) from line S on (after the
first S samples, the start-up) gives exactly N samples. The tone must sit on bin K, a
prime, so that N samples hold a whole number of its periods and every harmonic lands on
its own bin (coherent sampling); a record whose tone is off that bin is refused. A tone
less than TONE_MIN_DB above the mean in-band noise per bin is too weak to judge either
way: "tone_found 0", and the figures are printed unjudged (a sweep's lowest levels).
Prints "key value" lines. --time adds the SNDR found in the time domain (a low-pass FIR
and a least-squares sine fit), an independent check of the spectral figure. --psd
writes "bin freq/fs dBFS" lines of the one-sided spectrum for the plots.
"""
import sys

import numpy as np

SIG_HALF = 2      # bins each side of the tone counted as signal (Hann main lobe is +-1)
HARM_HALF = 1     # bins each side of a harmonic (a coherent harmonic fills k-1..k+1 under Hann)
DC_BINS = 3       # bins 0..2 hold DC and its Hann leakage
HARMONICS = 9     # harmonics 2..9 make up the distortion
OFFBIN_LIMIT = 0.01   # a tone estimated more than this many bins off K is refused
TONE_MIN_DB = 20.0    # a tone is judged (off-bin, wrong bin) only this far above the noise per bin
NOISE_SIGMAS = 5.0    # the off-bin limit widens by this many standard deviations of the estimate


def fail(msg):
    print(f"spectrum.py: {msg}", file=sys.stderr)
    sys.exit(1)


def is_prime(k):
    if k < 2:
        return False
    i = 2
    while i * i <= k:
        if k % i == 0:
            return False
        i += 1
    return True


def read_record(path, col, skip, n):
    vals = []
    try:
        fh = open(path)
    except OSError as e:
        fail(f"{path}: {e.strerror}")
    with fh:
        for lineno, line in enumerate(fh, 1):
            f = line.split()
            if not f or f[0].startswith('#'):
                continue
            if col >= len(f):
                fail(f"{path}:{lineno}: no column {col} (the line has {len(f)})")
            try:
                vals.append(float(f[col]))
            except ValueError:
                fail(f"{path}:{lineno}: \"{f[col]}\" is not a number")
    x = np.asarray(vals[skip:skip + n], dtype=float)
    if len(x) < n:
        fail(f"{path}: {len(vals)} samples, {skip} skipped, {n} needed")
    if not np.all(np.isfinite(x)):
        fail(f"{path}: a sample is not a finite number")
    return x


def power_spectrum(x):
    """One-sided power per bin, scaled so that a sine of amplitude a sums to a^2/2 over
    its lobe: P = 2 |X|^2 / (N sum w^2), periodic Hann window."""
    n = len(x)
    w = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(n) / n)
    X = np.fft.rfft(x * w)
    return 2.0 * np.abs(X) ** 2 / (n * np.sum(w ** 2))


def tone_offset(p, k, floor=0.0):
    """Offset d of the tone from bin k, in bins (|d| < 1), from bins k-1 and k+1, and
    the scatter of that estimate that a noise floor of `floor` per bin gives.

    The periodic Hann window's kernel is |W(x)| = |sin(pi x)| / (pi |x| |1 - x^2|) up to
    terms of order (pi/N)^2, so a lone tone at k + d gives
        r = |X(k+1)| / |X(k-1)| = (1 + d)(2 + d) / ((1 - d)(2 - d)).
    In s = (r - 1)/(r + 1) = 3 d / (2 + d^2) that is the quadratic s d^2 - 3 d + 2 s = 0,
    whose root inside (-1, 1) is taken in the form that needs no division by s.
    s itself is about 1.5 d: read as the offset, it refused tones 0.0067 bin off.

    Noise moves each neighbour's magnitude by its in-phase part, of variance floor/2;
    carried through s and d to first order that is about (2/3) sqrt(floor / p[k]) at
    d = 0, 0.067 bin for a tone 20 dB above the floor (0.06 measured)."""
    m = np.sqrt(p)
    a, c = m[k - 1], m[k + 1]
    if a + c == 0.0:
        return 0.0, 0.0
    s = (c - a) / (c + a)
    q = np.sqrt(9.0 - 8.0 * s * s)
    d = 4.0 * s / (3.0 + q)
    dd_ds = 4.0 / (3.0 + q) + 32.0 * s * s / (q * (3.0 + q) ** 2)
    sd_s = np.sqrt(2.0 * (a * a + c * c) * floor) / (a + c) ** 2
    return float(d), float(dd_ds * sd_s)


def analyse(x, k, osr, fs_amp):
    n = len(x)
    if k <= DC_BINS + SIG_HALF or k >= n // (2 * osr) - SIG_HALF:
        fail(f"bin {k} is not inside the band (bins {DC_BINS + SIG_HALF + 1}..{n // (2 * osr) - SIG_HALF - 1} of {n} at OSR {osr})")
    if np.all(x == x[0]):
        fail(f"the record is constant ({x[0]:g}) over its {n} samples: nothing to measure (a stuck modulator?)")
    p = power_spectrum(x - np.mean(x))
    band = n // (2 * osr)           # last bin inside fs/(2 OSR)
    sig = slice(k - SIG_HALF, k + SIG_HALF + 1)
    psig = float(np.sum(p[sig]))
    mask = np.zeros(len(p), dtype=bool)
    mask[DC_BINS:band + 1] = True
    mask[sig] = False
    pnd = float(np.sum(p[mask]))
    harm = []
    hmask = np.zeros(len(p), dtype=bool)
    for h in range(2, HARMONICS + 1):
        kh = (h * k) % n
        if kh > n // 2:
            kh = n - kh
        if DC_BINS <= kh <= band:
            s = slice(max(kh - HARM_HALF, DC_BINS), min(kh + HARM_HALF, band) + 1)
            harm.append((h, float(np.sum(p[s]))))
            hmask[s] = True
        else:
            harm.append((h, 0.0))
    hmask &= mask
    pharm = float(np.sum(p[hmask]))
    pnoise = pnd - pharm
    # Whether there is a tone to judge at all: the largest in-band line against the mean
    # noise per bin. That mean leaves out the lobe of the largest line too, so that a
    # strong tone on another bin than K is not averaged into its own reference and is
    # still caught as a wrong --bin. Below TONE_MIN_DB the neighbours of bin K are
    # noise, their ratio says nothing of the offset, and a refusal would be noise.
    inband = p[DC_BINS:band + 1]
    peak = int(np.argmax(inband)) + DC_BINS
    quiet = mask & ~hmask
    quiet[max(peak - SIG_HALF, 0):peak + SIG_HALF + 1] = False
    floor = float(np.mean(p[quiet])) if np.any(quiet) else 0.0
    found = bool(p[peak] > floor * 10.0 ** (TONE_MIN_DB / 10.0))
    d, sd = tone_offset(p, k, floor)
    if found:
        # The offset first while the tone is near K (within a bin the neighbour ratio
        # still holds): "0.5 bin off" says more than "on bin K+1". An offset matters by
        # the leakage it spreads, 0.0028 d^2 of the tone's power. Where noise moves
        # the estimate by more than OFFBIN_LIMIT (a tone less than ~45 dB above the
        # floor per bin), an offset of NOISE_SIGMAS of that scatter leaks only about
        # 0.05/B of the in-band noise (B bins), so the limit widens by that much
        # rather than refuse a coherent record for its noise.
        tol = OFFBIN_LIMIT + NOISE_SIGMAS * sd
        if abs(peak - k) <= 1 and abs(d) > tol:
            fail(f"the tone is {d:+.4f} bin off bin {k} (limit {tol:.4f}): not coherent (N samples must hold exactly K periods)")
        if peak != k:
            fail(f"the largest in-band line is on bin {peak}, not on bin {k}: the tone is not where --bin says (wrong bin)")
    fs_pow = fs_amp ** 2 / 2.0
    db = lambda v: 10.0 * np.log10(v) if v > 0 else -999.0
    # a clean synthetic tone can leave no noise at all: +999 rather than a division by 0
    ratio = lambda a, b: db(a / b) if b > 0 else (999.0 if a > 0 else -999.0)
    out = {
        'n': n, 'bin': k, 'osr': osr, 'band_bins': band,
        'sig_dbfs': db(psig / fs_pow),
        'amp': float(np.sqrt(2 * psig)),
        'sndr': ratio(psig, pnd),
        'snr': ratio(psig, pnoise),
        'thd': ratio(pharm, psig),
        'noise_dbfs': db(pnoise / fs_pow),
        'offbin': d,
        'tone_found': int(found),
    }
    for h, ph in harm[:2]:
        out[f'hd{h}'] = ratio(ph, psig) if ph > 0 else -999.0
    return out, p


def time_sndr(x, k, osr):
    """SNDR without the spectrum of the record: a Blackman windowed-sinc low-pass FIR
    keeps the band, a least-squares fit of a sine at the known frequency (with DC)
    takes the signal, and what is left is noise and distortion."""
    n = len(x)
    taps = 8191 if n >= 4 * 8191 else (n // 4) | 1
    fc = 1.0 / (2 * osr)                        # band edge as a fraction of fs
    m = np.arange(taps) - (taps - 1) / 2
    h = 2 * fc * np.sinc(2 * fc * m) * np.blackman(taps)
    h /= np.sum(h)
    y = np.convolve(x, h, mode='valid')
    t = np.arange(len(y)) + (taps - 1) / 2
    w = 2 * np.pi * k / n
    A = np.column_stack([np.sin(w * t), np.cos(w * t), np.ones_like(t)])
    coef, *_ = np.linalg.lstsq(A, y, rcond=None)
    res = y - A @ coef
    psig = (coef[0] ** 2 + coef[1] ** 2) / 2
    return 10 * np.log10(psig / np.mean(res ** 2))


def main(argv):
    import argparse

    class Parser(argparse.ArgumentParser):
        # argparse's own refusal is a usage block and a message: one line, as elsewhere
        def error(self, message):
            fail(f"{message} (usage: spectrum.py FILE --n N --bin K --osr OSR [--col C] [--skip S] [--fs-amp A] [--time] [--psd OUT])")

    ap = Parser(prog='spectrum.py', add_help=True)
    ap.add_argument('file')
    ap.add_argument('--n', type=int, required=True)
    ap.add_argument('--bin', type=str, required=True)
    ap.add_argument('--osr', type=int, required=True)
    ap.add_argument('--col', type=int, default=0)
    ap.add_argument('--skip', type=int, default=0)
    ap.add_argument('--fs-amp', type=float, default=1.0)
    ap.add_argument('--time', action='store_true')
    ap.add_argument('--psd')
    try:
        a = ap.parse_args(argv)
    except SystemExit as e:
        sys.exit(1 if e.code else 0)
    try:
        k = int(a.bin)
    except ValueError:
        fail(f"--bin {a.bin} is not a whole bin: coherent sampling puts the tone on an integer bin")
    if not is_prime(k):
        fail(f"--bin {k} is not a prime: harmonics and the window's lobes could share bins")
    if a.n < 64 or a.n & (a.n - 1):
        fail(f"--n {a.n} is not a power of two of 64 or more")
    if a.osr < 1:
        fail(f"--osr {a.osr} is not 1 or more")
    if a.col < 0 or a.skip < 0:
        fail(f"--col {a.col} and --skip {a.skip} count from 0")
    if not a.fs_amp > 0:
        fail(f"--fs-amp {a.fs_amp} is not a positive amplitude")
    x = read_record(a.file, a.col, a.skip, a.n)
    out, p = analyse(x, k, a.osr, a.fs_amp)
    if a.time:
        out['sndr_time'] = time_sndr(x, k, a.osr)
    for key, v in out.items():
        print(f"{key} {v:.6g}" if isinstance(v, float) else f"{key} {v}")
    if a.psd:
        fs_pow = a.fs_amp ** 2 / 2.0
        with open(a.psd, 'w') as fh:
            for i in range(1, len(p)):
                fh.write(f"{i} {i / a.n:.8g} {10 * np.log10(max(p[i], 1e-30) / fs_pow):.4f}\n")


if __name__ == '__main__':
    main(sys.argv[1:])
