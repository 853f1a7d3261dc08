"""tonlatch behavioural model

Read access is the sum of the stage delays, each an alpha-power law in the supply V,
for the slower of the two read-line directions:

    t_read(V) = t_line(V) + t_dec(V) + max(t_rise(V) + t_rx,rise(V),
                                           t_fall(V) + t_rx,fall(V))
    t_i(V)    = k_i * V / (V - Vt_i) ** alpha_i

(address line, decoder to the read wordline, read line to the receiver's trip rising
or falling, receiver to OUT). k_i, Vt_i and alpha_i are fitted to nominal block runs
at the corner; Vt_i is an effective threshold of the whole stage.

A figure y (the read-line margin, the write settle time) has its mean from a nominal
run and its sigma from the threshold mismatch of the devices n that move it:

    sigma_y = sqrt(sum_n (S_n * sigma_Vt,n) ** 2)
    S_n = dy / dVt_n                  (a nominal run with Vt_n stepped)
    sigma_Vt,n = A_Vt / sqrt(W_n * L_n)

with A_Vt the kit's matching constant of the device type. The failure probabilities
are Gaussian tails:

    P_read(V)  = Q(m(V) / sigma_m(V))                     m = read-line high - trip
    P_write(V) = Q((t_pulse - t_s(V)) / sigma_s(V))       t_s = write settle time
    Q(z) = erfc(z / sqrt(2)) / 2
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
    """Threshold mismatch sigma of one device, V."""
    if model not in A_VT:
        raise ModelError("no matching constant for %s" % model)
    return A_VT[model] / math.sqrt(w * l)


def sigma_from_sensitivities(sensitivities):
    """sigma_y from (S_n, sigma_Vt,n) pairs; fails where it comes out 0."""
    sigma = math.sqrt(sum((s * sv) ** 2 for s, sv in sensitivities))
    if not sigma > 0:
        raise ModelError("a fitted sigma is 0: no device moves the figure")
    return sigma


def tail(z):
    """Q(z), the Gaussian upper tail."""
    return 0.5 * math.erfc(z / math.sqrt(2))


def read_failure(margin, sigma):
    """Probability that the read line's high falls below the receiver's trip."""
    return tail(margin / sigma)


def write_failure(settle, sigma, pulse):
    """Probability that a cell has not settled by the end of a write pulse."""
    return tail((pulse - settle) / sigma)


def worst_corner(errors):
    """Name and value of the largest absolute error in {corner: error}."""
    if not errors:
        raise ModelError("no corner to compare")
    name = max(sorted(errors), key=lambda c: abs(errors[c]))
    return name, errors[name]
