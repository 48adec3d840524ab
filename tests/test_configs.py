import tomllib

import pytest

from bauxite import configs, ngspice

MAIN = '''include = "signoff/biquad.limits.toml"

[library]
cells = ["ota", "bias"]
schematic = "ip/{cell}.sp"

[spice]
options = "reltol=1e-4"
# a comment inside the table
init = ["optran 1 1 1 0 10u 0"]

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[fault]]
name = "c2_half"
patch = "tests/faults/c2_half.patch"
fails = "spec:fc_typical"

# our own row
[[spec]]
name = "own"
figure = "op.sat_margin_mv"
min = 0
'''


def test_derived_drops_faults_and_moves_the_schematic():
    text = configs.derived(MAIN, schematic="build/x/{cell}.sp", extra='[[corner]]\nname = "hot"\nprocess = "ff"')
    parsed = tomllib.loads(text)
    assert "fault" not in parsed
    assert parsed["library"]["schematic"] == "build/x/{cell}.sp"
    assert parsed["spice"]["init"] == ["optran 1 1 1 0 10u 0"]
    assert [row["name"] for row in parsed["spec"]] == ["own"]
    assert parsed["corner"] == [{"name": "hot", "process": "ff"}]
    assert parsed["include"] == "signoff/biquad.limits.toml"
    assert "# our own row" in text and "# a comment inside the table" in text


def test_derived_of_the_main_configuration_keeps_every_bench():
    main = tomllib.loads(configs.MAIN.read_text())
    parsed = tomllib.loads(configs.derived())
    assert parsed["bench"] == main["bench"]
    assert "fault" not in parsed


def test_derived_leaves_out_rows_at_more_points_unless_asked():
    crossing = '\n[[spec]]\nname = "crossings"\nfigure = "ac.fc_tracking_err_pct"\nmax = 3\nat = {vdd = [3.0, 3.6]}\n'
    text = MAIN + crossing
    assert [row["name"] for row in tomllib.loads(configs.derived(text))["spec"]] == ["own"]
    kept = tomllib.loads(configs.derived(text, at_rows=True))["spec"]
    assert [row["name"] for row in kept] == ["own", "crossings"]
    assert kept[1]["at"] == {"vdd": [3.0, 3.6]}

def test_derived_without_a_schematic_key_fails():
    with pytest.raises(configs.ConfigError, match="no schematic"):
        configs.derived(MAIN.replace('schematic = "ip/{cell}.sp"\n', ""), schematic="x/{cell}.sp")


def test_derived_with_broken_extra_fails():
    with pytest.raises(tomllib.TOMLDecodeError):
        configs.derived(MAIN, extra="[[corner]\nname = 1")


def test_ota_files_are_those_of_the_main_configuration():
    cells = {cell["name"]: cell for cell in tomllib.loads(configs.MAIN.read_text())["cell"]}
    assert [path.split("/")[-1] for path in cells["ota"]["schematic"]] == list(configs.OTA_FILES)


def test_ota_cell_names_copies_in_a_folder():
    text = configs.derived(schematic="build/x/{cell}.sp", drop=("fault", "cell"), extra=configs.ota_cell(configs.ROOT / "build" / "x"))
    assert tomllib.loads(text)["cell"] == [{"name": "ota", "schematic": ["build/x/ota.sp", "build/x/ota_core.sp"]}]
    with pytest.raises(ValueError):
        configs.ota_cell("/nowhere/x")


def write_sample(folder, text, log="run.log"):
    folder.mkdir(parents=True)
    (folder / log).write_text(text)


def test_sample_figures_in_order(tmp_path):
    for sample, value in ((1, 3.5), (2, -1.25), (3, 0.5)):
        write_sample(tmp_path / "spec" / "offset" / f"tt_sample_{sample}", f"Circuit: x\nvos_mv = {value}\n")
    samples = configs.sample_figures(tmp_path, "offset", "tt", 3)
    assert configs.column(samples, "vos_mv") == [3.5, -1.25, 0.5]


def test_sample_figures_read_post_and_run_logs(tmp_path):
    folder = tmp_path / "spec" / "ac" / "tt_sample_1"
    write_sample(folder, "vout_offset_mv = 2\n")
    (folder / "post.log").write_text("fc_top_khz = 199.5\n")
    assert configs.sample_figures(tmp_path, "ac", "tt", 1) == [{"vout_offset_mv": 2.0, "fc_top_khz": 199.5}]


def test_sample_figures_missing_extra_or_garbled_fail(tmp_path):
    write_sample(tmp_path / "spec" / "offset" / "tt_sample_1", "vos_mv = 1\n")
    write_sample(tmp_path / "spec" / "offset" / "tt_sample_3", "vos_mv = 1\n")
    with pytest.raises(configs.ConfigError, match="sample 2 of 3 is missing"):
        configs.sample_figures(tmp_path, "offset", "tt", 3)
    write_sample(tmp_path / "spec" / "offset" / "tt_sample_2", "vos_mv = nan\n")
    with pytest.raises(configs.ConfigError, match="more samples"):
        configs.sample_figures(tmp_path, "offset", "tt", 2)
    with pytest.raises(ngspice.SimulationError, match="not finite"):
        configs.sample_figures(tmp_path, "offset", "tt", 3)


def test_column_missing_figure_fails():
    with pytest.raises(configs.ConfigError, match="sample 2 printed no vos_mv"):
        configs.column([{"vos_mv": 1.0}, {"other": 2.0}], "vos_mv")


def test_run_figures_without_a_log_fails(tmp_path):
    with pytest.raises(configs.ConfigError, match="no log"):
        configs.run_figures(tmp_path)


def test_statistics_known_answer():
    mean, sigma = configs.statistics([1.0, 2.0, 3.0, 6.0])
    assert mean == pytest.approx(3.0)
    assert sigma == pytest.approx((14 / 3) ** 0.5)
    with pytest.raises(configs.ConfigError):
        configs.statistics([1.0])
