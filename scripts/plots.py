#!/usr/bin/env python3
# Generates the datasheet's curves (doc/vref_temp.png, doc/tc_code.png, doc/psrr.png,
# doc/startup.png, doc/noise.png) from one run of the plot benches of benches/records.toml at tt
# on the extracted core: make plots. It also runs the records make trim-mismatch and
# make supply-sweep, which print their tables and draw doc/vref_supply.png.
# Run from the project's root: python3 scripts/plots.py plots|trim-mismatch|supply-sweep

import math
import re
import statistics
import subprocess
import sys
from pathlib import Path

CONFIG = "benches/records.toml"
JOBS = 4
DOC = Path("doc")
PNG_LIMIT = 150_000
SIZE = (6.4, 4.0)
DPI = 100


class Failed(Exception):
    pass


# RUNNING SIGNOFF

def simulate(out, benches, corner="tt", at=(), samples=None):
    """Run signoff sim into build/signoff/OUT and return its spec folder and exit code."""
    folder = Path("build/signoff") / out
    command = ["signoff", "sim", CONFIG, *benches, "--corner", corner, "--out", str(folder), "-j", str(JOBS)]
    command += [f"--at={one}" for one in at]
    if samples:
        command += ["--samples", str(samples)]
    print("$ " + " ".join(command), flush=True)
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise Failed(f"signoff did not start: {error}")
    print(done.stdout + done.stderr, end="", flush=True)
    closing = re.search(r"(?m)^Not a sign-off\. (.*); runs in ", done.stdout)
    if not closing:
        raise Failed(f"signoff sim {' '.join(benches)} ended without its closing line (exit {done.returncode})")

    # the core must come from its layout, every other block is a schematic anyway
    if "bgr_core" in closing.group(1):
        raise Failed(f"signoff sim {' '.join(benches)} ran the core's schematic: {closing.group(1)}")
    return folder / "spec", done.returncode


def checked(out, benches, **options):
    spec, code = simulate(out, benches, **options)
    if code != 0:
        raise Failed(f"signoff sim {' '.join(benches)} exited {code}; see {spec}")
    return spec


def run_folders(spec, bench):
    folders = sorted(path for path in (spec / bench).glob("*") if path.is_dir())
    if not folders:
        raise Failed(f"no run of {bench} under {spec}")
    return folders


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise Failed(f"cannot read {path}: {error}")


def number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise Failed(f"{where}: not a number: {word!r}")
    if not math.isfinite(value):
        raise Failed(f"{where}: not finite: {word!r}")
    return value


def figure(text, name, where):
    """The one value printed as 'name = number'."""
    found = re.findall(rf"(?m)^{name} = (\S+)$", text)
    if len(found) != 1:
        raise Failed(f"{where}: {len(found)} lines '{name} = ...', not one")
    return number(found[0], where)


def read_columns(path, names, rows=None):
    """The columns of a wrdata file with one scale and a header line (wr_singlescale, wr_vecnames)."""
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if not lines or lines[0].split() != names:
        raise Failed(f"{path}: header {lines[0].split() if lines else 'missing'}, expected {names}")
    data = []
    for n, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise Failed(f"{path} line {n}: {len(words)} fields, expected {len(names)}")
        data.append([number(word, f"{path} line {n}") for word in words])
    if rows is not None and len(data) != rows:
        raise Failed(f"{path}: {len(data)} rows, expected {rows}")
    if len(data) < 2:
        raise Failed(f"{path}: {len(data)} rows")
    return [list(column) for column in zip(*data)]


def analysis_temperature(log):
    temperatures = {float(t) for t in re.findall(r"Doing analysis at TEMP = (\S+)", read_text(log))}
    if len(temperatures) != 1:
        raise Failed(f"{log}: analyses at {sorted(temperatures)} C, expected one temperature")
    return temperatures.pop()


def check_scale(values, first, last, where, relative=1e-6):
    if abs(values[0] - first) > relative * max(1, abs(first)) or abs(values[-1] - last) > relative * max(1, abs(last)):
        raise Failed(f"{where}: runs from {values[0]:g} to {values[-1]:g}, expected {first:g} to {last:g}")
    if any(b <= a for a, b in zip(values, values[1:])):
        raise Failed(f"{where}: the scale does not rise throughout")


def run_name():
    """The commit of this run, and whether the inputs had changes that were not committed."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--", "spice", "benches", "signoff", "trim", "layout", "scripts", "Makefile"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise Failed(f"git cannot name the run: {error}")
    return commit + " with uncommitted changes" * bool(changes)


# PLOTTING

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise Failed("matplotlib is missing: run through make, which installs it into build/plotenv")
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3, "legend.fontsize": 8})
    return plt


def new_figure(plt, title, subtitle):
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    fig.suptitle(title, fontsize=10, y=0.98)
    axes.set_title(subtitle, fontsize=8)
    return fig, axes


def save(plt, fig, name):
    path = DOC / name
    fig.tight_layout()
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(fig)
    size = path.stat().st_size
    if size >= PNG_LIMIT:
        raise Failed(f"{path} is {size} bytes, over {PNG_LIMIT}")
    print(f"wrote {path} ({size} bytes)")


# MAKE PLOTS

def trimmed_code():
    spec = checked("plots.trim", ["trim"])
    log = spec / "trim" / "tt" / "command.log"
    text = read_text(log)
    code = figure(text, "trim_code", log)
    if code != int(code) or not 0 <= code <= 255:
        raise Failed(f"{log}: trim_code {code} is no code")
    return int(code)


def temperature_curves(codes):
    spec = checked("plots.temp", ["plot_temp"], at=["plotcode=" + ",".join(map(str, codes))])
    curves = {}
    for folder in run_folders(spec, "plot_temp"):
        text = read_text(folder / "run.log")
        found = re.findall(r"(?m)^plot_temp code (\S+)$", text)
        if len(found) != 1:
            raise Failed(f"{folder}/run.log does not name its code once")
        code = int(number(found[0], folder / "run.log"))
        temps, vref = read_columns(folder / "plot_temp.txt", ["temp-sweep", "v(vref)"], rows=166)
        check_scale(temps, -40, 125, folder / "plot_temp.txt")
        if any(abs(t - (-40 + n)) > 1e-6 for n, t in enumerate(temps)):
            raise Failed(f"{folder}/plot_temp.txt: the temperatures are not -40 to 125 C in 1 C steps")
        curves[code] = (temps, vref, figure(text, "tc_ppm", folder), figure(text, "tc_box_ppm", folder))
    if sorted(curves) != sorted(codes):
        raise Failed(f"plot_temp ran the codes {sorted(curves)}, expected {sorted(codes)}")
    return curves


def code_sweep():
    spec = checked("plots.codes", ["plot_codes"], at=["part=0,1,2,3"])
    tc = {}
    for folder in run_folders(spec, "plot_codes"):
        log = folder / "run.log"
        rows = re.findall(r"(?m)^tc_code (.*)$", read_text(log))
        if len(rows) != 64:
            raise Failed(f"{log}: {len(rows)} codes, expected 64")
        for row in rows:
            words = row.split()
            if len(words) != 3:
                raise Failed(f"{log}: unread line 'tc_code {row}'")
            code, slope_uv, v27 = (number(word, log) for word in words)
            if code != int(code) or code in tc or v27 <= 0:
                raise Failed(f"{log}: line 'tc_code {row}' repeats a code or is no reading")
            tc[int(code)] = slope_uv / (v27 * 165)
    if sorted(tc) != list(range(256)):
        raise Failed(f"plot_codes covered {len(tc)} distinct codes, not 0 to 255")
    return tc


def psrr_curve():
    spec = checked("plots.psrr", ["plot_psrr"])
    path = spec / "plot_psrr" / "tt" / "plot_psrr.txt"
    frequency, psrr = read_columns(path, ["frequency", "psrr"], rows=161)
    check_scale(frequency, 0.1, 1e7, path)
    return frequency, psrr


def noise_curve():
    spec = checked("plots.noise", ["plot_noise"])
    folder = spec / "plot_noise" / "tt"
    path = folder / "plot_noise.txt"
    frequency, density = read_columns(path, ["frequency", "onoise_spectrum"], rows=141)
    check_scale(frequency, 0.1, 1e6, path)
    if min(density) <= 0:
        raise Failed(f"{path}: a density is not positive")
    return frequency, density, figure(read_text(folder / "run.log"), "vn_total_uvrms", folder)


def startup_curves():
    spec = checked("plots.startup", ["plot_startup"], at=["temp=-40,125"])
    curves = {}
    for folder in run_folders(spec, "plot_startup"):
        temp = analysis_temperature(folder / "run.log")
        path = folder / "plot_startup.txt"
        time, vref, vdd = read_columns(path, ["time", "v(vref)", "v(vdd)"])
        if len(time) < 1000:
            raise Failed(f"{path}: only {len(time)} time points")
        check_scale(time, time[0], 200e-6, path)
        if time[0] < 0 or time[0] > 1e-7:
            raise Failed(f"{path}: starts at {time[0]:g} s")
        curves[temp] = (time, vref, vdd, figure(read_text(folder / "run.log"), "vref_dc_v", folder))
    if sorted(curves) != [-40.0, 125.0]:
        raise Failed(f"plot_startup ran at {sorted(curves)} C, expected -40 and 125 C")
    return curves


def plots():
    run = f"tt, extracted core; make plots at {run_name()}"
    plt = pyplot()

    trim = trimmed_code()
    print(f"trimmed code at tt: {trim}")
    codes = sorted({0, 128, 255, trim})
    curves = temperature_curves(codes)
    tc = code_sweep()

    # the two benches measure the same end-point TC
    for code in codes:
        if abs(curves[code][2] - tc[code]) > 0.1:
            raise Failed(f"code {code}: plot_temp gives {curves[code][2]:.3f} ppm/C, plot_codes {tc[code]:.3f} ppm/C")
    frequency, psrr = psrr_curve()
    noise_frequency, density, noise_total = noise_curve()
    startup = startup_curves()

    fig, axes = new_figure(plt, "Vref against temperature", run)
    for code in codes:
        temps, vref, endpoint, box = curves[code]
        label = f"code {code}" + " (trimmed)" * (code == trim) + f": {endpoint:+.1f} ppm/°C end-point, {box:.1f} box"
        axes.plot(temps, vref, label=label, linewidth=1.8 if code == trim else 1.0)
    axes.set_xlabel("temperature (°C)")
    axes.set_ylabel("Vref (V)")
    axes.set_xlim(-40, 125)
    axes.legend(loc="best")
    save(plt, fig, "vref_temp.png")

    fig, axes = new_figure(plt, "End-point TC against trim code, -40 to 125 °C", run)
    axes.plot(list(tc), list(tc.values()), ".", markersize=2.5)
    axes.axhline(0, color="black", linewidth=0.6)
    axes.axvline(trim, color="tab:red", linewidth=0.8, linestyle="--", label=f"trimmed code {trim}: {tc[trim]:+.2f} ppm/°C")
    axes.set_xlabel("trim code")
    axes.set_ylabel("end-point TC (ppm/°C)")
    axes.set_xlim(0, 255)
    axes.legend(loc="best")
    save(plt, fig, "tc_code.png")

    fig, axes = new_figure(plt, "PSRR from VDD to Vref, code 128, 10 pF", run)
    axes.semilogx(frequency, psrr)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.set_xlim(frequency[0], frequency[-1])
    save(plt, fig, "psrr.png")

    fig, axes = new_figure(plt, "Start-up: 10 µs VDD ramp from 0 V, code 128, 10 pF", run)
    for (temp, (time, vref, vdd, dc)), color in zip(sorted(startup.items()), ("tab:blue", "tab:red")):
        microseconds = [1e6 * t for t in time]
        axes.plot(microseconds, vdd, color=color, linestyle="--", linewidth=0.9, label=f"VDD, {temp:g} °C")
        axes.plot(microseconds, vref, color=color, linewidth=1.2, label=f"Vref, {temp:g} °C (DC {dc:.4f} V)")
    axes.set_xlabel("time (µs)")
    axes.set_ylabel("voltage (V)")
    axes.set_xlim(0, 200)
    axes.legend(loc="lower right")
    save(plt, fig, "startup.png")

    fig, axes = new_figure(plt, f"Output noise density, code 128, 10 pF ({noise_total:.0f} µV rms, 0.1 Hz to 1 MHz)", run)
    axes.loglog(noise_frequency, density)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise density (V/√Hz)")
    axes.set_xlim(noise_frequency[0], noise_frequency[-1])
    save(plt, fig, "noise.png")


# MAKE TRIM-MISMATCH

def trim_mismatch():
    samples = 30
    spec, code = simulate("trim-mismatch", ["trim"], samples=samples)
    results, broken = {}, []
    for seed in range(1, samples + 1):
        folder = spec / "trim" / f"tt_sample_{seed}"
        try:
            text = read_text(folder / "command.log")
            trim = figure(text, "trim_code", folder)
            if trim != int(trim):
                raise Failed(f"{folder}: trim_code {trim} is no code")
            results[seed] = (int(trim), figure(text, "tc_box_ppm", folder))
        except Failed as error:
            broken.append(f"sample {seed}: {error}")

    print("\n| sample | code | box TC (ppm/°C) |\n|---|---|---|")
    for seed, (trim, tc) in results.items():
        print(f"| {seed} | {trim} | {tc:.2f} |")
    if results:
        values = [tc for _, tc in results.values()]
        worst = max(results, key=lambda seed: results[seed][1])
        codes = [trim for trim, _ in results.values()]
        print(f"\n{len(results)} of {samples} samples trimmed; within 20 ppm/°C: {sum(v <= 20 for v in values)}; "
              f"within 10 ppm/°C: {sum(v <= 10 for v in values)}; worst {results[worst][1]:.2f} (sample {worst}, code {results[worst][0]}); "
              f"median {statistics.median(values):.2f}; mean {statistics.mean(values):.2f}; codes {min(codes)} to {max(codes)}")
    if broken or code != 0:
        raise Failed("; ".join(broken) + f"; signoff sim exited {code}" * (code != 0))


# MAKE SUPPLY-SWEEP

def supply_sweep():
    plt = pyplot()
    corners = ["tt", "ss_cold", "ff_hot"]
    temps = [-40.0, 27.0, 125.0]
    spec = checked("supply-sweep", ["supply"], corner=",".join(corners), at=["temp=-40,27,125"])
    curves = {}
    for folder in run_folders(spec, "supply"):
        corner = next((name for name in corners if folder.name.startswith(name + "_")), None)
        if corner is None:
            raise Failed(f"{folder}: no corner of {corners}")
        temp = analysis_temperature(folder / "run.log")
        supply, vref = read_columns(folder / "supply.txt", ["v-sweep", "v(vref)"], rows=28)
        check_scale(supply, 1.71, 1.98, folder / "supply.txt")
        text = read_text(folder / "run.log")
        curves[corner, temp] = (supply, vref, figure(text, "dvref_mv", folder), figure(text, "supply_reject_db", folder))
    wanted = sorted((corner, temp) for corner in corners for temp in temps)
    if sorted(curves) != wanted:
        raise Failed(f"supply ran {sorted(curves)}, expected {wanted}")

    print("\n| corner | temperature | Vref at 1.8 V (V) | largest change (mV) | as rejection (dB) |\n|---|---|---|---|---|")
    for corner in corners:
        for temp in temps:
            supply, vref, change, reject = curves[corner, temp]
            at_nominal = vref[min(range(len(supply)), key=lambda n: abs(supply[n] - 1.8))]
            print(f"| {corner} | {temp:g} °C | {at_nominal:.4f} | {change:.3f} | {reject:.1f} |")

    fig, axes = new_figure(plt, "Vref change against supply, code 128", f"tt, ss_cold and ff_hot, extracted core; make supply-sweep at {run_name()}")
    styles = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
    colors = {-40.0: "tab:blue", 27.0: "tab:green", 125.0: "tab:red"}
    for (corner, temp), (supply, vref, change, _) in sorted(curves.items()):
        axes.plot(supply, [1e6 * (v - vref[0]) for v in vref], linestyle=styles[corner], color=colors[temp],
                  label=f"{corner}, {temp:g} °C")
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("Vref − Vref(1.71 V) (µV)")
    axes.set_xlim(1.71, 1.98)
    axes.legend(loc="best", ncol=3)
    save(plt, fig, "vref_supply.png")


def main(argv):
    actions = {"plots": plots, "trim-mismatch": trim_mismatch, "supply-sweep": supply_sweep}
    if len(argv) != 2 or argv[1] not in actions:
        print(f"usage: {argv[0]} {'|'.join(actions)}", file=sys.stderr)
        return 2
    if not Path(CONFIG).is_file():
        print(f"plots: run from the project's root ({CONFIG} not found)", file=sys.stderr)
        return 2
    try:
        actions[argv[1]]()
    except Failed as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
