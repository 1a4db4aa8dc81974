"""Parameters of the Verilog-A model from the block runs of one corner."""

import math

import numpy as np
from scipy.optimize import least_squares

from .runs import stimulus_value

# drive and load of the benches, differential LO amplitude lo_pp
R_SOURCE = stimulus_value("r_source")
R_NEXT = stimulus_value("r_next")
C_NEXT = stimulus_value("c_next")
F_IF = stimulus_value("f_if")
LO_SWING = stimulus_value("lo_pp")
LO_RAMP = stimulus_value("lo_ramp")

# C_lo of the ifload cell, 20 pF a side in series
C_LO = 10e-12


class FitError(RuntimeError):
    pass


def db(value):
    return 20 * np.log10(np.abs(value))


# V_SD law: a clamp this high is never reached, and the knee's starting width
NO_CLAMP = 1.0
KNEE = 0.005


def vsd_law(vctl, vsd0, vsd1, vsd2, clamp, knee):
    """V_SD of the model: a parabola in V_CTL capped at the clamp by a smooth minimum of width knee."""
    follow = vsd0 + vsd1 * vctl + vsd2 * vctl * vctl
    return np.minimum(follow, clamp) - knee * np.log1p(np.exp(-np.abs(follow - clamp) / knee))


def vsd_of(vctl, parameters):
    names = ("vsd0", "vsd1", "vsd2", "vsd_clamp", "vsd_knee")
    return vsd_law(np.asarray(vctl), *(parameters[name] for name in names))


def fit_vsd(vctl, vsd):
    """V_SD of the input device against V_CTL, with the clamp where the points show one.

    The parabola alone is fitted first. A clamp is then tried from a start at each inner point. It is
    kept only where the parabola crosses it inside the range and it halves the worst error, because a
    clamp above the range with a wide knee would otherwise bend a plain law and move every gain a little."""
    vctl, vsd = np.asarray(vctl, dtype=float), np.asarray(vsd, dtype=float)
    if vctl.size < 5 or vctl.size != vsd.size or not np.all(np.isfinite(vctl)) or not np.all(np.isfinite(vsd)):
        raise FitError(f"V_SD fit needs five finite points or more ({vctl.size} V_CTL, {vsd.size} V_SD)")

    # parabola alone
    second, first, zero = np.polyfit(vctl, vsd, 2)
    best = {"vsd0": zero, "vsd1": first, "vsd2": second, "vsd_clamp": NO_CLAMP, "vsd_knee": KNEE}
    plain = float(np.max(np.abs(vsd_of(vctl, best) - vsd)))

    # parabola under a clamp, from each inner point
    def error(values):
        return vsd_law(vctl, *values) - vsd

    clamped, worst = None, plain
    for start in vsd[1:-1]:
        found = least_squares(error, [zero, first, second, start, KNEE], x_scale=[0.01, 0.1, 1, 0.01, 0.005],
                              bounds=([-1, -5, -50, 0.01, 0.0005], [1, 5, 50, NO_CLAMP, 0.05]))
        zero_c, first_c, second_c, clamp, _ = found.x
        reached = zero_c + first_c * vctl.max() + second_c * vctl.max() ** 2 > clamp
        if found.success and reached and np.max(np.abs(found.fun)) < worst:
            clamped, worst = found.x, float(np.max(np.abs(found.fun)))
    if clamped is not None and worst < plain / 2:
        best = dict(zip(("vsd0", "vsd1", "vsd2", "vsd_clamp", "vsd_knee"), map(float, clamped)))
    else:
        worst = plain
    best["vsd_fit_mv"] = worst * 1e3
    return best


def transconductance(vsd, beta, vov, kin, nut):
    """Folded transconductance from the differential pin voltage to the current of one side.

    gm1 = beta V_SD of the triode device, gamma = gm3 / (gm3 + beta (V_ov - V_SD)) with the cascode's
    gm3 = I / (n U_T) at the device current I = beta (V_ov - V_SD / 2) V_SD, and kin the divider of the
    input coupling against the gate."""
    gm1 = beta * vsd
    current = beta * np.maximum(vov - vsd / 2, 0) * vsd
    gm3 = current / nut
    gamma = gm3 / (gm3 + beta * np.maximum(vov - vsd, 0))
    return kin * gm1 * gamma / 2


def fit_ota(vctl, vsd, current, gm):
    """V_SD against V_CTL, beta and V_ov from the DC current, then the input divider and the cascode's
    n U_T from the transconductance. Currents are per side."""
    parameters = fit_vsd(vctl, vsd)
    smooth = vsd_of(vctl, parameters)

    def current_error(values):
        beta, vov = values
        return np.log(np.maximum(beta * (vov - smooth / 2) * smooth, 1e-12)) - np.log(current)

    found = least_squares(current_error, [0.17, 0.3], bounds=([0.01, 0.05], [2.0, 1.5]))
    if not found.success:
        raise FitError(f"OTA current fit: {found.message}")
    beta, vov = found.x

    def error(values):
        return db(transconductance(smooth, beta, vov, *values)) - db(gm)

    found = least_squares(error, [0.9, 0.03], bounds=([0.3, 0.005], [1.5, 0.5]))
    if not found.success:
        raise FitError(f"OTA transconductance fit: {found.message}")
    parameters.update(beta=beta, vov=vov, kin=found.x[0], nut=found.x[1])
    parameters["ota_fit_db"] = float(np.max(np.abs(error(found.x))))
    return parameters


def second_order(frequency, f0, q):
    ratio = np.asarray(frequency) / f0
    return 1 / (1 - ratio**2 + 1j * ratio / q)


def fit_resonance(frequency, response, top=2.3e9):
    """f0 and Q of a second-order low-pass to the magnitude of a response, normalised at its first point."""
    frequency, response = np.asarray(frequency), np.asarray(response)
    inside = frequency <= top
    shape = db(response[inside] / response[0])

    def error(values):
        return db(second_order(frequency[inside], *values)) - db(second_order(frequency[0], *values)) - shape

    found = least_squares(error, [4e9, 0.8], x_scale=[1e9, 0.1], bounds=([0.5e9, 0.2], [40e9, 5]))
    if not found.success:
        raise FitError(f"RF response fit: {found.message}")
    return found.x[0], found.x[1], float(np.max(np.abs(error(found.x))))


def lo_waveform(f_lo, tau, clo_in, points=2048, periods=6):
    """Differential LO inside the model: the square EMF through 50 Ohm per side and the pin capacitance,
    then the model's own low-pass, over the last of several periods."""
    period = 1 / f_lo
    time = np.arange(points * periods) * period / points
    phase = (time % period) / period
    ramp = LO_RAMP / period
    square = np.interp(phase, [0, ramp, 0.5, 0.5 + ramp, 1], [-1, 1, 1, -1, -1]) * LO_SWING
    step = period / points
    value = square.copy()
    for constant in (R_SOURCE * clo_in, tau):
        if constant <= 0:
            continue
        decay = math.exp(-step / constant)
        filtered = np.empty_like(value)
        state = value[0]
        for index, sample in enumerate(value):
            state = sample + (state - sample) * decay
            filtered[index] = state
        value = filtered
    return time[-points:], value[-points:]


def commutation(f_lo, tau, vsw, clo_in):
    """IF conversion of the tanh commutation: half the fundamental's amplitude of the switching function."""
    time, value = lo_waveform(f_lo, tau, clo_in)
    switching = np.tanh(value / vsw)
    phasor = 2 * np.mean(switching * np.exp(-2j * math.pi * f_lo * time))
    return abs(phasor) / 2


def fit_conversion(extremes, frequencies, target, clo_in):
    """kfold at each V_CTL extreme and the LO's tau and switching window.

    target[extreme] holds, at each RF frequency, the loaded IF voltage per pin volt of the transistor
    blocks over the model's transconductance, RF response and IF load, which leaves the conversion."""
    def model(values):
        tau, vsw = values[0], values[1]
        rows = []
        for index, extreme in enumerate(extremes):
            kfold = values[2 + index]
            rows.append([kfold * commutation(f + F_IF, tau, vsw, clo_in) for f in frequencies])
        return np.array(rows)

    wanted = np.array([target[extreme] for extreme in extremes])

    def error(values):
        return (db(model(values)) - db(wanted)).ravel()

    start = [20e-12, 0.05] + [float(np.mean(wanted[index])) * math.pi / 2 for index in range(len(extremes))]
    found = least_squares(error, start, x_scale=[10e-12, 0.02] + [0.1] * len(extremes),
                          bounds=([0, 0.005] + [0.05] * len(extremes), [300e-12, 0.5] + [3] * len(extremes)))
    if not found.success:
        raise FitError(f"conversion fit: {found.message}")
    values = found.x
    return {"tau_lo": values[0], "vsw": values[1],
            **{f"kfold_{name}": values[2 + index] for index, name in enumerate(("min", "max"))},
            "conv_fit_db": float(np.max(np.abs(error(values))))}


def fit_if_load(z_high, z_low, frequency=F_IF):
    """Differential IF load in each mode at the IF, with the next stage taken out of the readings."""
    omega = 2 * math.pi * frequency
    y_next = 1 / R_NEXT + 1j * omega * C_NEXT
    y_high = 1 / z_high - y_next
    y_low = 1 / z_low - y_next
    rif = 1 / y_high.real
    cif_hi = y_high.imag / omega
    extra = y_low - 1 / rif
    # series R and C_lo whose conductance at the IF is the extra real part
    reactance = 1 / (omega * C_LO)
    conductance = extra.real
    if conductance <= 0:
        raise FitError(f"low mode adds no conductance at the IF ({conductance:.3g} S)")
    # G = R / (R^2 + X^2): take the root with R above X
    discriminant = 1 - 4 * conductance**2 * reactance**2
    if discriminant < 0:
        raise FitError("low-mode branch conductance too high for C_lo")
    rlo = (1 + math.sqrt(discriminant)) / (2 * conductance)
    branch = 1 / (rlo - 1j * reactance)
    cif_lo = (extra.imag - branch.imag) / omega
    return {"rif": rif, "cif_hi": cif_hi, "rlo": rlo, "cif_lo": cif_lo, "clo": C_LO}


def fit_cfold(frequencies, norton, transimpedance, z_held):
    """Capacitance whose LO-rate recharging, 4 f_LO cfold, adds the conductance that the IF shows with
    the LO running over the held-LO reading (both with the next stage)."""
    conductance = []
    for current, impedance in zip(norton, transimpedance):
        # the two phasors of a point come from runs with the same sources; take the sign that lies nearer
        # the held admittance, as the phase convention of the IF tone can flip it
        admittance = min((sign * current / impedance for sign in (1, -1)), key=lambda value: abs(value - 1 / z_held))
        conductance.append((admittance - 1 / z_held).real)
    rate = 4 * (np.asarray(frequencies) + F_IF)
    conductance = np.asarray(conductance)
    cfold = float(np.sum(conductance * rate) / np.sum(rate * rate))
    if cfold < 0:
        raise FitError(f"the IF conductance falls as the LO rises (cfold {cfold:.3g} F)")
    return cfold, float(np.max(np.abs(conductance - cfold * rate)) * 1e3)


def loaded_impedance(parameters, cfold, f_lo):
    """Magnitude of the high-mode IF load with the next stage and the commutated folding nodes."""
    omega = 2 * math.pi * F_IF
    admittance = (1 / parameters["rif"] + 1j * omega * parameters["cif_hi"] + 1 / R_NEXT + 1j * omega * C_NEXT
                  + 4 * f_lo * cfold)
    return 1 / abs(admittance)


# pull-up of the ctl pin, not fitted
R_CTL = 2e6


def intercept_volts(iip3_dbm):
    """Peak differential pin voltage per tone at an intercept given in dBm per tone, 100 Ohm reference."""
    if not math.isfinite(iip3_dbm):
        raise FitError(f"the intercept {iip3_dbm} dBm has no voltage")
    return math.sqrt(2 * 100 * 1e-3 * 10 ** (iip3_dbm / 10))


def cascode_ratio(vsd, vov, nut):
    """a3 / a1 per side, in 1/V^2 of gate voltage, of a square-law triode device whose V_SD its cascode
    moves by n U_T ln(I / I0)."""
    vsd = np.asarray(vsd, dtype=float)
    span = 2 * vov - vsd
    drain = 2 * nut**2 + 2 * nut * vsd + vsd**2
    denominator = 2 * nut * (vov - vsd) + vsd * span
    share = (12 * vov * nut**4 + 24 * vov * nut**3 * vsd + 30 * vov * nut**2 * vsd**2 + 16 * vov * nut * vsd**3
             + 4 * vov * vsd**4 - 6 * nut**3 * vsd**2 - 12 * nut**2 * vsd**3 - 7 * nut * vsd**4 - 2 * vsd**5)
    return 2 * (vsd**2 * denominator**2 - 3 * vsd * span * drain * denominator + span * share) / (3 * denominator**4)


def triode_margin(vsd, vov):
    """V_ov - V_SD, held above zero by a smooth floor of 10 mV, as in the model."""
    return 0.01 * np.log1p(np.exp((vov - np.asarray(vsd, dtype=float)) / 0.01))


def cubic_terms(vsd, parameters):
    """The two shares of the model's signed 1 / aip3^2 before their scales: the cascode's, which
    expands, with kcas = 1, and the triode edge's, which compresses, with aedge = 1."""
    ratio = cascode_ratio(vsd, parameters["vov"], parameters["nut"])
    cascode = -3 * parameters["kin"] ** 2 * np.sqrt(ratio**2 + 1e-6) / 16
    return cascode, 1 / triode_margin(vsd, parameters["vov"]) ** 2


def input_share(vsd, parameters):
    """The model's input cubic at V_SD as a signed 1 / aip3^2 in 1/V^2, positive where it compresses."""
    cascode, edge = cubic_terms(vsd, parameters)
    return parameters["kcas"] * cascode + edge / parameters["aedge"] ** 2


def input_intercept(vsd, parameters):
    """The model's input intercept, peak differential pin voltage per tone, at V_SD."""
    return 1 / np.sqrt(np.abs(input_share(vsd, parameters)))


# an edge share this small stands for none
NO_EDGE = 1e6


def law_through(vsd, shares, parameters):
    """kcas and the edge share through signed input shares at two V_SD points, and how far below zero
    the scales had to be held."""
    rows = np.array([cubic_terms(point, parameters) for point in vsd], dtype=float)
    wanted = np.asarray(shares, dtype=float)
    if not np.all(np.isfinite(wanted)) or not np.all(np.isfinite(rows)) or abs(np.linalg.det(rows)) < 1e-12:
        raise FitError(f"input shares {list(shares)} at V_SD {list(vsd)} V have no law")
    scales = np.linalg.solve(rows, wanted)
    clipped = np.maximum(scales, 0)
    edge = float(1 / math.sqrt(clipped[1])) if clipped[1] > 1 / NO_EDGE**2 else NO_EDGE
    return {"kcas": float(clipped[0]), "aedge": edge}, float(np.sum(clipped - scales))


def fit_intercept_law(vsd, rest, targets, parameters):
    """Input law whose shares, added to the rest of the model's third order, give the target intercepts.

    rest holds, at each point, the signed 1 / A^2 that the model reads with its input term off, and
    targets the transistors' intercepts in volts. Their readings give no sign, so each total may
    compress or expand. The law with both scales positive is kept, and of two such laws the one with
    the smaller input shares. Without one, the law least held at zero is kept."""
    found = []
    for signs in ((1, 1), (1, -1), (-1, 1), (-1, -1)):
        shares = [sign / target**2 - other for sign, target, other in zip(signs, targets, rest)]
        law, held = law_through(vsd, shares, parameters)
        found.append((held > 0, held, float(np.sum(np.abs(shares))), signs, law))
    _, _, _, signs, law = min(found, key=lambda item: item[:3])
    return law, signs


def retrim(vsd, signs, readings, targets, parameters):
    """Input law after a model run with the law in place: the rest is taken again from each reading
    with the sign chosen before, so that the next reading lands on the target."""
    shares = []
    for point, sign, reading, target in zip(vsd, signs, readings, targets):
        rest = sign / reading**2 - float(input_share(point, parameters))
        shares.append(sign / target**2 - rest)
    return law_through(vsd, shares, parameters)[0]


def if_conductances(runs, impedance):
    """gif3 and glo3 of the model's IF load from the IF two-tone block runs in each mode.

    runs[mode] holds, per drive, the IF frequencies a and b of the two tones and the phasors
    {frequency: volts} of the tones and of the products at 2a - b and 2b - a. impedance(frequency,
    mode) is the model's loaded IF impedance. A cubic conductance g3 across it gives
    V(2a - b) = -(3/4) g3 Z(2a - b) V(a)^2 conj(V(b)), so g3 is the mean over drives and both products
    of the part of that ratio in phase with it."""
    found = {}
    for mode in ("hi", "lo"):
        values = []
        for first, second, phasors in runs.get(mode, []):
            for tone, other in ((first, second), (second, first)):
                product = 2 * tone - other
                if any(frequency not in phasors for frequency in (tone, other, product)):
                    raise FitError(f"IF block run, {mode} mode: no phasor at {product:.6g} Hz")
                ratio = phasors[product] / (-0.75 * impedance(product, mode) * phasors[tone] ** 2 * np.conj(phasors[other]))
                values.append(ratio.real)
        if not values or not np.all(np.isfinite(values)):
            raise FitError(f"IF block run, {mode} mode: no cubic conductance")
        found[mode] = float(np.mean(values))
    return {"gif3": found["hi"], "glo3": found["lo"] - found["hi"]}


def if_impedance(parameters, f_lo):
    """The model's loaded IF impedance against frequency and mode, with the next stage."""
    def impedance(frequency, mode):
        omega = 2 * math.pi * frequency
        admittance = 1 / parameters["rif"] + 1 / R_NEXT + 1j * omega * C_NEXT + 4 * f_lo * parameters["cfold_max"]
        if mode == "hi":
            return 1 / (admittance + 1j * omega * parameters["cif_hi"])
        branch = 1 / (parameters["rlo"] + 1 / (1j * omega * parameters["clo"]))
        return 1 / (admittance + 1j * omega * parameters["cif_lo"] + branch)
    return impedance


def fit_offset(offset, parameters, f_lo):
    """IF offset behind the model's load, from the DC offset of a run with the next stage and the LO
    running at maximum V_CTL, where the commutated folding nodes load the IF by 4 f_LO cfold_max."""
    if not math.isfinite(offset):
        raise FitError(f"the IF offset {offset} V is not finite")
    conductance = 1 / parameters["rif"] + 1 / R_NEXT + 4 * f_lo * parameters["cfold_max"]
    return offset * parameters["rif"] * conductance


def fit_supply(current, vctl):
    """Supply current of the model, the vdd pin's current less what the ctl pull-up takes from it."""
    supply = current - vctl / R_CTL
    if not supply > 0:
        raise FitError(f"the vdd pin draws {current:.3g} A, no supply current")
    return supply
