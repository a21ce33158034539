"""Parameters of the real-number model, measured inside the full netlist of one top."""
import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from oro_tia import tops

TONES = (400e6, 401e6)
BEAT = 1e6
TONE_AMPLITUDE = 5e-6
BITS = (1, 2, 4, 8, 16)
TOP_PORTS = "in out iref trim4 trim3 trim2 trim1 trim0 vdd dvdd 0".split()
LEAST_CURRENT = 1e-9  # A; devices below it are dummies and carry no tones
MAX_OFFSET = 0.05  # V of out - in; the feedback holds the right operating point within millivolts

# npn13G2 model card: emitter resistance and knee current per unit Nx
EMITTER_OHM_NX = 7.13 * 4
KNEE_AMPERE_NX = 0.009 / 4

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                   r"no such vector|could not be simulated", re.I)


class MeasurementFailed(RuntimeError):
    pass


class WrongOperatingPoint(MeasurementFailed):
    pass


@dataclass(frozen=True)
class Hbt:
    name: str  # path under the top, e.g. xpair.xq1a
    collector: str
    base: str
    emitter: str
    nx: float


@dataclass
class Device:
    name: str
    ic: float
    gm: float
    beta2: float  # collector over base second-order current
    g2: float  # A/V^2 at the terminals, beat injected at the terminals
    gt: float  # S, tone collector current per terminal Vbe
    vbe: tuple = ()  # (tone 0, tone 1) at code 0, complex V per A of tone
    vce: tuple = ()
    zbe: tuple = ()  # per A drawn out of the tail
    zce: tuple = ()
    to_collector: complex = 0j  # V at out per A from collector to emitter, at the beat
    to_base: complex = 0j
    to_heat: complex = 0j  # V at out per W into the thermal node


@dataclass
class Parameters:
    top: str
    tones: tuple = TONES
    beat: float = BEAT
    amplitude: float = TONE_AMPLITUDE
    q1a_vbe: float = 0.0
    tail: tuple = ()  # V per A of tone at code 0
    tail_impedance: tuple = ()  # V per A drawn out of the tail
    bits: dict = field(default_factory=dict)  # bit weight -> (admittance at tone 0, at tone 1)
    devices: list = field(default_factory=list)


# NETLIST

def hbts(cells, cell, instance, ports):
    """Every npn13G2 under a cell, with flattened ngspice node names."""
    cell_ports, lines = cells[cell]
    found = []

    def node(name):
        return ports.get(name, f"{instance}.{name}")

    for fields in lines:
        if not fields[0].startswith("x"):
            continue
        kind = tops.kit_cell(fields)
        nodes = [item for item in fields[1:] if "=" not in item][:-1]
        path = f"{instance}.{fields[0]}"
        if kind in cells:
            found += hbts(cells, kind, path, dict(zip(cells[kind][0], [node(n) for n in nodes])))
        elif kind == tops.HBT:
            settings = dict(item.split("=", 1) for item in fields[1:] if "=" in item)
            found.append(Hbt(path, node(nodes[0]), node(nodes[1]), node(nodes[2]),
                             float(settings.get("nx", 1))))
    return found


def top_hbts(netlist_text, top):
    cells = tops.subcircuits(netlist_text)
    return hbts(cells, top, "xdut", dict(zip(cells[top][0], TOP_PORTS)))


def short(path):
    return path.removeprefix("xdut.")


def voltage(node):
    return "0" if node == "0" else f"v({node})"


# DECKS

@dataclass(frozen=True)
class Setup:
    root: Path
    guess: bool = True  # the typical operating-point guess, bench/nodeset_top.inc
    tones: tuple = TONES

    @property
    def sweep(self):
        # tones sit at indices 1 and 2 of a three-point sweep (a two-point lin sweep gives one point)
        low, high = self.tones
        return f"ac lin 3 {2 * low - high:g} {high:g}\n"


def deck(top, body, setup):
    root = setup.root
    guess = f".include {root}/bench/nodeset_top.inc" if setup.guess else "* no operating-point guess"
    return f"""model parameters of {top}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {root}/spice/{top}.sp
.include {root}/bench/supplies.inc
.include {root}/bench/fixture.inc
{guess}
xdut in out iref trim4 trim3 trim2 trim1 trim0 vdd dvdd 0 {top}
* KLU gives the same values as the default solver here in about 60 % of the time
.options klu
{body}
.end
"""


def echo_complex(name, expression, index=None):
    pick = f"[{index}]" if index is not None else ""
    return (f"let part_re = real({expression}){pick}\nlet part_im = imag({expression}){pick}\n"
            f"echo \"VALUE {name} $&part_re $&part_im\" >> values.txt\n")


def run(folder, text):
    """Run a deck; the values it echoed to values.txt, since its notes can split a line of the log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    (folder / "values.txt").unlink(missing_ok=True)
    with (folder / "run.log").open("w") as handle:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    log = (folder / "run.log").read_text(errors="replace")
    bad = [line for line in log.splitlines() if ERROR.search(line) and "OSDI" not in line]
    if status or bad:
        raise MeasurementFailed(f"{folder}/run.log: exit {status}; " + "; ".join(bad[:3]))
    values = {}
    written = folder / "values.txt"
    for line in (written.read_text().splitlines() if written.exists() else []):
        match = re.match(r"^VALUE (\S+) (\S+) (\S+)$", line)
        if match:
            values[match.group(1)] = complex(float(match.group(2)), float(match.group(3)))
    return values


def need(values, names, folder):
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementFailed(f"{folder}/run.log: no value for {', '.join(missing[:4])}")


def operating_point(work, top, devices, setup):
    body = ".control\nop\n"
    for device in devices:
        probe = f"@q.{device.name}.qnpn13g2"
        for quantity in ("ic", "gm", "ib", "vbe"):
            body += f"let part_re = {probe}[{quantity}]\nlet part_im = 0\n"
            body += f"echo \"VALUE {short(device.name)}:{quantity} $&part_re $&part_im\" >> values.txt\n"
    body += echo_complex("offset", "v(out)-v(in)")
    body += ".endc\n"
    folder = work / f"{top}_op{'' if setup.guess else '_unguided'}"
    values = run(folder, deck(top, body, setup))
    need(values, [f"{short(d.name)}:ic" for d in devices] + ["offset"], folder)
    check_offset(values, folder)
    return {key: value.real for key, value in values.items()}


def check_offset(values, folder):
    need(values, ["offset"], folder)
    if not abs(values["offset"]) <= MAX_OFFSET:
        raise WrongOperatingPoint(f"{folder}: out - in = {values['offset'].real:.3f} V at the operating point")


def tone_voltages(work, top, devices, setup, code, inject_tail):
    """Tone voltages of the given devices and of the tail, per A of tone or per A drawn out of the tail."""
    body = "itailprobe xdut.tail 0 dc 0 ac 0\n.control\n"
    body += f"alterparam code = {code}\nreset\nop\n" + echo_complex("offset", "v(out)-v(in)")
    if inject_tail:
        body += "alter iin acmag = 0\nalter itailprobe acmag = 1\n"
    body += setup.sweep
    for index in (1, 2):
        tone = index - 1
        body += echo_complex(f"tail.{tone}", "v(xdut.tail)", index)
        for device in devices:
            emitter = voltage(device.emitter)
            body += echo_complex(f"{short(device.name)}:vbe.{tone}", f"{voltage(device.base)}-{emitter}", index)
            body += echo_complex(f"{short(device.name)}:vce.{tone}", f"{voltage(device.collector)}-{emitter}", index)
    body += ".endc\n"
    folder = work / f"{top}_tones_{code}{'_tail' if inject_tail else ''}"
    values = run(folder, deck(top, body, setup))
    need(values, ["tail.0", "tail.1"], folder)
    check_offset(values, folder)
    return values


def beat_transfers(work, top, devices, setup):
    """V at out per A injected at each device, at the beat, with the tones off."""
    sources = []
    body = ".control\nalter iin acmag = 0\n"
    for number, device in enumerate(devices):
        sources.append(f"ibeatc{number} {device.collector} {device.emitter} dc 0 ac 0")
        sources.append(f"ibeatb{number} {device.base} {device.emitter} dc 0 ac 0")
        sources.append(f"ibeatt{number} 0 {device.name}.t dc 0 ac 0")
        for kind in ("c", "b", "t"):
            if kind == "b" and device.base == device.collector:
                continue
            body += f"alter ibeat{kind}{number} acmag = 1\nac lin 1 {BEAT:g} {BEAT:g}\n"
            body += echo_complex(f"{short(device.name)}:to_{kind}", "v(out)")
            body += f"alter ibeat{kind}{number} acmag = 0\ndestroy all\n"
    body += ".endc\n"
    folder = work / f"{top}_beat"
    values = run(folder, deck(top, "\n".join(sources) + "\n" + body, setup))
    need(values, [f"{short(d.name)}:to_c" for d in devices], folder)
    return values


# TAYLOR COEFFICIENTS

def emitter_factor(gm, nx):
    """Share of the terminal base-emitter voltage that reaches the junction past the emitter resistance."""
    return 1 / (1 + gm * EMITTER_OHM_NX / nx)


def second_order(ic, gm, nx):
    """Beat current per V^2 of terminal base-emitter voltage.

    gm^2/2Ic is the exponential's own term. The terminal voltage reaches the junction through the
    emitter resistance (a factor k), and the beat current made at the junction is fed back by the
    same resistance (a third k). The knee current takes a few percent more (h, from the model's
    qb with r = Ic/IKF). One device against a two-tone transient agreed within 0.1 % (doc/notes/model.md).
    """
    k = emitter_factor(gm, nx)
    r = ic / (KNEE_AMPERE_NX * nx)
    h = 1 - r / ((1 + 2 * r) * (1 + r))
    return gm * gm / (2 * ic) * k ** 3 * h


# MEASUREMENT

def measure(work, top, root, netlist_text, tones=TONES):
    """Parameters of one top. The typical guess can lead Newton to a second solution, or to none,
    at other corners and seeds, so the measurement is made again without it when out drifts
    from in or the operating point fails."""
    try:
        return measure_with(Path(work), top, Setup(Path(root), tones=tuple(tones)), netlist_text)
    except MeasurementFailed as guided:
        try:
            return measure_with(Path(work), top, Setup(Path(root), guess=False, tones=tuple(tones)), netlist_text)
        except MeasurementFailed as unguided:
            raise MeasurementFailed(f"with the guess: {guided}; without it: {unguided}") from unguided


def measure_with(work, top, setup, netlist_text):
    devices_all = top_hbts(netlist_text, top)
    op = operating_point(work, top, devices_all, setup)
    active = [d for d in devices_all if op[f"{short(d.name)}:ic"] > LEAST_CURRENT]
    parameters = Parameters(top=top, tones=setup.tones)

    base = tone_voltages(work, top, active, setup, 0, inject_tail=False)
    drawn = tone_voltages(work, top, active, setup, 0, inject_tail=True)
    parameters.tail = (base["tail.0"], base["tail.1"])
    parameters.tail_impedance = (-drawn["tail.0"], -drawn["tail.1"])
    for weight in BITS:
        at_bit = tone_voltages(work, top, [], setup, weight, inject_tail=False)
        parameters.bits[weight] = tuple(
            (parameters.tail[tone] / at_bit[f"tail.{tone}"] - 1) / parameters.tail_impedance[tone]
            for tone in (0, 1))

    transfers = beat_transfers(work, top, active, setup)
    for hbt in active:
        name = short(hbt.name)
        ic, gm, ib = op[f"{name}:ic"], op[f"{name}:gm"], op[f"{name}:ib"]
        device = Device(name=name, ic=ic, gm=gm, beta2=ic / ib if ib > 0 else math.inf,
                        g2=second_order(ic, gm, hbt.nx), gt=gm * emitter_factor(gm, hbt.nx))
        device.vbe = (base[f"{name}:vbe.0"], base[f"{name}:vbe.1"])
        device.vce = (base[f"{name}:vce.0"], base[f"{name}:vce.1"])
        device.zbe = (-drawn[f"{name}:vbe.0"], -drawn[f"{name}:vbe.1"])
        device.zce = (-drawn[f"{name}:vce.0"], -drawn[f"{name}:vce.1"])
        device.to_collector = transfers[f"{name}:to_c"]
        device.to_base = transfers.get(f"{name}:to_b", device.to_collector)
        device.to_heat = transfers[f"{name}:to_t"]
        parameters.devices.append(device)
    parameters.q1a_vbe = op["xpair.xq1a:vbe"]
    return parameters


# PARAMETER FILE
# One "name value" pair a line, in the order model/oro_tia_model.sv reads them.

def records(parameters):
    yield "amplitude", parameters.amplitude
    yield "q1a_vbe", parameters.q1a_vbe
    for tone in (0, 1):
        for name, value in (("tail", parameters.tail[tone]), ("tail_impedance", parameters.tail_impedance[tone])):
            yield f"{name}.{tone}.re", value.real
            yield f"{name}.{tone}.im", value.imag
        for index, weight in enumerate(BITS):
            yield f"bit.{index}.{tone}.re", parameters.bits[weight][tone].real
            yield f"bit.{index}.{tone}.im", parameters.bits[weight][tone].imag
    yield "devices", len(parameters.devices)
    for number, device in enumerate(parameters.devices):
        yield f"device.{number}.g2", device.g2
        yield f"device.{number}.gt", device.gt
        yield f"device.{number}.beta2", device.beta2
        for tone in (0, 1):
            for name in ("vbe", "vce", "zbe", "zce"):
                value = getattr(device, name)[tone]
                yield f"device.{number}.{name}.{tone}.re", value.real
                yield f"device.{number}.{name}.{tone}.im", value.imag
        for name in ("to_collector", "to_base", "to_heat"):
            value = getattr(device, name)
            yield f"device.{number}.{name}.re", value.real
            yield f"device.{number}.{name}.im", value.imag
    yield "end", 0


def write(parameters, path):
    lines = [f"{name} {value:.12e}" for name, value in records(parameters)]
    Path(path).write_text("\n".join(lines) + "\n")
    names = "\n".join(f"{number} {device.name}" for number, device in enumerate(parameters.devices))
    Path(path).with_suffix(".devices").write_text(names + "\n")


# MODEL RUNS

def icarus(folder, sources, top, defines=None):
    """Compile and run a testbench under Icarus; its output, or MeasurementFailed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    flags = [f"-P{top}.{name}={value}" for name, value in (defines or {}).items()]
    binary = folder / f"{top}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", top, *flags, *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode:
        raise MeasurementFailed(f"iverilog {top}: {compiled.stderr.strip()[:400]}")
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    (folder / f"{top}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode or "FATAL" in ran.stdout.upper() or "ERROR" in ran.stderr.upper():
        raise MeasurementFailed(f"vvp {top}: exit {ran.returncode}; {(ran.stdout + ran.stderr).strip()[-400:]}")
    return ran.stdout


def model_sweep(folder, parameters_path, root):
    """The model's beat phasor (V) at each of the 32 codes."""
    output = icarus(folder, [Path(root) / "model" / "oro_tia_model.sv", Path(root) / "bench" / "model_sweep.sv"],
                    "model_sweep", {"PARAMETERS": f'"{Path(parameters_path).resolve()}"'})
    beats = {}
    for line in output.splitlines():
        fields = line.split()
        if fields and fields[0] == "beat":
            beats[int(fields[1])] = complex(float(fields[2]), float(fields[3]))
    if sorted(beats) != list(range(32)):
        raise MeasurementFailed(f"model_sweep: {len(beats)} codes in its output")
    return beats


def search(folder, parameters_path, root):
    """oro_sar on the model: the searched code, the sweep's best code and the model's beat at each code."""
    root = Path(root)
    output = icarus(folder, [root / "rtl" / "oro_sar.sv", root / "model" / "oro_tia_model.sv",
                             root / "bench" / "search_tb.sv"],
                    "search_tb", {"PARAMETERS": f'"{Path(parameters_path).resolve()}"'})
    found = dict(re.findall(r"^(searched_code|best_code|code_error) = (\d+)$", output, re.M))
    sweep = {int(code): complex(float(re_part), float(im_part))
             for code, re_part, im_part in re.findall(r"^sweep (\d+) (\S+) (\S+)$", output, re.M)}
    if len(found) != 3 or sorted(sweep) != list(range(32)):
        raise MeasurementFailed(f"search_tb: incomplete output in {folder}")
    return int(found["searched_code"]), int(found["best_code"]), sweep
