"""Model bench: fit, noise floor and two-tone figures."""

import os
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "model"))
import amsweep  # noqa: E402
import noisefloor  # noqa: E402
import rfmeas  # noqa: E402
import thawstack_model  # noqa: E402
from runner import Runner, print_figures, serve, tau_bias  # noqa: E402

TONE_DBM = 0.0          # output power per tone of the two-tone rows (thawstack-pa specification)
SPACING_HZ = 1e6


def check_p1db(model, check):
    """Model against transistors at the check sweep's steps, each with the project's one P1dB definition."""
    transistors = rfmeas.p1db(check.pin_dbm, check.pout_dbm, check.pdc_w, min_backoff_db=20.0, max_step_db=1.0,
                              past_db=3.0)
    modelled = model.p1db(check.pin_dbm, min_backoff_db=20.0, max_step_db=1.0, past_db=3.0)
    print(f"# check: transistors OP1dB {transistors.op1db_dbm:.3f} dBm (IP1dB {transistors.ip1db_dbm:.3f}), "
          f"model OP1dB {modelled.op1db_dbm:.3f} dBm (IP1dB {modelled.ip1db_dbm:.3f})")
    return transistors, modelled


def write_check_csv(path, check, model):
    rows = ["pin_dbm,pout_dbm,model_pout_dbm"]
    rows += [f"{pin:.4f},{pout:.4f},{modelled:.4f}"
             for pin, pout, modelled in zip(check.pin_dbm, check.pout_dbm, model.am_am(check.pin_dbm))]
    path.write_text("\n".join(rows) + "\n")


def main():
    runner = Runner()
    hold = 7 * tau_bias()
    print(f"# model at vdd = {runner.vdd:g} V, corner {os.environ.get('SIGNOFF_CORNER', '?')}, "
          f"temp {runner.temp_c:g} C; cells pa_cs_lv, pa_cg_hv, pa_bias (extracted where drawn), "
          "pa_match_in, pa_match_out")

    # Find the output noise floor
    floor = noisefloor.output_floor(runner, runner.netlist.read_text())

    # Sweep and fit
    fitted = amsweep.run(runner, "fit_sweep", amsweep.FIT_DBM, hold, "bench/model.py")
    model = thawstack_model.fit(fitted.pin_dbm, fitted.pout_dbm, fitted.phase_deg,
                                noise_floor_dbm_hz=floor.noise_floor_dbm_hz)
    print(f"# fit: {model.summary()}")
    thawstack_model.write_fit_csv(model, runner.dir / "model_fit.csv")

    # Check P1dB at unseen levels
    check = amsweep.run(runner, "check_sweep", amsweep.check_levels(model.fit.p1db.ip1db_dbm), hold,
                        "bench/model.py")
    transistors, modelled = check_p1db(model, check)
    write_check_csv(runner.dir / "model_check.csv", check, model)
    check_error = np.max(np.abs(model.am_am(check.pin_dbm) - check.pout_dbm))

    # Compute two tones on the model
    tones = model.two_tone(TONE_DBM, SPACING_HZ)
    print(f"# two-tone: {tones.summary()}")
    thawstack_model.write_two_tone_csv(tones, runner.dir / "model_twotone.csv")
    fit_error = model.fit.am_am_error_near(tones.pin_peak_dbm)

    # Print the figures
    figures = {
        "im3_dbc": tones.im3_dbc,
        "im5_dbc": tones.im5_dbc,
        "oip3_dbm": tones.oip3_dbm,
        "pin_tone_dbm": tones.pin_tone_dbm,
        "p1db_error_db": abs(modelled.op1db_dbm - transistors.op1db_dbm),
        "op1db_transistors_dbm": transistors.op1db_dbm,
        "op1db_model_dbm": modelled.op1db_dbm,
        "check_error_db": check_error,
        "fit_error_db": fit_error,
        "noise_floor_dbm_hz": floor.noise_floor_dbm_hz,
        "noise_hand_dbm_hz": floor.hand_dbm_hz,
        "noise_hand_error_db": abs(floor.noise_floor_dbm_hz - floor.hand_dbm_hz),
        "dynamic_range_db": model.dynamic_range_db(modelled.op1db_dbm),
    }
    print_figures(figures)


if __name__ == "__main__":
    serve("model", main, (thawstack_model.ModelError,))
