"""Logic block synthesis known-answer tests"""
import pathlib
import sys
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import synth_blocks  # noqa: E402

CASES = tomllib.loads((ROOT / "tests" / "cases" / "synth_blocks.toml").read_text())


def test_cell_count_read():
    assert synth_blocks.cell_count(CASES["good"], "rx_lane") == 7


@pytest.mark.parametrize("name", ["other_module", "sum_short", "unmapped", "empty", "garbled"])
def test_bad_statistics_fail(name):
    with pytest.raises(synth_blocks.SynthError):
        synth_blocks.cell_count(CASES[name], "rx_lane")


@pytest.mark.parametrize("cells,fastest,slowest", [(5000, 3, 15), (20000, 8, 40), (12500, 5.5, 27.5),
                                                   (2000, 3, 15), (35000, 13, 65)])
def test_flow_minutes(cells, fastest, slowest):
    assert synth_blocks.flow_minutes(cells) == pytest.approx((fastest, slowest))


def test_one_library_per_group(tmp_path):
    for group in synth_blocks.LIBRARY_GROUPS:
        (tmp_path / f"asap7sc7p5t_{group}_RVT_TT_nldm_211120.lib.gz").write_bytes(b"")
    (tmp_path / "asap7sc7p5t_SIMPLE_RVT_SS_nldm_211120.lib.gz").write_bytes(b"")
    found = synth_blocks.libraries(tmp_path)
    assert [path.name.split("_")[1] for path in found] == synth_blocks.LIBRARY_GROUPS
    (tmp_path / "asap7sc7p5t_AO_RVT_TT_nldm_211120.lib.gz").unlink()
    with pytest.raises(synth_blocks.SynthError):
        synth_blocks.libraries(tmp_path)
    (tmp_path / "asap7sc7p5t_AO_RVT_TT_nldm_211120.lib.gz").write_bytes(b"")
    (tmp_path / "asap7sc7p5t_AO_RVT_TT_nldm_220122.lib").write_bytes(b"")
    with pytest.raises(synth_blocks.SynthError):
        synth_blocks.libraries(tmp_path)


def test_top_holds_only_blocks():
    assert synth_blocks.top_instances(CASES["top_good"]) == {"rx_lane": 16, "rx_common": 1}


@pytest.mark.parametrize("name", ["top_with_logic", "top_lane_missing", "good", "garbled"])
def test_top_with_other_cells_fails(name):
    with pytest.raises(synth_blocks.SynthError):
        synth_blocks.top_instances(CASES[name])
