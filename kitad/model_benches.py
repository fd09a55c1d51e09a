"""The model's benches at one corner: SNDR of the 200 Hz tone, and agreement with the transistors.

Run by signoff as `python3 -m kitad.model_benches sndr|agreement`, which provides the corner's
header and cells in the environment.
"""
import json
import os
import sys
from pathlib import Path

import numpy as np

from . import bitstream, characterise, model, sndr, tone
from .waveforms import MeasurementError, read_table

# 40 coherent periods of a 200 Hz tone of 12.5 mV peak
TONE = (tone.AMPLITUDE, tone.FREQUENCY)
SNDR_CYCLES = 204_800
NOISE_SEED = 20261225

CHANNEL_CYCLES = 320
AVERAGED = 300
AGREEMENT_MV = (-20, 20)


def model_mean(parameters, volts, folder):
    bits = model.run(parameters, CHANNEL_CYCLES, vin=volts, folder=folder)
    return bitstream.mean_of_last(2 * np.asarray(bits) - 1, AVERAGED)


def largest_difference(first, second):
    """Largest absolute difference of two equal sets of means, keyed alike."""
    if not first or set(first) != set(second):
        raise MeasurementError(f"means for {sorted(first)} and {sorted(second)} do not pair up")
    return max(abs(first[key] - second[key]) for key in first)


def transistor_means(folder, header, netlist):
    """300-cycle means of the transistor channel, run from its bench's defined start."""
    inputs = " ".join(str(millivolts) for millivolts in AGREEMENT_MV)
    characterise.simulate(folder, "channel", characterise.deck_text("channel.sp", header, netlist, [
        ("foreach millivolts -20 0 20", f"foreach millivolts {inputs}")]))
    means = {}
    for millivolts in AGREEMENT_MV:
        table = read_table(folder / f"channel_{millivolts}.txt", ["time", "dout", "dvdd"])
        high = float(np.median(table["dvdd"]))
        decided = bitstream.decisions(table["time"], table["dout"], high, CHANNEL_CYCLES)
        means[millivolts] = bitstream.mean_of_last(decided, AVERAGED)
    return means


def environment():
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise MeasurementError(f"no {missing} in the environment: run through signoff") from None


def corner_parameters(folder, header, netlist, with_noise, with_tone):
    extracted = "int1, extracted" in Path(netlist).read_text()
    parameters = characterise.characterise(folder / "blocks", header, netlist, extracted, with_noise, with_tone)
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=1))
    return parameters


def model_sndr():
    folder, header, netlist = environment()
    parameters = corner_parameters(folder, header, netlist, with_noise=True, with_tone=True)
    lines = [f"amplifier_gain = {parameters['amplifier']['a1']:.4f}",
             f"int1_tau_periods = {parameters['int1']['cap'] / parameters['int1']['current'][0][1] / parameters['period']:.4f}",
             f"int2_tau_periods = {parameters['int2']['cap'] / parameters['int2']['current'][0][1] / parameters['period']:.4f}"]
    # the amplifier's harmonics 2 to 10 as the model takes them from its tone bench
    lines.append(f"amplifier_harmonics_db = {tone.distortion_db(tone.Response(parameters['tone']['cosine'], parameters['tone']['sine'])):.2f}")

    bits = model.run(parameters, SNDR_CYCLES, tone=TONE, noise_seed=NOISE_SEED, folder=folder / "model")
    np.savetxt(folder / "bits.txt", bits, fmt="%d")
    result = sndr.sndr(bits)
    lines.append(f"sndr_db = {result.sndr_db:.2f}")
    # signed tone at the output against 12.5 mV over the 35 mV full scale (0.357), so that a lost
    # or inverted signal shows beside the SNDR
    lines.append(f"tone_amplitude = {result.amplitude:.4f}")

    # the same run without noise: quantisation and distortion alone
    quiet = dict(parameters)
    quiet.pop("noise")
    bits = model.run(quiet, SNDR_CYCLES, tone=TONE, folder=folder / "model_noiseless")
    lines.append(f"sndr_noiseless_db = {sndr.sndr(bits).sndr_db:.2f}")
    return lines


def agreement():
    folder, header, netlist = environment()
    # the agreement is taken at DC, where the amplifier's DC transfer applies
    parameters = corner_parameters(folder, header, netlist, with_noise=False, with_tone=False)
    transistors = transistor_means(folder, header, netlist)
    modelled = {millivolts: model_mean(parameters, millivolts * 1e-3, folder / f"model_{millivolts}")
                for millivolts in AGREEMENT_MV}
    lines = []
    for millivolts in AGREEMENT_MV:
        tag = f"{'m' if millivolts < 0 else 'p'}{abs(millivolts)}"
        lines.append(f"transistor_mean_{tag} = {transistors[millivolts]:.6f}")
        lines.append(f"model_mean_{tag} = {modelled[millivolts]:.6f}")
    lines.append(f"mean_diff = {largest_difference(transistors, modelled):.6f}")
    return lines


BENCHES = {"sndr": model_sndr, "agreement": agreement}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m kitad.model_benches {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    for line in BENCHES[arguments[0]]():
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
