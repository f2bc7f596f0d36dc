"""Progress of a long signoff command."""

import sys

from piesel import watch


def test_watch_passes_output_and_status(tmp_path, capsys):
    status = watch.main([str(tmp_path), "--", sys.executable, "-c", "print('vref_mv = 600.5'); raise SystemExit(3)"])
    assert status == 3
    assert "vref_mv = 600.5" in capsys.readouterr().out


def test_watch_reports_progress_while_waiting(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(watch, "INTERVAL", 0.2)
    (tmp_path / "spec" / "powerup" / "typ").mkdir(parents=True)
    assert watch.main([str(tmp_path), "--", sys.executable, "-c", "import time; time.sleep(0.7)"]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("running for")]
    assert lines and all(line.endswith("1 run folders started") for line in lines)


def test_watch_without_a_command_fails(tmp_path):
    assert watch.main([str(tmp_path)]) == 2
    assert watch.main([str(tmp_path), "echo"]) == 2
