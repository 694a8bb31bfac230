# ==============================================================================
#  test_soa.py  --  the kit's voltage flags on synthetic logs
# ==============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

from potter_upmix import soa
from potter_upmix.records import RecordError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def line(device, pair, volts, kind="nmos", colons=True):
    separator = ":" if colons else " "
    return (f"OSDI(debug) n.xdut.{device}.nsg13_lv_{kind}{separator} PSP103VA{separator} "
            f"{pair}={volts} has exceeded {pair}_max=1.6")


def log(op_lines, transient_lines):
    return "\n".join(["Circuit: test", *op_lines, "Initial Transient Solution", *transient_lines, "No. of Data Rows : 100"])


OP = [line("xbias.xmn2", "Vgs", 49.4459), line("xband.xpd1", "Vds", 2.9), line("xdetector.xg9n", "Vgd", -61.39)] * 30


def test_flags_read_both_printed_forms():
    found = soa.flags("\n".join([line("xbuffer.xm1", "Vds", 1.63), line("xssb_mixer.xm2", "Vgd", -1.637, colons=False)]))
    assert found == [("xdut.xbuffer.xm1", "Vds", 1.63), ("xdut.xssb_mixer.xm2", "Vgd", -1.637)]


def test_operating_point_share_is_skipped_and_a_real_overvoltage_kept():
    transient = OP + [line("xbuffer_900.xm1", "Vds", 1.60 + step / 1e4) for step in range(500)]
    run_flags = soa.flags(log([], transient))
    over = soa.transient_flags(run_flags, len(OP))
    assert set(over) == {"xdut.xbuffer_900.xm1"}
    assert over["xdut.xbuffer_900.xm1"][0] == 500 - soa.MARGIN
    assert over["xdut.xbuffer_900.xm1"][1] == pytest.approx(1.6499)


def test_a_clean_transient_flags_nothing():
    assert soa.transient_flags(soa.flags(log([], OP + OP[:5])), len(OP)) == {}


def test_a_few_stray_flags_are_not_an_overvoltage():
    transient = OP + [line("xcmfb.xm1", "Vgs", 2.99)] * 5 + [line("xband.xhe9", "Vgd", 2.8)] * (soa.REPEATS - 1)
    assert soa.transient_flags(soa.flags(log([], transient)), len(OP) - soa.MARGIN) == {}


def test_garbled_flag_fails():
    with pytest.raises(RecordError):
        soa.flags("OSDI(debug) n.xdut.xbuffer.xm1: Vds=1.7 has exceeded")


def test_op_deck_replaces_the_one_control_block():
    deck = "title\nR1 a 0 1\n.control\ntran 1p 1n\nwrdata x.txt v(a)\n.endc\n.end\n"
    assert soa.op_deck(deck) == "title\nR1 a 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(RecordError):
        soa.op_deck("title\nR1 a 0 1\n.end\n")


def test_saved_deck_keeps_the_integration_method_before_the_transient():
    deck = ("title\nR1 a 0 1\n.control\nsave v(a)\noption method=trap\ntran 1p 1n 0 2p\n"
            "wrdata x.txt v(a)\n.endc\n.end\n")
    assert soa.saved_deck(deck) == ("title\nR1 a 0 1\n.control\noption method=trap\ntran 1p 1n 0 2p\n"
                                    "write soa.raw\n.endc\n.end\n")


def run_command(*folders):
    environment = dict(os.environ, PYTHONPATH=ROOT)
    return subprocess.run([sys.executable, "-m", "potter_upmix.soa", *folders],
                          cwd=ROOT, capture_output=True, text=True, env=environment)


def test_missing_run_folder_fails(tmp_path):
    result = run_command(str(tmp_path / "absent"))
    assert result.returncode != 0 and "no such file" in result.stderr


@pytest.mark.parametrize("setting", ["", ".param SWSOA=0\n", ".param SWSOA=1\n.param SWSOA=0\n"])
def test_run_without_the_kit_check_fails(tmp_path, setting):
    """A deck whose last SWSOA is not 1 ran without the kit's check, which
    must fail rather than pass."""
    folder = tmp_path / "out" / "spec" / "chain" / "tt"
    folder.mkdir(parents=True)
    (tmp_path / "out" / "spice").mkdir()
    (tmp_path / "out" / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "run.sp").write_text(f"title\n{setting}V1 a 0 1\nR1 a 0 1\n.control\ntran 1n 10n\n.endc\n.end\n")
    (folder / "run.log").write_text(log([], []))
    result = run_command(str(folder))
    assert result.returncode != 0 and "SWSOA" in result.stderr, result.stderr


def test_kit_init_is_found_from_a_relative_folder(tmp_path, monkeypatch):
    folder = tmp_path / "out" / "spec" / "chain" / "tt"
    folder.mkdir(parents=True)
    (tmp_path / "out" / "spice").mkdir()
    (tmp_path / "out" / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    seen = {}
    monkeypatch.setattr(soa.subprocess, "run", lambda command, cwd, env, **_: seen.update(cwd=cwd, env=env))
    monkeypatch.chdir(tmp_path)
    soa.run_ngspice(os.path.join("out", "spec", "chain", "tt"), "op.sp")
    init = seen["env"]["SPICE_USERINIT_DIR"]
    assert os.path.isabs(init) and os.path.isfile(os.path.join(init, ".spiceinit"))


def test_unfinished_transient_fails(tmp_path):
    folder = tmp_path / "out" / "spec" / "chain" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("title\n.control\ntran 1n 10n\n.endc\n.end\n")
    (folder / "run.log").write_text("Circuit: test\n" + "\n".join(OP))
    result = run_command(str(folder))
    assert result.returncode != 0 and "did not run" in result.stderr


NETLIST = """title
.subckt blk IN OUT VDD VSS
XM1 OUT IN VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2
XM2 OUT mid VDD VDD sg13_lv_pmos
+ w=4u l=0.13u
R1 mid VSS 1k ; not a MOS
.ends blk
.subckt top A B VDD VSS
Xone A inner VDD VSS blk
Xtwo inner B VDD VSS blk
.ends top
Xdut a b vdd 0 top
"""


def test_netlist_is_flattened_to_every_mos_and_its_nets():
    found = soa.devices(NETLIST)
    assert found == [
        ("xone", "xdut.xone.xm1", ("xdut.inner", "a", "0", "0")),
        ("xone", "xdut.xone.xm2", ("xdut.inner", "xdut.xone.mid", "vdd", "vdd")),
        ("xtwo", "xdut.xtwo.xm1", ("b", "xdut.inner", "0", "0")),
        ("xtwo", "xdut.xtwo.xm2", ("b", "xdut.xtwo.mid", "vdd", "vdd")),
    ]


def test_netlist_without_its_top_fails():
    with pytest.raises(RecordError):
        soa.devices(NETLIST.replace("Xdut", "Xother"))


def raw(path, names, values, flags="real"):
    header = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(values)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode())
        handle.write(np.array(values, dtype="<f8").tobytes())
    return str(path)


def test_block_maxima_from_a_rawfile_in_both_orders(tmp_path):
    time = np.linspace(0, 1e-9, 50)
    swing = np.sin(2 * np.pi * 2e9 * time)
    columns = {"time": time, "v(a)": 0.6 + 0.1 * swing, "v(b)": 1.0 + 0.55 * swing, "v(vdd)": np.full(50, 1.32),
               "v(xdut.inner)": 0.9 + 0.2 * swing, "v(xdut.xone.mid)": np.full(50, 0.3), "v(xdut.xtwo.mid)": np.full(50, 1.2)}
    for order in (list(columns), ["time"] + list(columns)[:0:-1]):
        nodes = soa.read_raw(raw(tmp_path / "a.raw", order, np.array([columns[name] for name in order]).T))
        maxima = soa.block_maxima(nodes, soa.devices(NETLIST))
        assert maxima["xtwo"][0] == pytest.approx(1.55, abs=2e-3)
        assert maxima["xtwo"][1:] in (("xdut.xtwo.xm1", "vds"), ("xdut.xtwo.xm1", "vdb"))
        assert maxima["xone"][0] == pytest.approx(1.1, abs=2e-3)


def test_truncated_or_complex_rawfile_fails(tmp_path):
    path = raw(tmp_path / "a.raw", ["time", "v(a)"], [[0, 1], [1, 2], [2, 3]])
    content = open(path, "rb").read()
    open(path, "wb").write(content[:-4])
    with pytest.raises(RecordError):
        soa.read_raw(path)
    with pytest.raises(RecordError):
        soa.read_raw(raw(tmp_path / "b.raw", ["time", "v(a)"], [[0, 1], [1, 2]], flags="complex"))


def test_missing_node_in_the_rawfile_fails(tmp_path):
    nodes = soa.read_raw(raw(tmp_path / "a.raw", ["time", "v(a)"], [[0, 1], [1, 2]]))
    with pytest.raises(RecordError):
        soa.block_maxima(nodes, soa.devices(NETLIST))
