import argparse
import math
import os
import sys
from dataclasses import dataclass

import numpy

from gaulay.checks import CheckError
from gaulay.checks.stress import read_raw

FREQUENCY = 100e6
PERIODS = 10
NETS = ("v1", "v2", "v3", "v4", "v5", "vout")
INSTANCE = "xdut"
# the file that the load bench writes into its run folder on every run
RAW = "balance.raw"
MOST_STAGES = 5
# Ripple at the clock frequency over ripple at twice it. In make balance at tt and 5 stages
# the clean schematic's worst node read 0.0019, at v2, and with the mnb switch of stage 5
# made nfet_01v8 the worst read 1.82, at vout.
LIMIT = 0.1
# How far short of its periods a run may be, as a fraction of one period, before it counts
# as too short. This absorbs the rounding of the raw file's times.
SHORTFALL = 1e-6
# A node that ripples less than this at 2f is held, not pumped, and its ratio would be
# rounding. The clean pump's least, at vout, is a thousand times more.
FLOOR_VOLTS = 1e-6


def component(time, values, frequency):
    """Amplitude of the Fourier component at frequency over the whole span of time.

    The span must hold whole periods. The waveform is taken as straight between its
    points, and each step's product with the complex exponential is integrated exactly,
    so that a step of any length adds no error and a constant leaks nothing.
    """
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    span = time[-1] - time[0]
    omega = 2 * math.pi * frequency
    phase = numpy.exp(-1j * omega * (time - time[0]))
    slope = numpy.diff(values) / numpy.diff(time)
    ends = (values[-1] * phase[-1] - values[0] * phase[0]) / (-1j * omega)
    steps = numpy.sum(slope * numpy.diff(phase)) / omega ** 2
    return float(2 * abs(ends + steps) / span)


def window(time, values, frequency, periods):
    """The last whole periods of a waveform, starting on a point placed by linear interpolation."""
    period = 1 / frequency
    end = time[-1]
    start = end - periods * period
    if start < time[0] - SHORTFALL * period:
        raise CheckError(f"the run holds {(end - time[0]) / period:.4g} periods of {frequency:.6g} Hz, "
                         f"fewer than {periods}")
    start = max(start, time[0])
    keep = time > start
    return (numpy.concatenate(([start], time[keep])),
            numpy.concatenate(([numpy.interp(start, time, values)], values[keep])))


def node_of(waveforms, net, instance=INSTANCE):
    """The raw file's node of a bench net, or of the net inside the bench's instance of the pump."""
    found = [node for node in (net, f"{instance}.{net}") if node in waveforms.nodes]
    if not found:
        raise CheckError(f"the raw file has no voltage of {net} or {instance}.{net}")
    if len(found) > 1:
        raise CheckError(f"the raw file holds both {found[0]} and {found[1]}")
    return found[0]


@dataclass(frozen=True)
class NodeBalance:
    net: str
    node: str
    fundamental: float
    second: float

    @property
    def ratio(self):
        return self.fundamental / self.second

    @property
    def passed(self):
        return self.ratio <= LIMIT


@dataclass(frozen=True)
class Report:
    nodes: tuple

    @property
    def worst(self):
        return max(self.nodes, key=lambda node: node.ratio)

    @property
    def passed(self):
        return all(node.passed for node in self.nodes)

    def violations(self):
        return [f"{node.net} ({node.node}) ripples {node.fundamental * 1e3:.4g} mV at f against "
                f"{node.second * 1e3:.4g} mV at 2f, ratio {node.ratio:.4g}, limit {LIMIT:g}"
                for node in self.nodes if not node.passed]

    def lines(self):
        found = [f"balance_{node.net} = {node.ratio:.6g}" for node in self.nodes]
        worst = self.worst
        found += [f"balance_worst = {worst.ratio:.6g}", f"balance_worst_node = {worst.net}",
                  f"balance_check = {'pass' if self.passed else 'fail'}"]
        return found

    def figures(self):
        """The worst ratio as balance, then each net's, all as numbers for the sign-off."""
        return [f"balance = {self.worst.ratio:.6g}"] + [f"balance_{node.net} = {node.ratio:.6g}" for node in self.nodes]


def tap_nets(stages):
    """The stage nodes up to the selected tap, then vout."""
    return tuple(f"v{index}" for index in range(1, stages + 1)) + ("vout",)


def stage_count(text):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not value.is_integer() or not 1 <= value <= MOST_STAGES:
        raise CheckError(f"SIGNOFF_STAGES is {text!r}, not a whole number of stages from 1 to {MOST_STAGES}")
    return int(value)


def check(waveforms, nets=NETS, frequency=FREQUENCY, periods=PERIODS, instance=INSTANCE):
    if not nets:
        raise CheckError("there is no net to check")
    if len(set(nets)) != len(nets):
        raise CheckError("a net is named twice")
    if numpy.any(numpy.diff(waveforms.time) <= 0):
        raise CheckError("the raw file's time does not rise at every point")
    nodes = []
    for net in nets:
        node = node_of(waveforms, net, instance)
        time, values = window(waveforms.time, waveforms.nodes[node], frequency, periods)
        fundamental = component(time, values, frequency)
        second = component(time, values, 2 * frequency)
        if not second >= FLOOR_VOLTS or not math.isfinite(fundamental):
            raise CheckError(f"{net} ripples {second:.3g} V at 2f, under the {FLOOR_VOLTS:g} V that a ratio needs")
        nodes.append(NodeBalance(net, node, fundamental, second))
    return Report(tuple(nodes))


def check_file(raw, nets=NETS, frequency=FREQUENCY, periods=PERIODS, instance=INSTANCE):
    return check(read_raw(raw), nets, frequency, periods, instance)


def check_run(environment, frequency=FREQUENCY, periods=PERIODS, instance=INSTANCE):
    """The check on the raw file of one sign-off run, at the stage count that the run selected."""
    folder = environment.get("SIGNOFF_DIR", "")
    if not folder:
        raise CheckError("SIGNOFF_DIR is not set, so there is no run folder to read")
    text = environment.get("SIGNOFF_STAGES", "")
    if not text.strip():
        raise CheckError("SIGNOFF_STAGES is not set, so the run's tap is unknown")
    stages = stage_count(text)
    return check_file(os.path.join(folder, RAW), tap_nets(stages), frequency, periods, instance)


def _positive(text):
    value = float(text)
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def _count(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text} is not a whole number of periods")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m gaulay.checks.balance",
        description="Ripple at the clock frequency against ripple at twice it on each stage node of the pump.")
    parser.add_argument("raw", nargs="?", help="ngspice ASCII raw file of the tran run")
    parser.add_argument("--post", action="store_true",
                        help=f"as the load bench's post script: read {RAW} in $SIGNOFF_DIR, judge v1 to the tap "
                             "that $SIGNOFF_STAGES selects and vout, and print the figures for the sign-off")
    parser.add_argument("--frequency", type=_positive, default=FREQUENCY, help="the clock frequency, Hz")
    parser.add_argument("--nets",
                        help="the nets to judge, separated by commas, each a bench net or a net of the instance "
                             f"(default {','.join(NETS)})")
    parser.add_argument("--periods", type=_count, default=PERIODS, help="whole clock periods at the run's end")
    parser.add_argument("--instance", default=INSTANCE, help="the bench's instance name of the pump")
    arguments = parser.parse_args(argv)
    if arguments.post and (arguments.raw is not None or arguments.nets is not None):
        parser.error("--post reads its raw file and nets from the run, so it takes neither")
    if not arguments.post and arguments.raw is None:
        parser.error("a raw file, or --post, is needed")
    instance = arguments.instance.lower()
    try:
        if arguments.post:
            report = check_run(os.environ, arguments.frequency, arguments.periods, instance)
        else:
            listed = ",".join(NETS) if arguments.nets is None else arguments.nets
            nets = tuple(net.strip().lower() for net in listed.split(",") if net.strip())
            report = check_file(arguments.raw, nets, arguments.frequency, arguments.periods, instance)
    except CheckError as error:
        print(f"balance: {error}", file=sys.stderr)
        return 2
    for line in report.figures() if arguments.post else report.lines():
        print(line)
    for violation in report.violations():
        print(violation, file=sys.stderr)
    # the sign-off's row judges the figure, so a post run that reached one succeeds
    if arguments.post:
        return 0
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main())
