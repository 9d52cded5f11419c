# Pixel invariants

import math
from dataclasses import dataclass
from types import SimpleNamespace

import numpy as np
import sympy as sp

BOLTZMANN = 1.380649e-23
ELEMENTARY_CHARGE = 1.602176634e-19

# declare the symbols
sym = SimpleNamespace(**{name: sp.Symbol(name, positive=True) for name in (
    "t_frame", "i_sens", "c_int", "v_th",
    "n", "u_t", "ratio", "bias_ratio", "temperature", "k_b", "q_e",
    "n_ideal", "t_res", "levels",
    "c_in", "c_out", "gm",
    "c_reset", "tau", "code_fullscale",
)})

# state each formula once
CODE = sym.t_frame * sym.i_sens / (sym.c_int * sym.v_th)
THERMAL_VOLTAGE = sym.k_b * sym.temperature / sym.q_e
THRESHOLD = sym.n * sym.u_t * sp.log(sym.ratio)
THRESHOLD_BIASED = sym.n * sym.u_t * sp.log(sym.ratio * sym.bias_ratio)
RESET_COUNT = sym.n_ideal / (1 + sym.t_res / sym.t_frame * sym.n_ideal)
RESET_ERROR = sym.n_ideal - RESET_COUNT
RESET_BOUND = sym.t_frame / (2 * sym.levels**2)
CTIA_TAU = (sym.c_in * sym.c_out + sym.c_in * sym.c_int + sym.c_out * sym.c_int) / (sym.gm * sym.c_int)

# solve the full-scale error of half an LSB exactly
RESET_LIMIT = sp.solve(sp.Eq(RESET_ERROR.subs(sym.n_ideal, sym.levels), sp.Rational(1, 2)), sym.t_res)[0]


# make the numpy forms

def _numeric(expression, *symbols):
    return sp.lambdify(symbols, expression, "numpy")


_code = _numeric(CODE, sym.t_frame, sym.i_sens, sym.c_int, sym.v_th)
_thermal_voltage = _numeric(THERMAL_VOLTAGE.subs({sym.k_b: BOLTZMANN, sym.q_e: ELEMENTARY_CHARGE}), sym.temperature)
_threshold = _numeric(THRESHOLD_BIASED, sym.n, sym.u_t, sym.ratio, sym.bias_ratio)
_reset_count = _numeric(RESET_COUNT, sym.n_ideal, sym.t_res, sym.t_frame)
_reset_error = _numeric(RESET_ERROR, sym.n_ideal, sym.t_res, sym.t_frame)
_reset_bound = _numeric(RESET_BOUND, sym.t_frame, sym.levels)
_reset_limit = _numeric(RESET_LIMIT, sym.t_frame, sym.levels)
_ctia_tau = _numeric(CTIA_TAU, sym.c_in, sym.c_out, sym.c_int, sym.gm)


# check the inputs

def _checked(name, value, zero_allowed=False):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} is missing or not finite: {value!r}")
    if zero_allowed and np.any(array < 0):
        raise ValueError(f"{name} must not be negative: {value!r}")
    if not zero_allowed and np.any(array <= 0):
        raise ValueError(f"{name} must be positive: {value!r}")
    return array


def _plain(array):
    return array.item() if np.ndim(array) == 0 else array


# ideal code

def unquantised_code(t_frame, i_sens, c_int, v_th):
    """Frame charge over the packet, before the floor.

    The packet is the charge that one pulse removes. In the dumped pixel that is
    Creset*Vth, so pass Creset as c_int there.
    """
    return _plain(_code(_checked("t_frame", t_frame), _checked("i_sens", i_sens, zero_allowed=True),
                        _checked("c_int", c_int), _checked("v_th", v_th)))


def ideal_code(t_frame, i_sens, c_int, v_th):
    count = np.floor(np.asarray(unquantised_code(t_frame, i_sens, c_int, v_th))).astype(int)
    return _plain(count)


# threshold in weak inversion

def thermal_voltage(temperature):
    return _plain(_thermal_voltage(_checked("temperature", temperature)))


def threshold_voltage(n, temperature, ratio, bias_ratio=1.0):
    """n*Ut*ln(r*k), with r = (W/L)1/(W/L)3 and k = I2/I1."""
    ratio = _checked("ratio", ratio)
    bias_ratio = _checked("bias_ratio", bias_ratio)
    if np.any(ratio * bias_ratio <= 1):
        raise ValueError(f"ratio*bias_ratio must exceed 1 for a positive threshold, not {ratio * bias_ratio!r}")
    return _plain(_threshold(_checked("n", n), thermal_voltage(temperature), ratio, bias_ratio))


# reset loss of the classic PDM

def reset_count(n_ideal, t_res, t_frame):
    return _plain(_reset_count(_checked("n_ideal", n_ideal, zero_allowed=True),
                               _checked("t_res", t_res, zero_allowed=True), _checked("t_frame", t_frame)))


def reset_error(n_ideal, t_res, t_frame):
    return _plain(_reset_error(_checked("n_ideal", n_ideal, zero_allowed=True),
                               _checked("t_res", t_res, zero_allowed=True), _checked("t_frame", t_frame)))


def reset_bound(t_frame, levels):
    """Largest Tres that keeps the full-scale error under half an LSB, for levels >> 1."""
    return _plain(_reset_bound(_checked("t_frame", t_frame), _checked("levels", levels)))


def reset_limit(t_frame, levels):
    """Tres at which the full-scale error is exactly half an LSB."""
    return _plain(_reset_limit(_checked("t_frame", t_frame), _checked("levels", levels)))


# CTIA settling

def ctia_tau(c_in, c_out, c_int, gm):
    return _plain(_ctia_tau(_checked("c_in", c_in), _checked("c_out", c_out, zero_allowed=True),
                            _checked("c_int", c_int), _checked("gm", gm)))


# model the count for the mismatch fold
# Each contributor enters as a deviation from nominal. The M1 against M3 offset
# moves only the first trip point, so it shifts the count by a fixed fraction of
# one packet instead of scaling it.
deviation = SimpleNamespace(**{name: sp.Symbol("d_" + name, real=True) for name in (
    "m1_m2", "bias_ratio", "switch", "creset", "m1_m3", "tres")})
_packet_voltage = (sym.n * sym.u_t * sp.log(sym.ratio * sym.bias_ratio * (1 + deviation.bias_ratio))
                   + deviation.m1_m2 + deviation.switch)
_settled = 1 - sp.exp(-sym.t_res * (1 + deviation.tres) / sym.tau)
COUNT_MODEL = (sym.t_frame * sym.i_sens / (sym.c_reset * (1 + deviation.creset) * _packet_voltage * _settled)
               - deviation.m1_m3 / _packet_voltage)

# derive the sensitivities at the full-scale count
_nominal = {name: 0 for name in vars(deviation).values()}
_at_fullscale = {
    sym.i_sens: sym.code_fullscale * sym.c_reset * sym.v_th * (1 - sp.exp(-sym.t_res / sym.tau)) / sym.t_frame,
    sym.ratio: sp.exp(sym.v_th / (sym.n * sym.u_t)) / sym.bias_ratio,
}
SENSITIVITIES = {
    name: sp.simplify(-sp.diff(sp.log(COUNT_MODEL), symbol).subs(_nominal).subs(_at_fullscale))
    for name, symbol in vars(deviation).items()
}
_SENSITIVITY_ARGUMENTS = (sym.v_th, sym.n, sym.u_t, sym.code_fullscale, sym.t_res, sym.tau)
_sensitivity = {name: _numeric(expression, *_SENSITIVITY_ARGUMENTS) for name, expression in SENSITIVITIES.items()}

CONTRIBUTORS = {
    "m1_m2": "threshold of M1 against M2 (V)",
    "bias_ratio": "I2/I1 bias mirrors (relative)",
    "switch": "charge injection of SD against SP (V)",
    "creset": "Creset absolute (relative)",
    "m1_m3": "threshold of M1 against M3 (V)",
    "tres": "dump length Tres (relative)",
}


@dataclass(frozen=True)
class Fold:
    total: float
    terms: dict
    shares: dict

    @property
    def dominant(self):
        return max(self.terms, key=self.terms.get)

    def split(self):
        return "\n".join(f"{name:12s} {100 * term:6.3f} %  ({100 * self.shares[name]:4.1f} % of the variance)"
                         for name, term in self.terms.items()) + f"\n{'total':12s} {100 * self.total:6.3f} %"


def fold(terms):
    """Relative sigmas of the count, one for each contributor, summed in quadrature."""
    if not terms:
        raise ValueError("no terms to fold")
    checked = {name: float(_checked(name, value, zero_allowed=True)) for name, value in terms.items()}
    total = math.sqrt(sum(term**2 for term in checked.values()))
    shares = {name: (term / total) ** 2 if total > 0 else 0.0 for name, term in checked.items()}
    return Fold(total, checked, shares)


def sensitivities(v_th, n, temperature, code_fullscale, t_res, tau):
    arguments = (_checked("v_th", v_th), _checked("n", n), thermal_voltage(temperature),
                 _checked("code_fullscale", code_fullscale), _checked("t_res", t_res), _checked("tau", tau))
    return {name: float(function(*arguments)) for name, function in _sensitivity.items()}


def fold_mismatch(sigmas, v_th, n, temperature, code_fullscale, t_res, tau):
    """Fold the contributors' sigmas (units in CONTRIBUTORS) into one relative sigma of the count."""
    missing = sorted(set(CONTRIBUTORS) - set(sigmas))
    unknown = sorted(set(sigmas) - set(CONTRIBUTORS))
    if missing or unknown:
        raise ValueError(f"sigmas must name exactly {list(CONTRIBUTORS)}: missing {missing}, unknown {unknown}")
    weights = sensitivities(v_th, n, temperature, code_fullscale, t_res, tau)
    return fold({name: weights[name] * float(_checked(name, sigmas[name], zero_allowed=True))
                 for name in CONTRIBUTORS})
