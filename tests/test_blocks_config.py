import tomllib

import pytest

from txlane import blocks

CORNERS = """kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "block benches"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 25
params = {vcc = 2.5}

[[corner]]
name = "fast_hot_low"
process = "ff"
vdd = 1.14
temp = 100
res = "bcs"
params = {vcc = 2.375}

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.14
temp = 0
res = "wcs"
params = {vcc = 2.375}
"""

LANE = """include = "signoff/lane.limits.toml"

[library]
cells = ["out_stage", "zcode_dac"]
schematic = "build/netlists/{cell}.spice"

[[bench]]
name = "lane"
command = "python3 -m txlane.lane"
cell = ["out_stage"]
minutes = 60

[[bench]]
name = "adapt"
command = "python3 -m txlane.adapt"
cell = ["out_stage", "zcode_dac"]
minutes = 30

[[spec]]
name = "wave_return_loss"
figure = "adapt.return_loss_wave_db"
min = 8

[[cell]]
name = "out_stage"
layout = "build/layout/out_stage.gds"
"""


def test_adapt_configuration_keeps_the_crossings_in_order_and_the_adapt_bench_alone():
    text = blocks.adapt_configuration(CORNERS, LANE, crossings=("slow_cold", "fast_hot_low"))
    config = tomllib.loads(text)
    assert [corner["name"] for corner in config["corner"]] == ["slow_cold", "fast_hot_low"]
    assert config["corner"][1] == {"name": "fast_hot_low", "process": "ff", "vdd": 1.14, "temp": 100,
                                   "res": "bcs", "params": {"vcc": 2.375}}
    assert config["bench"] == [{"name": "adapt", "command": "python3 -m txlane.adapt",
                                "cell": ["out_stage", "zcode_dac"], "minutes": 30}]
    assert config["library"]["cells"] == ["out_stage", "zcode_dac"]
    assert config["kind"] == "models" and config["models"]["no_liberty"]
    assert "include" not in config and "spec" not in config
    assert config["cell"] == [{"name": "out_stage", "layout": "build/layout/out_stage.gds"}]


def test_adapt_configuration_of_the_tree_has_the_five_crossings():
    config = tomllib.loads(blocks.adapt_configuration())
    assert tuple(corner["name"] for corner in config["corner"]) == blocks.CROSSINGS
    assert [bench["name"] for bench in config["bench"]] == ["adapt"]


def test_adapt_configuration_fails_without_a_crossing():
    with pytest.raises(ValueError, match="slow_fast_passives"):
        blocks.adapt_configuration(CORNERS, LANE, crossings=("slow_cold", "slow_fast_passives"))


def test_adapt_configuration_fails_without_the_adapt_bench():
    with pytest.raises(ValueError, match="0 adapt benches"):
        blocks.adapt_configuration(CORNERS, LANE.replace('name = "adapt"', 'name = "adapted"'), crossings=("slow_cold",))


def test_adapt_configuration_fails_on_garbled_toml():
    with pytest.raises(tomllib.TOMLDecodeError):
        blocks.adapt_configuration(CORNERS, LANE.replace("[library]", "[library"), crossings=("slow_cold",))


def test_margin_configuration_takes_the_lane_corners_and_the_adapt_bench_cells():
    text = blocks.margin_configuration(CORNERS, LANE, corners=("typ", "slow_cold"))
    config = tomllib.loads(text)
    assert [corner["name"] for corner in config["corner"]] == ["typ", "slow_cold"]
    assert config["bench"] == [{"name": "margin", "command": "python3 -m txlane.model.margin",
                                "cell": ["out_stage", "zcode_dac"], "minutes": blocks.MARGIN_MINUTES}]
    assert config["library"]["cells"] == ["out_stage", "zcode_dac"]
    assert config["cell"] == [{"name": "out_stage", "layout": "build/layout/out_stage.gds"}]
    assert "include" not in config and "spec" not in config


def test_margin_configuration_of_the_tree_has_typ_slow_and_fast():
    config = tomllib.loads(blocks.margin_configuration())
    assert [corner["name"] for corner in config["corner"]] == ["typ", "slow", "fast"]
    assert config["corner"][1]["temp"] == 100 and config["corner"][2]["process"] == "ff"
    assert [bench["name"] for bench in config["bench"]] == ["margin"]


def test_margin_configuration_fails_without_a_corner_or_the_adapt_bench():
    with pytest.raises(ValueError, match="slow"):
        blocks.margin_configuration(CORNERS, LANE, corners=("typ", "slow"))
    with pytest.raises(ValueError, match="0 adapt benches"):
        blocks.margin_configuration(CORNERS, LANE.replace('name = "adapt"', 'name = "adapted"'), corners=("typ",))
