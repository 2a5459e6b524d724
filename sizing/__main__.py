"""Command line of the sizing tool: python -m sizing STEP ..."""

import argparse
import math
import sys

from sizing import gmid, kit, operating, predict, size, tables


class Usage(ValueError):
    """A command line that cannot be read."""


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise Usage(message)


def lookup(argv):
    parser = Parser(prog="sizing lookup")
    parser.add_argument("device")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--temp", required=True, type=float)
    parser.add_argument("--l", required=True)
    bias = parser.add_mutually_exclusive_group(required=True)
    bias.add_argument("--vgs", type=float)
    bias.add_argument("--gm-id", type=float)
    parser.add_argument("--vds", required=True, type=float)
    parser.add_argument("--vsb", type=float, default=0.0)
    parser.add_argument("--tables", default=gmid.TABLES)
    args = parser.parse_args(argv)

    try:
        length = operating.number(args.l) * 1e6
    except ValueError as error:
        raise Usage(str(error)) from None
    table = gmid.load(args.device, args.corner, args.temp, args.tables)
    vgs = args.vgs
    if vgs is None:
        vgs = table.vgs_for_gm_id(args.gm_id, length, args.vds, args.vsb)
    point = table.point(length, vgs, args.vds, args.vsb)
    lines = {
        "id_w_ua_per_um": point.id_w * 1e6,
        "gm_id_per_v": point.gm_id,
        "gm_gds": point.gm_gds,
        "ft_mhz": point.ft / 1e6,
        "cgg_ff_per_um": point.cgg_w * 1e15,
        "vth_v": point.vth,
    }
    if args.vgs is None:
        lines["vgs_v"] = vgs
    for name, value in lines.items():
        if not math.isfinite(value):
            raise gmid.OutOfGrid(f"{name} is not finite at this point")
        print(f"{name} = {value:.6g}")
    return 0


def prediction(argv):
    parser = Parser(prog="sizing predict")
    parser.add_argument("netlist")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--itune", required=True)
    parser.add_argument("--folder", default="build/predict")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--osdi", action="append", default=[])
    args = parser.parse_args(argv)

    point = predict.corner(args.corner, args.temp)
    itunes = predict.parse_itune(args.itune)
    folder = f"{args.folder}/{point.name}_{point.temp:g}"
    results = predict.predict(args.netlist, point, itunes, folder, jobs=args.jobs, osdi=args.osdi)
    sys.stdout.write(predict.csv(results))
    return 0


def sizes(argv):
    parser = Parser(prog="sizing size")
    parser.add_argument("netlist")
    parser.add_argument("--limits", default=str(predict.LIMITS.relative_to(predict.ROOT)))
    parser.add_argument("--out", default="design/vdta_osc.sizes.toml")
    parser.add_argument("--folder", default="build/size")
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    if args.jobs < 1:
        raise Usage(f"--jobs {args.jobs} must be at least 1")

    size.size(args.netlist, args.limits, args.out, args.folder, args.jobs)
    print(f"wrote {args.out}")
    return 0


STEPS = {
    "tables": (tables.main, "gm/ID tables of sg13_hv_nmos and sg13_hv_pmos at every corner and temperature"),
    "lookup": (lookup, "one point of a gm/ID table, from a device, corner, temperature, L and bias"),
    "predict": (prediction, "the oscillation of a netlist over an itune range, from equation (5) with measured ports"),
    "size": (sizes, "passives, k and the loop's lead from the specification and predict's measurements, into a sizing file"),
}


def usage():
    width = max(len(name) for name in STEPS)
    lines = ["usage: python -m sizing STEP [options], and python -m sizing STEP --help for a step's options", "", "steps:"]
    lines += [f"  {name:<{width}}  {about}" for name, (_, about) in STEPS.items()]
    return "\n".join(lines) + "\n"


def main(argv):
    if argv and argv[0] in ("-h", "--help"):
        sys.stdout.write(usage())
        return 0
    if not argv or argv[0] not in STEPS:
        print(f"error: the step must be one of {', '.join(STEPS)} (python -m sizing --help)", file=sys.stderr)
        return 2
    try:
        return STEPS[argv[0]][0](argv[1:])
    except (Usage, gmid.OutOfGrid, gmid.TableError, predict.PredictError, kit.SpiceError, size.SizeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
