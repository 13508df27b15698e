"""Merged extraction and p/n balance tests"""
import os
import subprocess
import sys

import pytest

from natdsm import balance, merge, netlist
from natdsm.netlist import NetlistError

ROOT = os.path.join(os.path.dirname(__file__), "..")
SMALL = os.path.join(ROOT, "tests", "cases", "extracted_small.spice")


def devices(text, cell="amp"):
    _, body = netlist.subcircuit(text, cell)
    return [netlist.element(number, line) for number, line in body if line[0] in "Xx"]


def small():
    with open(SMALL) as handle:
        return handle.read()


# Merge of parallel copies

def test_merge_counts_copies():
    merged = merge.merge(devices(small()))
    mosfets = [device for device in merged if merge.is_mosfet(device[2])]
    assert [name for name, _, _, _ in mosfets] == ["X0", "X3", "X6", "X9"]
    assert [params.get("m") for _, _, _, params in mosfets] == ["3", "3", "2", None]
    assert all(params.get("mult") == params.get("m") for _, _, _, params in mosfets)


def test_merge_keeps_junction_totals():
    before = devices(small())
    after = merge.merge(before)
    merge.check_totals(before, after)
    assert merge.junctions(after)["outp"] == pytest.approx((1.5 + 0.29, 10.5 + 2.58))
    assert merge.junctions(after)["tail"] == pytest.approx((0.9 + 1.2, 6.3 + 8.4))


def test_merge_divides_sums_by_copies():
    # Sum X0's drain side over the flipped copy X2 as well
    params = {name: values for name, _, _, values in merge.merge(devices(small()))}
    assert float(params["X0"]["ad"]) == pytest.approx((0.6 + 0.3 + 0.6) / 3)
    assert float(params["X0"]["as"]) == pytest.approx(0.3)
    assert float(params["X6"]["ad"]) == pytest.approx(0.29)


def test_check_catches_first_copy_times_n():
    before = devices(small())
    naive = []
    for name, nodes, model, params in merge.merge(before):
        if params.get("m") == "3":
            first = next(device for device in before if device[0] == name)[3]
            params = dict(params, **{key: first[key] for key in merge.JUNCTION})
        naive.append((name, nodes, model, params))
    with pytest.raises(NetlistError, match="junction area"):
        merge.check_totals(before, naive)


def test_merge_refuses_multiplied_lines():
    text = small().replace("w=2 l=1\nX1", "w=2 l=1 m=2\nX1")
    with pytest.raises(NetlistError, match="already carries m"):
        merge.merge(devices(text))


def test_merge_refuses_garbled_parameter():
    text = small().replace("ad=0.3 pd=2.1 as=0.3 ps=2.1 w=2 l=1\nX2", "ad= pd=2.1 as=0.3 ps=2.1 w=2 l=1\nX2")
    with pytest.raises(NetlistError, match="not key=value"):
        devices(text)


def test_merge_command_writes_netlist(tmp_path):
    out = tmp_path / "amp.spice"
    run = subprocess.run([sys.executable, "-m", "natdsm.merge", SMALL, str(out), "--cell", "amp"],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "9 MOSFET instances into 4" in run.stdout
    text = out.read_text()
    assert "X8 outp outn vss sky130_fd_pr__res_high_po" in text
    assert text.count("\nC") == 7


def test_merge_command_fails_on_missing_cell(tmp_path):
    run = subprocess.run([sys.executable, "-m", "natdsm.merge", SMALL, str(tmp_path / "x.spice"), "--cell", "nokit"],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1
    assert "no subcircuit nokit" in run.stderr


# p/n balance

def test_balance_known_netlist():
    _, body = netlist.subcircuit(small(), "amp")
    rows = {row["p"]: row for row in balance.report(netlist.capacitors(body))}
    assert set(rows) == {"inp", "outp"}
    assert rows["outp"]["p_ff"] == pytest.approx(64.0)
    assert rows["outp"]["n_ff"] == pytest.approx(66.5)
    assert rows["outp"]["large"]
    assert rows["inp"]["difference_ff"] == pytest.approx(1.0)
    assert not rows["inp"]["large"]


def test_balance_either_order():
    one = balance.report([("xp", "vss", 80e-15), ("xn", "vss", 84e-15)])[0]
    two = balance.report([("xp", "vss", 84e-15), ("xn", "vss", 80e-15)])[0]
    for row in (one, two):
        assert row["difference_ff"] == pytest.approx(4.0)
        assert row["difference_pct"] == pytest.approx(100 * 4 / 84)
        assert row["excess"] == pytest.approx(4 / (0.03 * 84))


def test_balance_coupling_twin():
    row = balance.report([("ap", "bp", 10e-15), ("an", "bn", 10e-15), ("ap", "c", 5e-15), ("an", "c", 2e-15),
                          ("bp", "vss", 40e-15), ("bn", "vss", 40e-15)])[0]
    assert (row["p"], row["coupling_net"]) == ("ap", "c")
    assert row["coupling_ff"] == pytest.approx((5.0, 2.0))


def test_balance_bench_fails_on_garbled_line(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(small().replace("C3 inn vss 3.5f", "C3 inn vss"))
    run = subprocess.run([sys.executable, "benches/balance.py", str(garbled), "--cell", "amp"],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1
    assert "capacitor C3 has no value" in run.stderr


def test_balance_bench_prints_figures():
    run = subprocess.run([sys.executable, "benches/balance.py", SMALL, "--cell", "amp"],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "balance_large_pct = 3.759" in run.stdout
    assert "balance_small_ff = 1.000" in run.stdout
