import math

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from hakea import bench, measure, model, model_bench

CODES = model.CODES
FREQ = np.geomspace(1e5, 1e7, 21)
OMEGA = 2 * math.pi * model.CARRIER
GM = np.linspace(150e-6, 530e-6, CODES)
C = 40e-12
R1 = 1600.0


def ideal(**changes):
    """A VDCC allpass with exact copies, no parasitics and a silent, ideal source."""
    figures = dict(temp_c=27.0, gm=GM.astype(complex), y_nz=GM.astype(complex), ota2=np.zeros((CODES, 3)),
                   ota3=np.zeros((CODES, 4)), odd_order=np.zeros(CODES), c=C, g_c=0.0, y_z=0j, r1=R1, r2=2 * R1, beta=1 + 0j, rx=0j, alpha=1 + 0j,
                   y_w=0j, buffer=1 + 0j, ccii_hd=(0j, 0j), buffer_hd=(0j, 0j), noise_freq=FREQ,
                   ota_noise=np.zeros((CODES, len(FREQ))), ccii_noise=np.zeros(len(FREQ)),
                   r1_noise=np.zeros(len(FREQ)), r2_noise=np.zeros(len(FREQ)), buffer_noise=np.zeros(len(FREQ)),
                   source_ohm=0.0)
    figures.update(changes)
    return model.Blocks(**figures)


# PHASE AND GAIN

def test_ideal_allpass_gives_twice_the_arctangent():
    blocks = ideal()
    assert model.lag_deg(blocks) == pytest.approx(np.degrees(2 * np.arctan(OMEGA * C / GM)), abs=1e-6)
    assert model.gain_db(blocks) == pytest.approx(np.zeros(CODES), abs=1e-9)


def test_tolerance_catches_a_factor_of_two():
    """The tolerance of these tests is far inside what a doubled gm, C or k would move."""
    exact = np.degrees(2 * np.arctan(OMEGA * C / GM))
    for wrong in (ideal(gm=2 * GM.astype(complex), y_nz=2 * GM.astype(complex)), ideal(c=2 * C), ideal(r2=4 * R1)):
        assert np.min(np.abs(model.lag_deg(wrong) - exact) + np.abs(model.gain_db(wrong))) > 1.0


def test_tracking_errors_follow_the_architecture_equation():
    alpha, beta, rx = 0.97 * np.exp(-0.02j), 0.995 * np.exp(-0.01j), 7.0
    blocks = ideal(alpha=alpha, beta=beta, rx=rx + 0j)
    k = 2 * R1 / (R1 + rx)
    s = 1j * OMEGA
    expected = 1 - alpha * k + alpha * beta * k * GM / (GM + s * C)
    assert model.response(blocks) == pytest.approx(expected, rel=1e-9)


def test_inverted_copy_gives_the_wrong_sign():
    s = 1j * OMEGA
    inverted = model.response(ideal(alpha=-1 + 0j))
    assert inverted == pytest.approx((GM + 3 * s * C) / (GM + s * C), rel=1e-9)
    assert np.min(np.abs(measure.lag_deg(inverted) - model.lag_deg(ideal()))) > 10


def test_source_sees_half_r1_times_one_plus_gm_over_sc():
    blocks = ideal(source_ohm=10.0)
    s = 1j * OMEGA
    input_impedance = R1 / 2 * (1 + GM / (s * C))
    expected = (GM - s * C) / (GM + s * C) * input_impedance / (input_impedance + 10.0)
    assert model.response(blocks) == pytest.approx(expected, rel=1e-9)


def test_excess_phase_grows_with_frequency():
    figure = np.exp(-0.01j)
    assert np.angle(model.delayed(figure, 3 * model.CARRIER)) == pytest.approx(-0.03)
    assert abs(model.delayed(figure, 3 * model.CARRIER)) == pytest.approx(1.0)


# DISTORTION

def settled_harmonics(gm, gm2, gm3, amplitude, periods=12, points=512):
    """OUT = 2 Vz - Vin of an OTA-C follower with a cubic curve, solved in time."""
    omega = OMEGA

    def slope(t, v):
        vd = amplitude * np.cos(omega * t) - v[0]
        return [(gm * vd + gm2 * vd ** 2 + gm3 * vd ** 3) / C]

    t_end = periods / model.CARRIER
    grid = np.linspace(t_end - 1 / model.CARRIER, t_end, points, endpoint=False)
    solution = solve_ivp(slope, (0, t_end), [0.0], t_eval=grid, rtol=1e-10, atol=1e-13, method="DOP853",
                         max_step=0.01 / model.CARRIER)
    out = 2 * solution.y[0] - amplitude * np.cos(omega * grid)
    spectrum = np.fft.rfft(out) * 2 / points
    return np.abs(spectrum[1:4])


@pytest.mark.parametrize("code", [0, 40])
def test_ota_harmonics_match_a_solution_in_time(code):
    gm2, gm3 = 0.02 * GM, -1.5 * GM
    # Iz = gm2 (vp - vn)^2 + gm3 (vp - vn)^3 written in both inputs
    blocks = ideal(ota2=np.column_stack([gm2, -2 * gm2, gm2]), ota3=np.column_stack([gm3, -3 * gm3, 3 * gm3, -gm3]))
    result = model.distortion(blocks, 0.05)
    fundamental, second, third = settled_harmonics(GM[code], gm2[code], gm3[code], 0.05)
    assert result["hd2_db"][code] == pytest.approx(20 * np.log10(second / fundamental), abs=0.2)
    assert result["hd3_db"][code] == pytest.approx(20 * np.log10(third / fundamental), abs=0.2)
    assert result["block"][code] == "ota"


def test_buffer_harmonics_pass_straight_to_the_output():
    blocks = ideal(buffer_hd=(0.5 + 0j, 0j))
    result = model.distortion(blocks, 0.1)
    # 0.5 x (0.1 V)^2 of second harmonic on a 0.1 V fundamental
    assert result["hd2_db"] == pytest.approx(np.full(CODES, 20 * np.log10(0.05)), abs=1e-6)
    assert set(result["block"]) == {"buffer"}


# NOISE

def test_resistor_noise_takes_k_squared_on_r1():
    temp = 300.15 - 273.15
    four_kt = 4 * model.BOLTZMANN * 300.15
    blocks = ideal(temp_c=temp, r1_noise=np.full(len(FREQ), math.sqrt(four_kt * R1)),
                   r2_noise=np.full(len(FREQ), math.sqrt(four_kt * 2 * R1)))
    expected = math.sqrt(four_kt * (4 * R1 + 2 * R1) * (1e7 - 1e5))
    assert model.output_noise_rms(blocks) == pytest.approx(np.full(CODES, expected), rel=1e-3)


def test_ota_noise_is_shaped_by_the_integrator():
    density = 4e-12
    blocks = ideal(ota_noise=np.full((CODES, len(FREQ)), density))
    at = model.noise_densities(blocks)["ota"]
    s = 2j * math.pi * FREQ
    expected = 2 * density / np.abs(GM[:, None] + s[None, :] * C)
    assert at == pytest.approx(expected, rel=1e-9)


# RECORDS

def test_blocks_refuse_a_figure_that_is_not_finite():
    with pytest.raises(model.ModelError):
        ideal(alpha=complex(np.nan, 0))
    with pytest.raises(model.ModelError):
        ideal(gm=GM[:10].astype(complex))
    with pytest.raises(model.ModelError):
        ideal(c=-C)


def test_saved_blocks_load_back(tmp_path):
    blocks = ideal(alpha=0.99 - 0.01j, ccii_hd=(1e4 - 2e3j, 5e6 + 0j))
    model_bench.save(tmp_path, blocks)
    again = model_bench.load(tmp_path / "model_blocks.json")
    assert model.response(again) == pytest.approx(model.response(blocks))
    assert again.ccii_hd == blocks.ccii_hd


def write_ota_records(folder, rows=CODES, columns=3, spoil=None):
    line = " ".join(["1.0e6"] + ["1.0e-4"] * (columns - 1))
    lines = [line] * rows
    if spoil is not None:
        lines[spoil] = line.replace("1.0e-4", "nan", 1)
    for name in ("ota_from_p.txt", "ota_from_nz.txt"):
        (folder / name).write_text("\n".join(lines) + "\n")
    sweep = np.column_stack([np.linspace(-0.1, 0.1, 81), np.linspace(-1e-5, 1e-5, 81)])
    np.savetxt(folder / "ota_dc_diff.txt", np.vstack([sweep] * CODES))
    time = np.linspace(0, 3e-6, 1501)
    carrier = 0.05 * np.sin(OMEGA * time)
    runs = []
    for _ in model_bench.TRAN_CODES:
        for u, w in model_bench.DRIVES.values():
            runs.append(np.column_stack([time, 1e-4 * (u - w) * carrier, time, u * carrier, time, w * carrier]))
    np.savetxt(folder / "ota_tran.txt", np.vstack(runs))
    noise = np.column_stack([FREQ, np.full(len(FREQ), 4e-12)])
    np.savetxt(folder / "ota_noise.txt", np.vstack([noise] * CODES))


def test_ota_records_are_read(tmp_path):
    write_ota_records(tmp_path)
    figures = model_bench.ota_figures(tmp_path)
    assert np.abs(figures["ota2"]) == pytest.approx(np.zeros((CODES, 3)), abs=1e-9)
    assert np.abs(figures["ota3"]) == pytest.approx(np.zeros((CODES, 4)), abs=1e-7)
    assert figures["odd_order"] == pytest.approx(np.zeros(CODES), abs=1e-9)


@pytest.mark.parametrize("garble", [dict(rows=CODES - 1), dict(columns=2), dict(spoil=7)])
def test_garbled_block_record_is_refused(tmp_path, garble):
    write_ota_records(tmp_path, **garble)
    with pytest.raises(bench.BenchError):
        model_bench.ota_figures(tmp_path)


def test_a_sweep_short_of_the_fitted_range_is_refused(tmp_path):
    write_ota_records(tmp_path)
    sweep = np.column_stack([np.linspace(-0.05, 0.05, 41), np.linspace(-1e-5, 1e-5, 41)])
    np.savetxt(tmp_path / "ota_dc_diff.txt", np.vstack([sweep] * CODES))
    with pytest.raises(bench.BenchError):
        model_bench.ota_figures(tmp_path)


def test_surface_recovers_a_known_polynomial():
    """Lines through the origin in (vp, vn) give back every coefficient of degrees 2 and 3."""
    a2 = np.array([1.0, -0.5, 0.25])
    a3 = np.array([2.0, 0.3, -0.7, 0.1])
    lines = {}
    for name, (u, w) in model_bench.DRIVES.items():
        c2 = a2 @ [u * u, u * w, w * w]
        c3 = a3 @ [u ** 3, u * u * w, u * w * w, w ** 3]
        lines[name] = np.tile([0.0, c2, c3], (len(model_bench.TRAN_CODES), 1))
    ota2, ota3 = model_bench.surface(lines)
    assert ota2 == pytest.approx(np.tile(a2, (len(model_bench.TRAN_CODES), 1)))
    assert ota3 == pytest.approx(np.tile(a3, (len(model_bench.TRAN_CODES), 1)))
