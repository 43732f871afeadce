#!/usr/bin/env python3
"""Compile the real-number channel model with Icarus, run it for each seed and print its figures."""

import argparse
import math
import resource
import subprocess
import sys
from pathlib import Path

import sndr

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / "dsm_model_tb.sv", ROOT / "model" / "dsm_model.sv", ROOT / "rtl" / "dwa.sv"]
TOP = "dsm_model_tb"
IMPAIRMENTS = ("ratios", "leak", "settling", "summer", "offsets", "mismatch", "ktc", "ota_noise")
HALF_SCALE_DBFS = 20.0 * math.log10(0.5)


class RunError(Exception):
    pass


def impairment_list(text):
    names = [name for name in text.split(",") if name]
    for name in names:
        if name not in IMPAIRMENTS:
            raise argparse.ArgumentTypeError(f"{name} is none of {', '.join(IMPAIRMENTS)}")
    return names


def override(text):
    key, equals, value = text.partition("=")
    if not equals or not key.strip() or not value.strip():
        raise argparse.ArgumentTypeError(f"{text} is not KEY=VALUE")
    return key.strip(), value.strip()


def write_parameters(source, overrides, destination):
    """Copy of the parameter file with each overridden key's line replaced, or appended if absent."""
    try:
        lines = Path(source).read_text().splitlines()
    except OSError as error:
        raise RunError(f"{source}: {error.strerror}") from None
    pending = dict(overrides)
    for index, line in enumerate(lines):
        key = line.split("#", 1)[0].split("=", 1)[0].strip()
        if key in pending:
            lines[index] = f"{key} = {pending.pop(key)}"
    lines += [f"{key} = {value}" for key, value in pending.items()]
    destination.write_text("\n".join(lines) + "\n")
    return destination


def compile_model(run_dir):
    image = run_dir / "dsm_model.vvp"
    image.unlink(missing_ok=True)
    done = subprocess.run(["iverilog", "-g2012", "-s", TOP, "-o", str(image), *map(str, SOURCES)],
                          capture_output=True, text=True)
    (run_dir / "compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not image.exists():
        raise RunError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return image


def run_seed(image, run_dir, parameters, seed, plusargs, clocks):
    """Output levels of the codes and of the DAC's delivered feedback, one a clock."""
    record = run_dir / f"record_seed_{seed}.txt"
    feedback = run_dir / f"feedback_seed_{seed}.txt"
    for path in (record, feedback):
        path.unlink(missing_ok=True)
    command = ["vvp", "-n", str(image), f"+params={parameters}", f"+record={record}", f"+feedback={feedback}",
               f"+seed={seed}", *plusargs]
    done = subprocess.run(command, capture_output=True, text=True, cwd=run_dir)
    (run_dir / f"seed_{seed}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or f"clocks = {clocks}" not in done.stdout:
        raise RunError(f"seed {seed}: the model run failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    try:
        return sndr.read_record(record, clocks), sndr.read_record(feedback, clocks, levels=True)
    except sndr.RecordError as error:
        raise RunError(f"seed {seed}: {error}") from None


def model_plusargs(args, settle, count):
    plusargs = [f"+reset={args.reset}", f"+settle={settle}", f"+count={count}"]
    if args.ideal:
        plusargs.append("+ideal")
    plusargs += [f"+on_{name}" for name in args.on] + [f"+off_{name}" for name in args.off]
    if args.thermometer:
        plusargs.append("+thermometer")
    if args.dc is not None:
        plusargs.append(f"+dc={args.dc!r}")
    else:
        plusargs += [f"+tone_dbfs={args.tone_dbfs!r}", f"+tone_bin={args.tone_bin}", f"+tone_length={count}"]
    return plusargs


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="parameter file, one 'key = value' a line")
    parser.add_argument("--run-dir", required=True, type=Path, help="folder for the compiled model, logs and records")
    parser.add_argument("--seeds", type=int, nargs="+", default=[1])
    parser.add_argument("--thermometer", action="store_true", help="tie sel to q instead of the DWA logic")
    parser.add_argument("--ideal", action="store_true", help="every impairment off and ideal coefficients")
    parser.add_argument("--on", type=impairment_list, action="extend", default=[], help="comma list of impairments to turn on")
    parser.add_argument("--off", type=impairment_list, action="extend", default=[], help="comma list of impairments to turn off")
    parser.add_argument("--set", type=override, action="append", default=[], metavar="KEY=VALUE",
                        help="replace one parameter of the file")
    stimulus = parser.add_mutually_exclusive_group()
    stimulus.add_argument("--dc", type=float, help="DC input in volts, differential")
    stimulus.add_argument("--tone-dbfs", type=float, default=HALF_SCALE_DBFS, help="tone amplitude, half scale by default")
    parser.add_argument("--tone-bin", type=int, default=sndr.TONE_BIN)
    parser.add_argument("--samples", type=int, default=sndr.SAMPLES, help="counted clocks of a tone")
    parser.add_argument("--reset", type=int, default=4, help="clocks under reset")
    parser.add_argument("--settle", type=int, help="clocks before counting, 32 for DC and 0 for a tone")
    parser.add_argument("--count", type=int, default=256, help="counted clocks of a DC input")
    args = parser.parse_args(argv)

    tone = args.dc is None
    settle = args.settle if args.settle is not None else (0 if tone else 32)
    count = args.samples if tone else args.count
    if args.reset < 1 or settle < 0 or count < 1:
        parser.error("clock counts must be positive")

    try:
        args.run_dir.mkdir(parents=True, exist_ok=True)
        run_dir = args.run_dir.resolve()
        parameters = write_parameters(args.params, args.set, run_dir / "params.txt")
        image = compile_model(run_dir)
        plusargs = model_plusargs(args, settle, count)
        figures, penalties = {}, {}
        for seed in args.seeds:
            levels, feedback = run_seed(image, run_dir, parameters, seed, plusargs, settle + count)
            levels, feedback = levels[settle:], feedback[settle:]
            if tone:
                figures[seed] = sndr.sndr_db(levels, args.tone_bin)
                penalties[seed] = sndr.sndr_db(feedback, args.tone_bin) - figures[seed]
            else:
                figures[seed] = float(levels.mean())
    except (RunError, sndr.RecordError) as error:
        print(f"run_model: {error}", file=sys.stderr)
        return 1

    name = "sndr_db" if tone else "mean_level"
    for seed, figure in figures.items():
        print(f"{name}_seed_{seed} = {figure:.6f}")
    if tone:
        print(f"{name} = {min(figures.values()):.6f}")
        # The delivered feedback carries the same quantization noise as the codes but no DAC error,
        # so the difference is the cost of the unit errors on this very record.
        for seed, penalty in penalties.items():
            print(f"dac_penalty_db_seed_{seed} = {penalty:.6f}")
        print(f"dac_penalty_db = {max(penalties.values()):.6f}")
    else:
        print(f"{name} = {sum(figures.values()) / len(figures):.6f}")
    print(f"model_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
