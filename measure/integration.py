"""S-parameter figures from the integration bench (integration.s2p written by ngspice wrs2p)."""

import os

import numpy as np

from measure.common import parser, report, run_dir
from measure.sparam import BAND, check_coverage, edwards_sinsky_mu, load

SPAN = (0.5e9, 60e9)


def figures(network):
    frequency = network.f
    in_band = check_coverage(frequency, *BAND, "the band")
    in_span = check_coverage(frequency, *SPAN, "the stability span")
    s_db = network.s_db
    mu = edwards_sinsky_mu(network.s[in_span])

    return {
        "s21_min_db": s_db[in_band, 1, 0].min(),
        "s11_max_db": s_db[in_band, 0, 0].max(),
        "mu_min": mu.min(),
        "mu_min_ghz": frequency[in_span][np.argmin(mu)] / 1e9,
    }


def measure(folder):
    return figures(load(os.path.join(folder, "integration.s2p")))


def main():
    options = parser("S-parameter figures from integration.s2p").parse_args()
    report(lambda: measure(run_dir(options)))


if __name__ == "__main__":
    main()
