"""Input-referred noise from counted comparator decisions: a Gaussian CDF fitted by maximum likelihood.

At input level v a decision is "high" with probability P(v) = Phi((v - mu) / sigma). Given the levels,
the count of high decisions and the count of decisions at each, fit() returns mu, sigma and their
standard errors from the inverse of the Fisher information at the fit.
"""

import math


def phi(z):
    return math.exp(-0.5 * z * z) / math.sqrt(2.0 * math.pi)


def cdf(z):
    return 0.5 * math.erfc(-z / math.sqrt(2.0))


def _check(levels, highs, totals):
    if not (len(levels) == len(highs) == len(totals)) or len(levels) < 2:
        raise ValueError("need levels, highs and totals of one length, at least two levels")
    for v, k, n in zip(levels, highs, totals):
        if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in (v, k, n)):
            raise ValueError("a level or a count is not a finite number")
        if n <= 0 or k < 0 or k > n or int(k) != k or int(n) != n:
            raise ValueError("counts must be whole, 0 <= high <= total, total > 0")
    if len(set(levels)) < 2:
        raise ValueError("need at least two distinct levels")
    if sum(highs) == 0 or sum(highs) == sum(totals):
        raise ValueError("every decision went one way: no transition to fit")
    n_all = float(sum(totals))
    v_mean = sum(v * n for v, n in zip(levels, totals)) / n_all
    p_mean = sum(highs) / n_all
    if sum((v - v_mean) * (k - n * p_mean) for v, k, n in zip(levels, highs, totals)) <= 0:
        raise ValueError("the share of high decisions does not rise with the level")
    mixed = [(v, k, n) for v, k, n in zip(levels, highs, totals) if 0 < k < n]
    lows = [v for v, k, n in zip(levels, highs, totals) if k < n]
    ups = [v for v, k, n in zip(levels, highs, totals) if k > 0]
    if not mixed and max(lows) < min(ups):
        raise ValueError("the counts separate cleanly: sigma is not bounded by the data")


def loglik(levels, highs, totals, mu, sigma):
    s = 0.0
    for v, k, n in zip(levels, highs, totals):
        p = min(max(cdf((v - mu) / sigma), 1e-300), 1.0 - 1e-16)
        s += k * math.log(p) + (n - k) * math.log(1.0 - p)
    return s


def information(levels, totals, mu, sigma):
    """Fisher information matrix of (mu, sigma)."""
    imm = ims = iss = 0.0
    for v, n in zip(levels, totals):
        z = (v - mu) / sigma
        p = min(max(cdf(z), 1e-300), 1.0 - 1e-16)
        w = n * phi(z) ** 2 / (p * (1.0 - p)) / sigma ** 2
        imm += w
        ims += w * z
        iss += w * z * z
    return imm, ims, iss


def fit(levels, highs, totals):
    """(mu, sigma, se_mu, se_sigma): maximum likelihood probit fit of the counts."""
    _check(levels, highs, totals)
    span = max(levels) - min(levels)
    mu = sum(levels) / len(levels)
    sigma = span / 2.0
    best = loglik(levels, highs, totals, mu, sigma)
    # a coarse grid first, so that Newton starts inside the basin
    for i in range(41):
        m = min(levels) + span * i / 40.0
        for j in range(40):
            s = span * 10 ** (-2.0 + 3.0 * j / 39.0)
            ll = loglik(levels, highs, totals, m, s)
            if ll > best:
                best, mu, sigma = ll, m, s
    # Fisher scoring
    for _ in range(200):
        gm = gs = 0.0
        for v, k, n in zip(levels, highs, totals):
            z = (v - mu) / sigma
            p = min(max(cdf(z), 1e-300), 1.0 - 1e-16)
            r = (k - n * p) * phi(z) / (p * (1.0 - p)) / sigma
            gm -= r          # dP/dmu = -phi / sigma
            gs -= r * z      # dP/dsigma = -z phi / sigma
        imm, ims, iss = information(levels, totals, mu, sigma)
        det = imm * iss - ims * ims
        if det <= 0:
            raise ValueError("singular information: the fit is not determined")
        dm = (iss * gm - ims * gs) / det
        ds = (imm * gs - ims * gm) / det
        step = 1.0
        while step > 1e-6:
            m2, s2 = mu + step * dm, sigma + step * ds
            if s2 > 0 and loglik(levels, highs, totals, m2, s2) >= best - 1e-12:
                break
            step /= 2.0
        else:
            break
        mu, sigma = m2, s2
        best = loglik(levels, highs, totals, mu, sigma)
        if abs(step * dm) < 1e-9 * span and abs(step * ds) < 1e-9 * span:
            break
    imm, ims, iss = information(levels, totals, mu, sigma)
    det = imm * iss - ims * ims
    if not det > 0:
        raise ValueError("singular information at the fit")
    return mu, sigma, math.sqrt(iss / det), math.sqrt(imm / det)
