"""Table of the short benches at the crossed corners, from the printed output of signoff sim."""
import argparse
import dataclasses
import pathlib
import re
import sys
import tomllib

ROW = re.compile(r"^row (?P<name>[\w.+-]+), (?P<status>met|missed|measured|not measured)(?P<schematic> on the schematic)?: (?P<text>.*)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"
ROW_VALUE = re.compile(rf"^(?P<value>{NUMBER}(?: [^\s(]+)?) \((?P<limits>[^)]*)\) at (?P<where>\S+)")
FIGURE = re.compile(r"^(?P<name>\w+)=(?P<value>\S+)$")
EXIT = re.compile(r"^exit status (?P<code>\d+)$")
MORE = re.compile(r" and \d+ more$")


class RunError(Exception):
    pass


@dataclasses.dataclass
class Row:
    status: str
    value: str = ""
    limits: str = ""
    fault: str = ""


@dataclasses.dataclass
class Run:
    bench: str
    corner: str
    figures: dict
    fault: str
    rows: dict
    exit_code: int


def parse_run(text, bench, corner):
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    if not lines or not EXIT.match(lines[-1]):
        raise RunError(f"{bench} at {corner}: the output does not end with the exit status of signoff sim")
    exit_code = int(EXIT.match(lines[-1])["code"])

    label = f"{bench} {corner}: "
    summaries = [line[len(label):] for line in lines if line.startswith(label)]
    if len(summaries) != 1:
        raise RunError(f"{bench} at {corner}: expected one line of figures, found {len(summaries)}")
    figures, fault = parse_summary(summaries[0])

    # the figures are quoted as schematic figures, so a run on any other netlist is refused
    closing = [line for line in lines if line.startswith("Not a sign-off. ")]
    if len(closing) != 1:
        raise RunError(f"{bench} at {corner}: the closing line of signoff sim is missing")
    if not closing[0].startswith("Not a sign-off. Schematic of "):
        raise RunError(f"{bench} at {corner}: the run was not on the schematic")

    rows = {}
    for line in lines:
        if not line.startswith("row "):
            continue
        match = ROW.match(line)
        if not match:
            raise RunError(f"{bench} at {corner}: cannot read the row line {line!r}")
        rows[match["name"]] = parse_row(match["status"], match["text"], bench, corner)

    # a stretch row may miss with exit status 0, so only these two disagreements are refused
    clean = not fault and all(row.status in ("met", "measured") for row in rows.values())
    if clean and exit_code != 0 or fault and exit_code == 0:
        raise RunError(f"{bench} at {corner}: exit status {exit_code} disagrees with the printed rows")
    return Run(bench, corner, figures, fault, rows, exit_code)


def parse_summary(summary):
    pieces = MORE.sub("", summary).split(", ")
    matches = [FIGURE.match(piece) for piece in pieces]
    if all(matches):
        return {match["name"]: match["value"] for match in matches}, ""
    return {}, summary.split("; see ")[0]


def parse_row(status, text, bench, corner):
    if status == "not measured":
        return Row(status, fault=text.split("; see ")[0])
    match = ROW_VALUE.match(text)
    if not match or match["where"] != corner:
        raise RunError(f"{bench} at {corner}: cannot read the row value {text!r}")
    return Row(status, value=match["value"], limits=match["limits"])


def spec_rows(config, root):
    found, pending = [], [config]
    while pending:
        path = root / pending.pop()
        settings = tomllib.loads(path.read_text())
        found += settings.get("spec", [])
        include = settings.get("include", [])
        pending += [include] if isinstance(include, str) else include
    return found


def corner_settings(config, root):
    return {corner["name"]: corner for corner in tomllib.loads((root / config).read_text()).get("corner", [])}


def cell(entry):
    if entry is None:
        return "not printed"
    if isinstance(entry, str):
        return entry
    if entry.status == "not measured":
        return f"**not measured**: {entry.fault}"
    if entry.status == "missed":
        return f"**missed** {entry.value}"
    if entry.status == "met":
        return f"met {entry.value}"
    return entry.value


def limits_text(spec):
    return ", ".join(f"at {word} {spec[key]:.7g}" for word, key in (("least", "min"), ("most", "max")) if key in spec)


def table_lines(runs, benches, corners, specs):
    header = ["Bench", "Row", "Limits", *corners]
    lines = ["| " + " | ".join(header) + " |", "|---" * len(header) + "|"]
    incomplete = []
    for bench in benches:
        at = {corner: runs[bench, corner] for corner in corners}
        printed = list(dict.fromkeys(name for run in at.values() for name in run.rows))
        for name in printed:
            entries = [at[corner].rows.get(name) for corner in corners]
            limits = next((entry.limits for entry in entries if entry and entry.limits), "")
            incomplete += [f"{bench} row {name} at {corner}" for corner, entry in zip(corners, entries) if entry is None]
            lines.append(table_row([bench, name, limits, *map(cell, entries)]))

        # rows that --samples 0 leaves out are shown by their nominal figure, unjudged
        unjudged = [spec for spec in specs if spec["figure"].rpartition(".")[0] == bench and spec["name"] not in printed]
        for spec in unjudged:
            figure = spec["figure"].rpartition(".")[2].lower()
            entries = []
            for corner in corners:
                run = at[corner]
                figures = {name.lower(): value for name, value in run.figures.items()}
                if run.fault:
                    entries.append(f"**run failed**: {run.fault}")
                elif figures.get(figure) == "none":
                    entries.append("**not measured**")
                elif figure in figures:
                    entries.append(" ".join([figures[figure], spec.get("unit", "")]).strip())
                else:
                    entries.append(None)
                    incomplete.append(f"{bench} figure {figure} at {corner}")
            lines.append(table_row([bench, f"{spec['name']}, nominal figure", f"{limits_text(spec)}, not judged", *map(cell, entries)]))

        if not printed and not unjudged:
            incomplete.append(f"{bench}: no row of the configuration")
    return lines, incomplete


def table_row(words):
    return "| " + " | ".join(str(word).replace("|", r"\|") for word in words) + " |"


def document(runs, benches, corners, config, root):
    settings = corner_settings(config, root)
    results, incomplete = table_lines(runs, benches, corners, spec_rows(config, root))
    missed = sum(line.count("**missed**") + line.count("**not measured**") + line.count("**run failed**") for line in results)

    crossings = ["| Crossing | Devices | Store | Temperature | Resistors and capacitors | vddl |", "|---" * 6 + "|"]
    for name in corners:
        corner = settings[name]
        passives = "typical" if "res" not in corner and "cap" not in corner else f"res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}"
        crossings.append(table_row([name, corner["process"], f"{corner['vdd']} V", f"{corner['temp']} C", passives, f"{corner['params']['vddl']} V"]))

    text = [
        "# Crossed corners",
        "",
        "This document is generated by scripts/crossed_table.py through `make crossed`. Edit neither the tables nor the text by hand.",
        "",
        "The locked corners tt, slow_cold and fast_hot leave out crossings that the specification's ranges allow: a store of 4.5 to 5.2 V over 0 to 70 C, with ss or ff devices and the kit's resistors and capacitors at their own corners. "
        "The short bench of each block was run once at the four crossings below, outside CI. vref is 1.2 V at each of them, and vddl follows the devices as at the locked corners.",
        "",
        "## Crossings",
        "",
        *crossings,
        "",
        "## Results",
        "",
        f"Every figure is one run of `signoff sim {config} BENCH --corner CROSSING --samples 0 -j 1` on the schematic of each block, one thread of ngspice. "
        "A row reads met or missed as signoff sim printed it. "
        "A row that is judged over mismatch samples is left out at --samples 0, so its figure from the nominal sample is shown as printed, unjudged. "
        "The gain, detection, overvoltage and quiescent benches were not run at these crossings.",
        "",
        *results,
        "",
        f"{missed} cells missed a row, were not measured or come from a failed run." if missed else "Every row was met at every crossing.",
        "",
    ]
    return "\n".join(text), missed, incomplete


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--logs", type=pathlib.Path, required=True)
    parser.add_argument("--config", default="benches/crossed.toml")
    parser.add_argument("--root", type=pathlib.Path, default=pathlib.Path("."))
    parser.add_argument("--out", type=pathlib.Path, required=True)
    args = parser.parse_args(argv)

    try:
        runs = {}
        for bench in args.benches:
            for corner in args.corners:
                log = args.logs / f"{bench}_{corner}.log"
                if not log.is_file():
                    raise RunError(f"{bench} at {corner}: no output in {log}")
                runs[bench, corner] = parse_run(log.read_text(errors="replace"), bench, corner)
        text, missed, incomplete = document(runs, args.benches, args.corners, args.config, args.root)
        if incomplete:
            raise RunError("not printed: " + ", ".join(incomplete))
    except RunError as error:
        print(f"crossed_table: {error}", file=sys.stderr)
        return 1

    args.out.write_text(text)
    print(f"crossed_table: wrote {args.out}, {missed} cells missed, not measured or failed")
    return 2 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
