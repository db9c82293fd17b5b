"""gm/ID charts of both devices at the typical corner, drawn from the device tables."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from matplotlib import colormaps
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from . import lookup
from .build import DEVICES, TableError

CORNER = "mos_tt"
TEMPERATURE = 27
VDS = 0.6
VSB = 0.0
LENGTHS = (0.13, 0.35, 1.0, 5.0)

SIZE_LIMIT = 100_000
DPI = 100

# Below about 1 pA the drain current is mostly leakage and gm can even turn negative, so gm/ID
# there says nothing about the channel.
LEAST_CURRENT = 1e-12
LEAST_GM_ID = 2.0

# Fixed PNG metadata, so a rerun on the same tables writes the same bytes
METADATA = {"Software": None}


class ChartError(RuntimeError):
    pass


@dataclass(frozen=True)
class Chart:
    name: str
    title: str
    x: str
    y: str
    x_label: str
    y_label: str
    x_log: bool = False
    y_log: bool = False
    y_scale: float = 1.0
    strong_side: bool = True


CHARTS = (
    Chart("gm_id_ic", "gm/ID against IC", "ic", "gm_id", "inversion coefficient IC",
          "gm/ID (1/V)", x_log=True, strong_side=False),
    Chart("ft_gm_id", "fT against gm/ID", "gm_id", "ft", "gm/ID (1/V)", "fT (GHz)",
          y_log=True, y_scale=1e-9),
    Chart("gm_gds_gm_id", "gm/gds against gm/ID", "gm_id", "gm_gds", "gm/ID (1/V)",
          "intrinsic gain gm/gds", y_log=True),
    Chart("id_w_gm_id", "ID/W against gm/ID", "gm_id", "id_w", "gm/ID (1/V)",
          "ID/W (A/um)", y_log=True),
)


def curves(table, lengths):
    """Lookup values along VGS at each length, NaN where the curve is not meaningful."""
    vgs = table.axes["vgs_v"]
    values = table.at(np.asarray(lengths, dtype=float)[:, None], vgs[None, :], VDS, VSB)
    keep = (values["id"] >= LEAST_CURRENT) & (values["gm_id"] >= LEAST_GM_ID)
    shown = {name: np.where(keep, value, np.nan) for name, value in values.items()}

    # Below its peak gm/ID falls again a little, which would fold every curve drawn against
    # gm/ID back on itself. Those charts keep the strong side only, as vgs_for_gm_id does.
    peak = np.argmax(values["gm_id"], axis=1)
    shown["strong"] = np.arange(vgs.size)[None, :] >= peak[:, None]
    return shown


def draw(chart, sets, lengths, path):
    # fixed margins, because constrained layout takes twice as long as the drawing itself
    figure = Figure(figsize=(9.0, 3.8))
    FigureCanvasAgg(figure)
    axes = figure.subplots(1, len(sets), sharex=True, sharey=True)
    figure.subplots_adjust(left=0.08, right=0.985, bottom=0.13, top=0.85, wspace=0.06)
    colours = colormaps["viridis"](np.linspace(0.0, 0.85, len(lengths)))
    for panel, (device, values) in zip(axes, sets.items()):
        for index, length in enumerate(lengths):
            y = values[chart.y][index] * chart.y_scale
            if chart.strong_side:
                y = np.where(values["strong"][index], y, np.nan)
            panel.plot(values[chart.x][index], y,
                       color=colours[index], linewidth=1.4, label=f"L = {length:g} um")
        if chart.x_log:
            panel.set_xscale("log")
        if chart.y_log:
            panel.set_yscale("log")
        panel.set_title(device, fontsize=10)
        panel.set_xlabel(chart.x_label)
        panel.grid(True, which="major", linewidth=0.5, alpha=0.5)
    axes[0].set_ylabel(chart.y_label)
    axes[-1].legend(fontsize=8, frameon=False)
    figure.suptitle(f"{chart.title}, {CORNER}, {TEMPERATURE} C, VDS {VDS:g} V, VSB {VSB:g} V",
                    fontsize=11)
    return save(figure, path, "chart", ChartError)


def save(figure, path, what, error):
    """Writes the figure as a PNG that does not change between runs, within the size limit."""
    path = Path(path)
    figure.savefig(path, dpi=DPI, metadata=METADATA)

    # An oversize image is removed so that it cannot be committed by mistake.
    size = path.stat().st_size
    if size > SIZE_LIMIT:
        path.unlink()
        raise error(f"{what} {path} is {size} bytes, over the {SIZE_LIMIT} byte limit")
    return size


def write(tables, out, lengths=LENGTHS):
    tables, out = Path(tables), Path(out)
    sets = {device: curves(lookup.load(device, CORNER, TEMPERATURE, tables), lengths)
            for device in DEVICES}
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for chart in CHARTS:
        path = out / f"{chart.name}.png"
        size = draw(chart, sets, lengths, path)
        print(f"charts: wrote {path} ({size} bytes)")
        written.append(path)
    return written


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m ninversionsizer.tables.charts")
    parser.add_argument("--tables", type=Path, default=Path("build/tables"))
    parser.add_argument("--out", type=Path, default=Path("doc/tables"))
    parser.add_argument("--lengths", type=float, nargs="+", default=list(LENGTHS),
                        help="channel lengths in um, %(default)s by default")
    options = parser.parse_args(arguments)
    try:
        write(options.tables, options.out, options.lengths)
    except (TableError, ChartError) as error:
        print(f"charts: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
