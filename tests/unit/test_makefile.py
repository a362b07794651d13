# ----------------------------------------------------------------------------
# test_makefile.py   temporary folders of the KLayout runs
# ----------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def recipes(text):
    """Recipe lines of a Makefile, continuation lines joined."""
    lines, current = [], None
    for raw in text.splitlines():
        if current is not None:
            current += " " + raw.strip()
        elif raw.startswith("\t"):
            current = raw.strip()
        if current is not None and not current.endswith("\\"):
            lines.append(current)
            current = None
    return lines


def direct_calls(text):
    """Recipe lines that start KLayout without the KLAYOUT variable."""
    return [line for line in recipes(text) if re.search(r"(^|[\s;&|(])klayout\s", line) and "$(KLAYOUT)" not in line]


def test_every_klayout_run_goes_through_the_variable():
    text = (ROOT / "Makefile").read_text()
    assert [line for line in recipes(text) if "$(KLAYOUT)" in line]
    assert direct_calls(text) == []


def test_a_direct_call_is_found():
    text = "gds:\n\tKLAYOUT_PATH=kit klayout -zz -r layout/tw_core.py\npng:\n\t$(KLAYOUT) -r x.py\n"
    assert direct_calls(text) == ["KLAYOUT_PATH=kit klayout -zz -r layout/tw_core.py"]


def test_each_run_gets_its_own_temporary_folder():
    # make prints the variable as a recipe's shell receives it
    expanded = subprocess.run(["make", "-s", "-C", str(ROOT), "-f", "Makefile", "-f", "-", "show"],
                              input="show:\n\t$(info $(KLAYOUT))\n", capture_output=True, text=True,
                              check=True).stdout
    assert "mktemp -d" in expanded
    assert re.search(r"TMPDIR=\$scratch\b", expanded)
    assert re.search(r"trap 'rm -rf \"\$scratch\"' EXIT", expanded)
