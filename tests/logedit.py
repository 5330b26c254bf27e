"""Edits of ngspice logs for the post-processing tests."""

import re


def run(main, program, monkeypatch, tmp_path, capsys, bench, text):
    (tmp_path / "run.log").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = main([program, bench])
    out = capsys.readouterr().out
    figures = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures


def is_measure(line, name):
    return re.match(rf"\s*{name}\s*=", line, re.IGNORECASE) is not None


def is_failure(line, name):
    words = line.split()
    return len(words) > 2 and words[0] in (".meas", "meas") and words[2] == name and words[-1] == "failed!"


def drop(text, name):
    return "\n".join(line for line in text.splitlines() if not is_measure(line, name)) + "\n"


def drop_failure(text, name):
    return "\n".join(line for line in text.splitlines() if not is_failure(line, name)) + "\n"


def replace(text, name, value):
    return drop(text, name) + f"{name} = {value}\n"


def measure(text, name):
    for line in text.splitlines():
        if is_measure(line, name):
            return float(line.split("=")[1].split()[0])
    raise KeyError(name)


def ngspice_log(seconds, measure="delay = 1.0e-09"):
    """A finished ngspice log with one measure, whose run took seconds by its elapsed line."""
    return f"{measure}\n\nTotal analysis time (seconds) = {seconds * 0.9:.6g}\n\nTotal elapsed time (seconds) = {seconds:.6g} \n"


def write(path, text):
    """Write a file of a test tree, with its folders."""
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
