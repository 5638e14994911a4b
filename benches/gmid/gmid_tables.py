#!/usr/bin/env python3
# ==========================================================================
# gmid_tables.py          gm/ID and delay tables of the amplifier devices
# ==========================================================================
# The CSV tables in the run folder and doc/plots/gmid_tables.png are generated
# by this script; rerun it rather than editing them.

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

REPOSITORY = Path(__file__).resolve().parents[2]
SCRIPT = "benches/gmid/gmid_tables.py"
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"

# ---- Conditions ------------------------------------------------------------
CORNERS = {
    "slow_cold": ("ss", 0.80, 0),
    "typical":   ("tt", 0.85, 27),
    "fast_hot":  ("ff", 0.90, 70),
}
SIZING_CORNER = "slow_cold"
GAIN_CORNER   = "fast_hot"

LENGTHS      = (0.35, 0.5, 0.7, 0.8, 1.0, 1.5)
DEVICES      = ("nfet_01v8_lvt", "pfet_01v8_lvt")
DEVICE_WIDTH = 1.0
VDS          = 0.4
VDS_DELTA    = 0.01
VGS_STOP     = 0.8
VGS_STEP     = 0.0025

LEG_WN       = 1.0
LEG_WP       = 6.0
CHOSEN       = (0.9, 5.4, 0.8)
SWING        = 0.2
LOAD         = 1e-12
VIN_STEP     = 1e-4
GM_SPAN      = 0.002
GM_STEP      = 0.0005
SOURCE       = "1k"
# 22.36 um square MIM plate, about 1 pF
LOAD_SIDE    = 22.36


class RunFailure(Exception):
    pass


# ---- Netlist helpers -------------------------------------------------------
def banner(name, description):
    rule = "* " + "=" * 74
    return f"{rule}\n* {name:<23} {description}\n{rule}"


def fet(name, kind, drain, gate, source, body, w, l):
    area = round(w * 0.29, 4)
    perimeter = round(2 * (w + 0.29), 4)
    return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{kind} "
            f"w={w:g} l={l:g} ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")


def tag(l):
    return f"l{round(l * 100):03d}"


def legs():
    rows = [(f"leg_{tag(l)}", LEG_WN, LEG_WP, l) for l in LENGTHS]
    rows.append(("chosen", *CHOSEN))
    return rows


def control(sweep, output, vectors):
    return "\n".join([
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        sweep,
        f"wrdata {output} " + " ".join(vectors),
        ".endc",
        ".end",
    ])


# ---- Decks -----------------------------------------------------------------
def device_deck(kind, models):
    section, vdd, temperature = CORNERS[SIZING_CORNER]
    pfet = kind.startswith("pfet")
    lines = [f"{kind} gm/ID sweep", banner(f"{kind}.sp", f"{kind} gm/ID sweep at {SIZING_CORNER}"),
             f".lib {models} {section}", f".temp {temperature}", "",
             "* ---- Gate drive ----"]
    if pfet:
        lines += [f"vsup  sup   0 {vdd:g}", "vsg   sup   drive 0"]
    else:
        lines += ["vgs   drive 0 0"]
    lines += [f"rsrc  drive g {SOURCE}", ""]
    vectors = []
    for l in LENGTHS:
        lines.append(f"* ---- L {l:g} um ----")
        for point, vds in (("lo", VDS - VDS_DELTA), ("mid", VDS), ("hi", VDS + VDS_DELTA)):
            name = f"{tag(l)}_{point}"
            if pfet:
                lines += [f"vd_{name} d_{name} 0 {vdd - vds:.4f}",
                          f"vs_{name} sup s_{name} 0",
                          fet(f"xm_{name}", kind, f"d_{name}", "g", f"s_{name}", "sup", DEVICE_WIDTH, l)]
            else:
                lines += [f"vd_{name} d_{name} 0 {vds:.4f}",
                          f"vs_{name} s_{name} 0 0",
                          fet(f"xm_{name}", kind, f"d_{name}", "g", f"s_{name}", "0", DEVICE_WIDTH, l)]
            vectors.append(f"i(vs_{name})")
        lines.append("")
    sweep_source = "vsg" if pfet else "vgs"
    lines.append(control(f"dc {sweep_source} 0 {VGS_STOP:g} {VGS_STEP:g}", f"{kind}.txt", vectors))
    return "\n".join(lines) + "\n", vectors


def leg_block(name, wn, wp, l, gate, clamp=None, drive=()):
    lines = [f"* ---- {name}: Wn {wn:g} / Wp {wp:g} um, L {l:g} um ----", *drive,
             f"vi_{name} sup vdd_{name} 0",
             fet(f"xn_{name}", "nfet_01v8_lvt", f"out_{name}", gate, "0", "0", wn, l),
             fet(f"xp_{name}", "pfet_01v8_lvt", f"out_{name}", gate, f"vdd_{name}", f"vdd_{name}", wp, l)]
    if clamp is None:
        lines.append(f"xc_{name} out_{name} 0 sky130_fd_pr__cap_mim_m3_1 w={LOAD_SIDE:g} l={LOAD_SIDE:g}")
    else:
        lines.append(f"vo_{name} out_{name} 0 {clamp:.6f}")
    return lines


def leg_deck(corner, models):
    section, vdd, temperature = CORNERS[corner]
    lines = [f"leg transfer at {corner}", banner(f"leg_{corner}.sp", f"Inverter leg transfer at {corner}"),
             f".lib {models} {section}", f".temp {temperature}", "",
             "* ---- Supply and drive ----",
             f"vdd   sup   0 {vdd:g}",
             "vin   drive 0 0",
             f"rsrc  drive in {SOURCE}", ""]
    vectors = ["v(in)"]
    for name, wn, wp, l in legs():
        lines += leg_block(name, wn, wp, l, "in") + [""]
        vectors += [f"v(out_{name})", f"i(vi_{name})"]
    lines.append(control(f"dc vin 0 {vdd:g} {VIN_STEP:g}", f"leg_{corner}.txt", vectors))
    return "\n".join(lines) + "\n", vectors


def gm_deck(corner, models, trips):
    section, vdd, temperature = CORNERS[corner]
    lines = [f"leg gm at {corner}", banner(f"leg_{corner}_gm.sp", f"Inverter leg gm at trip, {corner}"),
             f".lib {models} {section}", f".temp {temperature}", "",
             "* ---- Supply and drive ----",
             f"vdd   sup   0 {vdd:g}",
             "vdv   dv    0 0", ""]
    vectors = []
    for name, wn, wp, l in legs():
        drive = [f"vofs_{name} drive_{name} dv {trips[name]:.6f}",
                 f"rsrc_{name} drive_{name} in_{name} {SOURCE}"]
        lines += leg_block(name, wn, wp, l, f"in_{name}", clamp=trips[name], drive=drive) + [""]
        vectors += [f"i(vo_{name})", f"i(vi_{name})"]
    lines.append(control(f"dc vdv {-GM_SPAN:g} {GM_SPAN:g} {GM_STEP:g}", f"leg_{corner}_gm.txt", vectors))
    return "\n".join(lines) + "\n", vectors


# ---- Running ngspice -------------------------------------------------------
def run(run_dir, name, text, vectors, rows):
    deck = run_dir / f"{name}.sp"
    data = run_dir / f"{name}.txt"
    deck.write_text(text)
    data.unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run_dir / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise RunFailure(f"{name}: ngspice exit {result.returncode}; " + "; ".join(errors[:3]))
    if not data.is_file():
        raise RunFailure(f"{name}: no {data.name} written")
    with data.open() as handle:
        header = handle.readline().split()
    values = np.loadtxt(data, skiprows=1, ndmin=2)
    names = [column.lower() for column in header]
    missing = [vector for vector in vectors if vector.lower() not in names]
    if missing:
        raise RunFailure(f"{name}: missing vectors {missing}")
    if values.shape != (rows, len(names)) or not np.all(np.isfinite(values)):
        raise RunFailure(f"{name}: expected {rows} finite rows of {len(names)}, got {values.shape}")
    table = {column: values[:, index] for index, column in enumerate(names)}
    table["sweep"] = values[:, 0]
    print(f"ran {deck.name}")
    return table


def points(start, stop, step):
    return int(round((stop - start) / step)) + 1


# ---- Extraction ------------------------------------------------------------
def crossing(x, y, level):
    above = y - level
    index = np.nonzero(np.sign(above[:-1]) != np.sign(above[1:]))[0]
    if len(index) != 1:
        raise RunFailure(f"expected one crossing of {level:g}, found {len(index)}")
    i = index[0]
    return x[i] + (x[i + 1] - x[i]) * above[i] / (above[i] - above[i + 1])


def device_rows(kind, table):
    rows = []
    vgs = table["sweep"]
    for l in LENGTHS:
        lo, mid, hi = (table[f"i(vs_{tag(l)}_{point})"] for point in ("lo", "mid", "hi"))
        gm = np.gradient(mid, vgs, edge_order=2)
        gds = (hi - lo) / (2 * VDS_DELTA)
        if np.any(mid <= 0) or np.any(gds <= 0):
            raise RunFailure(f"{kind} L {l:g}: non-positive current or gds")
        for index in range(len(vgs)):
            rows.append({
                "device": kind, "l_um": l, "w_um": DEVICE_WIDTH, "vgs_v": vgs[index],
                "id_a": mid[index], "id_per_w_a_per_um": mid[index] / DEVICE_WIDTH,
                "gm_s": gm[index], "gds_s": gds[index],
                "gm_over_id_per_v": gm[index] / mid[index], "gm_over_gds": gm[index] / gds[index],
            })
    return rows


def leg_rows(corner, table):
    _, vdd, _ = CORNERS[corner]
    vin = table["v(in)"]
    rows = {}
    for name, wn, wp, l in legs():
        vout = table[f"v(out_{name})"]
        current = table[f"i(vi_{name})"]
        gain = -np.gradient(vout, vin)
        trip = crossing(vin, vout - vin, 0.0)
        figures = {"vtrip_v": trip,
                   "leg_current_a": np.interp(trip, vin, current),
                   "gain_trip": np.interp(trip, vin, gain)}
        for label, level in (("low", vdd / 2 - SWING), ("high", vdd / 2 + SWING)):
            figures[f"gain_{label}"] = np.interp(crossing(vin, vout, level), vin, gain)
        rows[name] = {"corner": corner, "section": CORNERS[corner][0], "vdd_v": vdd,
                      "temp_c": CORNERS[corner][2], "leg": name, "wn_um": wn, "wp_um": wp,
                      "l_um": l, **figures}
    return rows


def add_gm(rows, table):
    zero = int(np.argmin(np.abs(table["sweep"])))
    for name, row in rows.items():
        slope = np.gradient(table[f"i(vo_{name})"], table["sweep"])
        gm = -slope[zero]
        if gm <= 0:
            raise RunFailure(f"{row['corner']} {name}: non-positive gm")
        row["gm_s"] = gm
        row["gm_over_id_per_v"] = gm / row["leg_current_a"]
        worst = min(row["gain_low"], row["gain_high"], row["gain_trip"])
        for key in ("gain_trip", "gain_low", "gain_high"):
            row[key + "_db"] = 20 * np.log10(row.pop(key))
        row["gain_worst_db"] = 20 * np.log10(worst)


# ---- Output ----------------------------------------------------------------
def write_csv(path, rows):
    columns = list(rows[0])
    with path.open("w") as handle:
        handle.write(",".join(columns) + "\n")
        for row in rows:
            handle.write(",".join(value if isinstance(value, str) else f"{value:.6g}"
                                  for value in (row[column] for column in columns)) + "\n")


def plot(path, devices, corners, delay):
    section, vdd, temperature = CORNERS[SIZING_CORNER]
    condition = f"{SIZING_CORNER} ({section}, {vdd:.2f} V, {temperature} C)"
    colors = plt.cm.viridis(np.linspace(0, 0.85, len(LENGTHS)))
    figure, axes = plt.subplots(2, 2, figsize=(10, 7.4))
    for kind, style in zip(DEVICES, ("-", "--")):
        for l, color in zip(LENGTHS, colors):
            rows = [row for row in devices if row["device"] == kind and row["l_um"] == l]
            density = np.array([row["id_per_w_a_per_um"] for row in rows])
            label = f"{kind[:4]} L {l:g}"
            axes[0, 0].semilogx(density, [row["gm_over_id_per_v"] for row in rows], style, color=color, label=label)
            axes[0, 1].loglog(density, [row["gm_over_gds"] for row in rows], style, color=color, label=label)
    bias = next(row for row in corners if row["corner"] == SIZING_CORNER and row["leg"] == "chosen")
    for axis in axes[0]:
        axis.axvline(bias["leg_current_a"] / CHOSEN[0], color="gray", lw=1, label="chosen leg bias, nfet")
        axis.axvline(bias["leg_current_a"] / CHOSEN[1], color="gray", lw=1, ls="--", label="chosen leg bias, pfet")
    axes[0, 0].set(title=f"Devices at {condition}, |VDS| {VDS:g} V",
                   xlabel="ID/W (A/um)", ylabel="gm/ID (1/V)")
    axes[0, 1].set(title=f"Intrinsic gain at {condition}", xlabel="ID/W (A/um)", ylabel="gm/gds (V/V)")
    axes[0, 0].legend(fontsize=7, ncol=2)

    for corner, marker in zip(CORNERS, ("o", "s", "^")):
        rows = [row for row in corners if row["corner"] == corner and row["leg"] != "chosen"]
        axes[1, 0].plot([row["l_um"] for row in rows], [row["gain_worst_db"] for row in rows],
                        marker=marker, label=f"{corner} ({CORNERS[corner][0]}, {CORNERS[corner][1]:.2f} V, "
                                             f"{CORNERS[corner][2]} C)")
    chosen = next(row for row in corners if row["corner"] == GAIN_CORNER and row["leg"] == "chosen")
    axes[1, 0].plot(chosen["l_um"], chosen["gain_worst_db"], "r*", markersize=12,
                    label=f"chosen leg {CHOSEN[0]:g}/{CHOSEN[1]:g} um at {GAIN_CORNER}")
    axes[1, 0].set(title=f"Leg {LEG_WN:g}/{LEG_WP:g} um: lowest gain, out = VDD/2 +- {SWING:g} V",
                   xlabel="L (um)", ylabel="gain (dB)")
    axes[1, 0].legend(fontsize=7)

    rows = [row for row in delay if row["leg"] != "chosen"]
    axes[1, 1].plot([row["l_um"] for row in rows], [row["tau_s"] * 1e6 for row in rows], "o-",
                    label=f"leg {LEG_WN:g}/{LEG_WP:g} um")
    chosen = next(row for row in delay if row["leg"] == "chosen")
    axes[1, 1].plot(chosen["l_um"], chosen["tau_s"] * 1e6, "r*", markersize=12,
                    label=f"chosen leg {CHOSEN[0]:g}/{CHOSEN[1]:g} um")
    axes[1, 1].set(title=f"Delay C/gm into {LOAD * 1e12:g} pF at {condition}", xlabel="L (um)",
                   ylabel="C/gm (us)")
    axes[1, 1].legend(fontsize=7)
    for axis in axes.flat:
        axis.grid(True, which="both", alpha=0.3)
        axis.title.set_fontsize(9)
    figure.suptitle(f"gm/ID and delay tables, sizing corner {condition}\nGenerated by {SCRIPT}", fontsize=10)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=72, pil_kwargs={"optimize": True})
    plt.close(figure)


def report(devices, corners, delay):
    bias = next(row for row in corners if row["corner"] == SIZING_CORNER and row["leg"] == "chosen")
    print(f"{'device':<14} {'L':>5} {'ID/W (A/um)':>12} {'gm/ID (1/V)':>12} {'gm/gds':>7}  "
          f"at the chosen leg's {SIZING_CORNER} bias")
    for kind, width in zip(DEVICES, CHOSEN[:2]):
        density = bias["leg_current_a"] / width
        for l in LENGTHS:
            rows = [row for row in devices if row["device"] == kind and row["l_um"] == l]
            x = np.log([row["id_per_w_a_per_um"] for row in rows])
            efficiency = np.interp(np.log(density), x, [row["gm_over_id_per_v"] for row in rows])
            gain = np.interp(np.log(density), x, [row["gm_over_gds"] for row in rows])
            print(f"{kind:<14} {l:>5g} {density:>12.3g} {efficiency:>12.1f} {gain:>7.1f}")
    print(f"\n{'corner':<10} {'leg':<9} {'L':>5} {'vtrip':>7} {'I (nA)':>8} {'gm (uS)':>8} "
          f"{'trip dB':>8} {'low dB':>7} {'high dB':>8}")
    for row in corners:
        print(f"{row['corner']:<10} {row['leg']:<9} {row['l_um']:>5g} {row['vtrip_v']:>7.4f} "
              f"{row['leg_current_a'] * 1e9:>8.2f} {row['gm_s'] * 1e6:>8.3f} {row['gain_trip_db']:>8.1f} "
              f"{row['gain_low_db']:>7.1f} {row['gain_high_db']:>8.1f}")
    print(f"\n{'leg':<9} {'L':>5} {'C/gm (us)':>10}  at {SIZING_CORNER}, {LOAD * 1e12:g} pF")
    for row in delay:
        print(f"{row['leg']:<9} {row['l_um']:>5g} {row['tau_s'] * 1e6:>10.3f}")


# ---- Main ------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="gm/ID and delay tables of the amplifier devices")
    parser.add_argument("--run-dir", type=Path, default=REPOSITORY / "build" / "gmid")
    parser.add_argument("--plot", type=Path, default=REPOSITORY / "doc" / "plots" / "gmid_tables.png")
    arguments = parser.parse_args()

    run_dir = arguments.run_dir.resolve()
    if run_dir.is_relative_to(REPOSITORY / "benches"):
        sys.exit(f"error: run folder {run_dir} is inside benches/")
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / MODELS
    if not models.is_file():
        sys.exit(f"error: no models at {models}; set PDK_ROOT")
    run_dir.mkdir(parents=True, exist_ok=True)
    tables = [run_dir / name for name in ("devices.csv", "legs.csv", "delay.csv")]
    for table in tables:
        table.unlink(missing_ok=True)
    # ngspice reads this from the working folder; hsa selects the kit's nf and W handling
    (run_dir / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset rndseed=1\n")

    try:
        devices = []
        for kind in DEVICES:
            text, vectors = device_deck(kind, models)
            table = run(run_dir, kind, text, vectors, points(0, VGS_STOP, VGS_STEP))
            devices += device_rows(kind, table)

        corners = []
        for corner in CORNERS:
            vdd = CORNERS[corner][1]
            text, vectors = leg_deck(corner, models)
            rows = leg_rows(corner, run(run_dir, f"leg_{corner}", text, vectors, points(0, vdd, VIN_STEP)))
            text, vectors = gm_deck(corner, models, {name: row["vtrip_v"] for name, row in rows.items()})
            add_gm(rows, run(run_dir, f"leg_{corner}_gm", text, vectors, points(-GM_SPAN, GM_SPAN, GM_STEP)))
            corners += rows.values()
    except RunFailure as failure:
        sys.exit(f"error: {failure}")

    delay = [{"leg": row["leg"], "wn_um": row["wn_um"], "wp_um": row["wp_um"], "l_um": row["l_um"],
              "load_f": LOAD, "gm_s": row["gm_s"], "leg_current_a": row["leg_current_a"],
              "tau_s": LOAD / row["gm_s"]}
             for row in corners if row["corner"] == SIZING_CORNER]
    write_csv(tables[0], devices)
    write_csv(tables[1], corners)
    write_csv(tables[2], delay)
    plot(arguments.plot.resolve(), devices, corners, delay)
    report(devices, corners, delay)
    print(f"\nwrote {', '.join(str(table) for table in tables)} and {arguments.plot}")


if __name__ == "__main__":
    main()
