#!/usr/bin/env python3
"""Write doc/datasheet.md and its plots from the last signoff runs and the model at the slow corner."""

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from adc_model import load_parameters, sndr_run, stuck_outputs, yield_run  # noqa: E402
from adc_model.dies import Dies  # noqa: E402
from adc_model.runs import SINE_CYCLES, lowest  # noqa: E402
from adc_model.transfer import static_transfer  # noqa: E402

SIGNOFF = ROOT / "build" / "signoff"
LSB_MV = 9.375
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class MissingResult(RuntimeError):
    pass


def need(path):
    if not path.is_file():
        raise MissingResult(f"{path.relative_to(ROOT)} is missing: run make test (signoff run on every configuration) first")
    return path


# rows: limits from the configurations, figures from signoff's values of the last run

def rows_of(config):
    data = tomllib.loads(need(config).read_text())
    rows = list(data.get("spec", []))
    if "include" in data:
        rows = tomllib.loads(need(ROOT / data["include"]).read_text()).get("spec", []) + rows
    return rows


def values_of(name):
    values = {}
    with open(need(SIGNOFF / name / "spec" / "values.csv")) as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except ValueError as error:
                raise MissingResult(f"{name}: value {record['value']!r} of {record['row']} is not a number") from error
            values.setdefault(record["row"], []).append((value, record["where"], record["netlist"]))
    return values


def margin(row, value):
    margins = []
    if "max" in row:
        margins.append(row["max"] - value)
    if "min" in row:
        margins.append(value - row["min"])
    return min(margins)


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def drawn_benches(config):
    """Benches that hold a drawn cell, itself or through a level above it, and so simulate its extraction."""
    data = tomllib.loads(need(config).read_text())
    drawn = {cell["name"] for cell in data.get("cell", []) if "layout" in cell}
    if "layout" in data.get("library", {}):
        drawn |= set(data["library"].get("cells", []))
    above = {"coarse_bank": "comparator", "subranging_adc": "fine_bank"}
    holding = set()
    for bench in data.get("bench", []):
        cells = bench.get("cell", [])
        cells = [cells] if isinstance(cells, str) else cells
        if "deck" in bench:
            cells = re.findall(r"netlist/(\w+)\.spice", (ROOT / bench["deck"]).read_text())
        if any(cell in drawn or above.get(cell) in drawn for cell in cells):
            holding.add(bench["name"])
    return holding


def made_by(row, extracted):
    bench = row["figure"].split(".")[0]
    netlist = "extracted comparator and fine bank" if bench in extracted else "schematic"
    if bench == "model":
        return f"model, block runs at ss, {netlist}"
    if bench == "model_agreement":
        return f"model against the whole converter, {netlist}"
    if bench == "sequencer_bench":
        return "RTL in Icarus"
    if bench == "sequencer_flow":
        return "routed sequencer, OpenROAD and OpenSTA"
    return f"{bench}, {netlist}"


# command benches that run no corner of their own, and what stands in for one
NO_CORNER = {"sequencer_bench": "", "sequencer_flow": " at the flow's slow and fast corners"}


def where_text(row, found, worst):
    """Where the shown value was made: its corner, every corner when they agree, or the others in brackets."""
    bench = row["figure"].split(".")[0]
    if bench in NO_CORNER:
        return NO_CORNER[bench]
    corners = [corner for _, corner, _ in found]
    if len(corners) == 1:
        return f" at {worst}"
    unit = row.get("unit", "")
    if len({value for value, _, _ in found}) == 1:
        return f" at {', '.join(corners[:-1])} and {corners[-1]}"
    others = ", ".join(f"{value:.4g} at {corner}" for value, corner, _ in found if corner != worst)
    return f" at {worst} ({others} {unit})".rstrip()


def result_rows(config, name):
    values = values_of(name)
    extracted = drawn_benches(config)
    lines = []
    for row in rows_of(config):
        found = values.get(row["name"])
        about = row.get("about", row["name"]) + (" (stretch)" if row.get("stretch") else "")
        if not found:
            lines.append(f"| {about} | {limit_text(row)} {row.get('unit', '')} | not measured | | |")
            continue
        value, where, _ = min(found, key=lambda item: margin(row, item[0]))
        lines.append(f"| {about} | {limit_text(row)} {row.get('unit', '')} | {value:.4g} {row.get('unit', '')}{where_text(row, found, where)} "
                     f"| {margin(row, value):+.4g} | {made_by(row, extracted)} |")
    return lines


# power by block: the staircase at tt for the whole, the agreement's block runs at tt for the parts

def printed(path):
    found = {}
    for line in need(path).read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                pass
    return found


def power_rows():
    staircase = printed(SIGNOFF / "adc" / "spec" / "staircase" / "tt" / "run.log")
    for name in ("supply_current", "refh_current", "refl_current", "analog_power_mw"):
        if name not in staircase:
            raise MissingResult(f"the staircase's tt log has no {name}")
    currents = {}
    log = need(SIGNOFF / "adc" / "spec" / "model_agreement" / "tt" / "command.log").read_text()
    for name, value in re.findall(r"^block current, (.+): (\S+) mA at tt$", log, re.MULTILINE):
        currents[name] = float(value)
    for name in ("ladder", "hold amplifier, bias and switch drivers", "one comparator in auto-zero"):
        if name not in currents:
            raise MissingResult(f"the agreement's tt log has no block current of the {name}")
    vdd = 1.8
    total_mw = staircase["analog_power_mw"]
    parts = [
        ("Ladder (0.6 V across it)", 0.6 * currents["ladder"]),
        ("Hold amplifier, bias block and switch drivers, static (track_hold_static's supply)",
         vdd * currents["hold amplifier, bias and switch drivers"]),
        ("Sixteen comparators, each static in auto-zero (comparator_noise's operating point)",
         16 * vdd * currents["one comparator in auto-zero"]),
    ]
    rows = [f"| {name} | {mw:.2f} |" for name, mw in parts]
    rows.append(f"| Sum of the parts above | {sum(mw for _, mw in parts):.2f} |")
    rows.append(f"| Whole converter converting at 25 MS/s (staircase) | {total_mw:.2f} |")
    return rows


# the diagram and the pins, taken from the README so that they are written once

def readme_parts():
    text = need(ROOT / "README.md").read_text()
    diagram = re.search(r"^```\n.*?^```$", text, re.MULTILINE | re.DOTALL)
    ports = re.search(r"^## Ports\n\n((?:\|.*\n)+)", text, re.MULTILINE)
    if not diagram or not ports:
        raise MissingResult("README.md has no diagram block or no Ports table")
    return diagram.group(0), ports.group(1).rstrip()


# model plots at the slow corner

def one_die(dies, index):
    return Dies(coarse_offset_v=dies.coarse_offset_v[index:index + 1], fine_offset_v=dies.fine_offset_v[index:index + 1],
                held_offset_v=dies.held_offset_v[index:index + 1], stuck=dies.stuck[index:index + 1])


def transfer_plot(model, out):
    run = yield_run(model, 1000, 1)
    transfer = static_transfer(model, run.dies)
    widths_lsb = transfer.code_widths_v() * 1e3 / LSB_MV
    # the die closest to losing a code: its narrowest code, ends aside
    die, narrowest = lowest(widths_lsb[:, 1:-1].min(axis=1))
    edges = transfer.edges_v[die]
    codes = transfer.codes[die]
    dnl = widths_lsb[die, 1:-1] - 1

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=False)
    upper.step(edges[:-1] * 1e3, codes, where="post", linewidth=0.8)
    upper.set_xlim(90, 710)
    upper.set_xlabel("input (mV)")
    upper.set_ylabel("code")
    upper.set_title(f"Die {die} of 1,000 at ss, the closest to a missing code, model", fontsize=10)
    lower.bar(np.arange(1, 63), dnl, width=0.8)
    lower.set_xlabel("code")
    lower.set_ylabel("DNL (LSB)")
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)
    return run, die, narrowest, dnl


def spectrum_plot(model, out):
    run = sndr_run(model, 100, 2)
    die = run.lowest_die
    reconstructed = model.code_centre_v(run.codes[die])
    samples = len(reconstructed)
    power = np.abs(np.fft.rfft(reconstructed - reconstructed.mean())) ** 2
    power_db = 10 * np.log10(power / power[SINE_CYCLES] + 1e-30)
    frequency_mhz = np.arange(len(power)) * 25.0 / samples

    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.plot(frequency_mhz[1:], power_db[1:], linewidth=0.6)
    axes.set_ylim(-110, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dB to the signal")
    axes.set_title(f"11.896 MHz, lowest of 100 dies at ss (die {die}): SNDR {run.sndr_db:.1f} dB, model", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)
    return run


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "doc"))
    arguments = parser.parse_args()
    out = Path(arguments.out)
    try:
        parameters_path = need(SIGNOFF / "adc" / "spec" / "model" / "ss" / "parameters.json")
        model = load_parameters(parameters_path)
        adc_rows = result_rows(ROOT / "signoff" / "adc.toml", "adc")
        drawn_rows = result_rows(ROOT / "signoff" / "fine_bank.toml", "fine_bank")
        areas = json.loads(need(SIGNOFF / "fine_bank" / "report.json").read_text())["figures"]
        power = power_rows()
        diagram, ports = readme_parts()
    except MissingResult as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    yields, die, narrowest, dnl = transfer_plot(model, out / "datasheet_transfer.png")
    sine = spectrum_plot(model, out / "datasheet_spectrum.png")
    stuck = stuck_outputs(model)
    caught = [case for case in stuck if case.fault]
    missed = [case for case in stuck if not case.fault]
    template = (ROOT / "doc" / "datasheet.template.md").read_text()
    text = template.format(
        diagram=diagram,
        ports=ports,
        results="\n".join(adc_rows),
        drawn="\n".join(drawn_rows),
        comparator_area=areas.get("comparator.area_um2", float("nan")),
        fine_bank_area=areas.get("fine_bank.area_um2", float("nan")),
        power="\n".join(power),
        yield_pct=yields.no_missing_code_pct,
        fault_pct=yields.fault_pct,
        die=die,
        narrowest=narrowest,
        dnl_low=dnl.min(),
        dnl_high=dnl.max(),
        sndr=sine.sndr_db,
        sndr_die=sine.lowest_die,
        sndr_median=float(np.median(sine.die_sndr_db)),
        noise=model.noise_v_rms * 1e3,
        hold_noise=model.hold_noise_v_rms * 1e3,
        offset_sigma=model.offset_sigma_v * 1e3,
        caught=len(caught),
        missed=len(missed),
        stuck="\n".join(f"| {case.comparator} | {case.stuck_at} | {'fault' if case.fault else 'passes'} | {case.missing_codes} |"
                        for case in stuck),
    )
    (out / "datasheet.md").write_text(text)
    print(f"wrote {out / 'datasheet.md'}, {out / 'datasheet_transfer.png'} and {out / 'datasheet_spectrum.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
