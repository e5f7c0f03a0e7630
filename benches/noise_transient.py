import math
import os
import sys
from pathlib import Path

import numpy as np

from benches import noise
from benches.measure import MeasureError, column, crossings, load

SEED = 20251
SAMPLE = 1 / noise.SAMPLE_RATE
START = 1406.25e-9
QUIET_SAMPLES = 12
NOISY_SAMPLES = 24
STEP = 2 * noise.SLOT
# injected Vo-referred noise, ten times the estimate of the channel's own
TARGET_UV_RTHZ = 6.0


# injected waveform

def injection(seed, start, stop, step):
    """Times and values of a white PWL noise of unit rms, zero before start."""
    rng = np.random.default_rng(seed)
    times = np.arange(start, stop + step, step)
    values = rng.standard_normal(len(times))
    values[0] = 0.0
    return times, values


def window_means(times, values, windows):
    """Mean of the PWL over each window (start, stop)."""
    means = []
    for start, stop in windows:
        grid = np.linspace(start, stop, 401)
        means.append(np.trapezoid(np.interp(grid, times, values), grid) / (stop - start))
    return np.array(means)


def pwl_line(name, plus, minus, times, values):
    points = " ".join(f"{t:.6e} {v:.6e}" for t, v in zip(times, values))
    return f"{name} {plus} {minus} pwl({points})\n"


# reading the run

def phase3_windows(data, vdd):
    """Windows in which the Gm integrates with the plate on PM, with each sample's sign."""
    t = column(data, "time")
    rising = crossings(t, column(data, "v(gm_int)") * (column(data, "v(pl_pm)") > vdd / 2), vdd / 2, falling=False)
    falling = crossings(t, column(data, "v(gm_int)") * (column(data, "v(pl_pm)") > vdd / 2), vdd / 2, falling=True)
    falling = falling[falling > rising[0]]
    count = min(len(rising), len(falling))
    if count < 4:
        raise MeasureError("fewer than four phi3 windows")
    windows = list(zip(rising[:count], falling[:count]))
    odd = np.interp([start for start, _ in windows], t, column(data, "v(hold_b)")) > vdd / 2
    return windows, np.where(odd, -1.0, 1.0)


def readings(data, vddl):
    """Vo at the end of each phi3."""
    t = column(data, "time")
    ends = crossings(t, column(data, "v(valid)"), vddl / 2, falling=True)
    at = ends - 1e-9
    vo = (np.interp(at, t, column(data, "v(vop)")) - np.interp(at, t, column(data, "v(von)"))) / 2
    return ends, vo


def fit_loop(vo, error):
    """Fit Vo[k+1] - Vo[k] = a e[k] - L Vo[k] + c + d (-1)^k; return a/L, the gain of e to Vo in band, and L.

    A single sample carries the hold stage's common-mode offset with the sign
    of the chop, which d takes up.
    """
    if len(vo) != len(error) + 1 or len(error) < 6:
        raise MeasureError("too few samples to fit the loop")
    step = np.diff(vo)
    chop = (-1.0) ** np.arange(len(error))
    matrix = np.column_stack([error, -vo[:-1], np.ones(len(error)), chop])
    coefficients = np.linalg.lstsq(matrix, step, rcond=None)[0]
    a, loop_gain = coefficients[:2]
    residual = step - matrix @ coefficients
    if loop_gain <= 0:
        raise MeasureError("the fitted loop gain is not positive")
    return a / loop_gain, loop_gain, float(np.std(residual))


def pair_windows(windows, signs, ends):
    """The phi3 window that ends at each reading, matched by time."""
    chosen = []
    for end in ends:
        index = int(np.argmin([abs(stop - end) for _, stop in windows]))
        if abs(windows[index][1] - end) > 20e-9:
            raise MeasureError(f"no phi3 window ends near the reading at {end:.4g} s")
        chosen.append(index)
    return [windows[i] for i in chosen], signs[chosen]


# deck

def deck(folder, header, netlist, root, stop):
    stdcell = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    control = (root / "analog/laucap_control.sp").read_text().replace("$ROOT", str(root))
    (folder / "laucap_control.sp").write_text(control)
    return f"""noise_transient: gm, integrator, hold and bridge in their loop, white noise in series with PM
.include {header}
.include {netlist}
.include {stdcell}
.include laucap_control.sp
.include {root / "analog/gm.sp"}
.include injection.sp

vdda vdda 0 pwl(0 0 50n {{vdd}})
vddl vddl 0 pwl(0 0 50n {{vddl}})
vrefp refp_src 0 pwl(0 0 50n 2.4)
rrefp refp_src refp 50
vrefn refn_src 0 pwl(0 0 50n 0.6)
rrefn refn_src refn 50
vvcm vcm_src 0 pwl(0 0 50n 1.5)
rvcm vcm_src vcm 50
bclk clk_src 0 v=v(vddl)/2*(1+tanh(14*sin(2*pi*25.6e6*time)))
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 100n 0 101n {{vddl}})
rrst rst_src rst_n 50
ven en_src 0 pwl(0 0 {START + 2e-9:.6e} 0 {START + 3e-9:.6e} {{vddl}})
ren en_src en 50
vtest_en test_en 0 0
vtest_sign test_sign 0 0
vtest_run test_run 0 0

* bench sensor at dC/C = 0
c1 s1 pm 1p
c2 s2 pm 1p
csub pm 0 2p
cpad_s1 s1 0 0.3p
cpad_s2 s2 0 0.3p
cpad_pm pm 0 0.3p

* next stage
s_next_p vop next_p valid 0 sample_switch
s_next_n von next_n valid 0 sample_switch
c_next_p next_p 0 1p
c_next_n next_n 0 1p
.model sample_switch sw vt={{vddl/2}} vh=0.05 ron=500 roff=1e12

x_control vdda 0 vddl clk rst_n en test_en test_sign test_run test_done valid
+ az az_b pm_f pm_f_b st_f st_f_b st_even st_even_b st_odd st_odd_b pl_f pl_f_b pl_pm pl_pm_b gm_int gm_int_b gm_sign gm_sign_b int_cds int_cds_b int_run int_run_b int_rst int_rst_b samp_a samp_a_b hold_a hold_a_b samp_b samp_b_b hold_b hold_b_b bank_f bank_f_b bank_a_p bank_a_p_b bank_a_n bank_a_n_b bank_b_p bank_b_p_b bank_b_n bank_b_n_b test_mode test_mode_b enable enable_b laucap_control
x_bias vdda 0 enable enable_b ib_gm ib_int ib_hold bias
x_gm vdda 0 ib_gm enable enable_b vcm f pm_gm sum_p sum_n az az_b pl_f pl_f_b pl_pm pl_pm_b gm_int gm_int_b gm_sign gm_sign_b gm
x_int vdda 0 ib_int enable enable_b vcm sum_p sum_n int_p int_n int_cds int_cds_b int_run int_run_b int_rst int_rst_b integrator
x_hold vdda 0 ib_hold enable enable_b vcm int_p int_n vop von samp_a samp_a_b hold_a hold_a_b samp_b samp_b_b hold_b hold_b_b int_cds int_cds_b int_run int_run_b hold
x_bridge vdda 0 refp refn vop von f pm s1 s2 st_f st_f_b pm_f pm_f_b st_even st_even_b st_odd st_odd_b hold_a hold_a_b hold_b hold_b_b bridge

* wiring, as in the channel
x_wire_sum_p sum_p 0 cparasitic c=10f
x_wire_sum_n sum_n 0 cparasitic c=10f
x_wire_int_p int_p 0 cparasitic c=15f
x_wire_int_n int_n 0 cparasitic c=15f
x_wire_vop vop 0 cparasitic c=40f
x_wire_von von 0 cparasitic c=40f
x_wire_pm pm 0 cparasitic c=20f
x_wire_ib_gm ib_gm 0 cparasitic c=10f
x_wire_ib_int ib_int 0 cparasitic c=10f
x_wire_ib_hold ib_hold 0 cparasitic c=10f

.control
set num_threads=1
set xtrtol=7
set wr_vecnames
set wr_singlescale
save v(vop) v(von) v(valid) v(hold_b) v(gm_int) v(pl_pm)
tran 10n {stop:.6e} uic
if length(time) < 1000
  echo "error: transient did not run"
  quit 1
end
wrdata noise_transient.dat v(vop) v(von) v(valid) v(hold_b) v(gm_int) v(pl_pm)
.endc
.end
"""


def read_injection(path):
    words = path.read_text().split("pwl(")[1].rstrip().rstrip(")").split()
    pairs = np.array([float(word) for word in words]).reshape(-1, 2)
    return pairs[:, 0], pairs[:, 1]


def analyse(folder, vdd, vddl):
    """Compare the run in folder with the estimator's transfer to Vo."""
    log = (folder / "decks" / "phi3.log").read_text()
    values = noise.read_scalars(log, ["gm_vo", "c_pm"])
    weight = values["c_pm"] / (noise.C1 + noise.C2)
    estimated_gain = values["gm_vo"] * noise.window_length(noise.PHI3) / noise.CINT
    times, values = read_injection(folder / "injection.sp")

    data = load(folder / "noise_transient.dat")
    windows, signs = phase3_windows(data, vdd)
    ends, vo = readings(data, vddl)
    first = np.searchsorted(ends, START + (QUIET_SAMPLES - 1) * SAMPLE)
    ends, vo = ends[first:], vo[first:]
    chosen, chosen_signs = pair_windows(windows, signs, ends[:-1])
    error = weight * chosen_signs * window_means(times, values, chosen)
    gain, loop_gain, residual = fit_loop(vo, error)
    return {"injected_rms_mv": np.std(values) * 1e3, "samples": len(error), "estimated_transfer": weight,
            "transfer_ratio": gain, "loop_gain_fit": loop_gain, "loop_gain_estimate": estimated_gain,
            "residual_uv": residual * 1e6, "vo_rms_mv": np.std(vo) * 1e3}


def main():
    if sys.argv[1:2] == ["analyse"]:
        try:
            found = analyse(Path(sys.argv[2]), float(sys.argv[3]), float(sys.argv[4]))
        except (MeasureError, OSError, ValueError, IndexError) as error:
            print(f"error: noise_transient: {error}", file=sys.stderr)
            return 1
        return report(found)
    try:
        folder = Path(noise.environment("SIGNOFF_DIR"))
        header = noise.environment("SIGNOFF_HEADER")
        netlist = noise.environment("SIGNOFF_NETLIST")
        vdd = float(noise.environment("SIGNOFF_VDD"))
        vddl = float(noise.environment("SIGNOFF_VDDL"))
        root = Path.cwd()

        # the estimator's transfer from a PM series voltage in phi3 to Vo
        decks = folder / "decks"
        decks.mkdir(exist_ok=True)
        found = noise.simulate(decks, header, netlist)
        weight = found["c_pm_phi3"] / (noise.C1 + noise.C2)

        # PWL sized so that e has the target density
        stop = START + (QUIET_SAMPLES + NOISY_SAMPLES) * SAMPLE + 20e-9
        times, values = injection(SEED, START + QUIET_SAMPLES * SAMPLE, stop, STEP)
        window = noise.window_length(noise.PHI3)
        unit_rms = math.sqrt(np.mean(window_means(times, values, [(t, t + window) for t in times[1:-12:11]]) ** 2))
        target_rms = TARGET_UV_RTHZ * 1e-6 / math.sqrt(2 / noise.SAMPLE_RATE)
        amplitude = target_rms / (weight * unit_rms)
        values = values * amplitude
        (folder / "injection.sp").write_text(pwl_line("vinj", "pm_gm", "pm", times, values))

        noise.run_deck(folder, "noise_transient", deck(folder, header, netlist, root, stop))
        found = analyse(folder, vdd, vddl)
    except (MeasureError, OSError, ValueError) as error:
        print(f"error: noise_transient: {error}", file=sys.stderr)
        return 1
    return report(found)


def report(found):
    print("noise_transient: seeded PWL noise in series with PM against the estimator's transfer to Vo")
    for name, value in found.items():
        print(f"{name} = {value:.4g}")
    return 0 if abs(abs(found["transfer_ratio"]) - 1) <= 0.2 else 1


if __name__ == "__main__":
    sys.exit(main())
