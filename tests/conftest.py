"""Shared fixtures: a model whose parameters are derived from a real device run."""
import pytest

from nudrel.netlist import xschem
from nudrel.model import params
from nudrel.sim import runner
from nudrel.model.write_path import Model
from nudrel.core.tools import BUILD, REPO


@pytest.fixture(scope="session")
def derived_params(tmp_path_factory):
    """Characterise the devices at three corner/temp points and derive parameters from them."""
    tmp = tmp_path_factory.mktemp("params")
    pts = [(c, t, v) for c, t in (("tt", 27.0), ("ss", 70.0), ("ff", 0.0)) for v in runner.VCCS]
    runner.run_bench("device", REPO / "blocks/devices/tb_device.spice", pts, view="test",
                     quiet=True, name="test_device")
    net = xschem.netlist("slice", lvs=True, outdir=tmp / "netlist")
    return params.derive(device_csv=BUILD / "results" / "test_device.csv", netlist=net,
                         out=tmp / "params.json")


@pytest.fixture(scope="session")
def model(derived_params):
    return Model(params.load(derived_params))
