# ---------------------------------------------------------------------------
# test_reduce.py  Known answers for the array netlist reduction
# ---------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "layout", "reduce_array.py")
sys.path.insert(0, os.path.join(HERE, "..", "layout"))

import reduce_array  # noqa: E402

MODEL = "sky130_fd_pr__nfet_g5v0d10v5"


def netlist(*devices, wiring=("Cw0 G GND 3.6e-12", "Cw1 GND K 1.45297e-11")):
    return "\n".join(["* cindr_array, extracted by Magic", ".subckt cindr_array K SD G GND",
                      *devices, *wiring, ".ends"]) + "\n"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def params(fields):
    return dict(field.split("=") for field in fields if "=" in field)


# ---------------------------------------------------------------------------
# Known answer
# ---------------------------------------------------------------------------

def test_three_parallel_and_one_odd():
    text = netlist(
        f"X0 K G GND GND {MODEL} ad=2 pd=10 as=4 ps=20 w=8 l=5",
        f"X1 K G GND GND {MODEL} ad=3 pd=11 as=4 ps=20 w=8 l=5",
        f"X2 SD G GND GND {MODEL} ad=2.4 pd=16.6 as=2.4 ps=16.6 w=8 l=5",
        f"X3 K G GND GND {MODEL} ad=4 pd=12 as=1 ps=5 w=8 l=5",
    )
    rows = devices(reduce_array.reduce_netlist(text))
    assert len(rows) == 2
    power, sense = rows
    assert power[1:5] == ["K", "G", "GND", "GND"]
    assert params(power) == {"w": "8", "l": "5", "ad": "3", "as": "3", "pd": "11", "ps": "15",
                             "m": "3", "mult": "3"}
    assert sense[1:5] == ["SD", "G", "GND", "GND"]
    assert params(sense)["m"] == "1" and params(sense)["mult"] == "1"


def test_shorted_dummies_dropped():
    text = netlist(f"X0 GND GND GND GND {MODEL} ad=2 pd=10 as=4 ps=20 w=8 l=5",
                   f"X1 K G GND GND {MODEL} ad=2 pd=10 as=4 ps=20 w=8 l=5",
                   f"X2 GND GND GND GND {MODEL} ad=2 pd=10 as=4 ps=20 w=8 l=5")
    reduced = reduce_array.reduce_netlist(text)
    rows = devices(reduced)
    assert len(rows) == 1 and rows[0][1] == "K"
    assert "* 2 shorted dummies dropped" in reduced


def test_wiring_capacitors_kept():
    text = netlist(f"X0 K G GND GND {MODEL} ad=2 pd=10 as=4 ps=20 w=8 l=5")
    reduced = reduce_array.reduce_netlist(text)
    assert "Cw0 G GND 3.6e-12" in reduced
    assert "Cw1 GND K 1.45297e-11" in reduced
    assert reduced.rstrip().endswith(".ends")


def test_suffixes_and_continuation():
    text = netlist(f"X0 K G GND GND {MODEL} ad=2.4p pd=16.6u\n+ as=3.1416k ps=21.7294k w=8 l=5",
                   f"X1 K G GND GND {MODEL} ad=2.4p pd=16.6u as=0 ps=0 w=8 l=5")
    power = params(devices(reduce_array.reduce_netlist(text))[0])
    assert float(power["as"]) == pytest.approx(1570.8)
    assert float(power["ad"]) == pytest.approx(2.4e-12)
    assert power["m"] == "2"


def test_existing_multiplier_counts():
    text = netlist(f"X0 K G GND GND {MODEL} ad=2 pd=10 as=2 ps=10 w=8 l=5 m=4 mult=4",
                   f"X1 K G GND GND {MODEL} ad=6 pd=30 as=6 ps=30 w=8 l=5")
    power = params(devices(reduce_array.reduce_netlist(text))[0])
    assert power["m"] == "5"
    assert float(power["ad"]) == pytest.approx(2.8)


# ---------------------------------------------------------------------------
# Devices that must stay apart
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("other", [
    f"X1 K G K GND {MODEL} ad=2 pd=10 as=2 ps=10 w=8 l=5",
    f"X1 SD G GND GND {MODEL} ad=2 pd=10 as=2 ps=10 w=8 l=5",
    f"X1 K G GND GND {MODEL} ad=2 pd=10 as=2 ps=10 w=4 l=5",
    f"X1 K G GND GND {MODEL} ad=2 pd=10 as=2 ps=10 w=8 l=1",
    f"X1 K G GND GND sky130_fd_pr__nfet_05v0_nvt ad=2 pd=10 as=2 ps=10 w=8 l=5",
])
def test_differing_devices_stay_apart(other):
    first = f"X0 K G GND GND {MODEL} ad=2 pd=10 as=2 ps=10 w=8 l=5"
    for order in ((first, other), (other, first)):
        rows = devices(reduce_array.reduce_netlist(netlist(*order)))
        assert len(rows) == 2
        assert all(params(row)["m"] == "1" for row in rows)


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("text", [
    "",
    "* nothing here\n",
    netlist(),
    netlist(f"X0 K G GND {MODEL} ad=2 pd=10 as=2 ps=10 w=8 l=5"),
    netlist(f"X0 K G GND GND {MODEL} ad=2 pd=10 as=2 ps=10 l=5"),
    netlist(f"X0 K G GND GND {MODEL} ad=two pd=10 as=2 ps=10 w=8 l=5"),
    netlist(f"X0 K G GND GND {MODEL} w=8 l=5 m=2 mult=1"),
    netlist(f"X0 K G GND GND {MODEL} w=8 l=5", wiring=("Cw0 G GND",)),
    netlist(f"X0 K G GND GND {MODEL} w=8 l=5", wiring=("V1 G GND 1",)),
    ".subckt cindr_array K SD G GND\n" f"X0 K G GND GND {MODEL} w=8 l=5\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(reduce_array.ReduceError):
        reduce_array.reduce_netlist(text)


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_command_writes_reduced(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text(netlist(f"X0 K G GND GND {MODEL} ad=2 pd=10 as=2 ps=10 w=8 l=5",
                              f"X1 K G GND GND {MODEL} ad=2 pd=10 as=2 ps=10 w=8 l=5"))
    target = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, SCRIPT, str(source), str(target)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert params(devices(target.read_text())[0])["m"] == "2"
