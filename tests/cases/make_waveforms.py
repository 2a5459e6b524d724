"""Writes the guard's test waveforms in ngspice wrdata form (time, value pairs).

    python3 tests/cases/make_waveforms.py

Every .txt file beside this script is written by it.
"""

import math
from pathlib import Path

HERE = Path(__file__).parent
PERIOD = 1e-6
CYCLES = 20
OFFSET = 1.65
EXPECTED = 0.35
STEPS = 40


def write(name, envelope, clip=None, cycles=None):
    """clip limits the sine, in every cycle or only in the cycle numbers of cycles."""
    lines = []
    count = CYCLES * STEPS + STEPS // 4
    for step in range(count + 1):
        t = step * PERIOD / STEPS
        v = envelope(t / PERIOD) * math.sin(2 * math.pi * t / PERIOD)
        if clip is not None and (cycles is None or step // STEPS in cycles):
            v = max(-clip, min(clip, v))
        lines.append(f"{t:.9e} {OFFSET + v:.9e}")
    (HERE / name).write_text("\n".join(lines) + "\n")


def linear(drift):
    # per-cycle amplitude a_i = A (1 + s (i + 0.5)); over the last ten cycles (a_19 - a_10) / mean = drift
    slope = drift / (9 - drift * (CYCLES - 5))
    return lambda cycles: EXPECTED * (1 + slope * cycles)


write("settled.txt", lambda cycles: EXPECTED)
write("drift_1p9.txt", linear(0.019))
write("drift_2p1.txt", linear(0.021))
write("drift_minus_2p1.txt", linear(-0.021))
write("amplitude_0p51.txt", lambda cycles: 0.51 * EXPECTED)
write("amplitude_0p49.txt", lambda cycles: 0.49 * EXPECTED)
write("dying.txt", lambda cycles: EXPECTED * math.exp(-0.05 * cycles))
write("growing.txt", lambda cycles: 0.2 * EXPECTED * math.exp(0.05 * cycles))
write("clipped.txt", lambda cycles: 2 * EXPECTED, clip=EXPECTED)


def clipped_at(fraction, cycles):
    # the clip at EXPECTED keeps the half peak-to-peak of the clipped cycles equal to the others'
    return lambda t: EXPECTED / fraction if int(t) in cycles else EXPECTED


# cycles 14 and 15 sit in the middle of the guard's last ten
write("clipped_middle.txt", clipped_at(0.5, (14, 15)), clip=EXPECTED, cycles=(14, 15))
# one cycle clipped at 90.5 % and 91.5 % of its peak: rms 0.753 and 0.749 of the half peak-to-peak
write("crest_0p753.txt", clipped_at(0.905, (14,)), clip=EXPECTED, cycles=(14,))
write("crest_0p749.txt", clipped_at(0.915, (14,)), clip=EXPECTED, cycles=(14,))
(HERE / "garbled.txt").write_text("0.0 1.65\n1e-8 1.66\n2e-8 volts\n")
(HERE / "three_columns.txt").write_text("0.0 1.65 0.0\n1e-8 1.66 1e-8\n2e-8 1.67 2e-8\n")
(HERE / "garbled_four.txt").write_text("0.0 1.65 0.0 1.3 0.0 1.65 0.0 2.0\n1e-8 1.66 1e-8 1.31 1e-8 1.64 1e-8 1.99\n2e-8 1.67 2e-8 volts 2e-8 1.63 2e-8 1.98\n")
