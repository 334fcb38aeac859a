# ----------------------------------------------------------------------------
# loop.py  Loop calculation of the band-pass channel
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

import numpy as np
from scipy.linalg import expm

from padprobe import measure


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Element:
    cs: float
    cm: float
    lm: float
    rm: float


WATER = Element(cs=2.0e-12, cm=731e-15, lm=1.6e-3, rm=9.44e3)
GEL = Element(cs=1.525e-12, cm=563e-15, lm=1.56e-3, rm=5.9e3)


@dataclass(frozen=True)
class Loop:
    """Small-signal loop about mid-scale. Voltages are deviations from vmid."""

    element: Element = WATER
    vdd: float = 1.8
    fclk: float = 120e6

    # first stage
    rf: float = 65e3
    cf: float = 100e-15
    gm1: float = 2.0e-3
    ro1: float = 1.0e6
    c_v1: float = 60e-15
    c_input1: float = 100e-15       # OTA1 gate capacitance at vg and at vmain

    # integrator
    r2: float = 100e3
    c2: float = 40e-15
    r3: float = 50e3
    gbw2: float = 200e6
    gain2: float = 500.0
    c_v2: float = 150e-15

    # quantizer
    delay: float = 1.2e-9
    offsets: tuple = (0.0,) * 7

    # DAC taps and compensation
    tau_main: float = 0.75e-9
    r_buffer: float = 300.0
    r_divider: float = 10e3         # vcomp to vmain, and vmain's Thevenin to the rails
    cc: float = 1.94e-12
    rc: float = None                # default: Rc Cc = 2 tau_main
    c_comp_bottom: float = 20e-15

    substeps: int = 32

    @property
    def step(self):
        return self.vdd / 36

    @property
    def thresholds(self):
        return np.array([(k - 4) * 2 * self.step + self.offsets[k - 1] for k in range(1, 8)])

    @property
    def series_resistance(self):
        # vmain is divided from the vcomp node, so the buffer's own resistance is common to both taps
        return self.rc if self.rc is not None else 2 * self.tau_main / self.cc


# ----------------------------------------------------------------------------
# Network
# ----------------------------------------------------------------------------

NODES = ("vg", "v1", "sum", "zero", "v2", "vx", "vmain", "vcomp", "m1", "m2")
STATES = NODES + ("i_lm",)
INPUTS = ("dac", "echo")


def matrices(loop):
    """C x' = -G x + B u for the node voltages, the inductor current and inputs dac, echo."""
    size = len(STATES)
    index = {name: k for k, name in enumerate(STATES)}
    c = np.zeros((size, size))
    g = np.zeros((size, size))
    b = np.zeros((size, len(INPUTS)))

    def cap(p, q, value):
        for m, sign_m in ((p, 1), (q, -1)):
            for n, sign_n in ((p, 1), (q, -1)):
                if m is not None and n is not None:
                    c[index[m], index[n]] += sign_m * sign_n * value

    def res(p, q, value):
        for m, sign_m in ((p, 1), (q, -1)):
            for n, sign_n in ((p, 1), (q, -1)):
                if m is not None and n is not None:
                    g[index[m], index[n]] += sign_m * sign_n / value

    def transconductor(out, plus, minus, gm):
        g[index[out], index[plus]] -= gm
        g[index[out], index[minus]] += gm

    element = loop.element

    # element: vg - Cm - m1 - Lm - m2 - Rm - echo, Cs on vg
    cap("vg", None, element.cs)
    cap("vg", "m1", element.cm)
    k = index["i_lm"]
    g[index["m1"], k] += 1
    g[index["m2"], k] -= 1
    c[k, k] = element.lm
    g[k, index["m1"]] -= 1
    g[k, index["m2"]] += 1
    res("m2", None, element.rm)
    b[index["m2"], 1] += 1 / element.rm

    # first stage
    cap("vg", "v1", loop.cf)
    res("vg", "v1", loop.rf)
    transconductor("v1", "vmain", "vg", loop.gm1)
    res("v1", None, loop.ro1)
    cap("v1", None, loop.c_v1)
    cap("vg", None, loop.c_input1)
    cap("vmain", None, loop.c_input1)

    # integrator, OTA2 as one pole at its gain-bandwidth
    c_out2 = loop.c_v2
    gm2 = 2 * np.pi * loop.gbw2 * c_out2
    res("v1", "sum", loop.r2)
    cap("sum", "zero", loop.c2)
    res("zero", "v2", loop.r3)
    g[index["v2"], index["sum"]] += gm2
    res("v2", None, loop.gain2 / gm2)
    cap("v2", None, c_out2)
    cap("sum", None, 5e-15)

    # DAC: vcomp behind the buffer, vmain divided from vcomp (step gain 1/2)
    res("vcomp", None, loop.r_buffer)
    b[index["vcomp"], 0] += 2 / loop.r_buffer
    cap("vcomp", None, 30e-15)
    divider = loop.r_divider
    res("vcomp", "vmain", divider)
    res("vmain", None, divider)
    c_main = loop.tau_main / (divider / 2) - loop.c_input1
    if c_main <= 0:
        raise ValueError("tau_main is below what OTA1's input capacitance allows")
    cap("vmain", None, c_main)

    # compensation: vcomp - Rc - vx - Cc - vg
    res("vcomp", "vx", loop.series_resistance)
    cap("vx", "vg", loop.cc)
    cap("vx", None, loop.c_comp_bottom)

    # nodes with no capacitance of their own get a trace, so C is regular
    for name in NODES:
        if c[index[name], index[name]] == 0:
            c[index[name], index[name]] = 1e-16
    return c, g, b


@dataclass
class Discrete:
    """Exact discretisation over one substep with inputs held."""

    a: np.ndarray
    b: np.ndarray
    h: float


def discretise(loop):
    c, g, b = matrices(loop)
    a_cont = -np.linalg.solve(c, g)
    b_cont = np.linalg.solve(c, b)
    h = 1 / loop.fclk / loop.substeps
    size = a_cont.shape[0]
    block = np.zeros((size + b_cont.shape[1], size + b_cont.shape[1]))
    block[:size, :size] = a_cont
    block[:size, size:] = b_cont
    exp_block = expm(block * h)
    return Discrete(a=exp_block[:size, :size], b=exp_block[:size, size:], h=h)


# ----------------------------------------------------------------------------
# Time-domain run
# ----------------------------------------------------------------------------

@dataclass
class Record:
    codes: np.ndarray
    v1: np.ndarray = field(repr=False)
    v2: np.ndarray = field(repr=False)


def simulate(loop, echo_amplitude, f_tone, cycles, settle=200):
    """Codes of a run with a sine echo, after settle cycles."""
    model = discretise(loop)
    vg, v1, v2 = (STATES.index(name) for name in ("vg", "v1", "v2"))
    delay_steps = int(round(loop.delay / model.h))
    if not 0 <= delay_steps < loop.substeps:
        raise ValueError("loop delay must lie within one period")

    x = np.zeros(len(STATES))
    level_old = level_new = 0.0
    codes, v1_trace, v2_trace = [], [], []
    for cycle in range(settle + cycles):
        code = int(np.sum(x[v2] > loop.thresholds))
        level_old, level_new = level_new, (code - 3.5) * loop.step
        for sub in range(loop.substeps):
            time = (cycle * loop.substeps + sub + 0.5) * model.h
            dac = level_old if sub < delay_steps else level_new
            echo = echo_amplitude * np.sin(2 * np.pi * f_tone * time)
            x = model.a @ x + model.b @ np.array([dac, echo])
            if cycle >= settle:
                v1_trace.append(x[v1])
                v2_trace.append(x[v2])
        if cycle >= settle:
            codes.append(code)
    return Record(codes=np.array(codes), v1=np.array(v1_trace), v2=np.array(v2_trace))


def tone_sqnr(loop, dbfs=-3.0, cycles=512, tone_bin=21, settle=200):
    f_tone = tone_bin * loop.fclk / cycles
    amplitude = 3.5 * loop.step * 10 ** (dbfs / 20)
    record = simulate(loop, amplitude, f_tone, cycles, settle)
    sqnr = measure.inband_sqnr(record.codes, loop.fclk, f_tone, 3e6, 7e6)
    return sqnr, record


# ----------------------------------------------------------------------------
# Linearised loop
# ----------------------------------------------------------------------------

def pole_radius(loop):
    """Largest closed-loop pole radius, quantizer as its mean gain (level = v2 / 2)."""
    model = discretise(loop)
    size = len(STATES)
    delay_steps = int(round(loop.delay / model.h))
    dac = model.b[:, 0]

    # network over one period, with the old level over the delay and the new one after
    period = np.eye(size)
    old_level = np.zeros(size)
    new_level = np.zeros(size)
    for sub in range(loop.substeps):
        period = model.a @ period
        old_level = model.a @ old_level + (dac if sub < delay_steps else 0)
        new_level = model.a @ new_level + (0 if sub < delay_steps else dac)

    # state: network at the edge and the level held from the last edge
    sample = np.zeros(size)
    sample[STATES.index("v2")] = 0.5
    closed = np.zeros((size + 1, size + 1))
    closed[:size, :size] = period + np.outer(new_level, sample)
    closed[:size, size] = old_level
    closed[size, :size] = sample
    return float(np.max(np.abs(np.linalg.eigvals(closed))))
