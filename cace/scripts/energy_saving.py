"""CACE post-processing of tb_energy_cace.sch, one run at a time: the energy saved by half drive.

energy_saving = 1 - E_half / E_full at the run's supply, as a fraction (CACE reads the spec row's
'%' unit as a 1e-2 prefix, so the limit 15 % is 0.15).  nudrel/derived.py computes the same
figure from the runner's e_slice_full / e_slice_half in percent.
"""


def postprocess(results, conditions):
    full, half = results["e_slice_full"], results["e_slice_half"]
    return {"energy_saving": [1.0 - h / f for f, h in zip(full, half)]}
