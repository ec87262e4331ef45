"""Terms of the sampled output noise from the spectra that benches/noise.spice wrote."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from analysis import noise  # noqa: E402

RPPD_FARAD = 0.5e-12


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15

    terms = noise.sampled_terms(folder)
    noise_gain, signal_gain = noise.read_gains(folder / "gains.txt")

    # The estimate leans on the kit's resistors making thermal noise, so a
    # model that leaves it out stops the run here.
    rppd = noise.spectrum_rms(folder / "rppd.txt") / noise.ktc_rms(RPPD_FARAD, kelvin)
    if not 0.8 < rppd < 1.25:
        raise noise.SpectrumError(f"rppd into 0.5 pF gives {rppd:.3f} of kT/C")

    for name in ("reset", "diode", "vcm", "hold", "sampled"):
        print(f"{name}_mv = {terms[name] * 1e3:.4f}")
    print(f"noise_gain = {noise_gain:.4f}")
    print(f"signal_gain = {signal_gain:.4f}")
    print(f"rppd_ktc = {rppd:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (noise.SpectrumError, KeyError, ValueError) as error:
        print(f"noise_post: {error}", file=sys.stderr)
        sys.exit(1)
