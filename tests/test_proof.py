import math

import numpy as np
import pytest

from kutsizer import benches, cli, noise, proof, tables
from kutsizer.circuit import Cell, Device, Instance, Port
from kutsizer.kit import KitError, load_kit
from kutsizer.sizing import junction
from kutsizer.spice import SpiceError

from conftest import CASES, project_copy

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19


# the -3 dB reading

def test_one_pole_against_hand_calculation():
    freqs = noise.log_grid()
    corner = 37.3e6
    found = noise.minus_3db(freqs, 2.5 / np.abs(1 + 1j * freqs / corner))
    assert found == pytest.approx(corner, rel=2e-3)


def test_response_that_never_falls_fails():
    freqs = noise.log_grid()
    with pytest.raises(ValueError, match="does not fall 3 dB"):
        noise.minus_3db(freqs, np.ones_like(freqs))


@pytest.mark.parametrize("spoil, message", [
    (lambda f, m: (f, m[:-1]), "does not match its frequency grid"),
    (lambda f, m: (f[::-1], m), "rising grid"),
    (lambda f, m: (f, np.where(np.arange(len(m)) == 5, np.nan, m)), "finite magnitudes"),
    (lambda f, m: (f, -m), "finite magnitudes"),
])
def test_garbled_response_fails(spoil, message):
    freqs = noise.log_grid()
    with pytest.raises(ValueError, match=message):
        noise.minus_3db(*spoil(freqs, 1 / np.abs(1 + 1j * freqs / 1e8)))


@pytest.mark.parametrize("order", [1, -1])
def test_upper_corner_of_a_band_pass_against_hand_calculation(order):
    # a high-pass at 100 kHz and a low-pass at 37.3 MHz: the upper corner lies within 1 % of the
    # low-pass alone; the corners given in either order must not swap the edge that is read
    freqs = noise.log_grid()
    low, high = (1e5, 37.3e6)[::order]
    low, high = min(low, high), max(low, high)
    magnitude = np.abs(1j * freqs / low / (1 + 1j * freqs / low) / (1 + 1j * freqs / high))
    assert noise.upper_3db(freqs, magnitude) == pytest.approx(high, rel=1e-2)


def test_band_pass_that_still_rises_fails():
    freqs = noise.log_grid()
    with pytest.raises(ValueError, match="still rises"):
        noise.upper_3db(freqs, freqs / freqs[-1])


def test_garbled_band_pass_fails():
    freqs = noise.log_grid()
    with pytest.raises(ValueError, match="does not match its frequency grid"):
        noise.upper_3db(freqs, np.ones(3))


def test_csa_bandwidth_against_hand_calculation():
    """in carries an exact RF parallel to CF, and out follows it through one more pole"""
    rf, cf, gm, load, pole = 20e3, 1e-12, 1e-3, 1e3, 150e6
    network = noise.Network(("in", "out"))
    network.resistor("in", "gnd", rf)
    network.capacitor("in", "gnd", cf)
    network.transconductance("gnd", "out", "in", "gnd", gm)
    network.resistor("out", "gnd", load)
    network.capacitor("out", "gnd", 1 / (2 * math.pi * load * pole))
    assert noise.csa_bandwidth(network, cf, rf) == pytest.approx(pole, rel=2e-3)

    # judged against twice the feedback capacitance, the mid band reads 6 dB high and the corner moves up
    assert noise.csa_bandwidth(network, 2 * cf, rf) > 1.5 * pole


def test_shaper_transfer_without_mirror_is_one_pole():
    freqs = np.array([1e3, 1e8, 1e9])
    tau = 2e-9
    expected = 4.5 / (1 + 2j * math.pi * freqs * tau)
    assert np.allclose(noise.shaper_transfer(freqs, tau, 4.5), expected)
    with pytest.raises(ValueError, match="mirror time constant of at least 0"):
        noise.shaper_transfer(freqs, tau, 4.5, -1e-12)


def test_junction_shares_drains():
    point = {"cdd_w": 0.9e-15, "cgd_w": 0.3e-15}
    assert junction(point, 4.0, 1) == pytest.approx(2.4e-15)
    assert junction(point, 76.0, 19) == pytest.approx(0.6e-15 * 76 * 10 / 19)
    with pytest.raises(ValueError, match="no junction of 0 fingers"):
        junction(point, 4.0, 0)


# comparison and verdicts

@pytest.mark.parametrize("kind", sorted(proof.LIMITS))
@pytest.mark.parametrize("step, met", [(-0.002, True), (0.002, False)])
def test_limit_of_each_kind(kind, step, met):
    limit = proof.LIMITS[kind]
    for sign in (1, -1):
        row = proof.figure_row("x", 100 * (1 + sign * (limit + step)), 100.0)
        assert proof.judge(kind, [row])["met"] is met


@pytest.mark.parametrize("order", [1, -1])
def test_worst_row_in_both_orders(order):
    rows = [proof.figure_row("small", 101.0, 100.0), proof.figure_row("large", 92.0, 100.0)][::order]
    check = proof.judge("gm", rows)
    assert check["worst"] == "large" and check["error"] == pytest.approx(-0.08) and not check["met"]


def test_nothing_to_compare_fails():
    with pytest.raises(proof.ProofError, match="nothing to compare"):
        proof.judge("gm", [])
    with pytest.raises(proof.ProofError, match="no limit for speed"):
        proof.judge("speed", [proof.figure_row("x", 1.0, 1.0)])
    with pytest.raises(proof.ProofError, match="cannot be compared"):
        proof.error(1.0, 0.0)


def checks(*kinds_met):
    return [{"kind": kind, "met": met, "worst": "x", "error": 0.2 if not met else 0.01,
             "limit": proof.LIMITS[kind]} for kind, met in kinds_met]


def test_verdicts_follow_the_pending_list():
    lines, failed, opened = proof.verdicts(checks(("gm", True), ("noise", False)), {"noise"})
    assert not failed and opened == [lines[1]] and "noise: open (listed)" in opened[0]
    lines, failed, opened = proof.verdicts(checks(("gm", True), ("noise", False)), set())
    assert failed == [lines[1]] and "noise: FAILED" in failed[0] and not opened
    lines, failed, opened = proof.verdicts(checks(("gm", True)), {"gm"})
    assert failed == lines and "remove the row" in failed[0] and not opened
    lines, failed, opened = proof.verdicts(checks(("gm", True)), {"speed"})
    assert len(failed) == 1 and "does not make" in failed[0] and failed[0] == lines[-1]
    lines, failed, opened = proof.verdicts(checks(("gm", True), ("noise", True)), set())
    assert not failed and not opened and len(lines) == 2


@pytest.mark.parametrize("failed, opened, word", [
    ([], [], "PASS"), ([], ["noise"], "OPEN"), (["gm"], [], "FAIL"), (["gm"], ["noise"], "FAIL"),
])
def test_verdict_word(failed, opened, word):
    assert proof.verdict(failed, opened) == word


def judged_result(listed, *errors):
    """a proof result of one noise row per error, judged against the listed kinds"""
    checks = [proof.judge("noise", [proof.figure_row("noise", 100 * (1 + value), 100.0)]) for value in errors]
    lines, failed, opened = proof.verdicts(checks, listed)
    return {"corner": "tt", "checks": checks, "unjudged": [], "switches": [], "verdicts": lines,
            "failed": failed, "open": opened, "verdict": proof.verdict(failed, opened)}


@pytest.mark.parametrize("listed, error, last", [
    (set(), 0.099, "PROOF PASS"), ({"noise"}, 0.101, "PROOF OPEN"), (set(), 0.101, "PROOF FAIL"),
    ({"noise"}, 0.099, "PROOF FAIL"),
])
def test_report_ends_with_the_verdict(listed, error, last):
    text = proof.report(load_kit("sky130"), judged_result(listed, error))
    assert text.splitlines()[-1] == last


def result_of(verdict, failed):
    return lambda kit, registry, half_width=None: {"verdict": verdict, "failed": failed}


@pytest.mark.parametrize("verdict, failed, status", [("OPEN", [], 0), ("PASS", [], 0), ("FAIL", ["gm: FAILED"], 1)])
def test_proof_command_exit_status(monkeypatch, capsys, verdict, failed, status):
    monkeypatch.setattr(proof, "run", result_of(verdict, failed))
    assert cli.main(["proof", "--kit", "sky130"]) == status
    if status:
        assert "kutsizer proof: the proof failed: gm: FAILED" in capsys.readouterr().err


def test_proof_command_without_sizes_fails(tmp_path, monkeypatch, capsys):
    project_copy(tmp_path, "sky130")
    monkeypatch.chdir(tmp_path)
    assert cli.main(["proof", "--kit", "sky130"]) == 1
    assert "sizes.json is missing" in capsys.readouterr().err


def test_pending_rows_of_the_kit(tmp_path):
    file = tmp_path / "pending"
    file.write_text("sky130:proof:gm   open\nsg13g2:proof:noise   open\nsky130:fault:x   open\n\n")
    assert proof.pending_rows(load_kit("sky130"), file) == {"gm"}
    with pytest.raises(proof.ProofError, match="is missing"):
        proof.pending_rows(load_kit("sky130"), tmp_path / "none")


# reading ngspice

def test_printed_value_once():
    assert proof.printed("onoise_total = 1.5e-03\n", "onoise_total") == 1.5e-3
    with pytest.raises(proof.ProofError, match="0 times"):
        proof.printed("amplitude = 1\n", "onoise_total")
    with pytest.raises(proof.ProofError, match="2 times"):
        proof.printed("amplitude = 1\namplitude = 2\n", "amplitude")
    with pytest.raises(proof.ProofError, match="not a number"):
        proof.printed("amplitude = garbage\n", "amplitude")


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_printed_value_that_is_not_finite_fails(value):
    with pytest.raises(proof.ProofError, match=f"ngspice printed amplitude = {value}$"):
        proof.printed(f"amplitude = {value}\n", "amplitude")


@pytest.mark.parametrize("text, message", [
    ("onoise_total = 0\namplitude = 2e-2\n", "no usable noise \\(0 V\\)"),
    ("onoise_total = 1e-3\namplitude = -2e-2\n", "pulse \\(-0.02 V\\)"),
    ("onoise_total = 1e-3\n", "amplitude 0 times"),
])
def test_unusable_noise_or_pulse_fails(text, message):
    with pytest.raises(proof.ProofError, match=message):
        proof.pulse_and_noise(text, "run")


def test_noise_and_pulse_as_printed():
    assert proof.pulse_and_noise("onoise_total = 1.5e-3\namplitude = 2.4e-2\n", "run") == (1.5e-3, 2.4e-2)


def test_figure_that_is_not_finite_fails():
    with pytest.raises(proof.ProofError, match="a predicted figure of nan cannot be compared"):
        proof.error(math.nan, 1.0)
    with pytest.raises(proof.ProofError, match="a simulated figure of inf cannot be compared"):
        proof.error(1.0, math.inf)


def test_feedback_values_against_hand_calculation():
    rf, cf = 37.4e3, 531e-15
    admittance = 1 / rf + 2j * math.pi * 1e3 * cf
    assert proof.feedback_values(1e3, admittance) == pytest.approx((37.4, 531.0), rel=1e-9)
    with pytest.raises(proof.ProofError, match="not a resistor parallel to a capacitor"):
        proof.feedback_values(1e3, -admittance)
    with pytest.raises(proof.ProofError, match="not a resistor parallel to a capacitor"):
        proof.feedback_values(1e3, admittance.real - 1j * admittance.imag)


AC_HEADER = "frequency v(xdut.csa_out) v(xdut.csa_out) v(shaper_out) v(shaper_out) i(vfeedback_in) i(vfeedback_in)\n"


@pytest.mark.parametrize("rows, message", [
    ("1e3 1e4 0 3e4 0 1e-4 0\n1e4 0 0 3e4 0 1e-4 0\n", "the csa output has no response"),
    ("1e3 1e4 0 3e4 0 1e-4 0\n1e4 1e4 0 3e4 0 0 0\n", "RF and CF alone carry no current"),
])
def test_ac_response_without_a_response_fails(tmp_path, rows, message):
    (tmp_path / "proof_ac.dat").write_text(AC_HEADER + rows)
    with pytest.raises(proof.ProofError, match=message):
        proof.ac_response(tmp_path / "proof_ac.dat")


def test_ac_response_without_the_feedback_column_fails(tmp_path):
    (tmp_path / "proof_ac.dat").write_text("frequency v(xdut.csa_out) v(xdut.csa_out) v(shaper_out) v(shaper_out)\n"
                                           "1e3 1e4 0 3e4 0\n")
    with pytest.raises(ValueError, match="no column i\\(vfeedback_in\\)"):
        proof.ac_response(tmp_path / "proof_ac.dat")


def test_ac_response_as_written(tmp_path):
    (tmp_path / "proof_ac.dat").write_text(AC_HEADER + "1e3 2e4 -1e2 6e4 0 5e-5 1e-9\n")
    frequencies, csa, shaper, feedback = proof.ac_response(tmp_path / "proof_ac.dat")
    assert frequencies[0] == 1e3 and csa[0] == 2e4 - 1e2j and feedback[0] == 5e-5 + 1e-9j
    assert shaper[0] == pytest.approx(6e4 / (2e4 - 1e2j))


def test_operating_point_of_two_rows_fails(tmp_path):
    (tmp_path / "proof_op.dat").write_text("v(out) v(in)\n0.5 0.2\n0.5 0.2\n")
    with pytest.raises(proof.ProofError, match="2 operating point rows, expected one"):
        proof.node_voltages(tmp_path / "proof_op.dat", ["out"])


def test_device_deck_without_a_node_voltage_fails():
    kit = load_kit("sky130")
    device = Device("M1", "nmos", {"d": "d", "g": "g", "s": "s", "b": "b"}, w=4.0, l=0.15, nf=1)
    with pytest.raises(proof.ProofError, match="no voltage at xdut.s, the s of x.M1"):
        proof.device_deck(kit, [("x.M1", device, {"d": "d", "g": "g", "s": "xdut.s", "b": "b"})],
                          {"d": 0.9, "g": 0.75, "b": 0.0})


def test_missing_or_garbled_files_fail(tmp_path):
    with pytest.raises(SpiceError, match="wrote no proof_op.dat"):
        proof.node_voltages(tmp_path / "proof_op.dat", ["out"])
    (tmp_path / "proof_op.dat").write_text("v(out) v(in)\n0.5 0.2\n")
    with pytest.raises(ValueError, match="no column v\\(mid\\)"):
        proof.node_voltages(tmp_path / "proof_op.dat", ["mid"])
    (tmp_path / "devices_op.dat").write_text("i(vd0) i(vd0)\n0 1e-4\n")
    (tmp_path / "devices_ac.dat").write_text("frequency i(vd0) i(vd0)\n1e6 -1e-3 0\n1e6 -1e-3 0\n")
    with pytest.raises(proof.ProofError, match="2 ac rows"):
        proof.device_figures(tmp_path, 1)
    (tmp_path / "devices_ac.dat").write_text("frequency i(vd0) i(vd0)\n1e6 -1e-3 0\n")
    assert proof.device_figures(tmp_path, 1) == [{"id": 1e-4, "gm": 1e-3}]
    with pytest.raises(ValueError, match="no column i\\(vd1\\)"):
        proof.device_figures(tmp_path, 2)
    with pytest.raises(SpiceError, match="stopped before the end"):
        proof.finished("op done\n", tmp_path)


@pytest.mark.parametrize("node, value, baseline, passes", [
    ("a", -0.099, 0.6, True), ("a", -0.101, 0.6, False), ("a", 1.299, 0.6, True), ("a", 1.301, 0.6, False),
    ("a", 0.5, 0.699, True), ("a", 0.5, 0.701, False),
])
def test_operating_point_just_past_its_limits(node, value, baseline, passes):
    voltages = {node: value, "shaper_out": baseline}
    if passes:
        proof.check_operating_point(voltages, 1.2, 0.6, baseline)
    else:
        with pytest.raises(proof.ProofError, match="operating point puts"):
            proof.check_operating_point(voltages, 1.2, 0.6, baseline)


def test_sizes_without_an_operating_point_fail():
    devices = [("csa.MIN", None, {}), ("csa.MRS", None, {})]
    table = {"MIN": {"id": 1e-3, "gm": 1e-2}, "MRS": {"role": "switch"}}
    found = proof.predictions({"csa": {"operating_point": table}}, devices)
    assert found["csa.MRS"] is None and found["csa.MIN"]["gm"] == 1e-2
    with pytest.raises(KitError, match="no operating point of csa.MRS"):
        proof.predictions({"csa": {"operating_point": {"MIN": {}}}}, devices)
    with pytest.raises(KitError, match="no operating point of the csa block"):
        proof.predictions({"csa": {}}, devices)


def test_transistors_take_their_instance_paths():
    inner = Cell("amp", [Port("a"), Port("y"), Port("vss")],
                 [Device("M1", "nmos", {"d": "y", "g": "a", "s": "mid", "b": "vss"}, w=1.0, l=0.15),
                  Device("R1", "res", {"p": "mid", "m": "vss", "b": "vss"}, w=0.35, l=2.0)])
    top = Cell("channel", [Port("in"), Port("out"), Port("avss")],
               [Instance("xamp", inner, {"a": "in", "y": "out", "vss": "avss"})])
    ((name, device, pins),) = proof.transistors(top)
    assert name == "amp.M1" and device.name == "M1"
    assert pins == {"d": "out", "g": "in", "s": "xdut.xamp.mid", "b": "avss"}


# the proof's own measurement on a channel of ideal parts

PORTS = ["in", "rst", "rstb", "avdd", "avss", "vref", "shaper_out", "ibias"]
RIN, GAIN_CSA, GAIN_SHAPER = 1e3, 2.0, 3.0
CSA_POLE, SHAPER_POLE = 400e6, 900e6
DETECTOR = {"capacitance_pf": 5.0, "leakage_na": 0.0, "rise_ns": 0.2, "fall_ns": 1.3, "hit_fc": 4.0}


# the feedback pair whose ideal transimpedance has the pole of RIN and the detector
RF = GAIN_CSA * RIN
CF = DETECTOR["capacitance_pf"] * 1e-12 / GAIN_CSA


def stand_in_netlist(path, feedback=(f"rf out in {RF:g}", f"cf in out {CF:.6g}")):
    """in loaded by RIN, csa_out at -GAIN_CSA times in after one pole, shaper_out at vref plus
    GAIN_SHAPER times csa_out after another, and a csa subcircuit that holds only the feedback pair

    Every other resistor is noiseless.
    """
    pole = lambda name, a, b, f: [f"r{name} {a} {b} 1k noisy=0", f"c{name} {b} avss {1 / (2 * math.pi * 1e3 * f):.6g}"]
    lines = [".subckt csa in out avss", *feedback, ".ends"]
    lines += [".subckt channel " + " ".join(PORTS), f"rin in avss {RIN:g}"]
    lines += ["ebuf a avss in avss 1"] + pole("a", "a", "b", CSA_POLE)
    lines += [f"ecsa csa_out avss b avss {-GAIN_CSA:g}", "rcsa csa_out avss 1meg noisy=0"]
    lines += [f"eshape c avss csa_out avss {GAIN_SHAPER:g}"] + pole("s", "c", "d", SHAPER_POLE)
    lines += ["eout shaper_out vref d avss 1", "rdummy avdd avss 1meg noisy=0", "ribias ibias avss 10k noisy=0",
              "rreset rst rstb 1meg noisy=0", ".ends", ""]
    path.write_text("\n".join(lines))
    return path


def test_channel_figures_against_hand_calculation(tmp_path):
    kit = load_kit("sg13g2")
    cell = Cell("channel", [Port(name, "output" if name == "shaper_out" else "inout") for name in PORTS],
                [Device("RL", "res", {"p": "csa_out", "m": "avss", "b": "avss"}, w=0.5, l=5.0)])
    cdet = DETECTOR["capacitance_pf"] * 1e-12

    # no sized RF and CF, because the proof takes them from the netlist's own pair
    sizes = {"shaper": {"figures": {"vref": 0.6}}}
    design = {"detector": DETECTOR, "bias": {"ibias_ua": 10.0}}
    found, devices = proof.simulate_channel(kit, design, sizes, cell, stand_in_netlist(tmp_path / "stand_in.spice"),
                                            tmp_path / "run")
    assert devices == []
    assert found["rf_kohm"] == pytest.approx(RF * 1e-3, rel=1e-4)
    assert found["cf_ff"] == pytest.approx(CF * 1e15, rel=1e-4)

    # the in node's pole is taken out by the simulated RF and CF, which leaves the csa's own
    assert found["csa_f3db_mhz"] == pytest.approx(CSA_POLE * 1e-6, rel=0.01)
    assert found["shaper_f3db_mhz"] == pytest.approx(SHAPER_POLE * 1e-6, rel=0.01)

    # rin's noise on cdet through both poles, integrated over the proof's band
    freqs = np.logspace(3, 10, 70001)
    s = 2j * math.pi * freqs
    kelvin = float(kit.corner("tt")["temp"]) + 273.15
    density = 4 * BOLTZMANN * kelvin * RIN * np.abs(GAIN_CSA * GAIN_SHAPER / (1 + s * RIN * cdet)
                                                    / (1 + 1j * freqs / CSA_POLE) / (1 + 1j * freqs / SHAPER_POLE)) ** 2
    rms = math.sqrt(np.trapezoid(density, freqs))
    assert found["noise_mv"] == pytest.approx(rms * 1e3, rel=0.01)

    # the hit's peak: the triangle into rin and cdet, then both poles, by a fine time step
    step = 1e-12
    times = np.arange(0, 40e-9, step)
    rise, fall = DETECTOR["rise_ns"] * 1e-9, DETECTOR["fall_ns"] * 1e-9
    top = 2 * DETECTOR["hit_fc"] * 1e-15 / (rise + fall)
    current = np.interp(times, [0, rise, rise + fall], [0, top, 0], right=0)
    wave = current
    for tau in (RIN * cdet, 1 / (2 * math.pi * CSA_POLE), 1 / (2 * math.pi * SHAPER_POLE)):
        out = np.zeros_like(wave)
        decay = math.exp(-step / tau)
        for k in range(1, len(wave)):
            out[k] = out[k - 1] * decay + wave[k] * (1 - decay)
        wave = out
    peak = RIN * GAIN_CSA * GAIN_SHAPER * wave.max()
    assert found["amplitude_mv"] == pytest.approx(peak * 1e3, rel=0.02)
    assert found["snr_4fc"] == pytest.approx(peak / rms, rel=0.03)


def test_csa_bandwidth_follows_the_simulated_feedback(tmp_path):
    """a feedback pair 10 % over the ideal one, which the sizing would not see"""
    kit = load_kit("sg13g2")
    cell = Cell("channel", [Port(name, "output" if name == "shaper_out" else "inout") for name in PORTS],
                [Device("RL", "res", {"p": "csa_out", "m": "avss", "b": "avss"}, w=0.5, l=5.0)])
    netlist = stand_in_netlist(tmp_path / "stand_in.spice", (f"rf out in {1.1 * RF:g}", f"cf in out {CF:.6g}"))
    found, _ = proof.simulate_channel(kit, {"detector": DETECTOR, "bias": {"ibias_ua": 10.0}},
                                      {"shaper": {"figures": {"vref": 0.6}}}, cell, netlist, tmp_path / "run")
    assert found["rf_kohm"] == pytest.approx(1.1 * RF * 1e-3, rel=1e-4)

    # the hand calculation of the transimpedance over the 10 % larger pair, on the proof's grid
    frequencies = noise.log_grid()
    s = 2j * math.pi * frequencies
    ratio = (GAIN_CSA * RIN / (1 + s * RIN * DETECTOR["capacitance_pf"] * 1e-12) / (1 + s / (2 * math.pi * CSA_POLE))
             * (1 / (1.1 * RF) + s * CF))
    expected = noise.minus_3db(frequencies, np.abs(ratio)) * 1e-6
    assert found["csa_f3db_mhz"] == pytest.approx(expected, rel=0.01)
    assert abs(found["csa_f3db_mhz"] / (CSA_POLE * 1e-6) - 1) > 0.05


def deck_inputs():
    cell = Cell("channel", [Port(name) for name in PORTS],
                [Device("RL", "res", {"p": "csa_out", "m": "avss", "b": "avss"}, w=0.5, l=5.0)])
    return cell, {"detector": DETECTOR, "bias": {"ibias_ua": 10.0}}, {"shaper": {"figures": {"vref": 0.6}}}


def test_channel_without_csa_out_fails(tmp_path):
    kit = load_kit("sg13g2")
    cell = Cell("channel", [Port(name) for name in PORTS],
                [Device("RL", "res", {"p": "other", "m": "avss", "b": "avss"}, w=0.5, l=5.0)])
    with pytest.raises(proof.ProofError, match="no net csa_out"):
        proof.channel_deck(kit, {"detector": DETECTOR, "bias": {"ibias_ua": 10.0}},
                           {"shaper": {"figures": {"vref": 0.6}}}, cell, tmp_path / "x.spice", [])


def test_channel_without_a_supply_port_fails(tmp_path):
    cell, design, sizes = deck_inputs()
    cell = Cell("channel", [port for port in cell.ports if port.name != "avdd"], cell.devices)
    with pytest.raises(proof.ProofError, match="the channel has no port avdd"):
        proof.channel_deck(load_kit("sg13g2"), design, sizes, cell, stand_in_netlist(tmp_path / "x.spice"), [])


@pytest.mark.parametrize("text, message", [
    (None, "x.spice is missing"),
    (".subckt csa in out avss\nrf out in 2k\n", "has no .ends"),
    (".subckt channel in out\nrf out in 2k\n.ends\n", "holds no .subckt csa"),
    (".subckt csa in out avss\nrf out in 2k\n.ends\n", "holds no CF"),
    (".subckt csa in out avss\ncf in out 1p\n.ends\n", "holds no RF"),
    (".subckt csa in out avss n1\nrf out n1 2k\ncf in out 1p\n.ends\n", "rf connects n1"),
])
def test_feedback_pair_of_a_garbled_netlist_fails(tmp_path, text, message):
    path = tmp_path / "x.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(proof.ProofError, match=message):
        proof.feedback_pair(path)


def test_feedback_pair_keeps_the_netlist_lines(tmp_path):
    path = tmp_path / "x.spice"
    path.write_text(".subckt csa in out vbp avss\nXMIN n1 in avss avss nmos_model W=4 nf=1\n"
                    "XRF in out avss res_model L=5.1 mult=1 m=1\nXCF in out\n+ mim_model W=16 L=16 m=1\n.ends\n")
    assert proof.feedback_pair(path) == [".subckt feedback_alone in out avss",
                                         "XRF in out avss res_model L=5.1 mult=1 m=1",
                                         "XCF in out mim_model W=16 L=16 m=1", ".ends"]


# the proof's inputs

@pytest.mark.parametrize("sizes, message", [
    ({"kit": "sky130"}, "the sizes hold no channel prediction: run again"),
    ({"channel": {"predicted": None}}, "the sizes hold no channel prediction"),
    ({"channel": {"predicted": {"design": {}}}}, "hold no half_width part of the channel prediction"),
])
def test_sizes_without_a_channel_prediction_fail(sizes, message):
    with pytest.raises(KitError, match=message):
        proof.channel_prediction(sizes, "the sizes", ("design", "half_width"), "run again")


def test_channel_prediction_of_the_sizes():
    sizes = {"channel": {"predicted": {"design": {"snr_4fc": 17.0}, "half_width": {"input_fingers": 33}}}}
    assert proof.channel_prediction(sizes, "the sizes", ("design", "half_width"), "")["design"]["snr_4fc"] == 17.0


def test_missing_netlist_fails(tmp_path):
    kit = load_kit("sky130", root=tmp_path)
    with pytest.raises(KitError, match="views/channel.spice is missing: run kutsizer views"):
        proof.channel_netlist(kit, "run kutsizer views --kit sky130 first")


def test_missing_half_width_copy_fails(tmp_path):
    kit = load_kit("sky130", root=tmp_path)
    with pytest.raises(KitError, match="half_width/build/sky130/sizes.json is missing: make half-sky130"):
        proof.half_width_copy(kit)
    copy = tmp_path / "copy" / "build" / "sky130"
    copy.mkdir(parents=True)
    (copy / "sizes.json").write_text("{}\n")
    with pytest.raises(KitError, match="copy/build/sky130/views/channel.spice is missing: make half-sky130"):
        proof.half_width_copy(kit, tmp_path / "copy")


def test_half_width_copy_of_other_fingers_fails():
    copy_sizes = {"csa": {"devices": {"MIN": {"nf": 34}}}}
    assert proof.check_fingers({"csa": {"devices": {"MIN": {"nf": 33}}}}, 33) == 33
    with pytest.raises(proof.ProofError, match="the half-width copy has 34 input fingers, the prediction 33"):
        proof.check_fingers(copy_sizes, 33)
    with pytest.raises(proof.ProofError, match="the half-width copy has 34 input fingers, the prediction 35"):
        proof.check_fingers(copy_sizes, 35)
    with pytest.raises(KitError, match="give no input finger count"):
        proof.check_fingers({"csa": {"devices": {}}}, 33)


def test_half_width_copy_of_another_design_fails():
    kit = load_kit("sky130")
    main = {"design": {"detector": {"capacitance_pf": 5.0, "leakage_na": 1.0}}}
    proof.check_same_design(kit, main, {"design": {"detector": {"capacitance_pf": 5.0, "leakage_na": 1.0}}})
    copied = {"design": {"detector": {"capacitance_pf": 10.0, "leakage_na": 1.0}}}
    with pytest.raises(proof.ProofError, match=r"sized with \[detector\] capacitance_pf = 10.0, the main build "
                                               r"with 5.0: make half-sky130"):
        proof.check_same_design(kit, main, copied)
    with pytest.raises(proof.ProofError, match=r"sized with \[detector\] capacitance_pf = 5.0, the main build "
                                               r"with 10.0"):
        proof.check_same_design(kit, copied, main)
    with pytest.raises(proof.ProofError, match=r"\[detector\] leakage_na = null, the main build with 1.0"):
        proof.check_same_design(kit, main, {"design": {"detector": {"capacitance_pf": 5.0}}})


def test_sizes_without_the_feedback_fail():
    assert proof.sized_feedback({"csa": {"figures": {"rf_kohm": 37.6, "cf_ff": 531.4}}}) == (37.6, 531.4)
    with pytest.raises(KitError, match="no csa rf_kohm and cf_ff"):
        proof.sized_feedback({"csa": {"figures": {"rf_kohm": 37.6}}})


# the device run against the table's direct point run

def test_device_gm_against_the_point_run(tmp_path):
    kit = load_kit("sky130")
    device = Device("M1", "nmos", {"d": "d", "g": "g", "s": "s", "b": "b"}, w=float(kit.device("nmos")["finger_width"]),
                    l=0.15, nf=1)
    voltages = {"d": 0.9, "g": 0.75, "s": 0.2, "b": 0.0}
    text = proof.run_ngspice(proof.device_deck(kit, [("x.M1", device, {t: t for t in "dgsb"})], voltages),
                             tmp_path / "devices", kit.spice_init(), name="devices")
    proof.finished(text, tmp_path)
    (found,) = proof.device_figures(tmp_path / "devices", 1)
    (point,) = tables.simulate_points(kit, "tt", "nmos", [{"vgs": 0.55, "vds": 0.7, "vsb": 0.2, "l": 0.15}],
                                      tmp_path / "points")
    assert found["id"] == pytest.approx(point["id"], rel=1e-3)
    assert found["gm"] == pytest.approx(point["gm"], rel=1e-3)


# the channel prediction of the sized kits

def test_prediction_rebuilds_the_sized_csa(sized_kit, sized):
    from kutsizer.blocks import csa
    from kutsizer.sizing import read_design

    design = read_design(sized_kit)
    predicted = sized["channel"]["predicted"]
    assert predicted["design"]["input_fingers"] == sized["csa"]["devices"]["MIN"]["nf"]
    assert predicted["half_width"]["input_fingers"] == sized["csa"]["half_width"]["fingers"]["MIN"]
    assert predicted["half_width"]["input_current_ma"] == pytest.approx(
        sized["csa"]["half_width"]["input_current_ma"], rel=1e-9)
    assert predicted["half_width"]["snr_4fc"] < predicted["design"]["snr_4fc"]

    drifted = {**sized, "csa": {**sized["csa"], "devices": {**sized["csa"]["devices"],
                                                            "MSB": {**sized["csa"]["devices"]["MSB"], "nf": 1}}}}
    with pytest.raises(ValueError, match="sizes of MSB do not follow"):
        csa.schematic_prediction(sized_kit, design, drifted)
    with pytest.raises(KitError, match="the csa sizes lack 'choice'"):
        csa.rebuild(sized_kit, design, {"noise": {}, "devices": {}})


def test_every_transistor_has_an_operating_point(sized_kit, sized):
    from kutsizer.blocks import REGISTRY

    devices = proof.transistors(REGISTRY["channel"].cell(sized))
    found = proof.predictions(sized, devices)
    switches = sorted(name for name, record in found.items() if record is None)
    assert set(switches) <= {"csa.MRS", "csa.MDU", "bias.MTL"}

    # gm/ID of a MOSFET stays under 1/UT, the weak-inversion bound of a slope factor of one
    kelvin = float(sized_kit.corner("tt")["temp"]) + 273.15
    for name, record in found.items():
        if record is not None:
            assert 0 < record["gm"] < record["id"] * ELECTRON / (BOLTZMANN * kelvin), name


def test_channel_prediction_without_its_inputs_fails():
    from kutsizer.blocks import channel

    kit = load_kit("sky130")
    with pytest.raises(KitError, match="needs the csa sizes first"):
        channel.size(kit, {}, {"shaper": {}})
    with pytest.raises(KitError, match="no half-width finger count"):
        channel.size(kit, {}, {"csa": {"half_width": {}}, "shaper": {}})


def test_point_run_of_no_finger_fails(tmp_path):
    with pytest.raises(ValueError, match="at least one finger, not 0"):
        tables.simulate_points(load_kit("sky130"), "tt", "nmos", [{"l": 0.15, "vgs": 1, "vds": 1, "vsb": 0}],
                               tmp_path, fingers=0)


# the input device's share of the noise power

def share_channel():
    """a channel of csa, shaper and bias blocks with the device names of the summary cases"""
    mos = lambda name, kind: Device(name, kind, {"d": "out", "g": "in", "s": "avss", "b": "avss"}, w=4.0, l=0.15)
    csa = Cell("csa", [Port("in"), Port("out"), Port("avss")],
               [mos("MIN", "nmos"), mos("MCN", "nmos"), mos("MCP", "pmos"), mos("MSC", "pmos"), mos("MSB", "pmos"),
                Device("RF", "res", {"p": "in", "m": "out", "b": "avss"}, w=0.35, l=5.0),
                Device("CF", "mim", {"top": "in", "bottom": "out"}, w=16.0, l=16.0)])
    shaper = Cell("shaper", [Port("in"), Port("out"), Port("avss")], [mos("M1", "pmos_lvt"), mos("M2", "pmos")])
    bias = Cell("bias", [Port("avss")], [mos("MNN1", "nmos"), mos("MBP", "pmos")])
    return Cell("channel", [Port("in"), Port("shaper_out", "output"), Port("avss")],
                [Instance("xcsa", csa, {"in": "in", "out": "csa_out", "avss": "avss"}),
                 Instance("xshaper", shaper, {"in": "csa_out", "out": "shaper_out", "avss": "avss"}),
                 Instance("xbias", bias, {"avss": "avss"})])


def rf_source():
    device = Device("RF", "res", {"p": "in", "m": "out", "b": "avss"}, w=0.35, l=5.0)
    return [benches.QuietResistor("xdut.xcsa.RF", "in", "csa_out", "avss", device, 1)]


SUMMARY_CASES = {
    "sky130": (rf_source, {"MIN": 0.36, "other csa transistors": 0.04, "RF": 0.09, "shaper": 0.49, "bias": 0.02,
                           "rest": 0.0}),
    "sg13g2": (list, {"MIN": 0.09, "RF": 0.16, "shaper": 0.72, "bias": 0.03, "rest": 0.0}),
}


@pytest.mark.parametrize("kit_name", sorted(SUMMARY_CASES))
def test_noise_shares_of_the_summary_cases(kit_name):
    """sky130: generators after a dot and the explicit RF source; sg13g2: a device line over its generators,
    generator names with spaces and a repeated one"""
    quiet, expected = SUMMARY_CASES[kit_name]
    share, groups = proof.simulated_shares(CASES / f"noise_summary_{kit_name}.txt", share_channel(), quiet())
    assert share == pytest.approx(expected["MIN"], abs=1e-6)
    assert groups == pytest.approx(expected, abs=1e-6)


def test_explicit_resistor_source_without_its_resistor_goes_to_the_rest():
    share, groups = proof.simulated_shares(CASES / "noise_summary_sky130.txt", share_channel(), [])
    assert share == pytest.approx(0.36, abs=1e-6) and groups["rest"] == pytest.approx(0.09, abs=1e-6)
    assert groups["RF"] == 0


def spoiled(tmp_path, name, change):
    lines = (CASES / f"noise_summary_{name}.txt").read_text().splitlines()
    path = tmp_path / "proof_noise.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


@pytest.mark.parametrize("name", sorted(SUMMARY_CASES))
def test_summary_without_the_input_device_fails(tmp_path, name):
    # the total keeps to the sum of what is left, so only the missing device fails
    lines = [line for line in (CASES / f"noise_summary_{name}.txt").read_text().splitlines() if ".xmin." not in line]
    rest = 0.64 if name == "sky130" else 0.91
    path = tmp_path / "proof_noise.txt"
    path.write_text("\n".join(line if not line.startswith("onoise_total =") else
                              f"onoise_total = {math.sqrt(rest) * 1e-3:.7e}" for line in lines) + "\n")
    with pytest.raises(proof.ProofError, match="gives no noise of csa MIN \\(xdut.xcsa.xmin\\)"):
        proof.simulated_shares(path, share_channel(), SUMMARY_CASES[name][0]())


@pytest.mark.parametrize("scale, passes", [(1 / math.sqrt(1.0009), True), (1 / math.sqrt(1.0011), False),
                                           (math.sqrt(1.0009), True), (math.sqrt(1.0011), False)])
def test_sum_of_the_sources_against_onoise_total(tmp_path, scale, passes):
    path = spoiled(tmp_path, "sky130", lambda lines: [f"onoise_total = {1e-3 * scale:.9e}"
                                                      if line.startswith("onoise_total =") else line
                                                      for line in lines])
    if passes:
        proof.simulated_shares(path, share_channel(), rf_source())
    else:
        with pytest.raises(proof.ProofError, match="the noise sources add up to 1 mV rms, onoise_total is"):
            proof.simulated_shares(path, share_channel(), rf_source())


def test_device_lines_in_place_of_their_generators_disagree():
    """the sg13g2 case prints a shaper device line over its generators, as ngspice 45 does"""
    total, sources = proof.noise_summary(CASES / "noise_summary_sg13g2.txt")
    devices = [(name, value) for name, value in sources
               if any(other.startswith(name + "_") for other, _ in sources)]
    assert len(devices) == 6
    with pytest.raises(proof.ProofError, match="add up to 1.20416 mV rms, onoise_total is 1 mV"):
        proof.device_powers(total, devices)


@pytest.mark.parametrize("line, message", [
    ("onoise_total_m.xdut.xcsa.xmin.m1_id = garbage", "gives onoise_total_m.xdut.xcsa.xmin.m1_id as 'garbage'"),
    ("onoise_total_m.xdut.xcsa.xmin.m1_id = nan", "as 'nan', not a finite figure"),
    ("onoise_total_m.xdut.xcsa.xmin.m1_id = -1e-5", "as '-1e-5'"),
    ("onoise_totalm.xdut.xcsa.xmin.m1 = 1e-5", "line 31 is no integrated noise figure"),
    ("onoise_total_ = 1e-5", "line 31 is no integrated noise figure"),
    ("Reference value : 1.00000e+03", "line 31 is no integrated noise figure"),
    ("v(shaper_out) = 0.6", "line 31 is no integrated noise figure"),
    ("onoise_total = 1e-3", "gives onoise_total 2 times, expected once"),
])
def test_garbled_summary_fails(tmp_path, line, message):
    path = spoiled(tmp_path, "sky130", lambda lines: lines + [line])
    with pytest.raises(proof.ProofError, match=message):
        proof.noise_summary(path)


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line for line in lines if not line.startswith("onoise_total =")], "onoise_total 0 times"),
    (lambda lines: ["onoise_total = 0"], "no output noise"),
    (lambda lines: ["onoise_total = 1e-3", "inoise_total = 1e-7"], "gives no noise source"),
    (lambda lines: [], "onoise_total 0 times"),
])
def test_summary_without_its_figures_fails(tmp_path, change, message):
    with pytest.raises(proof.ProofError, match=message):
        proof.noise_summary(spoiled(tmp_path, "sky130", change))


def test_missing_summary_fails(tmp_path):
    with pytest.raises(SpiceError, match="ngspice wrote no proof_noise.txt"):
        proof.noise_summary(tmp_path / "proof_noise.txt")


@pytest.mark.parametrize("old, new, message", [
    (".xcsa.xmsb.", ".xcsa.xmzz.", "names m.xdut.xcsa.xmzz.msky130_fd_pr__pfet_01v8, which the csa cell does not hold"),
    (".xbias.xmnn1.", ".xdisc.xm1.", "names m.xdut.xdisc.xm1.msky130_fd_pr__nfet_01v8, which lies in no block"),
    (".xbias.xmnn1.", ".xmnn1.", "names m.xdut.xmnn1.msky130_fd_pr__nfet_01v8, which lies in no block"),
])
def test_source_outside_the_known_devices_fails(tmp_path, old, new, message):
    path = spoiled(tmp_path, "sky130", lambda lines: [line.replace(old, new) for line in lines])
    with pytest.raises(proof.ProofError, match=message):
        proof.simulated_shares(path, share_channel(), rf_source())


def test_channel_without_the_input_block_fails():
    channel = share_channel()
    channel = Cell("channel", channel.ports, [member for member in channel.devices if member.name != "xcsa"])
    with pytest.raises(proof.ProofError, match="holds no csa block"):
        proof.input_block(channel)


@pytest.mark.parametrize("points, met", [(4.9, True), (5.1, False)])
@pytest.mark.parametrize("order", [1, -1])
def test_share_limit_in_points_in_both_orders(points, met, order):
    simulated = 0.32
    row = proof.share_row("MIN", simulated + order * points / 100, simulated)
    check = proof.judge("noise_share", [row])
    assert check["met"] is met and check["error"] == pytest.approx(order * points / 100)

    # the limit is in points of the share, not relative to it: 5.1 points over 32 % is 16 % relative
    lines, failed, _ = proof.verdicts([check], set())
    word = "met" if met else "FAILED"
    sign = "+" if order > 0 else "-"
    assert lines[0].startswith(f"noise_share: {word}") and f"{sign}{points:.1f} points" in lines[0]
    assert lines[0].endswith("5 points") and bool(failed) is not met


@pytest.mark.parametrize("predicted, simulated", [(1.2, 0.3), (0.3, -0.1), (math.nan, 0.3), ("0.3", 0.3)])
def test_share_out_of_range_fails(predicted, simulated):
    with pytest.raises(proof.ProofError, match="share of .* cannot be compared"):
        proof.share_row("MIN", predicted, simulated)


def share_sizes(shares, corner="tt"):
    return {"csa": {"noise": {"corners": [{"corner": "slow_hot", "shares": {"MIN": 0.9}},
                                          {"corner": corner, "shares": shares}]}}}


def test_predicted_shares_by_group():
    shares = {"MIN": 0.35, "MCN": 0.01, "MCP": 0.0, "MSC": 0.01, "MSB": 0.04, "RF": 0.07, "leakage": 0.01,
              "shaper": 0.51}
    share, groups = proof.predicted_shares(share_sizes(shares), share_channel())
    assert share == 0.35
    assert groups == pytest.approx({"MIN": 0.35, "other csa transistors": 0.06, "RF": 0.07, "rest": 0.01,
                                    "shaper": 0.51})


@pytest.mark.parametrize("sizes, message", [
    ({"csa": {}}, "give no csa noise corners"),
    (share_sizes({"MIN": 0.4, "shaper": 0.6}, corner="fast_cold"), "no tt noise share of csa MIN"),
    (share_sizes({"RF": 0.4, "shaper": 0.6}), "no tt noise share of csa MIN"),
    (share_sizes({"MIN": 0.4, "shaper": 0.5}), "add up to 0.9, not 1"),
    (share_sizes({"MIN": 0.4, "shaper": None}), "share of shaper as None"),
])
def test_predicted_shares_without_their_inputs_fail(sizes, message):
    with pytest.raises(KitError, match=message):
        proof.predicted_shares(sizes, share_channel())


def test_share_rows_in_the_report():
    result = judged_result(set(), 0.05)
    result["checks"].append(proof.judge("noise_share", [proof.share_row("csa MIN share", 0.3558, 0.3276)]))
    result["shares"] = [proof.share_row("MIN", 0.3558, 0.3276), proof.share_row("bias", 0.0, 0.011)]
    text = proof.report(load_kit("sky130"), result)
    assert "## noise_share (limit 5 points)" in text
    assert "| csa MIN share | 35.58 | 32.76 | +2.8 points |" in text
    assert "| bias | 0.0 | 1.1 | -1.1 points |" in text


# a stand-in channel whose input device and shaper are noisy resistors, against a hand calculation

SHARE_RF, SHARE_CF, SHARE_GM, SHARE_CS = 2e3, 2.5e-12, 3e-3, 3.2e-12


def share_netlist(path):
    lines = [".subckt stand_in_device a b", "r1 a b 1k", ".ends",
             ".subckt csa in out avss", "xmin in avss stand_in_device", f"rf out in {SHARE_RF:g} noisy=0",
             f"cf in out {SHARE_CF:g}", "ebuf a avss in avss 1", "ra a b 1k noisy=0",
             f"ca b avss {1 / (2 * math.pi * 1e3 * CSA_POLE):.6g}", "ecsa out avss b avss -2", ".ends",
             ".subckt shaper in out vref avss", f"gsh avss c in avss {SHARE_GM:g}", "rs c avss 1k",
             f"cs c avss {SHARE_CS:g}", "eout out vref c avss 1", ".ends",
             ".subckt channel " + " ".join(PORTS), "xcsa in csa_out avss csa", "xshaper csa_out shaper_out vref avss shaper",
             "rdummy avdd avss 1meg noisy=0", "ribias ibias avss 10k noisy=0", "rreset rst rstb 1meg noisy=0", ".ends", ""]
    path.write_text("\n".join(lines))
    return path


def test_noise_share_against_hand_calculation(tmp_path):
    kit = load_kit("sg13g2")
    pins = {"d": "in", "g": "in", "s": "avss", "b": "avss"}
    csa = Cell("csa", [Port("in"), Port("out"), Port("avss")],
               [Device("MIN", "nmos", pins, w=4.0, l=0.15), Device("RF", "res", {"p": "in", "m": "out", "b": "avss"},
                                                                  w=0.5, l=5.0)])
    shaper = Cell("shaper", [Port("in"), Port("out"), Port("vref"), Port("avss")],
                  [Device("RS", "res", {"p": "in", "m": "avss", "b": "avss"}, w=0.5, l=5.0)])
    channel = Cell("channel", [Port(name, "output" if name == "shaper_out" else "inout") for name in PORTS],
                   [Instance("xcsa", csa, {"in": "in", "out": "csa_out", "avss": "avss"}),
                    Instance("xshaper", shaper, {"in": "csa_out", "out": "shaper_out", "vref": "vref",
                                                 "avss": "avss"})])
    found, devices = proof.simulate_channel(kit, {"detector": DETECTOR, "bias": {"ibias_ua": 10.0}},
                                            {"shaper": {"figures": {"vref": 0.6}}}, channel,
                                            share_netlist(tmp_path / "stand_in.spice"), tmp_path / "run", shares=True)
    assert [name for name, _, _ in devices] == ["csa.MIN"]

    # both 1 kOhm resistors at one temperature, so 4kT drops out
    freqs = np.logspace(3, 10, 70001)
    s = 2j * math.pi * freqs
    cdet = DETECTOR["capacitance_pf"] * 1e-12
    gain = 2 / (1 + 1j * freqs / CSA_POLE)
    inner = 1 / (1 / 1e3 + s * cdet + (1 + gain) * (1 / SHARE_RF + s * SHARE_CF))
    shaped = 1e3 / (1 + s * 1e3 * SHARE_CS)
    input_power = np.trapezoid(np.abs(gain * inner * SHARE_GM * shaped) ** 2 / 1e3, freqs)
    shaper_power = np.trapezoid(np.abs(shaped) ** 2 / 1e3, freqs)
    expected = input_power / (input_power + shaper_power)
    assert 0.6 < expected < 0.8
    assert found["input_share"] == pytest.approx(expected, abs=0.001)
    assert found["shares"] == pytest.approx({"MIN": expected, "shaper": 1 - expected}, abs=0.001)
