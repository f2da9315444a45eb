PORTS = "vin clk1 clk2 s3 s4 s5 s3_b s4_b s5_b vout v5 vss"
# the nets inside xcp5 that the benches start with .ic
INNER = ([f"v{index}" for index in range(1, 5)] + [f"{branch}{index}" for index in range(1, 6) for branch in "ab"]
         + [f"g{branch}{index}" for index in range(1, 6) for branch in "ab"])
# the kit's thin-oxide thickness at tt, by which the benches tell the process without the models
THIN_OXIDE = ".param sw_tox_lv_corner=4.148e-9"


def standin(*lines):
    """A stand-in for xcp5 with v5 held at 1 V, so that each select reads its tap's share from 0 to 1."""
    body = [THIN_OXIDE, f".subckt xcp5 {PORTS}", "bv5 v5 vss v=1", "rin vin vss 1k"]
    body += [f"r{net} {net} vss 1k" for net in INNER]
    body += list(lines) + [".ends xcp5"]
    return "\n".join(body) + "\n"


def following(output):
    """vout follows a given function of time."""
    return standin(f"bout vout vss v={output}")


def trimmed(low, high, down, up, lag=1e-9):
    """vout moves between low at 3 stages and high at 5 stages.

    It ramps in a time of down or up seconds for the whole step and then follows
    through a first-order lag of lag seconds, which holds a slow mode where it is long.
    """
    return standin(
        f"bramp vss ramp i=min(max(0.1 * (v(s5) - v(ramp)), {-1e-9 / down:.6g}), {1e-9 / up:.6g})",
        "cramp ramp vss 1n",
        "bdrive drive vss v=v(ramp)",
        f"rlag drive lagged {lag / 1e-9:.6g}",
        "clag lagged vss 1n",
        f"bout vout vss v={low:.6g} + {high - low:.6g} * v(lagged)")


def tapped(levels, rises=None):
    """vout is levels[tap] at the selected tap; the tap's share rises through rises[tap] seconds and falls at once."""
    rises = rises or {}
    lines = []
    for tap in (3, 4, 5):
        rise = rises.get(tap, 10e-9)
        lines += [f"bshare{tap} vss share{tap} i=(v(s{tap}) - v(share{tap})) * "
                  f"(v(s{tap}) > v(share{tap}) ? {1e-9 / rise:.6g} : 1)",
                  f"cshare{tap} share{tap} vss 1n"]
    lines.append("bout vout vss v=" + " + ".join(f"{levels[tap]:.6g} * v(share{tap})" for tap in (3, 4, 5)))
    return standin(*lines)


def latched(levels, low, high, set_above, clear_below, settling=0.2e-6):
    """vout relaxes to levels[tap], and at tap 4 to high once vout has passed set_above and to low otherwise.

    The latch holds until vout falls under clear_below, so the 4-stage level depends on the way the run got there.
    """
    target = " + ".join(f"{levels[tap]:.6g} * v(s{tap})" for tap in (3, 5))
    latch = f"(u(v(vout) - {clear_below:g}) * max(u(v(latch) - 0.5), u(v(vout) - {set_above:g})))"
    four = f"v(s4) * ({low:.6g} + {high - low:.6g} * v(latch))"
    return standin(f"blatch vss latch i=({latch} - v(latch)) * 0.1",
                   "clatch latch vss 1n",
                   f"bpush vss vout i=({target} + {four} - v(vout)) * {20e-12 / settling:.6g} + {{load}}")


def hidden(levels, size, slow, settling=0.2e-6):
    """vout relaxes to levels[tap] less size times 1 - x, where the clocks pump x from 0 V to 1 V in slow seconds.

    No row of the start table holds x, and x starts at 0 V in every run.
    """
    target = " + ".join(f"{levels[tap]:.6g} * v(s{tap})" for tap in (3, 4, 5))
    # the mean of |clk1 - vdd| over a period is 2 vdd / pi
    return standin(f"bx vss x i=(abs(v(clk1) - {{vdd}}) * pi / (2 * {{vdd}}) - v(x)) * {1e-9 / slow:.6g}",
                   "cx x vss 1n",
                   f"bpush vss vout i=({target} - {size:.6g} * (1 - v(x)) - v(vout)) * {20e-12 / settling:.6g} "
                   "+ {load}")
