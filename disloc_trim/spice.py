import dataclasses
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

from .codes import bits, pattern
from .crossing import read_waveform
from .errors import TrimError
from .ladder import CELL, read_devices

SOURCE_OHMS = 10
DECOUPLING_FARADS = 100e-9
TRIM_OHMS = 1000
LOAD_FARADS = 1e-12
RISE_SECONDS = 1e-3  # 0 V to the start of a window, or to the top of a fall
RISE_POINTS = 200  # breakpoints on the rise, so that ngspice steps at most 5 us through it
HOLD_SECONDS = 1e-3  # at the top of a fall, where the flag releases
FALL_SECONDS = 1e-3  # from the top down to the start of a window
RAMP_RATE = 2.0  # V/s inside a window, slow enough for under 1 mV of lag
MAX_STEP = 100e-6  # s, 0.2 mV of supply at the window's rate
ABOVE_RELEASE = 0.30  # V, top of a fall over the start of its window, past the flag's release
POWERUP_HOLD_SECONDS = 1e-3  # at the level a power-up stops at
POWERUP_MAX_STEP = 0.5e-6  # s

INIT_LINES = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")
TOP_PORTS = ("vdd", "vss", "trim4", "trim3", "trim2", "trim1", "trim0", "vok", "bod")
SENSE_PORTS = ("vdd", "vss", "g", "e1", "e2", "r2t", "d", "share")
SIGNALS = ("vdd", "vok", "bod")

ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                    r"Unable to open input file|Could not find include file|^Too (few|many) parameters for subcircuit|"
                    r"unknown subckt|Can't find model", re.M)
TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")


@dataclasses.dataclass(frozen=True)
class Measurement:
    """One supply ramp at one code and temperature. The window is where the supply moves slowly,
    from start to stop. A rising window reads the edge of vok, or the release of bod when release
    is set; a falling window reads the assertion of bod, after a visit above the flag's release."""

    name: str
    code: int
    temp: float
    start: float
    stop: float
    release: bool = False

    max_step = MAX_STEP

    @property
    def kind(self):
        return "RELEASE" if self.release else "FALL" if self.falling else "RISE"

    @property
    def falling(self):
        return self.stop < self.start

    @property
    def signal(self):
        return "bod" if self.falling or self.release else "vok"

    @property
    def output_rises(self):
        return not self.release

    @property
    def top(self):
        return self.start + ABOVE_RELEASE

    @property
    def window_begins(self):
        return RISE_SECONDS + (HOLD_SECONDS + FALL_SECONDS if self.falling else 0.0)

    @property
    def end_time(self):
        return self.window_begins + abs(self.stop - self.start) / RAMP_RATE

    def ramp(self):
        """Breakpoints of the supply, time and volts in turn."""
        # Long steps through the hold's release have landed a unit netlist of the core on false
        # states of the kit's resistor model, so the rise is cut into short pieces.
        first = self.top if self.falling else self.start
        rise = [value for index in range(1, RISE_POINTS + 1) for value in (RISE_SECONDS * index / RISE_POINTS, first * index / RISE_POINTS)]
        points = [0, 0, *rise]
        if self.falling:
            points += [RISE_SECONDS + HOLD_SECONDS, self.top, self.window_begins, self.start]
        return points + [self.end_time, self.stop]


@dataclasses.dataclass(frozen=True)
class PowerUp:
    """A ramp from 0 V to level in rise seconds, then held there."""

    name: str
    code: int
    temp: float
    level: float
    rise: float

    max_step = POWERUP_MAX_STEP
    kind = "POWER-UP"

    @property
    def end_time(self):
        return self.rise + POWERUP_HOLD_SECONDS

    def ramp(self):
        return [0, 0, self.rise, self.level, self.end_time, self.level]


def _number(value):
    return f"{value:.9g}"


def netlist(header, cells, top):
    """Everything but the control section. It must not change between runs of one sample, so that
    every ngspice process draws the same mismatch for the same seed."""
    lines = [
        "* disloc threshold measurement",
        f'.include "{header}"',
        f'.include "{cells}"',
        f'.include "{top}"',
        "",
        "* SUPPLY",
        "vsup supply 0 pwl(0 0 1m 2.5 1.001 4.5)",  # each ramp alters it
        f"rsup supply vdd {SOURCE_OHMS}",
        f"cdecouple vdd 0 {DECOUPLING_FARADS:g}",  # holds vdd while vok switches, else the edge dips it by mV
        "",
        "* TRIM PINS",
    ]
    for bit in (4, 3, 2, 1, 0):
        lines += [
            f"vlevel{bit} level{bit} 0 dc 0",
            f"bdrive{bit} drive{bit} 0 v=v(vdd)*v(level{bit})",
            f"rtrim{bit} drive{bit} trim{bit} {TRIM_OHMS}",
        ]
    lines += [
        "",
        "* LOADS",
        f"cvok vok 0 {LOAD_FARADS:g}",
        f"cbod bod 0 {LOAD_FARADS:g}",
        "",
        "xdut vdd 0 trim4 trim3 trim2 trim1 trim0 vok bod disloc",
    ]
    return "\n".join(lines) + "\n"


def control(measurements):
    # Every ramp starts from uic, all nodes at 0 V as they are at a 0 V supply. The operating point
    # there is degenerate, and ngspice has been seen to settle on a spurious one with mA flowing.
    lines = [".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(SIGNALS)}"]
    for one in measurements:
        lines += [
            "",
            f"* {one.name.upper()}, {one.kind} AT CODE {pattern(one.code)} AND {one.temp:g} C",
            *(f"alter vlevel{bit} dc={level}" for bit, level in zip((4, 3, 2, 1, 0), bits(one.code))),
            f"option temp={one.temp:g}",
            f"alter @vsup[pwl] = [ {' '.join(map(_number, one.ramp()))} ]",
            f"tran {_number(one.max_step)} {_number(one.end_time)} 0 {_number(one.max_step)} uic",
            f"wrdata {one.name}.txt {' '.join(f'v({signal})' for signal in SIGNALS)}",
            "destroy all",
        ]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def offset_top(top, core, volts, path):
    """A copy of the top cell disloc with a source of volts in series between the core's r2t and
    the main sense's r2t, where a mismatch of MN3 would act. Returns path."""
    ports, devices = read_devices(top, "disloc")
    core_ports, _ = read_devices(core, CELL)
    cores = [device for device in devices if device.model == CELL]
    if len(cores) != 1 or len(cores[0].nodes) != len(core_ports):
        raise TrimError(f"{top}: disloc must hold exactly one {CELL} with the {len(core_ports)} ports of {core}")
    gate, source = (cores[0].nodes[core_ports.index(port)] for port in ("g", "r2t"))

    senses = [device for device in devices if device.model == "disloc_sense" and len(device.nodes) == len(SENSE_PORTS)
              and device.nodes[SENSE_PORTS.index("g")] == gate]
    if len(senses) != 1 or senses[0].nodes[SENSE_PORTS.index("r2t")] != source:
        raise TrimError(f"{top}: no single disloc_sense on the nodes {gate} and {source} of {CELL}, so the main sense is not found")
    moved = f"{source}_offset"
    if any(moved in device.nodes for device in devices):
        raise TrimError(f"{top}: the node {moved} is already in use")

    lines = [f"* disloc of {top} with {volts * 1e3:+.3f} mV on r2t of the main sense", f".subckt disloc {' '.join(ports)}"]
    for device in devices:
        nodes = [moved if device is senses[0] and node == source else node for node in device.nodes]
        lines.append(" ".join([device.name, *nodes, device.model, *(f"{key}={value}" for key, value in device.parameters.items())]))
    lines += [f"voffset {moved} {source} dc {_number(volts)}", ".ends disloc", ""]
    Path(path).write_text("\n".join(lines))
    return Path(path)


def environment(folder):
    """ngspice's environment. One thread, and under signoff its own start-up file."""
    changed = dict(os.environ) | {"OMP_NUM_THREADS": "1"}
    if not changed.get("SPICE_USERINIT_DIR"):
        (Path(folder) / ".spiceinit").write_text("\n".join(INIT_LINES) + "\n")
        changed["SPICE_USERINIT_DIR"] = str(folder)
    return changed


def run(folder, stem, deck_netlist, measurements):
    """Run one ngspice process over the measurements. Returns {name: (time, vdd, vok, bod)}."""
    folder = Path(folder)
    if shutil.which("ngspice") is None:
        raise TrimError("ngspice is not on PATH")
    deck, log = folder / f"{stem}.sp", folder / f"{stem}.log"
    for one in measurements:
        (folder / f"{one.name}.txt").unlink(missing_ok=True)
    deck.write_text(deck_netlist + control(measurements))

    with open(log, "wb") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment(folder),
                              stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if found := ERRORS.search(text):
        line = text[found.start():].split("\n", 1)[0].strip()
        raise TrimError(f"ngspice failed in {deck}: {line[:200]} (see {log})")
    if done.returncode != 0:
        raise TrimError(f"ngspice exited with {done.returncode} on {deck} (see {log})")

    temperatures = [float(value) for value in TEMPERATURE.findall(text)]
    wanted = [one.temp for one in measurements]
    if len(temperatures) != len(wanted) or any(abs(got - asked) > 1e-6 for got, asked in zip(temperatures, wanted)):
        raise TrimError(f"ngspice ran at {temperatures} C where {wanted} C was asked (see {log})")
    return {one.name: read_waveform(folder / f"{one.name}.txt") for one in measurements}


def kit_header(process="tt", res="typ", cap="typ", seed=1, temp=27.0, vdd=3.6, options="reltol=1e-4 method=gear trtol=1", pdk_root=None, mismatch=True):
    """A header like signoff's: the kit's models, seed, temperature and vdd."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise TrimError("PDK_ROOT is not set, so the kit's models cannot be found")
    library = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not library.is_file():
        raise TrimError(f"the kit's model library {library} does not exist")
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise TrimError(f"process {process!r} is not one of tt ss ff sf fs")
    if res not in ("typ", "high", "low") or cap not in ("typ", "high", "low"):
        raise TrimError(f"res and cap are typ, high or low, not {res!r} and {cap!r}")

    text = "\n".join(_section(library, f"{process}_mm" if mismatch else process))
    if res != "typ" or cap != "typ":
        # The kit pairs its passive corners with typical transistors only, so they are swapped in here.
        res_name, cap_name = res.replace("typ", "nom"), cap.replace("typ", "nom")
        res_file, cap_file = res.replace("typ", "typical"), cap.replace("typ", "typical")
        text = text.replace("res_nom", f"res_{res_name}").replace("cap_nom", f"cap_{cap_name}")
        text = text.replace("res_typical__cap_typical", f"res_{res_file}__cap_{cap_file}")
    for path in re.findall(r"(?m)^\.include (\S+)", text):
        if not Path(path).is_file():
            raise TrimError(f"the kit has no {path} for process {process}, res {res} and cap {cap} (res and cap go both typ, or both high or low)")
    lines = text.split("\n") + [f".include {path}" for path in config_includes(root)]
    lines += [f".option seed={int(seed)} {options}".rstrip(), f".temp {temp:g}", f".param vdd={vdd:g}"]
    return "\n".join(lines) + "\n"


def config_includes(root):
    """The model files that signoff/disloc.toml adds to every simulation (spice.include)."""
    project = Path(__file__).resolve().parents[1]
    config = project / "signoff/disloc.toml"
    try:
        entries = tomllib.loads(config.read_text()).get("spice", {}).get("include", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TrimError(f"cannot read the spice includes of {config}: {error}") from None
    paths = [Path(entry.replace("$PDK_ROOT", str(root))) for entry in entries]
    paths = [path if path.is_absolute() else project / path for path in paths]
    for path in paths:
        if not path.is_file():
            raise TrimError(f"{path}, which {config} includes in every simulation, does not exist")
    return paths


def _section(path, name):
    found = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not found:
        raise TrimError(f"{path} has no section {name}")
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line
