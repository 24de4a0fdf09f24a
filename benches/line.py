#!/usr/bin/env python3
"""Line bench: delay of the four stages against vctrl in every band at 5 and 3 GHz."""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.line_measure import figures, point_delay, write_table  # noqa: E402
from benches.waves import WaveError, need, read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BANDS = 8
POINTS = 7
WINDOW_MARGIN = 0.2
FREQUENCIES_GHZ = (5.0, 3.0)
CYCLES = {5.0: 5, 3.0: 4.5}
SETTLE_CYCLES = 2.5
CMOS_EDGE = "15p"
STEP = "1p"
# ASAP7 aborts on "timestep too small" with a 4 ps ceiling here, so the ceiling is 2 ps
MAX_STEP = "2p"
TABLE = "line_table.csv"

FORMATS = {
    "delay_min_ps": "{:.2f}",
    "delay_max_ps": "{:.2f}",
    "overlap_pct": "{:.1f}",
    "span_min_pct": "{:.1f}",
    "lock_band": "{:d}",
    "vctrl_at_100ps_v": "{:.4f}",
    "kdl_ns_per_v": "{:.4f}",
    "ibias_ua": "{:.2f}",
    "icp_ref_ua": "{:.2f}",
    "search_band": "{:d}",
    "vctrl_search_v": "{:.4f}",
    "kdl_search_ns_per_v": "{:.4f}",
}


def window(vdd):
    return np.linspace(WINDOW_MARGIN, vdd - WINDOW_MARGIN, POINTS)


def point_name(frequency, band, index):
    return f"f{frequency:g}_b{band}_v{index}.txt"


def deck(header, netlist, vdd):
    lines = [
        "* line bench: clock drivers, line, bias and tap loads",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'circuits' / 'dline.spice'}",
        ".param period=200p",
        "vdd vdd 0 {vdd}",
        "vbias vbias 0 {vdd}",
        "vctrl vctrl 0 0.35",
        "* band bits from a driver of about 100 ohm; ideal sources on the band lines made ngspice abort",
        "vband0 bandsource0 0 0",
        "vband1 bandsource1 0 0",
        "vband2 bandsource2 0 0",
        "rband0 bandsource0 band0 {100*res_scale}",
        "rband1 bandsource1 band1 {100*res_scale}",
        "rband2 bandsource2 band2 {100*res_scale}",
        "",
        "* clock pair: pulse sources through 100 ohm into 8+8 fin inverters, then one starved stage",
        f"vdrivep drivep 0 pulse({{vdd}} 0 {{period/4}} {CMOS_EDGE} {CMOS_EDGE} {{period/2-{CMOS_EDGE}}} {{period}})",
        f"vdriven driven 0 pulse(0 {{vdd}} {{period/4}} {CMOS_EDGE} {CMOS_EDGE} {{period/2-{CMOS_EDGE}}} {{period}})",
        "rdrivep drivep gatep {100*res_scale}",
        "rdriven driven gaten {100*res_scale}",
        "ndrivepn ckinp gatep 0 0 nmos_rvt l=21n nfin=8",
        "ndrivepp ckinp gatep vdd vdd pmos_rvt l=21n nfin=8",
        "ndrivenn ckinn gaten 0 0 nmos_rvt l=21n nfin=8",
        "ndrivenp ckinn gaten vdd vdd pmos_rvt l=21n nfin=8",
        "croutep ckp 0 {1f*cap_scale}",
        "crouten ckn 0 {1f*cap_scale}",
        "",
        "xbias vctrl vbn vbp vbcp vbias 0 rbias",
        "* conditioning stage, as in the product: the line sees starved edges from the first stage on",
        "xpre ckinp ckinn ckp ckn vbn vbp vdd 0 dstage",
        "xloadprep ckp band0 band1 band2 0 bandload",
        "xloadpren ckn band0 band1 band2 0 bandload",
        "xline ckp ckn vbn vbp band0 band1 band2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 dline",
        "",
        "* tap loads standing in for the interpolator, obuf, samplers and detector buffer",
        ".subckt tapload tap vdd vss",
        "nbign big tap vss vss nmos_rvt l=21n nfin=4",
        "nbigp big tap vdd vdd pmos_rvt l=21n nfin=4",
        "nsmalln small tap vss vss nmos_rvt l=21n nfin=2",
        "nsmallp small tap vdd vdd pmos_rvt l=21n nfin=2",
        ".ends",
    ]
    lines += [f"xtap{k} ph{k} vdd 0 tapload" for k in range(8)]

    # start every tap at the level it holds while ckp is low
    low = " ".join(f"v(ph{k})=0" for k in range(1, 5))
    high = " ".join(f"v(ph{k})={vdd}" for k in (5, 6, 7, 0))
    lines += [f".nodeset v(ckp)=0 v(ckn)={vdd} {low} {high}", ".options method=trap", ""]

    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              "save v(ckp) v(ph4) i(vbias) @n.xbias.n6[ids]"]
    for frequency in FREQUENCIES_GHZ:
        period = 1e3 / frequency
        stop = CYCLES[frequency] * period
        lines += [f"alterparam period={period:.4f}p", "reset"]
        for band in range(BANDS):
            for bit in range(3):
                lines.append(f"alter vband{bit} dc={vdd if band >> bit & 1 else 0}")
            for index, vctrl in enumerate(window(vdd)):
                lines += [f"alter vctrl dc={vctrl:.5f}",
                          f"tran {STEP} {stop:.3f}p 0 {MAX_STEP}",
                          f"wrdata {point_name(frequency, band, index)} v(ckp) v(ph4) i(vbias) "
                          "@n.xbias.n6[ids]",
                          "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def mean_over(time, value, start):
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise WaveError("too few samples to average")
    return float(np.trapezoid(value[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


def collect(folder, vdd):
    rows = []
    for frequency in FREQUENCIES_GHZ:
        period = 1e-9 / frequency
        settle = SETTLE_CYCLES * period
        for band in range(BANDS):
            for index, vctrl in enumerate(window(vdd)):
                path = folder / point_name(frequency, band, index)
                delay = point_delay(path, vdd, settle)
                columns = read_wrdata(path)
                time, supply, reference = need(columns, "time", "i(vbias)", "@n.xbias.n6[ids]")
                rows.append({
                    "frequency_ghz": frequency,
                    "band": band,
                    "vctrl_v": round(float(vctrl), 5),
                    "delay_ps": math.nan if delay is None else delay * 1e12,
                    "ibias_ua": -mean_over(time, supply, settle) * 1e6,
                    "icp_ref_ua": mean_over(time, reference, settle) * 1e6,
                })
    return rows


def spice_init(folder):
    for parent in folder.parents:
        candidate = parent / "spice" / ".spiceinit"
        if candidate.is_file():
            shutil.copy(candidate, folder / ".spiceinit")
            return
    raise SystemExit("line: no .spiceinit from signoff above the run folder")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    spice_init(folder)
    (folder / "line.sp").write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd))
    with open(folder / "line.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "line.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "line.log").read_text(errors="replace")
    # ngspice can abort a transient and still exit 0
    if result.returncode != 0 or "Timestep too small" in text or "simulation(s) aborted" in text:
        raise SystemExit("line: ngspice failed, see line.log")

    rows = collect(folder, vdd)
    write_table(folder / TABLE, rows)
    for name, value in figures(rows, vdd).items():
        print(f"{name} = {FORMATS[name].format(value)}")


if __name__ == "__main__":
    main()
