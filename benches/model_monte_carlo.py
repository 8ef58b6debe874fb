#!/usr/bin/env python3
"""Output error before and after trim over a Monte Carlo of the divider and comparator, and the noise estimate.

The comparator offset is bisected at both conditions. The search at the corner starts from the
offset that the preamplifier's operating points predict with the latch offset of the trim
condition held, and the bench prints how far the bisection found it from that prediction.
"""
import json
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import blocks  # noqa: E402
import model_decks  # noqa: E402
import pump_blocks  # noqa: E402
from model import accuracy, noise, power, regulation  # noqa: E402

SAMPLES = 24
TRIM_VDD = 3.3
TRIM_TEMP = 27.0

# bisection of +-4 mv at vfb in 8 steps, 31 uv at the end
SEARCH_SPAN = 4e-3
SEARCH_STEPS = 8

PUMP_INPUT_RATIO = 3.0


def event_charge(header_path, netlist, folder, condition):
    """Charge of one pumping event into 6.0 V at the corner's process and the given vdd and temp."""
    head = blocks.header(header_path, temp=condition[1], vdd=condition[0])
    return pump_blocks.event_charge(head, netlist, pathlib.Path(folder) / "pump_trim")


def sample_figures(found):
    """Ratios, divider current, preamplifier offset and gain, and the bisected offset of one run."""
    needed = [f"ratio_ppm_{code}" for code in range(accuracy.CODES)]
    needed += ["idiv_na", "preamp_offset_uv", "preamp_gain", "offset_uv"]
    missing = [name for name in needed if name not in found]
    if missing:
        raise blocks.BlockError(f"the sample run printed no {', '.join(missing)}")
    values = {name: found[name] for name in needed}
    if not all(np.isfinite(value) for value in values.values()):
        raise blocks.BlockError("the sample run printed a figure that is not a number")
    ratios = np.array([(1 + values[f"ratio_ppm_{code}"] * 1e-6) / 5 for code in range(accuracy.CODES)])
    if np.any(ratios <= 0) or values["preamp_gain"] <= 0 or values["idiv_na"] <= 0:
        raise blocks.BlockError("the sample run printed a ratio, gain or divider current out of range")
    return {
        "ratios": ratios,
        "i_div": values["idiv_na"] * 1e-9,
        "offset_pre": values["preamp_offset_uv"] * 1e-6,
        "gain": values["preamp_gain"],
        "offset": values["offset_uv"] * 1e-6,
    }


def run_sample(header_path, netlist, folder, seed, condition, latch, label):
    head = blocks.header(header_path, seed=seed, temp=condition[1], vdd=condition[0])
    deck = model_decks.SAMPLE.format(header=head, netlist=netlist, latch=f"{latch:.6e}",
                                     span=SEARCH_SPAN, steps=SEARCH_STEPS)
    return sample_figures(blocks.run(deck, folder, f"sample_{seed}_{label}"))


def ripple_shift(q_event, i_div):
    return regulation.regulate(q_event, i_div=i_div).mean_offset


def error_pct(ratio, offset, shift):
    return float(accuracy.output_error_pct(accuracy.regulated_output(ratio, accuracy.V_REF, offset, shift)))


def trim_sample(trim, corner, q_trim, q_corner):
    """Code chosen at the trim condition, and the errors at the corner before and after it."""
    shift_trim = ripple_shift(q_trim, trim["i_div"])
    shift_corner = ripple_shift(q_corner, corner["i_div"])
    latch = accuracy.latch_offset(trim["offset"], trim["offset_pre"], trim["gain"])
    predicted = accuracy.comparator_offset(corner["offset_pre"], latch, corner["gain"])

    measured = error_pct(trim["ratios"][accuracy.CODE_MID], trim["offset"], shift_trim)
    code = accuracy.trim_code(measured)
    return {
        "code": code,
        "untrimmed": error_pct(corner["ratios"][accuracy.CODE_MID], corner["offset"], shift_corner),
        "trimmed": error_pct(corner["ratios"][code], corner["offset"], shift_corner),
        "offset_trim": trim["offset"],
        "offset_corner": corner["offset"],
        "relation_error": corner["offset"] - predicted,
        "step": float(accuracy.trim_step_pct(corner["ratios"])),
    }


def noise_estimate(header_path, netlist, folder, q_event, temp):
    head = blocks.header(header_path)
    spectra = {}
    for name, template, extra in [
        ("divider_noise", model_decks.DIVIDER_NOISE, {}),
        ("preamp_noise", model_decks.PREAMP_NOISE, {}),
        ("rail_noise", model_decks.RAIL_NOISE,
         {"load": PUMP_INPUT_RATIO * (regulation.I_LOAD + 6.0 / regulation.R_DIV)}),
    ]:
        output = pathlib.Path(folder) / f"{name}.txt"
        if output.exists():
            output.unlink()
        deck = template.format(header=head, netlist=netlist, output=output.name, **extra)
        found = blocks.run(deck, folder, name, needed=["vpump_v"] if name == "rail_noise" else [])
        spectra[name] = (output, found)

    frequency, divider_density = noise.read_spectrum(spectra["divider_noise"][0])
    preamp_frequency, preamp_out, preamp_in = noise.read_spectrum(spectra["preamp_noise"][0], columns=2)
    rail_frequency, rail_density = noise.read_spectrum(spectra["rail_noise"][0])
    if not (np.array_equal(frequency, preamp_frequency) and np.array_equal(frequency, rail_frequency)):
        raise ValueError("the noise runs do not share one frequency axis")

    gain = noise.gain_at(frequency, preamp_out, preamp_in, noise.F_LOW)
    response = (preamp_out / preamp_in) / gain
    v_pump = spectra["rail_noise"][1]["vpump_v"]
    return noise.output_noise(
        divider=noise.filtered_rms(frequency, divider_density, response),
        comparator=noise.sampled_input_noise(frequency, preamp_out, preamp_in),
        rail=noise.rms(rail_frequency, rail_density),
        pump=noise.pump_thermal(regulation.C_LOAD, temp),
        k_div=accuracy.V_REF / accuracy.V_TARGET,
        rail_gain=noise.rail_sensitivity(q_event, v_pump, accuracy.V_TARGET, regulation.C_LOAD),
    )


def main():
    corner_name = blocks.environment("SIGNOFF_CORNER")
    header_path = pathlib.Path(blocks.environment("SIGNOFF_HEADER"))
    netlist = pathlib.Path(blocks.environment("SIGNOFF_NETLIST")).resolve()
    folder = pathlib.Path(blocks.environment("SIGNOFF_DIR"))
    vdd = float(blocks.environment("SIGNOFF_VDD"))
    temp = float(blocks.environment("SIGNOFF_TEMP"))

    trim_condition = (TRIM_VDD, TRIM_TEMP)
    corner_condition = (vdd, temp)
    same = np.isclose(vdd, TRIM_VDD) and np.isclose(temp, TRIM_TEMP)
    pump = power.complete(pump_blocks.power_parameters(blocks.header(header_path), netlist, folder / "pump"))
    q_corner = pump["q_event"]
    q_trim = q_corner if same else event_charge(header_path, netlist, folder, trim_condition)

    seeds = list(range(1, SAMPLES + 1))
    results = []
    for seed in seeds:
        trim = run_sample(header_path, netlist, folder, seed, trim_condition, 0.0, "trim")
        if same:
            corner = trim
        else:
            latch = accuracy.latch_offset(trim["offset"], trim["offset_pre"], trim["gain"])
            corner = run_sample(header_path, netlist, folder, seed, corner_condition, latch, "corner")
        results.append(trim_sample(trim, corner, q_trim, q_corner))

    untrimmed = [result["untrimmed"] for result in results]
    trimmed = [result["trimmed"] for result in results]
    codes = [result["code"] for result in results]
    offsets = np.array([result["offset_corner"] for result in results])
    drift = np.array([result["offset_corner"] - result["offset_trim"] for result in results])
    relation = np.array([result["relation_error"] for result in results])
    largest = abs(accuracy.largest_error_pct(trimmed))
    coverage = accuracy.trim_coverage_pct(trimmed)
    estimate = noise_estimate(header_path, netlist, folder, q_corner, temp)

    print(f"samples = {SAMPLES}")
    print(f"trimmed_error_pct = {largest:.4f}")
    print(f"untrimmed_error_pct = {abs(accuracy.largest_error_pct(untrimmed)):.4f}")
    print(f"trim_coverage_pct = {coverage:.1f}")
    print(f"trim_code_min = {min(codes)}")
    print(f"trim_code_max = {max(codes)}")
    print(f"trim_step_pct = {np.mean([result['step'] for result in results]):.4f}")
    print(f"offset_sigma_mv = {np.std(offsets, ddof=1) * 1e3:.4f}")
    print(f"offset_drift_max_mv = {np.max(np.abs(drift)) * 1e3:.4f}")
    print(f"offset_relation_error_max_mv = {np.max(np.abs(relation)) * 1e3:.4f}")
    print(f"event_charge_pc = {q_corner * 1e12:.4f}")
    print(f"ripple_shift_mv = {ripple_shift(q_corner, 6.0 / regulation.R_DIV) * 1e3:.4f}")
    print(f"noise_divider_uv_rms = {estimate.divider * 1e6:.3f}")
    print(f"noise_comparator_uv_rms = {estimate.comparator * 1e6:.3f}")
    print(f"noise_rail_uv_rms = {estimate.rail * 1e6:.3f}")
    print(f"noise_pump_uv_rms = {estimate.pump * 1e6:.3f}")
    print(f"vout_noise_mv_rms = {estimate.total * 1e3:.5f}")
    print("the noise is an estimate from .noise operating points, because ngspice has no periodic noise analysis")

    (folder / "model.json").write_text(json.dumps({
        "corner": corner_name,
        "samples": SAMPLES,
        "seeds": seeds,
        "code": codes,
        "error_untrimmed_pct": untrimmed,
        "error_trimmed_pct": trimmed,
        "trimmed_error_pct": largest,
        "trim_coverage_pct": coverage,
        "noise_mv_rms": estimate.total * 1e3,
        "efficiency": power.curve_entry(pump),
    }, indent=1) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
