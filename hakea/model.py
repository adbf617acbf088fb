"""The allpass as its block figures: phase, gain, distortion and noise at every code.

    Vz / Vin = gm / (y_nz + y_c)                       y_nz = gm_n + go + s Cz, y_c = s C + the CCII's Z input
    Ix       = (beta Vz - Vin) / (R1 + rx)
    Vw       = (Vin + alpha R2 Ix) / (1 + R2 y_w)       y_w = the W copy's output and the node's load
    H        = Hbuf Vw / Vin = Hbuf [1 - alpha k + alpha beta k Vz/Vin] / (1 + R2 y_w),  k = R2 / (R1 + rx)

and the source's 10 ohm against the input admittance. gm, alpha, beta and Hbuf are complex figures at 1 MHz;
each carries its excess phase in proportion to frequency, which is what a pole far above the carrier does.
"""

import dataclasses
import math

import numpy as np

from hakea import measure

CARRIER = 1e6
CODES = 64
BOLTZMANN = 1.380649e-23
SOURCE_OHM = 10.0
NOISE_BAND = (1e5, 1e7)


class ModelError(ValueError):
    """Block figures that can't make a model."""


@dataclasses.dataclass(frozen=True)
class Blocks:
    """The block figures of one corner; complex ones are at the carrier."""

    temp_c: float
    gm: np.ndarray  # OTA, from P to Z, every code
    y_nz: np.ndarray  # OTA, admittance of N and Z held together, every code
    ota2: np.ndarray  # OTA, K20 K11 K02 of Iz2 = (K20 Vp^2 + K11 Vp Vn + K02 Vn^2) / 2 at the carrier, every code
    ota3: np.ndarray  # OTA, K30 K21 K12 K03 of Iz3, likewise over 4
    odd_order: np.ndarray  # OTA, gm3/gm of a differential DC sweep, 1/V^2, every code
    c: float
    g_c: float
    y_z: complex  # CCII's Z input
    r1: float
    r2: float
    beta: complex
    rx: complex
    alpha: complex
    y_w: complex
    buffer: complex
    ccii_hd: tuple  # W's harmonic 2 and 3 per Ix's fundamental squared and cubed
    buffer_hd: tuple  # OUT's harmonic 2 and 3 per INP's fundamental squared and cubed
    noise_freq: np.ndarray
    ota_noise: np.ndarray  # A/sqrt(Hz) into Z, every code
    ccii_noise: np.ndarray  # V/sqrt(Hz) at W, R1 and R2 silent
    r1_noise: np.ndarray  # V/sqrt(Hz)
    r2_noise: np.ndarray
    buffer_noise: np.ndarray  # V/sqrt(Hz) at OUT
    source_ohm: float = SOURCE_OHM

    def __post_init__(self):
        for name, shape in (("gm", (CODES,)), ("y_nz", (CODES,)), ("ota2", (CODES, 3)), ("ota3", (CODES, 4)),
                            ("odd_order", (CODES,))):
            if np.shape(getattr(self, name)) != shape:
                raise ModelError(f"{name} must hold {CODES} codes")
        if np.shape(self.ota_noise) != (CODES, len(self.noise_freq)):
            raise ModelError("ota_noise must hold every code at every noise frequency")
        for name in ("ccii_noise", "r1_noise", "r2_noise", "buffer_noise"):
            if np.shape(getattr(self, name)) != np.shape(self.noise_freq):
                raise ModelError(f"{name} must hold every noise frequency")
        figures = [self.c, self.r1, self.r2, self.beta, self.alpha, self.buffer, self.rx, self.y_w, self.y_z]
        figures += list(self.ccii_hd) + list(self.buffer_hd)
        arrays = [self.gm, self.y_nz, self.ota2, self.ota3, self.odd_order, self.ota_noise, self.ccii_noise, self.r1_noise,
                  self.r2_noise, self.buffer_noise, self.noise_freq]
        if not all(np.isfinite(complex(value)) for value in figures) or not all(np.all(np.isfinite(a)) for a in arrays):
            raise ModelError("a block figure is not finite")
        if self.c <= 0 or self.r1 <= 0 or self.r2 <= 0 or np.any(np.real(self.gm) <= 0):
            raise ModelError("C, R1, R2 and gm must be positive")


# FIGURES AT OTHER FREQUENCIES

def delayed(figure, freq):
    """A gain at FREQ whose phase at the carrier grows in proportion to frequency."""
    figure = np.asarray(figure, complex)
    return np.abs(figure) * np.exp(1j * np.angle(figure) * freq / CARRIER)


def admittance(figure, freq):
    """A conductance and a capacitance (or an inductance for an impedance) from their values at the carrier."""
    figure = np.asarray(figure, complex)
    return figure.real + 1j * figure.imag * freq / CARRIER


# LINEAR RESPONSE

def nodes(blocks, freq=CARRIER, codes=slice(None)):
    """Vin, Vz, Ix, Vw and OUT per volt of source EMF, at every code (rows) and frequency (columns)."""
    freq = np.atleast_1d(np.asarray(freq, float))[None, :]
    s = 2j * math.pi * freq
    gm = delayed(blocks.gm[codes], freq.T).T
    y_nz = admittance(blocks.y_nz[codes], freq.T).T
    y_c = s * blocks.c + blocks.g_c + admittance(blocks.y_z, freq)
    beta, alpha, buffer = (delayed(value, freq) for value in (blocks.beta, blocks.alpha, blocks.buffer))
    rx, y_w = admittance(blocks.rx, freq), admittance(blocks.y_w, freq)

    vz = gm / (y_nz + y_c)
    ix = (beta * vz - 1) / (blocks.r1 + rx)
    w_node = 1 + blocks.r2 * y_w
    vw = (1 + alpha * blocks.r2 * ix) / w_node
    input_current = -ix + (1 - vw) / blocks.r2
    vin = 1 / (1 + blocks.source_ohm * input_current)
    return {"vin": vin * np.ones_like(vz), "vz": vin * vz, "ix": vin * ix, "vw": vin * vw, "out": vin * vw * buffer,
            "w_node": w_node * np.ones_like(vz), "buffer": buffer * np.ones_like(vz), "y_z": y_nz + y_c,
            "k_alpha": alpha * blocks.r2 / (blocks.r1 + rx) * np.ones_like(vz), "beta": beta * np.ones_like(vz)}


def response(blocks):
    """OUT over the source EMF at the carrier, every code."""
    return nodes(blocks)["out"][:, 0]


def lag_deg(blocks):
    return measure.lag_deg(response(blocks))


def gain_db(blocks):
    return 20 * np.log10(np.abs(response(blocks)))


# DISTORTION

def harmonics(blocks, amplitude):
    """OUT's harmonics 2 and 3 (complex, volts) from each block, every code, for a carrier of AMPLITUDE peak.

    The OTA's harmonic currents are kernels at the carrier in both inputs, because the pair's tails follow the
    common level and its nodes are not quick against 1 MHz; P carries Vin and N carries Vz, and the harmonic
    currents close the N-Z loop on the integrating node.
    The CCII adds W harmonics in proportion to Ix^h, the buffer OUT harmonics in proportion to Vw^h.
    Returns a dict of block -> array (codes, 2).
    """
    one = nodes(blocks, CARRIER)
    two = nodes(blocks, 2 * CARRIER)
    three = nodes(blocks, 3 * CARRIER)
    vp, vn, ix, vw = (amplitude * one[name][:, 0] for name in ("vin", "vz", "ix", "vw"))

    def to_out(current, at):
        # a current into Z reaches OUT as alpha beta k Vz / (W node) times the buffer
        vz_h = current / at["y_z"][:, 0]
        return vz_h, vz_h * at["k_alpha"][:, 0] * at["beta"][:, 0] / at["w_node"][:, 0] * at["buffer"][:, 0]

    k20, k11, k02 = blocks.ota2.T
    k30, k21, k12, k03 = blocks.ota3.T
    vz2, ota2 = to_out((k20 * vp ** 2 + k11 * vp * vn + k02 * vn ** 2) / 2, two)
    mixed = (k11 * vp + 2 * k02 * vn) * vz2 / 2  # the quadratic terms acting on Z's second harmonic
    _, ota3 = to_out((k30 * vp ** 3 + k21 * vp ** 2 * vn + k12 * vp * vn ** 2 + k03 * vn ** 3) / 4 + mixed, three)
    ccii = np.column_stack([blocks.ccii_hd[0] * ix ** 2 * two["buffer"][:, 0], blocks.ccii_hd[1] * ix ** 3 * three["buffer"][:, 0]])
    buffer = np.column_stack([blocks.buffer_hd[0] * vw ** 2, blocks.buffer_hd[1] * vw ** 3])
    return {"ota": np.column_stack([ota2, ota3]), "ccii": ccii, "buffer": buffer}


def distortion(blocks, amplitude):
    """THD, HD2 and HD3 in dB at every code, and the block with the largest harmonics at each."""
    parts = harmonics(blocks, amplitude)
    total = sum(parts.values())
    fundamental = np.abs(amplitude * response(blocks))
    names = list(parts)
    largest = np.argmax([np.sum(np.abs(part) ** 2, axis=1) for part in parts.values()], axis=0)
    return {"thd_db": 10 * np.log10(np.sum(np.abs(total) ** 2, axis=1)) - 20 * np.log10(fundamental),
            "hd2_db": 20 * np.log10(np.abs(total[:, 0]) / fundamental),
            "hd3_db": 20 * np.log10(np.abs(total[:, 1]) / fundamental),
            "block": [names[index] for index in largest]}


# NOISE

def noise_densities(blocks):
    """Output noise density (V/sqrt(Hz)) of each block at every code (rows) and noise frequency (columns)."""
    freq = blocks.noise_freq
    at = nodes(blocks, freq)
    buffer, w_node = at["buffer"], at["w_node"]
    thermal = math.sqrt(4 * BOLTZMANN * (blocks.temp_c + 273.15) * blocks.source_ohm)
    ota = np.abs(at["k_alpha"] * at["beta"] / w_node * buffer / at["y_z"]) * blocks.ota_noise
    return {"ota": ota,
            "ccii": np.abs(buffer) * blocks.ccii_noise,
            "r12": np.hypot(np.abs(at["k_alpha"] / w_node * buffer) * blocks.r1_noise,
                            np.abs(buffer / w_node) * blocks.r2_noise),
            "buffer": np.ones_like(ota) * blocks.buffer_noise,
            "source": np.abs(at["out"]) * thermal}


def output_noise_rms(blocks):
    """Output noise over the band, every code."""
    densities = noise_densities(blocks)
    total = np.sqrt(sum(part ** 2 for part in densities.values()))
    return np.array([measure.integrated_rms(blocks.noise_freq, row, *NOISE_BAND) for row in total])


def dynamic_range_db(blocks, peak=0.1):
    return np.array([measure.dynamic_range_db(peak, rms) for rms in output_noise_rms(blocks)])


# DRIFT

def with_figures(blocks, other, names):
    """BLOCKS with the figures NAMES taken from OTHER, for the share of each in a drift."""
    return dataclasses.replace(blocks, **{name: getattr(other, name) for name in names})


DRIFT_SHARES = {"gm": ("gm", "y_nz"), "c": ("c", "g_c"), "r": ("r1", "r2"), "buffer": ("buffer",),
                "ccii": ("alpha", "beta", "rx", "y_w", "y_z")}
