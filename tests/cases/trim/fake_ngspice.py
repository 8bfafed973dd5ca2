import os
import re
import sys
from pathlib import Path


def threshold(code, temp):
    volts = float(os.environ.get("FAKE_VTH0", "2.9")) * (1 + float(os.environ.get("FAKE_STEP", "0.0065")) * code)
    volts *= 1 + float(os.environ.get("FAKE_TEMPCO", "0")) * (temp - 27)
    return volts + (float(os.environ.get("FAKE_JUMP_85", "0")) if temp == 85 else 0.0)


def supply(ramp, time):
    points = list(zip(ramp[0::2], ramp[1::2]))
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def main():
    mode = os.environ.get("FAKE_NGSPICE_MODE", "good")
    deck = Path(sys.argv[-1]).read_text()
    if mode == "exit":
        return 3
    if mode == "error":
        print("Error: unknown subckt: xdut vdd 0 trim4 trim3 trim2 trim1 trim0 vok disloc")
        return 0

    control = deck.split(".control", 1)[1]
    levels, temp, ramp, step, stop = {}, 27.0, [], 1e-4, 0.0
    for line in control.splitlines():
        if match := re.match(r"alter vlevel(\d) dc=(\d)", line):
            levels[int(match[1])] = int(match[2])
        elif match := re.match(r"option temp=(\S+)", line):
            temp = float(match[1])
        elif match := re.match(r"alter @vsup\[pwl\] = \[ (.*) \]", line):
            ramp = [float(word) for word in match[1].split()]
        elif match := re.match(r"tran (\S+) (\S+)", line):
            step, stop = float(match[1]), float(match[2])
            print(f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000")
        elif match := re.match(r"wrdata (\S+)", line):
            code = sum(levels.get(bit, 0) << bit for bit in range(5))
            code -= 32 if code >= 16 else 0
            edge = threshold(code, temp)
            rows = [" time v(vdd) v(vok)"]
            if mode == "garbled":
                rows.append(" 0.0 nan-ish")
            for index in range(int(round(stop / step)) + 1):
                time = index * step
                vdd = supply(ramp, time)
                share = 0.0 if mode == "nocross" else min(1.0, max(0.0, (vdd - edge) / 0.002 + 0.5))
                rows.append(f" {time:.10e} {vdd:.10e} {vdd * share:.10e}")
            Path(match[1]).write_text("\n".join(rows) + "\n")
    return 0


sys.exit(main())
