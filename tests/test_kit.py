"""Process kit names"""

import pytest

from surebridge.primitives import guard, mos

GENERATORS = [
    pytest.param(mos.mos, {"device": "nfet_01v8", "w": 0.42, "l": 0.15}, id="mos"),
    pytest.param(guard.guard, {"kind": "p", "inner_w": 1.0, "inner_h": 1.0}, id="guard"),
    pytest.param(mos.mos_ring, {"device": "pfet_01v8", "w": 0.42, "l": 0.15}, id="mos_ring"),
]


@pytest.mark.parametrize("generator, params", GENERATORS)
def test_unknown_kit_refused(generator, params):
    with pytest.raises(ValueError, match="nokit"):
        generator(**params, kit="nokit")


@pytest.mark.parametrize("generator, params", GENERATORS)
def test_sky130_accepted(generator, params):
    primitive = generator(**params, kit="sky130")
    assert primitive.name.startswith("sb_")
    assert not primitive.drawing.bbox().empty()
