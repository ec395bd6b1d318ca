import csv
import math
from dataclasses import dataclass, replace
from pathlib import Path

import lmfit
import numpy as np
from scipy import optimize

CROSSTALK = "crosstalk"
SATURATING = "saturating"
NOISE = (CROSSTALK, SATURATING)                          # laws of the crosstalk peak
DELAY = {"delay_rise": "rise", "delay_fall": "fall"}     # law -> edge of the far end
LAWS = NOISE + tuple(DELAY)
PARAMETERS = {CROSSTALK: ("a1", "a0", "b1", "b0"), SATURATING: ("v1", "v0", "l1", "l0", "n1", "n0"),
              "delay_rise": ("t0", "k1", "k2"), "delay_fall": ("t0", "k1", "k2")}
UNITS = {CROSSTALK: "mV", SATURATING: "mV", "delay_rise": "ps", "delay_fall": "ps"}
OHM_FF_PS = 1e-3                  # ohm times fF in ps

COLUMNS = ("driver", "layer", "law", "claimed", "window_from_um", "window_to_um", "a1_v", "a0_v", "b1_v", "b0_v",
           "v1_v", "v0_v", "l1", "l0", "n1", "n0", "t0_ps", "k1", "k2", "rd_ohm", "r_ohm_per_um", "fit_bound",
           "worst_fit_of_bound", "worst_fit_error", "gate_bound", "worst_heldout_of_bound", "worst_heldout_error",
           "error_unit")
FORMS = ("crosstalk: dV (V) = (a1 ln S + a0) ln L + b1 ln S + b0, L and S in um, the larger peak of the two "
         "directions with equal aggressors",
         "saturating: dV (V) = Vs / (1 + exp(n (ln L0 - ln L))), Vs = v1 ln S + v0 in V, ln L0 = l1 ln S + l0 with "
         "L0 in um, n = n1 ln S + n0; the same figure as crosstalk, fitted over the whole grid",
         "delay_rise, delay_fall: t (ps) = t0 + k1 x1 + k2 x2, x1 = Rd C(S) L / 1000 and x2 = r C(S) L^2 / 1000 in ps, "
         "C(S) the victim's total capacitance in fF/um from the field solution at S (charts/wire_c.csv at the grid "
         "spacings), the quiet-neighbour stage delay of that far-end edge",
         "a law holds only from window_from_um to window_to_um, and only where claimed is yes; errors are law less "
         "simulation at the point of the largest miss over its bound, in error_unit")
COEFFICIENT_COLUMNS = {"a1": "a1_v", "a0": "a0_v", "b1": "b1_v", "b0": "b0_v", "v1": "v1_v", "v0": "v0_v", "l1": "l1",
                       "l0": "l0", "n1": "n1", "n0": "n0", "t0": "t0_ps", "k1": "k1", "k2": "k2"}


class LawError(RuntimeError):
    pass


@dataclass(frozen=True)
class Sample:
    """One simulated figure of a law: the larger crosstalk peak of the two directions in V, or a
    quiet-neighbour stage delay in ps, with the victim's total capacitance per um at its spacing."""
    length_um: float
    spacing_um: float
    value: float
    capacitance_ff_per_um: float = 0.0


@dataclass(frozen=True)
class Bound:
    """A miss passes within pct_vdd of vdd (crosstalk), or within the larger of share of the
    simulated delay and floor_ps (delay)."""
    pct_vdd: float = 0.0
    share: float = 0.0
    floor_ps: float = 0.0

    def limit(self, law, value, vdd):
        if law in NOISE:
            return self.pct_vdd / 100 * vdd
        return max(self.share * abs(value), self.floor_ps)


@dataclass(frozen=True)
class Law:
    driver: str
    layer: str
    law: str
    claimed: bool
    window: tuple                 # (first, last) length of the window, or of the best run when not claimed
    coefficients: dict
    rd_ohm: float = 0.0
    r_ohm_per_um: float = 0.0
    worst_fit: float = math.nan         # largest miss at a fit point over its bound
    fit_error: float = math.nan         # that miss, in mV or ps
    worst_heldout: float = math.nan     # largest miss at a held-out point inside the window over its bound
    heldout_error: float = math.nan

    @property
    def name(self):
        return f"{self.driver}/{self.layer}/{self.law}"

    def value(self, length_um, spacing_um, capacitance_ff_per_um=0.0):
        """The law's crosstalk peak in V or stage delay in ps."""
        if self.law == SATURATING:
            return saturating(self.coefficients, length_um, spacing_um)
        row = terms(self.law, length_um, spacing_um, capacitance_ff_per_um, self.rd_ohm, self.r_ohm_per_um)
        return float(np.dot(row, [self.coefficients[name] for name in PARAMETERS[self.law]]))

    def inside(self, length_um):
        return self.window[0] <= length_um <= self.window[1]


# FORMS

def terms(law, length_um, spacing_um, capacitance_ff_per_um=0.0, rd_ohm=0.0, r_ohm_per_um=0.0):
    """The row of the law's linear form at one point, in the order of PARAMETERS."""
    if law == CROSSTALK:
        ln_length, ln_spacing = math.log(length_um), math.log(spacing_um)
        return [ln_spacing * ln_length, ln_length, ln_spacing, 1.0]
    if law in DELAY:
        wire = capacitance_ff_per_um * length_um
        return [1.0, rd_ohm * wire * OHM_FF_PS, r_ohm_per_um * wire * length_um * OHM_FF_PS]
    raise LawError(f"unknown law {law!r}")


def saturating(coefficients, length_um, spacing_um):
    c = coefficients
    ln_spacing = math.log(spacing_um)
    top = c["v1"] * ln_spacing + c["v0"]
    ln_knee = c["l1"] * ln_spacing + c["l0"]
    slope = c["n1"] * ln_spacing + c["n0"]
    power = slope * (ln_knee - math.log(length_um))
    return top / (1 + math.exp(min(power, 700.0)))


def saturating_start(samples):
    """Start of the saturating fit: for each spacing the top a twentieth above its largest noise,
    the knee where the noise crosses half the top (the middle length when it never does) and a
    slope of 1.5, then straight lines of these against ln S."""
    rows = []
    for spacing in sorted({sample.spacing_um for sample in samples}):
        points = sorted((sample.length_um, sample.value) for sample in samples if sample.spacing_um == spacing)
        top = 1.05 * max(value for _, value in points)
        knee = math.log(points[len(points) // 2][0])
        for (first, low), (second, high) in zip(points, points[1:]):
            if low <= top / 2 <= high and high > low:
                knee = math.log(first) + (top / 2 - low) / (high - low) * (math.log(second) - math.log(first))
                break
        rows.append((math.log(spacing), top, knee))
    if len(rows) < 2:
        raise LawError(f"{SATURATING}: {len(rows)} spacing, at least two are needed")
    ln_spacing = [row[0] for row in rows]
    v1, v0 = np.polyfit(ln_spacing, [row[1] for row in rows], 1)
    l1, l0 = np.polyfit(ln_spacing, [row[2] for row in rows], 1)
    return {"v1": float(v1), "v0": float(v0), "l1": float(l1), "l0": float(l0), "n1": 0.0, "n0": 1.5}


def fit_saturating(samples):
    names = PARAMETERS[SATURATING]
    if len(samples) < len(names):
        raise LawError(f"{SATURATING}: {len(samples)} points for {len(names)} coefficients")
    parameters = lmfit.Parameters()
    for name, guess in saturating_start(samples).items():
        parameters.add(name, value=guess)
    values = np.array([sample.value for sample in samples])

    def residual(trial):
        coefficients = {name: trial[name].value for name in names}
        return np.array([saturating(coefficients, sample.length_um, sample.spacing_um) for sample in samples]) - values

    result = lmfit.minimize(residual, parameters, method="leastsq")
    if not result.success:
        raise LawError(f"{SATURATING}: the fit did not converge: {result.message}")
    return {name: float(result.params[name].value) for name in names}


def least_worst(samples, start):
    """The saturating coefficients that make the largest miss at any sample least, from start
    (SLSQP on the bound of the misses); start itself when that finds nothing smaller."""
    names = PARAMETERS[SATURATING]
    values = np.array([sample.value for sample in samples])

    def residual(vector):
        coefficients = dict(zip(names, vector))
        return np.array([saturating(coefficients, sample.length_um, sample.spacing_um) for sample in samples]) - values

    first = np.array([start[name] for name in names])
    worst = float(np.max(np.abs(residual(first))))
    result = optimize.minimize(lambda vector: vector[-1], np.append(first, worst), method="SLSQP",
                               constraints=[{"type": "ineq", "fun": lambda vector: np.concatenate(
                                   [vector[-1] - residual(vector[:-1]), vector[-1] + residual(vector[:-1])])}],
                               options={"maxiter": 500, "ftol": 1e-12})
    found = result.x[:-1]
    if not np.all(np.isfinite(found)) or float(np.max(np.abs(residual(found)))) >= worst:
        return dict(start)
    return {name: float(value) for name, value in zip(names, found)}


def check_saturating(coefficients, lengths, spacings, what):
    """A fit whose slope n is not positive at an end spacing, or whose knee L0 lies more than a
    decade outside the lengths, has not found the form's shape and is an error."""
    for spacing in (spacings[0], spacings[-1]):
        ln_spacing = math.log(spacing)
        slope = coefficients["n1"] * ln_spacing + coefficients["n0"]
        knee = math.exp(coefficients["l1"] * ln_spacing + coefficients["l0"])
        if slope <= 0:
            raise LawError(f"{what}: the fit gives n = {slope:.3g} at S = {spacing:g} um, so noise would fall with "
                           "length")
        if not lengths[0] / 10 <= knee <= lengths[-1] * 10:
            raise LawError(f"{what}: the fit puts L0 at {knee:.3g} um at S = {spacing:g} um, more than a decade "
                           f"outside {lengths[0]:g} um to {lengths[-1]:g} um")


def fit(law, samples, rd_ohm=0.0, r_ohm_per_um=0.0):
    """Least-squares coefficients of the law over the samples, with lmfit from the linear solution."""
    if law == SATURATING:
        return fit_saturating(samples)
    names = PARAMETERS[law]
    if len(samples) < len(names):
        raise LawError(f"{law}: {len(samples)} points for {len(names)} coefficients")
    matrix = np.array([terms(law, sample.length_um, sample.spacing_um, sample.capacitance_ff_per_um, rd_ohm,
                             r_ohm_per_um) for sample in samples])
    values = np.array([sample.value for sample in samples])
    start = np.linalg.lstsq(matrix, values, rcond=None)[0]
    parameters = lmfit.Parameters()
    for name, guess in zip(names, start):
        parameters.add(name, value=float(guess))

    def residual(trial):
        return matrix @ np.array([trial[name].value for name in names]) - values

    result = lmfit.minimize(residual, parameters, method="leastsq")
    if not result.success:
        raise LawError(f"{law}: the fit did not converge: {result.message}")
    return {name: float(result.params[name].value) for name in names}


def misses(law, coefficients, samples, bound, vdd, rd_ohm=0.0, r_ohm_per_um=0.0):
    """(sample, law value, miss, miss over its limit) for every sample."""
    trial = Law("", "", law, True, (0.0, math.inf), coefficients, rd_ohm, r_ohm_per_um)
    found = []
    for sample in samples:
        predicted = trial.value(sample.length_um, sample.spacing_um, sample.capacitance_ff_per_um)
        miss = predicted - sample.value
        found.append((sample, predicted, miss, abs(miss) / bound.limit(law, sample.value, vdd)))
    return found


def in_unit(law, miss):
    """A miss in the law's error unit: mV for crosstalk, ps for delay."""
    return 1000 * miss if law in NOISE else miss


def bound_text(law, bound):
    return f"{bound.pct_vdd:g}% of vdd" if law in NOISE else f"{100 * bound.share:g}% or {bound.floor_ps:g} ps"


# WINDOWS

@dataclass(frozen=True)
class Run:
    first: int
    last: int
    coefficients: dict
    worst: float                  # largest miss over its limit at a fit point
    error: float = math.nan       # that miss, law less simulation

    @property
    def width(self):
        return self.last - self.first + 1


def runs(law, samples, lengths, least, bound, vdd, rd_ohm=0.0, r_ohm_per_um=0.0):
    """Every run of at least least consecutive grid lengths, fitted on its own points."""
    found = []
    for first in range(len(lengths)):
        for last in range(first + least - 1, len(lengths)):
            points = [sample for sample in samples if lengths[first] <= sample.length_um <= lengths[last]]
            coefficients = fit(law, points, rd_ohm, r_ohm_per_um)
            *_, error, worst = max(misses(law, coefficients, points, bound, vdd, rd_ohm, r_ohm_per_um),
                                   key=lambda item: item[3])
            found.append(Run(first, last, coefficients, worst, error))
    return found


def choose(candidates, least):
    """(run, claimed): the widest run whose fit misses no point past its limit, of equally wide
    runs the one with the smaller worst miss, then the one at shorter lengths; with none, the
    run of least lengths with the smallest worst miss, not claimed."""
    passing = [run for run in candidates if run.worst <= 1.0]
    if passing:
        return min(passing, key=lambda run: (-run.width, run.worst, run.first)), True
    shortest = [run for run in candidates if run.width == least]
    if not shortest:
        raise LawError(f"no run of {least} lengths to choose from")
    return min(shortest, key=lambda run: (run.worst, run.first)), False


def check_grid(samples, lengths, spacings, what):
    """Every (length, spacing) of the grid exactly once."""
    seen = {}
    for sample in samples:
        key = (sample.length_um, sample.spacing_um)
        if key in seen:
            raise LawError(f"{what}: L = {key[0]:g} um, S = {key[1]:g} um stands twice")
        if not all(math.isfinite(number) for number in (sample.value, sample.capacitance_ff_per_um)):
            raise LawError(f"{what}: L = {key[0]:g} um, S = {key[1]:g} um is not a finite figure")
        seen[key] = sample
    for length in lengths:
        for spacing in spacings:
            if (length, spacing) not in seen:
                raise LawError(f"{what}: no point at L = {length:g} um, S = {spacing:g} um")
    if len(seen) != len(lengths) * len(spacings):
        raise LawError(f"{what}: {len(seen) - len(lengths) * len(spacings)} points off the grid")


def fit_law(driver, layer, law, samples, lengths, spacings, settings, rd_ohm=0.0, r_ohm_per_um=0.0):
    """The law of one driver and layer, with its window, from the grid samples."""
    check_grid(samples, lengths, spacings, f"{driver}/{layer}/{law}")
    bound = fit_bound(law, settings.laws)
    if law == SATURATING:
        # least squares starts the fit, and the claim rule bounds the largest miss, so the largest miss is made least
        coefficients = least_worst(samples, fit(law, samples))
        check_saturating(coefficients, lengths, spacings, f"{driver}/{layer}/{law}")
        *_, error, worst = max(misses(law, coefficients, samples, bound, settings.vdd), key=lambda item: item[3])
        return Law(driver, layer, law, worst <= 1.0, (lengths[0], lengths[-1]), coefficients, worst_fit=worst,
                   fit_error=in_unit(law, error))
    candidates = runs(law, samples, lengths, settings.laws.window_lengths, bound, settings.vdd, rd_ohm, r_ohm_per_um)
    run, claimed = choose(candidates, settings.laws.window_lengths)
    return Law(driver, layer, law, claimed, (lengths[run.first], lengths[run.last]), run.coefficients, rd_ohm,
               r_ohm_per_um, run.worst, in_unit(law, run.error))


def fit_bound(law, rules):
    return Bound(pct_vdd=rules.crosstalk_fit_pct) if law in NOISE else Bound(share=rules.delay_share,
                                                                                   floor_ps=rules.delay_floor_ps)


def gate_bound(law, rules):
    return Bound(pct_vdd=rules.crosstalk_gate_pct) if law in NOISE else Bound(share=rules.delay_share,
                                                                                    floor_ps=rules.delay_floor_ps)


# HELD-OUT CHECK

@dataclass(frozen=True)
class Verdict:
    law: Law
    sample: Sample
    predicted: float
    miss: float                   # law less simulation, V or ps
    ratio: float                  # miss over its limit
    inside: bool

    @property
    def failed(self):
        return self.law.claimed and self.inside and self.ratio > 1.0


def held_out(law, samples, settings):
    """A verdict for every held-out sample of the law's driver and layer. A claimed law with no
    held-out point inside its window cannot be checked, which is an error."""
    bound = gate_bound(law.law, settings.laws)
    verdicts = [Verdict(law, sample, predicted, miss, ratio, law.inside(sample.length_um))
                for sample, predicted, miss, ratio in misses(law.law, law.coefficients, samples, bound, settings.vdd,
                                                             law.rd_ohm, law.r_ohm_per_um)]
    if law.claimed and not any(verdict.inside for verdict in verdicts):
        raise LawError(f"{law.name}: no held-out point lies in its window, {law.window[0]:g} um to "
                       f"{law.window[1]:g} um, so the law cannot be checked")
    return verdicts


def worst_inside(law, verdicts):
    """The law with the largest held-out miss inside its window over its bound, and that miss in
    mV or ps; NaN when no verdict lies inside."""
    inside = [verdict for verdict in verdicts if verdict.inside]
    if not inside:
        return replace(law, worst_heldout=math.nan, heldout_error=math.nan)
    worst = max(inside, key=lambda verdict: verdict.ratio)
    return replace(law, worst_heldout=worst.ratio, heldout_error=in_unit(law.law, worst.miss))


# LAWS FILE

def _number(value):
    return "" if value is None or (isinstance(value, float) and math.isnan(value)) else f"{value:.6g}"


def write(laws, path, first_line, rules):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# {first_line}\n")
        handle.writelines(f"# {line}\n" for line in FORMS)
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        for law in laws:
            row = dict.fromkeys(COLUMNS, "")
            row.update(driver=law.driver, layer=law.layer, law=law.law, claimed="yes" if law.claimed else "no",
                       window_from_um=f"{law.window[0]:g}", window_to_um=f"{law.window[1]:g}",
                       rd_ohm=_number(law.rd_ohm) if law.law in DELAY else "",
                       r_ohm_per_um=_number(law.r_ohm_per_um) if law.law in DELAY else "",
                       fit_bound=bound_text(law.law, fit_bound(law.law, rules)),
                       worst_fit_of_bound=_number(law.worst_fit), worst_fit_error=_number(law.fit_error),
                       gate_bound=bound_text(law.law, gate_bound(law.law, rules)),
                       worst_heldout_of_bound=_number(law.worst_heldout),
                       worst_heldout_error=_number(law.heldout_error), error_unit=UNITS[law.law])
            for name, value in law.coefficients.items():
                row[COEFFICIENT_COLUMNS[name]] = f"{value:.9g}"
            writer.writerow(row)


def _float(row, name, where, empty=False):
    text = row.get(name)
    if text is None:
        raise LawError(f"{where}: no column {name}")
    if text == "" and empty:
        return math.nan
    try:
        value = float(text)
    except ValueError:
        raise LawError(f"{where}: {name} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise LawError(f"{where}: {name} = {text!r} is not finite")
    return value


def read(path):
    """Laws by (driver, layer, law); every coefficient of a law must be there."""
    path = Path(path)
    if not path.is_file():
        raise LawError(f"{path}: missing (run make charts)")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if tuple(reader.fieldnames or ()) != COLUMNS:
        raise LawError(f"{path}: columns are not {', '.join(COLUMNS)}")
    found = {}
    for number, row in enumerate(reader, start=2):
        where = f"{path}: row {number - 1}"
        if row["law"] not in LAWS:
            raise LawError(f"{where}: unknown law {row['law']!r}")
        if row["claimed"] not in ("yes", "no"):
            raise LawError(f"{where}: claimed = {row['claimed']!r} is neither yes nor no")
        law = row["law"]
        coefficients = {name: _float(row, COEFFICIENT_COLUMNS[name], where) for name in PARAMETERS[law]}
        window = (_float(row, "window_from_um", where), _float(row, "window_to_um", where))
        if not 0 < window[0] < window[1]:
            raise LawError(f"{where}: the window {window[0]:g} um to {window[1]:g} um is not a rising pair")
        extra = {}
        if law in DELAY:
            extra = {"rd_ohm": _float(row, "rd_ohm", where), "r_ohm_per_um": _float(row, "r_ohm_per_um", where)}
        key = (row["driver"], row["layer"], law)
        if key in found:
            raise LawError(f"{where}: {'/'.join(key)} stands twice")
        if row["error_unit"] != UNITS[law]:
            raise LawError(f"{where}: error_unit {row['error_unit']!r}, wanted {UNITS[law]} for {law}")
        found[key] = Law(row["driver"], row["layer"], law, row["claimed"] == "yes", window, coefficients,
                         worst_fit=_float(row, "worst_fit_of_bound", where),
                         fit_error=_float(row, "worst_fit_error", where),
                         worst_heldout=_float(row, "worst_heldout_of_bound", where, empty=True),
                         heldout_error=_float(row, "worst_heldout_error", where, empty=True), **extra)
    return found
