"""phosc behavioural model: the chain's equations with parameters from block simulations.

    from model import Chain, parameters
    chain = Chain(parameters.load("model_parameters.json"))
    f = chain.frequency_hz(chain.gate_voltage_v(7), offset_code=64, gain_code=42)

The model bench (benches/model_bench.py) writes the parameter file; `make model` runs the
records (python3 -m model records).
"""

from model import figures, fit, parameters
from model.chain import Chain, ModelRangeError, nernst_v_per_ph
from model.parameters import ParameterError, Parameters

__all__ = ["Chain", "ModelRangeError", "ParameterError", "Parameters", "figures", "fit",
           "nernst_v_per_ph", "parameters"]
