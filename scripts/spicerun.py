# ============================================================================
# spicerun.py      run one bench deck in its own folder
# ============================================================================
"""Bench decks in run folders of their own, under signoff or by hand."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["bias", "pfd", "pump", "lpf", "vco_core", "bank", "coil",
          "cml_div2", "cml2cmos", "tspc_div8", "outbuf", "vmon", "bandgap"]

# By-hand corners, as in the locked limits file
CORNERS = {
    "tt":   dict(process="tt", vdd=1.20, temp=27,  res="typ", cap="typ", hbt="typ", dio="tt"),
    "slow": dict(process="ss", vdd=1.14, temp=125, res="wcs", cap="wcs", hbt="wcs", dio="ss"),
    "fast": dict(process="ff", vdd=1.26, temp=-40, res="bcs", cap="bcs", hbt="bcs", dio="ff"),
}

# Slow and ss cold at the high supply end and fast at the low one, for the
# monitor's mismatch samples (vmon_samples.py). They stay out of CROSSINGS,
# which crossings.py runs whole.
CORNERS.update({
    "slow_1v26":    dict(process="ss", vdd=1.26, temp=125, res="wcs", cap="wcs", hbt="wcs", dio="ss"),
    "ss_cold_1v26": dict(process="ss", vdd=1.26, temp=-40, res="typ", cap="typ", hbt="typ", dio="ss"),
    "fast_1v14":    dict(process="ff", vdd=1.14, temp=-40, res="bcs", cap="bcs", hbt="bcs", dio="ff"),
})

# Crossings that the supply and temperature ranges allow, run outside sign-off
CROSSINGS = {
    "ss_cold":    dict(process="ss", vdd=1.14, temp=-40, res="typ", cap="typ", hbt="typ", dio="ss"),
    "ss_cold_wcs": dict(process="ss", vdd=1.14, temp=-40, res="wcs", cap="wcs", hbt="wcs", dio="ss"),
    "ff_hot_low": dict(process="ff", vdd=1.14, temp=125, res="typ", cap="typ", hbt="typ", dio="ff"),
    "ff_wcs":     dict(process="ff", vdd=1.26, temp=-40, res="wcs", cap="wcs", hbt="wcs", dio="ff"),
    "ss_bcs":     dict(process="ss", vdd=1.14, temp=125, res="bcs", cap="bcs", hbt="bcs", dio="ss"),
}
CORNERS.update(CROSSINGS)


class SpiceError(RuntimeError):
    pass


def by_hand():
    return "SIGNOFF_HEADER" not in os.environ


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def corner_vdd():
    return float(os.environ["SIGNOFF_VDD"]) if not by_hand() else CORNERS[corner_name()]["vdd"]


def corner_temp():
    return float(os.environ["SIGNOFF_TEMP"]) if not by_hand() else CORNERS[corner_name()]["temp"]


def _hand_header(name):
    corner = CORNERS[name]
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    lines = [f"* by-hand header, corner {name}"]
    for lib, section in (("MOSlv", f"mos_{corner['process']}"), ("MOShv", f"mos_{corner['process']}"),
                         ("RES", f"res_{corner['res']}"), ("CAP", f"cap_{corner['cap']}"),
                         ("HBT", f"hbt_{corner['hbt']}"), ("DIO", f"dio_{corner['dio']}")):
        lines.append(f".lib {models}/corner{lib}.lib {section}")
    lines += [f".include {models}/sg13g2_bondpad.lib", ".option seed=1 method=trap",
              f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def _hand_init(folder):
    osdi = sorted((Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def extracted_views():
    """Leaves that by-hand runs take from a layout, from SEVTANK_EXTRACTED ("bank=path,...")."""
    views = {}
    for item in filter(None, os.environ.get("SEVTANK_EXTRACTED", "").split(",")):
        leaf, _, path = item.partition("=")
        path = Path(path) if Path(path).is_absolute() else ROOT / path
        if leaf not in LEAVES or not path.is_file():
            raise SpiceError(f"SEVTANK_EXTRACTED: {item!r} names no leaf or no file")
        views[leaf] = path
    return views


def crossing_bank(bank, script):
    """Set a by-hand crossing script on the bank's extracted view; refuses to run inside sign-off."""
    if not by_hand():
        sys.exit(f"{script} runs outside sign-off")
    os.environ["SEVTANK_EXTRACTED"] = f"bank={bank}"
    extracted_views()


def prepare(folder, header=None):
    """Fill a run folder with header.spice, cells.spice and a link to circuits/.

    A header text given by hand replaces that of the corner in the environment.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("header.spice", "cells.spice", "circuits"):
        (folder / name).unlink(missing_ok=True)
    if by_hand():
        (folder / "header.spice").write_text(header or _hand_header(corner_name()))
        views = extracted_views()
        text = [views.get(leaf, ROOT / "circuits" / f"{leaf}.spice").read_text()
                for leaf in LEAVES if leaf in views or (ROOT / "circuits" / f"{leaf}.spice").exists()]
        (folder / "cells.spice").write_text("\n".join(text))
        _hand_init(folder)
    elif header:
        raise SpiceError("a header by hand inside sign-off")
    else:
        (folder / "header.spice").symlink_to(os.environ["SIGNOFF_HEADER"])
        (folder / "cells.spice").symlink_to(os.environ["SIGNOFF_NETLIST"])
    (folder / "circuits").symlink_to(ROOT / "circuits")
    return folder


def render(template, params=None, extra=()):
    """The deck text with .param overrides and extra lines appended ahead of .end."""
    text = Path(template).read_text()
    text = re.sub(r"\$\{?PDK_ROOT\}?", lambda match: os.environ["PDK_ROOT"], text)
    extra = "".join(f".param {key}={value}\n" for key, value in (params or {}).items()) + "".join(f"{line}\n" for line in extra)
    if not re.search(r"(?im)^\.end\s*$", text):
        raise SpiceError(f"{template} has no .end line")
    return re.sub(r"(?im)^\.end\s*$", extra.replace("\\", "\\\\") + ".end", text, count=1)


# ngspice only warns of an initial condition on a missing node, and goes on without it.
ERRORS = re.compile(r"(?m)^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|simulation\(s\) aborted|Timestep too small|"
                    r"no such command|Unable to open input file|^Too (few|many) parameters|IC on non-existent node")


def _simulate(folder, deck, name):
    """ngspice on one deck; the log text, the exit status and the CPU seconds."""
    env = dict(os.environ)
    if by_hand():
        env["SPICE_USERINIT_DIR"] = str(folder)
        env.setdefault("PDK", "ihp-sg13g2")
    out, err = folder / f"{name}.stdout", folder / f"{name}.stderr"
    with open(out, "w") as stdout, open(err, "w") as stderr:
        try:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, env=env, stdout=stdout,
                                       stderr=stderr)
        except FileNotFoundError:
            raise SpiceError("ngspice is not on the PATH") from None
        _, status, usage = os.wait4(process.pid, 0)
    log = out.read_text(errors="replace") + err.read_text(errors="replace")
    out.unlink()
    err.unlink()
    return log, os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


def run_timed(template, folder, params=None, name=None, extra=(), header=None):
    """Run one deck; return the log text and the run's CPU seconds. Any ngspice error raises.

    The CPU time is that of this ngspice process alone, read when it is
    reaped, so runs side by side in threads are each counted once.
    """
    folder = prepare(folder, header)
    name = name or Path(template).stem
    deck = folder / f"{name}.sp"
    deck.write_text(render(template, params, extra))
    log, status, seconds = _simulate(folder, deck, name)
    (folder / f"{name}.log").write_text(log)
    if status != 0 or ERRORS.search(log):
        bad = [line for line in log.split("\n") if ERRORS.search(line)][:3]
        raise SpiceError(f"{deck}: ngspice failed (exit {status}): {'; '.join(bad)}")
    return log, seconds


def run(template, folder, params=None, name=None, extra=()):
    """Run one deck; return the log text. Any ngspice error raises."""
    return run_timed(template, folder, params, name, extra)[0]


VALUE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\b")


def values(log):
    """name = number lines of a log, as a dict."""
    return {name.lower(): float(number) for name, number in VALUE.findall(log)}


def main():
    parser = argparse.ArgumentParser(description="run one bench deck by hand")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--dir", required=True, help="run folder, one for each worker")
    parser.add_argument("-p", "--param", action="append", default=[], metavar="NAME=VALUE")
    args = parser.parse_args()
    os.environ.setdefault("SIGNOFF_CORNER", args.corner)
    if not by_hand():
        sys.exit("spicerun.py by hand needs a shell without SIGNOFF_HEADER")
    os.environ["SIGNOFF_CORNER"] = args.corner
    params = dict(item.split("=", 1) for item in args.param)
    log = run(args.deck, args.dir, params)
    sys.stdout.write(log)


if __name__ == "__main__":
    main()
