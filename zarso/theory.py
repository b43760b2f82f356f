import functools
import sys

import sympy as sp

# SYMBOLS
theta, psi = sp.symbols("theta psi", real=True)
k1, k3 = sp.symbols("k1 k3", real=True)
a, A1 = sp.symbols("a A1", nonnegative=True)
C1, C2, R1, R2, w1, w2 = sp.symbols("C1 C2 R1 R2 omega1 omega2", positive=True)
slow_amplitude, slow_phase = sp.symbols("da_dt dphi_dt", real=True)
amplitude_squared = sp.Symbol("A1sq", real=True)
X, Y = sp.symbols("X Y", nonzero=True)

# TORUS HARMONICS

def fourier_terms(expression):
    """Coefficients of exp(i (n1 theta + n2 psi)) in a polynomial of sines and cosines, keyed by (n1, n2)."""
    exponentials = expression.subs({
        sp.sin(theta): (X - 1 / X) / (2 * sp.I), sp.cos(theta): (X + 1 / X) / 2,
        sp.sin(psi): (Y - 1 / Y) / (2 * sp.I), sp.cos(psi): (Y + 1 / Y) / 2,
    })
    terms = {}
    for term in sp.Add.make_args(sp.expand(exponentials)):
        rest, n1 = term.as_coeff_exponent(X)
        coefficient, n2 = rest.as_coeff_exponent(Y)
        if coefficient.has(X, Y, theta, psi):
            raise ValueError(f"term {term} is not a trigonometric polynomial")
        key = (int(n1), int(n2))
        terms[key] = terms.get(key, 0) + coefficient
    return {key: value for key, value in terms.items() if sp.simplify(value) != 0}


def torus_mean(expression):
    """Mean over theta and psi taken as independent angles."""
    return sp.simplify(fourier_terms(expression).get((0, 0), sp.Integer(0)))


def mixing_products():
    """Tones of each group of f(v) on the aggressor s = sin(theta) and the victim v2 = cos(psi), as (n1, n2) with n1 >= 0."""
    s, v2 = A1 * sp.sin(theta), a * sp.cos(psi)
    groups = {"v2": k1 * v2, "s": k1 * s, "v2^3": k3 * v2**3, "s v2^2": 3 * k3 * s * v2**2,
              "s^2 v2": 3 * k3 * s**2 * v2, "s^3": k3 * s**3}
    products = {}
    for name, group in groups.items():
        tones = set()
        for n1, n2 in fourier_terms(group):
            if (n1, n2) < (0, 0):
                n1, n2 = -n1, -n2
            tones.add((n1, n2))
        products[name] = tones
    return products


def resonant_products(f1, f2):
    """Products with an aggressor term that fall on the victim tone f2, which would break the torus mean."""
    return sorted({(name, tone) for name, tones in mixing_products().items() for tone in tones
                   if tone[0] != 0 and abs(tone[0] * f1 + tone[1] * f2) == f2})


# AVERAGING OF EQ. 6

def victim_forcing():
    """Right side F of C2 v2'' + v2/L2 = F, with v2 = a cos(psi), v2' = -a w2 sin(psi) and theta = w1 t."""
    victim = a * sp.cos(psi)
    victim_slope = -a * w2 * sp.sin(psi)
    v = victim + A1 * sp.sin(theta)
    v_slope = victim_slope + A1 * w1 * sp.cos(theta)
    return (k1 + 3 * k3 * v**2) * v_slope - victim_slope / R2


@functools.cache
def slow_equations():
    """Exact da/dt and dphi/dt for psi = w2 t + phi, before the mean, with C2 w2^2 = 1/L2."""
    # The constraint a' cos(psi) - a phi' sin(psi) = 0 keeps v2' = -a w2 sin(psi).
    # With it, C2 v2'' + v2/L2 = F reduces to -C2 w2 (a' sin(psi) + a phi' cos(psi)) = F.
    forcing = sp.Symbol("F", real=True)
    solution = sp.solve([
        slow_amplitude * sp.cos(psi) - a * slow_phase * sp.sin(psi),
        -C2 * w2 * (slow_amplitude * sp.sin(psi) + a * slow_phase * sp.cos(psi)) - forcing,
    ], [slow_amplitude, slow_phase], dict=True)[0]
    force = victim_forcing()
    return (sp.simplify(solution[slow_amplitude]).subs(forcing, force),
            sp.simplify(solution[slow_phase]).subs(forcing, force))


@functools.cache
def averaged_equations():
    """First-order averaged da/dt and dphi/dt of the victim."""
    amplitude, phase = slow_equations()
    return torus_mean(amplitude), torus_mean(phase)


def averaged_rate():
    return averaged_equations()[0]


def small_victim_rate():
    """Growth rate sigma of a victim small enough that its own cubic term is negligible."""
    return sp.simplify(sp.limit(averaged_rate() / a, a, 0))


def self_excitation_term():
    """Eq. 9's lambda, from sigma = -lambda / (2 C2)."""
    return sp.expand(-2 * C2 * small_victim_rate())


# AGGRESSOR LIMIT CYCLE

def aggressor_rate():
    """Averaged rate of the aggressor alone, tank 1 with no other tone, at amplitude a."""
    return averaged_rate().xreplace({A1: 0, R2: R1, C2: C1})


def limit_cycle_amplitude_squared():
    bracket = sp.simplify(aggressor_rate() / a).subs(a, sp.sqrt(amplitude_squared))
    return sp.solve(bracket, amplitude_squared)[0]


def limit_cycle_term():
    """(3/2) k3 A1^2 at the aggressor's limit cycle, the quantity eq. 10 prints."""
    return sp.expand(sp.Rational(3, 2) * k3 * limit_cycle_amplitude_squared())


def limit_cycle_slope():
    """d(da/dt)/da at the limit cycle, negative for a stable cycle."""
    slope = sp.diff(aggressor_rate(), a).subs(a, sp.sqrt(limit_cycle_amplitude_squared()))
    return sp.simplify(slope)


# STATE MARGINS

def state_margin_expressions():
    """Eq. 9's lambda with eq. 10 substituted, for state 1 and state 2, in k1, R1 at w1 and R2 at w2."""
    margin1 = sp.expand(self_excitation_term().subs(A1, sp.sqrt(limit_cycle_amplitude_squared())))
    margin2 = margin1.xreplace({R1: R2, R2: R1})
    return margin1, margin2


def printed_forms():
    """Eqs. 10 to 12 as printed, the latter two written as margins that are positive when the printed condition holds."""
    return {
        "eq10": 2 / R1 - 2 / k1,
        "eq11": 2 / R1 - 1 / R2 - k1,
        "eq12": 2 / R2 - 1 / R1 - k1,
    }


@functools.cache
def _margin_functions():
    margin1, margin2 = state_margin_expressions()
    return (sp.lambdify((k1, R1, R2), margin1, "numpy"), sp.lambdify((k1, R1, R2), margin2, "numpy"))


def numeric_margins(gain, tank1_resistance, tank2_resistance):
    """State 1 and state 2 margins in siemens, from k1 in siemens, R1 at w1 and R2 at w2 in ohms."""
    state1, state2 = _margin_functions()
    return state1(gain, tank1_resistance, tank2_resistance), state2(gain, tank1_resistance, tank2_resistance)


# REPORT

def main():
    amplitude, phase = averaged_equations()
    margin1, margin2 = state_margin_expressions()
    lines = [
        ("da/dt", sp.factor(amplitude)),
        ("dphi/dt", phase),
        ("sigma", small_victim_rate()),
        ("lambda (eq. 9)", self_excitation_term()),
        ("(3/2) k3 A1^2 at the limit cycle (eq. 10)", limit_cycle_term()),
        ("d(da/dt)/da at the limit cycle", limit_cycle_slope()),
        ("margin of state 1 (eq. 11)", margin1),
        ("margin of state 2 (eq. 12)", margin2),
    ]
    for name, expression in lines:
        print(f"{name} = {expression}")
    print()
    for name, tones in mixing_products().items():
        print(f"{name}: {sorted(tones)}")
    resonant = resonant_products(540, 660)
    print(f"products on 660 MHz with an aggressor term: {resonant if resonant else 'none'}")
    return 1 if resonant else 0


if __name__ == "__main__":
    sys.exit(main())
