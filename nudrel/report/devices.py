"""The markdown tables of the g5v0d10v5 device figures for docs/ha_devices.md.

Reads <results>/schematic_device*.csv (build/results by default; written by
nudrel.sim.runner.run_bench on blocks/devices/tb_device.spice) and returns, as markdown:
  1. supply-independent figures (vtn vtp kpn kpp coxn coxp) at every corner/temp,
  2. supply-dependent figures (idn_sat idp_sat alphan alphap cgn cgp cjn cjp cjn0 cjp0),
  3. derived notes: Vt temperature coefficients, corner spread at 27 C / 3.3 V,
     Cox against the oxide-thickness theory.

Command line:  nudrel device-tables [--results FOLDER]   (make -C blocks/devices tables)
"""
from pathlib import Path

import pandas as pd

from ..core import results

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
EPS_OX = 3.9 * 8.854e-12  # F/m
TOX = {"n": 11.6e-9, "p": 11.75e-9}  # toxe of nhv_model / phv_model in the kit's models_fet.spice

# figure -> (column title, scale, format)
FIXED = {
    "vtn": ("Vtn [V]", 1, "{:.3f}"), "vtp": ("abs Vtp [V]", 1, "{:.3f}"),
    "kpn": ("k'n [uA/V2]", 1e6, "{:.1f}"), "kpp": ("k'p [uA/V2]", 1e6, "{:.1f}"),
    "coxn": ("Cox,n [fF/um2]", 1e15, "{:.3f}"), "coxp": ("Cox,p [fF/um2]", 1e15, "{:.3f}"),
}
PERVCC = {
    "idn_sat": ("Idn,sat [uA/um]", 1e6, "{:.1f}"), "idp_sat": ("Idp,sat [uA/um]", 1e6, "{:.1f}"),
    "alphan": ("alpha_n", 1, "{:.3f}"), "alphap": ("alpha_p", 1, "{:.3f}"),
    "cgn": ("Cg,n [fF/um2]", 1e15, "{:.3f}"), "cgp": ("Cg,p [fF/um2]", 1e15, "{:.3f}"),
    "cjn": ("Cd,n [fF/um]", 1e15, "{:.3f}"), "cjp": ("Cd,p [fF/um]", 1e15, "{:.3f}"),
    "cjn0": ("Cd0,n [fF/um]", 1e15, "{:.3f}"), "cjp0": ("Cd0,p [fF/um]", 1e15, "{:.3f}"),
}


def load(folder: Path) -> pd.DataFrame:
    files = sorted(folder.glob("schematic_device*.csv"))
    if not files:
        raise FileNotFoundError(f"no schematic_device*.csv in {folder}: run the device bench "
                                "first (make devices)")
    df = pd.concat([results.read_table(f) for f in files], ignore_index=True)
    df = df[df.run == -1]
    df["corner"] = pd.Categorical(df.corner, CORNERS, ordered=True)
    return df


def table(df, figs, keys):
    sub = df[df.figure.isin(figs)]
    wide = sub.pivot_table(index=keys, columns="figure", values="value", observed=True).sort_index()
    head = [k if k != "temp" else "T [C]" for k in keys] + [figs[f][0] for f in figs if f in wide]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for idx, row in wide.iterrows():
        idx = idx if isinstance(idx, tuple) else (idx,)
        cells = [v if isinstance(v, str) else f"{v:g}" for v in idx]
        cells += [figs[f][2].format(row[f] * figs[f][1]) for f in figs if f in wide]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def markdown(folder: Path = results.RESULTS) -> str:
    out = []
    add = out.append
    df = load(Path(folder))
    fixed = df[df.vcc.isna()]
    pervcc = df[df.vcc.notna()]

    add("### Supply-independent figures\n")
    add(table(fixed, FIXED, ["corner", "temp"]))
    add("\n### Supply-dependent figures\n")
    add(table(pervcc, PERVCC, ["corner", "temp", "vcc"]))

    add("\n### Derived\n")
    v = fixed.pivot_table(index=["corner", "temp"], columns="figure", values="value", observed=True)
    add("Vt temperature coefficient, (Vt(70 C) - Vt(0 C)) / 70 K, in mV/K:\n")
    add("| corner | dVtn/dT | d abs(Vtp)/dT |\n|---|---|---|")
    for c in CORNERS:
        if (c, 0.0) in v.index and (c, 70.0) in v.index:
            tn = (v.loc[(c, 70.0), "vtn"] - v.loc[(c, 0.0), "vtn"]) / 70 * 1e3
            tp = (v.loc[(c, 70.0), "vtp"] - v.loc[(c, 0.0), "vtp"]) / 70 * 1e3
            add(f"| {c} | {tn:.2f} | {tp:.2f} |")

    add("\nCorner spread at 27 C (Vcc = 3.3 V for supply-dependent figures): "
          "min .. max over tt/ss/ff/sf/fs, and (max-min)/tt:\n")
    add("| figure | tt | min | max | spread |\n|---|---|---|---|---|")
    at27 = df[(df.temp == 27.0) & (df.vcc.isna() | (df.vcc == 3.3))]
    for f, (title, scale, fmt) in {**FIXED, **PERVCC}.items():
        s = at27[at27.figure == f].set_index("corner").value
        if "tt" not in s:
            continue
        s = s * scale
        add(f"| {title} | {fmt.format(s['tt'])} | {fmt.format(s.min())} | "
              f"{fmt.format(s.max())} | {100 * (s.max() - s.min()) / abs(s['tt']):.0f} % |")

    add("\nCox against theory (eps_ox / toxe, toxe from the kit's models):\n")
    add("| device | toxe [nm] | theory [fF/um2] | measured tt 27 C [fF/um2] | ratio |\n|---|---|---|---|---|")
    for d in "np":
        th = EPS_OX / TOX[d] * 1e15 / 1e12  # F/m2 -> fF/um2
        m = v.loc[("tt", 27.0), f"cox{d}"] * 1e15 if ("tt", 27.0) in v.index else float("nan")
        add(f"| {d}fet | {TOX[d] * 1e9:.2f} | {th:.3f} | {m:.3f} | {m / th:.3f} |")

    return "\n".join(out) + "\n"
