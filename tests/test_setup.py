"""The README's set-up commands in a fresh copy of the project."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def readme_commands():
    text = (ROOT / "README.md").read_text()
    section = text.split("## Using it", 1)[1]
    block = re.search(r"```\n(.*?)```", section, re.S)
    assert block, "the README's Using it section has no command block"
    return [line.split() for line in block[1].strip().split("\n")]


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    """The tracked files of the work tree, as a clone would hold them, with nothing built."""
    folder = tmp_path_factory.mktemp("clone")
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True, check=True)
    for name in filter(None, listed.stdout.split("\0")):
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    return folder


def test_readme_lists_make_commands():
    commands = readme_commands()
    assert commands and all(words[0] == "make" for words in commands)


@pytest.mark.parametrize("words", readme_commands(), ids=lambda words: " ".join(words[1:]))
def test_readme_command_builds_the_sequencer(fresh, words):
    settings = [word for word in words[1:] if "=" in word]
    print(f"building the sequencer in a fresh copy with {' '.join(settings) or 'no settings'}", flush=True)
    shutil.rmtree(fresh / "build" / "rtl", ignore_errors=True)
    done = subprocess.run(["make", "rtl", *settings], cwd=fresh, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert (fresh / "build/rtl/pomir_sequencer.vvp").is_file()


@pytest.mark.parametrize("words", readme_commands(), ids=lambda words: " ".join(words[1:]))
def test_readme_command_passes_its_settings_on(fresh, words):
    target, settings = words[1], [word for word in words[2:] if "=" in word]
    done = subprocess.run(["make", "-n", target, *settings], cwd=fresh, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    for setting in settings:
        name, value = setting.split("=", 1)
        if name in ("CORNER", "VDH", "TEMP", "VTG", "RTD"):
            assert f"--{name.lower()} {value}" in done.stdout, f"make {target} drops {setting}"
