"""Command line: `ecdora check CELL...`, `ecdora all`; one clear line and exit 2 on bad input."""
from __future__ import annotations

import argparse
import sys

from .config import EcdoraError, lab_names, load_lab, pdk_root, require_tool, template

TOOLS = ("magic", "netgen", "klayout", "ngspice", "xschem", "iverilog", "vvp")


def _fmt(v, spec=".0f"):
    return "-" if v is None else format(v, spec)


def table(rows: list[dict]) -> str:
    """Summary table: one line per cell and one per kit reference it was measured beside; levels
    are the lowest high and highest low output over both corners, in % of that corner's VDD."""
    head = (f"{'cell':<30}{'sites':>6}{'um2':>8}{'DRC m/k':>9}{'LVS':>6}"
            f"{'tt':>5}{'ps':>6}{'fJ':>6}{'ss':>5}{'ps':>6}{'fJ':>6}{'VOH%':>7}{'VOL%':>7}")
    lines = [head, "-" * len(head)]

    def line(name, sites, area, drc, lvs, sim):
        tt, ss = sim.get("tt", {}), sim.get("ss", {})
        ok = lambda r: "-" if not r else ("ok" if r["pass"] else "FAIL")
        vdd = {c: template()["corners"][c]["vdd_v"] for c in sim}
        voh = min(100 * r["voh_min_v"] / vdd[c] for c, r in sim.items()) if sim else None
        vol = max(100 * r["vol_max_v"] / vdd[c] for c, r in sim.items()) if sim else None
        return (f"{name:<30}{sites:>6}{area:>8}{drc:>9}{lvs:>6}"
                f"{ok(tt):>5}{_fmt(tt.get('worst_delay_ps')):>6}{_fmt(tt.get('energy_fj'), '.1f'):>6}"
                f"{ok(ss):>5}{_fmt(ss.get('worst_delay_ps')):>6}{_fmt(ss.get('energy_fj'), '.1f'):>6}"
                f"{_fmt(voh, '.1f'):>7}{_fmt(vol, '.1f'):>7}")

    seen = set()
    for r in rows:
        lines.append(line(r["cell"], r["width_sites"], f"{r['area_um2']:.2f}",
                          f"{r['drc']['magic']}/{r['drc']['klayout']}",
                          "ok" if r["lvs"]["match"] else "FAIL", r["sim"]))
    for r in rows:
        ref = r.get("reference")
        if ref and ref["cell"] not in seen:
            seen.add(ref["cell"])
            lines.append(line(ref["cell"] + " (kit)", ref.get("width_sites", ""), f"{ref['area_um2']:.2f}" if "area_um2" in ref else "", "", "", ref["sim"]))
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="ecdora", description=__doc__)
    sub = parser.add_subparsers(dest="command", required=True)
    p_check = sub.add_parser("check", help="rebuild and sign off cells")
    p_check.add_argument("cells", nargs="+", metavar="CELL")
    sub.add_parser("all", help="rebuild and sign off every lab")
    sub.add_parser("labs", help="list the labs")
    p_grade = sub.add_parser("grade", help="grade a submission (.gds or .mag) of a lab; none: its reference layout")
    p_grade.add_argument("cell", metavar="CELL")
    p_grade.add_argument("submission", nargs="?", default=None, metavar="FILE")
    p_grade.add_argument("--out", default=None, help="sheet folder (default build/grades/CELL)")
    p_stub = sub.add_parser("stub", help="write labs/CELL/stub/ (.mag, HANDOUT.md) and build/stubs/CELL.gds")
    p_stub.add_argument("cells", nargs="*", metavar="CELL")
    sub.add_parser("reports", help="write reports/<compare>.md from the labs' report.json")
    p_orig = sub.add_parser("originality", help="XOR cells against same-width kit cells; exit 1 on a copy")
    p_orig.add_argument("cells", nargs="*", metavar="CELL")
    p_views = sub.add_parser("views", help="write LEF, Liberty (tt, ss) and datasheet.md into labs/CELL/")
    p_views.add_argument("cells", nargs="*", metavar="CELL")
    p_views.add_argument("--no-liberty", action="store_true", help="LEF and datasheet only")
    p_sheets = sub.add_parser("datasheets", help="write labs/CELL/datasheet.md (one page), datasheet_tables.md "
                              "and build/CELL/CELL.png")
    p_sheets.add_argument("cells", nargs="*", metavar="CELL")
    p_spec = sub.add_parser("specify", help="rewrite the specify block of labs/CELL/CELL.v from lab.toml")
    p_spec.add_argument("cells", nargs="+", metavar="CELL")
    p_block = sub.add_parser("block", help="place and route a block of the ready labs (ORFS) and sign it off into build/block/")
    p_block.add_argument("--until", choices=("route", "all"), default="all",
                         help="stop after detailed routing (route) or sign off the merged GDS (all)")
    p_temps = sub.add_parser("temps", help="signed-off cells at -40/27/125 C (tt, 1.80 V) against their "
                             "labs/CELL/datasheet.toml [temps] bands; exit 1 when a figure leaves its band")
    p_temps.add_argument("cells", nargs="*", metavar="CELL")
    p_temps.add_argument("--set-bands", action="store_true", help="write the [temps] bands from this measurement")
    p_temps.add_argument("--bands", default=None, metavar="DIR", help="read bands from DIR/CELL/datasheet.toml")
    p_temps.add_argument("--out", default=None, metavar="DIR", help="work and report folder (default build/temps)")
    p_temps.add_argument("--jobs", type=int, default=None, help="parallel cells (default: the usable cores)")
    p_temps.add_argument("--reuse", action="store_true", help="use OUT/CELL/figures.json where present")
    p_lc = sub.add_parser("lclayout", help="run LibreCell lclayout with tech/lclayout_sky130.py on labs/CELL/CELL.lclayout.sp "
                          "into labs/CELL/lclayout.json; exit 1 without a GDS that signs off")
    p_lc.add_argument("cells", nargs="*", metavar="CELL")
    p_lc.add_argument("--install", action="store_true", help="install lclayout into build/lcvenv from PyPI")
    p_hashes = sub.add_parser("hashes", help="compare every lab's drawn geometry with labs/CELL/layout.sha256 "
                              "(exit 1 naming the labs that moved); --write: from a current signed-off report")
    p_hashes.add_argument("cells", nargs="*", metavar="CELL")
    p_hashes.add_argument("--write", action="store_true")
    p_status = sub.add_parser("status", help="print the rows of goals.toml that are not yet met")
    p_status.add_argument("--write-faults", action="store_true",
                          help="write the fault list's table into docs/status.md")
    p_bench = sub.add_parser("bench", help="time grading and the CI suite on 2 cores into reports/bench.json and .md")
    p_bench.add_argument("cells", nargs="*", metavar="CELL", help="grade only these (default: every lab)")
    p_bench.add_argument("--grading", action="store_true", help="time the grading only")
    p_bench.add_argument("--suite", action="store_true", help="time the CI suite only")
    args = parser.parse_args(argv)
    try:
        if args.command == "lclayout":
            from . import lclayout_run
            from .config import shown
            if args.install:
                print(shown(lclayout_run.install()))
                return 0
            if not args.cells:
                raise EcdoraError("ecdora lclayout: name a CELL (see 'make labs')")
            labs = [load_lab(n) for n in args.cells]
            lclayout_run.require_installed()
            pdk_root()
            worst = 0
            for lab in labs:
                try:
                    rec = lclayout_run.record_lab(lab)
                except EcdoraError as err:
                    print(f"[{lab.name}] {err}", file=sys.stderr)
                    worst = 2
                    continue
                print(f"[{lab.name}] {rec['finding']} ({shown(lclayout_run.record_path(lab))})")
                worst = max(worst, 0 if rec["signed_off"] else 1)
            return worst
        if args.command == "hashes":
            from .hashes import main_hashes
            return main_hashes(args.cells, args.write)
        if args.command == "status":
            from .status import main_status
            return main_status(write_faults=args.write_faults)
        if args.command == "bench":
            from .benchmark import main_bench
            both = not args.grading and not args.suite
            return main_bench(grading=both or args.grading, suite=both or args.suite, cells=args.cells)
        if args.command == "labs":
            print("\n".join(lab_names()))
            return 0
        if args.command == "originality":
            from .originality import main_originality
            return main_originality(args.cells)
        if args.command == "reports":
            from .report import all_comparisons
            for path in all_comparisons():
                print(path)
            return 0
        if args.command == "temps":
            from .temps import main_temps
            pdk_root()
            require_tool("ngspice")
            return main_temps(args.cells, args.set_bands, args.bands, args.out,
                              args.jobs, args.reuse)
        if args.command == "block":
            from .block import main_block
            return main_block(args.until)
        if args.command in ("views", "datasheets", "specify"):
            from . import views
            if args.command == "views":
                return views.main_views(args.cells, liberty=not args.no_liberty)
            if args.command == "datasheets":
                return views.main_datasheets(args.cells)
            return views.main_specify(args.cells)
        if args.command == "grade":
            from .grade import main_grade
            return main_grade(args.cell, args.submission, args.out)
        if args.command == "stub":
            from .stub import write_stub
            if args.cells:
                labs = [load_lab(n) for n in args.cells]
            else:   # every lab: one that does not load or has no reference layout fails the run
                labs, failed = [], []
                for n in lab_names():
                    try:
                        lab = load_lab(n)
                    except EcdoraError as err:
                        print(f"[{n}] no stub: {err}")
                        failed.append(n)
                        continue
                    if lab.generator.is_file():
                        labs.append(lab)
                    else:
                        print(f"[{n}] no stub: no layout.py (reference layout) yet")
                        failed.append(n)
            for lab in labs:
                for path in write_stub(lab):
                    print(path)
            return 1 if not args.cells and failed else 0
        names = lab_names() if args.command == "all" else args.cells
        labs = [load_lab(n) for n in names]
        pdk_root()
        for tool in TOOLS:
            require_tool(tool)
        from .check import check
        reports = []
        for lab in labs:
            print(f"[{lab.name}] checking ...", flush=True)
            reports.append(check(lab))
            print(f"[{lab.name}] report: {lab.build / 'report.json'}", flush=True)
        print(table(reports))
        failed = [r["cell"] for r in reports if not r["signed_off"]]
        if failed:
            print(f"not signed off: {', '.join(failed)}")
            return 1
        return 0
    except EcdoraError as err:
        print(f"ecdora: error: {err}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
