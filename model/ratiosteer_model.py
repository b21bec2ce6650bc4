# ============================================================================
# ratiosteer_model.py   error and noise model of the DAC output
# ============================================================================
"""Output of the DAC from its bit currents, timing, feedthrough and impedance.

Bit k carries I_k into outp while it is set and into outn while it is clear.
Each move follows the bit's own edge s(t - t_k), a logistic of width tau_k,
with delay t_k from the sample edge, taken from the rising or falling row of
the bit (bits 0 to 5 take their delay-on row where the look-ahead switches
their buffers in). Each move puts the charge q_k into each output as the
pulse q_k * s'(t - t_k). Each output sees the load R_L in parallel with the
array's conductance g_u * n, n the units steered to it, and a single pole
tau_L. The part of the array's conductance that no code moves only scales
the output, so it is left out. The differential output is v_p - v_n. The
noise is the output noise of .noise, which gives the SNR as an estimate.

    i_p(t) = I_bleed + sum_k I_k * w_k(t) + sum_moves q_p * s'(t - t_move)
    i_n(t) = I_bleed + sum_k I_k * (1 - w_k(t)) + sum_moves q_n * s'(t - t_move)
    v_p    = R_L * i_p / (1 + R_L * g_u * n_p),  n_p = sum_k 2^k w_k
"""
from dataclasses import dataclass

import numpy as np
from scipy import signal

BITS       = 10
FULL_SCALE = 2 ** BITS - 1
WEIGHTS    = 2 ** np.arange(BITS)
SMALL_BITS = 6
LOG_NINE   = np.log(9.0)


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

@dataclass
class Moves:
    """Delay, logistic width (s) and charge into each output (C) of each bit for one kind of move."""
    delay: np.ndarray
    width: np.ndarray
    charge_p: np.ndarray = None
    charge_n: np.ndarray = None

    def __post_init__(self):
        for name in ("delay", "width", "charge_p", "charge_n"):
            value = getattr(self, name)
            value = np.zeros(BITS) if value is None else np.asarray(value, float)
            if value.shape != (BITS,):
                raise ValueError(f"{name} needs {BITS} values, one a bit")
            setattr(self, name, value)
        if not np.all(self.width > 0):
            raise ValueError("every edge width must be positive")


@dataclass
class Dac:
    """Everything the model takes from the block simulations of one corner."""
    currents:   np.ndarray
    rise:       Moves
    fall:       Moves
    fall_delay: Moves = None
    bleed:      float = 0.0
    load_ohm:   float = 100.0
    load_tau:   float = 0.0
    g_unit:     float = 0.0
    period:     float = 10e-9
    noise_vrms: float = 0.0

    def __post_init__(self):
        self.currents = np.asarray(self.currents, float)
        if self.currents.shape != (BITS,):
            raise ValueError(f"currents needs {BITS} values, one a bit")
        if self.fall_delay is None:
            self.fall_delay = self.fall


def ideal_dac(lsb=2e-6, delay=1.5e-9, width=20e-12, **extra):
    """Equal moves, binary currents, no feedthrough and no array conductance."""
    moves = Moves(np.full(BITS, delay), np.full(BITS, width))
    return Dac(lsb * WEIGHTS.astype(float), moves, moves, **extra)


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

def sine_codes(cycles=101, samples=1024, amplitude=1.0):
    """Coherent sine about mid-scale, amplitude as a share of full scale."""
    n = np.arange(samples)
    middle = FULL_SCALE / 2
    return np.round(middle + amplitude * middle * np.sin(2 * np.pi * cycles * n / samples)).astype(int)


def bit_table(codes):
    return (np.asarray(codes)[:, None] >> np.arange(BITS)) & 1


def delayed_moves(codes):
    """Samples where the look-ahead switches the buffers in: bits 0-5 all set, then all clear."""
    low = np.asarray(codes) & (2 ** SMALL_BITS - 1)
    return (np.roll(low, 1) == 2 ** SMALL_BITS - 1) & (low == 0)


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------
# Every record is one period of a periodic output, so that each move is a
# train of events convolved with its edge in the frequency domain. A record
# that does not end on its first code moves back at its start, outside any
# window that is measured.

def edge_spectrum(delay, width, points, step):
    """Fourier transform of s'(t - delay): exp(-j w delay) * pi w width / sinh(pi w width)."""
    omega = 2 * np.pi * np.fft.fftfreq(points, step)
    x = np.pi * width * omega
    with np.errstate(over="ignore", invalid="ignore"):
        shape = np.where(x == 0, 1.0, x / np.sinh(x))
    return np.exp(-1j * omega * delay) * np.nan_to_num(shape)


def move_trains(codes, oversample):
    """Per bit, 1 where it sets, clears, or clears with its buffer in, on the fine grid."""
    bits = bit_table(codes)
    change = bits - np.roll(bits, 1, axis=0)
    delayed = delayed_moves(codes)[:, None] & (np.arange(BITS) < SMALL_BITS)
    trains = {"rise": change > 0, "fall": (change < 0) & ~delayed, "fall_delay": (change < 0) & delayed}
    fine = {}
    for name, marks in trains.items():
        fine[name] = np.zeros((len(codes) * oversample, BITS))
        fine[name][::oversample] = marks
    return fine


def outputs(dac, codes, oversample=64):
    """Time, v_p and v_n of the codes, one code a period, on a fine grid."""
    points = len(codes) * oversample
    step = dac.period / oversample
    trains = move_trains(codes, oversample)
    share = np.zeros((points, BITS))
    pulse_p = np.zeros(points, complex)
    pulse_n = np.zeros(points, complex)
    for name, sign in (("rise", 1), ("fall", -1), ("fall_delay", -1)):
        moves = getattr(dac, name)
        events = np.fft.fft(trains[name], axis=0)
        for k in range(BITS):
            spread = events[:, k] * edge_spectrum(moves.delay[k], moves.width[k], points, step)
            share[:, k] += sign * np.cumsum(np.real(np.fft.ifft(spread)))
            pulse_p += moves.charge_p[k] * spread / step
            pulse_n += moves.charge_n[k] * spread / step
    # The record is periodic, so each bit's mean level is the mean of its codes.
    share += bit_table(codes).mean(axis=0) - share.mean(axis=0)
    units_p = share @ WEIGHTS
    current_p = dac.bleed + share @ dac.currents + np.real(np.fft.ifft(pulse_p))
    current_n = dac.bleed + (1 - share) @ dac.currents + np.real(np.fft.ifft(pulse_n))
    v_p = load(dac, current_p, units_p, step)
    v_n = load(dac, current_n, FULL_SCALE - units_p, step)
    return np.arange(points) * step, v_p, v_n


def load(dac, current, units, step):
    """R_L parallel to the array's conductance, then the output pole, settled over two records."""
    volts = dac.load_ohm * current / (1 + dac.load_ohm * dac.g_unit * units)
    if dac.load_tau <= 0:
        return volts
    decay = np.exp(-step / dac.load_tau)
    twice = np.concatenate((volts, volts))
    settled = signal.lfilter([1 - decay], [1, -decay], twice, zi=[twice[0] * decay])[0]
    return settled[len(volts):]


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

def spectrum(wave, samples):
    """Magnitudes of the bins 0 to samples/2 of one coherent record."""
    return np.abs(np.fft.rfft(wave))[: samples // 2 + 1] / len(wave)


def sfdr_db(magnitude, signal_bin):
    """Signal over the largest other bin below Nyquist, DC left out."""
    others = np.delete(magnitude[1:], signal_bin - 1)
    return 20 * np.log10(magnitude[signal_bin] / np.max(others))


def sine_figures(dac, cycles=101, samples=1024, oversample=64):
    """SFDR of the differential and of one output, and the spectrum."""
    codes = sine_codes(cycles, samples)
    _, v_p, v_n = outputs(dac, codes, oversample)
    differential = spectrum(v_p - v_n, samples)
    single = spectrum(v_p, samples)
    signal_rms = differential[cycles] * np.sqrt(2)
    figures = {
        "sfdr_db":        sfdr_db(differential, cycles),
        "sfdr_single_db": sfdr_db(single, cycles),
        "signal_vrms":    signal_rms,
    }
    if dac.noise_vrms > 0:
        figures["snr_estimate_db"] = 20 * np.log10(signal_rms / dac.noise_vrms)
    return figures, differential


# ----------------------------------------------------------------------------
# Glitch
# ----------------------------------------------------------------------------

def code_steps(dac, changes, stop, step=5e-12):
    """Time, v_p and v_n of a code sequence [(edge, code), ...] from code 0 at time 0."""
    samples = int(round(stop / dac.period))
    codes = np.zeros(samples, dtype=int)
    for edge, code in changes:
        codes[int(round(edge / dac.period)):] = code
    return outputs(dac, codes, int(round(dac.period / step)))


def edge_width(rise_time):
    """Logistic width from the 10 to 90% time."""
    return rise_time / (2 * LOG_NINE)
