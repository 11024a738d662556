import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import noise, waveform  # noqa: E402

# pd restarts about 10 mV below ground, so it swings 0.26 V to VTH 0.25 V.
SWING = 0.26

# The crossing is decided within about 0.4 us (the pixel bench's delay at tt), so the
# comparator's noise is taken up to 1.25 MHz, and down to the inverse of the ramp time.
DECISION_BAND = 1.25e6


def main():
    pd_1n = waveform.load_run_sweep("noise_pd.dat")
    pd_10p = waveform.load_run_sweep("noise_pd_10p.dat")
    reset = waveform.load_run_sweep("noise_reset.dat")
    comparator = waveform.load_run_sweep("noise_comparator.dat")
    ramp = waveform.load_run("noise_ramp.dat")

    charging = noise.ramp_capacitance(ramp["time"], ramp["v(pd_ramp)"], 1e-9, 0.05, 0.15)
    crossing = noise.ramp_capacitance(ramp["time"], ramp["v(pd_ramp)"], 1e-9, 0.23, 0.27)
    reset_rms = noise.band_rms(reset["frequency"], reset["onoise_spectrum"], 1.0, 1e11)
    print(f"cpd_crossing_ff = {crossing * 1e15:.2f}")
    print(f"cpd_ramp_ff = {charging * 1e15:.2f}")
    print(f"reset_uv = {reset_rms * 1e6:.0f}")

    for name, current, run in (("1n", 1e-9, pd_1n), ("10p", 10e-12, pd_10p)):
        density = noise.flat_density(run["frequency"], run["inoise_spectrum"], 1e3, 1e6)
        comparator_rms = noise.band_rms(comparator["frequency"], comparator["inoise_spectrum"],
                                        current / (charging * SWING), DECISION_BAND)
        voltage_rms = (reset_rms ** 2 + comparator_rms ** 2) ** 0.5
        ramp, jitter = noise.period_jitter(current, charging, crossing, SWING, density, voltage_rms)
        _, shot = noise.period_jitter(current, charging, crossing, SWING, density, 0.0)
        print(f"current_noise_{name}_fa = {density * 1e15:.2f}")
        print(f"comparator_{name}_uv = {comparator_rms * 1e6:.0f}")
        print(f"jitter_shot_{name}_pct = {100 * shot / ramp:.3f}")
        print(f"jitter_{name}_pct = {100 * jitter / ramp:.3f}")
        print(f"jitter_{name}_ns = {jitter * 1e9:.4g}")


if __name__ == "__main__":
    main()
