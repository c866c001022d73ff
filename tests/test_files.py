import pytest

from brwire import files
from brwire.files import FileError


def test_good_outputs_pass_and_leave_nothing(tmp_path):
    (tmp_path / "old.md").write_text("old\n")
    files.check_file(tmp_path / "old.md")
    files.check_file(tmp_path / "new.md")
    files.check_folder(tmp_path)
    files.check_folder(tmp_path / "made" / "later")
    files.check_folder(tmp_path, make=False)
    assert [path.name for path in tmp_path.iterdir()] == ["old.md"]
    assert (tmp_path / "old.md").read_text() == "old\n"


def test_file_in_a_folder_that_does_not_exist_fails(tmp_path):
    path = tmp_path / "absent" / "report.md"
    with pytest.raises(FileError, match=f"^{path} cannot be written: folder {path.parent} does not exist$"):
        files.check_file(path)
    assert not path.parent.exists()


def test_folder_that_must_exist_and_does_not_fails(tmp_path):
    with pytest.raises(FileError, match=f"^{tmp_path / 'lib'} cannot be written: the folder does not exist$"):
        files.check_folder(tmp_path / "lib", make=False)


def test_file_far_under_a_regular_file_names_that_file(tmp_path):
    (tmp_path / "plain").write_text("")
    path = tmp_path / "plain" / "deeper" / "report.md"
    with pytest.raises(FileError, match=f"^{path} cannot be written: {tmp_path / 'plain'} is a file, not a folder$"):
        files.check_file(path)
    with pytest.raises(FileError, match=f"^{path} cannot be written: {tmp_path / 'plain'} is a file, not a folder$"):
        files.check_folder(path)
