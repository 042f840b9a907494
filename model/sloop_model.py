"""Behavioural model of sloop-front: gain and match, noise, two-tone intermodulation and
offset against trim code, built from block parameters at one corner."""

import math
from dataclasses import dataclass

import numpy as np

from fit import ModelError, available_dbm

BOLTZMANN = 1.380649e-23
T0 = 290.0                  # noise reference temperature of the source
PORT_OHMS = 50.0
COUPLING_FARADS = 3.3e-9    # application couplings of the S-parameter benches
SAR_BITS = 6
MID_CODE = 1 << (SAR_BITS - 1)


# SMALL SIGNAL
@dataclass
class Blocks:
    """Small-signal blocks at one frequency, each with its loops open at RF.

    core_gain          A = v(y) / v(in), fb and z held at AC ground
    input_admittance   Yc at in: INV1's gate side, the start-up network and the wires
    feedback_gm        G3 = i(fb) / v(y), INV3's current into a grounded fb
    feedback_admittance Yfb, INV3's own output admittance at fb
    buffer_gm          G4 = i(z) / v(y), INV4's current into a grounded z
    buffer_transimpedance Zb = v(load) / i(z), INV5 with Rf_b into the 50 Ohm load
    """
    freq: float
    core_gain: complex
    input_admittance: complex
    feedback_gm: complex
    feedback_admittance: complex
    buffer_gm: complex
    buffer_transimpedance: complex


def source_admittance(freq):
    return 1 / (PORT_OHMS + 1 / (2j * math.pi * freq * COUPLING_FARADS))


def closed_input_admittance(b):
    """fb joined to in: INV3's current, -G3 A per volt at in, adds to the node's own admittances."""
    return b.input_admittance + b.feedback_admittance - b.feedback_gm * b.core_gain


def input_transfer(b):
    """v(in) over the source's open-circuit voltage."""
    ys = source_admittance(b.freq)
    return ys / (ys + closed_input_admittance(b))


def s21(b):
    """Unilateral cascade: input divider, core gain, INV4 into z, buffer into the load.
    The buffer's pull on y through INV4's gate-drain capacitance is left out."""
    return 2 * input_transfer(b) * b.core_gain * b.buffer_gm * b.buffer_transimpedance


def s11(b):
    impedance = 1 / (2j * math.pi * b.freq * COUPLING_FARADS) + 1 / closed_input_admittance(b)
    return (impedance - PORT_OHMS) / (impedance + PORT_OHMS)


def db(value):
    return 20 * math.log10(abs(value))


# NOISE
def noise_factors(block_noise, gain):
    """Each block's share of the noise factor, F = 1 + sum of the shares.

    block_noise holds output noise densities in V^2/Hz and gain is |v(load) / v(source)|.
    The source's own noise is referred to 290 K at every temperature."""
    source = 4 * BOLTZMANN * T0 * PORT_OHMS * gain ** 2
    return {block: value / source for block, value in block_noise.items()}


def noise_figure_db(shares):
    return 10 * math.log10(1 + sum(shares.values()))


# DISTORTION
LOAD = "load"


@dataclass
class Stage:
    """An inverter as a weakly nonlinear current into its drain node.

    Its NMOS is driven by the gate node and its PMOS by the coupled PMOS gate, which follows the
    gate node above the coupling's high-pass and stays near its bias below it. Beyond the linear
    part the stage adds n2 vn^2 + p2 vp^2 + k3 vn^3, with k3 taken near the tone frequency, where
    vp is a fixed share of vn."""
    name: str
    drain: str
    gate: str
    pmos_gate: str
    n2: complex = 0j
    p2: complex = 0j
    k3: complex = 0j


@dataclass
class Network:
    """The front as a linear network at one frequency, between its 50 Ohm ports.

    source       node voltages per volt of source EMF
    injection    for each drain node, the node voltages per ampere injected into it"""
    freq: float
    source: dict
    injection: dict

    def response(self, currents):
        """Node voltages for currents injected into drain nodes."""
        voltages = {node: 0j for node in self.source}
        for drain, current in currents.items():
            for node, transfer in self.injection[drain].items():
                voltages[node] += transfer * current
        return voltages


def second_order_currents(stages, tone):
    """Drain currents per squared volt of each tone's EMF, at the tones' difference f2 - f1 and at
    the second harmonic of one tone. Both tones are taken at the tone frequency."""
    u = tone.source
    difference, harmonic = {}, {}
    for s in stages:
        vn, vp = u[s.gate], u[s.pmos_gate]
        difference[s.drain] = difference.get(s.drain, 0j) + s.n2 * abs(vn) ** 2 + s.p2 * abs(vp) ** 2
        harmonic[s.drain] = harmonic.get(s.drain, 0j) + (s.n2 * vn ** 2 + s.p2 * vp ** 2) / 2
    return difference, harmonic


def mixing(stages, tone, product):
    """Third-order drain currents of a second-order product mixed with a tone in every stage,
    n2 vn v + p2 vp v', from the tone's and the product's voltages at the gate and PMOS gate."""
    currents = {}
    for s in stages:
        currents[s.drain] = currents.get(s.drain, 0j) + (
            s.n2 * tone[s.gate] * product[s.gate] + s.p2 * tone[s.pmos_gate] * product[s.pmos_gate])
    return currents


def conjugate(voltages):
    return {node: np.conj(value) for node, value in voltages.items()}


def intermod_terms(stages, tone, difference, second, upper=False):
    """Load voltage of one third-order product per cubed volt of each tone's EMF, term by term.

    The lower product is 2 f1 - f2 and the upper one 2 f2 - f1. tone is the network near the
    tones, where both tones and the products are taken, difference is at f2 - f1 and second at
    twice the tone frequency. The terms are each stage's own cubic, ("cubic", stage), and the
    second-order current of each drain, returned through the network to every gate and PMOS gate
    and mixed there with the tones, ("difference", drain) and ("second", drain). The lower
    product mixes the tone with the conjugate of the difference voltage, the upper one with the
    voltage itself, and the second harmonic of one tone with the other tone's conjugate."""
    u = tone.source
    terms = {("cubic", s.name): tone.injection[s.drain][LOAD] * 0.75 * s.k3 * abs(u[s.gate]) ** 2 * u[s.gate]
             for s in stages}

    difference_currents, harmonic_currents = second_order_currents(stages, tone)
    for drain in difference_currents:
        beat = difference.response({drain: difference_currents[drain]})
        harmonic = second.response({drain: harmonic_currents[drain]})
        terms[("difference", drain)] = tone.response(
            mixing(stages, u, beat if upper else conjugate(beat)))[LOAD]
        terms[("second", drain)] = tone.response(mixing(stages, conjugate(u), harmonic))[LOAD]
    return terms


def two_tone_iip3_dbm(stages, tone, difference, second):
    """IIP3 as power available from the source, from the tone at the load against the stronger
    of the two third-order products."""
    gain = abs(tone.source[LOAD])
    product = max(abs(sum(intermod_terms(stages, tone, difference, second, upper).values()))
                  for upper in (False, True))
    if not (gain > 0 and product > 0 and math.isfinite(product)):
        raise ModelError("the stages give no third-order product or the tone no gain")
    return available_dbm(math.sqrt(gain / product))


# OFFSET AGAINST TRIM CODE
@dataclass
class Trim:
    """Output offset of the nominal circuit at every code."""
    offsets: np.ndarray

    def __post_init__(self):
        self.offsets = np.asarray(self.offsets, dtype=float)
        if self.offsets.shape != (1 << SAR_BITS,) or not np.all(np.isfinite(self.offsets)):
            raise ModelError(f"a trim needs {1 << SAR_BITS} finite offsets, one a code")

    def offset(self, code):
        return float(self.offsets[code])

    @property
    def step(self):
        """Mean step over the full scale, in volts per code (negative: a higher code lowers rfout)."""
        return (self.offsets[-1] - self.offsets[0]) / (len(self.offsets) - 1)

    @property
    def range(self):
        """Least reach from the mid code towards either end, in volts."""
        middle = self.offsets[MID_CODE]
        return float(min(abs(self.offsets[0] - middle), abs(self.offsets[-1] - middle)))

    @property
    def largest_step_error(self):
        """Largest departure of a code's step from the mean step, in steps (DNL)."""
        return float(np.max(np.abs(np.diff(self.offsets) / self.step - 1)))


def sar_search(trim, offset_at_mid, comparator_offset):
    """Code that the SAR settles on, MSB first: q high (rfout above rep) keeps the trial bit.

    offset_at_mid is the sample's output offset at code 100000, and the trim moves it as the
    nominal circuit's does."""
    shift = offset_at_mid - trim.offset(MID_CODE)
    code = 0
    for bit in reversed(range(SAR_BITS)):
        trial = code | (1 << bit)
        if trim.offset(trial) + shift + comparator_offset > 0:
            code = trial
    return code, trim.offset(code) + shift


def offset_yield(trim, pre_mean, pre_sigma, cmp_mean, cmp_sigma, limit, count=1000, seed=20261224):
    """Share of count samples whose offset after calibration lies within limit, and the residuals.

    Each sample draws its offset at code 100000 and its comparator offset from normal
    distributions; the trim's bit weights are the nominal circuit's."""
    if count < 1 or not (pre_sigma >= 0 and cmp_sigma >= 0):
        raise ModelError("offset yield needs a positive count and non-negative spreads")
    rng = np.random.default_rng(seed)
    pre = rng.normal(pre_mean, pre_sigma, count)
    comparator = rng.normal(cmp_mean, cmp_sigma, count)
    residuals = np.array([sar_search(trim, p, c)[1] for p, c in zip(pre, comparator)])
    return 100.0 * float(np.mean(np.abs(residuals) <= limit)), residuals
