import pytest

from brwire import files
from brwire.files import FileError


def test_write_if_changed_leaves_equal_text_alone(tmp_path):
    path = tmp_path / "file.txt"
    assert files.write_if_changed(path, "one\n")
    stamp = path.stat().st_mtime_ns
    assert not files.write_if_changed(path, "one\n")
    assert path.stat().st_mtime_ns == stamp
    assert files.write_if_changed(path, "two\n") and path.read_text() == "two\n"


def test_each_writer_has_a_temporary_of_its_own(tmp_path):
    # another run's temporary, half written, under the one name that a shared scheme would give both
    path = tmp_path / "report.md"
    other = tmp_path / ".report.md.tmp"
    other.write_text("another run's half\n")
    assert files.write_if_changed(path, "mine\n")
    assert path.read_text() == "mine\n"
    assert other.read_text() == "another run's half\n"
    assert sorted(item.name for item in tmp_path.iterdir()) == [".report.md.tmp", "report.md"]


def test_unwritable_file_fails_in_one_line(tmp_path):
    path = tmp_path / "absent" / "report.md"
    with pytest.raises(FileError) as caught:
        files.write_if_changed(path, "text\n")
    assert str(caught.value) == f"{path} cannot be written: No such file or directory"
    assert not (tmp_path / "absent").exists()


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
