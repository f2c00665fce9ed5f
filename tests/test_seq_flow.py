# Sequencer flow script

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import seq_flow  # noqa: E402

PAIRS = sorted(seq_flow.REQUIRED_PATHS)


def sta_output(setup="25.2428", hold="1.1400", pairs=PAIRS, antenna=("0", "0")):
    lines = []
    for delay in ("max", "min"):
        lines += [f"seq_sta: path {delay} {start} {end} 3.0000" for start, end in pairs]
    lines += [f"seq_sta: setup_slack_ns {setup}", f"seq_sta: hold_slack_ns {hold}",
              f"[INFO ANT-0002] Found {antenna[0]} net violations.",
              f"[INFO ANT-0001] Found {antenna[1]} pin violations."]
    return "\n".join(lines) + "\n"


# Read the figures of one corner
def test_parse_sta_reads_slacks_and_antennas():
    figures, pairs = seq_flow.parse_sta("slow", sta_output(setup="-0.5000", hold="2.0000", antenna=("3", "1")))
    assert figures == {"setup_slack_ns": -0.5, "hold_slack_ns": 2.0, "antenna": 4}
    assert pairs == len(PAIRS)


def test_parse_sta_fails_on_an_untimed_pair():
    with pytest.raises(seq_flow.FlowError, match="ref_ok to pg"):
        seq_flow.parse_sta("fast", sta_output(pairs=[p for p in PAIRS if p != ("ref_ok", "pg")]))


def test_parse_sta_fails_without_a_slack():
    output = sta_output().replace("seq_sta: hold_slack_ns 1.1400\n", "")
    with pytest.raises(seq_flow.FlowError, match="hold_slack_ns"):
        seq_flow.parse_sta("fast", output)


def test_parse_sta_fails_on_a_garbled_antenna_count():
    with pytest.raises(seq_flow.FlowError, match="antenna"):
        seq_flow.parse_sta("slow", sta_output(antenna=("0", "some")))


# Check the exceptions of the constraints
def test_committed_sdc_passes():
    assert seq_flow.check_exceptions(seq_flow.SDC) == 1


def test_exception_without_reason_fails(tmp_path):
    sdc = tmp_path / "bare.sdc"
    sdc.write_text("set_timing_derate -early 0.95\nset_timing_derate -late 1.05\n"
                   "# Untimed reset\nset_false_path -to [get_ports pg]\n")
    with pytest.raises(seq_flow.FlowError, match="no written reason"):
        seq_flow.check_exceptions(sdc)


def test_missing_derate_fails(tmp_path):
    sdc = tmp_path / "underated.sdc"
    sdc.write_text("set_timing_derate -late 1.05\n")
    with pytest.raises(seq_flow.FlowError, match="derate"):
        seq_flow.check_exceptions(sdc)


# Find the hand-placed latch
def test_latch_is_found():
    seq_flow.check_latch(" sky130_fd_sc_hd__dlrtp_1 u_ref_seen (.D(net),\n sky130_fd_sc_hd__nor2_1 u_dis (.A(a),\n")


def test_replaced_latch_fails():
    with pytest.raises(seq_flow.FlowError, match="u_ref_seen"):
        seq_flow.check_latch(" sky130_fd_sc_hd__dlxtp_1 u_ref_seen (.D(net),\n sky130_fd_sc_hd__nor2_1 u_dis (.A(a),\n")


def test_missing_dis_gate_fails():
    with pytest.raises(seq_flow.FlowError, match="u_dis"):
        seq_flow.check_latch(" sky130_fd_sc_hd__dlrtp_1 u_ref_seen (.D(net),\n")
