"""The synthetic model parameter set (tests/cases/model_params_synthetic.json) with the
victim's read edges replaced by a given step response and no crosstalk, for tests whose
eye has a closed form."""
from __future__ import annotations

import copy

import numpy as np


def with_channel(params: dict, rise_of_t) -> dict:
    """A copy of `params` whose victim edges rise as rise_of_t(t) (0 -> 1) and fall as its
    mirror image, with both neighbours' crosstalk zero."""
    p = copy.deepcopy(params)
    r = p["read"]
    t = np.arange(len(r["rise_v"])) * r["dt_s"]
    x = rise_of_t(t)
    swing = r["v_high"] - r["v_low"]
    r["rise_v"] = (r["v_low"] + swing * x).tolist()
    r["fall_v"] = (r["v_high"] - swing * x).tolist()
    for k in ("a_rise_v", "a_fall_v", "b_rise_v", "b_fall_v"):
        p["fext"][k] = [0.0] * t.size
    return p
