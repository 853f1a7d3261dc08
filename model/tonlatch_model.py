"""tonlatch behavioural model

Read access is the sum of the stage delays, each an alpha-power law in the supply V,
for the slower of the two read-line directions:

    t_read(V) = t_line(V) + t_dec(V) + max(t_rise(V) + t_rx,rise(V),
                                           t_fall(V) + t_rx,fall(V))
    t_i(V)    = k_i * V / (V - Vt_i) ** alpha_i

(address line, decoder to the read wordline, read line to the receiver's trip rising
or falling, receiver to OUT). k_i, Vt_i and alpha_i are fitted to nominal block runs
at the corner; Vt_i is an effective threshold of the whole stage.

Each failure is found at its boundary in the space of normalised threshold shifts
u, one coordinate a device, u_n = dVt_n / sigma_Vt,n with the kit's mismatch

    sigma_Vt,n = A_Vt / sqrt(W_n L_n)          (W, L in um)

save for the standard nMOS, whose mismatch the kit scales by its length, width and
area factors:

    sigma_Vt,n = A_Vt / sqrt(W_n L_n) (0.064 / L_n + 0.992) (0.245 / W_n + 0.965)
                                      (0.056 / (W_n L_n) + 0.999)

A figure's excess e(u) is zero on the failure boundary and positive past it:

    write:  e(u) = t_s(u) - t_pulse     (t_s: F settled; a cell that never flips fails)
    read:   e(u) = -(read-line high - trip)

The worst-case distance beta is the shortest |u| with e(u) >= 0. Its search starts on
the sensitivity direction d = grad e / |grad e|, taken by one nominal run a device,
and bisects the distance t along d by simulation (e(t d) = 0). At the failure row's
own corner the direction is refined at the boundary point u_b (HL-RF step, the
gradient retaken there by simulation):

    u' = ((grad e(u_b) . u_b - e(u_b)) / |grad e(u_b)|^2) grad e(u_b)

and the search is repeated along u' until beta moves by less than 0.05 sigma (or,
after one update, lies 2 sigma past the 7 sigma floor). Then

    P = Q(beta),   Q(z) = erfc(z / sqrt(2)) / 2

with a beta a write direction (1 over 0, 0 over 1) and the two probabilities added.
Beyond 7 sigma the probability prints as the floor 1e-12, an upper bound.

The boundary probability is confirmed by mean-shifted importance sampling at the
boundary point u*: N samples x_i = u* + z_i, z_i standard normal in every coordinate,
each failure weighted by the ratio of the nominal and shifted densities:

    P_is = (1/N) sum_i I(x_i) w_i,   w_i = exp(-u* . x_i + |u*|^2 / 2)
    SE   = std(I w) / sqrt(N)

A figure that is no failure (hold margin) keeps the linear sigma of its sensitivities:

    sigma_y = sqrt(sum_n (S_n * sigma_Vt,n) ** 2),   S_n = dy / dVt_n
"""
import math

# Matching constants A_Vt of the threshold, V um: the kit's
# libs.tech/combined/continuous/models_global.spice, sw_mm_vth0_<device>
A_VT = {
    "sky130_fd_pr__nfet_01v8": 3.356e-3,
    "sky130_fd_pr__nfet_01v8_lvt": 5.456e-3,
    "sky130_fd_pr__pfet_01v8": 5.856e-3,
    "sky130_fd_pr__pfet_01v8_hvt": 5.500e-3,
}

# Length, width and area factors (a, b) of a / L + b, a / W + b and a / (W L) + b on
# the mismatch, as models_fet.spice writes them: only nfet_01v8 puts its mismatch
# inside swx_vth; the other kinds add it after the factors
FACTORS = {
    "sky130_fd_pr__nfet_01v8": ((0.008 * 8, 0.992), (0.035 * 7, 0.965), (0.001 * 56, 0.999)),
}

STAGES = ("line", "dec", "rise", "rx_rise", "fall", "rx_fall")


class ModelError(Exception):
    pass


def alpha_power(v, k, vt, alpha):
    """Delay law t = k V / (V - Vt)^alpha."""
    if v <= vt:
        raise ModelError("supply %.3f V at or below the fitted Vt %.3f V" % (v, vt))
    return k * v / (v - vt) ** alpha


def fit_alpha_power(supplies, delays):
    """k, Vt and alpha of t = k V / (V - Vt)^alpha, least squares on log t.

    For a given Vt the law is linear in (log k, alpha):
        log(t / V) = log k - alpha log(V - Vt)
    so Vt is searched on a grid and refined, each step a linear fit.
    """
    if len(supplies) != len(delays) or len(supplies) < 3:
        raise ModelError("a delay fit needs three or more supplies, one delay each")
    if any(t <= 0 or not math.isfinite(t) for t in delays):
        raise ModelError("a delay to fit is not a positive number: %r" % (delays,))

    def linear(vt):
        xs = [math.log(v - vt) for v in supplies]
        ys = [math.log(t / v) for v, t in zip(supplies, delays)]
        n = len(xs)
        mx, my = sum(xs) / n, sum(ys) / n
        sxx = sum((x - mx) ** 2 for x in xs)
        slope = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx
        error = sum((my + slope * (x - mx) - y) ** 2 for x, y in zip(xs, ys))
        return error, math.exp(my - slope * mx), -slope

    # Search Vt, then refine around the best point
    top = min(supplies) - 0.05
    grid = [top * i / 200 for i in range(201)]
    best = min(grid, key=lambda vt: linear(vt)[0])
    step = top / 200
    for _ in range(40):
        step /= 2
        best = min((max(0.0, best - step), best, min(top, best + step)),
                   key=lambda vt: linear(vt)[0])
    _, k, alpha = linear(best)
    return k, best, alpha


def read_access(v, stages):
    """Model read access at supply v: the stage laws summed, slower direction."""
    missing = [s for s in STAGES if s not in stages]
    if missing:
        raise ModelError("no fit for stage %s" % ", ".join(missing))
    t = {s: alpha_power(v, *stages[s]) for s in STAGES}
    return t["line"] + t["dec"] + max(t["rise"] + t["rx_rise"], t["fall"] + t["rx_fall"])


def sigma_vt(model, w, l):
    """Threshold mismatch sigma of one device, V; w and l in um."""
    if model not in A_VT:
        raise ModelError("no matching constant for %s" % model)
    if not (w > 0 and l > 0):
        raise ModelError("%s: no sigma at W %r, L %r um" % (model, w, l))
    sigma = A_VT[model] / math.sqrt(w * l)
    if model in FACTORS:
        length, width, area = FACTORS[model]
        sigma *= ((length[0] / l + length[1]) * (width[0] / w + width[1])
                  * (area[0] / (w * l) + area[1]))
    return sigma


def sigma_from_sensitivities(sensitivities):
    """sigma_y from (S_n, sigma_Vt,n) pairs; fails where it comes out 0."""
    sigma = math.sqrt(sum((s * sv) ** 2 for s, sv in sensitivities))
    if not sigma > 0:
        raise ModelError("a fitted sigma is 0: no device moves the figure")
    return sigma


def tail(z):
    """Q(z), the Gaussian upper tail."""
    return 0.5 * math.erfc(z / math.sqrt(2))


FLOOR = 1e-12
FLOOR_SIGMA = 7.0


def failure_from_beta(beta):
    """Q(beta) of one boundary, and whether it is the floor (beyond 7 sigma)."""
    if beta > FLOOR_SIGMA:
        return FLOOR, True
    return tail(beta), False


def norm(vector):
    return math.sqrt(sum(v * v for v in vector))


def unit(vector):
    """vector / |vector|; fails on a zero vector."""
    length = norm(vector)
    if not length > 0:
        raise ModelError("a sensitivity direction is zero: no device moves the figure")
    return [v / length for v in vector]


class Search:
    """The distance along a direction where the excess e(t) reaches zero.

    excess(t) is a simulation at t times the direction; it returns a number, or
    math.inf for a run that failed without a figure (a write that never flipped).
    The bracket [passed, failed] shrinks by secant steps where both ends have a
    figure, by halving where one has none, until it is under tolerance.
    """

    def __init__(self, excess, tolerance, cap):
        self.excess = excess
        self.tolerance = tolerance
        self.cap = cap
        self.runs = []

    def at(self, t):
        e = self.excess(t)
        if e != e:
            raise ModelError("a run at %.3f sigma gave no figure" % t)
        self.runs.append((t, e))
        return e

    def find(self, guess, nominal):
        """beta (the last passing distance), its excess, and the failing distance;
        beta = cap with failed None where nothing fails up to the cap. nominal is
        e(0), from the sensitivity runs."""
        if nominal >= 0:
            return self.find_below(nominal)
        passed, e_pass = 0.0, nominal
        t = min(max(guess, self.tolerance), self.cap)
        e = self.at(t)
        while e < 0:
            passed, e_pass = t, e
            if t >= self.cap:
                return self.cap, e, None
            slope = (e - nominal) / t
            predicted = t - e / slope if slope > 0 else 2 * t
            t = min(self.cap, max(t + 0.25, 1.1 * predicted))
            e = self.at(t)
        return self.narrow(passed, e_pass, t, e)

    def find_below(self, nominal):
        """The nominal point fails: beta is negative, found along -direction."""
        failed, e_fail = 0.0, nominal
        t = -0.5
        e = self.at(t)
        while e >= 0:
            failed, e_fail = t, e
            if t <= -self.cap:
                return -self.cap, e, failed
            t = max(-self.cap, 2 * t)
            e = self.at(t)
        return self.narrow(t, e, failed, e_fail)

    def narrow(self, passed, e_pass, failed, e_fail):
        """Shrink [passed, failed]: a secant step where the failing end has a figure,
        a halving where it has none or where the last two steps fell on one side."""
        sides = []
        while failed - passed > self.tolerance:
            width = failed - passed
            if math.isfinite(e_fail) and sides[-2:] not in (["pass", "pass"], ["fail", "fail"]):
                t = passed + width * -e_pass / (e_fail - e_pass)
                t = min(max(t, passed + 0.05 * width), failed - 0.05 * width)
            else:
                t = passed + width / 2
            e = self.at(t)
            if e < 0:
                passed, e_pass = t, e
                sides.append("pass")
            else:
                failed, e_fail = t, e
                sides.append("fail")
        return passed, e_pass, failed


def design_point(point, gradient, excess):
    """HL-RF step: the next boundary estimate from e and its gradient at point."""
    length = norm(gradient)
    if not length > 0:
        raise ModelError("the gradient at the boundary is zero")
    scale = (sum(g * u for g, u in zip(gradient, point)) - excess) / length ** 2
    return [scale * g for g in gradient]


def shifted_weight(sample, shift):
    """Density ratio of the nominal and mean-shifted normal at sample."""
    return math.exp(-sum(x * u for x, u in zip(sample, shift)) + sum(u * u for u in shift) / 2)


def importance_estimate(outcomes):
    """Probability and its standard error from (failed, weight) pairs."""
    n = len(outcomes)
    if n < 2:
        raise ModelError("importance sampling needs two or more samples")
    values = [w if failed else 0.0 for failed, w in outcomes]
    mean = sum(values) / n
    variance = sum((v - mean) ** 2 for v in values) / (n - 1)
    return mean, math.sqrt(variance / n)


def worst_corner(errors):
    """Name and value of the largest absolute error in {corner: error}."""
    if not errors:
        raise ModelError("no corner to compare")
    name = max(sorted(errors), key=lambda c: abs(errors[c]))
    return name, errors[name]
