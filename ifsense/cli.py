# Command line

import argparse
import sys

from ifsense import kit


def _devices(args):
    from ifsense.devices import fitting, report, stage
    from ifsense.spice import pool

    names = args.corner or list(kit.corners())
    command = "ifsense devices " + " ".join(f"--corner {name}" for name in names)
    found, _ = stage.run(names, args.jobs, cells=args.cells or kit.CELLS, command=command)
    for name in names:
        fitting.run_corner(kit.corner(name), found, args.jobs, command=command)
    every = list(kit.corners())
    present = [name for name in every if (pool.BUILD / "devices" / f"{name}.fit.json").is_file()]
    if present == every:
        results, fits = report.load(pool.BUILD, every), report.load(pool.BUILD, every, ".fit")
        report.write(results, kit.ROOT / "reports" / "devices.md", fits)
        print("wrote reports/devices.md")
    else:
        print(f"reports/devices.md not written: corners {', '.join(set(every) - set(present))} have no results")
    return 0


def _discover(args):
    from ifsense.arcs import discover

    if args.sweep:
        from ifsense.arcs import sweep

        if args.compare or args.liberty:
            raise discover.DiscoveryError("--sweep reads the arcs of build/arcs and compares with no Liberty")
        return sweep.main(args.cells or kit.CELLS, args.jobs, netlist=args.netlist)
    compare_corner = args.corner if args.compare and not args.liberty else None
    if args.liberty and not args.compare:
        raise discover.DiscoveryError("--liberty names the file to compare with, so it needs --compare")
    discover.run(args.cells or kit.CELLS, args.jobs, netlist=args.netlist, compare_corner=compare_corner,
                 liberty=args.liberty if args.compare else None)
    return 0


def _characterise(args):
    from ifsense.timing import characterise

    if args.refine and not args.committed:
        raise characterise.CharacteriseError("--refine refines the committed grids, so it needs --committed")
    committed = kit.ROOT / "liberty" / args.committed if args.committed else None
    for name in args.corner or list(kit.corners()):
        characterise.run(args.cells or kit.CELLS, name, args.jobs, refine=committed is None or args.refine,
                         committed_dir=committed)
    return 0


def _constraints(args):
    from ifsense.timing import constraint_tables

    committed = kit.ROOT / "liberty" / args.committed if args.committed else None
    if args.sampled:
        from ifsense import sample

        if args.committed != sample.GRID_FROM or not args.edge:
            raise constraint_tables.ConstraintsError(f"--sampled searches one table of the sample on its committed "
                                                     f"grid: give --committed {sample.GRID_FROM}, --only and --edge")
        listed = sample.read()
        for name in args.corner or list(kit.corners()):
            for cell in args.cells or list(constraint_tables.CELLS):
                sample.search_points(cell, name, args.only, args.edge, listed.tables, args.jobs)
        return 0
    for name in args.corner or list(kit.corners()):
        constraint_tables.run(args.cells or list(constraint_tables.CELLS), name, args.jobs, committed_dir=committed,
                        only=args.only, edge=args.edge)
    return 0


def _liberty(args):
    from ifsense.liberty import writer

    command = " ".join(["ifsense", *sys.argv[1:]]) if sys.argv[0].endswith(("ifsense", "cli.py")) else "ifsense liberty"
    committed = kit.ROOT / "liberty" / args.committed if args.committed else None
    for name in args.corner or list(kit.corners()):
        writer.run(args.cells or kit.CELLS, name, args.criterion or writer.CRITERIA, command=command,
                   committed=committed)
    return 0


def _sample(args):
    from ifsense import sample

    sample.run(args.jobs, parts=args.part or sample.PARTS)
    return 0


def _run(args):
    from ifsense.arcs import discover
    from ifsense.liberty import writer
    from ifsense.timing import characterise, constraint_tables

    _devices(argparse.Namespace(corner=None, jobs=args.jobs, cells=None))
    discover.run(kit.CELLS, args.jobs, compare_corner="tt")
    for name in kit.corners():
        characterise.run(kit.CELLS, name, args.jobs)
        constraint_tables.run(list(constraint_tables.CELLS), name, args.jobs)

    # the when splits are decided over the tables of every corner, so the files are written last
    for name in kit.corners():
        writer.run(kit.CELLS, name, command="ifsense run")
    return 0


def _report(args):
    from pathlib import Path

    from ifsense.liberty import report
    from ifsense.timing import report as constraint_report

    cost = Path(args.cost) if args.cost else None
    files = {name: Path(getattr(args, name)) if getattr(args, name) else None
             for name in ("max_step_bench", "step_study", "table_bench", "before", "moved_from", "price")}
    files["bench"] = [Path(path) for path in args.bench] or None
    if args.constraints:
        committed = files.pop("moved_from")
        where = {"out": kit.ROOT / args.out} if args.out else {}
        out = constraint_report.write(run_name=args.tables_run, signoff_run=args.signoff_run, cost=cost,
                                      cost_run=args.cost_run, before_run=args.before_run, committed=committed,
                                      committed_run=args.moved_from_run, moved_why=args.moved_why,
                                      unseen_not_run=args.unseen_not_run, **where, **files)
        print(f"wrote {out.relative_to(kit.ROOT)}")
        return 0
    given = [name for name, path in files.items() if path] + [name for name in ("before_run", "moved_from_run", "moved_why",
                                                                            "out", "unseen_not_run") if getattr(args, name)]
    if given:
        raise report.ReportError(f"--{given[0].replace('_', '-')} belongs to the report of --constraints")
    trials = {name: report.Measured(seconds, run) if seconds is not None else None
              for name, seconds, run in (("slowest", args.slowest_trial, args.slowest_trial_run),
                                         ("machine", args.machine_trial, args.machine_trial_run))}
    if cost and (None in trials.values() or not args.slowest_trial_run or not args.machine_trial_run):
        raise report.ReportError("the cost of CI is priced at release on the slowest machine measured: give "
                                 "--slowest-trial and --machine-trial with the run of each")
    if args.cost_only:
        if args.tables_run or args.signoff_run:
            raise report.ReportError("--cost-only keeps the tables and signoff figures as written; name only --cost-run")
        report.renew_cost(cost=cost, cost_run=args.cost_run, **trials)
        return 0
    if not args.tables_run or not args.signoff_run:
        raise report.ReportError("name the run that made the tables and the run that made the signoff reports")
    report.write(cost=cost, run_name=args.tables_run, signoff_run=args.signoff_run, cost_run=args.cost_run, **trials)
    return 0


def _check(args):
    from importlib import import_module

    module = import_module(f"ifsense.checks.{args.name}")
    return module.main(args.options)


def _pending(args):
    from ifsense import pending

    return pending.main((["--check"] if args.check else []) + ([args.file] if args.file else []))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ifsense", description="Characterise the sequential cells of the IHP SG13G2 kit.")
    commands = parser.add_subparsers(dest="command", required=True)

    devices = commands.add_parser("devices", help="extract Vth, DIBL, S, Ion and Ioff of every device size")
    devices.add_argument("--corner", action="append", choices=sorted(kit.corners()), help="corner (repeat; default all)")
    devices.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: cores)")
    devices.add_argument("--cells", nargs="+", help="cells whose devices are swept (default: the five cells)")
    devices.set_defaults(handler=_devices)

    finding = commands.add_parser("discover", help="find stages, storage loops and pin roles, and confirm them in ngspice")
    finding.add_argument("cells", nargs="*", help="cells (default: the five cells)")
    finding.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: cores)")
    finding.add_argument("--netlist", help="a SPICE file other than the kit's (its cells are taken by exact name)")
    finding.add_argument("--compare", action="store_true", help="print the arcs beside those of the kit's Liberty of the corner")
    finding.add_argument("--corner", default="tt", choices=sorted(kit.corners()), help="corner of the Liberty compared with (default tt)")
    finding.add_argument("--liberty", help="with --compare, a Liberty file other than the kit's")
    finding.add_argument("--sweep", action="store_true",
                         help="try every single-pin edge from every reachable state, confirm each output edge in ngspice "
                              "and check that an arc of build/arcs/CELL.json covers it")
    finding.set_defaults(handler=_discover)

    measuring = commands.add_parser("characterise", help="measure delay, slew and capacitance tables in ngspice")
    measuring.add_argument("cells", nargs="*", help="cells (default: the five cells)")
    measuring.add_argument("--corner", action="append", choices=sorted(kit.corners()), help="corner (repeat; default all)")
    measuring.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: cores)")
    measuring.add_argument("--committed", metavar="CRITERION",
                           help="measure on the grids of liberty/CRITERION/CORNER/CELL.lib, without refinement")
    measuring.add_argument("--refine", action="store_true",
                           help="with --committed, refine each table from its committed grid")
    measuring.set_defaults(handler=_characterise)

    bounding = commands.add_parser("constraints", help="search setup and hold of the flip-flops, the latch and the "
                                                       "clock gate and refine their grids")
    bounding.add_argument("cells", nargs="*", help="cells (default: the five cells)")
    bounding.add_argument("--corner", action="append", choices=sorted(kit.corners()), help="corner (repeat; default all)")
    bounding.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: cores)")
    bounding.add_argument("--committed", metavar="CRITERION",
                          help="search the grids of liberty/CRITERION/CORNER/CELL.lib, without refinement")
    bounding.add_argument("--only", choices=["setup_rising", "hold_rising"],
                          help="search this timing type again and keep the other tables of build/constraints")
    bounding.add_argument("--edge", choices=["rise", "fall"], help="with --only, search the tables of this edge only")
    bounding.add_argument("--sampled", action="store_true",
                          help="with --committed pushout, --only and --edge, search only the points that liberty/sample "
                               "names for the table and keep the rest as build/constraints carries it")
    bounding.set_defaults(handler=_constraints)

    writing = commands.add_parser("liberty", help="write build/lib/CRITERION/CORNER/CELL.lib from the measured tables")
    writing.add_argument("cells", nargs="*", help="cells (default: the five cells)")
    writing.add_argument("--corner", action="append", choices=sorted(kit.corners()), help="corner (repeat; default all)")
    writing.add_argument("--criterion", action="append", choices=["pass-fail", "pushout"], help="criterion (repeat; default both)")
    writing.add_argument("--committed", metavar="CRITERION", choices=["pass-fail", "pushout"],
                         help="write the timing groups of liberty/CRITERION/CORNER/CELL.lib and fail where a written file "
                              "differs from the committed one in them (default: decide the when splits over the tables "
                              "of every corner in build)")
    writing.set_defaults(handler=_liberty)

    sampling = commands.add_parser("sample", help="copy liberty/ into build/lib and rebuild the tables that liberty/sample "
                                   "names over it")
    sampling.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: cores)")
    sampling.add_argument("--part", action="append", choices=["tables", "constraints", "liberty"],
                          help="run only this part, in the order tables, constraints, liberty (repeat; default all)")
    sampling.set_defaults(handler=_sample)

    everything = commands.add_parser("run", help="devices, discovery, tables, setup and hold, and the Liberty of the five cells at every corner")
    everything.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: cores)")
    everything.set_defaults(handler=_run)

    checking = commands.add_parser("check", help="run an own check: paths (timed paths, SPEF, SDF), mapping (Yosys), "
                                   "unseen (setup and hold tables at unseen slew pairs) or corners (the three "
                                   "corners read together in OpenSTA)")
    checking.add_argument("name", choices=["paths", "mapping", "unseen", "corners"], help="the check")
    checking.add_argument("options", nargs=argparse.REMAINDER, help="the check's own options (--help lists them)")
    checking.set_defaults(handler=_check)

    reporting = commands.add_parser("report", help="write reports/liberty.md (or reports/constraints.md) from build, "
                                    "signoff and the checks")
    reporting.add_argument("--constraints", action="store_true",
                           help="write reports/constraints.md from build/constraints and the unseen points instead")
    reporting.add_argument("--bench", metavar="FILE", action="append", default=[],
                           help="with --constraints, the one-point result of benches/constraint_search.py "
                                "(repeat for several runs of the bench)")
    reporting.add_argument("--unseen-not-run", default="", metavar="REASON",
                           help="with --constraints, why the unseen-point gate has not run on the tables; without it "
                                "a table without its unseen-point results fails the report")
    reporting.add_argument("--step-study", metavar="FILE",
                           help="with --constraints, the time-step study of benches/constraint_search.py --step-study")
    reporting.add_argument("--price", metavar="FILE",
                           help="with --constraints, the price result of benches/constraint_search.py --price")
    reporting.add_argument("--max-step-bench", metavar="FILE",
                           help="with --constraints, the largest-step result of benches/constraint_search.py")
    reporting.add_argument("--table-bench", metavar="FILE",
                           help="with --constraints, the whole-table result of benches/constraint_search.py")
    reporting.add_argument("--before", metavar="FILE",
                           help="with --constraints, a previous reports/constraints.md whose figures go beside the new")
    reporting.add_argument("--before-run", default="", metavar="TEXT",
                           help="the run that made the --before report, in words")
    reporting.add_argument("--moved-from", metavar="DIR",
                           help="with --constraints, a folder of earlier committed Liberty (CRITERION/CORNER/CELL.lib) "
                                "whose shared grid points are compared with the new tables")
    reporting.add_argument("--moved-from-run", default="", metavar="TEXT",
                           help="the run that made the --moved-from files, in words")
    reporting.add_argument("--moved-why", default="", metavar="TEXT",
                           help="with --moved-from, why the listed points moved, in words")
    reporting.add_argument("--out", metavar="FILE",
                           help="with --constraints, the report's path under the project (default reports/constraints.md)")
    reporting.add_argument("--cost", help="a CI run's build/ci-cost.txt")
    reporting.add_argument("--cost-only", action="store_true",
                           help="write only the cost section of reports/liberty.md again, from --cost")
    reporting.add_argument("--tables-run", default="", help="the run that made the tables, in words")
    reporting.add_argument("--signoff-run", default="", help="the run that made the signoff reports, in words")
    reporting.add_argument("--cost-run", default="", help="the run that made the cost file, in words")
    reporting.add_argument("--slowest-trial", type=float, metavar="SECONDS",
                           help="with --cost, the slowest CPU seconds a search trial took on any machine, of any cell")
    reporting.add_argument("--slowest-trial-run", default="", help="the run that measured --slowest-trial, in words")
    reporting.add_argument("--machine-trial", type=float, metavar="SECONDS",
                           help="with --cost, the CPU seconds a trial of the sample's decks took on the slowest machine")
    reporting.add_argument("--machine-trial-run", default="", help="the run that measured --machine-trial, in words")
    reporting.set_defaults(handler=_report)

    listing = commands.add_parser("pending", help="print signoff/pending and check its rows")
    listing.add_argument("--check", action="store_true", help="fail on a garbled row or a parked accuracy gate")
    listing.add_argument("file", nargs="?", help="the list (default signoff/pending)")
    listing.set_defaults(handler=_pending)

    args = parser.parse_args(argv)
    try:
        return args.handler(args)
    except OSError as error:
        print(f"ifsense: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        if type(error).__module__.startswith("ifsense"):
            print(f"ifsense: {error}", file=sys.stderr)
            return 1
        raise


if __name__ == "__main__":
    sys.exit(main())
