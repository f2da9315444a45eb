import argparse
import os
import re
import sys

from gaulay.errors import InputError

# generator arguments whose command-line flag has another name
FLAGS = {"device": "dev", "fingers_n": "fingers-n", "fingers_p": "fingers-p", "clamp_body": "clamp-body",
         "device_n": "dev-n", "device_p": "dev-p", "dummy_width": "dummy-width"}
# a cell name that SPICE, GDS, Magic and Netgen all take as it is
CELL_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


def _mos(options):
    from gaulay.devices.mos import mos_cell
    return mos_cell(options.dev, options.w, options.l, options.fingers, name=options.name)


def _mim(options):
    from gaulay.devices.mim import mim
    return mim(options.dev, options.c)


def _tap(options):
    from gaulay.devices.tap import tap
    return tap(options.kind, options.width, options.height, ring=options.ring, thick_oxide=options.thick_oxide)


def _via(options):
    from gaulay.devices.via import via_stack
    return via_stack(options.bottom, options.top, options.width, options.height)


def _contact(options):
    from gaulay.devices.contact import contact
    return contact(options.base, options.width, options.height)


def _stage(options):
    from gaulay.blocks.xcp_stage import xcp_stage
    return xcp_stage(wn=options.wn, wp=options.wp, fingers_n=options.fingers_n, fingers_p=options.fingers_p,
                     ln=options.ln, lp=options.lp, cfly=options.cfly, cboost=options.cboost, wclamp=options.wclamp,
                     lclamp=options.lclamp, clamp=options.clamp, clamp_body=options.clamp_body)


def _xcp5_stage(options):
    from gaulay.blocks.pump import stage_layout
    from gaulay.model.design import DESIGNS
    return stage_layout(DESIGNS["boost_input"](), options.stage)


def _xcp5(options):
    from gaulay.blocks.pump import schematic
    from gaulay.model.design import DESIGNS
    if options.design not in DESIGNS:
        raise InputError("design", f"{options.design!r} is not a design of the study; known are {', '.join(DESIGNS)}")
    return schematic(DESIGNS[options.design]())


def _pair(options):
    from gaulay.prims.pair import pair
    return pair(options.dev, options.w, options.l, options.fingers, style=options.style, dummies=options.dummies,
                name=options.name)


def _mirror(options):
    from gaulay.prims.mirror import mirror
    return mirror(options.dev, options.w, options.l, options.fingers, ratio=options.ratio, dummies=options.dummies,
                  name=options.name)


def _capmim(options):
    from gaulay.prims.capmim import capmim
    return capmim(options.dev, options.c, rows=options.rows, columns=options.columns, dummies=options.dummies,
                  dummy_width=options.dummy_width, bottom=options.bottom, name=options.name)


def _ring(options):
    from gaulay.prims.ring import around_cell, ring
    stem = around(options.around)
    inner = around_cell(stem)
    print(f"gaulay: the ring wraps {inner.name} from {stem}.gds")
    return ring(options.kind_of_ring, inner, name=options.name)


def _tgate(options):
    from gaulay.prims.tgate import tgate
    return tgate(options.dev_n, options.dev_p, options.wn, options.wp, options.ln, options.lp, options.fingers_n,
                 options.fingers_p, name=options.name)


def around(target):
    """The stem of the cell that --around names: a cell written under build/ first, else a path."""
    path = target[:-len(".gds")] if target.endswith(".gds") else target
    stems = [path]
    if os.sep not in target and not target.endswith(".gds"):
        stems.insert(0, os.path.join("build", target))
    for stem in stems:
        if os.path.isfile(stem + ".gds"):
            return stem
    if os.path.isfile(target):
        raise InputError("around", f"{target!r} is a file but not the GDS of a cell")
    tried = " nor ".join(stem + ".gds" for stem in stems)
    raise InputError("around", f"{target!r} names no cell: there is neither {tried}")


def _command(group, name, description, build):
    command = group.add_parser(name, help=description)
    command.add_argument("-o", "--output", help="output stem; default build/NAME")
    command.set_defaults(build=build)
    return command


def parser():
    top = argparse.ArgumentParser(prog="gaulay", description="SKY130 layout generators of gaulay")
    kinds = top.add_subparsers(dest="kind", required=True)

    device = kinds.add_parser("device", help="one device or layout piece")
    devices = device.add_subparsers(dest="generator", required=True)

    command = _command(devices, "mos", "MOS transistor with fingers", _mos)
    command.add_argument("--dev", required=True)
    command.add_argument("--w", required=True, help="total width, um")
    command.add_argument("--l", required=True, help="length, um")
    command.add_argument("--fingers", type=int, default=1)

    command = _command(devices, "mim", "MIM unit capacitor", _mim)
    command.add_argument("--dev", default="cap_mim_m3_1")
    command.add_argument("--c", required=True, help="capacitance, such as 5p")

    command = _command(devices, "tap", "tap strip or ring", _tap)
    command.add_argument("--kind", required=True)
    command.add_argument("--width", type=float, required=True)
    command.add_argument("--height", type=float, required=True)
    command.add_argument("--strip", dest="ring", action="store_false")
    command.add_argument("--thick-oxide", action="store_true")

    command = _command(devices, "via", "via stack", _via)
    command.add_argument("--bottom", required=True)
    command.add_argument("--top", required=True)
    command.add_argument("--width", type=float, required=True)
    command.add_argument("--height", type=float, required=True)

    command = _command(devices, "contact", "licon array with li", _contact)
    command.add_argument("--base", required=True)
    command.add_argument("--width", type=float, required=True)
    command.add_argument("--height", type=float, required=True)

    cell = kinds.add_parser("cell", help="a cell of the pump")
    cells = cell.add_subparsers(dest="generator", required=True)
    command = _command(cells, "xcp_stage", "one cross-coupled pump stage", _stage)
    command.add_argument("--wn", type=float, default=20.0, help="native charge switch width, um")
    command.add_argument("--wp", type=float, default=25.0, help="transfer switch width, um")
    command.add_argument("--fingers-n", type=int, default=4)
    command.add_argument("--fingers-p", type=int, default=5)
    command.add_argument("--ln", type=float, default=0.5)
    command.add_argument("--lp", type=float, default=0.35)
    command.add_argument("--cfly", default="5p")
    command.add_argument("--cboost", default="0.5p", help="boost capacitor of each transfer gate")
    command.add_argument("--wclamp", type=float, default=1.0, help="width of each boost clamp, um")
    command.add_argument("--lclamp", type=float, default=0.35)
    command.add_argument("--clamp", default="vin", help="what the boost clamps hold the gate tops at: vin or vout")
    command.add_argument("--clamp-body", default="source",
                         help="body of the boost clamps: well, the transfer switches' n-well, or source, "
                              "an n-well of their own on the clamp source")
    command = _command(cells, "xcp5_stage", "one stage of the chosen xcp5 design at the study's sizes", _xcp5_stage)
    command.add_argument("--stage", type=int, required=True, help="stage number, from 1 at the input")

    prim = kinds.add_parser("prim", help="a layout primitive, signed off on its own")
    prims = prim.add_subparsers(dest="generator", required=True)
    command = _command(prims, "pair", "matched pair with a common source, in one row with end dummies", _pair)
    command.add_argument("--dev", required=True)
    command.add_argument("--w", required=True, help="total width of each device, um")
    command.add_argument("--l", required=True, help="length, um")
    command.add_argument("--fingers", type=int, required=True, help="fingers of each device")
    command.add_argument("--style", default="cc", help="cc, common centroid, or id, interdigitated")
    command.add_argument("--dummies", type=int, default=1, help="dummy fingers at each end")

    command = _command(prims, "mirror", "current mirror of ratio m:n from unit fingers", _mirror)
    command.add_argument("--dev", required=True)
    command.add_argument("--w", default="4", help="total width of the reference device, um")
    command.add_argument("--l", required=True, help="length, um")
    command.add_argument("--fingers", type=int,
                         help="fingers of the reference device; default the least that the ratio allows")
    command.add_argument("--ratio", default="1:4", help="reference to output, as m:n in lowest terms, or k for 1:k")
    command.add_argument("--dummies", type=int, default=1, help="dummy fingers at each end")

    command = _command(prims, "capmim", "array of MIM unit capacitors inside rings of dummies", _capmim)
    command.add_argument("--dev", default="cap_mim_m3_1")
    command.add_argument("--c", required=True, help="capacitance of each unit, such as 5p")
    command.add_argument("--rows", type=int, default=1)
    command.add_argument("--columns", type=int, default=1)
    command.add_argument("--dummies", type=int, default=1, help="rings of dummy units")
    command.add_argument("--dummy-width", type=float, help="width of each dummy across its ring, um")
    command.add_argument("--bottom", default="shared", help="shared, one bottom plate, or rows, one for each row")

    command = _command(prims, "ring", "ptap ring, or n-well ring with ntap, around a cell", _ring)
    command.add_argument("--kind", dest="kind_of_ring", required=True, help="ptap or ntap")
    command.add_argument("--around", required=True,
                         help="a cell written under build/, such as pair for build/pair.gds, or the path of a cell's GDS")

    command = _command(prims, "tgate", "transmission-gate switch", _tgate)
    command.add_argument("--dev-n", default="nfet_03v3_nvt")
    command.add_argument("--dev-p", default="pfet_g5v0d10v5")
    command.add_argument("--wn", default="10", help="NMOS width, um")
    command.add_argument("--wp", default="10", help="PMOS width, um")
    command.add_argument("--ln", default="0.5")
    command.add_argument("--lp", default="0.5")
    command.add_argument("--fingers-n", type=int, default=2)
    command.add_argument("--fingers-p", type=int, default=2)

    schematic = kinds.add_parser("schematic", help="a netlist with no layout yet")
    schematics = schematic.add_subparsers(dest="generator", required=True)
    command = _command(schematics, "xcp5", "the five-stage pump", _xcp5)
    command.add_argument("--design", default="boost_input", help="a design of the topology study")
    return top


def _stem(options):
    """The output stem, and the cell name that an explicit -o gives a layout."""
    if not options.output:
        return None, None
    if options.kind == "schematic":
        return options.output, None
    stem = options.output[:-len(".gds")] if options.output.endswith(".gds") else options.output
    name = os.path.basename(stem)
    if not CELL_NAME.fullmatch(name):
        raise InputError("output", f"{options.output!r} gives the cell name {name!r}; a cell name is a letter "
                                   f"followed by letters, digits and underscores, such as build/pair_a")
    return stem, name


def _write(options, drawn, stem):
    """Write the schematic or the three files of a layout, and return what was written."""
    from gaulay.draw import write, write_text
    if options.kind == "schematic":
        path = stem or os.path.join("build", drawn.name + ".spice")
        written = path
    else:
        stem = stem or os.path.join("build", drawn.name)
        written = f"{stem}.gds, {stem}.spice and {stem}.pins"
    try:
        if options.kind == "schematic":
            write_text(path, drawn.text())
        else:
            write(drawn, stem)
    except FileExistsError as error:
        raise InputError("output", f"cannot write {written}: {error.filename} is a file, not a folder") from None
    except OSError as error:
        raise InputError("output", f"cannot write {written}: {error.strerror or error}") from None
    return written


def main(argv=None):
    options = parser().parse_args(argv)
    try:
        stem, options.name = _stem(options)
        drawn = options.build(options)
        if options.name and drawn.name != options.name:
            from gaulay.draw import rename
            rename(drawn, options.name)
        written = _write(options, drawn, stem)
    except InputError as error:
        flag = FLAGS.get(error.argument, error.argument)
        print(f"gaulay: argument --{flag}: {error.detail}", file=sys.stderr)
        return 2
    print(f"gaulay: wrote {written}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
