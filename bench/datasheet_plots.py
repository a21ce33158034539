#!/usr/bin/env python3
"""Datasheet plots: IM2 against code and the mismatch samples from a sign-off run, IM2 against tones from make model_tones."""
import argparse
import json
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def figures(log):
    text = Path(log).read_text(errors="replace")
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def model_sweep(folder):
    log = folder / "sweep" / "model_sweep.log"
    beats = {int(code): 1e9 * math.hypot(float(re_part), float(im_part))
             for code, re_part, im_part in re.findall(r"^beat (\d+) (\S+) (\S+)$", log.read_text(), re.M)}
    if sorted(beats) != list(range(32)):
        sys.exit(f"datasheet_plots: {log} does not hold 32 codes")
    return [beats[code] for code in range(32)]


def im2_against_code(spec, sweep_json, out, corners=CORNERS):
    fig, ax = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    for corner in corners:
        folder = spec / "im2" / corner
        colour = COLOURS[corner]
        ax.semilogy(range(32), model_sweep(folder / "model_oro_tia"), color=colour, label=f"oro_tia model, {corner}")
        ax.semilogy(range(32), model_sweep(folder / "model_oro_tia_ref"), color=colour, linestyle="--",
                    label=f"oro_tia_ref model, {corner}")
        found = figures(folder / "command.log")
        ax.plot([16, found["trimmed_code"]], [found["mid_im2_nv"], found["trimmed_im2_nv"]], "o", color=colour,
                markerfacecolor="none")
        ax.plot([16], [found["ref_im2_nv"]], "s", color=colour, markerfacecolor="none")
    if sweep_json and Path(sweep_json).exists():
        sweep = json.loads(Path(sweep_json).read_text())["oro_tia"]
        ax.semilogy([point["code"] for point in sweep], [point["nv"] for point in sweep], ":", color="grey",
                    label="oro_tia transistors, tt (mechanisms)")
    ax.set_xlabel("trim code")
    ax.set_ylabel("beat at out (nV)")
    ax.set_title("IM2 at 1 MHz, 5 uA tones at 400/401 MHz; markers: two-tone transistor runs", fontsize=9)
    ax.set_xlim(0, 31)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def mismatch_samples(spec, out):
    samples = []
    for log in sorted(spec.glob("mc/*sample_*/command.log"), key=lambda path: int(path.parent.name.rsplit("_", 1)[1])):
        found = figures(log)
        samples.append((found["searched_code"], found["suppression_db"]))
    if not samples:
        sys.exit(f"datasheet_plots: no mismatch samples under {spec / 'mc'}")
    fig, ax = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    ax.plot(range(1, len(samples) + 1), [suppression for _, suppression in samples], "o")
    ax.axhline(20, color="grey", linestyle="--")
    for index, (code, suppression) in enumerate(samples, start=1):
        ax.annotate(f"{code:.0f}", (index, suppression), fontsize=6, xytext=(0, 4), textcoords="offset points",
                    ha="center")
    ax.set_xlabel("mismatch sample (3.0 V, -40 C); label: searched code")
    ax.set_ylabel("IM2 below the reference (dB)")
    ax.set_title(f"Model, {len(samples)} samples, each searched by oro_sar", fontsize=9)
    ax.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)
    return samples


def im2_against_tones(results_json, out):
    rows = json.loads(Path(results_json).read_text())
    lower = [row["lower_mhz"] for row in rows]
    fig, ax = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    ax.semilogy(lower, [row["oro_tia_nv"] for row in rows], "o-", label=f"oro_tia at code {rows[0]['code']}")
    ax.semilogy(lower, [row["best_nv"] for row in rows], ":", color="tab:blue", label="oro_tia at the best code of each pair")
    ax.semilogy(lower, [row["reference_nv"] for row in rows], "s--", label="oro_tia_ref at code 16")
    ax.set_xlabel("lower tone (MHz), upper tone 1 MHz above")
    ax.set_ylabel("beat at out (nV)")
    ax.set_title("Model, tt, two 5 uA tones; code searched at 400 MHz", fontsize=9)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", nargs="?", default=ROOT / "build" / "signoff" / "oro_tia" / "spec", type=Path)
    parser.add_argument("--sweep", default=ROOT / "build" / "mechanisms" / "sweep_tt.json")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--tones", default=ROOT / "build" / "mechanisms" / "model_tones_tt.json")
    args = parser.parse_args()
    im2_against_code(args.spec, args.sweep, ROOT / "doc" / "im2_model_vs_code.png", args.corners.split(","))
    samples = mismatch_samples(args.spec, ROOT / "doc" / "mc_suppression.png")
    im2_against_tones(args.tones, ROOT / "doc" / "im2_vs_tone_model.png")
    print(f"wrote doc/im2_model_vs_code.png, doc/mc_suppression.png ({len(samples)} samples) and doc/im2_vs_tone_model.png")


if __name__ == "__main__":
    main()
