import re

import pytest

from sulqa import corners


def limits_with(tmp_path, corner, key, value):
    """The locked limits with one key of one corner written as value (TOML text), or left out for None."""
    lines = corners.LIMITS.read_text().splitlines()
    current = None
    replaced = 0
    for index, line in enumerate(lines):
        if line.startswith("[["):
            current = None
        named = re.match(r'name = "(\w+)"', line)
        if named:
            current = named.group(1)
        elif current == corner and line.startswith(f"{key} = "):
            lines[index] = "" if value is None else f"{key} = {value}"
            replaced += 1
    assert replaced == 1, f"no single {key} of {corner} in the limits"
    path = tmp_path / "limits.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_the_locked_limits_load():
    every = corners.load()
    assert len(every) == 15
    assert every["ss_m40"] == {"process": "ss", "temp": -40.0, "vdd": 1.8}


@pytest.mark.parametrize("key, value", [
    ("temp", '"hot"'), ("temp", "true"), ("temp", "nan"), ("temp", "-inf"), ("temp", "[27]"),
    ("vdd", '"1.8"'), ("vdd", "0"), ("vdd", "-1.8"), ("vdd", "0.0"), ("vdd", "inf"),
    ("process", '"nokit"'), ("process", "5"),
])
def test_a_garbled_field_names_the_file_corner_and_key(tmp_path, key, value):
    path = limits_with(tmp_path, "sf_27", key, value)
    with pytest.raises(corners.CornerError) as error:
        corners.load(path)
    message = str(error.value)
    assert message.startswith(f"{path}: corner sf_27: {key} = ")


@pytest.mark.parametrize("key, value, loaded", [("vdd", "0.001", 0.001), ("temp", "-40.5", -40.5),
                                                 ("temp", "85", 85.0), ("vdd", "2", 2.0)])
def test_a_field_just_inside_its_limit_loads(tmp_path, key, value, loaded):
    assert corners.load(limits_with(tmp_path, "sf_27", key, value))["sf_27"][key] == loaded


@pytest.mark.parametrize("key", ["process", "temp", "vdd"])
def test_a_missing_field_names_the_corner(tmp_path, key):
    path = limits_with(tmp_path, "fs_m40", key, None)
    with pytest.raises(corners.CornerError, match=rf"^{re.escape(str(path))}: corner fs_m40 has no {key};"):
        corners.load(path)


@pytest.mark.parametrize("text, says", [
    ('kit = "sky130"\ncorner = "tt_27"\n', "corner must be an array of tables"),
    ('kit = "sky130"\ncorner = [1]\n', "corner 1 is not a table"),
    ('kit = "sky130"\n[[corner]]\nname = 27\nprocess = "tt"\ntemp = 27\nvdd = 1.8\n', "corner 1 has the name 27,"),
    ('kit = "sky130"\n[[corner]]\nname = ""\nprocess = "tt"\ntemp = 27\nvdd = 1.8\n', "corner 1 has the name '',"),
    ('kit = "sky130"\n[[corner]]\nprocess = "tt"\ntemp = 27\nvdd = 1.8\n', "corner 1 has no name"),
    ('kit = "sky130"\n', "lists no corners"),
])
def test_a_garbled_corner_list_is_refused(tmp_path, text, says):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(corners.CornerError, match=re.escape(says)):
        corners.load(path)


def test_a_corner_listed_twice_is_refused(tmp_path):
    path = tmp_path / "limits.toml"
    entry = '[[corner]]\nname = "tt_27"\nprocess = "tt"\ntemp = 27\nvdd = 1.8\n'
    path.write_text('kit = "sky130"\n' + entry + entry)
    with pytest.raises(corners.CornerError, match="corner tt_27 is listed twice"):
        corners.load(path)
