"""flow/run.sh: figures read from the report sessions and the router's DRC report, on stand-in tools."""
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

FAKE_MAKE = """#!/usr/bin/env bash
for a in "$@"; do case $a in WORK_HOME=*) W=${a#WORK_HOME=};; esac; done
[ "$FAKE_FLOW" = fail ] && { echo "[ERROR GRT-0116] stand-in"; exit 2; }
mkdir -p "$W/results/sky130hd/decim_sinc3/base" "$W/reports/sky130hd/decim_sinc3/base"
echo odb > "$W/results/sky130hd/decim_sinc3/base/6_final.odb"
[ -n "${FAKE_DRC+x}" ] && printf "%b" "$FAKE_DRC" > "$W/reports/sky130hd/decim_sinc3/base/5_route_drc.rpt"
exit 0
"""

FAKE_OPENROAD = """#!/usr/bin/env bash
case $SPEF in *slow*) printf "%b" "$FAKE_SLOW";; *fast*) printf "%b" "$FAKE_FAST";; esac
"""

SLOW = "decim_report setup 48.724\\ndecim_report hold 0.822\\ndecim_report antenna 1\\n"
FAST = "decim_report setup 53.625\\ndecim_report hold 0.234\\ndecim_report antenna 1\\n"
DRC = "violation type: Short\\n  srcs: net1 net2\\nviolation type: Metal Spacing\\n  srcs: net3\\n"


def run(tmp_path, **fake):
    tools = tmp_path / "bin"
    tools.mkdir(exist_ok=True)
    for name, text in (("make", FAKE_MAKE), ("openroad", FAKE_OPENROAD)):
        (tools / name).write_text(text)
        (tools / name).chmod(0o755)
    env = {**os.environ, "PATH": f"{tools}:{os.environ['PATH']}", "FLOW_HOME": str(tmp_path),
           "PDK_ROOT": str(tmp_path), "DECIM_FLOW_WORK": str(tmp_path / "work")}
    env.pop("FAKE_DRC", None)
    env.update({f"FAKE_{key.upper()}": value for key, value in fake.items() if value is not None})
    return subprocess.run(["bash", str(ROOT / "flow" / "run.sh")], env=env, capture_output=True, text=True)


def figures(stdout):
    return dict(re.findall(r"(?m)^(\w+) = (\S+)$", stdout))


def test_known_answer(tmp_path):
    done = run(tmp_path, slow=SLOW, fast=FAST, drc=DRC)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"setup_slack_slow_ns": "48.724", "hold_slack_slow_ns": "0.822",
                                    "setup_slack_fast_ns": "53.625", "hold_slack_fast_ns": "0.234",
                                    "route_violations": "3"}


def test_negative_slack_and_clean_route(tmp_path):
    done = run(tmp_path, slow=SLOW.replace("0.822", "-0.015").replace("antenna 1", "antenna 0"), fast=FAST, drc="")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["hold_slack_slow_ns"] == "-0.015"
    assert figures(done.stdout)["route_violations"] == "0"


@pytest.mark.parametrize("case, fake, why", [
    ("missing hold", {"slow": SLOW, "fast": FAST.replace("decim_report hold 0.234\\n", ""), "drc": DRC}, "hold_fast unread"),
    ("garbled setup", {"slow": SLOW.replace("48.724", "INF"), "fast": FAST, "drc": DRC}, "setup_slow unread"),
    ("no antenna count", {"slow": SLOW.replace("decim_report antenna 1\\n", ""), "fast": FAST, "drc": DRC}, "antenna unread"),
    ("no DRC report", {"slow": SLOW, "fast": FAST, "drc": None}, "no .*5_route_drc.rpt"),
    ("flow fails", {"flow": "fail", "slow": SLOW, "fast": FAST, "drc": DRC}, "the flow failed"),
])
def test_unreadable_fails(tmp_path, case, fake, why):
    done = run(tmp_path, **fake)
    assert done.returncode != 0, case
    assert re.search(why, done.stderr), done.stderr
    assert "route_violations" not in done.stdout
