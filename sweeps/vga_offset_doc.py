#!/usr/bin/env python3
# ============================================================================
# vga_offset_doc.py  --  VGA offset run into doc/vga_offset.md
# ============================================================================

import argparse
import datetime
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sweeps.results import ResultError, read_values  # noqa: E402

# 5 mV of upstream offset at the input, times the stage-1 gain
UPSTREAM_MV = 5.0
COVERED_SIGMAS = 4

# stage-1 gain code, its gain, and the rows of its spread and mean
STAGES = ((0, 1.0, "vga_stage1_offset_sigma_c0", "vga_stage1_offset_mean_c0"),
          (6, 4.0, "vga_stage1_offset_sigma", "vga_stage1_offset_mean"))

SPREAD_ROWS = (
    ("vga_stage1_offset_sigma_c0", "stage-1 output (out1p - out1n)", 0),
    ("vga_stage1_offset_sigma", "stage-1 output (out1p - out1n)", 6),
    ("vga_output_offset_sigma_c0", "VGA output (OUTP - OUTN)", 0),
    ("vga_output_offset_sigma_c6", "VGA output (OUTP - OUTN)", 6),
    ("vga_output_offset_sigma_c12", "VGA output (OUTP - OUTN)", 12),
)


def coverage(sigma_mv, mean_mv, range_mv, stage_gain):
    """The DAC range needed each way at one stage-1 gain, and what is left of
    the measured range: without and with the mean offset of the run."""
    if sigma_mv < 0 or range_mv <= 0 or stage_gain <= 0:
        raise ValueError("a sigma is never negative, and a range and a gain are positive")
    need = COVERED_SIGMAS * sigma_mv + stage_gain * UPSTREAM_MV
    return {"need_mv": need, "left_mv": range_mv - need,
            "need_mean_mv": need + abs(mean_mv), "left_mean_mv": range_mv - need - abs(mean_mv)}


def _values(folder):
    return {line["row"]: line["value"] for line in read_values(Path(folder) / "spec" / "values.csv")}


def _cpu(path):
    try:
        words = Path(path).read_text().split()[-3:]
        return f"{(float(words[0]) + float(words[1])) / 60:.1f}"
    except (OSError, ValueError, IndexError):
        return "not recorded"


def _failure(folder, error):
    log = Path(str(folder) + ".log")
    if log.is_file():
        lines = [line.strip() for line in log.read_text(errors="replace").splitlines() if line.strip()]
        if lines:
            return f"{error}; the run's last line reads: {lines[-1][:200]}"
    return str(error)


def write(doc, offset_folder, ac_folder, date):
    text = [
        "# ARCIF VGA offset spread",
        "",
        "The offset DAC of arcif_vga steers bias fractions into the stage-1 loads, so it acts on the",
        "stage-1 output (out1p - out1n). Its range each way must cover 4 sigma of the stage-1 output",
        "offset plus 5 mV of upstream offset at the input, which the stage-1 gain of 12 dB makes 20 mV.",
        f"The figures below come from `make vga-offset` on {date}: a 30-sample mismatch run of",
        "benches/vga_offset.sp at the typical corner (fixed seeds, schematic), with the bias at tt, both",
        "inputs at 0.8 V through 50 Ohm, the comparator array in reset as the load, and DAC code 64.",
        "The DAC range is vga_ac's dac_range_mv at the typical corner, without mismatch.",
        "",
    ]
    failed = False
    try:
        spread = _values(offset_folder)
        wanted = [name for name, _, _ in SPREAD_ROWS] + [mean for _, _, _, mean in STAGES]
        missing = [name for name in wanted if name not in spread]
        if missing:
            raise ResultError(f"the offset run gives no {', '.join(missing)}")
    except ResultError as error:
        spread, failed = None, True
        text += ["## 1. Offset spread", "", f"The mismatch run failed: {_failure(offset_folder, error)}.", ""]
    if spread:
        text += [
            "## 1. Offset spread",
            "",
            "The spread of the offset over the 30 samples is given below for each node and gain code.",
            "",
            "| Node | Gain code | Sigma (mV) |",
            "|---|---|---|",
        ]
        for name, node, code in SPREAD_ROWS:
            text.append(f"| {node} | {code} | {spread[name]:.2f} |")
        text += ["", "The mean stage-1 output offset is {:.2f} mV at code 0 and {:.2f} mV at code 6.".format(
            spread["vga_stage1_offset_mean_c0"], spread["vga_stage1_offset_mean"]), ""]

    try:
        ac = _values(ac_folder)
        if "offset_dac_range" not in ac:
            raise ResultError("the vga_ac run gives no offset_dac_range")
    except ResultError as error:
        ac, failed = None, True
        text += ["## 2. Range of the offset DAC", "", f"The vga_ac run failed: {_failure(ac_folder, error)}.", ""]
    if spread and ac:
        found = [coverage(spread[sigma], spread[mean], ac["offset_dac_range"], gain) for _, gain, sigma, mean in STAGES]
        verdict = "covers" if min(entry["left_mean_mv"] for entry in found) >= 0 else "does not cover"
        text += [
            "## 2. Range of the offset DAC",
            "",
            f"The DAC range each way is {ac['offset_dac_range']:.1f} mV (vga_ac, tt). The table sets it against",
            "4 sigma of the stage-1 output offset plus the upstream offset at each stage-1 gain, without and",
            f"with the run's mean offset. The measured range {verdict} the budgeted offset.",
            "",
            "| Gain code | Stage-1 gain | Needed (mV) | Left (mV) | Needed with the mean (mV) | Left with the mean (mV) |",
            "|---|---|---|---|---|---|",
        ]
        for (code, gain, _, _), entry in zip(STAGES, found):
            text.append(f"| {code} | {20 * math.log10(gain):.0f} dB | {entry['need_mv']:.1f} | {entry['left_mv']:.1f} "
                        f"| {entry['need_mean_mv']:.1f} | {entry['left_mean_mv']:.1f} |")
        text.append("")
    text += [
        "## 3. Runs",
        "",
        "The runs took the CPU times below, summed over the cores that each used.",
        "",
        "| Run | CPU (min) |",
        "|---|---|",
        f"| vga_offset, 30 samples | {_cpu(str(offset_folder) + '.time')} |",
        f"| vga_ac, tt | {_cpu(str(ac_folder) + '.time')} |",
    ]
    Path(doc).write_text("\n".join(text) + "\n")
    return 1 if failed else 0


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("offset", type=Path)
    parser.add_argument("vga_ac", type=Path)
    parser.add_argument("doc", type=Path)
    options = parser.parse_args(arguments)
    stamps = [path.stat().st_mtime for path in (Path(str(options.offset) + ".time"),) if path.is_file()]
    date = datetime.date.fromtimestamp(stamps[0]).isoformat() if stamps else datetime.date.today().isoformat()
    return write(options.doc, options.offset, options.vga_ac, date)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
