"""Coorbit access time and bit-failure model."""

import math

MIN_SAMPLES = 2


class ModelError(ValueError):
    """A model parameter that cannot be used."""


def bitline_delay_ns(c_rbl_ff, dv_mv, i_read_ua):
    """C_RBL x dV / I_read, in ns (fF x mV / uA is ps)."""
    if c_rbl_ff <= 0 or dv_mv <= 0 or i_read_ua <= 0:
        raise ModelError(f"bitline delay needs positive C, dV and I, got {c_rbl_ff} fF, {dv_mv} mV, {i_read_ua} uA")
    return c_rbl_ff * dv_mv / i_read_ua / 1000.0


def crossing_ns(times_ns, volts, level):
    """First time a waveform rises through a level."""
    for time0, time1, volts0, volts1 in zip(times_ns, times_ns[1:], volts, volts[1:]):
        if volts0 < level <= volts1:
            return time0 + (time1 - time0) * (level - volts0) / (volts1 - volts0)
    raise ModelError(f"the waveform never rises through {level:.3f} V")


def wordline_rise_ns(times_ns, rwl_volts, supply, wordline_volts, currents_ua):
    """Delay that the wordline's rise adds to the bitline's discharge, in ns.

    The cell's current follows the wordline as I(V_RWL) / I(VDD). Against a wordline that
    steps to the supply at its half-supply crossing t50, the discharge loses the integral of
    u(t - t50) - I(V_RWL(t)) / I(VDD).
    """
    if len(times_ns) != len(rwl_volts) or len(times_ns) < 3:
        raise ModelError(f"the wordline waveform holds {len(times_ns)} times and {len(rwl_volts)} levels")
    if any(later <= earlier for earlier, later in zip(times_ns, times_ns[1:])):
        raise ModelError("the wordline waveform's times do not rise")
    curve = sorted(zip(wordline_volts, currents_ua))
    if len(curve) < 3 or curve[0][0] > 0.0 or curve[-1][0] < supply:
        raise ModelError("the cell current against the wordline does not span 0 V to the supply")
    full = interpolate(curve, supply)
    if full <= 0:
        raise ModelError(f"the cell current with the wordline at the supply is {full} uA")

    half = crossing_ns(times_ns, rwl_volts, supply / 2.0)
    ratios = [interpolate(curve, volts) / full for volts in rwl_volts]
    if ratios[-1] < 0.99:
        raise ModelError(f"the wordline has not settled: the cell carries {100 * ratios[-1]:.1f}% of its current at the end")

    # trapezoids, split at t50 where the step turns on
    lost = 0.0
    for time0, time1, ratio0, ratio1 in zip(times_ns, times_ns[1:], ratios, ratios[1:]):
        if time1 <= half:
            lost -= (ratio0 + ratio1) / 2.0 * (time1 - time0)
        elif time0 >= half:
            lost += (time1 - time0) - (ratio0 + ratio1) / 2.0 * (time1 - time0)
        else:
            middle = ratio0 + (ratio1 - ratio0) * (half - time0) / (time1 - time0)
            lost -= (ratio0 + middle) / 2.0 * (half - time0)
            lost += (time1 - half) - (middle + ratio1) / 2.0 * (time1 - half)
    return lost


def access_ns(row_ns, rise_ns, bitline_ns, out_ns):
    """t_acc = t_row + C_RBL x dV / I_read + t_out, with t_row = clock to RWL at half supply plus
    the wordline's rise term."""
    return row_ns + rise_ns + bitline_ns + out_ns


def error_pct(model_ns, transistor_ns):
    """Size of the model's error against the transistors, in percent."""
    if transistor_ns <= 0:
        raise ModelError(f"the transistor access must be positive, got {transistor_ns} ns")
    return 100.0 * abs(model_ns - transistor_ns) / transistor_ns


def log10_phi(x):
    """log10 of the standard normal CDF, also far in the lower tail."""
    if x > -30.0:
        return math.log10(0.5 * math.erfc(-x / math.sqrt(2.0)))

    # Mills ratio series, where erfc underflows
    series = 1.0 - 1.0 / x**2 + 3.0 / x**4 - 15.0 / x**6
    return (-x * x / 2.0 - math.log(-x * math.sqrt(2.0 * math.pi)) + math.log(series)) / math.log(10.0)


def phi(x):
    """Standard normal CDF; 0.0 where it underflows a double."""
    return 10.0 ** log10_phi(x)


def format_probability(log10_value):
    """A probability as text from its log10, also below the range of a double."""
    exponent = math.floor(log10_value)
    mantissa = 10.0 ** (log10_value - exponent)
    if mantissa >= 9.995:
        mantissa, exponent = 1.0, exponent + 1
    return f"{mantissa:.2f}e{exponent:+03d}"


def interpolate(points, volts):
    """Linear interpolation in sorted (volts, value) points, held flat beyond both ends."""
    if volts <= points[0][0]:
        return points[0][1]
    if volts >= points[-1][0]:
        return points[-1][1]
    for (volts0, value0), (volts1, value1) in zip(points, points[1:]):
        if volts0 <= volts <= volts1:
            return value0 + (value1 - value0) * (volts - volts0) / (volts1 - volts0)
    raise ModelError(f"no segment holds {volts} V")


class Margin:
    """Mismatch samples of one noise margin at one or more supplies, and its nominal curve.

    Between the sampled supplies the mean's offset from the nominal curve and
    the sigma are interpolated, and beyond them both are held at the nearest
    sampled supply's value.
    """

    def __init__(self, name, samples_mv, nominal_mv):
        self.name = name
        self.nominal = sorted((float(volts), float(mv)) for volts, mv in nominal_mv.items())
        if len(self.nominal) < 2:
            raise ModelError(f"{name}: the nominal curve needs two supplies at least")
        if not samples_mv:
            raise ModelError(f"{name}: no samples")

        # mean and sample sigma at each sampled supply
        self.samples = {}
        offsets, sigmas = [], []
        for supply, values in sorted(samples_mv.items()):
            supply = float(supply)
            values = [float(value) for value in values]
            if len(values) < MIN_SAMPLES:
                raise ModelError(f"{name}: {len(values)} samples at {supply:g} V, at least {MIN_SAMPLES} needed")
            if not all(math.isfinite(value) for value in values):
                raise ModelError(f"{name}: a sample at {supply:g} V is not finite")
            count = len(values)
            mean = sum(values) / count
            sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
            if sigma == 0.0:
                raise ModelError(f"{name}: sigma is 0 over {count} samples at {supply:g} V, "
                                 "so mismatch was not applied")
            self.samples[supply] = values
            offsets.append((supply, mean - self.nominal_at(supply)))
            sigmas.append((supply, sigma))
        self.offsets = offsets
        self.sigmas = sigmas

    def nominal_at(self, volts):
        points = self.nominal
        if not points[0][0] <= volts <= points[-1][0]:
            raise ModelError(f"{self.name}: {volts} V lies outside the nominal curve "
                             f"({points[0][0]} to {points[-1][0]} V)")
        return interpolate(points, volts)

    def mu(self, volts):
        """Mean margin at a supply, in mV."""
        return self.nominal_at(volts) + interpolate(self.offsets, volts)

    def sigma(self, volts):
        """Sigma of the margin at a supply, in mV."""
        return interpolate(self.sigmas, volts)

    def mean_at(self, supply):
        values = self.samples[supply]
        return sum(values) / len(values)

    def log10_failure(self, volts):
        """log10 of Phi(-mu / sigma), the chance that one cell has no margin."""
        return log10_phi(-self.mu(volts) / self.sigma(volts))

    def failure(self, volts):
        return 10.0 ** self.log10_failure(volts)


def log10_sum(values):
    """log10 of a sum of terms given by their log10."""
    top = max(values)
    return top + math.log10(sum(10.0 ** (value - top) for value in values))


def bit_failure_log10(margins, supplies):
    """log10 of the bit-failure probability, the sum of Phi(-mu / sigma) over the margins.

    supplies maps each margin's name to the supply at which it is judged
    (the active supply for the read and the write, the retention supply for
    the hold).
    """
    return log10_sum([margin.log10_failure(supplies[margin.name]) for margin in margins])


def dominant_margin(margins, supplies):
    """The margin with the largest failure probability."""
    return max(margins, key=lambda margin: margin.log10_failure(supplies[margin.name]))


def supply_for_failure(margin, target, low, high, steps=40):
    """Lowest supply in [low, high] whose failure probability stays at or below target.

    The failure probability must fall with supply. Returns None when even
    the high end fails the target.
    """
    goal = math.log10(target)
    if margin.log10_failure(high) > goal:
        return None
    if margin.log10_failure(low) <= goal:
        return low
    for _ in range(steps):
        middle = (low + high) / 2.0
        if margin.log10_failure(middle) > goal:
            low = middle
        else:
            high = middle
    return high
