import tomllib

import pytest

from jalquad import configuration


def write(folder, name, text):
    (folder / name).write_text(text)
    return folder / name


def test_included_rows_and_corners_come_before_the_configurations_own(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write(tmp_path, "limits.toml", '[[corner]]\nname = "tt"\n\n[[spec]]\nname = "bandwidth"\nmin = 50\n')
    path = write(tmp_path, "config.toml", 'include = "limits.toml"\n\n[[corner]]\nname = "sf"\n\n'
                                          '[[spec]]\nname = "bandwidth_x_pos"\nmin = 50\n')
    table = configuration.read(path)
    assert [corner["name"] for corner in table["corner"]] == ["tt", "sf"]
    assert [spec["name"] for spec in table["spec"]] == ["bandwidth", "bandwidth_x_pos"]


def test_configuration_without_include_is_read_as_it_stands(tmp_path):
    path = write(tmp_path, "config.toml", '[[spec]]\nname = "thd"\nmax = 3\n')
    assert configuration.read(path) == {"spec": [{"name": "thd", "max": 3}]}


def test_missing_included_file_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    path = write(tmp_path, "config.toml", 'include = "limits.toml"\n')
    with pytest.raises(FileNotFoundError):
        configuration.read(path)


def test_garbled_configuration_fails(tmp_path):
    path = write(tmp_path, "config.toml", "[[spec]\nname = \n")
    with pytest.raises(tomllib.TOMLDecodeError):
        configuration.read(path)
