"""Datasheet plots from bench tables.

python3 -m cenrad.plots inl OUT.png PART_FOLDER...     INL and DNL of the full play
python3 -m cenrad.plots rebuilt OUT.png RUN_FOLDER     INL and DNL rebuilt by the inl bench
python3 -m cenrad.plots sine OUT.png RUN_FOLDER        spectrum of the settled samples
python3 -m cenrad.plots sine_period OUT.png RUN_FOLDER settled against period-averaged
python3 -m cenrad.plots settle OUT.png RUN_FOLDER      the half-scale steps
python3 -m cenrad.plots noise OUT.png RUN_FOLDER       output noise density
python3 -m cenrad.plots model OUT.png RUN_FOLDER       the model's long-sine spectrum
python3 -m cenrad.plots all OUT_FOLDER SIGNOFF_FOLDER  every plot from a signoff run
python3 -m cenrad.plots nco OUT.png                    SFDR of the NCO's codes against frequency
"""

import argparse
import pathlib
import sys

import numpy as np

from cenrad import blocks, datasheet, linearity, model, nco, period, post, settling, spectrum, stimulus
from cenrad.waveform import WaveformError, read_table


def figure(title, label):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.set_title(f"{title}\n{label}", fontsize=9)
    axes.grid(True, alpha=0.3)
    return fig, axes


def save(fig, out):
    import matplotlib.pyplot as plt

    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def plot_linearity(out, levels, label):
    inl, dnl, _ = linearity.endpoint_errors(levels)
    codes = np.arange(linearity.CODES)
    fig, axes = figure("Endpoint INL and DNL", label)
    axes.plot(codes, inl, lw=0.8, label="INL")
    axes.plot(codes, dnl, lw=0.8, label="DNL")
    axes.set_xlabel("code")
    axes.set_ylabel("LSB")
    axes.legend(fontsize=8)
    save(fig, out)


def plot_inl(out, folders, label):
    plot_linearity(out, post.inl_levels(folders), label)


def plot_rebuilt(out, folder, label):
    _, _, levels, _ = post.inl_rebuilt(pathlib.Path(folder))
    plot_linearity(out, levels, label)


def plot_spectrum(out, samples, cycles, title, label):
    power = np.abs(np.fft.rfft(samples - np.mean(samples))) ** 2
    level = 10 * np.log10(np.maximum(power / power[cycles], 1e-15))
    frequency = np.arange(len(power)) / (len(samples) * stimulus.PERIOD) / 1e3
    sfdr = spectrum.sfdr_db(samples, cycles)
    fig, axes = figure(f"{title}, SFDR {sfdr:.1f} dB", label)
    axes.plot(frequency[1:], level[1:], marker=".", lw=0.6)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dBc")
    axes.set_ylim(-110, 5)
    save(fig, out)


def plot_sine(out, folder, label):
    samples = post.sine_samples(pathlib.Path(folder))
    plot_spectrum(out, samples, stimulus.SINE_CYCLES, "Sine of 9.77 kHz at -1 dBFS", label)


def plot_sine_period(out, folder, label):
    """The settled samples' spectrum beside that of the output averaged over each code
    period less the three-tap fit, which holds the glitch energy that the electrode sees."""
    played, samples, averages = post.sine_periods(pathlib.Path(folder))
    first, cycles = stimulus.RESET_SLOTS, stimulus.SINE_CYCLES
    signal, error = period.period_error_spectrum(averages, played, first, post.SINE_START_PERIODS, cycles)
    settled = np.abs(np.fft.rfft(samples - np.mean(samples))) ** 2
    frequency = np.arange(len(settled)) / (len(samples) * stimulus.PERIOD) / 1e3
    rms = period.period_error_rms(averages, played, first, post.SINE_START_PERIODS) / settling.LSB_V
    fig, axes = figure(f"Settled and period-averaged sine, glitch rms {rms:.3f} LSB", label)
    axes.plot(frequency[1:], 10 * np.log10(np.maximum(settled / settled[cycles], 1e-15))[1:],
              marker=".", lw=0.6, label="settled samples")
    axes.plot(frequency[1:], 10 * np.log10(np.maximum(error / signal, 1e-15))[1:],
              marker=".", lw=0.6, label="period average less the three-tap fit")
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dBc")
    axes.set_ylim(-130, 5)
    axes.legend(loc="upper right", fontsize=8)
    save(fig, out)


def plot_settle(out, folder, label):
    table = post.transient(pathlib.Path(folder), "settle", ["vout"], len(stimulus.STEP_CODES))
    fig, axes = figure("Half-scale steps 256 to 768 and back", label)
    axes.plot(table["time"] * 1e6, table["vout"], lw=0.8)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("outp - outn (V)")
    save(fig, out)


def plot_noise(out, folder, label):
    table = read_table(pathlib.Path(folder) / "noise_density.txt", ["vn_density"])
    fig, axes = figure("Output noise density at code 512", label)
    axes.loglog(table["frequency"], table["vn_density"] * 1e9, lw=0.8)
    import matplotlib.ticker

    axes.yaxis.set_major_locator(matplotlib.ticker.LogLocator(subs=(1.0, 2.0, 5.0)))
    axes.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("nV/rtHz")
    save(fig, out)


def plot_model(out, folder, label):
    """The model's sine averaged over each code period, as sfdr_db reads it, solved
    again from the block results that the model bench left in its run folder
    (blocks.txt and the converters' step responses)."""
    folder = pathlib.Path(folder)
    dac = model.Model(blocks.read_results(folder / "blocks.txt"), blocks.read_steps(folder / blocks.STEPS_FILE))
    averages = dac.period_averages(model.sine_codes(), cyclic=True)
    plot_spectrum(out, averages, model.SINE_CYCLES, "Model, period-averaged sine of 10.13 kHz at -1 dBFS", label)


def worst_run(folder, bench, row, largest=True):
    """The run folder of a row's worst value in a signoff run, e.g. the inl bench's
    worst mismatch sample."""
    folder = pathlib.Path(folder)
    values = datasheet.read_values(folder / "spec" / "values.csv").get(row)
    if not values:
        raise WaveformError(f"{folder}: values.csv has no value of row {row}")
    pick = max if largest else min
    where = pick(values, key=lambda value: value[1])[0]
    run = folder / "spec" / bench / where.replace(" ", "_")
    if not run.is_dir():
        raise WaveformError(f"{run}: no run folder for {row} at {where}")
    return run, where


# file, plot, bench, and either its corner or the row whose worst run it shows
PLOTS = [
    ("inl_worst.png", plot_rebuilt, "inl", None, ("inl", True)),
    ("settle_slow_cold.png", plot_settle, "settle", "slow_cold", None),
    ("noise_tt.png", plot_noise, "noise", "tt", None),
    ("sine_tt.png", plot_sine, "sine", "tt", None),
    ("sine_period_fast_hot.png", plot_sine_period, "sine", "fast_hot", None),
    ("model_spectrum.png", plot_model, "model", None, ("sfdr", False)),
]


def plot_all(out, folder, config="signoff/cenrad.toml"):
    """Write every plot from a signoff run, each titled with its run and netlist.
    Returns the plots that could not be made, after making the rest."""
    out, folder = pathlib.Path(out), pathlib.Path(folder)
    out.mkdir(parents=True, exist_ok=True)
    run = datasheet.run_label(folder)
    cells = datasheet.read_config(config, ".")["cells"]
    failed = []
    for name, plot, bench, corner, worst in PLOTS:
        try:
            if corner:
                where, place = corner, folder / "spec" / bench / corner
                if not place.is_dir():
                    raise WaveformError(f"{place}: no run folder")
            else:
                place, where = worst_run(folder, bench, *worst)
            plot(out / name, place, f"{where}, {netlist_label(bench, cells, folder)}, {run}")
            print(f"wrote {out / name} from {place}")
        except (ValueError, OSError) as error:
            failed.append(f"{name}: {error}")
    return failed


NCO_RECORD = 1 << 16
NCO_ROW_DB = 78


def nco_sfdr(word, samples=NCO_RECORD):
    """SFDR of the reference NCO's codes over one record at a word."""
    codes = nco.nco_codes(word, samples)
    return spectrum.tone_sfdr_db(codes, nco.record_cycles(word, samples))


def word_frequency(word):
    return word / (1 << nco.PHASE_BITS) / stimulus.PERIOD


def plot_nco(out, label, points=120):
    """SFDR of 2^16 codes of the reference NCO against frequency: odd words spread
    evenly in log frequency from 100 Hz to 100 kHz, the shortest periods, and the
    words nearest 10, 50 and 100 kHz."""
    cycle = 1 << nco.PHASE_BITS
    low, high = 100 * cycle * stimulus.PERIOD, 100e3 * cycle * stimulus.PERIOD
    odd = sorted({int(word) | 1 for word in np.geomspace(low, high, points)})
    short = [1 << zeros for zeros in range(13, 22)]
    near = [round(frequency * cycle * stimulus.PERIOD) for frequency in (10e3, 50e3, 100e3)]
    fig, axes = figure("SFDR of the NCO's codes, 2^16 codes a word", label)
    for words, marker, name in ((odd, ".", "odd words"), (short, "s", "2^t, period 2^(24 - t) codes"),
                                (near, "x", "nearest 10, 50 and 100 kHz")):
        axes.semilogx([word_frequency(word) / 1e3 for word in words], [nco_sfdr(word) for word in words],
                      marker=marker, ls="-" if words is odd else "none", lw=0.6, label=name)
    axes.axhline(NCO_ROW_DB, color="k", lw=0.8, ls="--")
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("SFDR (dB)")
    axes.legend(fontsize=7)
    save(fig, out)


def netlist_label(bench, cells, folder):
    if bench in datasheet.COMMAND_SOURCES:
        return datasheet.COMMAND_SOURCES[bench]
    drawn = [name for name, cell in cells.items()
             if "layout" in cell and (folder / "netlists" / f"{name}.spice").exists()]
    return "schematic" + "".join(f", {name.removeprefix('cenrad_')} extracted" for name in drawn)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a datasheet plot.")
    parser.add_argument("kind", choices=["inl", "rebuilt", "sine", "sine_period", "settle", "noise", "model", "all", "nco"])
    parser.add_argument("out")
    parser.add_argument("folders", nargs="*")
    parser.add_argument("--label", default="schematic, tt")
    parser.add_argument("--config", default="signoff/cenrad.toml", help="all: the configuration that was run")
    arguments = parser.parse_args(argv)
    single = {"rebuilt": plot_rebuilt, "sine": plot_sine, "sine_period": plot_sine_period, "settle": plot_settle,
              "noise": plot_noise, "model": plot_model}
    if arguments.kind == "nco":
        plot_nco(arguments.out, "reference NCO (cenrad/nco.py), equal to the RTL's codes")
        return 0
    if not arguments.folders:
        parser.error(f"{arguments.kind} needs a run folder")
    try:
        if arguments.kind == "all":
            failed = plot_all(arguments.out, arguments.folders[0], arguments.config)
            for line in failed:
                print(f"plots: {line}", file=sys.stderr)
            return 1 if failed else 0
        if arguments.kind == "inl":
            plot_inl(arguments.out, arguments.folders, arguments.label)
        else:
            single[arguments.kind](arguments.out, arguments.folders[0], arguments.label)
    except (ValueError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
