import json
import math
import subprocess
import time
import zlib
from pathlib import Path

import numpy as np

from kutsizer.kit import KitError, build_dir
from kutsizer.spice import SpiceError, run_ngspice
from kutsizer.tables import instance_sizes, kit_kinds, number, pick, polarity, read_wrdata, swept_vgs

CORNER = "tt"
SAMPLES = 200
VGS_STEP = 0.002

# densities of the two readings: the VGS difference at equal current in moderate inversion, and the
# relative current difference at equal VGS in strong inversion
MODERATE_GM_ID = 15.0
STRONG_GM_ID = 5.0

# fitted sizes as (fingers of the kit's finger width, length in um)
FIT_SIZES = ((1, 0.5), (1, 1.0), (4, 1.0))

# every kind is checked at a size and a density that the fit did not use; the sample sigma of 200
# pairs alone errs by 5 % (one sigma)
CHECK_SIZE = (3, 0.5)
CHECK_OFFSET_GM_ID = 20.0
CHECK_MIRROR_GM_ID = 8.0
CHECK_TOLERANCE = 0.15

# half width of the VGS window in which a device's own curve is inverted
WINDOW = 0.15
OUTPUTS = ("matching.json", "matching.md")


class MatchingError(ValueError):
    pass


# sizing helpers

def check_size(kind, w_total, l, gm_id):
    for name, value in (("total width", w_total), ("length", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
            raise ValueError(f"{kind}: the {name} must be a positive number of um, not {value!r}")

    # above about 1/(n UT) no device gets there, so a larger figure is a slip
    if isinstance(gm_id, bool) or not isinstance(gm_id, (int, float)) or not 0 < gm_id <= 40:
        raise ValueError(f"{kind}: gm/ID must be above 0 and at most 40 1/V, not {gm_id!r}")


def pair_sigmas(kit, kind, w_total, l):
    """sigmas of the VT difference (V) and of the relative beta difference of two such devices, and
    their correlation"""
    avt, abeta, correlation = kit.matching(kind)
    root_area = math.sqrt(w_total * l)
    return avt * 1e-3 / root_area, abeta * 1e-2 / root_area, correlation


def spread(first, second, correlation):
    """sigma of first - second for two parts of this correlation"""
    return math.sqrt(max(first ** 2 + second ** 2 - 2 * correlation * first * second, 0.0))


def offset_sigma(kit, kind, w_total, l, gm_id):
    """input-referred offset sigma in V of a pair of devices of this total width and length (um)"""
    check_size(kind, w_total, l, gm_id)
    vt, beta, correlation = pair_sigmas(kit, kind, w_total, l)
    return spread(vt, beta / gm_id, correlation)


def mirror_sigma(kit, kind, w_total, l, gm_id):
    """sigma of the relative current difference of two mirror devices of this size (um)"""
    check_size(kind, w_total, l, gm_id)
    vt, beta, correlation = pair_sigmas(kit, kind, w_total, l)
    return spread(gm_id * vt, beta, correlation)


# measurement

def size_label(kind, fingers, length):
    return f"{kind}_{fingers}x{length:g}"


def run_seed(kit, kind, fingers, length):
    """a fixed seed of its own for every kit, kind and size"""
    return zlib.crc32(f"{kit.name} {kind} {fingers} {length:g}".encode()) % 1_000_000 + 1


def make_plan(kit, kind, fingers, length, samples=SAMPLES):
    polarity(kind)
    device = kit.device(kind)
    lengths = [float(value) for value in device.get("lengths", [])]
    if not any(abs(length - value) < 1e-9 for value in lengths):
        raise KitError(f"kit {kit.name}: {kind} has no length {length:g} um among {lengths}")
    if int(fingers) != fingers or fingers < 1:
        raise ValueError(f"a device needs a whole count of at least one finger, not {fingers}")
    if int(samples) != samples or samples < 2:
        raise ValueError(f"at least two samples are needed, not {samples}")
    corner = kit.corner(CORNER)
    width = float(device["finger_width"]) * fingers
    return {
        "kit": kit.name,
        "kind": kind,
        "model": device["model"],
        "fingers": int(fingers),
        "length": float(length),
        "width": width,
        "area": width * float(length),
        "sizes": instance_sizes(kit, kind, length, width, fingers),
        "samples": int(samples),
        "seed": run_seed(kit, kind, fingers, length),
        "library": kit.library_lines(corner, mismatch=True),
        "temp": float(corner["temp"]),
        "vdd": float(corner["vdd"]),
        "vds": round(float(corner["vdd"]) / 2, 9),
        "spiceinit": kit.spice_init(),
    }


def make_deck(plan):
    """every sample is a pair of the device on one gate and one drain, so one sweep holds them all"""
    sign = -1.0 if polarity(plan["kind"]) == "pmos" else 1.0
    lines = [
        f"* kutsizer matching: kit {plan['kit']}, {plan['kind']} {plan['width']:g} x {plan['length']:g} um, "
        f"{plan['samples']} pairs",
        *plan["library"],
        f".option seed={plan['seed']}",
        f".temp {number(plan['temp'])}",
        "vg g 0 dc 0",
        f"vd d 0 dc {number(sign * plan['vds'])}",
    ]
    for n in range(plan["samples"]):
        for side in "ab":
            lines += [f"v{side}{n} d d{side}{n} 0",
                      f"x{side}{n} d{side}{n} g 0 0 {plan['model']} {plan['sizes']}"]
    currents = " ".join(f"i(v{side}{n})" for n in range(plan["samples"]) for side in "ab")
    lines += [
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        f"dc vg 0 {number(sign * plan['vdd'])} {number(sign * VGS_STEP)}",
        f"wrdata pairs.dat {currents}",
        "echo kutsizer matching done",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_pairs(path, plan):
    """(vgs, currents of the a devices, of the b devices), each current array by row and sample"""
    header, data = read_wrdata(path)
    vgs = swept_vgs(path, data, plan["vdd"], VGS_STEP, MatchingError)
    sides = {side: np.column_stack([np.abs(pick(header, data, f"i(v{side}{n})", path)[0])
                                    for n in range(plan["samples"])]) for side in "ab"}
    return vgs, sides["a"], sides["b"]


def crossing(vgs, gm_id, target, where):
    """VGS above the gm/ID peak where gm/ID falls through target"""
    peak = int(np.argmax(gm_id))
    if gm_id[peak] < target:
        raise MatchingError(f"{where}: gm/ID peaks at {gm_id[peak]:.1f}, below {target:g}")
    below = np.nonzero(gm_id[peak:] < target)[0]
    if not below.size:
        raise MatchingError(f"{where}: gm/ID stays above {target:g} up to {vgs[-1]:g} V")
    k = peak + int(below[0])
    t = (gm_id[k - 1] - target) / (gm_id[k - 1] - gm_id[k])
    return float(vgs[k - 1] + t * (vgs[k] - vgs[k - 1]))


def gate_at_current(vgs, log_current, target, centre, where):
    """VGS at which one device's ln ID reaches target, read inside the window around centre"""
    inside = np.abs(vgs - centre) <= WINDOW
    axis, curve = vgs[inside], log_current[inside]
    if np.any(np.diff(curve) <= 0):
        raise MatchingError(f"{where}: the current does not rise steadily within {WINDOW:g} V of {centre:.3f} V")
    if not curve[0] < target < curve[-1]:
        raise MatchingError(f"{where}: the current leaves the window of {WINDOW:g} V around {centre:.3f} V")
    return float(np.interp(target, curve, axis))


def readings(vgs, current_a, current_b, densities, where="pairs"):
    """per-sample readings of the pairs from their gate sweeps, at each density of the mean curve

    At a density, gate_step is VGS of a minus VGS of b at the current of the mean curve there, and
    current_ratio is ln(ID of a / ID of b) at the VGS of the mean curve there.
    """
    log_a, log_b = np.log(np.maximum(current_a, 1e-300)), np.log(np.maximum(current_b, 1e-300))
    mean = np.mean(np.concatenate([log_a, log_b], axis=1), axis=1)
    gm_id = np.gradient(mean, vgs)
    samples = current_a.shape[1]
    found = {}
    for density in densities:
        bias = crossing(vgs, gm_id, density, where)
        level = float(np.interp(bias, vgs, mean))
        gate_step = np.empty(samples)
        current_ratio = np.empty(samples)
        for n in range(samples):
            gate_a = gate_at_current(vgs, log_a[:, n], level, bias, f"{where}: sample {n} device a")
            gate_b = gate_at_current(vgs, log_b[:, n], level, bias, f"{where}: sample {n} device b")
            gate_step[n] = gate_a - gate_b
            current_ratio[n] = np.interp(bias, vgs, log_a[:, n]) - np.interp(bias, vgs, log_b[:, n])
        found[density] = {"vgs": bias, "gm_id": float(np.interp(bias, vgs, gm_id)), "gate_step": gate_step,
                          "current_ratio": current_ratio}
    return found


def decompose(moderate, strong):
    """per-sample VT and beta differences from the gate step at one density and the current ratio at another

    With ID = beta f(VGS - VT), the gate step at density g1 is dVT - dbeta/g1, and the current ratio
    at density g2 is dbeta - g2 dVT.
    """
    g1, g2 = moderate["gm_id"], strong["gm_id"]
    if not g1 > g2 > 0:
        raise MatchingError(f"the densities {g1:g} and {g2:g} 1/V must fall in this order and stay above 0")
    vt_step = (g1 * moderate["gate_step"] + strong["current_ratio"]) / (g1 - g2)
    beta_step = strong["current_ratio"] + g2 * vt_step
    return vt_step, beta_step


def sigma(values):
    return float(np.std(values, ddof=1))


def measure(kit, kind, fingers, length, folder, samples=SAMPLES, densities=(MODERATE_GM_ID, STRONG_GM_ID)):
    """one ngspice run of the pairs of a size, and its readings at the given densities"""
    plan = make_plan(kit, kind, fingers, length, samples)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "pairs.dat").unlink(missing_ok=True)
    text = run_ngspice(make_deck(plan), folder, name="pairs", spiceinit=plan["spiceinit"])
    if "kutsizer matching done" not in text:
        raise SpiceError(f"ngspice stopped before the end of the matching run in {folder}")
    vgs, current_a, current_b = read_pairs(folder / "pairs.dat", plan)
    found = readings(vgs, current_a, current_b, densities, f"{kit.name} {size_label(kind, fingers, length)}")

    # identical devices differ by their draws alone
    for density, reading in found.items():
        if sigma(reading["gate_step"]) == 0:
            raise MatchingError(f"{folder}: every pair has the same gate step at gm/ID {density:g}, "
                                f"so no mismatch was drawn")
    return plan, found


def pelgrom(plan, found):
    """sigmas and Pelgrom figures of one fitted size"""
    moderate, strong = found[MODERATE_GM_ID], found[STRONG_GM_ID]
    vt_step, beta_step = decompose(moderate, strong)
    root_area = math.sqrt(plan["area"])
    return {
        "kind": plan["kind"], "fingers": plan["fingers"], "width": plan["width"], "length": plan["length"],
        "area": plan["area"], "samples": plan["samples"], "seed": plan["seed"],
        "moderate_vgs": moderate["vgs"], "strong_vgs": strong["vgs"],
        "moderate_gm_id": moderate["gm_id"], "strong_gm_id": strong["gm_id"],
        "sigma_gate_mv": sigma(moderate["gate_step"]) * 1e3,
        "mean_gate_mv": float(np.mean(moderate["gate_step"])) * 1e3,
        "sigma_current_pct": sigma(strong["current_ratio"]) * 1e2,
        "avt_mv_um": sigma(vt_step) * 1e3 * root_area,
        "abeta_pct_um": sigma(beta_step) * 1e2 * root_area,
        "vt_beta_correlation": float(np.corrcoef(vt_step, beta_step)[0, 1]),
    }


def fit(rows):
    """Pelgrom coefficients of one kind over its sizes, with their statistical standard errors

    Every size holds the same count of samples, so sigma^2 area and the covariance times area are
    averaged with equal weights. The relative error of a sample sigma is 1/sqrt(2 (N - 1)).
    """
    if not rows:
        raise MatchingError("no size to fit")
    counts = {row["samples"] for row in rows}
    if len(counts) != 1:
        raise MatchingError(f"the sizes hold different sample counts {sorted(counts)}")
    samples = counts.pop()
    relative = 1 / math.sqrt(2 * len(rows) * (samples - 1))
    result = {"sizes": len(rows), "samples": samples}
    for key in ("avt_mv_um", "abeta_pct_um"):
        value = math.sqrt(sum(row[key] ** 2 for row in rows) / len(rows))
        result[key] = value
        result[f"{key}_error"] = value * relative
        result[f"{key}_spread"] = max(row[key] for row in rows) - min(row[key] for row in rows)
    product = result["avt_mv_um"] * result["abeta_pct_um"]
    covariance = sum(row["vt_beta_correlation"] * row["avt_mv_um"] * row["abeta_pct_um"] for row in rows) / len(rows)
    result["vt_beta_correlation"] = covariance / product if product > 0 else 0.0
    return result


def check(kit, kind, coefficients, folder, samples=SAMPLES):
    """the sigmas of one more size at one more density against those that the coefficients give"""
    fingers, length = CHECK_SIZE
    plan, found = measure(kit, kind, fingers, length, folder, samples, (CHECK_OFFSET_GM_ID, CHECK_MIRROR_GM_ID))
    offset, mirror = found[CHECK_OFFSET_GM_ID], found[CHECK_MIRROR_GM_ID]
    vt = coefficients["avt_mv_um"] * 1e-3 / math.sqrt(plan["area"])
    beta = coefficients["abeta_pct_um"] * 1e-2 / math.sqrt(plan["area"])
    correlation = coefficients["vt_beta_correlation"]
    result = {"kind": kind, "fingers": plan["fingers"], "width": plan["width"], "length": plan["length"],
              "area": plan["area"], "samples": plan["samples"], "seed": plan["seed"], "tolerance": CHECK_TOLERANCE}
    for name, reading, measured, predicted in (
            ("offset", offset, sigma(offset["gate_step"]), spread(vt, beta / offset["gm_id"], correlation)),
            ("mirror", mirror, sigma(mirror["current_ratio"]), spread(mirror["gm_id"] * vt, beta, correlation))):
        result[name] = {"gm_id": reading["gm_id"], "vgs": reading["vgs"], "measured": measured,
                        "predicted": predicted, "ratio": measured / predicted}
    result["passed"] = all(abs(result[name]["ratio"] - 1) <= CHECK_TOLERANCE for name in ("offset", "mirror"))
    return result


def commit():
    """the checkout's commit, marked dirty where the package differs from it"""
    root = Path(__file__).resolve().parent
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                              text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", "."], cwd=root, capture_output=True,
                                 text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git checkout)"
    return head + (" (dirty)" if changed else "")


def run(kit, samples=SAMPLES):
    """fit the kit's Pelgrom coefficients at tt and check them on one more size of every kind"""
    folder = build_dir(kit, "matching")
    for name in OUTPUTS:
        (folder / name).unlink(missing_ok=True)
    started = time.monotonic()
    rows, results, checks = [], {}, []
    for kind in kit_kinds(kit):
        kind_rows = []
        for fingers, length in FIT_SIZES:
            clock = time.monotonic()
            plan, found = measure(kit, kind, fingers, length, folder / size_label(kind, fingers, length), samples)
            row = pelgrom(plan, found)
            row["seconds"] = time.monotonic() - clock
            print(f"matching: {kit.name} {kind} {row['width']:g} x {length:g} um: A_VT {row['avt_mv_um']:.3f} mV um, "
                  f"A_beta {row['abeta_pct_um']:.3f} % um ({row['seconds']:.0f} s)", flush=True)
            kind_rows.append(row)
        rows += kind_rows
        results[kind] = fit(kind_rows)

        fingers, length = CHECK_SIZE
        clock = time.monotonic()
        found = check(kit, kind, results[kind], folder / size_label(kind, fingers, length), samples)
        found["seconds"] = time.monotonic() - clock
        checks.append(found)

    report = {"kit": kit.name, "corner": CORNER, "commit": commit(), "command": f"kutsizer matching --kit {kit.name}",
              "samples": samples, "vgs_step": VGS_STEP, "seconds": time.monotonic() - started,
              "library": kit.library_lines(CORNER, mismatch=True), "coefficients": results, "sizes": rows,
              "checks": checks}
    (folder / "matching.json").write_text(json.dumps(report, indent=1) + "\n")
    (folder / "matching.md").write_text("\n".join(summary(report)) + "\n")
    print("\n".join(summary(report)))
    missed = [f"{found['kind']} {name} {found[name]['ratio']:.3f}" for found in checks for name in ("offset", "mirror")
              if abs(found[name]["ratio"] - 1) > CHECK_TOLERANCE]
    if missed:
        raise MatchingError(f"measured over predicted sigma off by more than {CHECK_TOLERANCE:.0%}: {', '.join(missed)}")
    return report


def summary(report):
    lines = [f"# Matching of {report['kit']} at {report['corner']}", "",
             f"Made by `{report['command']}` at commit {report['commit']}, {report['samples']} pairs a size, "
             f"in {report['seconds']:.0f} s.", "",
             "| kind | sizes x pairs | A_VT (mV um) | A_beta (% um) | correlation |", "|---|---|---|---|---|"]
    for kind, result in report["coefficients"].items():
        lines.append(f"| {kind} | {result['sizes']} x {result['samples']} | "
                     f"{result['avt_mv_um']:.3f} +- {result['avt_mv_um_error']:.3f} | "
                     f"{result['abeta_pct_um']:.3f} +- {result['abeta_pct_um_error']:.3f} | "
                     f"{result['vt_beta_correlation']:+.3f} |")
    lines += ["", "| kind | W x L (um) | seed | sigma dVGS (mV) at gm/ID | sigma dID/ID (%) at gm/ID | "
              "A_VT (mV um) | A_beta (% um) | correlation | time (s) |", "|---|---|---|---|---|---|---|---|---|"]
    for row in report["sizes"]:
        lines.append(f"| {row['kind']} | {row['width']:g} x {row['length']:g} | {row['seed']} | "
                     f"{row['sigma_gate_mv']:.3f} at {row['moderate_gm_id']:.2f} | "
                     f"{row['sigma_current_pct']:.3f} at {row['strong_gm_id']:.2f} | {row['avt_mv_um']:.3f} | "
                     f"{row['abeta_pct_um']:.3f} | {row['vt_beta_correlation']:+.3f} | {row['seconds']:.0f} |")
    lines += ["", f"Checks at a size and a density that the fit did not use, within {CHECK_TOLERANCE:.0%}:", "",
              "| kind | W x L (um) | seed | offset (mV) measured / predicted | mirror (%) measured / predicted | "
              "time (s) |", "|---|---|---|---|---|---|"]
    for found in report["checks"]:
        offset, mirror = found["offset"], found["mirror"]
        lines.append(f"| {found['kind']} | {found['width']:g} x {found['length']:g} | {found['seed']} | "
                     f"{offset['measured'] * 1e3:.3f} / {offset['predicted'] * 1e3:.3f} ({offset['ratio']:.3f}) "
                     f"at gm/ID {offset['gm_id']:.2f} | {mirror['measured'] * 1e2:.3f} / "
                     f"{mirror['predicted'] * 1e2:.3f} ({mirror['ratio']:.3f}) at gm/ID {mirror['gm_id']:.2f} | "
                     f"{found['seconds']:.0f} |")
    return lines
