from __future__ import annotations

import re
import shutil
import subprocess

from osslinkcells import sizes as sizing
from osslinkcells.analysis import bias, fit
from osslinkcells.netlist import render
from osslinkcells.tech import kit_root

CORNER = "tt_27c"


def _simulated_v_m(tmp_path, sizes) -> float:
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH: the V_M check needs it"
    lim = sizes["clinv"]["lim"]
    deck = "\n".join([
        "clinv V_M check",
        f".lib {kit_root()}/libs.tech/combined/sky130.lib.spice tt",
        ".temp 27",
        render.render("clinv", sizes),
        render.render("inv", sizes),
        "vdd vdd 0 1.0",
        "vin in 0 0",
        f"ilim vbias 0 {sizes['clinv']['i_lim_na'] * 1e-9:g}",
        render.mos("xmb", "vbias", "vbias", "vdd", "vdd", lim),
        "xdut in out vbias vdd 0 clinv",
        "xload out j vdd 0 inv",
        ".control",
        "set num_threads=1",
        "dc vin 0 1.0 1m",
        "meas dc v_m when v(out)=0.5 fall=1",
        ".endc",
        ".end",
    ])
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    (tmp_path / "ngspice.log").write_text(log)
    assert done.returncode == 0, f"ngspice exited {done.returncode}: {log[-2000:]}"
    found = re.search(r"^v_m\s*=\s*([-+0-9.eE]+)", log, re.M)
    assert found, f"ngspice printed no v_m: {log[-2000:]}"
    return float(found[1])


def test_v_m_against_ngspice(tmp_path):
    sizes = sizing.load()
    table = fit.load()
    clinv = sizes["clinv"]
    design = bias.Design(wn=clinv["n"].w, ln=clinv["n"].l, wp=clinv["p"].w, lp=clinv["p"].l,
                         wlim=clinv["lim"].w, llim=clinv["lim"].l)
    c = bias.clinv_at(design, CORNER, table)
    predicted = bias.clinv_trip(c, clinv["i_lim_na"] * 1e-9, 1.0)
    simulated = _simulated_v_m(tmp_path, sizes)
    # 40 mV: the fit's error at 0.35 um is about 10 % in current, some 15 mV of
    # V_GS; a factor of 2 in I_lim moves V_M by about 30 mV, a swapped device far more.
    assert abs(predicted - simulated) < 0.040, (predicted, simulated)
