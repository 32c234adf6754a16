"""Draws the figures that bin/tecapa plots describes in .series files.

Each SPEC.series gives SPEC.png and SPEC.txt beside it. The series arrive finished, so this
script selects, averages and converts nothing.
"""

import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

GENERATOR = "tecapa: bin/tecapa plots (tcl/plot.py)"
PALETTE = ["#1f77b4", "#d62728", "#2ca02c", "#ff7f0e", "#9467bd",
           "#8c564b", "#e377c2", "#7f7f7f", "#17becf", "#bcbd22"]
STYLES = {
    "line": {"linestyle": "-", "marker": "o", "markersize": 3},
    "dashed": {"linestyle": "--", "marker": "o", "markersize": 3},
    "plain": {"linestyle": "-", "marker": None},
    "points": {"linestyle": "none", "marker": "o", "markersize": 3},
    "open": {"linestyle": "none", "marker": "o", "markersize": 4, "fillstyle": "none"},
}
SCALES = ("linear", "log")
KEYWORDS = ("figure", "panel", "series", "band", "hline", "vline")


class SpecError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise SpecError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise SpecError(f"{where}: '{text}' is not a finite number")
    return value


def colour(text, where):
    if not text.isdigit() or int(text) >= len(PALETTE):
        raise SpecError(f"{where}: colour '{text}' is not 0 to {len(PALETTE) - 1}")
    return PALETTE[int(text)]


def read_spec(path):
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except OSError as problem:
        raise SpecError(f"{path}: {problem.strerror}") from None
    figure = None
    panels = {}
    items = []
    current = None
    for number_of_line, line in enumerate(lines, 1):
        where = f"{path} line {number_of_line}"
        if line == "":
            continue
        fields = line.split("\t")
        keyword = fields[0]
        if keyword not in KEYWORDS:
            if current is None or len(fields) != 2:
                raise SpecError(f"{where}: unreadable line '{line}'")
            current["points"].append((number(fields[0], where), number(fields[1], where)))
            continue
        current = None
        if keyword == "figure":
            if figure is not None or len(fields) != 3 or not fields[2].isdigit() or int(fields[2]) < 1:
                raise SpecError(f"{where}: a figure line needs a title and a column count, once")
            figure = {"title": fields[1], "columns": int(fields[2])}
        elif keyword == "panel":
            if len(fields) != 7 or fields[4] not in SCALES or fields[6] not in SCALES:
                raise SpecError(f"{where}: a panel line needs index, title, x label, x scale, y label, y scale")
            if fields[1] in panels:
                raise SpecError(f"{where}: panel {fields[1]} given twice")
            panels[fields[1]] = {"title": fields[2], "xlabel": fields[3], "xscale": fields[4],
                                 "ylabel": fields[5], "yscale": fields[6]}
        elif keyword == "series":
            if len(fields) != 5 or fields[3] not in STYLES:
                raise SpecError(f"{where}: a series line needs panel, name, style and colour")
            current = {"kind": "series", "panel": fields[1], "name": fields[2], "style": fields[3],
                       "colour": colour(fields[4], where), "points": [], "where": where}
            items.append(current)
        elif keyword == "band":
            if len(fields) != 6:
                raise SpecError(f"{where}: a band line needs panel, name, low, high and colour")
            low, high = number(fields[3], where), number(fields[4], where)
            if low > high:
                raise SpecError(f"{where}: the band's low end {low} lies above its high end {high}")
            items.append({"kind": "band", "panel": fields[1], "name": fields[2], "low": low, "high": high,
                          "colour": colour(fields[5], where), "where": where})
        else:
            if len(fields) != 5:
                raise SpecError(f"{where}: a {keyword} line needs panel, name, value and colour")
            items.append({"kind": keyword, "panel": fields[1], "name": fields[2],
                          "value": number(fields[3], where), "colour": colour(fields[4], where), "where": where})
    if figure is None:
        raise SpecError(f"{path}: no figure line")
    if not panels:
        raise SpecError(f"{path}: no panel")
    for item in items:
        if item["panel"] not in panels:
            raise SpecError(f"{item['where']}: no panel {item['panel']}")
        if item["kind"] == "series" and not item["points"]:
            raise SpecError(f"{item['where']}: series '{item['name']}' has no points")
    for name in panels:
        if not any(item["kind"] == "series" and item["panel"] == name for item in items):
            raise SpecError(f"{path}: panel {name} has no series")
    return figure, panels, items


def style_rules():
    matplotlib.rcdefaults()
    matplotlib.rcParams.update({
        "font.family": "DejaVu Sans",
        "font.size": 8,
        "axes.grid": True,
        "grid.alpha": 0.3,
        "legend.fontsize": 6,
        "figure.dpi": 100,
        "savefig.dpi": 100,
    })


def summary_lines(figure, panels, items):
    lines = [f"figure {figure['title']}"]
    for name, panel in panels.items():
        lines.append(f"panel {name} {panel['title']}")
    for item in items:
        head = f"{item['kind']} {item['panel']} {item['name']}"
        if item["kind"] == "series":
            points = item["points"]
            lines.append(f"{head}: {len(points)} points, first {points[0][0]:.6g} {points[0][1]:.6g},"
                         f" last {points[-1][0]:.6g} {points[-1][1]:.6g}")
        elif item["kind"] == "band":
            lines.append(f"{head}: {item['low']:.6g} to {item['high']:.6g}")
        else:
            lines.append(f"{head}: {item['value']:.6g}")
    return lines


def draw(path):
    figure, panels, items = read_spec(path)
    columns = figure["columns"]
    rows = (len(panels) + columns - 1) // columns
    style_rules()
    canvas, axes = pyplot.subplots(rows, columns, figsize=(5.0 * columns, 3.4 * rows), squeeze=False)
    places = {}
    for place, (name, panel) in enumerate(panels.items()):
        ax = axes[place // columns][place % columns]
        places[name] = ax
        ax.set_title(panel["title"])
        ax.set_xlabel(panel["xlabel"])
        ax.set_ylabel(panel["ylabel"])
        ax.set_xscale(panel["xscale"])
        ax.set_yscale(panel["yscale"])
    for place in range(len(panels), rows * columns):
        axes[place // columns][place % columns].set_visible(False)
    for item in items:
        ax = places[item["panel"]]
        if item["kind"] == "series":
            xs = [point[0] for point in item["points"]]
            ys = [point[1] for point in item["points"]]
            ax.plot(xs, ys, color=item["colour"], label=item["name"], linewidth=1, **STYLES[item["style"]])
        elif item["kind"] == "band":
            ax.axhspan(item["low"], item["high"], color=item["colour"], alpha=0.15, label=item["name"])
        elif item["kind"] == "hline":
            ax.axhline(item["value"], color=item["colour"], linestyle=":", linewidth=1, label=item["name"])
        else:
            ax.axvline(item["value"], color=item["colour"], linestyle=":", linewidth=1, label=item["name"])
    for ax in places.values():
        ax.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), borderaxespad=0.0)
    canvas.suptitle(figure["title"])
    canvas.tight_layout()
    stem = path[: -len(".series")]
    canvas.savefig(stem + ".png", format="png", bbox_inches="tight",
                   metadata={"Software": GENERATOR, "Title": figure["title"]})
    pyplot.close(canvas)
    with open(stem + ".txt", "w", encoding="utf-8") as handle:
        handle.write("\n".join(summary_lines(figure, panels, items)) + "\n")


def main(arguments):
    if not arguments:
        print("usage: plot.py SPEC.series...", file=sys.stderr)
        return 2
    for path in arguments:
        if not path.endswith(".series"):
            print(f"plot.py: {path} is not a .series file", file=sys.stderr)
            return 2
        try:
            draw(path)
        except SpecError as problem:
            print(f"plot.py: {problem}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
