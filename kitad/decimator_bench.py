"""Decimator RTL against the sinc3 reference on the model's bitstream, and its reset test."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import sinc3
from .waveforms import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
RTL = ["rtl/sinc3_integrator.sv", "rtl/sinc3_comb.sv", "rtl/sinc3_decimator.sv"]

# 20 ms of the model, four periods of the 200 Hz tone
CYCLES = 20480
TONE = ("0.0125", "200")
MINIMUM_WORDS = 64

# The tone never reaches full scale, so the stream ends in 1024 ones and 1024 zeros to drive
# words to exactly 2**24 and 0.
FULL_SCALE_RUN = 1024

# two resets in the reset testbench, released for 5 and 2 words
RESET_STROBES = 7


def run(command, log):
    """Run a tool from the project's root, its output into log; a non-zero exit raises."""
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-10:]
        raise MeasurementError(f"{' '.join(command)} exited {result.returncode}: " + " | ".join(tail))
    return Path(log).read_text()


def stream(model_bits):
    return np.concatenate([model_bits, np.ones(FULL_SCALE_RUN, np.int64), np.zeros(FULL_SCALE_RUN, np.int64)])


def mismatches(rtl_words, reference_words):
    """Words that differ; a missing or extra word raises."""
    rtl_words = np.asarray(rtl_words)
    reference_words = np.asarray(reference_words)
    if rtl_words.size != reference_words.size:
        raise MeasurementError(f"the RTL gave {rtl_words.size} words, the reference {reference_words.size}")
    return int(np.count_nonzero(rtl_words != reference_words))


def printed(text, name):
    """The integer that a testbench printed as 'name = N'."""
    found = re.findall(rf"^{re.escape(name)} = (\d+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"the testbench printed {len(found)} lines '{name} = N'")
    return int(found[0])


def comparison(folder):
    model_file = folder / "model_bits.txt"
    run(["python3", "-m", "kitad.model", "--params", "model/ideal.json", "--tone", *TONE,
         "--cycles", str(CYCLES), "--bits", str(model_file)], folder / "model.log")
    bits = stream(sinc3.read_bits(model_file, CYCLES))
    bits_file = folder / "bits.txt"
    bits_file.write_text("".join(f"{bit}\n" for bit in bits))

    compiled = folder / "decimator_tb.vvp"
    run(["iverilog", "-g2012", "-o", str(compiled), *RTL, "benches/decimator_tb.sv"], folder / "iverilog.log")
    words_file = folder / "words.txt"
    log = run(["vvp", "-n", str(compiled), f"+bits={bits_file}", f"+words={words_file}"], folder / "vvp.log")
    applied = printed(log, "bits applied")
    if applied != bits.size:
        raise MeasurementError(f"the testbench applied {applied} of {bits.size} bits")

    reference = sinc3.words(bits)
    rtl_words = sinc3.read_words(words_file)
    count = mismatches(rtl_words, reference)
    if rtl_words.size < MINIMUM_WORDS:
        raise MeasurementError(f"{rtl_words.size} words, fewer than {MINIMUM_WORDS}")
    return count, int(rtl_words.size)


def reset_test(folder):
    compiled = folder / "decimator_reset_tb.vvp"
    run(["iverilog", "-g2012", "-o", str(compiled), *RTL, "benches/decimator_reset_tb.sv"],
        folder / "iverilog_reset.log")
    log = run(["vvp", "-n", str(compiled)], folder / "vvp_reset.log")
    if printed(log, "checked cycles") == 0:
        raise MeasurementError("the reset test checked no cycle")
    strobes = printed(log, "valid strobes")
    if strobes != RESET_STROBES:
        raise MeasurementError(f"the reset test saw {strobes} words, expected {RESET_STROBES}")
    return printed(log, "unknown bits")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="work folder (default $SIGNOFF_DIR, else build/decimator)")
    args = parser.parse_args(argv)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "decimator").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        count, words = comparison(folder)
        unknown = reset_test(folder)
    except (MeasurementError, OSError) as error:
        print(f"decimator bench failed: {error}", file=sys.stderr)
        return 1

    print(f"mismatches = {count}")
    print(f"words = {words}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
