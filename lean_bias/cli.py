from __future__ import annotations

import argparse
import difflib
import sys
import time
from pathlib import Path

import yaml

from . import benches, explain, kit, schematic, sizing, spec, tables, xschem
from .analysis import core, stack, wiring
from .size import bias, dac, mixer
from .ngspice import NgspiceError

PROG = "lean-bias"


class CommandError(Exception):
    pass


def _schematic(args: argparse.Namespace) -> int:
    root = Path(args.root)
    cell = args.cell
    rec_rel = f"sizing/{cell}.yaml"
    sch_rel = f"xschem/{cell}.sch"
    record = sizing.load(root / rec_rel)
    if record.cell != cell:
        raise CommandError(f"{root / rec_rel}: cell: {record.cell!r} is not {cell!r}")
    sch_path = root / sch_rel
    if args.check:
        diff = xschem.check(sch_path, record, label=sch_rel)
        if diff:
            sys.stdout.write(diff)
            print(
                f"schematic {cell}: {sch_rel} differs from {rec_rel}; "
                f"run `{PROG} schematic {cell}` to rewrite it",
                file=sys.stderr,
            )
            return 1
        print(f"schematic {cell}: matches {rec_rel}")
        return 0
    if xschem.write(sch_path, record):
        print(f"schematic {cell}: wrote {sch_rel} from {rec_rel}")
    else:
        print(f"schematic {cell}: {sch_rel} already matches {rec_rel}")
    return 0


def _tables(args: argparse.Namespace) -> int:
    devices = [d for d in args.device.split(",") if d]
    processes = [c for c in args.corners.split(",") if c]
    crossings = list(spec.load(args.spec, args.limits).crossings.values()) if args.spec else []
    if not devices or not (processes or crossings):
        raise CommandError("--device must name a device, and --corners or --spec a corner")
    for device in devices:
        kit.check_device(device)
    start = time.monotonic()
    written, cost = tables.build(devices, processes, args.out, args.limits, args.work, args.jobs,
                                 crossings=crossings)
    seconds = time.monotonic() - start
    for path in written:
        print("tables: wrote %s" % path)
    # The plots show the locked processes only.
    for device in devices:
        png = tables.plot(device, args.out, processes) if processes else None
        if png:
            print("tables: drew %s" % png)
    print("tables: %d runs, %d points, %.1f s wall on %d workers"
          % (cost["runs"], cost["points"], seconds, cost["workers"]))
    return 0


def _predict(args: argparse.Namespace) -> int:
    if args.cell != "gilbert_core":
        raise CommandError("predict knows gilbert_core only, not %r" % args.cell)
    record = sizing.load(Path(args.root) / "sizing" / f"{args.cell}.yaml")
    a_lo = core.bench_lo(args.bench)
    corners = list(kit.corners(args.limits))
    predictions = {"schematic": {c: core.operating_point(record, c, a_lo, args.tables,
                                                         args.limits) for c in corners}}
    if args.extracted:
        netlist = wiring.read(args.extracted)
        f_rf = core.bench_param(args.bench, "f_rf")
        predictions["extracted"] = {c: core.operating_point(record, c, a_lo, args.tables,
                                                            args.limits, netlist, f_rf)
                                    for c in corners}
    for name, points in predictions.items():
        print("%s:" % name)
        print("%-8s %7s %7s %8s %8s %8s %8s %8s %7s %8s %7s"
              % ("corner", "RL", "RE", "Ic_in", "VCE_in", "VCE_q", "gm_in", "Gm", "eta", "G", "SI"))
        print("%-8s %7s %7s %8s %8s %8s %8s %8s %7s %8s %7s"
              % ("", "ohm", "ohm", "mA", "V", "V", "mS", "mS", "", "dB", "%"))
        for c, p in points.items():
            print("%-8s %7.1f %7.1f %8.4f %8.3f %8.3f %8.2f %8.3f %7.4f %8.3f %7.2f"
                  % (c, p.rl_ohm, p.re_ohm, p.ic_input_a * 1e3, p.vce_input_v, p.vce_quad_v,
                     p.gm_input_s * 1e3, p.gm_eff_s * 1e3, p.eta, p.gain_db, 100 * p.si_coupled))
    print("G = eta (2/pi) Gm RL alpha_quad, Gm = 1 / (RE/alpha_in + dVBE/dIc), eta of the quad "
          "pair from the table's dVBE/dIc; LO %g V peak; SI at %g dBc coupled LO"
          % (a_lo, core.COUPLED_LO_DBC))
    if args.extracted:
        print("extracted: RE and RL with the wires between the two sides, Gm and eta with the "
              "wiring capacitance of the IE and QE nodes (%s)" % args.extracted)
    if not args.against:
        return 0

    measured = core.simulated(args.against, args.row)
    ok = True
    judged = [("schematic", core.GAIN_TOLERANCE_DB)]
    if args.extracted:
        judged.append(("extracted", core.EXTRACTED_TOLERANCE_DB))
    for name, tolerance in judged:
        rows, worst, within = core.compare({c: p.gain_db for c, p in predictions[name].items()},
                                           measured, tolerance)
        for c, (pred, sim, diff, inside) in rows.items():
            print("%s gain %s: predicted %.3f dB, simulated %.3f dB, difference %+.3f dB: %s"
                  % (name, c, pred, sim, diff, "within" if inside else "OUTSIDE"))
        print("%s: worst corner %s, %+.3f dB against a tolerance of %g dB"
              % (name, worst, rows[worst][2], tolerance))
        ok = ok and within
    return 0 if ok else 1


def _size(args: argparse.Namespace) -> int:
    if args.block == "bias":
        return _size_bias(args)
    if args.block != "mixer":
        raise CommandError("size knows mixer and bias, not %r" % args.block)
    root = Path(args.root)
    the_spec = spec.load(root / args.spec, root / args.limits)
    decks = _bench_decks(root)
    devices = stack.TableDevices(the_spec.corners, root / args.tables, the_spec.crossings)
    sized = mixer.size(the_spec, devices)
    for line in sized.lines:
        print(line)
    _print_stack(sized)

    texts = {"sizing/gilbert_core.yaml": mixer.record_text(sized, args.spec),
             "sizing/legs.yaml": mixer.legs_text(sized, args.spec)}
    block = benches.bias_block(mixer.bench_params(sized), args.spec)
    texts.update({rel: benches.set_bias(text, block, rel) for rel, text in decks.items()})
    record = sizing.from_data(yaml.safe_load(texts["sizing/gilbert_core.yaml"]),
                              "sizing/gilbert_core.yaml")
    sch_rel = "xschem/gilbert_core.sch"
    if args.check:
        diffs = _diffs(root, texts)
        diffs.append(xschem.check(root / sch_rel, record, label=sch_rel))
        diffs = [d for d in diffs if d]
        if diffs:
            sys.stdout.write("".join(diffs))
            print("size mixer: the committed record, legs, schematic or bench bias differ from "
                  "what %s writes; run `%s size mixer --spec %s`" % (args.spec, PROG, args.spec),
                  file=sys.stderr)
            return 1
        print("size mixer: sizing/gilbert_core.yaml, sizing/legs.yaml, %s and the bias of %s "
              "match" % (sch_rel, ", ".join(decks)))
        return 0
    for rel, text in texts.items():
        with open(root / rel, "w", encoding="utf-8", newline="") as fh:
            fh.write(text)
        print("size mixer: wrote %s%s" % ("the bias of " if rel in decks else "", rel))
    xschem.write(root / sch_rel, record)
    print("size mixer: wrote %s" % sch_rel)
    return 0


def _size_bias(args: argparse.Namespace) -> int:
    root = Path(args.root)
    the_spec = spec.load(root / args.spec, root / args.limits)
    devices = stack.TableDevices(the_spec.corners, root / args.tables, the_spec.crossings)
    legs = bias.read_legs(root / "sizing" / "legs.yaml")
    sized = bias.size(the_spec, legs, devices, bias.parse_legs(args.legs),
                      bias.parse_hz(args.ripple))
    for line in sized.lines:
        print(line)
    level, margin = bias.core_stack(sized, sizing.load(root / "sizing" / "gilbert_core.yaml"),
                                    devices)
    print("the core's stack on these VB_LO, VB_RF and CMFB drops: worst margin %+.3f V (%s) at %s"
          % (margin.margin_v, margin.what, level.point))
    command = "lean-bias size bias --spec %s --legs %s --ripple %s" % (args.spec, args.legs,
                                                                       args.ripple)
    record = yaml.safe_dump(bias.record_data(sized), sort_keys=False, default_flow_style=None,
                            width=100)
    texts = {"sizing/bias_gen.yaml": "# Written by `%s`; change the spec, not this file.\n%s"
             % (command, record),
             "xschem/bias_gen.sch": schematic.text(sized.devices, bias.PINS, bias.notes(command)),
             "xschem/bias_gen.sym": schematic.symbol(bias.PINS)}
    decks = [("benches/bias_gen.sp", bias.bench_params(sized, legs)),
             ("benches/startup.sp", bias.startup_params(sized, legs))]
    if "dac" in sized.legs:
        decks.append(("benches/dac_cell.sp", dac.bench_params(legs)))
    for deck_rel, params in decks:
        block = benches.bias_block(params, args.spec, benches.BIAS_BEGIN_BIAS_GEN,
                                   " --legs %s --ripple %s" % (args.legs, args.ripple))
        texts[deck_rel] = benches.set_bias(_read_kept(root / deck_rel), block, deck_rel,
                                           benches.BIAS_BEGIN_BIAS_GEN)
    sizing.from_data(yaml.safe_load(record), "sizing/bias_gen.yaml")
    if "dac" in sized.legs:
        texts.update(_dac_texts(the_spec, devices, sized, legs,
                                sizing.load(root / "sizing" / "gilbert_core.yaml"), command))
    if args.check:
        diffs = [d for d in _diffs(root, texts) if d]
        if diffs:
            sys.stdout.write("".join(diffs))
            print("size bias: the committed records or schematics differ from what it writes; run "
                  "`%s`" % command, file=sys.stderr)
            return 1
        print("size bias: %s match" % ", ".join(texts))
        return 0
    for rel, text in texts.items():
        with open(root / rel, "w", encoding="utf-8", newline="") as fh:
            fh.write(text)
        print("size bias: wrote %s" % rel)
    return 0


def _dac_texts(the_spec, devices, sized, legs, core_record, command) -> dict:
    tt = next(n for n, c in the_spec.corners.items() if c.process == "tt")
    cell = dac.size(the_spec, devices, bias.Look(devices), tt, sized, legs, core_record)
    for line in cell.lines:
        print(line)
    record = yaml.safe_dump(dac.record_data(cell), sort_keys=False, default_flow_style=None,
                            width=100)
    sizing.from_data(yaml.safe_load(record), "sizing/dac.yaml")
    return {"sizing/dac.yaml": "# Written by `%s`; change the spec, not this file.\n%s"
            % (command, record),
            "xschem/dac.sch": schematic.text(cell.devices, dac.PINS, dac.notes(command)),
            "xschem/dac.sym": schematic.symbol(dac.PINS)}


def _diffs(root: Path, texts: dict) -> list:
    """A unified diff a file whose committed text differs from the one given."""
    out = []
    for rel, text in texts.items():
        path = root / rel
        old = _read_kept(path) if path.is_file() else ""
        if old != text:
            out.append("".join(difflib.unified_diff(
                old.splitlines(keepends=True), text.splitlines(keepends=True),
                fromfile="a/" + rel, tofile="b/" + rel)))
    return out


def _read_kept(path) -> str:
    with open(path, encoding="utf-8", newline="") as fh:
        return fh.read()


def _bench_decks(root: Path) -> dict:
    """rel -> text of every deck in benches/ that instantiates gilbert_core on bench-side bias
    (not on bias_gen); each must hold one written bias block."""
    out = {}
    for path in sorted((root / "benches").glob("*.sp")):
        rel = path.relative_to(root).as_posix()
        text = _read_kept(path)
        if benches.instantiates(text, "gilbert_core") and not benches.instantiates(text,
                                                                                    "bias_gen"):
            benches.bias_span(text, rel)
            out[rel] = text
    if not out:
        raise CommandError("%s: no deck instantiates gilbert_core" % (root / "benches"))
    return out


def _print_stack(sized) -> None:
    found = {}
    for level in sized.levels:
        for margin in level.margins:
            key = (margin.what, margin.floor)
            if key not in found or margin.margin_v < found[key][1].margin_v:
                found[key] = (level, margin)
    print("stack, %d points; least margin of each term:" % len(sized.levels))
    for level, margin in found.values():
        print("  %s at %s" % (margin, level.point))
    low = min(sized.levels, key=lambda level: level.vce_quad_min_v)
    high = max(sized.levels, key=lambda level: level.vbc_quad_max_v)
    print("quad: smallest V_CE %.3f V at %s; largest V_BC %+.3f V at %s"
          % (low.vce_quad_min_v, low.point, high.vbc_quad_max_v, high.point))
    for name, (level, margin) in stack.least_at_crossings(sized.levels).items():
        print("least margin at %s (crossing) %+.3f V (%s) at %s"
              % (name, margin.margin_v, margin.what, level.point))
    locked = [level for level in sized.levels if not level.point.crossing]
    if len(locked) < len(sized.levels):
        level, margin = stack.worst(locked)
        print("worst margin at the locked corners %+.3f V (%s) at %s"
              % (margin.margin_v, margin.what, level.point))
    level, margin = stack.worst(sized.levels)
    print("worst margin %+.3f V (%s) at %s" % (margin.margin_v, margin.what, level.point))


def _parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(
        prog=PROG, description="Sizing tool for RF bias on the IHP SG13G2 kit."
    )
    sub = parser.add_subparsers(dest="command", metavar="COMMAND", required=True)
    p = sub.add_parser(
        "schematic",
        help="set device sizes in xschem/CELL.sch from sizing/CELL.yaml",
        description="Set the sized attributes in xschem/CELL.sch from sizing/CELL.yaml.",
    )
    p.add_argument("cell", metavar="CELL", help="cell name, e.g. gilbert_core")
    p.add_argument(
        "--check",
        action="store_true",
        help="do not write; exit 1 and print a diff when the .sch differs",
    )
    p.add_argument("--root", default=".", metavar="DIR", help="project root (default: .)")
    p.set_defaults(func=_schematic)

    p = sub.add_parser("tables", help="device tables from ngspice sweeps at the locked corners "
                       "and the spec's crossings")
    p.add_argument("--device", required=True,
                   help="sg13_hv_nmos, sg13_hv_pmos, npn13G2 or rppd (several with commas)")
    p.add_argument("--corners", default="tt,ss,ff",
                   help="processes (default tt,ss,ff; empty for the crossings alone)")
    p.add_argument("--spec", default=None,
                   help="a design intent whose crossings are built too (DEVICE_NAME.npz)")
    p.add_argument("--out", default="build/tables", help="folder of the tables")
    p.add_argument("--work", default=None, help="folder of the runs (default OUT/runs)")
    p.add_argument("--limits", default=kit.LIMITS, help="the locked limits file")
    p.add_argument("--jobs", type=int, default=None, help="ngspice processes at once")
    p.set_defaults(func=_tables)

    p = sub.add_parser("predict", help="hand analysis of a cell at each locked corner")
    p.add_argument("cell", metavar="CELL")
    p.add_argument("--tables", default="build/tables", help="folder of the tables")
    p.add_argument("--limits", default=kit.LIMITS, help="the locked limits file")
    p.add_argument("--bench", default="benches/core_gain.sp", help="deck giving the LO level")
    p.add_argument("--against", default=None, nargs="+", metavar="VALUES_CSV",
                   help="signoff's spec/values.csv, or one a corner as `signoff sim` leaves "
                        "them: exit 1 when a corner misses by over 1 dB")
    p.add_argument("--extracted", default=None, metavar="NETLIST",
                   help="signoff's rc netlist of the cell: also predict the extracted core, "
                        "held within %g dB" % core.EXTRACTED_TOLERANCE_DB)
    p.add_argument("--row", default="core_gain", help="the row of VALUES_CSV to compare")
    p.add_argument("--root", default=".", metavar="DIR", help="project root (default: .)")
    p.set_defaults(func=_predict)

    p = sub.add_parser("explain", help="hand prediction beside simulation, a figure a line")
    p.add_argument("cell", metavar="CELL", help="mixer (its gilbert_core for now)")
    p.add_argument("--values", default="build/signoff/rx_mixer/spec/values.csv",
                   help="signoff's spec/values.csv")
    p.add_argument("--report", default="build/signoff/rx_mixer/report.json",
                   help="signoff's report.json")
    p.add_argument("--tables", default="build/tables", help="folder of the tables")
    p.add_argument("--limits", default=kit.LIMITS, help="the locked limits file")
    p.add_argument("--corners", default=None, help="some of the locked corners (default all)")
    p.add_argument("--bench", default="benches/core_gain.sp", help="deck giving the LO level")
    p.add_argument("--netlist", default="build/netlist/gilbert_core.spice",
                   help="schematic netlist of gilbert_core")
    p.add_argument("--extracted", default=wiring.EXTRACTED, metavar="NETLIST",
                   help="signoff's rc netlist of gilbert_core, for the gain with its wiring")
    p.add_argument("--bias-bench", default="benches/bias_gen.sp",
                   help="the bias bench, run on bias_gen's schematic at each corner")
    p.add_argument("--bias-netlist", default="build/netlist/bias_gen.spice",
                   help="bias_gen's schematic netlist")
    p.add_argument("--startup", default="build/signoff/rx_mixer/spec/startup",
                   help="signoff's run folders of the startup bench, one a corner")
    p.add_argument("--startup-bench", default="benches/startup.sp",
                   help="the startup bench that signoff ran")
    p.add_argument("--pending", default="signoff/pending",
                   help="the list of what is unmet, for the listed start-up misses")
    p.add_argument("--work", default="build/explain", help="folder of the .op runs")
    p.add_argument("--png", default="build/explain/gain.png", help="chart of the gains")
    p.add_argument("--root", default=".", metavar="DIR", help="project root (default: .)")
    p.set_defaults(func=explain.command)
    p = sub.add_parser("size", help="size a block from its spec and the device tables")
    p.add_argument("block", metavar="BLOCK", help="mixer (gilbert_core and the legs) or bias "
                   "(bias_gen, from sizing/legs.yaml)")
    p.add_argument("--spec", default="specs/rx_mixer_2g4.yaml", help="the design intent")
    p.add_argument("--legs", default=",".join(bias.LEGS),
                   help="bias: the legs besides vb_lo and vb_rf (default tail,dac,cmfb)")
    p.add_argument("--ripple", default="1MHz", help="bias: the supply ripple frequency")
    p.add_argument("--tables", default="build/tables", help="folder of the tables")
    p.add_argument("--limits", default=kit.LIMITS, help="the locked limits file")
    p.add_argument("--check", action="store_true",
                   help="do not write; exit 1 when a committed record, schematic or bench "
                   "bias differs")
    p.add_argument("--root", default=".", metavar="DIR", help="project root (default: .)")
    p.set_defaults(func=_size)
    return parser


def main(argv=None) -> int:
    """Run the command line; return the exit status."""
    args = _parser().parse_args(argv)
    try:
        return args.func(args)
    except (sizing.SizingError, xschem.SchematicError, kit.KitError, tables.TableError,
            core.PredictionError, explain.ExplainError, NgspiceError, ValueError,
            CommandError, spec.SpecError, stack.StackError, mixer.SizerError,
            bias.BiasError, schematic.SchematicError) as exc:
        print(f"{PROG}: error: {' '.join(str(exc).split())}", file=sys.stderr)
        return 2
    except OSError as exc:
        print(f"{PROG}: error: {exc.filename or ''}: {exc.strerror or exc}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
