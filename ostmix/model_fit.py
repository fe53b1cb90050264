"""Fits of the model's parameters to the block records."""

import math

import numpy as np


LIMIT_CEILING = 10.0


class FitError(Exception):
    pass


def least_squares(residual, start, lower, upper, iterations=200):
    """Levenberg-Marquardt on a residual vector, with each parameter held inside its bounds."""
    x = np.clip(np.asarray(start, dtype=float), lower, upper)
    damping = 1e-3
    error = residual(x)
    cost = float(error @ error)
    for _ in range(iterations):
        jacobian = np.empty((len(error), len(x)))
        for k in range(len(x)):
            step = 1e-6 * max(abs(x[k]), 1e-12)
            shifted = x.copy()
            shifted[k] += step
            jacobian[:, k] = (residual(shifted) - error) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        improved = False
        while damping < 1e12:
            try:
                delta = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
            except np.linalg.LinAlgError:
                damping *= 10
                continue
            trial = np.clip(x + delta, lower, upper)
            trial_error = residual(trial)
            trial_cost = float(trial_error @ trial_error)
            if np.isfinite(trial_cost) and trial_cost < cost:
                converged = cost - trial_cost < 1e-14 * max(cost, 1e-300)
                x, error, cost = trial, trial_error, trial_cost
                damping = max(damping / 10, 1e-12)
                improved = True
                break
            damping *= 10
        if not improved or converged:
            break
    return x, math.sqrt(cost / len(error))


def rms_db(model, data):
    return float(np.sqrt(np.mean((20 * np.log10(abs(model) / abs(data))) ** 2)))


# LO path: one bandpass section to each quad

def bandpass(frequency, gain, centre, quality):
    x = frequency / centre
    return gain * (1j * x / quality) / (1 - x * x + 1j * x / quality)


def drives_at(drives, frequency):
    """The I and Q drives of fitted sections at one frequency, and the angle between them in degrees."""
    frequency = np.array([frequency])
    drive_i = bandpass(frequency, drives["a_i"], drives["f_i"], drives["q_i"])[0]
    drive_q = bandpass(frequency, drives["a_q"], drives["f_q"], drives["q_q"])[0]
    return abs(drive_i), abs(drive_q), float(abs(np.angle(drive_i / drive_q, deg=True)))


# input admittances

def shunt(frequency, admittance, port):
    """A parallel resistance and capacitance for an admittance at one frequency."""
    if admittance.real <= 0:
        raise FitError(f"{port}: input conductance {admittance.real:g} S is not positive")
    capacitance = admittance.imag / (2 * math.pi * frequency)
    return 1 / admittance.real, capacitance


# tuned load: one side's tank, with the PA-driver input taken off

def tank_impedance(frequency, resistance, centre, quality, load_ohm=50.0, load_farad=20e-15):
    """One side's impedance: the model's parallel tank beside the PA-driver input."""
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    omega_o = 2 * math.pi * centre
    capacitance = quality / (omega_o * resistance)
    inductance = resistance / (omega_o * quality)
    admittance = (1 / resistance + 1j * omega * capacitance + 1 / (1j * omega * inductance)
                  + 1 / load_ohm + 1j * omega * load_farad)
    return 1 / admittance


def fit_tank(frequency, side_impedance, load_ohm=50.0, load_farad=20e-15):
    """Resistance, centre and quality of a parallel tank, from one side's impedance with its load."""
    frequency = np.asarray(frequency, dtype=float)
    omega = 2 * math.pi * frequency
    admittance = 1 / np.asarray(side_impedance) - (1 / load_ohm + 1j * omega * load_farad)
    conductance = float(np.mean(admittance.real))
    if conductance <= 0:
        raise FitError(f"tank conductance {conductance:g} S is not positive")
    middle = float(np.mean(omega))
    design = np.column_stack((omega / middle, -middle / omega))
    (scaled_c, scaled_l), *_ = np.linalg.lstsq(design, admittance.imag, rcond=None)
    capacitance, inverse_inductance = scaled_c / middle, scaled_l * middle
    if capacitance <= 0 or inverse_inductance <= 0:
        raise FitError("the load's susceptance is not that of a tank across the band")

    def tank(p):
        r, c, l = p
        y = 1 / r + 1j * omega * c + 1 / (1j * omega * l) + 1 / load_ohm + 1j * omega * load_farad
        return 1 / y

    def residual(p):
        return 20 * np.log10(np.abs(tank(p * scale))) - 20 * np.log10(np.abs(side_impedance))

    scale = np.array([1 / conductance, capacitance, 1 / inverse_inductance])
    p, error = least_squares(residual, [1.0, 1.0, 1.0], [0.05, 0.2, 0.2], [20.0, 5.0, 5.0])
    resistance, capacitance, inductance = p * scale
    centre = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    return {"r_o": float(resistance), "f_o": float(centre),
            "q_o": float(resistance * math.sqrt(capacitance / inductance)), "rms_db": error}


# IF pair: tanh compression at the IF

def describing_function(x, points=512):
    """Fundamental of tanh(x sin theta), over x, for x > 0."""
    theta = 2 * math.pi * np.arange(points) / points
    return float(2 * abs(np.fft.rfft(np.tanh(x * np.sin(theta)))[1]) / points)


def fit_compression(amplitude, fundamental, gm):
    """v_c of gm v_c tanh(v/v_c), from the fundamental output at each input amplitude."""
    amplitude = np.asarray(amplitude, dtype=float)
    fundamental = np.asarray(fundamental, dtype=float)
    if len(amplitude) < 2 or np.any(amplitude <= 0) or np.any(fundamental <= 0):
        raise FitError("the compression fit needs at least 2 levels of positive amplitude")

    def residual(p):
        model = np.array([gm * p[0] * describing_function(a / p[0]) for a in amplitude])
        return 20 * np.log10(model / fundamental)

    (v_c,), error = least_squares(residual, [0.2], [1e-3], [10.0])
    return {"v_c": float(v_c), "rms_db": error}


# LO buffers: the drive limit

def limited_drive(amplitude, limit):
    """Fundamental of limit tanh(amplitude sin theta / limit), the drive behind a limiter."""
    return limit * describing_function(amplitude / limit)


def unlimited_drive(drive, limit):
    """The amplitude ahead of the limiter that gives a drive of this fundamental."""
    ceiling = 4 / math.pi * limit
    if not 0 < drive < ceiling:
        raise FitError(f"a drive of {drive:.4g} V is not below the limiter's {ceiling:.4g} V")
    low, high = 0.0, drive
    while limited_drive(high, limit) < drive:
        high *= 2
    for _ in range(60):
        middle = (low + high) / 2
        if limited_drive(middle, limit) < drive:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def fit_limiter(port, drive):
    """Gain h and limit L of drive = L f(h port / L), f the tanh fundamental, over LO levels."""
    port = np.asarray(port, dtype=float)
    drive = np.asarray(drive, dtype=float)
    if len(port) < 3 or len(drive) != len(port):
        raise FitError(f"the limiter fit needs at least 3 LO levels, got {len(port)}")
    if np.any(port <= 0) or np.any(drive <= 0) or not np.all(np.isfinite(port * drive)):
        raise FitError("a port or drive amplitude is not positive")
    if np.any(np.diff(port) <= 0):
        raise FitError("the LO levels of the limiter fit are not rising")

    def residual(p):
        model = np.array([limited_drive(p[0] * v, p[1]) for v in port])
        return 20 * np.log10(model / drive)

    gain = float(drive[0] / port[0])
    best = None
    for limit in (0.5, 1.0, 3.0):
        p, error = least_squares(residual, [gain, limit * float(np.max(drive))],
                                 [1e-3 * gain, 0.05 * float(np.max(drive))], [1e3 * gain, LIMIT_CEILING])
        if best is None or error < best[1]:
            best = (p, error)
    p, error = best
    return {"gain": float(p[0]), "limit": float(p[1]), "rms_db": error}


# quads: 2fLO coefficient of the product of two tanh switches

def switching_coefficient(x_i, x_q, angle=90.0, limit_i=None, limit_q=None, points=512):
    """Amplitude of the 2 theta harmonic of tanh(x_i cos theta) tanh(x_q cos(theta - angle)),
    each drive first through its limiter limit tanh(x / limit) where a limit is given."""
    theta = 2 * math.pi * np.arange(points) / points
    drive_i = x_i * np.cos(theta)
    drive_q = x_q * np.cos(theta - math.radians(angle))
    if limit_i is not None:
        drive_i = limit_i * np.tanh(drive_i / limit_i)
    if limit_q is not None:
        drive_q = limit_q * np.tanh(drive_q / limit_q)
    product = np.tanh(drive_i) * np.tanh(drive_q)
    return float(2 * abs(np.fft.rfft(product)[2]) / points)


def fit_switching(amplitude_i, amplitude_q, ratio, angle=90.0, limit_i=None, limit_q=None):
    """v_sw and g_sw so that g_sw c2(A_i/v_sw, A_q/v_sw) matches each drive's conversion ratio,
    with the drives the given angle apart (one for all levels, or one a level) and each
    through its limiter where a limit is given."""
    amplitude_i = np.asarray(amplitude_i, dtype=float)
    amplitude_q = np.asarray(amplitude_q, dtype=float)
    ratio = np.asarray(ratio, dtype=float)
    angles = np.broadcast_to(np.asarray(angle, dtype=float), ratio.shape)
    if len(ratio) < 3:
        raise FitError(f"the switching fit needs at least 3 drive levels, got {len(ratio)}")
    if len(amplitude_i) != len(ratio) or len(amplitude_q) != len(ratio):
        raise FitError("the switching fit needs one drive of each quad a level")
    if np.any(ratio <= 0):
        raise FitError("a conversion ratio is not positive")

    def scaled(limit, v_sw):
        return None if limit is None else limit / v_sw

    def model(p):
        return p[1] * np.array([switching_coefficient(a / p[0], b / p[0], c,
                                                      scaled(limit_i, p[0]), scaled(limit_q, p[0]))
                                for a, b, c in zip(amplitude_i, amplitude_q, angles)])

    def residual(p):
        return 20 * np.log10(model(p) / ratio)

    best = None
    for start in (0.05, 0.2, 0.6):
        p, error = least_squares(residual, [start, 1.0], [1e-3, 1e-3], [10.0, 100.0])
        if best is None or error < best[1]:
            best = (p, error)
    p, error = best
    return {"v_sw": float(p[0]), "g_sw": float(p[1]), "rms_db": error}


# records of the core

def tone(time, values, frequency):
    """Complex amplitude of one tone over a uniformly sampled record of whole cycles."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(time) < 16:
        raise FitError(f"record too short: {len(time)} samples")
    step = np.diff(time)
    if np.max(np.abs(step - step[0])) > 1e-3 * step[0]:
        raise FitError("record is not uniformly sampled")
    length = time[-1] - time[0] + step[0]
    cycles = length * frequency
    if abs(cycles - round(cycles)) > 0.01:
        raise FitError(f"record holds {cycles:.3f} cycles of {frequency:g} Hz, not a whole number")
    return complex(2 / len(values) * np.sum(values * np.exp(-2j * math.pi * frequency * time)))


def settled_tone(time, values, frequency, window, tolerance_db=0.1):
    """A tone over the last window, after checking that both halves of it agree."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time[-1] - time[0] < window * 0.999:
        raise FitError(f"record truncated: {time[-1] - time[0]:.4g} s, the window is {window:.4g} s")
    step = time[1] - time[0]
    count = int(round(window / step))
    half = count // 2
    last = slice(len(time) - count, len(time))
    first_half = slice(len(time) - count, len(time) - count + half)
    second_half = slice(len(time) - count + half, len(time))
    whole = tone(time[last], values[last], frequency)
    early = abs(tone(time[first_half], values[first_half], frequency))
    late = abs(tone(time[second_half], values[second_half], frequency))
    if min(early, late) <= 0:
        raise FitError(f"no tone at {frequency:g} Hz")
    change = 20 * math.log10(late / early)
    if abs(change) > tolerance_db:
        raise FitError(f"tone at {frequency:g} Hz unsettled: {change:+.3f} dB between the halves of the window")
    return whole


def best_sections(residual, start, middle, peak_i, peak_q):
    """Gain, centre over middle and Q of both sections from the best of several starting points."""
    starts = []
    if start is not None:
        starts.append([start["a_i"], start["f_i"] / middle, start["q_i"], start["a_q"], start["f_q"] / middle, start["q_q"]])
    for centre_i, centre_q in ((0.8, 1.25), (1.25, 0.8), (1.0, 1.0)):
        for quality in (0.7, 2.0, 5.0):
            starts.append([peak_i, centre_i, quality, peak_q, centre_q, quality])
    best = None
    for first in starts:
        p, error = least_squares(residual, first, [1e-6, 0.2, 0.2] * 2, [1e3, 5.0, 50.0] * 2)
        if best is None or error < best[1] - 1e-9:
            best = (p, error)
    return best[0]


def fit_drives(frequency, drive_i, drive_q, degrees_per_db=10.0, start=None):
    """Gain, centre and quality of the I and Q sections, on both magnitudes in dB and on the
    phase between the drives, since the quads convert through the product of the two.

    start, a set of sections (a_i, f_i, q_i, a_q, f_q, q_q), is tried before the usual starts.
    """
    frequency = np.asarray(frequency, dtype=float)
    drive_i, drive_q = np.asarray(drive_i), np.asarray(drive_q)
    if len(frequency) < 3:
        raise FitError(f"the drive fit needs at least 3 points, got {len(frequency)}")
    if np.any(np.abs(drive_i) <= 0) or np.any(np.abs(drive_q) <= 0) or not np.all(np.isfinite(drive_i * drive_q)):
        raise FitError("a drive response has a zero or non-finite point")
    middle = float(np.sqrt(frequency[0] * frequency[-1]))
    measured = np.abs(np.angle(drive_i / drive_q, deg=True))

    def sections(p):
        return bandpass(frequency, p[0], p[1] * middle, p[2]), bandpass(frequency, p[3], p[4] * middle, p[5])

    # which drive leads does not matter to the product, so the fit keeps the size of the angle
    def phase_error(model_i, model_q):
        return np.abs(np.angle(model_i / model_q, deg=True)) - measured

    def residual(p):
        model_i, model_q = sections(p)
        return np.concatenate((20 * np.log10(np.abs(model_i) / np.abs(drive_i)),
                               20 * np.log10(np.abs(model_q) / np.abs(drive_q)),
                               phase_error(model_i, model_q) / degrees_per_db))

    p = best_sections(residual, start, middle, float(np.max(np.abs(drive_i))), float(np.max(np.abs(drive_q))))
    model_i, model_q = sections(p)
    return {"a_i": float(p[0]), "f_i": float(p[1] * middle), "q_i": float(p[2]),
            "a_q": float(p[3]), "f_q": float(p[4] * middle), "q_q": float(p[5]),
            "i_fit_db": rms_db(model_i, drive_i), "q_fit_db": rms_db(model_q, drive_q),
            "phase_fit_deg": float(np.sqrt(np.mean(phase_error(model_i, model_q) ** 2)))}


def fit_converting_drives(frequency, drive_i, drive_q, angle, port, limit_i, limit_q, v_sw,
                          start=None, weight=30.0, degrees_per_db=10.0):
    """I and Q sections from the quads' drives while they convert, one LO level across the band.

    drive_i and drive_q are the drive amplitudes ahead of each limiter per volt at the lo port,
    angle the measured angle between the drives in degrees, and port the lo port's amplitude.
    The quads convert through the product of their switches, so the 2fLO coefficient that the
    sections give through the limiters is held to the measured drives' own, weight times as
    firmly as each drive and the angle.
    """
    frequency = np.asarray(frequency, dtype=float)
    drive_i, drive_q = np.asarray(drive_i, dtype=float), np.asarray(drive_q, dtype=float)
    angle, port = np.asarray(angle, dtype=float), np.asarray(port, dtype=float)
    count = len(frequency)
    if count < 3:
        raise FitError(f"the drive fit needs at least 3 frequencies, got {count}")
    if any(len(values) != count for values in (drive_i, drive_q, angle, port)):
        raise FitError("the drive fit needs a drive of each quad, an angle and a port amplitude a frequency")
    if np.any(drive_i <= 0) or np.any(drive_q <= 0) or np.any(port <= 0):
        raise FitError("a drive or port amplitude is not positive")
    middle = float(np.sqrt(frequency[0] * frequency[-1]))

    def coefficients(amplitude_i, amplitude_q, angles):
        return np.array([switching_coefficient(a * v / v_sw, b * v / v_sw, c, limit_i / v_sw, limit_q / v_sw)
                         for a, b, c, v in zip(amplitude_i, amplitude_q, angles, port)])

    target = coefficients(drive_i, drive_q, angle)
    if np.any(target <= 0):
        raise FitError("the measured drives give no 2fLO term")

    def sections(p):
        return bandpass(frequency, p[0], p[1] * middle, p[2]), bandpass(frequency, p[3], p[4] * middle, p[5])

    def residual(p):
        model_i, model_q = sections(p)
        angles = np.abs(np.angle(model_i / model_q, deg=True))
        converted = coefficients(np.abs(model_i), np.abs(model_q), angles)
        return np.concatenate((20 * np.log10(np.abs(model_i) / drive_i), 20 * np.log10(np.abs(model_q) / drive_q),
                               (angles - angle) / degrees_per_db, weight * 20 * np.log10(converted / target)))

    p = best_sections(residual, start, middle, float(np.max(drive_i)), float(np.max(drive_q)))
    error = residual(p)
    return {"a_i": float(p[0]), "f_i": float(p[1] * middle), "q_i": float(p[2]),
            "a_q": float(p[3]), "f_q": float(p[4] * middle), "q_q": float(p[5]),
            "i_fit_db": float(np.sqrt(np.mean(error[:count] ** 2))),
            "q_fit_db": float(np.sqrt(np.mean(error[count:2 * count] ** 2))),
            "phase_fit_deg": float(np.sqrt(np.mean((error[2 * count:3 * count] * degrees_per_db) ** 2))),
            "coefficient_fit_db": float(np.sqrt(np.mean((error[3 * count:] / weight) ** 2)))}
