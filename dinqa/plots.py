"""Plots of the datasheet, drawn with matplotlib from the runs that dinqa.datasheet has read."""

import textwrap
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dinqa import datasheet
from dinqa.datasheet import CORNERS, ENERGY_BUDGET

WIDTH_IN = 7.0
HEIGHT_IN = 3.0
DPI = 90
PREFIX = "datasheet"
FOOTER_CHARACTERS = 150
COLOURS = {"tt": "#222222", "ss": "#1f5fbf", "ff": "#c0392b", "sf": "#27915a", "fs": "#b8860b"}
LEVEL_NAMES = {"0.03125": "1/32 VDD", "0.5": "1/2 VDD", "0.96875": "31/32 VDD"}


@dataclass
class Figure:
    name: str
    caption: str
    source: str
    draw: object = None

    @property
    def path(self):
        return f"{PREFIX}/{self.name}.png"


def transfer(inputs):
    curves = datasheet.sweep_rows(inputs.results)
    runs = sorted({run.describe() for run, _ in curves.values()})
    row = inputs.configuration.rows["column_error"]
    netlists = sorted({datasheet.simulated(value, row) for value in datasheet.values_of(inputs.results, "column_error")
                       if value.where in curves})
    source = f"{'; '.join(runs)}, simulated on {' and '.join(datasheet.netlist_words(netlist) for netlist in netlists)}"

    def draw(figure):
        voltage, code = figure.subplots(1, 2)
        for corner, (_, rows) in curves.items():
            counts = [entry[0] for entry in rows]
            voltage.plot(counts, [entry[4] for entry in rows], marker=".", color=COLOURS.get(corner), label=corner)
            code.plot(counts, [entry[1] for entry in rows], marker=".", drawstyle="steps-mid", color=COLOURS.get(corner),
                      label=corner)
        code.plot(range(17), [min(2 * count, 31) for count in range(17)], color="#999999", linestyle=":", label="2n")
        voltage.set(xlabel="count", ylabel="CL before conversion, V", xticks=range(0, 17, 2))
        code.set(xlabel="count", ylabel="CODE", xticks=range(0, 17, 2), yticks=range(0, 33, 4))
        voltage.legend(fontsize=7, ncol=2)
        code.legend(fontsize=7, ncol=2)

    caption = ("Column voltage at the end of COMPUTE and the code against the count at the five corners, decoded by "
               f"dinqa.measure from the sweep's raw files of the {source}.")
    return Figure("transfer", caption, source, draw)


def margins(inputs):
    column = {value.corner: value for value in datasheet.values_of(inputs.results, "column_error") if value.where in CORNERS}
    alone = {value.corner: value for value in datasheet.values_of(inputs.column_results, "column_error")
             if value.where in CORNERS}
    margin = {value.corner: value for value in datasheet.values_of(inputs.results, "decode_margin") if value.where in CORNERS}
    corners = [corner for corner in CORNERS if corner in column and corner in margin]
    if not corners:
        raise datasheet.DatasheetError("no corner has both a column error and a decode margin")
    row = inputs.configuration.rows["column_error"]
    netlists = sorted({datasheet.simulated(column[corner], row) for corner in corners})
    runs = sorted({column[corner].run.describe() for corner in corners} | {margin[corner].run.describe() for corner in corners})
    words = " and ".join(datasheet.netlist_words(netlist) for netlist in netlists)
    source = (f"{'; '.join(runs)}, simulated on {words}; the column alone from the {inputs.column_run.describe()}, "
              "simulated on its extracted layout")
    column_limit = inputs.configuration.rows["column_error"].high
    margin_limit = inputs.configuration.rows["decode_margin"].low

    def draw(figure):
        left, right = figure.subplots(1, 2)
        places = range(len(corners))
        left.bar([place - 0.2 for place in places], [column[corner].value for corner in corners], 0.4,
                 color="#1f5fbf", label="in dinqa_top")
        left.bar([place + 0.2 for place in places], [alone[corner].value if corner in alone else 0 for corner in corners],
                 0.4, color="#9ab8e6", label="column alone")
        left.axhline(column_limit, color="#c0392b", linestyle="--", label=f"limit {column_limit:g}")
        left.set(xticks=list(places), xticklabels=corners, ylabel="column error, LSB", ylim=(0, 1.1 * column_limit))
        left.legend(fontsize=7)
        right.bar(list(places), [margin[corner].value for corner in corners], 0.5, color="#27915a", label="transistors")
        if inputs.model:
            right.plot(list(places), [inputs.model[corner]["decode_margin"] for corner in corners], "o", color="#222222",
                       label="model")
        right.axhline(margin_limit, color="#c0392b", linestyle="--", label=f"limit {margin_limit:g}")
        right.set(xticks=list(places), xticklabels=corners, ylabel="decode margin, LSB", ylim=(0, 1.1))
        right.legend(fontsize=7, loc="lower right")

    if inputs.model:
        source += f"; the model's decode margin from its runs in {inputs.model_folder}"
    caption = ("Column error before conversion and decode margin at each corner, in LSB of the corner's supply, "
               f"from the values of the {source}.")
    return Figure("margins", caption, source, draw)


def offsets(inputs):
    samples = datasheet.offsets_by_level(inputs.results)
    row = inputs.configuration.rows["comparator_offset"]
    values = datasheet.values_of(inputs.results, "comparator_offset")
    netlists = sorted({datasheet.simulated(value, row) for value in values})
    runs = sorted({run.describe() for run, _ in samples.values()})
    count = max(len(offsets) for _, offsets in samples.values())
    source = f"{'; '.join(runs)}, simulated on {' and '.join(datasheet.netlist_words(netlist) for netlist in netlists)}"
    share_mv = 1e3 * datasheet.corner_vdd(inputs.configuration, "tt") / datasheet.LSB_PER_VDD / 4

    def draw(figure):
        axes = figure.subplots()
        for place, (level, (_, offsets)) in enumerate(samples.items()):
            axes.plot(offsets, [place] * len(offsets), "|", markersize=14, color="#1f5fbf")
            sigma = float(np.std(offsets, ddof=1))
            axes.text(2.2 * share_mv, place, f"sigma {sigma:.2f} mV", va="center", fontsize=8)
        axes.axvspan(-share_mv, share_mv, color="#eeeeee", zorder=0,
                     label=f"±{share_mv:.1f} mV, 1/4 LSB at tt, the offset's share at 4 sigma")
        axes.set(yticks=range(len(samples)), yticklabels=[LEVEL_NAMES.get(level, level) for level in samples],
                 xlabel="input-referred offset, mV", xlim=(-2 * share_mv, 3.2 * share_mv), ylim=(-0.6, len(samples) - 0.2))
        axes.legend(fontsize=7, loc="upper left")

    caption = (f"Offset of the comparator in each of its {count} fixed-seed mismatch samples at tt, untrimmed, at three "
               f"input levels, from the comparator bench's tables of the {source}.")
    return Figure("offset", caption, source, draw)


def energy(inputs):
    figures = inputs.breakdown.figures
    lines = [(short, budget, figures[name] if name else None) for _, short, budget, name, _ in ENERGY_BUDGET]
    source = f"{inputs.breakdown.run.describe()}, simulated on {datasheet.netlist_words(inputs.breakdown.netlist)}"

    def draw(figure):
        axes = figure.subplots()
        places = range(len(lines))
        axes.barh([place + 0.2 for place in places], [budget or 0 for _, budget, _ in lines], 0.4, color="#cccccc",
                  label=f"budget, {datasheet.ENERGY_LIMIT_PJ:g} pJ in all")
        axes.barh([place - 0.2 for place in places], [measured or 0 for _, _, measured in lines], 0.4, color="#1f5fbf",
                  label=f"measured, {figures['total_pj']:.2f} pJ in all")
        axes.set(yticks=list(places), yticklabels=[short for short, _, _ in lines], xlabel="energy per evaluation at tt, pJ")
        axes.invert_yaxis()
        axes.legend(fontsize=7, loc="lower right")

    caption = ("Energy per evaluation by block at tt, 1.8 V, 27 C, averaged over the seventeen counts, against the "
               f"energy budget, from the {source}.")
    return Figure("energy", caption, source, draw)


def figures(inputs):
    """Every plot's data and caption; reading the runs happens here, before anything is drawn."""
    return [transfer(inputs), margins(inputs), offsets(inputs), energy(inputs)]


def render(entries, folder):
    """Draws each figure as a small PNG under folder, with its source in the corner."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    folder = Path(folder)
    (folder / PREFIX).mkdir(parents=True, exist_ok=True)
    for entry in entries:
        figure = pyplot.figure(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
        entry.draw(figure)
        footer = textwrap.wrap(entry.source, FOOTER_CHARACTERS)
        figure.text(0.005, 0.005, "\n".join(footer), fontsize=6, color="#555555", ha="left", va="bottom")
        figure.tight_layout(rect=(0, 0.01 + 0.035 * len(footer), 1, 1))
        figure.savefig(folder / entry.path, dpi=DPI, metadata={"Software": None})
        pyplot.close(figure)
    return entries
