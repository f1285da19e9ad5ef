import shutil

import pytest

from cenrad import datasheet

ROOT = datasheet.pathlib.Path(__file__).resolve().parent.parent
DOC = f"""# Part

{datasheet.BEGIN.format(part="characteristics")}
old table
{datasheet.END.format(part="characteristics")}

## Open rows

{datasheet.BEGIN.format(part="open rows")}
{datasheet.END.format(part="open rows")}
"""


def make_run(folder, cases, values="datasheet_values.csv", extracted=True):
    (folder / "spec").mkdir(parents=True)
    shutil.copy(cases / values, folder / "spec" / "values.csv")
    shutil.copy(cases / "datasheet_table.md", folder / "spec" / "table.md")
    shutil.copy(cases / "datasheet_report.json", folder / "report.json")
    if extracted:
        (folder / "netlists").mkdir()
        (folder / "netlists" / "cenrad_core.spice").write_text("* extracted\n")
    return folder


def table(cases, folder, pending=None):
    pending = datasheet.read_pending(pending or cases / "datasheet_pending")
    run = datasheet.read_run(cases / "datasheet_config.toml", folder, root=ROOT, commit="abc1234", date="2026-12-22")
    return datasheet.characteristics_block([run], pending)


def row(lines, title):
    found = [line for line in lines if line.startswith(f"| {title} |")]
    assert len(found) == 1, lines
    return [cell.strip() for cell in found[0].strip("|").split("|")]


def test_known_rows(cases, tmp_path):
    lines = table(cases, make_run(tmp_path / "run", cases))
    inl = row(lines, datasheet.TITLES["inl"])
    assert inl[1:8] == ["tt, 3 samples (typ: median)", "0.1", "0.2", "0.3", "LSB", "at most 1",
                        "schematic, cenrad_core extracted (C)"]
    assert inl[8:] == ["datasheet_config", "met"]
    settling = row(lines, datasheet.TITLES["settling"])
    assert settling[2:5] == ["0.9", "1.2", "1.4"]
    assert row(lines, datasheet.TITLES["power"])[1:5] == ["tt only", "2.04", "2.04", "2.04"]
    assert row(lines, datasheet.TITLES["startup_vg"])[2:5] == ["-26", "-4", "8"]
    assert any("on abc1234, 2026-12-22 (verdict OPEN)" in line for line in lines)


def test_own_rows_follow_the_specification(cases, tmp_path):
    lines = table(cases, make_run(tmp_path / "run", cases))
    own = lines.index("The project's own design checks, from the same runs:")
    assert lines.index(row_line(lines, datasheet.TITLES["inl"])) < own
    assert lines.index(row_line(lines, datasheet.TITLES["startup_vg"])) > own


def row_line(lines, title):
    return next(line for line in lines if line.startswith(f"| {title} |"))


def test_order_of_values_does_not_matter(cases, tmp_path):
    forward = table(cases, make_run(tmp_path / "forward", cases))
    text = (cases / "datasheet_values.csv").read_text().splitlines()
    (tmp_path / "reversed.csv").write_text("\n".join(text[:1] + text[:0:-1]) + "\n")
    backward = table(cases, make_run(tmp_path / "backward", cases, values=tmp_path / "reversed.csv"))
    assert forward == backward


def test_schematic_alone(cases, tmp_path):
    lines = table(cases, make_run(tmp_path / "run", cases, extracted=False))
    assert row(lines, datasheet.TITLES["settling"])[7] == "schematic"


def test_missing_figure_takes_the_pending_reason(cases, tmp_path):
    lines = table(cases, make_run(tmp_path / "run", cases))
    sfdr = row(lines, datasheet.TITLES["sfdr"])
    assert sfdr[2:5] == ["not measured"] * 3
    assert sfdr[7] == "model"
    assert sfdr[9] == "not measured: the error model is not built yet"
    # the stretch row gates nothing, so it has no pending row of its own
    assert row(lines, datasheet.TITLES["sfdr_stretch"])[9] == "not measured: the error model is not built yet"


def test_missing_figure_with_no_pending_row_fails(cases, tmp_path):
    (tmp_path / "pending").write_text("error_model  the model is not built yet\n")
    with pytest.raises(datasheet.DatasheetError, match="no pending row datasheet_config:spec:sfdr"):
        table(cases, make_run(tmp_path / "run", cases), pending=tmp_path / "pending")


def test_garbled_values_fail(cases, tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="values.csv:3: '0.1x' is not a number"):
        table(cases, make_run(tmp_path / "run", cases, values="datasheet_garbled.csv"))


def test_short_line_and_missing_files_fail(cases, tmp_path):
    folder = make_run(tmp_path / "run", cases)
    with open(folder / "spec" / "values.csv", "a") as handle:
        handle.write("power,fast_hot,2.1\n")
    with pytest.raises(datasheet.DatasheetError, match="3 fields, not 5"):
        table(cases, folder)
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(datasheet.DatasheetError, match="values.csv"):
        table(cases, folder)
    (folder / "report.json").unlink()
    with pytest.raises(datasheet.DatasheetError, match="report.json"):
        table(cases, folder)


def test_wrong_sample_count_and_missing_typical_fail(cases, tmp_path):
    text = (cases / "datasheet_values.csv").read_text().splitlines()
    (tmp_path / "short.csv").write_text("\n".join(line for line in text if "sample 3" not in line) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="2 values, not 3 samples"):
        table(cases, make_run(tmp_path / "short", cases, values=tmp_path / "short.csv"))
    (tmp_path / "no_tt.csv").write_text("\n".join(line for line in text if not line.startswith("settling,tt")) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="settling: no value at tt"):
        table(cases, make_run(tmp_path / "no_tt", cases, values=tmp_path / "no_tt.csv"))


def test_document_is_rewritten_between_its_markers(cases, tmp_path):
    make_run(tmp_path / "run", cases)
    doc = tmp_path / "datasheet.md"
    doc.write_text(DOC)
    arguments = ["--run", str(cases / "datasheet_config.toml"), str(tmp_path / "run"),
                 "--pending", str(cases / "datasheet_pending"), "--doc", str(doc),
                 "--commit", "abc1234", "--date", "2026-12-22"]
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        assert datasheet.main(arguments) == 0
    text = doc.read_text()
    assert "old table" not in text
    assert text.startswith("# Part\n") and "## Open rows" in text
    assert "| datasheet_config:spec:sfdr | the error model is not built yet |" in text
    doc.write_text("# Part\n")
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        assert datasheet.main(arguments) == 1


def worst_case(tmp_path, lines):
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("\n".join(["row,where,value,unit,netlist"] + lines) + "\n")
    for sample in (1, 2, 3):
        (folder / "spec" / "inl" / f"tt_sample_{sample}").mkdir(parents=True)
    return folder


@pytest.mark.parametrize("order", [1, -1])
def test_worst_sample_folder(tmp_path, order):
    from cenrad import plots

    lines = ["inl,tt sample 1,0.1,LSB,schematic", "inl,tt sample 2,0.3,LSB,schematic",
             "inl,tt sample 3,0.2,LSB,schematic"][::order]
    folder = worst_case(tmp_path, lines)
    assert plots.worst_run(folder, "inl", "inl") == (folder / "spec" / "inl" / "tt_sample_2", "tt sample 2")
    assert plots.worst_run(folder, "inl", "inl", largest=False)[1] == "tt sample 1"
    with pytest.raises(ValueError, match="no value of row sfdr"):
        plots.worst_run(folder, "model", "sfdr")


def test_worst_sample_without_its_folder_fails(tmp_path):
    from cenrad import plots

    folder = worst_case(tmp_path, ["inl,tt sample 4,0.5,LSB,schematic"])
    with pytest.raises(ValueError, match="no run folder"):
        plots.worst_run(folder, "inl", "inl")


def test_model_spectrum_without_block_results_fails(tmp_path):
    from cenrad import plots

    with pytest.raises(ValueError, match="blocks.txt: no block results"):
        plots.plot_model(tmp_path / "model.png", tmp_path, "tt")


def test_plots_of_an_empty_folder_fail(tmp_path):
    from cenrad import plots

    (tmp_path / "run").mkdir()
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        assert plots.main(["all", str(tmp_path / "out"), str(tmp_path / "run")]) == 1
    assert not list((tmp_path / "out").glob("*.png"))


def make_new_run(folder, cases, values="datasheet_new_values.csv"):
    (folder / "spec").mkdir(parents=True)
    shutil.copy(cases / values, folder / "spec" / "values.csv")
    shutil.copy(cases / "datasheet_new_table.md", folder / "spec" / "table.md")
    shutil.copy(cases / "datasheet_new_report.json", folder / "report.json")
    (folder / "netlists").mkdir()
    (folder / "netlists" / "cenrad_core.spice").write_text("* extracted\n")
    return folder


def new_table(cases, folder):
    pending = datasheet.read_pending(cases / "datasheet_new_pending")
    run = datasheet.read_run(cases / "datasheet_new_config.toml", folder, root=ROOT, commit="abc1234",
                             date="2026-12-23")
    return datasheet.characteristics_block([run], pending)


def test_rows_it_has_no_title_for(cases, tmp_path):
    lines = new_table(cases, make_new_run(tmp_path / "run", cases))
    codes = row(lines, "SFDR of the logic's own codes, worst word")
    assert codes[1:10] == ["tt only", "78.9", "78.9", "78.9", "dB", "at least 78", "RTL (Icarus)",
                           "datasheet_new_config", "met"]
    for about in ("slew violations of the routed logic", "capacitance violations of the routed logic"):
        assert row(lines, about)[2:5] + row(lines, about)[7:8] == ["0", "0", "0", "routed logic (OpenROAD)"]
    total = row(lines, "SFDR of the model, worst sample")
    assert total[1:8] == ["tt, 3 samples (typ: median)", "75.2", "76.1", "77", "dB", "at least 72", "model"]
    corners = row(lines, "SFDR of the model, nominal at every corner")
    assert corners[1:5] == ["tt, slow_cold, fast_hot (typ: tt)", "74.8", "76.5", "77.2"]
    printed = row(lines, "SFDR of the period-averaged error, printed")
    assert printed[1:7] == ["tt only", "61.2", "61.2", "61.2", "dB", "printed"]
    assert printed[9] == "printed (stretch)"


def test_agreement_source_comes_from_its_run(cases, tmp_path):
    lines = new_table(cases, make_new_run(tmp_path / "run", cases))
    line = row(lines, "model against transistors, line-referred, worst sample")
    assert line[1:5] == ["tt, 3 samples (typ: median)", "0.012", "0.02", "0.031"]
    assert line[7] == "model against schematic, cenrad_core extracted (C)"

    text = (cases / "datasheet_new_values.csv").read_text()
    layout = text.replace("sample 1,0.012,LSB,schematic", "sample 1,0.012,LSB,layout")
    layout = layout.replace("sample 2,0.031,LSB,schematic", "sample 2,0.031,LSB,layout")
    layout = layout.replace("sample 3,0.02,LSB,schematic", "sample 3,0.02,LSB,layout")
    (tmp_path / "layout.csv").write_text(layout)
    lines = new_table(cases, make_new_run(tmp_path / "layout", cases, values=tmp_path / "layout.csv"))
    assert row(lines, "model against transistors, line-referred, worst sample")[7] == \
        "model against cenrad_core extracted (C)"


def test_command_bench_it_does_not_know_names_itself(cases, tmp_path):
    lines = new_table(cases, make_new_run(tmp_path / "run", cases))
    glitch = row(lines, "rms of the period-averaged error")
    assert glitch[2:5] == ["0.41", "0.69", "0.9"]
    assert glitch[7] == "glitch bench, schematic, cenrad_core extracted (C)"
    assert glitch[9] == "fail"


@pytest.mark.parametrize("name", ["codes_sfdr", "agree_samples", "sine_period", "model_sfdr_corners"])
def test_new_row_with_no_figure_fails(cases, tmp_path, name):
    text = (cases / "datasheet_new_values.csv").read_text().splitlines()
    (tmp_path / "values.csv").write_text("\n".join(line for line in text if not line.startswith(f"{name},")) + "\n")
    with pytest.raises(datasheet.DatasheetError, match=f"no pending row datasheet_new_config:spec:{name}"):
        new_table(cases, make_new_run(tmp_path / "run", cases, values=tmp_path / "values.csv"))


def test_corner_missing_from_a_nominal_row_fails(cases, tmp_path):
    text = (cases / "datasheet_new_values.csv").read_text().splitlines()
    (tmp_path / "values.csv").write_text("\n".join(line for line in text if not line.startswith("model_sfdr_corners,tt,")) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="model_sfdr_corners: no value at tt"):
        new_table(cases, make_new_run(tmp_path / "run", cases, values=tmp_path / "values.csv"))


@pytest.mark.parametrize("corner", ["slow_cold", "fast_hot"])
def test_extreme_corner_missing_from_a_nominal_row_fails(cases, tmp_path, corner):
    text = (cases / "datasheet_new_values.csv").read_text().splitlines()
    (tmp_path / "values.csv").write_text(
        "\n".join(line for line in text if not line.startswith(f"model_sfdr_corners,{corner},")) + "\n")
    with pytest.raises(datasheet.DatasheetError, match=f"model_sfdr_corners: no value at {corner}"):
        new_table(cases, make_new_run(tmp_path / "run", cases, values=tmp_path / "values.csv"))
