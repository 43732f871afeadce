"""Parameters of the real-number model at one corner, from block runs on the sign-off netlist.

Run from a signoff command bench: $SIGNOFF_HEADER and $SIGNOFF_NETLIST give the corner and the
cells (the quantizer leaves extracted), and every deck runs in $SIGNOFF_DIR.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice_deck  # noqa: E402

ROOT = spice_deck.ROOT
PERIOD = 156.25e-9

# The decision and the DWA logic take up to 12 ns of phase 2 (clock_gen and comparator_delay at
# ss_cold), and phase 2 lasts half a period less the two non-overlap gaps of about 2.8 ns.
SETTLE1 = PERIOD / 2 - 2 * 2.8e-9 - 12e-9
SETTLE2 = PERIOD / 2 - 2 * 2.8e-9

# Integration-phase loads, from the plan's capacitor table, for the slew estimate.
LOAD1 = 1.2e-12
LOAD2 = 0.6e-12


# CAPACITORS
def cmim(w_um, l_um, area_factor):
    """cap_cmim of the kit: 1.5 fF/um2 times the corner's factor, plus 40 aF/um of edge."""
    return area_factor * 1.5e-15 * w_um * l_um + 40e-18 * 2 * (w_um + l_um)


def cap_corner(header_text):
    match = re.search(r"cornerCAP\.lib cap_(typ|bcs|wcs)", header_text)
    if not match:
        raise spice_deck.SimulationError("no cap_cmim corner in the sign-off header")
    return {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}[match[1]]


def subcircuits(netlist_text):
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)(.*?)^\.ends", netlist_text, re.S | re.M | re.I):
        found.setdefault(match[1].lower(), match[2])
    return found


def caps_between(text, a, b, area_factor):
    """Sum of cap_cmim instances from node a to node b in a subcircuit body."""
    total, count = 0.0, 0
    for match in re.finditer(r"^x\S*\s+(\S+)\s+(\S+)\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u", text, re.M | re.I):
        if {match[1].lower(), match[2].lower()} == {a, b}:
            total += cmim(float(match[3]), float(match[4]), area_factor)
            count += 1
    if count == 0:
        raise spice_deck.SimulationError(f"no cap_cmim between {a} and {b}")
    return total


def capacitors(netlist, header):
    factor = cap_corner(Path(header).read_text())
    cells = subcircuits(Path(netlist).read_text())
    for name in ("dac_unit", "integrator1_network", "integrator2_network"):
        if name not in cells:
            raise spice_deck.SimulationError(f"the netlist has no subcircuit {name}")
    return {
        "unit_cap_f": caps_between(cells["dac_unit"], "top", "bottom", factor),
        "cint1_f": caps_between(cells["integrator1_network"], "sumn", "outp", factor),
        "cs2_f": caps_between(cells["integrator2_network"], "topp", "bp", factor),
        "cint2_f": caps_between(cells["integrator2_network"], "sumn", "outp", factor),
    }


# BLOCK RUNS
# Each deck runs on one thread. The two amplifier loops run side by side, and ota1_noise runs beside
# the threshold bisection, which needs the loops' output common modes but not the noise.
def amplifier_loops(header, netlist, folder):
    params = {}
    started = {ota: spice_deck.start(spice_deck.compose(ROOT / f"bench/{ota}_loop.sp", header, netlist),
                                     folder, f"{ota}_loop")
               for ota, _ in (("ota1", LOAD1), ("ota2", LOAD2))}
    results, errors = {}, []
    for ota in started:
        try:
            results[ota] = spice_deck.finish(started[ota], folder, f"{ota}_loop", 30)
        except spice_deck.SimulationError as error:
            errors.append(error)
    if errors:
        raise errors[0]
    for ota, load in (("ota1", LOAD1), ("ota2", LOAD2)):
        found = results[ota]
        gain, ugf, output_cm, current = spice_deck.need(
            found, ["dc_gain_db", "loop_ugf_mhz", "output_cm_v", "ota_current_ua"], f"{ota}_loop")
        params[f"{ota}_gain_db"] = gain
        params[f"{ota}_fc_hz"] = ugf * 1e6
        # Estimate, not a step response: half the amplifier's current into one side's load, twice for the difference.
        params[f"{ota}_slew_vps"] = 2 * 0.5 * current * 1e-6 / load
        params[f"{ota}_output_cm_v"] = output_cm
    return params


def start_noise(header, netlist, folder):
    return spice_deck.start(spice_deck.compose(ROOT / "bench/ota1_noise.sp", header, netlist), folder, "ota1_noise")


def finish_noise(process, folder):
    found = spice_deck.finish(process, folder, "ota1_noise", 30)
    (noise,) = spice_deck.need(found, ["noise_uvrms"], "ota1_noise")
    return {"ota1_noise_vrms": noise * 1e-6}


def quantizer(header, netlist, folder, xcm1, xcm2):
    params = {"xcm1": f"{xcm1:.6f}", "xcm2": f"{xcm2:.6f}"}
    deck = spice_deck.compose(ROOT / "bench/quantizer_thresholds.sp", header, netlist, params=params)
    found = spice_deck.run(deck, folder, "quantizer_thresholds", minutes=60)
    names = [f"threshold_{k}" for k in range(1, 8)] + ["alpha_u", "alpha_x1", "alpha_x2", "unbracketed"]
    values = dict(zip(names, spice_deck.need(found, names, "quantizer_thresholds")))
    if values["unbracketed"] != 0:
        raise spice_deck.SimulationError("quantizer_thresholds: a threshold lies outside its search window")
    params = {f"threshold{k}_v": values[f"threshold_{k}"] for k in range(1, 8)}
    params.update({name: values[name] for name in ("alpha_u", "alpha_x1", "alpha_x2")})
    return params


def corner_temperature(header):
    match = re.search(r"^\.temp\s+(\S+)", Path(header).read_text(), re.M)
    if not match:
        raise spice_deck.SimulationError("no .temp in the sign-off header")
    return float(match[1])


def unit_sigma(unit_side_um=13.75):
    """cap_cmim mismatch: 1 % over the square root of the area in um2."""
    return 0.01 / math.sqrt(unit_side_um * unit_side_um)


def corner_offset_sigma(entries, corner):
    """The offset sigma in volts that entries of the form CORNER=MV give for this corner."""
    sigmas = {}
    for entry in entries:
        name, equals, value = entry.partition("=")
        try:
            millivolts = float(value)
        except ValueError:
            millivolts = math.nan
        if not equals or not name or not millivolts >= 0:
            raise spice_deck.SimulationError(f"offset sigma entry {entry!r} is not CORNER=MV with MV >= 0")
        if name in sigmas:
            raise spice_deck.SimulationError(f"offset sigma of corner {name} is given twice")
        sigmas[name] = millivolts * 1e-3
    if corner not in sigmas:
        raise spice_deck.SimulationError(f"no offset sigma for corner {corner}")
    return sigmas[corner]


def extract(header, netlist, folder, offset_sigma_v=0.0):
    params = {"temp_c": corner_temperature(header), "vref_v": 0.4, "unit_sigma": unit_sigma(),
              "settle1_s": SETTLE1, "settle2_s": SETTLE2, "offset_sigma_v": offset_sigma_v}
    params.update(capacitors(netlist, header))
    params.update(amplifier_loops(header, netlist, folder))
    noise = start_noise(header, netlist, folder)
    try:
        thresholds = quantizer(header, netlist, folder, params["ota1_output_cm_v"], params["ota2_output_cm_v"])
    except spice_deck.SimulationError:
        # No simulation outlives a failed bench.
        noise.kill()
        noise.wait()
        raise
    params.update(finish_noise(noise, folder))
    params.update(thresholds)
    return params


def write(params, path):
    lines = [f"{name} = {value:.9g}" for name, value in params.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="parameter file to write")
    parser.add_argument("--offset-sigma-mv", nargs="+", required=True, metavar="CORNER=MV",
                        help="comparator offset sigma at the input for each corner, drawn anew by every model seed")
    args = parser.parse_args()
    header, netlist, folder = spice_deck.environment_files()
    try:
        sigma = corner_offset_sigma(args.offset_sigma_mv, os.environ.get("SIGNOFF_CORNER", ""))
        params = extract(header, netlist, folder, sigma)
    except spice_deck.SimulationError as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1
    write(params, args.out)
    for name, value in params.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
