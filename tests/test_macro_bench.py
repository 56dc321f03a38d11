"""Macro bench helpers"""

import math
from pathlib import Path

import numpy as np
import pytest

from akaveil import enrolment, macro_bench, measure, model, timing
from test_measure import known_key, precharge_falls, row_rises, synthetic_read, waves_of

CASES = Path(__file__).resolve().parent / "cases"

NETLIST = """* cells
.subckt akaveil_reference VDDA VSS EN VBP LOOP_OUT LOOP_IN
xpdio VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnk1 VBP LOOP_IN RS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xodd VDDA EN X VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrev VDDA EN X VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1 RS VSS VSS sky130_fd_pr__res_high_po_0p35 l=48
.ends akaveil_reference
.subckt akaveil_bias VDDA VSS EN VBP VBIAS VMID VBLEED VNW
xn1 VBIAS VBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends akaveil_bias
.subckt akaveil_column VDDA VSS EN_B VBIAS VBLEED VMID VNW ROW0 PRE STROBE BIT
X0 xcell0_v3 ROW0 read VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X7 xlatch_q1 EN_B xlatch_q2 VDDA sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X8 read PRE VMID VSS sky130_fd_pr__nfet_01v8 ad=0.122 pd=1.42 as=0.122 ps=1.42 w=0.42 l=0.15
X9 xlatch_vmidl PRE VMID VSS sky130_fd_pr__nfet_01v8 ad=0.122 pd=1.42 as=0.122 ps=1.42 w=0.42 l=0.15
X61 VDDA EN_B xfollower_drain VDDA sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X90 xcell0_v2 xcell0_vm1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2
X162 VSS VBLEED vvdd VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2
Cw0 read VSS 1e-15
.ends akaveil_column
"""

SCHEMATIC = """* schematic column
.subckt akaveil_follower VDDA VSS EN_B VBIAS VBLEED VVDD
xhd DRAIN EN_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnat1 DRAIN VBIAS VVDD VSS sky130_fd_pr__nfet_03v3_nvt w=1.26 l=0.9 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xbl VVDD VBLEED VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends akaveil_follower
.subckt akaveil_column VDDA VSS EN_B VBIAS VBLEED VMID VNW ROW0 PRE STROBE BIT
xfollower VDDA VSS EN_B VBIAS VBLEED VVDD akaveil_follower
xcell0 VVDD VSS VNW ROW0 READ akaveil_cell
xlatch VDDA VSS EN_B PRE STROBE VMID READ BIT akaveil_latch
.ends akaveil_column
"""

# The same netlist with a bias device on VDDA, for the block split
SUPPLIED = NETLIST.replace("xn1 VBIAS VBIAS VSS VSS", "xn1 VDDA VBIAS VSS VSS")

DRAWN = macro_bench.column_naming(NETLIST)
SCHEMATIC_NAMING = macro_bench.column_naming(SCHEMATIC)


@pytest.fixture
def bench_environment(monkeypatch, tmp_path):
    """The signoff environment of a run at tt on seed 1, with the netlist in tmp_path."""
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(NETLIST)
    environment = {"SIGNOFF_HEADER": "/h.spice", "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
                   "SIGNOFF_SEED": "1", "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("AKAVEIL_ENROLL", raising=False)
    return tmp_path


def test_supply_devices():
    print("devices on VDDA, a PMOS named drain-first on VDDA too")
    found = macro_bench.supply_devices(NETLIST, "akaveil_reference")
    print(f"  {found}")
    assert found == [
        ("xpdio", "sky130_fd_pr__pfet_01v8"),
        ("xodd", "sky130_fd_pr__nfet_01v8"),
        ("xrev", "sky130_fd_pr__pfet_01v8"),
    ]


def test_supply_devices_refuses_a_block_without_supply_devices():
    print("a block with no device on VDDA, and a missing block, fail")
    with pytest.raises(macro_bench.BenchError, match="no device"):
        macro_bench.supply_devices(NETLIST, "akaveil_bias")
    with pytest.raises(macro_bench.BenchError, match="not in the netlist"):
        macro_bench.supply_devices(NETLIST, "akaveil_latch")


def test_block_currents_split_the_supply():
    print("known block currents come back, and the latch takes the remainder")
    time = np.linspace(0.0, 2e-6, 201)
    on = (time >= 0.5e-6) & (time <= 1.5e-6)

    def flat(amps):
        return np.where(on, amps, 0.0)

    waves = {"time": time}
    headers = [f"@h{c}" for c in range(16)]
    bleeds = [f"@b{c}" for c in range(16)]
    waves.update({name: flat(0.15e-6) for name in headers} | {name: flat(0.1e-6) for name in bleeds})
    waves["@r1"] = flat(0.2e-6)
    waves["@r2"] = flat(0.3e-6)
    waves["@g1"] = flat(1.5e-6)
    total = 0.5e-6 + 1.5e-6 + 16 * 0.15e-6 + 0.7e-6
    waves["i(vdda)"] = flat(-total)
    blocks = {"reference": ["@r1", "@r2"], "bias": ["@g1"]}

    currents = macro_bench.block_currents(waves, headers, bleeds, blocks, 0.5e-6, 1.5e-6)
    print(f"  {currents}")
    assert currents["reference"] == pytest.approx(0.5, rel=1e-9)
    assert currents["bias"] == pytest.approx(1.5, rel=1e-9)
    assert currents["follower"] == pytest.approx(1.6, rel=1e-9)
    assert currents["array"] == pytest.approx(0.8, rel=1e-9)
    assert currents["latch"] == pytest.approx(0.7, rel=1e-9)


def test_block_currents_refuse_a_missing_waveform():
    print("a device current that the transient did not save fails")
    time = np.linspace(0.0, 1e-6, 11)
    waves = {"time": time, "i(vdda)": np.zeros_like(time), "@r": np.zeros_like(time)}
    with pytest.raises(KeyError):
        macro_bench.block_currents(waves, ["@h0"], ["@b0"], {"reference": ["@r"], "bias": ["@r"]}, 0.0, 1e-6)


def test_node_names_follow_the_macro():
    print("probe names match the macro's instance names, flat in the drawn column")
    assert not SCHEMATIC_NAMING.flat and DRAWN.flat
    assert DRAWN.cell(7, 3, "vm1") == "xmacro.xcol3.xcell7_vm1"
    assert DRAWN.vmidl(12) == "xmacro.xcol12.xlatch_vmidl"
    assert SCHEMATIC_NAMING.cell(7, 3, "vm1") == "xmacro.xcol3.xcell7.vm1"
    assert SCHEMATIC_NAMING.vmidl(12) == "xmacro.xcol12.xlatch.vmidl"
    assert macro_bench.read_node(4) == "xmacro.xcol4.read"
    assert macro_bench.vvdd_node(15) == "xmacro.xcol15.vvdd"
    assert macro_bench.device_current("xmacro.xbias", "xpb1", "sky130_fd_pr__pfet_01v8") == \
        "@m.xmacro.xbias.xpb1.msky130_fd_pr__pfet_01v8[id]"
    assert macro_bench.macro_instance().split()[:4] == ["xmacro", "vdda", "vddd", "0"]
    assert measure.COLUMNS == macro_bench.COLUMNS


def test_drawn_names_are_in_the_extracted_netlist():
    print("the flat names of READ, VMIDL, V2 and V3 are nodes of the drawn column")
    nodes = {word.lower() for line in NETLIST.splitlines() for word in line.split()[1:5]}
    for name in (DRAWN.vmidl(0), macro_bench.read_node(0), DRAWN.cell(0, 0, "v2"), DRAWN.cell(0, 0, "v3")):
        assert name.removeprefix("xmacro.xcol0.") in nodes, name


def test_transient_saves_the_read_path():
    print("the transient saves PRE, ROW, VNW, every VVDD, READ, VMIDL, V2 and V3, and writes them all")
    saves, headers, bleeds, blocks = macro_bench.transient_saves(SUPPLIED, DRAWN)
    assert blocks["bias"] == ["@m.xmacro.xbias.xn1.msky130_fd_pr__nfet_01v8[id]"]
    expected = ["v(pre)", "v(row0)", "v(row15)", "v(xmacro.vnw)", "v(xmacro.vmid)", "v(xmacro.vbp)"]
    expected += [f"v(xmacro.xcol{c}.vvdd)" for c in range(16)] + [f"v(xmacro.xcol{c}.read)" for c in range(16)]
    expected += [f"v(xmacro.xcol{c}.xlatch_vmidl)" for c in range(16)]
    expected += [f"v(xmacro.xcol{c}.xcell{r}_{node})" for r in range(16) for c in range(16) for node in ("v2", "v3")]
    for name in expected:
        assert saves.count(name) == 1, name
    assert not any("vpre" in name for name in saves)
    assert set(headers + bleeds) <= set(saves)
    assert headers[5] == "@m.xmacro.xcol5.x61.msky130_fd_pr__pfet_01v8[id]"
    assert bleeds[5] == "@m.xmacro.xcol5.x162.msky130_fd_pr__nfet_01v8[id]"
    assert len(saves) == len(set(saves))
    deck = macro_bench.transient_deck("/h.spice", "/n.spice", "sequencer.vvp", saves, "macro.txt", 27.1)
    lines = deck.splitlines()
    save_line = next(line for line in lines if line.startswith("save "))
    write_line = next(line for line in lines if line.startswith("wrdata "))
    assert save_line.split()[1:] == saves
    assert write_line.split()[2:] == saves
    assert ".tran 5n 27.1u" in lines


def test_schematic_saves_name_the_latch_inside_the_column():
    print("in the schematic column VMIDL and the cell stages sit one level down")
    netlist = SUPPLIED.replace(".subckt akaveil_column", ".subckt akaveil_other") + SCHEMATIC
    saves, headers, bleeds, _ = macro_bench.transient_saves(netlist, SCHEMATIC_NAMING)
    assert "v(xmacro.xcol7.xlatch.vmidl)" in saves and "v(xmacro.xcol7.read)" in saves
    assert "v(xmacro.xcol7.xcell2.v3)" in saves and "v(xmacro.xcol7.xcell2.v2)" in saves
    assert headers[0] == "@m.xmacro.xcol0.xfollower.xhd.msky130_fd_pr__pfet_01v8[id]"


def test_read_vectors_cover_the_rules():
    print("the read's labels are exactly the rule's, and every vector it names is saved")
    vectors = macro_bench.read_vectors(DRAWN)
    assert set(vectors["nodes"]) == set(measure.NODE_LABELS)
    assert vectors["nodes"]["vnw"] == "v(xmacro.vnw)"
    assert vectors["nodes"]["vmid"] == "v(xmacro.vmid)"
    assert vectors["nodes"]["vvdd15"] == "v(xmacro.xcol15.vvdd)"
    assert vectors["read_lines"][3] == "v(xmacro.xcol3.read)"
    assert vectors["references"][3] == "v(xmacro.xcol3.xlatch_vmidl)"
    assert vectors["stage3"][9][2] == "v(xmacro.xcol2.xcell9_v3)"
    saves, _, _, _ = macro_bench.transient_saves(SUPPLIED, DRAWN)
    named = [*vectors["nodes"].values(), *vectors["read_lines"], *vectors["references"]]
    named += [name for row in vectors["stage3"] for name in row] + [f"v(row{r})" for r in range(16)]
    assert set(named) <= set(saves)


def test_operating_point_probes_the_well():
    print("the operating point prints VNW, VPW, every VVDD and every cell's three stages, and no VPRE")
    probes = macro_bench.op_probes(DRAWN)
    assert "xmacro.vnw" in probes and "xmacro.vpw" in probes
    assert len(probes) == 256 * 3 + 16 + 5
    deck = macro_bench.op_deck("/h.spice", "/n.spice", probes)
    assert "print v(xmacro.vnw)" in deck.splitlines()
    assert "print v(xmacro.xcol9.xcell4_v2)" in deck.splitlines()
    assert not any(word in ("vpre", "v(xmacro.vpre)") for word in deck.lower().split())


@pytest.mark.parametrize("wake, precharge, evaluation, stop", [(37, 3, 8, 27.1), (10, 2, 5, 18.0)])
def test_run_length_follows_the_sequencer(wake, precharge, evaluation, stop):
    print(f"a wait of {wake} cycles and rows of {precharge} + {evaluation} + 2 cycles end the run at {stop} us")
    parameters = {"WAKE_CYCLES": wake, "PRE_CYCLES": precharge, "EVAL_CYCLES": evaluation}
    assert macro_bench.stop_us(parameters) == pytest.approx(stop, abs=1e-9)


def test_sequencer_takes_the_rtl_defaults(monkeypatch, tmp_path):
    print("the sequencer is compiled with the RTL's own parameter values")
    calls = []
    monkeypatch.setattr(macro_bench.subprocess, "run", lambda command, check: calls.append(command))
    parameters = timing.sequencer_defaults()
    macro_bench.compile_sequencer(tmp_path, parameters)
    overrides = sorted(word for word in calls[0] if word.startswith("-P"))
    assert overrides == sorted(f"-Pakaveil_sequencer_cosim.{name}={value}" for name, value in parameters.items())
    assert len(overrides) == 3


def cell_deck_text():
    netlist = (CASES / "akaveil_cell.spice").read_text()
    cell = macro_bench.open_cell(netlist)
    load = macro_bench.READ_LOAD
    return cell, load, macro_bench.cell_deck("/run/header.spice", "/run/netlist.spice", cell, load, 0.5612, 0.3387, 0.3712)


def test_cell_deck_opens_stage_2():
    print("the cell copy moves only stage 2's gate to G2 and keeps every other terminal")
    cell, load, _ = cell_deck_text()
    devices = {line.split()[0]: line.split()[1:5] for line in cell}
    assert devices["xn1"] == ["vm1", "vm1", "0", "vpw"]
    assert devices["xp1"] == ["vm1", "vm1", "vvdd", "vnw"]
    assert devices["xn2"] == ["v2", "g2", "0", "vpw"]
    assert devices["xp2"] == ["v2", "g2", "vvdd", "vnw"]
    assert devices["xn3a"] == ["v3", "v2", "0", "vpw"]
    assert devices["xp3b"] == ["v3", "v2", "vvdd", "vnw"]
    assert devices["xsw"] == ["read", "0", "v3", "vpw"]
    assert sum("g2" in line.split() for line in cell) == 2
    assert all("w=" in line and "ad=" in line for line in cell)
    assert load == "xread read 0 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45"


def test_cell_deck_runs_noise_on_one_thread_without_klu():
    print("the cell deck includes the header and netlist, uses one thread and no KLU, and runs .ac and .noise")
    cell, load, deck = cell_deck_text()
    lines = deck.splitlines()
    assert lines[0] == "* akaveil one-cell gain and noise"
    assert lines[1:3] == ['.include "/run/header.spice"', '.include "/run/netlist.spice"']
    assert "klu" not in deck.lower()
    assert lines.count("set num_threads=1") == 1
    assert not any(line.lower().startswith("set num_threads") and line != "set num_threads=1" for line in lines)
    assert "vrail vvdd 0 0.5612" in lines and "vwell vnw 0 0.3387" in lines and "vpwell vpw 0 0.3712" in lines
    assert "vinject inj vm1 dc 0 ac 1" in lines and "ccouple inj g2 1" in lines and "lbias v2 g2 1e12" in lines
    assert "noise v(v2) vinject dec 20 1 1e+10" in lines
    assert "ac dec 10 1 1e+10" in lines
    assert load in lines and set(cell) <= set(lines)
    assert not any(line.lower().startswith("x") and "akaveil_macro" in line for line in lines)


def test_open_cell_refuses_a_cell_it_cannot_open():
    print("a cell without VPW, or without a stage-2 pair, fails")
    netlist = (CASES / "akaveil_cell.spice").read_text()
    old_ports = netlist.replace(".subckt akaveil_cell VVDD VSS VNW VPW ROW READ", ".subckt akaveil_cell VVDD VSS VNW ROW READ")
    with pytest.raises(macro_bench.BenchError, match="ports"):
        macro_bench.open_cell(old_ports)
    no_pmos = "\n".join(line for line in netlist.splitlines() if not line.startswith("xp2 "))
    with pytest.raises(macro_bench.BenchError, match="stage 2"):
        macro_bench.open_cell(no_pmos)
    with pytest.raises(macro_bench.BenchError, match="not in the netlist"):
        macro_bench.open_cell(NETLIST)


def test_follower_devices_found_by_their_connections():
    print("header and bleed of the drawn column and of the schematic follower")
    header, bleed = macro_bench.follower_devices(NETLIST, DRAWN)
    print(f"  drawn: {header}, {bleed}")
    assert header == ("", "x61", "sky130_fd_pr__pfet_01v8")
    assert bleed == ("", "x162", "sky130_fd_pr__nfet_01v8")
    header, bleed = macro_bench.follower_devices(SCHEMATIC, SCHEMATIC_NAMING)
    print(f"  schematic: {header}, {bleed}")
    assert header == (".xfollower", "xhd", "sky130_fd_pr__pfet_01v8")
    assert bleed == (".xfollower", "xbl", "sky130_fd_pr__nfet_01v8")


def test_follower_devices_refuse_a_column_without_them():
    print("a column with no header, no bleed or two headers fails")
    with pytest.raises(macro_bench.BenchError, match="0 headers"):
        macro_bench.follower_devices(NETLIST.replace("X61 VDDA EN_B", "X61 VDDA EN"), DRAWN)
    with pytest.raises(macro_bench.BenchError, match="0 bleeds"):
        macro_bench.follower_devices(NETLIST.replace("X162 VSS VBLEED vvdd", "X162 VSS VBLEED other"), DRAWN)
    with pytest.raises(macro_bench.BenchError, match="2 headers"):
        macro_bench.follower_devices(NETLIST.replace("X7 xlatch_q1 EN_B", "X7 VDDA EN_B"), DRAWN)


def test_cell_results_from_a_hand_run():
    print("gain and noise from the cell deck run by hand at tt (no mismatch, VVDD 0.56 V, VNW 0.34 V)")
    log = (CASES / "cell_tt.log").read_text()
    gain, noise = macro_bench.cell_results(log, CASES / "cell_ac_tt.txt", CASES / "cell_noise_tt.txt")
    print(f"  gain {gain:.4f}, noise {noise * 1e3:.4f} mV")
    assert gain == pytest.approx(10.85993237, rel=1e-9)
    assert noise == pytest.approx(3.354386446e-3 / 10.85993237, rel=1e-9)
    with pytest.raises(macro_bench.BenchError, match="onoise_total"):
        macro_bench.cell_results(log.replace("onoise_total", "onoise_other"), CASES / "cell_ac_tt.txt",
                                 CASES / "cell_noise_tt.txt")


def one_pole(frequency, low, corner):
    return low / np.sqrt(1 + (frequency / corner) ** 2)


def test_cell_figures_refer_the_noise_by_the_gain():
    print("flat gain of 12 and one-pole noise: noise is onoise_total / 12")
    frequency = np.logspace(0, 10, 101)
    noise_frequency = np.logspace(0, 10, 201)
    gain, noise = macro_bench.cell_figures(frequency, one_pole(frequency, 12.0, 5e4), noise_frequency,
                                           one_pole(noise_frequency, 2e-5, 5e4), 3.6e-3)
    assert gain == pytest.approx(12.0, rel=1e-6)
    assert noise == pytest.approx(0.3e-3, rel=1e-6)


def test_cell_figures_refuse_a_short_band_and_a_sloping_gain():
    print("noise still flat at the band top, gain falling in the first decade, and a NaN total fail")
    frequency = np.logspace(0, 10, 101)
    noise_frequency = np.logspace(0, 10, 201)
    flat_gain = one_pole(frequency, 12.0, 5e4)
    with pytest.raises(macro_bench.BenchError, match="band"):
        macro_bench.cell_figures(frequency, flat_gain, noise_frequency,
                                 one_pole(noise_frequency, 2e-5, 5e9), 3.6e-3)
    with pytest.raises(macro_bench.BenchError, match="flat"):
        macro_bench.cell_figures(frequency, one_pole(frequency, 12.0, 3.0), noise_frequency,
                                 one_pole(noise_frequency, 2e-5, 5e4), 3.6e-3)
    with pytest.raises(macro_bench.BenchError, match="onoise_total"):
        macro_bench.cell_figures(frequency, flat_gain, noise_frequency,
                                 one_pole(noise_frequency, 2e-5, 5e4), math.nan)


def test_read_sweep_refuses_garbled_files(tmp_path):
    print("a sweep with the wrong header, a bad number or a falling frequency fails")
    good = "frequency cell_gain\n1 10\n10 10\n"
    cases = {
        "header": "frequency other\n1 10\n10 10\n",
        "number": "frequency cell_gain\n1 10\n10 abc\n",
        "rise": "frequency cell_gain\n10 10\n1 10\n",
        "short": "frequency cell_gain\n1 10\n",
    }
    path = tmp_path / "good.txt"
    path.write_text(good)
    frequency, gain = macro_bench.read_sweep(path, "frequency", "cell_gain")
    assert list(frequency) == [1.0, 10.0] and list(gain) == [10.0, 10.0]
    for name, text in cases.items():
        path = tmp_path / f"{name}.txt"
        path.write_text(text)
        with pytest.raises(macro_bench.BenchError):
            macro_bench.read_sweep(path, "frequency", "cell_gain")
    with pytest.raises(macro_bench.BenchError):
        macro_bench.read_sweep(tmp_path / "absent.txt", "frequency", "cell_gain")


def agreement_case(vvdd_step_mv, vnw_step_mv):
    """Transient and operating point that differ on VVDD of column 6 and on VNW by known steps."""
    time = np.array([0.0, 1e-6, 2e-6])
    op_values, waves = {}, {"time": time}
    probes = [DRAWN.cell(r, c, "vm1") for r, c in macro_bench.FINGERPRINT_CELLS]
    probes += [macro_bench.vvdd_node(c) for c in range(16)] + ["xmacro.vnw", "xmacro.vpw"]
    for index, node in enumerate(probes):
        op_values[f"v({node})"] = 0.3 + 0.01 * index
        waves[f"v({node})"] = np.full(3, 0.3 + 0.01 * index)
    waves["v(xmacro.xcol6.vvdd)"] = waves["v(xmacro.xcol6.vvdd)"] + np.array([0.0, vvdd_step_mv, 0.0]) * 1e-3
    waves["v(xmacro.vnw)"] = waves["v(xmacro.vnw)"] + np.array([0.0, vnw_step_mv, 0.0]) * 1e-3
    return waves, op_values


@pytest.mark.parametrize("vvdd_step_mv, vnw_step_mv, worst", [(3.0, -6.0, 6.0), (-6.0, 3.0, 6.0), (4.0, -2.0, 4.0)])
def test_transient_agreement_covers_vnw(vvdd_step_mv, vnw_step_mv, worst):
    print(f"VVDD 6 off by {vvdd_step_mv} mV and VNW by {vnw_step_mv} mV at the sample")
    waves, op_values = agreement_case(vvdd_step_mv, vnw_step_mv)
    assert macro_bench.transient_agreement(waves, op_values, 1e-6, DRAWN) == pytest.approx(worst, abs=1e-9)
    assert macro_bench.transient_agreement(waves, op_values, 0.5e-6, DRAWN) == pytest.approx(worst / 2, abs=1e-9)


def test_transient_agreement_refuses_a_missing_node():
    print("a transient without VNW and an operating point without VNW fail")
    waves, op_values = agreement_case(0.0, 0.0)
    partial = dict(waves)
    del partial["v(xmacro.vnw)"]
    with pytest.raises(macro_bench.BenchError, match="vnw"):
        macro_bench.transient_agreement(partial, op_values, 1e-6, DRAWN)
    del op_values["v(xmacro.vnw)"]
    with pytest.raises(macro_bench.BenchError, match="vnw"):
        macro_bench.transient_agreement(waves, op_values, 1e-6, DRAWN)


def test_bench_refuses_an_enrolment_without_vnw(monkeypatch, bench_environment, capsys):
    print("an enrolment file from before VNW stops the bench before any simulation")
    monkeypatch.setattr(macro_bench, "ENROLMENT", CASES / "enrolled_keys_without_vnw.json")
    monkeypatch.setattr(macro_bench, "operating_point", lambda *args: pytest.fail("the bench simulated"))
    assert macro_bench.main([]) == 1
    error = capsys.readouterr().err
    print(f"  {error.strip()}")
    assert "seed 1 has no" in error and "make enroll" in error


def run_bench(monkeypatch, folder, capsys, key, against=(), **read_options):
    """Run the bench's main on a synthetic read, with the cells of against read opposite to their operating point.

    Three cells whose bit is 1 have a stage-1 offset of 0.5 mV, so they are
    marginal, and every cell whose bit is 0 has V3 in the linear range.
    """
    read = synthetic_read(key, **read_options)
    vectors = macro_bench.read_vectors(DRAWN)
    waves = waves_of(read, vectors)

    # Give the operating point the transient's levels and three marginal cells
    values = np.array(key).reshape(16, 16)
    offsets = np.where(values == 1, 5e-3, -5e-3)
    for row in (1, 8, 14):
        offsets[row, np.nonzero(values[row])[0][0]] = 0.5e-3
    vm1 = np.full((16, 16), 0.38)
    stage3 = 0.38 + np.where(values == 1, 0.2, -0.2)
    for cell in against:
        stage3[cell] = 0.76 - stage3[cell]
    op_values = {name: float(read.nodes[label][0]) for label, name in vectors["nodes"].items()}
    for r, c in macro_bench.FINGERPRINT_CELLS:
        name = f"v({DRAWN.cell(r, c, 'vm1')})"
        op_values[name] = 0.38
        waves[name] = np.full(read.time.shape, 0.38)
    fingerprint = measure.fingerprint(0.38, 0.38, 0.38, 0.45, 0.33, 0.36)
    op = {"vm1": vm1, "v2": vm1 - 10 * offsets, "stage3": stage3, "vmid": 0.38,
          "vvdd": np.full(16, 0.45), "vnw": 0.33, "vpw": 0.36, "fingerprint": fingerprint, "values": op_values, "cpu": 1.0}

    # Move the rails by 1 mV in the model's steps and leave the cells
    op["steps"] = {name: dict(op, vvdd=np.full(16, 0.45 + step)) for name, step in (("supply", 1e-3), ("temp", -1e-3))}
    margins = model.decision_margin(op["vm1"], op["v2"], op["stage3"], 0.38, 0.45, 9.0)

    # Draw 5 uA from VDDA, split among the blocks
    on = np.where((read.time >= 0.3e-6) & (read.time <= 12e-6), 1.0, 0.0)
    headers = [f"@h{c}" for c in range(16)]
    bleeds = [f"@b{c}" for c in range(16)]
    waves.update({name: 0.15e-6 * on for name in headers} | {name: 0.1e-6 * on for name in bleeds})
    waves.update({"@r": 0.5e-6 * on, "@g": 1.5e-6 * on, "i(vdda)": -5e-6 * on})
    blocks = {"reference": ["@r"], "bias": ["@g"]}

    enrolled = folder / "enrolled.json"
    enrolment_entry = {"key": measure.key_hex(key), "fingerprint_mv": fingerprint, "corner": "tt",
                       "margins_mv": (1e3 * margins).reshape(256).tolist(), "noise_mv": 0.3}
    enrolment.write(enrolled, {1: enrolment_entry}, "make enroll")
    monkeypatch.setattr(macro_bench, "ENROLMENT", enrolled)
    monkeypatch.setattr(macro_bench, "operating_point", lambda *args: op)
    monkeypatch.setattr(macro_bench, "cell_bench", lambda *args: {"gain": 9.0, "noise": 0.3e-3, "cpu": 2.0})
    monkeypatch.setattr(macro_bench, "transient", lambda *args: (waves, headers, bleeds, blocks, 3.0))

    assert macro_bench.main([]) == 0
    output = capsys.readouterr().out
    print(output)
    assert not any(line.startswith(("Error", "error", "ERROR", "Fatal")) for line in output.splitlines())
    return dict(line.split(" = ") for line in output.splitlines() if " = " in line), output


def test_bench_prints_the_new_figures(monkeypatch, bench_environment, capsys):
    print("the bench's main on a synthetic read prints the marginal cells, cell noise, VNW and forward bias")
    key = known_key()
    figures, output = run_bench(monkeypatch, bench_environment, capsys, key)
    assert figures["marginal_cells"] == "3"
    assert figures["stage3_linear_cells"] == str(256 - sum(key))
    assert figures["bits_against_op"] == "0"
    assert figures["unsettled_misreads"] == "0"
    assert figures["precharge_error_max_mv"] == "0.0000"
    assert figures["valid_bits"] == "256"
    assert figures["cell_gain"] == "9.0000"
    assert figures["cell_noise_mv"] == "0.3000"
    assert figures["forward_bias_max_mv"] == "120.0000"
    assert figures["fingerprint_vnw_mv"] == "330.0000"
    assert figures["fingerprint_tran_op_mv"] == "0.0000"
    assert figures["fingerprint_enrolled_mv"] == "0.0000"
    assert figures["flipped_bits"] == "0"
    assert "macro: the cell noise is an estimate from .noise" in output
    assert not any(line.startswith("misread ") for line in output.splitlines())

    # Check the model's figures beside the transistors'
    assert figures["flip_pct"] == "0.0000"
    assert figures["model_flip_pct"] == "0.0000"
    assert figures["model_agreement_pp"] == "0.0000"
    assert figures["model_key_against_read_bits"] == "0.0000"
    assert figures["follower_supply_mv_per_v"] == "10.0000"
    assert figures["follower_temp_mv_per_c"] == "-0.1000"
    assert float(figures["inter_die_hd_pct"]) == pytest.approx(2 * 100 * np.mean(key) * (1 - np.mean(key)), abs=1.0)
    assert (bench_environment / "model_parameters.json").exists()


def test_bench_traces_each_misread(monkeypatch, bench_environment, capsys):
    print("two cells read against their operating point, one of them still on the other side as its row rose")
    key = known_key()
    falls, rises = precharge_falls(), row_rises()

    def leaving(cell, lead):
        side = 0.58 if key[16 * cell[0] + cell[1]] else 0.18
        return lambda time: np.where(time < rises[cell[0]] - lead, side, 0.76 - side)

    bumps = {3: [(falls[2] - 30e-9, falls[2] + 3e-9, 0.4e-3)], 12: [(falls[9] - 30e-9, falls[9] + 3e-9, -0.7e-3)]}
    figures, output = run_bench(monkeypatch, bench_environment, capsys, key, against=((2, 3), (9, 12)),
                                stage3_shapes={(2, 3): leaving((2, 3), 5e-9), (9, 12): leaving((9, 12), 15e-9)},
                                read_bumps=bumps)
    assert figures["bits_against_op"] == "2"
    assert figures["unsettled_misreads"] == "1"
    assert figures["precharge_error_max_mv"] == "0.7000"
    assert figures["valid_bits"] == "254"
    lines = [line for line in output.splitlines() if line.startswith("misread")]
    toward = ["+20.000" if key[16 * row + column] else "-20.000" for row, column in ((2, 3), (9, 12))]
    assert lines == [
        f"misread row 2 column 3: READ-VMIDL +0.400 mV as PRE falls, {toward[0]} mV 2 ns before the strobe, "
        "cell unsettled",
        f"misread row 9 column 12: READ-VMIDL -0.700 mV as PRE falls, {toward[1]} mV 2 ns before the strobe, "
        "cell settled",
    ]
    order = [line.split(" = ")[0] for line in output.splitlines()]
    assert order.index("unsettled_misreads") == order.index("bits_against_op") + 1
