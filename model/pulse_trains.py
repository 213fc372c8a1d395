import argparse
import math
import numbers
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.checks import complex_array, envelope_pair
from measure.errors import InputError, MeasureError, UndecidedError
from measure.ngspice import read_lines, read_wrdata
from measure.settle import tone_envelope

from .lna import Lna

CENTRE_HZ = 7.25e9
RF_RATE_HZ = 10e9
SOURCE_OHM = 50.0

# burst
PULSES = 32
REPETITION_HZ = 20e6
BANDWIDTH_10DB_HZ = 2e9
LEVEL_DBM = (-60.0, -40.0)
START_NOMINAL_S = 250e-9
START_JITTER_S = 150e-9

# each pulse is judged over one repetition period centred on it, and en falls
# at the end of the last pulse's period
EN_FALL_AFTER_LAST_S = 0.5 / REPETITION_HZ

# gaussian envelope, power 10 dB down at half the bandwidth off the carrier
PULSE_SIGMA_S = math.sqrt(math.log(10.0)) / (math.pi * BANDWIDTH_10DB_HZ)
PULSE_HALF_SPAN = int(math.ceil(8.0 * PULSE_SIGMA_S * RF_RATE_HZ))

# record, padded after the latest en fall so that the circular responses of
# s21 and of the supply gain do not wrap back into the frame
PAD_S = 400e-9
RECORD_STEP_S = 200e-9
CHUNK_FRAMES = 64

# wake record, en rising as in benches/wake.sp
WAKE_EDGE_S = 5e-9
SETTLED_WINDOW_S = 30e-9
WAKE_TOL_DB = 1.0

# a pulse that meets the amplifier asleep reads this floor instead of minus
# infinity, so that the means stay finite
GAIN_FLOOR_DB = -100.0

# supply steps are cut off this many decay times after they start
STEP_SPAN_DECAYS = 20.0


# harmonic n of the clock has fundamental_v / n
@dataclass(frozen=True)
class Ripple:
    clock_hz: float = 100e6
    harmonics: int = 10
    fundamental_v: float = 20e-3
    step_count: tuple = (1, 6)
    step_v: tuple = (10e-3, 40e-3)
    step_decay_s: tuple = (1e-9, 5e-9)
    rate_hz: float = 5e9


@dataclass(frozen=True)
class FramePlan:
    burst_start_s: np.ndarray
    level_dbm: np.ndarray
    clock_phase: np.ndarray
    harmonic_phase: np.ndarray
    step_time_s: np.ndarray
    step_v: np.ndarray
    step_decay_s: np.ndarray

    @property
    def pulse_centre_s(self):
        return self.burst_start_s[:, None] + np.arange(PULSES) / REPETITION_HZ

    @property
    def en_fall_s(self):
        return en_fall(self.burst_start_s)


@dataclass(frozen=True)
class FrameRecord:
    index: int
    burst_start_s: float
    en_fall_s: float
    least_gain_error_db: float
    mean_gain_error_db: float
    ripple_peak_mv: float
    early: bool


@dataclass(frozen=True)
class Summary:
    corner: str
    frames: int
    seed: int
    wake_time_s: float
    worst_gain_error_db: float
    mean_gain_error_db: float
    worst_ripple_mv: float
    early_frames: int


def check_envelope(envelope):
    try:
        t_s, gain_ratio = envelope
    except (TypeError, ValueError):
        raise InputError("envelope: expected a pair (t_s, gain_ratio)") from None
    return envelope_pair("envelope_time", t_s, "envelope_gain_ratio", gain_ratio)


def wake_envelope(path, edge_s=WAKE_EDGE_S):
    """Tone amplitude of a wake record over its settled value, against time from the en edge."""
    data = read_wrdata(path)
    for name in ("time", "out"):
        if name not in data:
            raise InputError(f"{path}: no '{name}' column")
    t = np.real(data["time"])
    if np.iscomplexobj(data["out"]):
        raise InputError(f"{path}: 'out' is complex, a transient record is expected")
    centres, amplitudes = tone_envelope(t, data["out"], CENTRE_HZ, edge_s, t[-1])

    # the record's own tail is the reference rather than the .ac point, so the
    # envelope ends at 1 whatever the transient gain error
    late = centres >= t[-1] - SETTLED_WINDOW_S
    if np.count_nonzero(late) < 2:
        raise UndecidedError(f"{path}: fewer than 2 envelope points in the last {SETTLED_WINDOW_S:.3g} s")
    settled = float(np.mean(amplitudes[late]))
    if not settled > 0.0:
        raise UndecidedError(f"{path}: no tone in the last {SETTLED_WINDOW_S:.3g} s")
    return centres - edge_s, amplitudes / settled


def wake_time(envelope, tol_db=WAKE_TOL_DB):
    """First time after which the envelope stays within tol_db of 1."""
    t_s, gain_ratio = check_envelope(envelope)
    low = 10.0 ** (-tol_db / 20.0)
    high = 10.0 ** (tol_db / 20.0)
    inside = (gain_ratio >= low) & (gain_ratio <= high)
    if not inside[-1]:
        raise UndecidedError(
            f"envelope ends at {gain_ratio[-1]:.4g}, outside {low:.4g} .. {high:.4g}, so it never settles"
        )
    outside = np.flatnonzero(~inside)
    if outside.size == 0:
        return float(t_s[0])

    before = int(outside[-1])
    after = before + 1
    boundary = low if gain_ratio[before] < low else high
    fraction = (boundary - gain_ratio[before]) / (gain_ratio[after] - gain_ratio[before])
    return float(t_s[before] + fraction * (t_s[after] - t_s[before]))


def response(name, function, freq):
    values = complex_array(name, function(freq))
    if values.shape != freq.shape:
        raise InputError(f"{name}: {values.shape} values for {freq.shape} frequencies")
    return values


def s21_grid(s21_of, count, rate_hz=RF_RATE_HZ):
    return response("s21", s21_of, CENTRE_HZ + np.fft.fftfreq(count, 1.0 / rate_hz))


def through_s21(samples, s21_of, rate_hz=RF_RATE_HZ):
    """Complex envelope about CENTRE_HZ after S21, along the last axis."""
    samples = np.asarray(samples, dtype=complex)
    gain = s21_grid(s21_of, samples.shape[-1], rate_hz)
    return np.fft.ifft(np.fft.fft(samples, axis=-1) * gain, axis=-1)


def check_ripple(ripple, record_s):
    if ripple.harmonics < 0 or ripple.harmonics * ripple.clock_hz >= 0.5 * ripple.rate_hz:
        raise InputError(
            f"ripple: {ripple.harmonics} harmonics of {ripple.clock_hz:g} Hz do not fit below "
            f"half the rate of {ripple.rate_hz:g} Hz"
        )
    # the clock harmonics must fall on exact bins, or they would leak
    periods = record_s * ripple.clock_hz
    samples = record_s * ripple.rate_hz
    if abs(periods - round(periods)) > 1e-6 or abs(samples - round(samples)) > 1e-6:
        raise InputError(
            f"ripple: a record of {record_s:g} s holds {periods:g} clock periods and "
            f"{samples:g} samples, both must be whole"
        )
    low, high = ripple.step_count
    if not 0 <= low <= high:
        raise InputError(f"ripple: step count range {ripple.step_count} is not ordered")
    if ripple.step_decay_s[0] <= 0.0 or ripple.step_decay_s[0] > ripple.step_decay_s[1]:
        raise InputError(f"ripple: step decay range {ripple.step_decay_s} is not positive and ordered")


def en_fall(burst_start_s):
    return burst_start_s + (PULSES - 1) / REPETITION_HZ + EN_FALL_AFTER_LAST_S


def record_length_s():
    latest = en_fall(START_NOMINAL_S + START_JITTER_S)
    return math.ceil((latest + PAD_S) / RECORD_STEP_S) * RECORD_STEP_S


def draw_frames(frames, seed, ripple=Ripple()):
    rng = np.random.default_rng(seed)
    start = START_NOMINAL_S + rng.uniform(-START_JITTER_S, START_JITTER_S, frames)
    level = rng.uniform(*LEVEL_DBM, (frames, PULSES))
    clock_phase = rng.uniform(0.0, 2.0 * np.pi, frames)
    harmonic_phase = rng.uniform(0.0, 2.0 * np.pi, ripple.harmonics)

    # steps beyond each frame's own count are given zero height
    most = ripple.step_count[1]
    count = rng.integers(ripple.step_count[0], most + 1, frames)
    used = np.arange(most)[None, :] < count[:, None]
    step_time = rng.uniform(0.0, 1.0, (frames, most)) * en_fall(start)[:, None]
    step_v = np.where(used, rng.uniform(*ripple.step_v, (frames, most)), 0.0)
    step_decay = rng.uniform(*ripple.step_decay_s, (frames, most))

    return FramePlan(start, level, clock_phase, harmonic_phase, step_time, step_v, step_decay)


def pulse_samples(centres, level_dbm, count):
    # incident wave, so that S21 gives the voltage across the 50-ohm mixer port
    amplitude = np.sqrt(2.0 * SOURCE_OHM * 10.0 ** ((level_dbm - 30.0) / 10.0))
    nearest = np.rint(centres * RF_RATE_HZ).astype(int)
    index = nearest[..., None] + np.arange(-PULSE_HALF_SPAN, PULSE_HALF_SPAN + 1)
    offset = index / RF_RATE_HZ - centres[..., None]
    values = amplitude[..., None] * np.exp(-0.5 * (offset / PULSE_SIGMA_S) ** 2)

    samples = np.zeros((centres.shape[0], count), dtype=complex)
    rows = np.broadcast_to(np.arange(centres.shape[0])[:, None, None], index.shape)
    samples[rows, index] = values
    return samples, np.sum(values ** 2, axis=-1)


def window_energy(samples, centres):
    period = int(round(RF_RATE_HZ / REPETITION_HZ))
    first = np.rint((centres - 0.5 / REPETITION_HZ) * RF_RATE_HZ).astype(int)
    running = np.zeros((samples.shape[0], samples.shape[1] + 1))
    np.cumsum(np.abs(samples) ** 2, axis=1, out=running[:, 1:])
    return np.take_along_axis(running, first + period, axis=1) - np.take_along_axis(running, first, axis=1)


def ripple_at_mixer(plan, rows, ripple, supply, count, record_s):
    # switching steps in time, as droops
    span = int(math.ceil(STEP_SPAN_DECAYS * ripple.step_decay_s[1] * ripple.rate_hz))
    step_time = plan.step_time_s[rows]
    first = np.ceil(step_time * ripple.rate_hz).astype(int)
    index = first[..., None] + np.arange(span)
    delay = index / ripple.rate_hz - step_time[..., None]
    values = -plan.step_v[rows][..., None] * np.exp(-delay / plan.step_decay_s[rows][..., None])
    keep = index < count
    flat = (np.arange(len(step_time))[:, None, None] * count + index)[keep]
    board = np.bincount(flat, weights=values[keep], minlength=len(step_time) * count)
    spectrum = np.fft.rfft(board.reshape(len(step_time), count), axis=1)

    # clock harmonics as exact lines
    order = np.arange(1, ripple.harmonics + 1)
    bins = np.rint(order * ripple.clock_hz * record_s).astype(int)
    phase = plan.harmonic_phase[None, :] + order[None, :] * plan.clock_phase[rows][:, None]
    spectrum[:, bins] += (ripple.fundamental_v / order) * (0.5 * count) * np.exp(1j * phase)

    return np.fft.irfft(spectrum * supply, n=count, axis=1)


def check_count(name, value):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Integral) or value < 1:
        raise InputError(f"{name}: expected a positive whole number, got {value!r}")
    return int(value)


def run(corner_name, s21_of, supply_gain_of, envelope, frames, seed, *, ripple=Ripple()):
    frames = check_count("frames", frames)
    if not isinstance(seed, numbers.Integral) or isinstance(seed, (bool, np.bool_)):
        raise InputError(f"seed: expected a whole number, got {seed!r}")
    t_env, ratio_env = check_envelope(envelope)
    wake_s = wake_time((t_env, ratio_env))

    record_s = record_length_s()
    check_ripple(ripple, record_s)
    rf_count = int(round(record_s * RF_RATE_HZ))
    ripple_count = int(round(record_s * ripple.rate_hz))

    # responses, once per corner
    s21 = s21_grid(s21_of, rf_count)
    reference = abs(response("s21", s21_of, np.array([CENTRE_HZ]))[0])
    if reference == 0.0:
        raise InputError(f"s21: zero at {CENTRE_HZ:g} Hz, no gain to refer to")

    # the output is AC-coupled, so the DC bin is dropped and supply_gain_of
    # is never asked about 0 Hz
    supply = np.zeros(ripple_count // 2 + 1, dtype=complex)
    supply[1:] = response("supply gain", supply_gain_of, np.fft.rfftfreq(ripple_count, 1.0 / ripple.rate_hz)[1:])

    wake = np.interp(np.arange(rf_count) / RF_RATE_HZ, t_env, ratio_env)
    ripple_t = np.arange(ripple_count) / ripple.rate_hz
    plan = draw_frames(frames, seed, ripple)
    centres = plan.pulse_centre_s
    en_fall_s = plan.en_fall_s

    least = np.empty(frames)
    mean = np.empty(frames)
    ripple_peak = np.empty(frames)
    for begin in range(0, frames, CHUNK_FRAMES):
        rows = np.arange(begin, min(begin + CHUNK_FRAMES, frames))

        # burst through s21 and the wake envelope
        source, source_energy = pulse_samples(centres[rows], plan.level_dbm[rows], rf_count)
        output = np.fft.ifft(np.fft.fft(source, axis=1) * s21, axis=1) * wake
        ratio = window_energy(output, centres[rows]) / source_energy
        with np.errstate(divide="ignore"):
            error_db = 10.0 * np.log10(ratio) - 20.0 * np.log10(reference)
        error_db = np.maximum(error_db, GAIN_FLOOR_DB)
        least[rows] = np.min(error_db, axis=1)
        mean[rows] = np.mean(error_db, axis=1)

        # ripple while en is high
        # the settled supply gain stands for the whole frame, wake-up included,
        # because the model gives none for the waking amplifier
        mixer = ripple_at_mixer(plan, rows, ripple, supply, ripple_count, record_s)
        enabled = ripple_t[None, :] <= en_fall_s[rows][:, None]
        ripple_peak[rows] = np.max(np.where(enabled, np.abs(mixer), 0.0), axis=1)

    early = plan.burst_start_s < wake_s
    records = [
        FrameRecord(
            index=index,
            burst_start_s=float(plan.burst_start_s[index]),
            en_fall_s=float(en_fall_s[index]),
            least_gain_error_db=float(least[index]),
            mean_gain_error_db=float(mean[index]),
            ripple_peak_mv=float(ripple_peak[index] * 1e3),
            early=bool(early[index]),
        )
        for index in range(frames)
    ]
    summary = Summary(
        corner=str(corner_name),
        frames=frames,
        seed=int(seed),
        wake_time_s=wake_s,
        worst_gain_error_db=float(np.min(least)),
        mean_gain_error_db=float(np.mean(mean)),
        worst_ripple_mv=float(np.max(ripple_peak) * 1e3),
        early_frames=int(np.count_nonzero(early)),
    )
    return records, summary


def signed(value, digits):
    # rounding first keeps a residue such as -4e-13 from printing as -0.00
    return f"{round(value, digits) + 0.0:+.{digits}f}"


def format_summary(summary):
    return "\n".join([
        f"pulse trains at {summary.corner}, from the model: {summary.frames} frames of "
        f"{PULSES} pulses, seed {summary.seed}",
        f"gain error against settled S21: worst {signed(summary.worst_gain_error_db, 2)} dB, "
        f"mean {signed(summary.mean_gain_error_db, 3)} dB",
        f"ripple at the mixer port: {summary.worst_ripple_mv:.3f} mV peak in the worst frame",
        f"wake time {summary.wake_time_s * 1e9:.1f} ns, {summary.early_frames} frames with "
        f"a pulse inside it",
    ])


def corner_response(path):
    """s21_of and supply_gain_of of the model recorded by the model bench at one corner."""
    model = Lna.from_json("\n".join(read_lines(path)))

    def s21_of(freq):
        return np.array([model.s_parameters(f)[1] for f in np.asarray(freq, dtype=float)])

    def supply_gain_of(freq):
        return np.array([model.supply_gain(f) for f in np.asarray(freq, dtype=float)])

    return s21_of, supply_gain_of


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.pulse_trains")
    parser.add_argument("--runs", type=Path, required=True,
                        help="the spec folder of a signoff sim run of benches model and wake")
    parser.add_argument("--frames", type=int, default=10_000)
    parser.add_argument("--seed", type=int, default=7)
    args = parser.parse_args(argv)

    corners = sorted(path.name for path in (args.runs / "model").glob("*") if path.is_dir())
    if not corners:
        raise InputError(f"{args.runs / 'model'}: no corner folders")
    for corner in corners:
        s21_of, supply_gain_of = corner_response(args.runs / "model" / corner / "model.json")
        envelope = wake_envelope(args.runs / "wake" / corner / "wake.dat")
        _, summary = run(corner, s21_of, supply_gain_of, envelope, args.frames, args.seed)
        print(format_summary(summary), flush=True)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"pulse trains: {error}", file=sys.stderr)
        sys.exit(1)
