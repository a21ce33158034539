import cmath
import math
from pathlib import Path

import pytest

from oro_tia import model

ROOT = Path(__file__).resolve().parent.parent


def one_device(**changes):
    """A parameter set with one device whose beat is known by hand."""
    device = model.Device(name="xpair.xq1a", ic=1e-4, gm=3.5e-3, beta2=800.0, g2=0.05, gt=3.2e-3,
                          vbe=(60 + 10j, 58 + 12j), vce=(280 + 0j, 275 - 5j),
                          zbe=(200 - 50j, 210 - 50j), zce=(0j, 0j),
                          to_collector=-600 + 30j, to_base=10000 + 0j, to_heat=-20 + 2j)
    parameters = model.Parameters(top="oro_tia", q1a_vbe=0.786)
    parameters.tail = (100 - 40j, 99 - 41j)
    parameters.tail_impedance = (2000 - 900j, 1990 - 905j)
    parameters.bits = {weight: (1e-4 * weight * 1j, 1.0025e-4 * weight * 1j) for weight in model.BITS}
    parameters.devices = [device]
    for name, value in changes.items():
        setattr(device, name, value)
    return parameters


def expected_beat(parameters, code):
    """The model's equations written out once more, independently of the SystemVerilog."""
    device = parameters.devices[0]
    amplitude = parameters.amplitude
    base, drive = [], []
    for tone in (0, 1):
        admittance = sum(parameters.bits[weight][tone] for index, weight in enumerate(model.BITS) if code >> index & 1)
        tail = parameters.tail[tone] / (1 + parameters.tail_impedance[tone] * admittance)
        base.append(amplitude * (device.vbe[tone] - device.zbe[tone] * admittance * tail))
        drive.append(amplitude * (device.vce[tone] - device.zce[tone] * admittance * tail))
    collector = device.g2 * base[1] * base[0].conjugate()
    heat = device.gt / 2 * (base[1] * drive[0].conjugate() + drive[1] * base[0].conjugate())
    return (device.to_collector * collector + device.to_base * collector / device.beta2
            + device.to_heat * heat)


# TAYLOR COEFFICIENT

def test_second_order_is_the_exponential_without_resistance_or_knee():
    assert model.second_order(1e-4, 3.5e-3, 1e12) == pytest.approx(3.5e-3 ** 2 / 2e-4, rel=1e-6)


def test_second_order_at_the_pair_bias():
    # k = 1 / (1 + 3.5 mS x 28.52 ohm), r = 96 uA / 2.25 mA
    k = 1 / (1 + 3.5e-3 * 28.52)
    r = 9.6e-5 / 2.25e-3
    expected = 3.5e-3 ** 2 / (2 * 9.6e-5) * k ** 3 * (1 - r / ((1 + 2 * r) * (1 + r)))
    assert model.second_order(9.6e-5, 3.5e-3, 1) == pytest.approx(expected, rel=1e-9)
    assert 0.7 < expected / (3.5e-3 ** 2 / (2 * 9.6e-5)) < 0.75


# NETLIST

def test_hbts_are_flattened_with_top_nodes():
    text = (ROOT / "spice" / "oro_pair.sp").read_text() + """
.subckt oro_tia in out iref trim4 trim3 trim2 trim1 trim0 vdd dvdd vss
xpair in vcm fa fb tail vss oro_pair
.ends oro_tia
"""
    found = model.top_hbts(text, "oro_tia")
    assert [(h.name, h.collector, h.base, h.emitter) for h in found] == [
        ("xdut.xpair.xq1a", "xdut.fa", "in", "xdut.xpair.ea"),
        ("xdut.xpair.xq1b", "xdut.fb", "xdut.vcm", "xdut.xpair.eb")]


# PARAMETER FILE AND THE SYSTEMVERILOG MODEL

def test_model_gives_the_beat_of_its_equations(tmp_path):
    parameters = one_device()
    model.write(parameters, tmp_path / "one.params")
    beats = model.model_sweep(tmp_path / "sweep", tmp_path / "one.params", ROOT)
    for code in (0, 1, 7, 16, 31):
        assert beats[code] == pytest.approx(expected_beat(parameters, code), rel=1e-6), code
    assert abs(beats[31] - beats[0]) > 0.1 * abs(beats[0])


def test_model_takes_the_second_tone_against_the_first(tmp_path):
    # the conjugate sits on the 400 MHz tone, so swapping the tones flips the beat's phase
    phases = []
    for name, tones in (("forward", (1 + 0j, 1j)), ("swapped", (1j, 1 + 0j))):
        parameters = one_device(vbe=tones, vce=(0j, 0j), zbe=(0j, 0j), to_collector=1 + 0j, to_base=0j)
        model.write(parameters, tmp_path / f"{name}.params")
        phases.append(cmath.phase(model.model_sweep(tmp_path / name, tmp_path / f"{name}.params", ROOT)[0]))
    assert phases == pytest.approx([math.pi / 2, -math.pi / 2], abs=1e-6)


def test_search_lands_next_to_the_models_best_code(tmp_path):
    parameters = one_device()
    # a second device with a fixed beat cancels the first one's at code 16
    first = parameters.devices[0]
    fixed = first.g2 * parameters.amplitude ** 2 * first.vbe[1] * first.vbe[0].conjugate()
    twin = model.Device(**{**vars(first), "name": "xpair.xq1b", "zbe": (0j, 0j), "vce": (0j, 0j),
                           "to_collector": -expected_beat(parameters, 16) / fixed, "to_base": 0j, "to_heat": 0j})
    parameters.devices.append(twin)
    model.write(parameters, tmp_path / "two.params")
    searched, best, sweep = model.search(tmp_path / "search", tmp_path / "two.params", ROOT)
    assert best == 16
    assert abs(searched - best) <= 1
    assert abs(sweep[16]) < 0.01 * abs(sweep[0])


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("tail.0.im", "tail.0.imag"),
    lambda text: "\n".join(text.splitlines()[:-5]) + "\n",
    lambda text: "",
])
def test_garbled_or_short_parameter_file_fails(tmp_path, edit):
    model.write(one_device(), tmp_path / "good.params")
    (tmp_path / "bad.params").write_text(edit((tmp_path / "good.params").read_text()))
    with pytest.raises(model.MeasurementFailed):
        model.model_sweep(tmp_path / "sweep", tmp_path / "bad.params", ROOT)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.MeasurementFailed):
        model.model_sweep(tmp_path / "sweep", tmp_path / "none.params", ROOT)


# NGSPICE VALUES

def test_run_fails_when_the_deck_prints_no_value(tmp_path):
    with pytest.raises(model.MeasurementFailed):
        model.need({}, ["xpair.xq1a:ic"], tmp_path)
