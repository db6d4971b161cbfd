#!/usr/bin/env python3

import os
import sys

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench_deck  # noqa: E402
import model_run  # noqa: E402
import sfdr_fft  # noqa: E402

RECORD = model_run.RECORD

# transistor records, each printed as sfdr{suffix}_db, hd2{suffix}_db and hd3{suffix}_db
RECORDS = [("vout.txt", ""), ("vh.txt", "_vh"), ("dac.txt", "_dac")]


def transistor_deck(root):
    with open(os.path.join(root, "benches", "sfdr.sp")) as handle:
        return bench_deck.signoff_deck(handle.read(), root)


def record_figures(folder):
    figures = []
    for name, suffix in RECORDS:
        times, values = sfdr_fft.read_record(os.path.join(folder, name))
        samples = sfdr_fft.sample(times, values, RECORD["first"], RECORD["period"], RECORD["count"])
        sfdr, hd2, hd3 = sfdr_fft.spectrum(samples, RECORD["cycles"])
        figures += [(f"sfdr{suffix}_db", sfdr), (f"hd2{suffix}_db", hd2), (f"hd3{suffix}_db", hd3)]
    return figures


def compare(transistors, model):
    """The model's figures beside the transistors', and the distance of the two SFDRs."""
    figures = [(f"model_{name}", value) for name, value in model]
    return figures + [("model_error_db", abs(dict(model)["sfdr_db"] - dict(transistors)["sfdr_db"]))]


def measure(root, folder, simulator):
    model_run.clear(folder, [name for name, _ in RECORDS] + ["transient.txt"])

    # the characterisation runs beside the transistors' record, which it never reads
    transistors = simulator.start("sfdr", transistor_deck(root))
    binary, params_path = model_run.characterise(root, folder, simulator)
    samples = model_run.model_record(binary, folder, params_path)
    model = list(zip(("sfdr_db", "hd2_db", "hd3_db"), sfdr_fft.spectrum(samples, RECORD["cycles"])))

    model_run.wait(transistors, "sfdr")
    measured = record_figures(folder)
    print("sfdr: the model_ figures are the real-number model's on the same 64 samples, the others the transistors'")
    model_run.print_figures(measured + compare(measured, model), may_be_zero=("model_error_db",))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(model_run.main(measure))
    except model_run.ERRORS as error:
        print(f"sfdr_run: {error}", file=sys.stderr)
        sys.exit(1)
