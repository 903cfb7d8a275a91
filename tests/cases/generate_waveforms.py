"""Writes the synthetic rectifier waveforms used by the steady-state tests."""

import math
import os

HERE = os.path.dirname(os.path.abspath(__file__))
PERIOD = 1 / 900e6
HEADER = ("time", "v_rfp", "v_rfn", "i_rfp", "i_rfn", "v_dd", "i_load", "i_store", "v_bp", "v_bn")


def rows(store_current, cycles=12, steps=32):
    # a 20 kohm resistor across the port, 2 V peak differential: 100 uW in
    # a 100 kohm load at 1.5 V with 5 mV of ripple at twice the rf: 22.5 uW out
    time, samples = 0.0, []
    step = 0
    while time <= cycles * PERIOD * (1 + 1e-12):
        phase = 2 * math.pi * time / PERIOD
        v_rfp = 0.9 + math.sin(phase)
        v_rfn = 0.9 - math.sin(phase)
        i_rfp = (v_rfp - v_rfn) / 20e3
        v_dd = 1.5 + 0.005 * math.cos(2 * phase)
        samples.append((time, v_rfp, v_rfn, i_rfp, -i_rfp, v_dd, v_dd / 100e3,
                        store_current + 2e-6 * math.cos(2 * phase),
                        0.9 + 1.1 * math.sin(phase), 0.9 - 1.1 * math.sin(phase)))
        # uneven steps, as the simulator takes them
        time += PERIOD / steps * (1.3 if step % 2 else 0.7)
        step += 1
    return samples


def write(name, samples, header=HEADER):
    with open(os.path.join(HERE, name), "w") as handle:
        handle.write(" ".join(header) + "\n")
        for sample in samples:
            handle.write(" ".join("%.9e" % value for value in sample) + "\n")


def main():
    # store current 0.5% of the load's, settled
    write("port_resistor.tsv", rows(0.075e-6))
    # store current 2% of the load's, still settling
    write("store_settling.tsv", rows(0.3e-6))

    short = rows(0.075e-6, cycles=3)
    write("waveform_missing_column.tsv", [sample[:7] + sample[8:] for sample in short],
          HEADER[:7] + HEADER[8:])
    with open(os.path.join(HERE, "waveform_garbled.tsv"), "w") as handle:
        handle.write(" ".join(HEADER) + "\n")
        for number, sample in enumerate(short):
            fields = ["%.9e" % value for value in sample]
            if number == 40:
                fields[5] = "1.5O0e+00"
            handle.write(" ".join(fields) + "\n")
    with open(os.path.join(HERE, "waveform_short_line.tsv"), "w") as handle:
        handle.write(" ".join(HEADER) + "\n")
        for number, sample in enumerate(short):
            fields = ["%.9e" % value for value in sample]
            handle.write(" ".join(fields[:-1] if number == 30 else fields) + "\n")
    open(os.path.join(HERE, "waveform_empty.tsv"), "w").close()


if __name__ == "__main__":
    main()
