import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "bench" / "flow.tcl"

POWER = """\
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential           8.9826e-05 1.8146e-05 5.1376e-08 1.0802e-04  25.0%
Combinational        1.1298e-04 1.3159e-04 2.8944e-07 2.4486e-04  56.6%
Clock                4.1444e-05 3.8095e-05 1.2781e-08 7.9552e-05  18.4%
Macro                0.0000e+00 0.0000e+00 0.0000e+00 0.0000e+00   0.0%
Pad                  0.0000e+00 0.0000e+00 0.0000e+00 0.0000e+00   0.0%
----------------------------------------------------------------
Total                2.4425e-04 1.8783e-04 3.5360e-07 4.3244e-04 100.0%
                          56.5%      43.4%       0.1%
"""

DRC = """\
violation type: Metal Spacing
\tsrcs: net:_2852_ net:VSS
\tbbox = (7.7970, 17.8030) - (7.8120, 17.8040) on Layer M3
violation type: Short
\tsrcs: net:_0484_ net:_0485_
\tbbox = (25.6140, 25.9880) - (25.6250, 25.9920) on Layer M1
"""

UNCLOCKED = """\
Warning: There are 2 unclocked register/latch pins.
  fcount.fired_last$_DFF_PN0_/CLK
  fcount.fired_sync[0]$_DFF_PN0_/CLK
Warning: There are 3 unconstrained endpoints.
  seq.state[0]$_DFFE_PN0P_/D
  seq.state[1]$_DFFE_PN0P_/D
  seq.state[2]$_DFFE_PN0P_/D
"""


def tcl(call, **texts):
    """Run one parser of the flow script on the given texts, bound to Tcl variables."""
    lines = [f"source {{{SCRIPT}}}"]
    for name, text in texts.items():
        lines.append(f"set {name} {{{text}}}")
    lines.append(f"if {{[catch {{puts [{call}]}} message]}} {{ puts stderr $message; exit 1 }}")
    done = subprocess.run(["tclsh"], input="\n".join(lines), capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(done.stderr.strip() or done.stdout.strip())
    return done.stdout.strip()


def test_time_unit():
    assert float(tcl("time_unit_ns $t", t=" time 1ps\n capacitance 1fF\n")) == pytest.approx(1e-3)
    assert float(tcl("time_unit_ns $t", t=" time 1ns\n")) == pytest.approx(1.0)
    with pytest.raises(RuntimeError, match="no time unit"):
        tcl("time_unit_ns $t", t=" capacitance 1fF\n")


def test_worst_slack_kinds():
    text = "worst slack max -13.6230\nworst slack min 52.2796\n"
    assert float(tcl("worst_slack $t max", t=text)) == pytest.approx(-13.623)
    assert float(tcl("worst_slack $t min", t=text)) == pytest.approx(52.2796)


@pytest.mark.parametrize("text", [
    "worst slack min 52.2796\n",
    "worst slack max INF\nworst slack min 1.0\n",
    "worst slack max 1.0\nworst slack max 2.0\n",
    "worst slack max twelve\n",
])
def test_worst_slack_refuses(text):
    with pytest.raises(RuntimeError, match="slack"):
        tcl("worst_slack $t max", t=text)


def test_worst_of_either_order():
    assert float(tcl("worst_of {0.12 -0.05}")) == pytest.approx(-0.05)
    assert float(tcl("worst_of {-0.05 0.12}")) == pytest.approx(-0.05)
    with pytest.raises(RuntimeError, match="no slack"):
        tcl("worst_of {}")


def test_setup_warnings():
    assert tcl("setup_warnings $t", t="") == "unclocked 0 unconstrained 0 other 0"
    assert tcl("setup_warnings $t", t=UNCLOCKED) == "unclocked 2 unconstrained 3 other 0"
    assert tcl("setup_warnings $t", t="Warning: There is 1 output port missing set_output_delay.\n") \
        == "unclocked 0 unconstrained 0 other 1"


def test_setup_warnings_refuses_garble():
    with pytest.raises(RuntimeError, match="unparsed"):
        tcl("setup_warnings $t", t="Warning: something new\n")
    with pytest.raises(RuntimeError, match="unparsed"):
        tcl("setup_warnings $t", t="  a/listed/pin\n")


def test_total_power():
    assert float(tcl("total_power_w $t", t=POWER)) == pytest.approx(4.3244e-4, rel=1e-4)


@pytest.mark.parametrize("text, message", [
    (POWER.replace("4.3244e-04 100.0%", "8.6488e-04 100.0%"), "sum of its parts"),
    (POWER.replace("Power (Watts)", "Power (mW)"), "watts"),
    (POWER.replace("Total ", "Sum   "), "total power"),
    ("", "watts"),
])
def test_total_power_refuses(text, message):
    with pytest.raises(RuntimeError, match=message):
        tcl("total_power_w $t", t=text)


def test_drc_markers():
    assert tcl("drc_markers $t", t=DRC) == "2"
    assert tcl("drc_markers $t", t="") == "0"


@pytest.mark.parametrize("text", [
    DRC + "something else\n",
    DRC + "violation type: Short\n",
    DRC.replace("violation type: Short\n", ""),
])
def test_drc_markers_refuse(text):
    with pytest.raises(RuntimeError):
        tcl("drc_markers $t", t=text)


def test_logged_violations_takes_the_last():
    first = "[INFO DRT-0199]   Number of violations = 4.\n"
    last = "[INFO DRT-0199]   Number of violations = 0.\n"
    assert tcl("logged_violations $t", t=first + last) == "0"
    assert tcl("logged_violations $t", t=last + first) == "4"
    with pytest.raises(RuntimeError, match="no count"):
        tcl("logged_violations $t", t="[INFO DRT-0180] Post processing.\n")


def test_session_complaints():
    log = ("[WARNING STA-1212] x.lib line 1, timing group from output port.\n"
           "worst slack max 1.0\n"
           "[WARNING STA-0363] pin 'a/D' not found.\n"
           "Error: session.tcl, 4 STA-2204\n")
    assert tcl("llength [session_complaints $t]", t=log) == "2"
    assert tcl("llength [session_complaints $t]", t=log.splitlines(True)[0]) == "0"
