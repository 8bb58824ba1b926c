import shutil
import subprocess

import pytest

from akin_sizer.sizes import SizesError, read_sizes


def test_built_sizes_read_in_stack_order(repo):
    sizes = read_sizes(repo / "build" / "sizes" / "pixel.json")
    assert [device.name for device in sizes.amplifier] == ["M1", "M2", "M3", "M4"]
    assert [device.name for device in sizes.bias] == ["PA", "PM", "NB", "NM", "PB"]
    assert sizes.intent_file == "design/pixel.toml"
    assert len(sizes.intent_sha256) == 64


def test_missing_device(edited_sizes):
    def drop_m3(data):
        data["amplifier"] = [d for d in data["amplifier"] if d["name"] != "M3"]
    with pytest.raises(SizesError, match="amplifier has no M3"):
        read_sizes(edited_sizes(drop_m3))


def test_device_twice(edited_sizes):
    def repeat_m1(data):
        data["amplifier"].append(dict(data["amplifier"][0]))
    with pytest.raises(SizesError, match="M1 is not one of .* exactly once"):
        read_sizes(edited_sizes(repeat_m1))


@pytest.mark.parametrize("key, value, message", [
    ("w_um", "wide", r"M2: w_um is 'wide', not a number above zero"),
    ("l_um", 0, r"M2: l_um is 0, not a number above zero"),
    ("units", 1.5, r"M2: units is 1.5, not a whole number above zero"),
    ("model", "nokit_fet", r"M2 uses 'nokit_fet'"),
])
def test_bad_value(edited_sizes, key, value, message):
    def spoil(data):
        data["amplifier"][1][key] = value
    with pytest.raises(SizesError, match=message):
        read_sizes(edited_sizes(spoil))


def test_missing_key(edited_sizes):
    def drop_fingers(data):
        del data["bias"]["devices"][0]["fingers"]
    with pytest.raises(SizesError, match="PA has no fingers"):
        read_sizes(edited_sizes(drop_fingers))


def test_no_intent_digest(edited_sizes):
    def drop_digest(data):
        del data["inputs"][data["intent_file"]]
    with pytest.raises(SizesError, match="no digest of 'design/pixel.toml'"):
        read_sizes(edited_sizes(drop_digest))


def test_missing_and_garbled_files(tmp_path):
    with pytest.raises(SizesError, match="cannot read sizes"):
        read_sizes(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"amplifier": [')
    with pytest.raises(SizesError, match="not JSON"):
        read_sizes(garbled)


def test_short_cascode_fault_changes_the_cascode_lengths_alone(repo, program, tmp_path):
    """The planted patch must still apply to the sizes of today's intent."""
    target = tmp_path / "build" / "sizes" / "pixel.json"
    target.parent.mkdir(parents=True)
    shutil.copy(repo / "build" / "sizes" / "pixel.json", target)
    run = subprocess.run([program("patch"), "-p1", "--forward", "--no-backup-if-mismatch",
                          "-i", str(repo / "tests" / "faults" / "short_cascode.patch")],
                         cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr

    clean = read_sizes(repo / "build" / "sizes" / "pixel.json")
    planted = read_sizes(target)
    for before, after in zip(clean.amplifier + clean.bias, planted.amplifier + planted.bias):
        if before.name in ("M2", "M3"):
            assert after.l_um == 0.5
            assert after.w_um == before.w_um and after.units == before.units
        else:
            assert after == before
