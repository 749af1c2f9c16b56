#!/usr/bin/env python3
# Plot script tests

import os
import sys
import tempfile

import numpy

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import plots  # noqa: E402
import spectrum  # noqa: E402

# Cases that fail today and are kept as listed misses
KNOWN_MISSES = set()


def case(name):
    return os.path.join(CASES, name)


def near(value, expected, tolerance, what):
    if not abs(value - expected) <= tolerance:
        raise AssertionError(f"{what} is {value}, not {expected}")


def fails(function, *arguments):
    try:
        function(*arguments)
    except plots.PlotError as error:
        return str(error)
    raise AssertionError(f"{function.__name__} took {arguments}")


def test_transfer():
    codes, model = plots.parse_transfer(plots.slurp(case("plots_transfer.log")))
    near(len(codes["fast"]), 3, 0, "fast rows")
    near(len(codes["precise"]), 2, 0, "precise rows")
    fast = codes["fast"][2]
    if list(fast) != [1.2, 4095, 1, 1]:
        raise AssertionError(f"fast at 1.2 V reads {list(fast)}")
    if list(codes["precise"][1]) != [0.5, 3083, 0, 0]:
        raise AssertionError(f"precise at 0.5 V reads {list(codes['precise'][1])}")
    if list(model["fast"][0]) != [0.1, 3741, 3739] or list(model["precise"][0]) != [0.1, 2693, 2694]:
        raise AssertionError("model rows misread")
    near(plots.figures(plots.slurp(case("plots_transfer.log")))["precise_mid_ramp_ns"], 52.1305, 0, "mid ramp")


def test_transfer_bad():
    fails(plots.parse_transfer, plots.slurp(case("plots_transfer_garbled.log")))
    fails(plots.parse_transfer, plots.slurp(case("plots_transfer_no_fast.log")))
    fails(plots.slurp, case("plots_transfer_missing.log"))


def test_inl():
    # A bump of 3 codes at mid-scale on 1000 codes/V leaves -1, +2, -1 codes about the fitted line
    inl = plots.inl_percent([0.1, 0.5, 0.9], [100, 503, 900])
    for value, expected in zip(inl, [-0.125, 0.25, -0.125]):
        near(value, expected, 1e-9, "INL of the bump")
    inl = plots.inl_percent([0.9, 0.5, 0.1], [900, 497, 100])
    for value, expected in zip(inl, [0.125, -0.25, 0.125]):
        near(value, expected, 1e-9, "INL of the dip, inputs falling")
    near(plots.worst(plots.inl_percent([0.1, 0.5, 0.9], [100, 503, 900])), 0.25, 1e-9, "worst of the bump")
    near(plots.worst(plots.inl_percent([0.1, 0.5, 0.9], [100, 497, 900])), -0.25, 1e-9, "worst of the dip")
    near(plots.worst([0.1, -0.3]), -0.3, 0, "worst, negative last")
    near(plots.worst([-0.3, 0.1]), -0.3, 0, "worst, negative first")
    near(plots.worst([0.3, -0.1]), 0.3, 0, "worst, positive first")
    fails(plots.inl_percent, [0.1, 0.5], [100, 500])
    fails(plots.inl_percent, [0.1, 0.5, 0.9], [100, 100, 100])


def test_binned():
    centres, means = plots.binned([4, 3, 2, 1, 5], [40, 30, 20, 10, 50], 2)
    if list(centres) != [1.5, 3.5] or list(means) != [15, 35]:
        raise AssertionError(f"bins are {list(centres)}, {list(means)}")


def test_correction():
    # An input that is a cubic of the code is recovered, and a word over range is left out of the fit
    codes = numpy.arange(2000, 2800, 10)
    inputs = 0.1 + 0.001 * (codes - 2000) + 1e-9 * (codes - 2400) ** 3
    words = numpy.column_stack([codes, numpy.ones_like(codes), numpy.zeros_like(codes)])
    words[5, 2] = 1
    inputs[5] = 5.0
    correction = plots.fit_correction(inputs, words)
    keep = numpy.arange(len(codes)) != 5
    near(numpy.max(numpy.abs(plots.correct(correction, codes[keep]) - inputs[keep])), 0, 1e-12, "cubic error")
    words[:, 1] = 0
    fails(plots.fit_correction, inputs, words)


def test_spectrum():
    # A tone in bin 5 with a second one 40 dB below in bin 11
    count = 64
    phase = 2 * numpy.pi * numpy.arange(count) / count
    samples = 0.3 + numpy.sin(5 * phase) + 0.01 * numpy.sin(11 * phase + 0.4)
    levels, tone, frequencies = plots.power_dbc(samples)
    near(tone, 5, 0, "tone bin")
    near(levels[11], -40.0, 1e-9, "second tone")
    near(frequencies[16], 0.25, 0, "f/fs of bin 16")
    near(spectrum.sndr_db(samples, tone), 40.0, 1e-9, "SNDR")
    fails(plots.power_dbc, samples[:15])
    fails(plots.power_dbc, numpy.zeros(count))


def test_model():
    data = plots.load_mode(case("plots_model"), "precise")
    near(data["ramp_run"], 1, 0, "ramp run")
    near(data["tone_run"], 2, 0, "tone run")
    near(len(data["inputs"]), 64, 0, "ramp inputs")

    # The ramp's codes are 1000 codes/V less 150 (x - 0.5)^3, rounded. The cubic leaves 3.7 codes
    # (0.464 %FS) at each end of the fitted line, and the correction takes it out to within a code.
    inputs, before, after = plots.ramp_inl(data)
    near(numpy.max(numpy.abs(after)), 0, 0.125, "INL after")
    near(before[0], 0.464, 0.07, "INL before at 0.1 V")
    near(before[-1], -0.464, 0.07, "INL before at 0.9 V")
    bench = plots.figures(plots.slurp(os.path.join(case("plots_model"), "command.log")))
    near(plots.tone_sndr("precise", data, bench), bench["precise_sndr_db"], 0.001, "SNDR")
    fails(plots.tone_sndr, "precise", data, {"precise_sndr_db": bench["precise_sndr_db"] + 0.1})
    facts = plots.run_facts(case("plots_model"))
    if (facts["corner"], facts["extracted"], facts["schematic"]) != ("tt", ["vtc_core"], ["tdc_ring"]):
        raise AssertionError(f"run facts are {facts}")


def test_model_bad():
    fails(plots.load_mode, case("plots_model"), "fast")
    fails(plots.load_mode, case("plots_model_garbled"), "precise")
    message = fails(plots.load_mode, case("plots_model_mismatch"), "precise")
    if "misses" not in message:
        raise AssertionError(f"mismatch reads '{message}'")
    fails(plots.run_facts, case("plots_model_missing"))


def test_front():
    mode, inputs, highs = plots.high_times(plots.slurp(case("plots_front.log")), CASES, "plots_front.log")
    if mode != "precise" or list(inputs) != [0.3, 0.6]:
        raise AssertionError(f"front reads {mode} at {list(inputs)}")
    near(highs[0], 60e-9, 1e-15, "first high time")
    near(highs[1], 35e-9, 1e-15, "second high time")


def test_front_bad():
    fails(plots.high_times, plots.slurp(case("plots_front_garbled.log")), CASES, "plots_front_garbled.log")
    text = plots.slurp(case("plots_front.log")).replace("plots_front.waves", "plots_front_missing.waves")
    fails(plots.high_times, text, CASES, "plots_front.log")
    text = plots.slurp(case("plots_front.log")).replace("model_conversion 1 0.6 4e-07 0", "model_conversion 1 0.6")
    fails(plots.high_times, text, CASES, "plots_front.log")


def test_main_missing():
    with tempfile.TemporaryDirectory() as out:
        missing = case("plots_run_missing")
        if plots.main(["--transfer", missing, "--model", missing, "--out", out]) != 1:
            raise AssertionError("the script took a missing run folder")


TESTS = [test_transfer, test_transfer_bad, test_inl, test_binned, test_correction, test_spectrum,
         test_model, test_model_bad, test_front, test_front_bad, test_main_missing]


def main():
    passed = failed = missed = 0
    for test in TESTS:
        name = test.__name__
        print(f"test_plots: {name}", file=sys.stderr, flush=True)
        try:
            test()
        except Exception as error:
            if name in KNOWN_MISSES:
                missed += 1
                print(f"test_plots: {name} missed, as listed: {error}", file=sys.stderr)
            else:
                failed += 1
                print(f"test_plots: {name} FAILED: {error}", file=sys.stderr)
            continue
        passed += 1
    print(f"{passed} passed, {failed} failed" + (f", {missed} listed misses" if missed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
