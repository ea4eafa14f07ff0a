"""Helpers shared by the datasheet's plot scripts."""

import contextlib
import io
import os
import runpy
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
# a palette of 32 colours keeps a line plot well under 100 kB
COLOURS = 32


class PlotError(Exception):
    pass


def bench_arguments(description, bench, run, corner, output):
    """The options of a plot drawn from one bench's run at one corner, and that run's folder."""
    import argparse

    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--run", default=run)
    parser.add_argument("--corner", default=corner)
    parser.add_argument("--output", default=output)
    args = parser.parse_args()
    return args, Path(args.run, "spec", bench, args.corner)


def printed(text):
    """The 'name = value' lines of a bench's output, as a dict of strings."""
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        if equals and name.strip() and " " not in name.strip():
            figures[name.strip()] = value.strip()
    return figures


def rerun_post(post, folder, table):
    """Runs a bench's post script on one run folder, as signoff does, and returns its globals and
    the figures it printed. A missing table or one the script refuses is a PlotError."""
    folder = Path(folder)
    if not (folder / table).is_file():
        raise PlotError(f"{folder / table}: no such file")
    output = io.StringIO()
    saved = os.environ.get("SIGNOFF_DIR")
    os.environ["SIGNOFF_DIR"] = str(folder)
    try:
        with contextlib.redirect_stdout(output):
            names = runpy.run_path(str(ROOT / post), run_name="__main__")
    except (ValueError, KeyError, SystemExit) as error:
        raise PlotError(f"{folder}: {post} stopped: {error}") from None
    finally:
        if saved is None:
            del os.environ["SIGNOFF_DIR"]
        else:
            os.environ["SIGNOFF_DIR"] = saved
    return names, printed(output.getvalue())


def check_recorded(folder, figures, names, log="post.log"):
    """The figures of a rerun must read exactly as the run printed them in its own log."""
    path = Path(folder, log)
    if not path.is_file():
        raise PlotError(f"{path}: no such file, so the run's own figures can't be checked")
    recorded = printed(path.read_text())
    for name in names:
        if name not in recorded:
            raise PlotError(f"{path}: no line '{name} = ...'")
        if recorded[name] != figures.get(name):
            raise PlotError(f"{folder}: {name} reads {figures.get(name)} from the table but the run printed "
                            f"{recorded[name]}")
    return recorded


def conditions(folder):
    """Process, supply and temperature from the title line that signoff writes into run.sp, or, for a
    command bench, from the models, .temp and vdd of its header.spice."""
    import re

    run, header = Path(folder, "run.sp"), Path(folder, "header.spice")
    if not run.is_file() and header.is_file():
        text = header.read_text()
        process = re.search(r"(?m)^\.lib \S*cornerMOShv\.lib mos_([a-z]+)", text)
        temp = re.search(r"(?m)^\.temp (\S+)", text)
        vdd = re.search(r"(?m)^\.param vdd=(\S+)", text)
        if not (process and temp and vdd):
            raise PlotError(f"{header}: no hv MOS corner, .temp or vdd")
        return f"{process[1]}, {vdd[1]} V, {temp[1]} C"
    try:
        title = run.read_text().splitlines()[0]
    except (OSError, IndexError):
        raise PlotError(f"{run}: no title line") from None
    if not title.startswith("* run at "):
        raise PlotError(f"{run}: unexpected title line: {title}")
    return title[len("* run at "):].split(", res")[0]


def save(figure, path):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB")
    image.quantize(colors=COLOURS, method=Image.Quantize.FASTOCTREE).save(path, optimize=True)
