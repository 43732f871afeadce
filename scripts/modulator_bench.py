"""The channel on transistors at one corner, with the real-number model beside it on the same DC input.

Run from a signoff command bench. The channel deck and the model's block runs start together, each
in its own ngspice process on one thread, since the channel takes an hour and the block runs minutes.
"""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_params  # noqa: E402
import spice_deck  # noqa: E402

ROOT = spice_deck.ROOT
SETTLE = 32
COUNT = 256


def script(args, folder):
    done = subprocess.run([sys.executable, *map(str, args)], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise spice_deck.SimulationError(f"{Path(args[0]).name} failed: {done.stderr.strip()[-400:]}")
    return spice_deck.figures(done.stdout)


def main():
    header, netlist, folder = spice_deck.environment_files()
    vin = float(os.environ.get("SIGNOFF_VIN", "0.2"))
    channel_folder = folder / "channel"
    try:
        deck = spice_deck.compose(ROOT / "bench/modulator.sp", header, netlist, params={"vin": f"{vin:g}"})
        channel = spice_deck.start(deck, channel_folder, "modulator")

        # MODEL AT THIS CORNER
        # Nominal devices, as in the channel, so the comparators carry no drawn offset.
        params = model_params.extract(header, netlist, folder / "blocks")
        model_params.write(params, folder / "params.txt")
        model = script([ROOT / "scripts/run_model.py", folder / "params.txt", "--run-dir", folder / "model",
                        "--dc", f"{vin:g}", "--settle", SETTLE, "--count", COUNT, "--seeds", "1"], folder)
        (model_level,) = spice_deck.need(model, ["mean_level"], "run_model.py")

        # CHANNEL
        found = spice_deck.finish(channel, channel_folder, "modulator", minutes=110)
        (late_moves,) = spice_deck.need(found, ["sel_late_moves"], "modulator")
        codes = script([ROOT / "scripts/mean_code.py", channel_folder / "codes.txt", channel_folder / "supply.txt",
                        "--dc-input", channel_folder / "dc_input.txt", "--settle", SETTLE, "--count", COUNT], folder)
        level, error, power, bubbles = spice_deck.need(
            codes, ["mean_level", "dc_error_pct", "power_uw", "bubbles"], "mean_code.py")
        # ngspice gives exactly 0 for an average whose window lies outside the run.
        if power <= 0:
            raise spice_deck.SimulationError(f"no supply power in {channel_folder / 'supply.txt'}")
    except spice_deck.SimulationError as failure:
        print(f"modulator_bench: {failure}", file=sys.stderr)
        return 1

    print(f"mean_level = {level:.6f}")
    print(f"dc_error_pct = {error:.4f}")
    print(f"bubbles = {bubbles:.0f}")
    print(f"power_uw = {power:.3f}")
    print(f"sel_late_moves = {late_moves:.0f}")
    print(f"model_mean_level = {model_level:.6f}")
    print(f"model_gap_pct = {100 * abs(model_level - level):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
