import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import noise, parameters  # noqa: E402


def test_spice_values():
    assert parameters.spice_value("7u") == pytest.approx(7e-6)
    assert parameters.spice_value("1.1915e-16") == pytest.approx(1.1915e-16)
    assert parameters.spice_value("5f") == pytest.approx(5e-15)
    assert parameters.spice_value("2meg") == pytest.approx(2e6)
    with pytest.raises(ValueError):
        parameters.spice_value("seven")


def corner_files(tmp_path, section="cap_bcs", temp="85"):
    library = tmp_path / "cornerCAP.lib"
    library.write_text(".LIB cap_typ\n.param cap_carea = 1.5E-15\n.param cap_cpara  = 1.0\n.ENDL cap_typ\n"
                       ".LIB cap_bcs\n.param cap_carea = 0.9*1.5E-15\n.param cap_cpara  = 0.9\n.ENDL cap_bcs\n")
    return f"* fast_hot\n.lib {library} {section}\n.temp {temp}\n.param vdd=1.26\n"


def test_corner_and_unit(tmp_path):
    corner = parameters.cap_corner(corner_files(tmp_path))
    assert corner.area == pytest.approx(1.35e-15)
    assert corner.parasitic == pytest.approx(0.9)
    assert corner.temp == 85
    # 0.9 x 73.5 fF of area, 1.12 fF of edge, 58 K above the model's 27 C
    assert corner.cmim(7, 7) == pytest.approx((66.15e-15 + 1.12e-15) * (1 + 3.6e-6 * 58 + 2e-9 * 58 ** 2))
    typical = parameters.cap_corner(corner_files(tmp_path, "cap_typ", "27"))
    assert typical.cmim(7, 7) == pytest.approx(74.62e-15)


def test_corner_missing(tmp_path):
    with pytest.raises(ValueError):
        parameters.cap_corner(corner_files(tmp_path, "cap_wcs"))
    with pytest.raises(ValueError):
        parameters.cap_corner("* no corner here\n.temp 27\n")


def array(units=30, integrating=60, extra=()):
    lines = [".subckt int1_array VGP VGN OUTP OUTN INP INN"]
    for side in ("p", "n"):
        big = side.upper()
        lines += [f"X{side}{k} top{side} b{side}{k} cap_cmim l=7u w=7u" for k in range(1, units + 1)]
        lines += [f"X{side}i{k} VG{big} OUT{big} cap_cmim l=7u w=7u" for k in range(integrating)]
    lines += list(extra) + [".ends int1_array"]
    return "\n".join(lines)


TYPICAL = parameters.CapCorner(1.5e-15, 1.0, 27.0)


def test_capacitors_and_summary():
    caps = parameters.capacitors(parameters.subckt_lines(array(extra=["Cw1 VGP OUTN 7.4f", "Xd VSS VSS cap_cmim "
                                                                       "l=7u w=7u"]), "int1_array"), TYPICAL)
    assert len(caps) == 2 * 90 + 1
    summary = parameters.summarise(caps)
    assert summary.sampling_p == pytest.approx(30 * 74.62e-15)
    assert summary.integrating_n == pytest.approx(60 * 74.62e-15)


def test_summary_needs_thirty_units():
    caps = parameters.capacitors(parameters.subckt_lines(array(units=29), "int1_array"), TYPICAL)
    with pytest.raises(ValueError):
        parameters.summarise(caps)


def test_missing_subcircuit():
    with pytest.raises(ValueError):
        parameters.subckt_lines(array(), "int2_array")
    with pytest.raises(ValueError):
        parameters.capacitors(["X1 a b cap_cmim w=7u"], TYPICAL)


def stimulus(cycles=85, seed=3):
    rng = np.random.default_rng(seed)
    x = rng.uniform(-0.3, 0.3, cycles)
    count = rng.integers(0, 31, cycles)
    return x, count


def test_ideal_integrator_gain_and_leak():
    caps = parameters.capacitors(parameters.subckt_lines(array(), "int1_array"), TYPICAL)
    x, count = stimulus()
    g, p = run_fit(caps, 1e12, x, count)
    assert g == pytest.approx(0.5, abs=1e-7)
    assert p == pytest.approx(1.0, abs=1e-7)

    # finite gain: the textbook charge balance with Cs = 30 and Ci = 60 units
    gain = 100.0
    g, p = run_fit(caps, gain, x, count)
    cs, ci = 30.0, 60.0
    assert g == pytest.approx(cs / (ci * (1 + 1 / gain) + cs / gain), rel=1e-6)
    assert p == pytest.approx(ci * (1 + 1 / gain) / (ci * (1 + 1 / gain) + cs / gain), rel=1e-6)


def test_cross_coupling_reads_differentially():
    # 7.4 fF from a virtual ground to the other output adds to neither integrating capacitor when read single
    # ended, but works against both when the outputs move apart
    plain = parameters.capacitors(parameters.subckt_lines(array(), "int1_array"), TYPICAL)
    crossed = parameters.capacitors(parameters.subckt_lines(
        array(extra=["Cw1 VGP OUTN 7.4f", "Cw2 VGN OUTP 7.4f"]), "int1_array"), TYPICAL)
    x, count = stimulus()
    g_plain, _ = run_fit(plain, 1e12, x, count)
    g_crossed, _ = run_fit(crossed, 1e12, x, count)
    ci = 60 * 74.62e-15
    assert g_crossed / g_plain == pytest.approx(ci / (ci - 7.4e-15), rel=1e-6)


def run_fit(caps, gain, x, count):
    integrator = parameters.Integrator(caps, gain)
    record = integrator.run(x, parameters.thermometer(count))
    d = (2 * count - 30) / 60.0
    p, g = parameters.fit_gain_leak(record[20:85], x[20:84], d[20:84])
    return g, p


def test_trim_groups():
    assert parameters.connected_groups(0) == {3}
    assert parameters.connected_groups(-2) == {1, 2}
    assert parameters.connected_groups(7) == {0, 1, 2, 3}
    assert parameters.connected_groups(-8) == set()


def test_nonlinear_fit():
    rng = np.random.default_rng(7)
    x = 0.25 * np.sin(2 * np.pi * np.arange(64) / 64 + 0.5)
    d = rng.integers(0, 31, 64) / 30 - 0.5
    p, g, c2, c3 = 0.997, 0.494, 0.002, -0.03
    v1 = [0.0]
    for n in range(64):
        v1.append(p * v1[-1] + g * (x[n] + c2 * x[n] ** 2 + c3 * x[n] ** 3 - d[n]) + 1e-4)
    fit = parameters.fit_nonlinear(v1, x, d)
    assert fit[0] == pytest.approx(p, abs=1e-9)
    assert fit[1] == pytest.approx(g, rel=1e-9)
    assert fit[2] == pytest.approx(c2, rel=1e-6)
    assert fit[3] == pytest.approx(c3, rel=1e-6)
    assert fit[4] == 0.0 and fit[5] < 1e-12
    with pytest.raises(ValueError):
        parameters.fit_nonlinear(v1[:-1], x, d)
    with pytest.raises(ValueError):
        parameters.fit_nonlinear(np.full(65, np.nan), x, d)


def test_nonlinear_fit_with_a_lag():
    rng = np.random.default_rng(8)
    n = np.arange(64)
    omega = 2 * np.pi * 125e3
    instants = n * 125e-9 + 55e-9
    lag = 0.4e-9
    x = 0.25 * np.sin(omega * instants)
    slope = 0.25 * omega * np.cos(omega * instants)
    d = rng.integers(0, 31, 64) / 30 - 0.5
    v1 = [0.0]
    for k in range(64):
        late = 0.25 * np.sin(omega * (instants[k] + lag))
        v1.append(0.998 * v1[-1] + 0.494 * (late - d[k]))
    p, g, _, _, found, residual = parameters.fit_nonlinear(v1, x, d, slope)
    assert g == pytest.approx(0.494, rel=1e-6)
    assert found == pytest.approx(lag, rel=1e-3)
    assert residual < 1e-8
    _, _, _, _, _, without = parameters.fit_nonlinear(v1, x, d)
    assert without > 100 * residual



def test_nonlinear_fit_with_a_level_square():
    rng = np.random.default_rng(9)
    x = 0.25 * np.sin(2 * np.pi * np.arange(64) / 64 + 0.5)
    d = rng.integers(0, 31, 64) / 30 - 0.5
    p, g, c2_level = 0.998, 0.494, 1.2e-3
    v1 = [0.0]
    for n in range(64):
        v1.append(p * v1[-1] + g * (x[n] - d[n] + c2_level * d[n] ** 2) + 2e-4)
    fit = parameters.fit_nonlinear(v1, x, d, level_square=True)
    assert len(fit) == 7
    assert fit[1] == pytest.approx(g, rel=1e-9)
    assert fit[6] == pytest.approx(c2_level, rel=1e-6)
    assert fit[5] < 1e-12
    without = parameters.fit_nonlinear(v1, x, d)
    assert len(without) == 6 and without[5] > 1e-6

def test_residue_fit():
    error = np.array([-0.04, -0.02, 0.0, 0.02, 0.04])
    level = np.array([0.0, 0.0, -0.1667, 0.1667, 0.0])
    gain, offset = parameters.residue_fit(level + error, level, 7.9 * error + 0.002)
    assert gain == pytest.approx(7.9)
    assert offset == pytest.approx(0.002)
    with pytest.raises(ValueError):
        parameters.residue_fit([0.1, 0.2], [0.0, 0.0], [0.8, 1.6])


def test_threshold_law():
    nominal = 29 / 60
    slope, shift = parameters.threshold_law(-nominal * 1.06 - 0.004, nominal * 1.06 - 0.004, -nominal, nominal)
    assert slope == pytest.approx(0.06)
    assert shift == pytest.approx(-0.004)
    slope, shift = parameters.threshold_law(-nominal * 0.97 + 0.005, nominal * 0.97 + 0.005, -nominal, nominal)
    assert slope == pytest.approx(-0.03)
    assert shift == pytest.approx(0.005)
    with pytest.raises(ValueError):
        parameters.threshold_law(nominal, -nominal, -nominal, nominal)


def test_bisection_finds_a_threshold():
    for true in (0.4952, 0.4711):
        search = parameters.Bisection(29 / 60, 0.06)
        for _ in range(7):
            tested = search.middle
            search.update(tested, tested > true)
        assert search.low <= true <= search.high
        assert search.high - search.low == pytest.approx(0.12 / 2 ** 7)
    with pytest.raises(ValueError):
        search.update(0.7, True)


def test_ktc_and_sequences():
    # 4kT/C at 85 C on 2.02 pF
    assert noise.ktc_variance(2.02e-12, 85) == pytest.approx(4 * 1.380649e-23 * 358.15 / 2.02e-12)
    first, second = 2e-9, 1.5e-9
    one, two = noise.sequences(first, second, 2 ** 16, 4)
    again, _ = noise.sequences(first, second, 2 ** 16, 4)
    assert np.array_equal(one, again)
    assert np.var(one) == pytest.approx(first, rel=0.03)
    assert np.var(two) == pytest.approx(second, rel=0.03)
    with pytest.raises(ValueError):
        noise.ktc_variance(0.0, 27)
