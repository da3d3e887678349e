"""The datasheet's plots, from the run folders of one whole `signoff run`.

Reads build/signoff/melsense/spec/ (what `make signoff` leaves): the model
bench's run at tt (its sweep record, its three transistor conversions and its
power by block), the temperature bench's runs at each corner and sample, the
wake-up run's waveform at ss_cold and the process bench's runs. Writes small
PNGs into doc/ (the datasheet's figures):

  transfer.png     code against temperature: the model's sweep (1 C steps, both
                   modes) with the three whole-circuit transistor codes
  trim_error.png   error after two-point trim against temperature: the front end
                   on transistors at each corner (nominal and mismatch samples,
                   seven temperatures) and the model's codes over the full sweep
  wakeup.png       the wake-up run at ss_cold: E_L and E_H after PD release, and
                   each code against the settled code and its own ratio's code
  process.png      the process codes of the slow, typical and fast dies at 27 C
                   (nominal and mismatch samples)
  power.png        power by block over one conversion (tt, three temperatures)

Each plot says in its title where its data come from. Exits non-zero when a
run folder or a figure it needs is missing.

    python3 tools/plot_datasheet.py --run build/signoff/melsense --out doc
"""

from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from melsense import conversion, model, trim, waves  # noqa: E402
from melsense.wakeup import wake  # noqa: E402

LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
VDDD = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}


class PlotError(RuntimeError):
    pass


def figures(path: Path) -> dict[str, float]:
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    out: dict[str, float] = {}
    for line in path.read_text(errors="replace").splitlines():
        m = LINE.match(line)
        if m:
            out.setdefault(m[1], float(m[2]))
    return out


def need(found: dict[str, float], key: str, where: Path) -> float:
    if key not in found:
        raise PlotError(f"{key} missing from {where}")
    return found[key]


def runs(spec: Path, bench: str, corner: str) -> list[Path]:
    """The run folders of a bench at a corner: the nominal one first, then the mismatch samples."""
    folder = spec / bench
    found = [p for p in folder.glob(f"{corner}*") if p.is_dir()
             and (p.name == corner or re.fullmatch(rf"{corner}_sample_\d+", p.name))]
    if not found:
        raise PlotError(f"no run of {bench} at {corner} under {folder}")
    return sorted(found, key=lambda p: (p.name != corner, int(p.name.rsplit("_", 1)[1]) if p.name != corner else 0))


def finish(fig, ax, path: Path, title: str, xlabel: str | None, ylabel: str, grid: str = "both",
           **legend) -> None:
    """Labels, grid and legend of a one-axis plot; write it and close it."""
    if xlabel:
        ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title, fontsize=9)
    ax.grid(alpha=0.3, axis=grid)
    ax.legend(**({"fontsize": 8} | legend))
    save(fig, path)


def save(fig, path: Path) -> None:
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def transfer(spec: Path, out: Path) -> None:
    run = spec / "model" / "tt"
    pts = model.points((run / "model" / "sweep.log").read_text())
    got = figures(run / "command.log")
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for mode, label in ((0, "temperature mode (model)"), (1, "process mode (model)")):
        c = model.codes(pts, mode)
        ax.plot(list(c), list(c.values()), lw=1.2, label=label)
    for k, t in enumerate((-20.0, 45.0, 110.0)):
        code = need(got, f"code_tr_{trim.tag(t)}", run / "command.log")
        ax.plot([t], [code], "ko", ms=5, label="whole circuit on transistors" if k == 0 else None)
    finish(fig, ax, out / "transfer.png", "Transfer at tt: model sweep and transistor codes (model bench)",
           "die temperature [C]", "code")


def trim_error(spec: Path, out: Path) -> None:
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    temps = trim.SWEEP
    for corner in CORNERS:
        for k, run in enumerate(runs(spec, "temperature", corner)):
            got = figures(run / "command.log")
            errs = [need(got, f"err_c_{trim.tag(t)}", run / "command.log") for t in temps]
            ax.plot(temps, errs, "-", marker="o", color=COLOURS[corner], lw=0.7, ms=2, alpha=0.6,
                    label=f"{corner}, front end on transistors, mismatch samples" if k == 0 else None)
    run = spec / "model" / "tt" / "model"
    sweep = model.codes(model.points((run / "sweep.log").read_text()), 0)
    at = model.codes(model.points((run / "trim.log").read_text()), 0)
    _, errs = model.trimmed_errors(sweep, at)
    ax.step(list(errs), list(errs.values()), where="mid", color="k", lw=0.8,
            label="tt, model codes, 1 C steps (quantisation included)")
    ax.axhline(2, color="grey", ls="--", lw=0.8)
    ax.axhline(-2, color="grey", ls="--", lw=0.8)
    finish(fig, ax, out / "trim_error.png", "Error after trim at 1.67 and 88.33 C (temperature and model benches)",
           "die temperature [C]", "error after two-point trim [C]", fontsize=7, loc="lower center")


def wakeup(spec: Path, out: Path) -> None:
    run = spec / "wakeup" / "ss_cold"
    w = waves.read(run / "wakeup.txt")
    vdd = VDDD["ss_cold"]
    values = wake(w, vdd)
    found = conversion.conversions(w, vdd)
    released = w.crossings("pd", vdd / 2, "fall")[0]
    t = [(x - released) * 1e6 for x in w.time]
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 5.0), dpi=100, sharex=True)
    a1.plot(t, w["e_l"], label="E_L (VBE)")
    a1.plot(t, w["e_h"], label="E_H")
    a1.set_ylabel("V")
    a1.legend(fontsize=8)
    a1.grid(alpha=0.3)
    a1.set_title(f"Wake-up at ss_cold (-20 C, 1.62 V), wakeup bench: first valid code {values['wake_us']:.2f} us "
                 "after PD falls", fontsize=9)
    tc = [(c.t_code - released) * 1e6 for c in found]
    a2.plot(tc, [c.code for c in found], "o", label="code")
    a2.plot(tc, [c.ideal for c in found], "x", label="code of its own sampled ratio")
    a2.axhline(values["settled_code"], color="grey", ls="--", lw=0.8, label="settled code (conversions 3-5)")
    a2.axvline(values["wake_us"], color="k", lw=0.8)
    a2.set_xlabel("time after PD release [us]")
    a2.set_ylabel("code")
    a2.legend(fontsize=7)
    a2.grid(alpha=0.3)
    save(fig, out / "wakeup.png")


def process(spec: Path, out: Path) -> None:
    fig, ax = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    for k, run in enumerate(runs(spec, "process", "tt")):
        got = figures(run / "command.log")
        codes = [need(got, f"code_{p}", run / "command.log") for p in ("ss", "tt", "ff")]
        ax.plot([0, 1, 2], codes, "-o" if k == 0 else ".", color="tab:blue" if k == 0 else "tab:grey",
                ms=5 if k == 0 else 3, lw=1.2 if k == 0 else 0,
                label=("nominal" if run.name == "tt" else "mismatch samples") if k < 2 else None)
    ax.set_xticks([0, 1, 2], ["slow", "typical", "fast"])
    finish(fig, ax, out / "process.png", "Process codes (process bench, transistors)", None,
           "process code at 27 C")


def power(spec: Path, out: Path) -> None:
    run = spec / "model" / "tt"
    got = figures(run / "command.log")
    blocks = ("frontend", "switches", "preamp", "latch", "logic", "bias")
    fig, ax = plt.subplots(figsize=(6.0, 3.4), dpi=100)
    width = 0.26
    for k, t in enumerate((-20.0, 45.0, 110.0)):
        vals = [need(got, f"p_{b}_uw_{trim.tag(t)}", run / "command.log") for b in blocks]
        ax.bar([i + (k - 1) * width for i in range(len(blocks))], vals, width, label=f"{t:g} C")
    ax.set_xticks(range(len(blocks)), blocks)
    finish(fig, ax, out / "power.png", "Power by block over one conversion at tt (model bench, transistors)",
           None, "uW", grid="y")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="the datasheet's plots from one signoff run")
    ap.add_argument("--run", default="build/signoff/melsense")
    ap.add_argument("--out", default="doc")
    args = ap.parse_args(argv)
    spec, out = Path(args.run) / "spec", Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        for plot in (transfer, trim_error, wakeup, process, power):
            plot(spec, out)
    except (PlotError, model.ModelError, waves.WaveError, trim.TrimError, OSError) as error:
        print(f"datasheet plots failed: {error}", file=sys.stderr)
        return 1
    print(f"plots written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
