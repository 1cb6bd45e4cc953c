"""Behavioural model of the dally-tia front end, fitted from block runs at one corner."""

import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np
from scipy import integrate

from tia import measure

C_PHOTODIODE = 10e-12
R_SHUNT = 1e9
C_WIRE_IN = 5e-15
C_SAMPLE = 2e-12
BOLTZMANN = 1.380649e-23
NOISE_BAND = measure.SIGNAL_BAND
# The closed loop is more than five decades down at 10 MHz in both ranges.
SAMPLE_BAND = (10.0, 1e8)
OFFSET_DRIFT_START = 12e-6


class ModelError(Exception):
    """A block run is missing or does not fit the model."""


@dataclass
class Range:
    """Feedback values of one range and the OTA as that range loads it."""
    rf: float                # ohm
    cf: float                # F
    tau_rf: float            # s, lag of the distributed poly resistor
    a0: float                # OTA DC gain, V/V
    ugf: float               # OTA gain-bandwidth product, a0 times its dominant pole, Hz
    zero: float              # OTA doublet zero, Hz (inf when none)
    poles: tuple             # OTA poles past the dominant one, Hz, the doublet's first
    cin: float               # OTA input capacitance, F
    cin_fb: float            # what tia_fb hangs on IN besides Rf and Cf, F
    rf_noise: float          # feedback network input noise at 1 kHz, A/rtHz
    vos: float               # OTA input offset referred to zero output, V
    vos_reset: float         # the same with the reset path as load (high range), V
    iph_wake: float          # photocurrent of the wake bench, A
    # OTA output impedance without the feedback network: zo_dc falling to zo_hf above
    # zo_pole, then rolled off by the load above zo_rolloff (ohm, Hz; 0 for an ideal source)
    zo_dc: float = 0.0
    zo_hf: float = 0.0
    zo_pole: float = math.inf
    zo_rolloff: float = math.inf


@dataclass
class Timing:
    """Sequencer and bench timing of the wake (the wake benches' clock and EN)."""
    period: float = 1e-6
    first_edge: float = 0.205e-6
    t_en: float = 2.37e-6
    n: int = 20
    m: int = 36
    min_reset: int = 20
    min_ready: int = 34
    hold_cycles: int = 6
    sync_stages: int = 2
    t_end: float = 80e-6

    def edges(self):
        """Times of ana_en, the end of hold, the release of fb_rst and READY."""
        k = math.floor((self.t_en - self.first_edge) / self.period) + 1
        t_ana = self.first_edge + (k + self.sync_stages) * self.period
        t_hold = t_ana + self.hold_cycles * self.period
        t_release = t_ana + max(self.n, self.min_reset) * self.period
        t_ready = t_release + max(self.m, self.min_ready) * self.period
        return t_ana, t_hold, t_release, t_ready


@dataclass
class Alc:
    """The ambient-light DAC of the four-channel version, from its block run."""
    currents: tuple          # A sourced into IN at each code 0 to 63
    noise_unit: float        # white current noise of one unit, A/rtHz
    noise_corner: float      # 1/f corner of the units' noise, Hz
    gm_unit: float           # transconductance of one unit from its gate line, S
    gate_noise: float        # rms noise of the gate line in reset, above the pulse rate, V

    def __post_init__(self):
        self.currents = tuple(self.currents)
        if len(self.currents) != 64:
            raise ModelError(f"the DAC has {len(self.currents)} codes, not 64")


@dataclass
class Params:
    corner: dict
    hi: Range
    lo: Range
    r_reset: float           # high range in reset, Rf_hi parallel Rf_lo
    cf_reset: float
    en_white: float          # OTA white noise, V/rtHz
    en_corner: float         # OTA 1/f corner, Hz
    en_shelf_zero: float     # OTA noise shelf above the band: its zero, Hz
    en_shelf_pole: float     # and its pole, Hz
    vcm: float               # V
    vcm_delay: float         # s after ana_en
    vcm_tau: float           # s
    vcm_noise: float         # V/rtHz at low frequency
    vcm_noise_pole: float    # Hz
    bias_settle: float       # s after ana_en, vbn1 within 1%
    offset_drift: float      # OTA offset still to settle OFFSET_DRIFT_START after ana_en, V
    offset_tau: float        # s, its time constant
    i_on: float              # A, awake in the dark
    i_pd: float              # A, powered down
    timing: Timing = field(default_factory=Timing)
    alc: Alc = None          # only the four-channel version has one

    def range(self, name):
        if name not in ("hi", "lo"):
            raise ModelError(f"no range '{name}' (hi or lo)")
        return self.hi if name == "hi" else self.lo

    def save(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(json.dumps(asdict(self), indent=2) + "\n")

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
            for name in ("hi", "lo"):
                data[name]["poles"] = tuple(data[name]["poles"])
                data[name] = Range(**data[name])
            data["timing"] = Timing(**data["timing"])
            if data.get("alc") is not None:
                data["alc"] = Alc(**data["alc"])
            return cls(**data)
        except (OSError, ValueError, TypeError, KeyError) as error:
            raise ModelError(f"{path}: not a parameter file of the model ({error})") from None


# DC and small signal

def input_capacitance(stage):
    return C_PHOTODIODE + stage.cin + stage.cin_fb + C_WIRE_IN


def ota_gain(stage, s):
    """A0 / (1 + s/p1) times the doublet (1 + s/z) / (1 + s/p2) and the poles above it.

    This is the open-circuit gain, behind the output impedance below.
    """
    gain = stage.a0 / (1 + s * stage.a0 / (2 * np.pi * stage.ugf))
    return gain * ota_shaping(stage, s)


def ota_shaping(stage, s):
    shaping = 1 + s / (2 * np.pi * stage.zero)
    for pole in stage.poles:
        shaping = shaping / (1 + s / (2 * np.pi * pole))
    return shaping


def output_impedance(stage, s):
    """Falls from zo_dc to zo_hf as the Miller capacitor closes around the output stage."""
    step = stage.zo_hf + (stage.zo_dc - stage.zo_hf) / (1 + s / (2 * np.pi * stage.zo_pole))
    return step / (1 + s / (2 * np.pi * stage.zo_rolloff))


def feedback_impedance(stage, s):
    """Cf across a poly resistor whose current lags by tau_rf (its capacitance to the substrate)."""
    return 1 / (s * stage.cf + 1 / (stage.rf * (1 + s * stage.tau_rf)))


def responses(stage, f):
    """OUT per unit of each source, as nodal analysis of IN and OUT gives it.

    The OTA is a source A (v_n - v(IN)) behind Zo. Returns OUT per photocurrent drawn from IN
    (the transimpedance), per current pushed from OUT to IN across Zf (the feedback network's
    noise) and per voltage at the OTA's other input (its own noise and VCM's). Above the
    loop's crossover the photocurrent flows through Cf into Zo, which keeps the low range's
    response up well past its Rf Cf pole, while the OTA's own noise no longer reaches OUT.
    """
    s = 2j * np.pi * np.asarray(f, dtype=float)
    gain = ota_gain(stage, s)
    z_o = output_impedance(stage, s)
    y_f = 1 / feedback_impedance(stage, s)
    y_in = 1 / R_SHUNT + s * input_capacitance(stage)
    determinant = (y_in + y_f) * (1 + z_o * y_f) + gain * y_f - z_o * y_f**2
    return ((gain - z_o * y_f) / determinant, -(gain + z_o * y_in) / determinant,
            gain * (y_in + y_f) / determinant)


def transimpedance(stage, f):
    """Closed-loop OUT over photocurrent, ohm (complex)."""
    return responses(stage, f)[0]


def dc_transimpedance(stage):
    return float(np.real(transimpedance(stage, 0.0)))


def bandwidth(stage):
    f = np.logspace(1, 7, 1201)
    return measure.bandwidth(f, transimpedance(stage, f))


def output_offset(stage, vcm):
    """OUT less VCM at zero photocurrent, from the OTA's input offset and finite gain."""
    return (stage.vos - vcm / stage.a0) * (1 + stage.rf / R_SHUNT)


# noise

def ota_noise(params, f):
    """OTA input voltage noise, V/rtHz: white with a 1/f corner, stepped by a shelf at high frequency."""
    f = np.asarray(f, dtype=float)
    shelf = (1 + (f / params.en_shelf_zero)**2) / (1 + (f / params.en_shelf_pole)**2)
    return params.en_white * np.sqrt((1 + params.en_corner / f) * shelf)


def noise_density(params, stage, f):
    """Input-referred current noise, A/rtHz.

    Each voltage source at the OTA input (its own noise and VCM's) reaches the
    photocurrent through 1/Zf plus the admittance of the input capacitance.
    """
    f = np.asarray(f, dtype=float)
    admittance = np.abs(1 / feedback_impedance(stage, 2j * np.pi * f) + 1 / R_SHUNT
                        + 2j * np.pi * f * input_capacitance(stage))
    vcm = params.vcm_noise**2 / (1 + (f / params.vcm_noise_pole)**2)
    return np.sqrt(stage.rf_noise**2 + (ota_noise(params, f)**2 + vcm) * admittance**2)


def noise_rms(params, stage, band=NOISE_BAND, code=0):
    f = np.logspace(math.log10(band[0]), math.log10(band[1]), 2001)
    density = noise_density(params, stage, f)**2 + alc_noise(params, code, f)**2
    return math.sqrt(integrate.trapezoid(density, f))


def output_noise_rms(params, stage, band=SAMPLE_BAND, code=0):
    """OUT's rms noise over the band, V: each source through its own response.

    The DAC's units sit beside the photodiode, so their noise takes the transimpedance.
    """
    decades = math.log10(band[1] / band[0])
    f = np.logspace(math.log10(band[0]), math.log10(band[1]), int(500 * decades) + 1)
    photocurrent, across, voltage = responses(stage, f)
    vcm = params.vcm_noise**2 / (1 + (f / params.vcm_noise_pole)**2)
    density = (stage.rf_noise**2 * np.abs(across)**2
               + (ota_noise(params, f)**2 + vcm) * np.abs(voltage)**2
               + alc_noise(params, code, f)**2 * np.abs(photocurrent)**2)
    return math.sqrt(integrate.trapezoid(density, f))


def sample_noise(params, stage, c_sample=C_SAMPLE, band=SAMPLE_BAND, code=0):
    """rms noise held by one sample on c_sample, V.

    The sampler takes OUT's whole band, not only the signal band, and its switch adds kT/C.
    """
    temp = params.corner.get("temp")
    if not isinstance(temp, (int, float)) or not -273.15 < temp < 1000:
        raise ModelError(f"no usable corner temperature ({temp!r})")
    if not c_sample > 0:
        raise ModelError(f"sampling capacitance {c_sample!r} is not positive")
    kt_c = BOLTZMANN * (temp + 273.15) / c_sample
    return math.sqrt(output_noise_rms(params, stage, band, code)**2 + kt_c)


# ambient-light DAC

def _alc(params, code):
    if not isinstance(code, (int, np.integer)) or not 0 <= code <= 63:
        raise ModelError(f"DAC code {code!r} is not an integer from 0 to 63")
    if code and params.alc is None:
        raise ModelError("these parameters have no DAC (make model fits it from the tia_alc run)")
    return params.alc


def alc_current(params, code):
    """Current that the DAC sources into IN at code, A."""
    alc = _alc(params, code)
    return alc.currents[code] if code else 0.0


def alc_code(params, ambient):
    """The code whose current lies nearest the ambient photocurrent."""
    alc = _alc(params, 1)
    return int(np.argmin(np.abs(np.asarray(alc.currents) - ambient)))


def alc_noise(params, code, f):
    """The DAC's output current noise at code, A/rtHz: independent units, white with a 1/f corner."""
    f = np.asarray(f, dtype=float)
    alc = _alc(params, code)
    if not code:
        return np.zeros_like(f)
    return alc.noise_unit * np.sqrt(code * (1 + alc.noise_corner / f))


def alc_sampled_error(params, code):
    """rms of the DAC current held from one reset to the next, A (an estimate).

    The gate line's filter opens at release and holds the line's noise of that instant, its
    kT/C and its reference's noise together, which the units turn into a current that stays
    for the whole pulse and changes from pulse to pulse.
    """
    alc = _alc(params, code)
    if not code:
        return 0.0
    return code * alc.gm_unit * alc.gate_noise


# wake

def offset_drift(params, t, t_ana):
    """The part of the OTA offset that its first stage has not yet settled after enable."""
    late = max(t - t_ana - OFFSET_DRIFT_START, 0.0)
    return params.offset_drift * math.exp(-late / params.offset_tau)


def vcm_level(params, t, t_ana):
    rise = np.clip(t - t_ana - params.vcm_delay, 0, None)
    return params.vcm * (1 - np.exp(-rise / params.vcm_tau))


def wake(params, name, step=20e-9):
    """OUT from VSSA through a wake, sampled every step, with the sequencer's edges.

    The state is IN, the OTA's integrator, the current in the feedback resistor, OUT, the
    drop across the low-frequency part of Zo, and one state for each pole past the dominant
    one. The integrator runs at the gain-bandwidth product once hold has fallen and the bias
    has settled, and stays between the rails. Until hold falls OUT is clamped to VSSA. In
    reset the feedback is the reset path, after release that of the range.
    """
    stage = params.range(name)
    timing = params.timing
    t_ana, t_hold, t_release, _ = timing.edges()
    c_in = input_capacitance(stage)
    if name == "hi":
        r_reset, c_reset = params.r_reset, params.cf_reset
    else:
        r_reset, c_reset = stage.rf, stage.cf
    iph = stage.iph_wake
    omega_u = 2 * np.pi * stage.ugf
    omega_a = omega_u / stage.a0
    omega_poles = 2 * np.pi * np.asarray(stage.poles, dtype=float)
    # (1 + s/z) / (1 + s/p2) = p2/z + (1 - p2/z) / (1 + s/p2)
    doublet = stage.poles[0] / stage.zero if stage.poles else 1.0
    t_run = max(t_hold, t_ana + params.bias_settle)
    vdd = params.corner["vdd"]

    def output(v_x, poles):
        """The OTA's source voltage and the inputs of each pole's state."""
        inputs = []
        signal = v_x
        for k, state in enumerate(poles):
            inputs.append(signal)
            signal = doublet * signal + (1 - doublet) * state if k == 0 else state
        return signal, inputs

    z_hf = stage.zo_hf
    omega_z = 2 * np.pi * stage.zo_pole
    z_step = stage.zo_dc - stage.zo_hf

    def derivative(t, state):
        v_in, v_x, i_rf, v_out, v_step = state[:5]
        poles = state[5:]
        rf, cf = (r_reset, c_reset) if t < t_release else (stage.rf, stage.cf)
        v_source, inputs = output(v_x, poles)
        di_rf = ((v_out - v_in) / rf - i_rf) / stage.tau_rf
        charge = i_rf - iph - v_in / R_SHUNT
        if t < t_run:
            # OUT clamped at VSSA, the OTA idle
            return [charge / (c_in + cf), 0.0, di_rf, 0.0, 0.0, *np.zeros(len(poles))]
        offset = stage.vos_reset if t < t_release else stage.vos
        offset += offset_drift(params, t, t_ana)
        error = vcm_level(params, t, t_ana) + offset - v_in
        dx = omega_u * error - omega_a * v_x
        if (v_x <= 0 and dx < 0) or (v_x >= vdd and dx > 0):
            dx = 0.0
        dpoles = omega_poles * (np.asarray(inputs) - poles)
        if z_hf == 0:
            # an ideal source: OUT follows the last pole
            if len(poles) == 0:
                dout = dx
            elif len(poles) == 1:
                dout = (1 - doublet) * dpoles[0] + doublet * dx
            else:
                dout = dpoles[-1]
            return [(cf * dout + charge) / (c_in + cf), dx, di_rf, dout, 0.0, *dpoles]

        # OUT is the source less the drop that the feedback network's current makes on Zo
        drop = v_source - v_step - v_out - z_hf * i_rf
        din = (charge + drop / z_hf) / c_in
        dout = din + drop / (z_hf * cf)
        current = cf * (dout - din) + i_rf
        dstep = omega_z * (z_step * current - v_step)
        return [din, dx, di_rf, dout, dstep, *dpoles]

    # power-down: OUT clamped at VSSA, IN pulled below it by the photocurrent
    t_grid = np.arange(0.0, timing.t_end + step / 2, step)
    state = [-iph * r_reset, 0.0, iph, 0.0, 0.0] + [0.0] * len(stage.poles)
    breaks = sorted({0.0, t_run, t_release, timing.t_end})
    pieces = []
    for start, stop in zip(breaks[:-1], breaks[1:]):
        last = stop == breaks[-1]
        inside = t_grid[(t_grid >= start) & ((t_grid <= stop) if last else (t_grid < stop))]
        solution = integrate.solve_ivp(derivative, (start, stop), state, method="LSODA",
                                       dense_output=True, max_step=5 * step,
                                       rtol=1e-8, atol=1e-12)
        if not solution.success:
            raise ModelError(f"wake {name}: {solution.message}")
        values = solution.sol(inside)
        pieces.append(values[3])
        state = list(solution.y[:, -1])
    return t_grid, np.concatenate(pieces)


def wake_time(params, name, band=0.01):
    """1% wake time from EN, measured as the wake benches measure the transistors."""
    t, out = wake(params, name)
    return measure.settling_time(t, out, params.timing.t_en, params.timing.t_end, band=band)


def error_pct(model_value, reference):
    if reference == 0 or not math.isfinite(reference):
        raise ModelError("no transistor figure to compare with")
    return 100.0 * (model_value - reference) / reference
