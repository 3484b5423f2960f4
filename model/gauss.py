"""Normal distributions of the cell margins."""
import math

import numpy as np

LOG_SQRT_2PI = 0.5 * math.log(2.0 * math.pi)
SQRT2 = math.sqrt(2.0)
# Quadrature of the bivariate normal: Gauss-Legendre panels of this width on the outer variable.
# A panel of 0.02 resolves the inner step down to a correlation of 0.9999.
PANEL = 0.02
NODES, WEIGHTS = np.polynomial.legendre.leggauss(8)


def phi(x):
    return math.exp(-0.5 * x * x) / math.sqrt(2.0 * math.pi)


def cdf(x):
    return 0.5 * math.erfc(-x / SQRT2)


def log_cdf(x):
    """log Phi(x), finite far into the lower tail."""
    if x > -20.0:
        return math.log(0.5 * math.erfc(-x / SQRT2))
    # Mills ratio series: its first omitted term is below 1e-11 of the result here
    inverse = 1.0 / (x * x)
    series = 1.0 - inverse + 3.0 * inverse ** 2 - 15.0 * inverse ** 3 + 105.0 * inverse ** 4
    return -0.5 * x * x - math.log(-x) - LOG_SQRT_2PI + math.log(series)


_log_cdf_array = np.frompyfunc(log_cdf, 1, 1)


def _logsumexp(values):
    top = np.max(values)
    if top == -math.inf:
        return -math.inf
    return top + math.log(np.sum(np.exp(values - top)))


def log_cdf2(h, k, rho):
    """log P(X < h, Y < k) for standard normals X, Y with correlation rho."""
    if not -1.0 <= rho <= 1.0:
        raise ValueError(f"correlation {rho} outside [-1, 1]")
    h, k = min(h, k), max(h, k)
    if rho == 1.0:
        return log_cdf(h)
    if rho == -1.0:
        # X < h and X > -k
        if h <= -k:
            return -math.inf
        upper, lower = log_cdf(h), log_cdf(-k)
        return upper + math.log1p(-math.exp(lower - upper))

    # integrate phi(x) Phi((k - rho x) / r) over x < h, in log space
    r = math.sqrt(1.0 - rho * rho)
    low = min(h, 0.0) - 13.0
    panels = max(1, math.ceil((h - low) / PANEL))
    edges = np.linspace(low, h, panels + 1)
    half = 0.5 * np.diff(edges)
    x = ((edges[:-1] + half)[:, None] + half[:, None] * NODES[None, :]).ravel()
    log_weight = np.log((half[:, None] * WEIGHTS[None, :]).ravel())
    inner = _log_cdf_array((k - rho * x) / r).astype(float)
    return _logsumexp(log_weight - 0.5 * x * x - LOG_SQRT_2PI + inner)


def log_pfail(mu1, sigma1, mu2, sigma2, rho):
    """log P(min(L1, L2) < 0) for two correlated normal lobes."""
    if sigma1 <= 0 or sigma2 <= 0:
        raise ValueError(f"lobe sigmas must be positive, got {sigma1} and {sigma2}")

    # P(L1 < 0) + P(L2 < 0) - P(both < 0)
    a1, a2 = -mu1 / sigma1, -mu2 / sigma2
    one, two, both = log_cdf(a1), log_cdf(a2), log_cdf2(a1, a2, rho)
    top = max(one, two)
    if top == -math.inf:
        return -math.inf
    rest = math.exp(one - top) + math.exp(two - top) - math.exp(both - top)
    return top + math.log(max(rest, 1.0))


def minimum_moments(mu1, sigma1, mu2, sigma2, rho):
    """Mean and standard deviation of min(L1, L2) for correlated normal lobes (Clark, 1961)."""
    theta2 = sigma1 ** 2 + sigma2 ** 2 - 2.0 * rho * sigma1 * sigma2
    if theta2 <= 1e-24:
        # L1 - L2 is a constant: the minimum is one lobe throughout
        return (mu1, sigma1) if mu1 <= mu2 else (mu2, sigma2)
    theta = math.sqrt(theta2)
    alpha = (mu1 - mu2) / theta
    first = mu1 * cdf(-alpha) + mu2 * cdf(alpha) - theta * phi(alpha)
    second = ((mu1 ** 2 + sigma1 ** 2) * cdf(-alpha) + (mu2 ** 2 + sigma2 ** 2) * cdf(alpha)
              - (mu1 + mu2) * theta * phi(alpha))
    return first, math.sqrt(max(second - first ** 2, 0.0))
