"""Post script of the noise bench: integrated output noise with the array nmos noise put back at 4kT g_ds."""
import math
import sys

from meas.noise import integrate_rms
from meas.spicedata import DataError, need, operating_point_solved, read_figures, read_table, run_post

LOW_HZ, HIGH_HZ = 1e3, 100e3
AGREEMENT = 0.02


def corrected_power(figures):
    """Output noise power with each array nmos's kit noise replaced by its pmos partner's scaled by g_ds."""
    # the bench prints every array finger, and columns 0 and 1 are the ones enabled at k = 2
    printed = [name[len("gds_n_"):] for name in figures if name.startswith("gds_n_")]
    units = sorted(unit for unit in printed if unit[-2] in "01")
    if len(printed) != 96 or len(units) != 48:
        raise DataError(f"{len(printed)} array fingers printed, {len(units)} of them enabled, not 96 and 48")
    (total,) = need(figures, "onoise_total")
    power = total**2
    ratios = []
    for unit in units:
        gds_n, gds_p, out_n, out_p = need(figures, f"gds_n_{unit}", f"gds_p_{unit}", f"out_n_{unit}", f"out_p_{unit}")
        if gds_n <= 0 or gds_p <= 0 or out_p <= 0:
            raise DataError(f"{unit}: g_ds and the pmos noise must be positive")
        expected = out_p**2 * gds_n / gds_p
        ratios.append(out_n**2 / expected)
        power += expected - out_n**2
    return power, total, min(ratios), max(ratios)


def measure(folder):
    operating_point_solved(folder / "run.log")
    power, total, low, high = corrected_power(read_figures(folder / "run.log"))
    table = read_table(folder / "noise.txt")
    spectrum = integrate_rms(table["frequency"], table["onoise_spectrum"], LOW_HZ, HIGH_HZ)
    if abs(spectrum / total - 1) > AGREEMENT:
        raise DataError(f"the spectrum integrates to {spectrum:g} V, ngspice's own total is {total:g} V")
    yield ("note: out_uvrms is an estimate from .noise, with each enabled array nmos's channel noise set to 4kT g_ds "
           "through the transfer of its pmos partner")
    yield f"kit_uvrms = {spectrum * 1e6:.3f}"
    yield f"nmos_noise_ratio_min = {low:.4f}"
    yield f"nmos_noise_ratio_max = {high:.4f}"
    yield f"out_uvrms = {math.sqrt(power) * 1e6:.3f}"


def main():
    return run_post("noise", measure)


if __name__ == "__main__":
    sys.exit(main())
