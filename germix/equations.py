# Mixer equations
#
# Equations (1) to (5) are those of "Mixer Topology Selection for a
# Multi-Standard High Image-Reject Front-End", sections II and III.
import math

import numpy as np
import sympy as sp

from germix.spectrum import amplitude_dbm  # noqa: F401 (predict and the tests call it here)

BOLTZMANN = 1.380649e-23
T0 = 290.0

# Small-signal symbols
gm_n, R, R_s, gamma_n, gamma_p, g_mp, v_ov = sp.symbols("g_mn R R_s gamma_n gamma_p g_mp v_ov", positive=True)
g_ms, g_mbs, g_dss = sp.symbols("g_ms g_mbs g_dss", positive=True)
R_o = sp.Symbol("R_o", positive=True)
Y_o, Z_l = sp.symbols("Y_o Z_L")

# Gilbert cell, section II
GILBERT_NF_SSB = 2 + 4 * gamma_n / (gm_n * R_s) + sp.pi ** 2 / (2 * gm_n ** 2 * R * R_s)   # (1)
GILBERT_GAIN = 2 / sp.pi * gm_n * R                                                      # (2)
PAIR_IIP3_V = 4 * sp.sqrt(sp.Rational(2, 3)) * v_ov                                      # (3)

# Folded switching mixer as printed, section III
FOLDED_GAIN_PRINTED = 2 / sp.pi * gm_n * R / (1 + 1 / (R_o * (g_ms + g_mbs)))           # (4)
FOLDED_NF_SSB_PRINTED = (2 + 4 * gamma_n / (gm_n * R_s)
                         + sp.pi ** 2 * (1 + 1 / (R_o * (g_ms + g_mbs))) ** 2 / (2 * gm_n ** 2 * R * R_s)
                         + 4 * gamma_p * g_mp / (gm_n ** 2 * R_s)
                         + 2 * gamma_n * g_ms / (R_s * gm_n ** 2 * R_o ** 2 * (g_ms + g_mbs) ** 2))  # (5)

# Source admittance of a switch whose drain sees Z_L. The body effect is a
# second gate, so gmbs stays a term of its own.
SWITCH_ADMITTANCE = (g_ms + g_mbs + g_dss) / (1 + g_dss * Z_l)

# Current split at the folding node, where Y_o = gds1 + gds3 + j omega C_X.
# The switch that is on takes SWITCH_ADMITTANCE, the one that is off Y_off,
# and the steering is the difference of their shares.
Y_on, Y_off = sp.symbols("Y_on Y_off")
STEERING = (Y_on - Y_off) / (Y_on + Y_off + Y_o)

# IF output conductance of one switch pair. A drain voltage v_d on the on
# switch and -v_d on the other moves the common source by v_s, found from
# the node's current sum, and the drain current follows.
v_s, g_on, g_off, y_on, y_off, g_node = sp.symbols("v_s g_on g_off y_on y_off g_node")
_source = sp.solve(sp.Eq(-y_on * v_s + g_on - y_off * v_s - g_off - g_node * v_s, 0), v_s)[0]
OUTPUT_CONDUCTANCE = -y_on * _source + g_on


def _numeric(expression, *symbols):
    return sp.lambdify(symbols, expression, modules="numpy")


switch_admittance = _numeric(SWITCH_ADMITTANCE, g_ms, g_mbs, g_dss, Z_l)
steering = _numeric(STEERING, Y_on, Y_off, Y_o)
output_conductance = _numeric(OUTPUT_CONDUCTANCE, y_on, g_on, y_off, g_off, g_node)
gilbert_gain = _numeric(GILBERT_GAIN, gm_n, R)
gilbert_nf_ssb = _numeric(GILBERT_NF_SSB, gm_n, R, R_s, gamma_n)
pair_iip3_v = _numeric(PAIR_IIP3_V, v_ov)


# Double-sideband noise factor from the single-sideband forms
#
# The paper's noise factors count the source noise that reaches the IF from
# both the RF band and the image band, against a signal taken in one band
# only, which is where the leading 2 of (1) and (5) comes from. The DSB
# figure takes both bands as signal, F_DSB = N_out / ((G_rf + G_image) k T0 Rs),
# so with equal RF and image gains F_DSB = F_SSB / 2, or NF_DSB = NF_SSB - 3.01 dB.
def dsb_from_ssb(factor_ssb):
    return factor_ssb / 2


# Folded noise factor (5), with its split term taken from the loaded split
# in place of 1 + 1 / (Ro (gms + gmbs)), and Ro as the magnitude of 1 / Y_o
split_magnitude, r_o_magnitude = sp.symbols("s_abs r_o_abs", positive=True)
FOLDED_NF_SSB = FOLDED_NF_SSB_PRINTED.subs(
    {1 + 1 / (R_o * (g_ms + g_mbs)): 1 / split_magnitude}).subs(R_o, r_o_magnitude)
folded_nf_ssb = _numeric(FOLDED_NF_SSB, gm_n, R, R_s, gamma_n, gamma_p, g_mp, g_ms, g_mbs,
                         split_magnitude, r_o_magnitude)


# Folding node third order
#
# The RF current i from the pair divides between the switch that is on,
# whose current h(u) = y1 u + y2 u^2 + y3 u^3 rises as its source falls by u,
# and the conductance g_o at the node: i = h(u) + g_o u. Reverting that
# series gives the switch current as c1 i + c2 i^2 + c3 i^3.
y1, y2, y3, g_o, current = sp.symbols("y1 y2 y3 g_o i")
b1, b2, b3 = sp.symbols("b1 b2 b3")
_u = b1 * current + b2 * current ** 2 + b3 * current ** 3
_residual = sp.expand(y1 * _u + y2 * _u ** 2 + y3 * _u ** 3 + g_o * _u - current)
_solved = sp.solve([_residual.coeff(current, k) for k in (1, 2, 3)], [b1, b2, b3], dict=True)[0]
_out = sp.expand((y1 * _u + y2 * _u ** 2 + y3 * _u ** 3).subs(_solved))
FOLD_COEFFICIENTS = [sp.simplify(_out.coeff(current, k)) for k in (1, 2, 3)]
fold_coefficients = _numeric(sp.Matrix(FOLD_COEFFICIENTS), y1, y2, y3, g_o)


def differential_intercept(first, third):
    """Differential peak input amplitude at the third-order intercept of two matched halves.

    Each half takes +v/2 or -v/2 and gives first x + third x^3, so the
    difference is first v + third v^3 / 4, and A^2 = 16 first / (3 third).
    """
    if first == 0 or third == 0:
        raise ValueError("a third-order intercept needs non-zero first and third orders")
    return math.sqrt(16 * abs(first) / (3 * abs(third)))


def combine_intercepts(terms):
    """Intercept of third-order terms in one path, each given as (amplitude, compressive).

    Third-order coefficients add, so 1/A^2 is the sum of +1/A_k^2 for each
    compressive term and -1/A_k^2 for each expansive one.
    """
    total = sum((1.0 if compressive else -1.0) / amplitude ** 2 for amplitude, compressive in terms)
    if total == 0:
        raise ValueError("the third-order terms cancel exactly")
    return 1 / math.sqrt(abs(total)), total > 0


def folded_iip3(pair, switch, node_conductance, v_overdrive):
    """IIP3 of the folded path at a frozen LO phase, in volts of differential peak.

    pair holds the transconductor's drain current Taylor terms (g1, g2, g3)
    against its gate voltage, switch the on switch's (y1, y2, y3) against the
    fall of its source. The pair's own third order is taken from equation (3),
    the folding node's from the reverted split, and the node's second order
    acting on the pair's second order counts with the node.
    """
    g1, g2, _ = pair
    c1, c2, c3 = (complex(value).real for value in np.ravel(fold_coefficients(*switch, node_conductance)))
    first = c1 * g1
    fold_third = c3 * g1 ** 3 + 2 * c2 * g1 * g2
    pair_amplitude = float(pair_iip3_v(v_overdrive))
    terms = [(pair_amplitude, True)]
    fold, fold_compressive = math.inf, False
    if fold_third != 0:
        fold = differential_intercept(first, fold_third)
        fold_compressive = fold_third / first < 0
        terms.append((fold, fold_compressive))
    amplitude, compressive = combine_intercepts(terms)
    return {"amplitude": amplitude, "compressive": compressive, "fold_amplitude": fold,
            "pair_amplitude": pair_amplitude, "first": first, "split": c1}


def thermal_gamma(sid, gm, temperature_c):
    """Excess noise factor from the drain thermal noise density, sid = 4 k T gamma gm."""
    return sid / (4 * BOLTZMANN * (temperature_c + 273.15) * gm)
