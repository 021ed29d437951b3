# ============================================================================
# test_noise_post.py   block shares of the output noise
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import noise_post  # noqa: E402
import rawfile  # noqa: E402


def plot(vectors):
    return rawfile.Plot("Noise Spectral Density Curves", {name: [value] for name, value in vectors.items()})


def test_generators_are_not_counted_twice():
    names = ["onoise_spectrum",
             "onoise_n.xdut.xota.xm1.nsg13_lv_pmos",
             "onoise_n.xdut.xota.xm1.nsg13_lv_pmos_flicker",
             "onoise_r.xdut.xcore.rfloat1",
             "onoise_r.xdut.xcore.rfloat10",
             "onoise_r.xdut.xcore.rfloat1_1overf"]
    assert noise_post.device_totals(names) == ["onoise_n.xdut.xota.xm1.nsg13_lv_pmos",
                                                "onoise_r.xdut.xcore.rfloat1",
                                                "onoise_r.xdut.xcore.rfloat10"]


def test_shares_by_block():
    # 3 and 4 add to 5 in power, so the shares are 36 % and 64 %
    split = noise_post.shares(plot({
        "onoise_spectrum": 5.0,
        "onoise_n.xdut.xota.xm1.nsg13_lv_pmos": 3.0,
        "onoise_n.xdut.xota.xm1.nsg13_lv_pmos_flicker": 3.0,
        "onoise_n.xdut.xmirror.xa01.xms.nsg13_lv_pmos": 4.0,
    }))
    assert split["ota"] == pytest.approx(36.0)
    assert split["mirror"] == pytest.approx(64.0)


def test_missing_power_fails():
    with pytest.raises(ValueError, match="device totals"):
        noise_post.shares(plot({"onoise_spectrum": 5.0, "onoise_n.xdut.xota.xm1.nsg13_lv_pmos": 3.0}))


def test_no_device_vector_fails():
    with pytest.raises(ValueError, match="no device"):
        noise_post.shares(plot({"onoise_spectrum": 5.0}))
