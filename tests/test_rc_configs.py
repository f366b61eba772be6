import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "tools"))
import rc_configs  # noqa: E402

MODELS = '''include = "signoff/x.limits.toml"

[library]
cells = ["a", "b"]

[[cell]]
name = "a"
layout = "build/gds/a.gds"

[[cell]]
name = "b"
layout = "build/gds/b.gds"
'''


def test_every_layout_gets_rc():
    copy = tomllib.loads(rc_configs.rc_copy(MODELS, "x_rc"))
    assert copy["name"] == "x_rc"
    assert [cell["parasitics"] for cell in copy["cell"]] == ["rc", "rc"]
    assert copy["include"] == "signoff/x.limits.toml"


def test_library_layout_gets_rc():
    text = 'kind = "analog"\n\n[library]\ncells = ["a"]\nlayout = "build/gds/{cell}.gds"\n'
    copy = tomllib.loads(rc_configs.rc_copy(text, "a_rc"))
    assert copy["library"]["parasitics"] == "rc" and copy["name"] == "a_rc"


@pytest.mark.parametrize("text, message", [
    ('[library]\ncells = ["a"]\n', "no drawn cell"),
    ('name = "x"\n[library]\nlayout = "a.gds"\n', "its own name"),
    ('[library]\nlayout = "a.gds"\nparasitics = "c"\n', "already"),
])
def test_refused(text, message):
    with pytest.raises(rc_configs.ConfigError, match=message):
        rc_configs.rc_copy(text, "x_rc")


def test_garbled_config_fails(tmp_path):
    bad = tmp_path / "bad.toml"
    bad.write_text('[library\nlayout = "a.gds"\n')
    assert rc_configs.main([str(bad), "--out", str(tmp_path / "out")]) == 1
