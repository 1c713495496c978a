"""Writes doc/figures.rst, the datasheet's tables of figures, from one run of signoff on every configuration.

    python3 -m drawnasync.datasheet RUN [BUILD] > doc/figures.rst

RUN names the run in the text (the command and the commit). BUILD is the folder that signoff wrote,
build/signoff by default. Every row of the configurations in signoff/ must have a value there.
"""

import csv
import json
import re
import statistics
import sys
import tomllib
from pathlib import Path

CONFIGURATIONS = ("drawnasync", "opamp", "rc1", "rc2", "comparator", "dac_switch", "bias", "adsm")
TYPICAL = "tt_1v80_27"
CORNERS = ("tt_1v80_27", "ss_1v62_m40", "ss_1v62_125", "ff_1v98_m40", "ff_1v98_125")

# what each bench of the modulator's configuration simulates; a drawn cell's own configuration
# simulates that cell extracted and the other cells as schematics
SOURCES = {
    "top": "whole modulator extracted",
    "mismatch": "whole modulator extracted",
    "sampler": "whole modulator extracted",
    "loop1": "op-amp, rc1 and bias extracted",
    "loop2": "op-amp, rc2 and bias extracted",
    "startup": "bias extracted",
    "comparator": "comparator, DAC switches and bias extracted",
    "rc1": "rc1 extracted",
    "rc2": "rc2 extracted",
    "model": "model fitted at the corner",
    "decimator": "RTL in Icarus",
    "flow": "routed layout",
    "opamp": "layout",
}

PRINTED = re.compile(r"^([a-z_][a-z0-9_]*) = ([-+0-9.eE]+)$")


def load(path):
    """A configuration with the files that it includes, in order."""
    path = Path(path)
    data = tomllib.loads(path.read_text())
    included = data.pop("include", None)
    merged = load(included) if included else {}
    for key, value in data.items():
        if isinstance(value, list):
            merged[key] = merged.get(key, []) + value
        else:
            merged[key] = value
    return merged


def values(build, name):
    """Values of each row by where they were taken, from signoff's values.csv."""
    table = Path(build, name, "spec", "values.csv")
    rows = {}
    with table.open() as handle:
        for record in csv.DictReader(handle):
            rows.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    return rows


def number(value):
    if value is None:
        return "--"
    magnitude = abs(value)
    if magnitude != 0 and (magnitude < 1e-3 or magnitude >= 1e5):
        return f"{value:.3g}"
    return f"{value:.4g}"


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {number(row['min'])}")
    if "max" in row:
        parts.append(f"at most {number(row['max'])}")
    return ", ".join(parts)


def source(row, drawn=None):
    bench = row["figure"].split(".")[0]
    if bench not in SOURCES:
        raise ValueError(f"row {row['name']}: no source known for bench {bench}")
    if drawn == "adsm":
        return "whole modulator extracted"
    return f"{drawn} extracted, other cells schematic" if drawn else SOURCES[bench]


def figure_rows(configuration, measured, label="", drawn=None):
    lines = []
    for row in configuration["spec"]:
        found = measured.get(row["name"])
        if not found:
            raise ValueError(f"row {row['name']} has no value in this run")
        numbers = [value for _, value in found]
        typical = [value for where, value in found if where == TYPICAL]
        if row.get("samples"):
            typical_text = f"{number(statistics.median(numbers))} (median)"
        else:
            typical_text = number(typical[0]) if typical else "--"
        corners = sorted({where.split(" ")[0] for where, _ in found}, key=lambda corner: CORNERS.index(corner)
                         if corner in CORNERS else len(CORNERS))
        text = row.get("about", row["name"]).replace("|", "\\|")
        if row.get("stretch"):
            text += " (stretch)"
        lines.append([row["name"] + label, text, limit(row), number(min(numbers)), typical_text, number(max(numbers)),
                      row.get("unit", ""), source(row, drawn), ", ".join(corners) if len(corners) < 5 else "all five"])
    return lines


def table(header, lines, widths):
    out = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for index, line in enumerate([header] + lines):
        for column, cell in enumerate(line):
            out.append(f"   {'*' if column == 0 else ' '} - {cell}")
    return out


def printed(log):
    figures = {}
    for line in Path(log).read_text().splitlines():
        found = PRINTED.match(line.strip())
        if found:
            figures[found.group(1)] = float(found.group(2))
    return figures


def model_parameters(build):
    """The model's fitted parameters and figures at each corner, from its command logs."""
    names = ["r1_kohm", "r2_kohm", "r3_kohm", "r4_kohm", "c1_pf", "c2_pf", "gain1_db", "pole1_khz", "gain2_db",
             "pole2_khz", "vh_mv", "offset_mv", "delay_ns", "noise_nv_rthz", "f0_formula_mhz", "f0_model_mhz",
             "f0_transistor_mhz", "f0_error_pct", "sndr_db", "sndr_dual_db"]
    columns = {}
    for corner in CORNERS:
        log = Path(build, "drawnasync", "spec", "model", corner, "command.log")
        figures = printed(log)
        missing = [name for name in names if name not in figures]
        if missing:
            raise ValueError(f"{log}: no value for {', '.join(missing)}")
        columns[corner] = figures
    return [[name] + [number(columns[corner][name]) for corner in CORNERS] for name in names]


def mismatch_spread(build, corners=("ss_1v62_m40", "ss_1v62_125")):
    """Mean and standard deviation of the zero-input D over the mismatch samples, beside the worst one."""
    rows = []
    for corner in corners:
        folders = sorted(Path(build, "drawnasync", "spec", "mismatch").glob(f"{corner}_sample_*"))
        duties = []
        for folder in folders:
            figures = printed(folder / "post.log")
            if "duty_sample" not in figures:
                raise ValueError(f"{folder / 'post.log'}: no duty_sample")
            duties.append(figures["duty_sample"])
        if len(duties) < 2:
            raise ValueError(f"{len(duties)} mismatch samples at {corner}")
        worst = max(duties, key=lambda duty: abs(duty - 0.5))
        rows.append([corner, str(len(duties)), f"{statistics.mean(duties):.5f}", f"{statistics.stdev(duties):.5f}",
                     f"{worst:.5f}", f"{abs(worst - 0.5):.5f}"])
    return rows


def drawn_cells(build):
    """Area and wiring capacitance of each drawn cell, from its own configuration's report."""
    rows = []
    for name in CONFIGURATIONS[1:]:
        report = Path(build, name, "report.json")
        figures = json.loads(report.read_text()).get("figures", {})
        if f"{name}.area_um2" not in figures or f"{name}.wiring_fF" not in figures:
            raise ValueError(f"{report}: no area or wiring capacitance of {name}")
        rows.append([name, f"{figures[f'{name}.area_um2']:.1f}", f"{figures[f'{name}.wiring_fF']:.1f}"])
    return rows


def bench_figures(build, bench):
    log = Path(build, "drawnasync", "spec", bench, TYPICAL, "command.log")
    figures = printed(log)
    if not figures:
        raise ValueError(f"{log}: no figures")
    return [[name, number(value)] for name, value in figures.items()]


def main(argv):
    if len(argv) not in (1, 2):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    run, build = argv[0], Path(argv[1] if len(argv) > 1 else "build/signoff")
    try:
        lines = []
        for name in CONFIGURATIONS:
            alone = name != CONFIGURATIONS[0]
            lines += figure_rows(load(f"signoff/{name}.toml"), values(build, name), f" ({name})" if alone else "",
                                 name if alone else None)
        cells = drawn_cells(build)
        model = model_parameters(build)
        spread = mismatch_spread(build)
        decimator = bench_figures(build, "decimator")
        flow = bench_figures(build, "flow")
    except (OSError, ValueError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    out = [f".. generated by python3 -m drawnasync.datasheet from {run}; do not edit", ""]
    out += ["Figures of every row", "~~~~~~~~~~~~~~~~~~~~", "",
            f"Every figure below comes from {run}. Min and max are taken over the corners and samples "
            f"that the row names, and typ is the value at {TYPICAL}. A row marked with a cell's name, such as "
            f"(opamp), is one of that cell's own configuration (signoff/opamp.toml), which judges the drawn cell "
            f"alone.", ""]
    out += table(["row", "figure", "limit", "min", "typ", "max", "unit", "source", "corners"], lines,
                 [14, 30, 10, 7, 7, 7, 5, 12, 10])
    out += ["", "Mismatch spread", "~~~~~~~~~~~~~~~", "",
            "Zero-input duty cycle D of the extracted whole over the fixed-seed mismatch samples of the same run "
            "(``mismatch`` bench), with its sample standard deviation beside the worst sample.", ""]
    out += table(["corner", "samples", "mean D", "sigma(D)", "worst D", "worst \\|D - 0.5\\|"], spread, [16, 8, 10, 10, 10, 12])
    out += ["", "Drawn cells", "~~~~~~~~~~~", "",
            "Area and wiring capacitance of each drawn cell, from its own configuration in the same run.", ""]
    out += table(["cell", "area (um²)", "wiring (fF)"], cells, [16, 12, 12])
    out += ["", "Model parameters at each corner", "~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~", "",
            "The model bench fits these at each corner from its block simulations, in the same run.", ""]
    out += table(["parameter"] + list(CORNERS), model, [16] + [10] * len(CORNERS))
    out += ["", "Decimator bench", "~~~~~~~~~~~~~~~", ""]
    out += table(["figure", "value"], decimator, [30, 12])
    out += ["", "Flow", "~~~~", ""]
    out += table(["figure", "value"], flow, [30, 12])
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
