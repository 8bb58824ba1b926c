import re

CONSOLE_SCRIPT = re.compile(r"(^|[\s;&|(])akin-sizer\s")


def test_builds_call_the_package_from_the_root(repo):
    """A console script in the sign-off's copy of the project would load the original checkout."""
    sources = [repo / "Makefile", repo / "signoff" / "pixel.toml", repo / ".ci" / "run"]
    sources += sorted((repo / "tests" / "faults").iterdir())
    for path in sources:
        for number, line in enumerate(path.read_text().splitlines(), start=1):
            if line.lstrip().startswith("#"):
                continue
            assert not CONSOLE_SCRIPT.search(line), f"{path} line {number}: {line.strip()}"
    makefile = (repo / "Makefile").read_text()
    for step in ("size", "schematic", "benches"):
        assert f"$(RUN) -m akin_sizer.cli {step} " in makefile
    assert "$(RUN) -m akin_sizer.layout.amplifier " in makefile
