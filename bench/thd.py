#!/usr/bin/env python3
import sys

import numpy

USAGE = "usage: thd.py WAVEFORM FREQUENCY [PERIODS [HARMONICS]]\n       thd.py WAVEFORM FREQUENCY PERIODS --lines ORDER..."


def read_waveform(path):
    times = []
    values = []
    with open(path) as source:
        for number, line in enumerate(source, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2:
                raise ValueError(f"{path}:{number}: expected time and value, got '{line.strip()}'")
            try:
                times.append(float(words[0]))
                values.append(float(words[1]))
            except ValueError:
                if number == 1 and not times:
                    continue
                raise ValueError(f"{path}:{number}: not a number in '{line.strip()}'")
    if not times:
        raise ValueError(f"{path}: no samples")
    return numpy.array(times), numpy.array(values)


# the last whole periods on a uniform step, so that the tone and its
# harmonics fall on bins of a rectangular-window FFT; returns the peak
# amplitude of each bin and the count of samples
def spectrum(times, values, frequency, periods):
    if not numpy.all(numpy.isfinite(values)) or not numpy.all(numpy.isfinite(times)):
        raise ValueError("the waveform holds a value that is not finite")
    steps = numpy.diff(times)
    if len(steps) < 1 or numpy.any(steps <= 0):
        raise ValueError("the time column does not rise")
    step = numpy.median(steps)
    if numpy.max(numpy.abs(steps - step)) > 1e-3 * step:
        raise ValueError("the time step is not uniform")
    per_period = 1.0 / (frequency * step)
    if abs(per_period - round(per_period)) > 1e-3 * per_period:
        raise ValueError(f"a period of {1 / frequency:g} s is not a whole number of steps of {step:g} s")
    count = int(round(per_period)) * periods
    if len(values) < count:
        raise ValueError(f"{len(values)} samples hold fewer than {periods} periods ({count} samples)")
    return numpy.abs(numpy.fft.rfft(values[-count:])) * 2.0 / count, count


def thd(times, values, frequency, periods=8, harmonics=9):
    amplitudes, count = spectrum(times, values, frequency, periods)
    if harmonics * periods >= count // 2:
        raise ValueError("the step is too coarse for the harmonics asked for")
    fundamental = amplitudes[periods]
    if fundamental <= 0:
        raise ValueError("the waveform holds no tone")
    overtones = amplitudes[[k * periods for k in range(2, harmonics + 1)]]
    return float(numpy.sqrt(numpy.sum(overtones ** 2)) / fundamental), float(fundamental)


# peak amplitudes at multiples of a base frequency, such as the two tones
# and their intermodulation products
def lines(times, values, frequency, periods, orders):
    amplitudes, count = spectrum(times, values, frequency, periods)
    for order in orders:
        if order < 1 or order * periods >= count // 2:
            raise ValueError(f"order {order} lies outside the spectrum of {count} samples")
    return [float(amplitudes[order * periods]) for order in orders]


def main(arguments):
    orders = None
    if "--lines" in arguments:
        split = arguments.index("--lines")
        arguments, orders = arguments[:split], arguments[split + 1:]
        if len(arguments) != 3 or not orders:
            print(USAGE, file=sys.stderr)
            return 2
    if len(arguments) not in (2, 3, 4):
        print(USAGE, file=sys.stderr)
        return 2
    try:
        path = arguments[0]
        frequency = float(arguments[1])
        periods = int(arguments[2]) if len(arguments) > 2 else 8
        harmonics = int(arguments[3]) if len(arguments) > 3 else 9
        times, values = read_waveform(path)
        if orders is not None:
            orders = [int(order) for order in orders]
            for order, amplitude in zip(orders, lines(times, values, frequency, periods, orders)):
                print(f"line_{order} = {amplitude:.6e}")
            return 0
        distortion, fundamental = thd(times, values, frequency, periods, harmonics)
    except (OSError, ValueError) as problem:
        print(f"thd.py: {problem}", file=sys.stderr)
        return 1
    print(f"thd = {distortion:.6e}")
    print(f"fundamental = {fundamental:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
