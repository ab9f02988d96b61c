import pytest

from lithe_sigma.kit import models as models_mod
from lithe_sigma.kit import sky130

TT = sky130.corner("tt_025C_1v80")
# nand3_1's devices, with lengths from below the floors up to the finite-difference steps
REQUEST = {"nfet_01v8": [(0.65, 0.12, 0.17)], "pfet_01v8_hvt": [(1.0, 0.12, 0.17)]}


@pytest.fixture(scope="module")
def models(tmp_path_factory):
    """The `.include` line of the trimmed model library, written into a cache folder of this module."""
    folder = tmp_path_factory.mktemp("cache")
    with pytest.MonkeyPatch.context() as mp:
        mp.setenv("LITHE_CACHE", str(folder))
        return models_mod.include_line(models_mod.model_library(TT, REQUEST))
