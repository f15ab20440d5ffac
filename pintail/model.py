"""Behavioural model of the pintail-front channel."""

import json
from pathlib import Path

ELECTRON = 1.602176634e-19
STORED_PARAMS = Path(__file__).with_name("data") / "model_tt.json"


def load_params(path=None):
    """Read a stored parameter set (JSON, as the model bench writes it)."""
    path = Path(path or STORED_PARAMS)
    if not path.is_file():
        raise ValueError(f"{path}: no parameter set")
    try:
        params = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not a parameter set ({error})") from None
    return params


def enc_e(params, cdet):
    """ENC in electrons at detector capacitance cdet (farads).

    ENC^2 = ENC_0^2 + (k_s * (C_det + C_x))^2

    The series term (white and 1/f noise of the input device, through the shaper's
    weighting) grows with the total input capacitance; ENC_0 holds the parallel and
    later-stage noise, which does not.
    """
    constant = params["enc_constant_e"]
    slope = params["enc_slope_e_per_f"]
    extra = params["enc_cx_f"]
    return (constant ** 2 + (slope * (cdet + extra)) ** 2) ** 0.5
