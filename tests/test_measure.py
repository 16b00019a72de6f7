"""Measurement functions"""

import math

import numpy as np
import pytest
import skrf

from daula.measure import (BOLTZMANN, available_dbm, balance, intercept_dbm, noise_figure_db,
                           noise_groups, noise_temperature, rollett, single_to_differential, tone,
                           worst)

SOURCE_NOISE = 4 * BOLTZMANN * 290.0 * 50.0


def test_worst_both_orders():
    print("worst of unequal values, both orders")
    assert worst([3.0, 1.0], "min") == 1.0
    assert worst([1.0, 3.0], "min") == 1.0
    assert worst([3.0, 1.0], "max") == 3.0
    assert worst([1.0, 3.0], "max") == 3.0
    assert worst([-2.0, -5.0], "max") == -2.0
    assert worst([-5.0, -2.0], "max") == -2.0


def test_worst_rejects_bad_input():
    print("worst of nothing, of nan, of an unknown limit")
    with pytest.raises(ValueError):
        worst([], "min")
    with pytest.raises(ValueError):
        worst([1.0, math.nan], "max")
    with pytest.raises(ValueError):
        worst([1.0], "lowest")


def test_noise_figure_synthetic():
    print("NF of the source alone and with a 50 ohm series resistor at 290 K")
    assert noise_figure_db([math.sqrt(SOURCE_NOISE)])[0] == pytest.approx(0.0, abs=1e-9)
    assert noise_figure_db([math.sqrt(2 * SOURCE_NOISE)])[0] == pytest.approx(3.0103, abs=1e-4)
    assert noise_figure_db([math.sqrt(4 * SOURCE_NOISE)])[0] == pytest.approx(6.0206, abs=1e-4)
    with pytest.raises(ValueError):
        noise_figure_db([0.0])


def test_noise_temperature_of_source():
    print("noise temperature of a source that makes half the output noise")
    inoise = math.sqrt(2 * SOURCE_NOISE)
    temperature = noise_temperature(0.5, 1.0 / math.sqrt(2), inoise, 50.0)
    assert temperature == pytest.approx(290.0, rel=1e-9)


def test_noise_groups():
    print("noise terms grouped by instance, components left out")
    densities = {
        "inoise_spectrum": np.array([9.0]),
        "onoise_spectrum": np.array([math.sqrt(1 + 4 + 9 + 16)]),
        "onoise_rsrc": np.array([1.0]),
        "onoise_rsrc_thermal": np.array([1.0]),
        "onoise.m.xdut.xcore.xa.xm1.msky130_fd_pr__nfet_01v8": np.array([2.0]),
        "onoise.m.xdut.xcore.xa.xm1.msky130_fd_pr__nfet_01v8.id": np.array([1.9]),
        "onoise_r.xdut.xcore.xloadn.xra.rbody": np.array([math.sqrt(5.0)]),
        "onoise_r.xdut.xcore.xloadn.xra.rhead": np.array([2.0]),
        "onoise_r.xdut.xcore.xloadn.xra.rhead_thermal": np.array([2.0]),
    }
    groups = noise_groups(densities)
    assert groups == pytest.approx({"rsrc": 1.0, "xdut.xcore.xa.xm1": 4.0,
                                    "xdut.xcore.xloadn.xra": 9.0})


def test_rollett_matched_attenuator():
    print("K and |Delta| of a matched 6 dB attenuator")
    k, delta = rollett([[0, 0.5], [0.5, 0]])
    # Delta = -0.25, K = (1 + 0.0625) / (2 * 0.25)
    assert delta[0] == pytest.approx(0.25)
    assert k[0] == pytest.approx(2.125)


def test_rollett_complex_case():
    print("K and |Delta| of a mismatched two-port, worked by hand")
    k, delta = rollett(np.array([[0.8j, 0.2], [2.0, 0.6j]]))
    # S11 S22 = -0.48, S12 S21 = 0.4, Delta = -0.88
    # K = (1 - 0.64 - 0.36 + 0.7744) / (2 * 0.4) = 0.968
    assert delta[0] == pytest.approx(0.88)
    assert k[0] == pytest.approx(0.968)


def test_rollett_agrees_with_scikit_rf():
    print("K against scikit-rf on random two-ports")
    generator = np.random.default_rng(7)
    s = 0.6 * (generator.standard_normal((20, 2, 2)) + 1j * generator.standard_normal((20, 2, 2)))
    network = skrf.Network(frequency=skrf.Frequency(1, 20, 20, unit="ghz"), s=s, z0=50)
    k, _ = rollett(s)
    assert k == pytest.approx(network.stability, rel=1e-9)


def test_differential_reduction_known_case():
    print("mixed-mode reduction of an ideal balun with coupled outputs")
    a, b, reflect, couple = 0.5, 0.1, 0.2, 0.1
    s = np.zeros((1, 3, 3), dtype=complex)
    s[0, 1, 0], s[0, 2, 0] = a, -a
    s[0, 0, 1], s[0, 0, 2] = b, -b
    s[0, 1, 1] = s[0, 2, 2] = reflect
    s[0, 1, 2] = s[0, 2, 1] = couple
    two_port = single_to_differential([1.575e9], s)[0]
    assert two_port[0, 0] == pytest.approx(0)
    assert two_port[1, 0] == pytest.approx(math.sqrt(2) * a)
    assert two_port[0, 1] == pytest.approx(math.sqrt(2) * b)
    assert two_port[1, 1] == pytest.approx(reflect - couple)


def test_differential_reduction_rejects_common_mode():
    print("an in-phase output pair has no differential gain")
    s = np.zeros((1, 3, 3), dtype=complex)
    s[0, 1, 0] = s[0, 2, 0] = 0.5
    two_port = single_to_differential([1e9], s)[0]
    assert abs(two_port[1, 0]) < 1e-12


def test_differential_reduction_matches_algebra():
    print("mixed-mode reduction against the transform by hand")
    generator = np.random.default_rng(11)
    s = 0.5 * (generator.standard_normal((4, 3, 3)) + 1j * generator.standard_normal((4, 3, 3)))
    root = 1 / math.sqrt(2)
    transform = np.array([[1, 0, 0], [0, root, -root], [0, root, root]])
    mixed = transform @ s @ transform.T
    expected = mixed[:, :2, :2]
    assert single_to_differential([1e9, 2e9, 3e9, 4e9], s) == pytest.approx(expected)


def test_balance_known_imbalance():
    print("balance of phasors 6.02 dB and 10 degrees apart")
    outn = -0.5 * np.exp(1j * np.radians(10.0))
    amplitude_db, phase_error_deg = balance([1.0, -1.0], [outn, 1.0])
    assert amplitude_db[0] == pytest.approx(6.0206, abs=1e-4)
    assert phase_error_deg[0] == pytest.approx(10.0)
    assert amplitude_db[1] == pytest.approx(0.0)
    assert phase_error_deg[1] == pytest.approx(0.0)


def test_balance_in_phase_is_worst():
    print("balance of in-phase outputs is 180 degrees out")
    _, phase_error_deg = balance([1.0], [1.0])
    assert phase_error_deg[0] == pytest.approx(180.0)


def test_tone_two_tones_uneven_steps():
    print("tone amplitudes of two tones with an offset, on uneven time steps")
    generator = np.random.default_rng(3)
    steps = generator.uniform(2e-12, 5e-12, 30000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    values = (0.3 + 0.02 * np.cos(2 * np.pi * 1225e6 * time + 0.5)
              + 0.005 * np.sin(2 * np.pi * 1575e6 * time))
    low = tone(time, values, 1225e6, 10e-9, 50e-9)
    high = tone(time, values, 1575e6, 10e-9, 50e-9)
    assert abs(low) == pytest.approx(0.02, rel=1e-3)
    assert np.angle(low) == pytest.approx(0.5, abs=1e-3)
    assert abs(high) == pytest.approx(0.005, rel=1e-3)
    assert np.angle(high) == pytest.approx(-math.pi / 2, abs=1e-3)


def test_tone_rejects_bad_window():
    print("tone window outside the run or with a partial cycle")
    time = np.linspace(0, 100e-9, 20001)
    values = np.sin(2 * np.pi * 1575e6 * time)
    with pytest.raises(ValueError):
        tone(time, values, 1575e6, 60e-9, 110e-9)
    with pytest.raises(ValueError):
        tone(time, values, 1575e6, 10e-9, 45e-9)


def test_available_power():
    print("available power of 0.2 V open-circuit peak behind 50 ohm")
    assert available_dbm(0.2) == pytest.approx(-10.0, abs=1e-9)
    assert available_dbm(0.2j, 100.0) == pytest.approx(-13.0103, abs=1e-4)
    with pytest.raises(ValueError):
        available_dbm(0.0)


def test_intercept_worst_both_orders():
    print("intercept from unequal fundamentals and products, both orders")
    # 0.1 V against 0.002 V is 34 dB, half of it above -25 dBm
    assert intercept_dbm([-25, -25], [0.1, 0.2], [0.001, 0.002]) == pytest.approx(-8.0103, abs=1e-4)
    assert intercept_dbm([-25, -25], [0.2, 0.1], [0.002, 0.001]) == pytest.approx(-8.0103, abs=1e-4)
    assert intercept_dbm([-20, -25], [0.1, 0.1], [0.001, 0.001]) == pytest.approx(-5.0, abs=1e-9)
    with pytest.raises(ValueError):
        intercept_dbm([-25], [0.1, 0.1], [0.001, 0.001])
    with pytest.raises(ValueError):
        intercept_dbm([-25, -25], [0.1, 0.1], [0.0, 0.001])
