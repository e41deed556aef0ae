#!/usr/bin/env python3
"""Datasheet plots from the model's records in doc/runs/: python3 doc/plots.py."""

import sys
from pathlib import Path

DOC = Path(__file__).resolve().parent
RUNS = DOC / "runs"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def tables(path):
    """The '## NAME WORDS' tables of a record: [(words, columns, rows)], rows as lists of floats."""
    found = []
    lines = Path(path).read_text().splitlines()
    index = 0
    while index < len(lines):
        if not lines[index].startswith("## "):
            index += 1
            continue
        words = lines[index][3:].split()
        columns = lines[index + 1].split() if index + 1 < len(lines) else []
        rows = []
        index += 2
        while index < len(lines) and lines[index].strip():
            try:
                row = [float(value) for value in lines[index].split()]
            except ValueError:
                break
            if len(row) != len(columns):
                break
            rows.append(row)
            index += 1
        if not rows:
            raise ValueError(f"{path}: table '{' '.join(words)}' has no rows")
        found.append((words, columns, rows))
    return found


def column(columns, rows, name):
    position = columns.index(name)
    return [row[position] for row in rows]


def by_corner(found, name):
    """One table of each corner: the trimmed codes where the record has them."""
    chosen = {}
    for words, columns, rows in found:
        if words[0] != name:
            continue
        corner = words[1]
        if corner not in chosen or (len(words) > 2 and words[2].startswith("trimmed")):
            chosen[corner] = (words, columns, rows)
    missing = [corner for corner in CORNERS if corner not in chosen]
    if missing:
        raise ValueError(f"no {name} table at {', '.join(missing)}")
    return [chosen[corner] for corner in CORNERS]


def codes_label(words):
    return f"{words[1]}, {words[2].replace('_', ' ')} {' '.join(words[3:])}" if len(words) > 3 else words[1]


def save(figure, name):
    path = DOC / name
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    size = path.stat().st_size
    print(f"{path.relative_to(DOC.parent)}: {size / 1024:.0f} kB")
    if size > 60 * 1024:
        raise ValueError(f"{path} is {size / 1024:.0f} kB, over 60 kB")


def main():
    try:
        import matplotlib
    except ImportError:
        print("error: matplotlib is not installed, so no plot was made", file=sys.stderr)
        return 1
    matplotlib.use("Agg")
    from matplotlib import pyplot, ticker

    try:
        linearity = tables(RUNS / "linearity.txt")
        allan = tables(RUNS / "allan.txt")

        figure, axes = pyplot.subplots(figsize=(5.2, 3.6))
        for words, columns, rows in by_corner(linearity, "f_gamma"):
            axes.plot(column(columns, rows, "gamma_ppm"), [f / 1e3 for f in column(columns, rows, "f_hz")],
                      color=COLOURS[words[1]], label=codes_label(words))
        axes.set_xlabel("gamma (ppm)")
        axes.set_ylabel("f (kHz)")
        axes.set_title("f against gamma, model (runs/linearity.txt)", fontsize=10)
        axes.grid(alpha=0.3)
        axes.legend(fontsize=8)
        save(figure, "f_gamma.png")

        figure, axes = pyplot.subplots(figsize=(5.2, 3.6))
        for words, columns, rows in by_corner(linearity, "duty_rb"):
            change = [100 * (ratio - 1) for ratio in column(columns, rows, "rb_ratio")]
            duty = column(columns, rows, "duty_pct")
            inside = column(columns, rows, "in_sweep")
            colour = COLOURS[words[1]]
            axes.plot([x for x, keep in zip(change, inside) if keep], [y for y, keep in zip(duty, inside) if keep],
                      color=colour, marker=".", label=codes_label(words))
            outside = [(x, y) for x, y, keep in zip(change, duty, inside) if not keep]
            if outside:
                axes.plot(*zip(*outside), linestyle="none", marker="o", markerfacecolor="none", color=colour)
        axes.set_xlabel("R_B against R_bo (%)")
        axes.set_ylabel("duty cycle (%)")
        axes.set_title("duty against R_B at gamma 0, model (runs/linearity.txt)", fontsize=10)
        axes.grid(alpha=0.3)
        axes.legend(fontsize=8, title="open: outside DA2's sweep", title_fontsize=7)
        save(figure, "duty_rb.png")

        figure, axes = pyplot.subplots(figsize=(5.2, 3.6))
        for words, columns, rows in by_corner(allan, "noise_gate"):
            axes.loglog(column(columns, rows, "gate_ms"), column(columns, rows, "total"), color=COLOURS[words[1]],
                        marker=".", label=words[1])
        axes.axhline(2.0, color="grey", linestyle="--", linewidth=0.8, label="2 ppm at 1 ms (stretch)")
        axes.yaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
        axes.yaxis.set_minor_formatter(ticker.FormatStrFormatter("%g"))
        axes.xaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
        axes.set_xlabel("gate time (ms)")
        axes.set_ylabel("deviation of gamma (ppm)")
        axes.set_title("noise against gate, model estimated from .noise (runs/allan.txt)", fontsize=9)
        axes.grid(alpha=0.3, which="both")
        axes.legend(fontsize=8)
        save(figure, "noise_gate.png")
    except (OSError, ValueError, IndexError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
