import math
from pathlib import Path

import numpy as np
import pytest
from scipy.interpolate import PchipInterpolator
from scipy.linalg import expm

from krespur import lockmodel, loopmodel, netlist

ROOT = Path(__file__).resolve().parents[1]


def flat(amps, vdd=1.2):
    return lockmodel.Curve([0.0, vdd], [amps, amps])


def series_rc(ohms, farads, input_farads):
    """Pump output in, through R to the capacitor's node cap; vctrl is in itself."""
    return [("r", "in", "cap", ohms), ("c", "cap", "vss", farads), ("c", "in", "vss", input_farads)]


# filter

def test_series_rc_step_against_closed_form():
    ohms, farads, input_farads, amps = 6.8e3, 90e-12, 1e-12, 30e-6
    network = lockmodel.Filter(series_rc(ohms, farads, input_farads), output="in")
    tau = ohms * farads * input_farads / (farads + input_farads)

    state = np.zeros(len(network.nodes))
    t = 0.0
    for step in (0.3e-9, 1.7e-9, 4e-9, 0.05e-9, 20e-9, 7.3e-9):
        phi, gamma = network.propagator(step)
        state = phi @ state + gamma @ np.array([amps, 0.0])
        t += step
        across = amps * ohms * farads / (farads + input_farads) * (1 - math.exp(-t / tau))
        cap = (amps * t - input_farads * across) / (farads + input_farads)
        assert state[network.index["cap"]] == pytest.approx(cap, rel=1e-9)
        assert state[network.index["in"]] == pytest.approx(cap + across, rel=1e-9)

    # a current into the capacitor's node alone: in follows, R C0 I / (C + C0) behind
    phi, gamma = network.propagator(1e-6)
    held = phi @ np.zeros(2) + gamma @ np.array([0.0, amps])
    ramp = amps * 1e-6 / (farads + input_farads) + ohms * input_farads * input_farads * amps / (farads + input_farads) ** 2
    behind = ohms * input_farads * amps / (farads + input_farads)
    assert held[network.index["cap"]] == pytest.approx(ramp, rel=1e-6)
    assert held[network.index["in"]] == pytest.approx(ramp - behind, rel=1e-6)


def test_modes_match_the_matrix_exponential():
    elements = series_rc(6.8e3, 90e-12, 20e-15) + [
        ("r", "in", "mr", 8.49e3), ("r", "mr", "out", 8.49e3), ("c", "mr", "vss", 1.5e-12),
        ("c", "in", "mc", 0.75e-12), ("c", "mc", "out", 0.75e-12), ("r", "mc", "vss", 4.245e3),
        ("c", "out", "vss", 0.2e-12), ("c", "in", "stray", 1e-15), ("r", "stray", "0", 1e15), ("c", "stray", "0", 2e-15)]
    network = lockmodel.Filter(elements)
    size, count = network.b.shape
    for step in (1e-12, 0.1e-9, 3.3e-9, 1e-6):
        block = np.zeros((size + count, size + count))
        block[:size, :size] = network.a * step
        block[:size, size:] = network.b * step
        full = expm(block)
        phi, gamma = network.propagator(step)
        assert np.allclose(phi, full[:size, :size], rtol=1e-7, atol=1e-9)
        assert np.allclose(gamma, full[:size, size:], rtol=1e-7, atol=1e-9 * np.abs(full[:size, size:]).max())


def test_vco_curve_is_the_monotone_cubic():
    volts, hertz = [0.3, 0.343, 0.393, 0.522, 0.75], [740e6, 778e6, 823e6, 944e6, 1109e6]
    vco = lockmodel.Vco(volts, hertz)
    curve = PchipInterpolator(volts, hertz)
    for point in np.linspace(0.3, 0.75, 37):
        assert vco.frequency(point) == pytest.approx(float(curve(point)), rel=1e-12)
    slope = float(curve.derivative()(0.3))
    assert vco.frequency(0.1) == pytest.approx(740e6 - 0.2 * slope, rel=1e-12)
    assert vco.gain(0.37) == pytest.approx(float(curve.derivative()(0.37)), rel=1e-4)


def test_lf_netlist_read_as_the_nodal_filter():
    cells = netlist.parse((ROOT / "cells/lf.spice").read_text())
    lf = cells["lf"]
    nominal = {"xr": 6.8e3, "xrn1": 8.49e3, "xrn2": 8.49e3, "xrh1": 8.49e3, "xrh2": 8.49e3}
    measured = {}
    for device in lf.instances:
        if device.model == "rppd":
            measured[device.name] = (nominal[device.name], 0.0)
        else:
            units = int(device.params.get("m", 1))
            measured[device.name] = (None, 90e-12 / 16 * units if device.name == "xc" else 0.75e-12)
    network = lockmodel.Filter(lockmodel.filter_elements(lf, measured, 0.2e-12))

    freq = np.array([1e5, 1e6, 10e6, 25e6, 40e6])
    out = network.index["out"]
    expected = loopmodel.Filter(wires={}).impedance(freq)
    for f, value in zip(freq, expected):
        response = np.linalg.solve(2j * np.pi * f * np.eye(len(network.nodes)) - network.a, network.b[:, 0])
        assert response[out] == pytest.approx(value, rel=1e-6)


# loop settling

def test_small_phase_step_settles_as_second_order_loop():
    """A loop of plain series RC, locked but for fb lagging by 1 ns, whose lag decays as
    e0 exp(-zeta wn t) (cos wd t - zeta wn / wd sin wd t) with wn^2 = Icp Kvco / (N C) and
    zeta = R C wn / 2 while the loop is far slower than the reference."""
    divide, icp, kvco, farads, ohms = 32, 30e-6, 1e9, 1e-9, 1.4e3
    fref = lockmodel.FREF
    level, lag, first_edge = 0.5, 1e-9, 10.5e-9
    wn = math.sqrt(icp * kvco / (divide * farads))
    zeta = ohms * farads * wn / 2
    wd = wn * math.sqrt(1 - zeta ** 2)

    vco = lockmodel.Vco([level - 0.1, level + 0.1], [divide * fref - 0.1 * kvco, divide * fref + 0.1 * kvco])
    loop = lockmodel.Loop(filter=lockmodel.Filter(series_rc(ohms, farads, 1e-12), output="in"),
                          pump=lockmodel.Pump(flat(icp), flat(icp)), vco=vco, divide=divide)
    start = lockmodel.Start(first_edge=first_edge, preset_edges=None, volts={"in": level, "cap": level},
                            fb_phase=divide * fref * (first_edge + lag))
    trajectory = lockmodel.simulate(loop, 8e-6, start)

    count = min(trajectory.fb_edges.size, trajectory.ref_edges.size)
    error = trajectory.fb_edges[:count] - trajectory.ref_edges[:count]
    t = trajectory.ref_edges[:count] - first_edge
    expected = lag * np.exp(-zeta * wn * t) * (np.cos(wd * t) - zeta * wn / wd * np.sin(wd * t))
    assert error[0] == pytest.approx(lag, rel=0.03)
    assert np.max(np.abs(error - expected)) < 0.04 * lag
    assert error.min() == pytest.approx(expected.min(), rel=0.1)
    assert abs(error[-1]) < 0.02 * lag

    # twice the pump current is told apart
    doubled = lockmodel.Loop(filter=loop.filter, pump=lockmodel.Pump(flat(2 * icp), flat(2 * icp)), vco=vco,
                             divide=divide)
    faster = lockmodel.simulate(doubled, 8e-6, start)
    assert np.max(np.abs(faster.fb_edges[:count] - trajectory.ref_edges[:count] - expected)) > 0.1 * lag


# cold start

def cold_loop(divide=32):
    vco = lockmodel.Vco([0.3, 0.75], [650e6, 1000e6])
    preset = lockmodel.Curve([0.0, 0.49, 0.51, 1.2], [1e-3, 0.1e-3, -0.1e-3, -1e-3])
    elements = series_rc(6.8e3, 90e-12, 0.2e-12)
    return lockmodel.Loop(filter=lockmodel.Filter(elements, output="in"), pump=lockmodel.Pump(flat(31e-6), flat(30e-6)),
                          vco=vco, divide=divide, preset=preset, reset_width=3e-9)


def test_cold_start_follows_preset_and_divider():
    loop = cold_loop()
    trajectory = lockmodel.simulate(loop, 3e-6)
    period = 1 / lockmodel.FREF
    preset_on, preset_off = 10.5e-9 + 2 * period, 10.5e-9 + 10 * period

    # up from the first reference edge until preset rises, nothing while preset is high
    assert trajectory.up[0] == pytest.approx((10.5e-9, preset_on))
    later = [pulse for pulse in trajectory.up + trajectory.down if pulse[0] > 10.5e-9]
    assert all(pulse[0] > preset_off for pulse in later)

    # the preset brings the capacitor to the level at which its current falls through zero
    at_off = np.searchsorted(trajectory.time, preset_off)
    assert trajectory.volts["cap"][at_off] == pytest.approx(loop.preset.falling_zero(), abs=2e-3)
    assert loop.preset.falling_zero() == pytest.approx(0.5)

    # first fb edge M - 1 to M cycles of ck2 after preset falls
    first_fb = trajectory.fb_edges[0]
    ck2_period = 2 / loop.vco.frequency(trajectory.volts["in"][at_off])
    assert 15 * ck2_period < first_fb - preset_off <= 16 * ck2_period * 1.01
    assert np.allclose(np.diff(trajectory.fb_edges[:3]), 40e-9, rtol=0.3)

    # the pump's up and down pulses hold the reset pulse on both sides once locked
    late = [end - begin for begin, end in trajectory.down if begin > 2.5e-6]
    assert late and all(width == pytest.approx(3e-9, abs=0.2e-9) for width in late)
    lock = trajectory.lock_time(32, 800e6)
    assert 0.4e-6 < lock < 2.5e-6


def test_lock_time_needs_a_settled_record():
    trajectory = lockmodel.simulate(cold_loop(), 0.6e-6)
    with pytest.raises(ValueError):
        trajectory.lock_time(32, 800e6)


# garbled inputs

def test_vco_points_must_rise():
    with pytest.raises(ValueError):
        lockmodel.Vco([0.3], [700e6])
    with pytest.raises(ValueError):
        lockmodel.Vco([0.3, 0.5, 0.75], [700e6, 690e6, 900e6])
    with pytest.raises(ValueError):
        lockmodel.Vco([0.3, 0.3], [700e6, 800e6])
    with pytest.raises(ValueError):
        lockmodel.Vco([0.3, float("nan")], [700e6, 800e6])
    vco = lockmodel.Vco([0.75, 0.3, 0.5], [1000e6, 700e6, 850e6])
    assert vco.frequency(0.5) == pytest.approx(850e6)
    assert vco.frequency(0.0) > 0
    assert vco.frequency(-5.0) == 0.0


def test_curves_and_pump_reject_garbled_sweeps():
    with pytest.raises(ValueError):
        lockmodel.Curve([0.0, 0.6, 1.2], [1e-6, 2e-6])
    with pytest.raises(ValueError):
        lockmodel.Curve([0.0, 0.6, 0.6], [1e-6, 2e-6, 3e-6])
    with pytest.raises(ValueError):
        lockmodel.Curve([0.0, 0.6], [1e-6, float("inf")])
    with pytest.raises(ValueError):
        lockmodel.Pump(flat(30e-6), lockmodel.Curve([0.0, 0.6, 1.2], [-30e-6, -31e-6, -1e-6]))
    rails = lockmodel.Pump(lockmodel.Curve([0.0, 0.1, 1.1, 1.2], [33e-6, 30e-6, 28e-6, -2e-8]), flat(30e-6))
    assert rails.current(1.2, True, False) == 0.0
    assert rails.current(0.6, True, True) == pytest.approx(29e-6 - 30e-6)
    with pytest.raises(ValueError):
        lockmodel.Curve([0.0, 1.2], [1e-6, 2e-6]).falling_zero()
    with pytest.raises(ValueError):
        lockmodel.Curve([0.0, 0.4, 0.8, 1.2], [1e-6, -1e-6, 1e-6, -1e-6]).falling_zero()


def test_filter_and_loop_reject_garbled_networks():
    with pytest.raises(ValueError):
        lockmodel.Filter([("r", "in", "cap", 6.8e3), ("c", "cap", "vss", 90e-12)], output="in")
    with pytest.raises(ValueError):
        lockmodel.Filter([("r", "in", "cap", -6.8e3), ("c", "cap", "vss", 90e-12), ("c", "in", "vss", 1e-12)])
    with pytest.raises(ValueError):
        lockmodel.Filter([("l", "in", "cap", 1e-9), ("c", "cap", "vss", 90e-12)], output="in")
    with pytest.raises(ValueError):
        lockmodel.Filter(series_rc(6.8e3, 90e-12, 1e-12))
    with pytest.raises(ValueError):
        cold_loop(divide=33)
    loop = cold_loop()
    loop.preset = None
    with pytest.raises(ValueError):
        lockmodel.simulate(loop, 1e-6)


def test_lf_netlist_with_unknown_or_unmeasured_device_fails():
    text = (ROOT / "cells/lf.spice").read_text()
    measured = {"xr": (6.8e3, 0.0)}
    with pytest.raises(ValueError):
        lockmodel.filter_elements(netlist.parse(text)["lf"], measured, 0.2e-12)
    odd = text.replace("xr in cap vss rppd", "xr in cap vss rhigh_x")
    lf = netlist.parse(odd)["lf"]
    everything = {device.name: (1e3, 0.0) for device in lf.instances}
    with pytest.raises(ValueError):
        lockmodel.filter_elements(lf, everything, 0.2e-12)
    stray = netlist.parse(text.replace(".ends lf", "l1 in out 1n\n.ends lf"))["lf"]
    with pytest.raises(ValueError):
        lockmodel.filter_elements(stray, everything, 0.2e-12)
