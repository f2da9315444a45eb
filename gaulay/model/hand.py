import math
from dataclasses import dataclass


@dataclass(frozen=True)
class Pump:
    stages: int
    cfly: float
    parasitic: float = 0.0
    frequency: float = 100e6
    vteg: float = 0.2
    source_resistance: float = 50.0

    @property
    def swing(self):
        """Clock swing, twice the TEG voltage for tank-fed and fixed clocks alike."""
        return 2 * self.vteg

    @property
    def alpha(self):
        return self.cfly / (self.cfly + self.parasitic)


@dataclass(frozen=True)
class SwitchLoss:
    """Voltage lost in the switches of one stage, linear in the load current and in the
    source-to-substrate voltage of the stage's native charge switches."""

    resistance: float = 0.0
    resistance_slope: float = 0.0
    offset: float = 0.0
    offset_slope: float = 0.0

    def resistance_at(self, vsb):
        return self.resistance + self.resistance_slope * vsb

    def __call__(self, current, vsb):
        return current * self.resistance_at(vsb) + self.offset + self.offset_slope * vsb


NO_LOSS = SwitchLoss()


def ideal_gain(pump, iout):
    """A stage's gain with ideal switches: the coupled swing less what each branch gives up to the load.

    Each of the two branches moves Iout / 2f a period, so the stage loses Iout / (2 f (C + Cp)).
    """
    return pump.alpha * pump.swing - iout / (2 * pump.frequency * (pump.cfly + pump.parasitic))


def input_voltage(pump, iin):
    return pump.vteg - pump.source_resistance * iin


def stage_voltages(pump, iout, loss=NO_LOSS, leakage=0.0):
    """Node voltages from the pump input to the last stage, each stage losing its own switch loss."""
    voltage = input_voltage(pump, iout + leakage)
    voltages = [voltage]
    for _ in range(pump.stages):
        voltage += ideal_gain(pump, iout) - loss(iout, voltage)
        voltages.append(voltage)
    return voltages


def output(pump, iout, loss=NO_LOSS, leakage=0.0):
    return stage_voltages(pump, iout, loss, leakage)[-1]


def clock_power(pump, iout, switch_power=0.0):
    """Average v i of the two clock sources: each stage lifts Iout through alpha times the swing."""
    return pump.stages * pump.alpha * pump.swing * iout + switch_power


def tank_loss(pump, bottom_plate, quality):
    """The loss a real tank would add to drive the bottom-plate capacitance, kept outside the comparison."""
    return 2 * math.pi * pump.frequency * bottom_plate * pump.swing ** 2 / (8 * quality)


def efficiency(pump, vout, iout, iin, pclk):
    return 100 * vout * iout / (pump.vteg * iin + pclk)


def fit_loss(points):
    """Least-squares SwitchLoss from (current, vsb, loss) points, at least four of them.

    The fit is refused where its switch resistance is zero or negative anywhere over the
    span of vsb that the points cover.
    """
    import numpy
    if len(points) < 4:
        raise ValueError("a switch-loss fit needs at least four points")
    rows = numpy.array([[current, current * vsb, 1.0, vsb] for current, vsb, _ in points])
    losses = numpy.array([loss for _, _, loss in points])
    if not (numpy.isfinite(rows).all() and numpy.isfinite(losses).all()):
        raise ValueError("a switch-loss point is not a finite number")
    solution, _, rank, _ = numpy.linalg.lstsq(rows, losses, rcond=None)
    if rank < 4:
        raise ValueError("the switch-loss points do not span current and vsb")
    loss = SwitchLoss(*(float(value) for value in solution))
    low, high = min(vsb for _, vsb, _ in points), max(vsb for _, vsb, _ in points)
    least, where = min((loss.resistance_at(vsb), vsb) for vsb in (low, high))
    if least <= 0:
        raise ValueError(f"the switch-loss fit gives a switch resistance of {loss.resistance:.4g} ohm plus "
                         f"{loss.resistance_slope:.4g} ohm/V times vsb, which is {least:.4g} ohm at vsb {where:.3f} V "
                         f"within the points' span of {low:.3f} to {high:.3f} V, and a switch resistance must be "
                         f"above zero")
    return loss


def measured_losses(pump, iout, voltages):
    """Per-stage switch loss from simulated node voltages: ideal gain minus the simulated gain."""
    ideal = ideal_gain(pump, iout)
    return [(iout, low, ideal - (high - low)) for low, high in zip(voltages, voltages[1:])]
