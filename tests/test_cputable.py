"""The README's CPU table from a sign-off run's folders."""

from piesel.cputable import main, markdown, run_seconds, table


def run_folder(tmp_path, bench, name, log, text):
    folder = tmp_path / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / log).write_text(text)
    return folder


def test_deck_takes_its_last_analysis_time(tmp_path):
    folder = run_folder(tmp_path, "tempco", "typ", "run.log",
                        "Total analysis time (seconds) = 12.5\nmore\nTotal analysis time (seconds) = 130.25\n")
    assert run_seconds(folder) == 130.25


def test_die_takes_its_own_note(tmp_path):
    folder = run_folder(tmp_path, "mismatch", "typ_sample_1", "command.log",
                        "survivor = 3\nnote: this die used 166 s of CPU time, its ngspice runs included\n")
    assert run_seconds(folder) == 166


def test_run_without_a_record_is_counted_apart(tmp_path):
    run_folder(tmp_path, "load", "typ", "run.log", "load_reg_mv = 0.003\n")
    run_folder(tmp_path, "load", "slow", "run.log", "Total analysis time (seconds) = 40\n")
    assert table(tmp_path) == [("load", 2, 40.0, 40.0, 1)]
    assert "(1 runs without a record)" in markdown(table(tmp_path))


def test_table_puts_the_longest_total_first_in_either_order(tmp_path):
    run_folder(tmp_path, "a_short", "typ", "run.log", "Total analysis time (seconds) = 10\n")
    run_folder(tmp_path, "b_long", "typ", "run.log", "Total analysis time (seconds) = 900\n")
    run_folder(tmp_path, "b_long", "slow", "run.log", "Total analysis time (seconds) = 100\n")
    rows = table(tmp_path)
    assert [row[0] for row in rows] == ["b_long", "a_short"]
    assert rows[0][1:4] == (2, 500.0, 1000.0)
    assert markdown(rows).splitlines()[-1] == "| all | 3 | | 1,010 |"


def test_missing_run_fails(tmp_path, capsys):
    assert main([str(tmp_path)]) == 1
    (tmp_path / "spec").mkdir()
    assert main([str(tmp_path)]) == 1
