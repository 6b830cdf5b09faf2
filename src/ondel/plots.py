"""Figures of the method for the design notes."""

from __future__ import annotations

import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from ondel import characterise  # noqa: E402


class PlotError(RuntimeError):
    """A figure whose data is missing."""


def _corner(method: dict, name: str) -> dict:
    for row in method.get("corner", []):
        if row.get("name") == name:
            return row
    raise PlotError(f"the method file has no corner {name}")


def method_figure(method_path: Path, tables: Path, out: Path, corner: str = "tt_27") -> Path:
    """Gamma, omega_T and their product against V_GS for both stages, with V-hat and the optima marked."""
    try:
        method = tomllib.loads(Path(method_path).read_text())
        target, lengths = method["target"], method["lengths"]
        row = _corner(method, corner)
        stages = [
            (target["stage1"], lengths["stage1_um"], target["stage1_vds_v"], row["stage1"], row["block"]["vgs1_v"], row["eq14"]["vgs1_v"]),
            (target["stage2"], lengths["stage2_um"], target["stage2_vds_v"], row["stage2"], row["block"]["vgs2_v"], row["eq14"]["vgs2_v"]),
        ]
        numbers = [row["temp_c"]] + [value for stage in stages for value in (stage[1], stage[2], stage[3]["v_hat_v"], stage[4], stage[5])]
        for value in numbers:
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise TypeError(f"{value!r} is not a number")
        for text in (row["process"], target["stage1"], target["stage2"]):
            if not isinstance(text, str):
                raise TypeError(f"{text!r} is not a name")
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise PlotError(f"{method_path}: cannot be read as a method file ({error})") from None

    figure, axes = plt.subplots(3, 1, figsize=(6.4, 7.2), sharex=True)
    colours = ("tab:blue", "tab:red")
    for (device, length, vds, peak, block_vgs, eq14_vgs), colour in zip(stages, colours):
        table = characterise.load_mos(tables, device, length, row["process"], row["temp_c"])
        vgs = table.vgs
        usable = table.figure("id_w", vds) >= 1e-10
        gamma = table.figure("gamma", vds)
        omega_t = table.figure("omega_t", vds)
        label = f"{device}, L = {length:g} um, |V_DS| = {vds:g} V"
        axes[0].plot(vgs[usable], gamma[usable], color=colour, label=label)
        axes[1].semilogy(vgs[usable], omega_t[usable], color=colour)
        axes[2].plot(vgs[usable], gamma[usable] * omega_t[usable] / 1e9, color=colour)
        for axis in axes:
            axis.axvline(peak["v_hat_v"], color=colour, linestyle="--", linewidth=0.8)
        product = np.interp([block_vgs, eq14_vgs], vgs, gamma * omega_t) / 1e9
        axes[2].plot([block_vgs], [product[0]], "o", color=colour)
        axes[2].plot([eq14_vgs], [product[1]], "s", color=colour, fillstyle="none")

    axes[0].set_ylabel("Gamma = g_m/I_D (1/V)")
    axes[1].set_ylabel("omega_T = g_m/C_gg (rad/s)")
    axes[2].set_ylabel("Gamma * omega_T (1e9/Vs)")
    axes[2].set_xlabel("|V_GS| (V)")
    axes[0].legend(fontsize=8)
    axes[2].plot([], [], "ko", label="buffer optimum (limits)")
    axes[2].plot([], [], "ks", fillstyle="none", label="Eq. 14 optimum (no limits)")
    axes[2].plot([], [], "k--", linewidth=0.8, label="V-hat")
    axes[2].legend(fontsize=8)
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.suptitle(f"{row['process']}, {row['temp_c']:g} C: written by ondel plot from {Path(method_path).name}", fontsize=9)
    figure.tight_layout()
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=100, metadata={"Software": None})
    plt.close(figure)
    return out

