# ==============================================================================
# test_scripts.py    Loader of bench and tool scripts
# ==============================================================================

import pytest

from safebody import scripts


def test_each_load_gives_a_module_of_its_own(tmp_path):
    path = tmp_path / "counter.py"
    path.write_text("class Failure(Exception):\n    pass\n\nCOUNT = 1\n")
    first, second = scripts.load(path), scripts.load(path)
    assert first.COUNT == second.COUNT == 1
    assert first is not second and first.Failure is not second.Failure
    assert first.__name__ == "counter"


def test_a_missing_script_fails_with_its_path(tmp_path):
    with pytest.raises(FileNotFoundError, match="script .*nothere.py is missing"):
        scripts.load(tmp_path / "nothere.py")


def test_a_garbled_script_fails(tmp_path):
    path = tmp_path / "garbled.py"
    path.write_text("def broken(:\n")
    with pytest.raises(SyntaxError):
        scripts.load(path)
