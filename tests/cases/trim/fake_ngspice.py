import os
import re
import sys
from pathlib import Path

BLEND = 0.002  # V over which an output passes from one rail to the other


def number(name, default):
    return float(os.environ.get(name, default))


def offset(deck):
    """Volts of the source on the main sense's r2t in the included top, if any."""
    for path in re.findall(r'(?m)^\.include "(.*)"$', deck):
        if match := re.search(r"(?m)^voffset \S+ \S+ dc (\S+)$", Path(path).read_text() if Path(path).is_file() else ""):
            return float(match[1])
    return 0.0


def rising(code, temp, shift):
    volts = (number("FAKE_VTH0", "2.9") - number("FAKE_OFFSET_GAIN", "25") * shift) * (1 + number("FAKE_STEP", "0.0055") * code)
    volts *= 1 + number("FAKE_TEMPCO", "0") * (temp - 27)
    return volts + (number("FAKE_JUMP_85", "0") if temp == 85 else 0.0)


def vbo(code, temp):
    volts = number("FAKE_VBO0", "3.3") * (1 + number("FAKE_STEP", "0.0055") * code)
    volts *= 1 + number("FAKE_VBO_TEMPCO", "0") * (temp - 27)
    return volts


def supply(ramp, time):
    points = list(zip(ramp[0::2], ramp[1::2]))
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def share(vdd, edge):
    return min(1.0, max(0.0, (vdd - edge) / BLEND + 0.5))


def waveform(mode, code, temp, shift, ramp, step, stop):
    """Rows of vdd, vok and bod with both hystereses, from 0 V up. A ramp that reaches its top
    within 1 ms is a power-up, on which the edges come FAKE_EARLY and FAKE_FLAG_EARLY lower."""
    edge, fall = rising(code, temp, shift), vbo(code, temp)
    lockout_edge, release = edge - number("FAKE_HYSTERESIS", "0.1"), fall + number("FAKE_FLAG_HYSTERESIS", "0.1")
    if len(ramp) == 6 and ramp[2] < 1e-3:
        edge -= number("FAKE_EARLY", "0")
        release -= number("FAKE_FLAG_EARLY", "0")
    released, cleared = False, False
    rows = []
    for index in range(int(round(stop / step)) + 1):
        time = index * step
        vdd = supply(ramp, time)
        if mode != "nocross":
            released = vdd > lockout_edge - BLEND if released else vdd > edge + BLEND
        if mode != "noflag":
            cleared = vdd > fall - BLEND if cleared else vdd > release + BLEND
        high = 0.0 if mode == "nocross" else share(vdd, lockout_edge if released else edge)
        free = 0.0 if mode == "noflag" else share(vdd, fall if cleared else release)
        rows.append((time, vdd, vdd * high, vdd * (1 - high * free)))
    return rows


def main():
    mode = os.environ.get("FAKE_NGSPICE_MODE", "good")
    deck = Path(sys.argv[-1]).read_text()
    if mode == "exit":
        return 3
    if mode == "error":
        print("Error: unknown subckt: xdut vdd 0 trim4 trim3 trim2 trim1 trim0 vok bod disloc")
        return 0

    shift = offset(deck)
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
            rows = [" time v(vdd) v(vok) v(bod)"]
            if mode == "garbled":
                rows.append(" 0.0 nan-ish")
            rows += [" ".join(f"{value:.10e}" for value in row) for row in waveform(mode, code, temp, shift, ramp, step, stop)]
            Path(match[1]).write_text("\n".join(rows) + "\n")
    return 0


sys.exit(main())
