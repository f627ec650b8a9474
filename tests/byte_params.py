"""A byte of model parameters with known answers, shared by the model's tests."""

VDDQ = 0.7
TO_PAD = 375.0


def params():
    """A byte with a 4 ps a code delay line from 100 ps, no mismatch and 48 ohm ODT at pull-up code 20."""
    delays = [100.0 + 4.0 * code for code in range(128)]
    legs = [400.0 - 8.0 * code for code in range(32)]
    return {
        "corner": "test", "vdd": 0.7, "vddq": VDDQ, "temp": 25.0,
        "legs": {"pu_ohm": legs, "pd_ohm": legs, "step_temp": 75.0,
                 "pu_ohm_step": legs, "pd_ohm_step": legs},
        "slicer": {"noise_mv": 0.0, "aperture_ps": 5.0, "sample_ps": 0.0, "decision_ps": 20.0,
                   "offset_sigma_mv": 6.7, "offsets_mv": [[0.0, 0.0]] * 8},
        "vref": {"low_frac": 0.45, "step_frac": 0.5 / 63, "settle_ns": 10.0, "error_mv": 0.0},
        "strobe": {"rise_delay_ps": delays, "fall_delay_ps": delays, "duty_error_ps": 0.0,
                   "tree_skew_ps": 0.0, "dram_to_pad_ps": TO_PAD,
                   "static_window_ps": [420.0, 900.0],
                   "gate_open_ps": [300.0, 425.0, 550.0, 675.0],
                   "gate_close_ps": [300.0, 425.0, 550.0, 675.0]},
    }
