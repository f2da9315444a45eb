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
    """vout is levels[tap] at the selected tap; the tap's share rises from 0 through rises[tap] seconds and falls at once."""
    rises = rises or {}
    lines = []
    for tap in (3, 4, 5):
        rise = rises.get(tap, 10e-9)
        lines += [f"bshare{tap} vss share{tap} i=(v(s{tap}) - v(share{tap})) * "
                  f"(v(s{tap}) > v(share{tap}) ? {1e-9 / rise:.6g} : 1)",
                  f"cshare{tap} share{tap} vss 1n"]
    lines.append("bout vout vss v=" + " + ".join(f"{levels[tap]:.6g} * v(share{tap})" for tap in (3, 4, 5)))
    # each share starts at 0 V, as the tap's own run starts
    return standin(*lines) + ".ic " + " ".join(f"v(xdut.share{tap})=0" for tap in (3, 4, 5)) + "\n"
