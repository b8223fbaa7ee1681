import math

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
EPSILON_OX = 3.9 * 8.8541878128e-12

# Gate oxide of the 01v8 devices, toxe of nshort_model and pshort_model in the kit's continuous models
TOX_NFET = 4.148e-9
TOX_PFET = 4.23e-9
COX_NFET = EPSILON_OX / TOX_NFET  # F/m2, 8.32 fF/um2
COX_PFET = EPSILON_OX / TOX_PFET  # F/m2, 8.16 fF/um2

LOW_BRACKET = 1e-8
HIGH_BRACKET = 1e4
ITERATIONS = 200
LOG_TOLERANCE = 1e-12


class BracketError(ValueError):
    pass


class ConvergenceError(RuntimeError):
    pass


def thermal_voltage(celsius=27.0):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


# ACM INTERPOLATION FUNCTION
# Sharma, A Design Methodology for Low Power CMOS Current Source, section 2.1

def _root_minus_one(i):
    # sqrt(1 + i) - 1 written so that it keeps its precision at i near 1e-9
    return i / (math.sqrt(1.0 + i) + 1.0)


def acm_f(i):
    if i <= 0.0:
        raise ValueError(f"inversion level must be positive, got {i}")
    s = _root_minus_one(i)
    return s - 1.0 + math.log(s)


def acm_df(i):
    return 0.5 / _root_minus_one(i)


def gm_over_id(i, slope, vt):
    """Saturated gm/ID in 1/V at forward inversion level i."""
    return 2.0 / (slope * vt * (1.0 + math.sqrt(1.0 + i)))


def vds_sat(i, vt):
    return vt * (math.sqrt(1.0 + i) + 3.6)


# CORE PRODUCTS

def core_products(s2_over_s1, k2, s2_over_s3, k1):
    """K = k2 S2/S1 and M = k1 S2/S3."""
    return k2 * s2_over_s1, k1 * s2_over_s3


# CORE EQUATION

def core_g(if2, K, M, D, shift=0.0):
    """G(if2) of the core. shift adds (dVth34 - dVth12)/(n VT) for mismatch studies."""
    return acm_f(M * D * if2) - acm_f(M * if2) + acm_f(if2) - acm_f(K * if2) + shift


def core_dg(if2, K, M, D):
    return (M * D * acm_df(M * D * if2) - M * acm_df(M * if2)
            + acm_df(if2) - K * acm_df(K * if2))


def check_point(K, M, D):
    for name, value in (("K", K), ("M", M), ("D", D)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise BracketError(f"{name} = {value!r} is not a positive number")
    if D <= 1.0:
        raise BracketError(f"D = {D:g} must exceed 1")


def brackets(K, M, D, low=LOW_BRACKET, high=HIGH_BRACKET, shift=0.0):
    check_point(K, M, D)
    return core_g(low, K, M, D, shift) < 0.0 < core_g(high, K, M, D, shift)


def solve_if2(K, M, D, low=LOW_BRACKET, high=HIGH_BRACKET, iterations=ITERATIONS,
              tolerance=LOG_TOLERANCE, shift=0.0):
    """Root of G by bisection on ln(if2)."""
    check_point(K, M, D)
    g_low = core_g(low, K, M, D, shift)
    g_high = core_g(high, K, M, D, shift)
    if not g_low < 0.0 < g_high:
        # G tends to ln(D/K) at low current, so D >= K never brackets
        raise BracketError(
            f"no root of G for K = {K:g}, M = {M:g}, D = {D:g}: "
            f"G({low:g}) = {g_low:+.4g}, G({high:g}) = {g_high:+.4g}")

    a, b = math.log(low), math.log(high)
    for _ in range(iterations):
        middle = 0.5 * (a + b)
        if core_g(math.exp(middle), K, M, D, shift) < 0.0:
            a = middle
        else:
            b = middle
        if b - a < tolerance:
            return math.exp(0.5 * (a + b))
    raise ConvergenceError(
        f"bisection for K = {K:g}, M = {M:g}, D = {D:g} did not converge in "
        f"{iterations} iterations (ln bracket still {b - a:.3g} wide)")


# SENSITIVITIES

def sensitivities(K, M, D, k1, slope, vt, if2=None):
    """Relative sensitivities of if2, signed, in %/%.

    Sharma, A Design Methodology for Low Power CMOS Current Source, section 4.2.

    They equal those of I_REF = I_SQ S2 if2 while S2 and I_SQ are held.
    The threshold terms are in %/mV.
    """
    if if2 is None:
        if2 = solve_if2(K, M, D)
    p = if2 * core_dg(if2, K, M, D)
    s_k = K * if2 * acm_df(K * if2) / p
    s_m = -(M * D * if2 * acm_df(M * D * if2) - M * if2 * acm_df(M * if2)) / p
    s_d = -M * D * if2 * acm_df(M * D * if2) / p
    s_r = s_d * (D - 1.0) / D
    s_k1 = s_m - s_r / (1.0 + k1)
    s_vth = 100.0 / (slope * vt * 1e3 * p)
    return {
        "K": s_k,
        "M": s_m,
        "D": s_d,
        "R": s_r,
        "k1": s_k1,
        "k2": s_k,
        "dvth12_pct_per_mv": s_vth,
        "dvth34_pct_per_mv": -s_vth,
    }


def worst_sensitivity(sens):
    """max(|S_K|, |S_R|), the figure minimised over D in section 4.4 of the same thesis."""
    return max(abs(sens["K"]), abs(sens["R"]))


# AREA FIGURE OF MERIT
# Sharma, A Design Methodology for Low Power CMOS Current Source, section 4.3

def figure_of_merit_units(K, M, D, k1, k2):
    """N_u, the NMOS units of a design whose M1 is one unit, not rounded."""
    m2 = K / k2
    m3 = k2 / k1 * M / K
    m4 = k2 / (k1 + 1.0) * (D - 1.0) * M / K
    return 1.0 + m2 + m3 + m4


def area_figure_of_merit(K, M, D, k1, k2, if2):
    """N_u times if1, which is L_u at fixed W_u, I_SQ and I_D1."""
    return figure_of_merit_units(K, M, D, k1, k2) * K * if2
