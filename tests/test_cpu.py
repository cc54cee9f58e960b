from measure.cpu import analysis_seconds, main, runs, table


def write_log(folder, text):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_sums_each_bench_and_keeps_runs_without_a_figure(tmp_path):
    config = tmp_path / "kawa_sar"
    write_log(config / "spec" / "trim" / "typ", "Total analysis time (seconds) = 20.5\n")
    write_log(config / "spec" / "trim" / "typ_sample_1", "Total analysis time (seconds) = 40\n")
    write_log(config / "spec" / "noise" / "typ", "no figure here\n")
    write_log(config / "faults" / "short" / "run" / "spec" / "trim" / "typ", "Total analysis time (seconds) = 3\n")
    found = runs(config)
    assert ("kawa_sar", "trim", "typ_sample_1", 40.0) in found
    assert ("kawa_sar", "noise", "typ", None) in found
    assert ("kawa_sar", "trim under fault short", "typ", 3.0) in found
    text = table(found)
    assert "| kawa_sar | trim | 2 | 60 | 40 | 0 |" in text
    assert "| kawa_sar | noise | 1 | 0 | none | 1 |" in text
    assert "| all | | 4 | 64 (1.1 min) | | 1 |" in text


def test_last_figure_of_a_log_counts(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total analysis time (seconds) = 1\nTotal analysis time (seconds) = 7.5\n")
    assert analysis_seconds(log) == 7.5
    log.write_text("Total analysis time (seconds) = garbled\n")
    assert analysis_seconds(log) is None


def test_empty_folder_fails(tmp_path):
    assert main([str(tmp_path / "missing")]) == 1


def test_command_benches_and_post_script_block_runs_count(tmp_path):
    config = tmp_path / "kawa_sar"
    model = config / "spec" / "model" / "typ_sample_1"
    model.mkdir(parents=True)
    (model / "command.log").write_text("sndr_db = 60\ncpu_s = 3.5\n")
    silent = config / "spec" / "logic" / "typ"
    silent.mkdir(parents=True)
    (silent / "command.log").write_text("failures = 0\n")
    convert = config / "spec" / "convert" / "typ"
    write_log(convert, "Total analysis time (seconds) = 500\n")
    (convert / "model").mkdir()
    (convert / "model" / "model_dac.log").write_text("Total analysis time (seconds) = 0.5\n")
    (convert / "model" / "model_comparator.log").write_text("Total analysis time (seconds) = 0.75\n")
    found = runs(config)
    assert ("kawa_sar", "model", "typ_sample_1", 3.5) in found
    assert ("kawa_sar", "logic", "typ", None) in found
    assert ("kawa_sar", "convert", "typ", 501.25) in found
