from pathlib import Path

import pytest

from receiver_measure import ir_drop
from receiver_measure import rc_network as rc
from receiver_measure.waveform import MeasurementError

CASES = Path("tests/cases")

# the supplies of the test networks, which have no vcore
NETWORK_SUPPLIES = ("vdd", "vss")


def network(name):
    return rc.read_extraction(CASES / f"{name}.spice", CASES / f"{name}_nodes.txt")


def drops(point):
    extracted = network("ir_drop_network")
    stacks = {supply: rc.contact_stacks(extracted, supply) for supply in NETWORK_SUPPLIES}
    values = ir_drop.read_operating_point(CASES / point)
    return rc.drop_figures(stacks, ir_drop.core_voltages(values, extracted)), values


# Drop of a hand-solved network
#
# Unit A draws 1 mA and unit B 2 mA from vdd through a 2 ohm rail piece each,
# so B's stack top sits at 1.8 - 3 mA x 2 - 2 mA x 2 = 1.790 V. B's stack
# (10 + 60 ohm at 2 mA) drops 140 mV. On vss, 1 and 2 mA through 1 and 3 ohm
# give 9 mV and B's stack 96 mV; doubling both currents gives 18 and 192 mV.

def test_drop_of_a_known_network():
    figures, values = drops("ir_drop_point_vdd_worse.txt")
    assert figures["vdd_drop_mv"] == pytest.approx(10.0, abs=3e-3)
    assert figures["vss_drop_mv"] == pytest.approx(9.0, abs=3e-3)
    assert figures["vdd_contact_drop_mv"] == pytest.approx(140.0, abs=3e-3)
    assert figures["vss_contact_drop_mv"] == pytest.approx(96.0, abs=3e-3)
    assert ir_drop.core_current_ma(values, "op_rc") == pytest.approx(3.0)


def test_vcore_drops_like_vdd(tmp_path):
    # the same network and point with vdd renamed vcore: the drop reads positive, 10 mV
    for name in ("ir_drop_network.spice", "ir_drop_network_nodes.txt", "ir_drop_point_vdd_worse.txt"):
        (tmp_path / name).write_text((CASES / name).read_text().replace("vdd", "vcore"))
    extracted = rc.read_extraction(tmp_path / "ir_drop_network.spice", tmp_path / "ir_drop_network_nodes.txt")
    stacks = {supply: rc.contact_stacks(extracted, supply) for supply in ("vcore", "vss")}
    values = ir_drop.read_operating_point(tmp_path / "ir_drop_point_vdd_worse.txt")
    figures = rc.drop_figures(stacks, ir_drop.core_voltages(values, extracted))
    assert figures["vcore_drop_mv"] == pytest.approx(10.0, abs=3e-3)
    assert figures["vcore_contact_drop_mv"] == pytest.approx(140.0, abs=3e-3)
    assert figures["drop_mv"] == pytest.approx(10.0, abs=3e-3)
    assert "vdd_drop_mv" not in figures


def test_worse_supply_is_picked_either_way():
    vdd_worse, _ = drops("ir_drop_point_vdd_worse.txt")
    assert vdd_worse["drop_mv"] == pytest.approx(10.0, abs=3e-3)
    vss_worse, _ = drops("ir_drop_point_vss_worse.txt")
    assert vss_worse["vdd_drop_mv"] == pytest.approx(10.0, abs=3e-3)
    assert vss_worse["vss_drop_mv"] == pytest.approx(18.0, abs=3e-3)
    assert vss_worse["drop_mv"] == pytest.approx(18.0, abs=3e-3)
    assert vss_worse["vss_contact_drop_mv"] == pytest.approx(192.0, abs=3e-3)


def test_dummies_have_no_stack():
    extracted = network("ir_drop_network")
    for supply in NETWORK_SUPPLIES:
        stacks = rc.contact_stacks(extracted, supply)
        assert sorted(stack.terminal for stack in stacks) == [f"{supply}.t1", f"{supply}.t2"]
        assert {stack.terminal: stack.top for stack in stacks} == {f"{supply}.t1": f"{supply}.n1",
                                                                   f"{supply}.t2": f"{supply}.n2"}


def test_shorted_stacks_keep_the_rails():
    extracted = network("ir_drop_network")
    stacks = [stack for supply in NETWORK_SUPPLIES for stack in rc.contact_stacks(extracted, supply)]
    shorted = rc.stack_resistors(extracted, stacks)
    assert shorted == {"r3", "r4", "r5", "r6", "r13", "r14", "r15", "r16"}
    text = rc.subcircuit(extracted, "lnta_core_rc", ["vdd", "vss", "in", "out"], shorted)
    lines = text.splitlines()
    assert lines[0] == ".subckt lnta_core_rc vdd vss in out"
    assert lines[-1] == ".ends lnta_core_rc"
    assert "r4 vdd.n3 vdd.n1 0.001" in lines
    assert "r1 vdd vdd.n1 2" in lines
    assert "floating" not in text.lower()


def test_short_names_reach_every_piece_and_device():
    extracted = network("ir_drop_network")
    names = ir_drop.short_names(extracted)
    assert "vdd.t1" in names and "vdd.n1" in names and "vdd" not in names and "vss" not in names
    assert len(set(names.values())) == len(names)
    lines = rc.subcircuit(extracted, "lnta_core_rc", ["vdd", "vss", "in", "out"], names=names).splitlines()
    assert f"r1 vdd {names['vdd.n1']} 2" in lines
    device = f"x1 {names['out']} {names['in']} {names['vdd.t1']} {names['vdd.t3']} sky130_fd_pr__pfet_01v8_lvt"
    assert any(line.startswith(device) for line in lines)
    assert not any(word in names for line in lines[1:-1] for word in line.split()[1:3])

    values = {f"v(xcore.{names['vdd.n1']})": 1.79, "v(vdd)": 1.8}
    assert ir_drop.core_voltages(values, extracted, names) == {"vdd.n1": 1.79, "vdd": 1.8}


def test_port_missing_from_the_netlist_fails():
    with pytest.raises(MeasurementError, match="rf_fb"):
        rc.subcircuit(network("ir_drop_network"), "lnta_core_rc", ["vdd", "vss", "rf_fb"])


# Stack tops

def test_stack_top_where_the_path_leaves_the_column():
    stacks = {stack.terminal: stack for stack in rc.contact_stacks(network("ir_drop_column"), "vdd")}
    # B leaves its column at A's via stack
    assert stacks["vdd.t2"].path == ["vdd.t2", "vdd.n5", "vdd.n4"]
    # C is fed from the second pin
    assert stacks["vdd.t3"].path == ["vdd.t3", "vdd.n7", "vdd.n8"]


def test_stack_top_stops_where_another_stripe_joins():
    # A's column goes on up the via stack to the straps, which carries B's current too
    stacks = {stack.terminal: stack for stack in rc.contact_stacks(network("ir_drop_column"), "vdd")}
    assert stacks["vdd.t1"].path == ["vdd.t1", "vdd.n1", "vdd.n2"]


def test_every_label_of_a_supply_is_a_pin():
    assert network("ir_drop_column").labels["vdd"] == 2
    assert network("ir_drop_network").labels == {"vdd": 1, "vss": 1}


# Gate resistance

def test_effective_resistance_of_a_bridge():
    resistors = [rc.Resistor(f"R{index}", ends, ohms) for index, (ends, ohms) in enumerate(
        [(("a", "b"), 10), (("b", "c"), 20), (("b", "d"), 20), (("b", "e"), 30), (("c", "e"), 40)])]
    # 10 + (20 || 20 || (30 + 40))
    assert rc.effective_resistance(resistors, {"a"}, {"c", "d"}) == pytest.approx(18.75, rel=1e-9)
    # 10 + (30 || (20 + 40)); d is a dead end
    assert rc.effective_resistance(resistors, {"a"}, {"e"}) == pytest.approx(30.0, rel=1e-9)


def test_gate_resistance_of_each_bank():
    figures = rc.gate_resistances(network("ir_drop_gates"))
    assert figures == pytest.approx({"rg_am_n_ohm": 18.75, "rg_am_p_ohm": 30.0, "rg_gmn_n_ohm": 9.0,
                                     "rg_gmn_p_ohm": 11.0, "rg_gmp_n_ohm": 2.0, "rg_gmp_p_ohm": 6.0}, rel=1e-9)


def test_gate_cut_off_from_its_pin_fails():
    resistors = [rc.Resistor("R1", ("a", "b"), 10), rc.Resistor("R2", ("c", "d"), 10)]
    with pytest.raises(MeasurementError, match="no resistive path"):
        rc.effective_resistance(resistors, {"a"}, {"b", "d"})


# Broken inputs

def test_garbled_netlist_fails():
    with pytest.raises(MeasurementError, match="3,5"):
        rc.read_extraction(CASES / "ir_drop_garbled.spice", CASES / "ir_drop_network_nodes.txt")


def test_garbled_nodes_fail():
    with pytest.raises(MeasurementError, match="ir_drop_garbled_nodes.txt:18"):
        rc.read_extraction(CASES / "ir_drop_network.spice", CASES / "ir_drop_garbled_nodes.txt")


def test_empty_extraction_fails():
    with pytest.raises(MeasurementError, match="no transistors"):
        rc.read_extraction(CASES / "ir_drop_empty.spice", CASES / "ir_drop_network_nodes.txt")
    with pytest.raises(MeasurementError, match="no nodes"):
        rc.read_extraction(CASES / "ir_drop_network.spice", CASES / "ir_drop_empty_nodes.txt")


def test_missing_files_fail():
    with pytest.raises(MeasurementError, match="missing"):
        rc.read_extraction(CASES / "no_such.spice", CASES / "ir_drop_network_nodes.txt")
    with pytest.raises(MeasurementError, match="missing"):
        rc.read_extraction(CASES / "ir_drop_network.spice", CASES / "no_such_nodes.txt")
    with pytest.raises(MeasurementError, match="not written"):
        ir_drop.read_operating_point(CASES / "no_such.raw")


def test_unplaced_node_fails():
    with pytest.raises(MeasurementError, match="no place"):
        rc.read_extraction(CASES / "ir_drop_network.spice", CASES / "ir_drop_column_nodes.txt")


def test_network_without_a_supply_fails():
    with pytest.raises(MeasurementError, match="vdd"):
        rc.contact_stacks(network("ir_drop_gates"), "vdd")


def test_missing_voltage_fails():
    extracted = network("ir_drop_network")
    stacks = {supply: rc.contact_stacks(extracted, supply) for supply in NETWORK_SUPPLIES}
    with pytest.raises(MeasurementError, match="no voltage"):
        rc.drop_figures(stacks, {"vdd": 1.8, "vss": 0.0})


def test_short_rawfile_fails(tmp_path):
    lines = (CASES / "ir_drop_point_vdd_worse.txt").read_text().splitlines()
    (tmp_path / "short.raw").write_text("\n".join(lines[:-3]) + "\n")
    with pytest.raises(MeasurementError, match="values"):
        ir_drop.read_operating_point(tmp_path / "short.raw")


def test_missing_layout_fails(tmp_path):
    with pytest.raises(MeasurementError, match="make layout"):
        ir_drop.extract(tmp_path, "ngspice()", tmp_path / "no_such.gds")


# Decks

def test_extraction_style_of_each_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_RES", raising=False)
    assert ir_drop.extraction_style("tt") == "ngspice()"
    assert ir_drop.extraction_style("ss_hot") == "ngspice(hrhc)"
    assert ir_drop.extraction_style("ff_cold") == "ngspice(lrlc)"
    with pytest.raises(MeasurementError, match="no corner"):
        ir_drop.extraction_style("fs_hot")
    monkeypatch.setenv("SIGNOFF_RES", "low")
    with pytest.raises(MeasurementError, match="signoff gives"):
        ir_drop.extraction_style("ss_hot")


def test_core_ac_instantiates_the_resistance_extracted_core():
    original = ir_drop.CORE_AC.read_text()
    deck = ir_drop.core_on(original, "lnta_core_rc")
    line = "xcore rf rf am_out gate_n gate_n gate_p gate_p out_n out_p seg_en_0 seg_en_1 vdd vss vcore lnta_core_rc"
    assert line in deck
    assert deck.replace("lnta_core_rc", "lnta_core") == original
    with pytest.raises(MeasurementError, match="xcore"):
        ir_drop.core_on(original.replace("vcore lnta_core\n", "vcore lnta_kore\n"), "lnta_core_rc")


# Capacitors of the sign-off netlist in place of extresist's own

SIGNOFF_CELL = """* extracted lnta_core
.subckt lnta_core rf rf_fb am_out gate_n gate_n_fb gate_p gate_p_fb out_n out_p seg_en_0 seg_en_1 vdd vss
X0 out_n gate_n vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.15
Cw0 out_n vss 12f
Cw1 gate_n out_n 3f
.ends lnta_core
"""


def test_signoff_capacitors_replace_the_network_own(tmp_path):
    signoff = tmp_path / "cells.spice"
    signoff.write_text(SIGNOFF_CELL)
    capacitors = ir_drop.signoff_capacitors(signoff)
    assert capacitors == ["Cw0 out_n vss 12f", "Cw1 gate_n out_n 3f"]
    extracted = network("ir_drop_network")
    own = [line for line in extracted.lines if isinstance(line, str) and line.lower().startswith("c")]
    text = rc.subcircuit(extracted, "lnta_core_rc", ("vdd", "vss"), capacitors=capacitors)
    assert own, "the test network must hold capacitors of its own"
    assert not any(line in text.splitlines() for line in own)
    assert text.count("\nCw") == 2


def test_signoff_netlist_without_capacitors_fails(tmp_path):
    signoff = tmp_path / "cells.spice"
    signoff.write_text(SIGNOFF_CELL.replace("Cw0 out_n vss 12f\n", "").replace("Cw1 gate_n out_n 3f\n", ""))
    with pytest.raises(MeasurementError):
        ir_drop.signoff_capacitors(signoff)
    signoff.write_text(SIGNOFF_CELL.replace("Cw0 out_n vss 12f", "Cw0 out_n.n3 vss 12f"))
    with pytest.raises(MeasurementError):
        ir_drop.signoff_capacitors(signoff)


def test_split_inner_net_is_read_past(tmp_path):
    nodes = (CASES / "ir_drop_network_nodes.txt").read_text().splitlines()
    nodes.insert(1, 'killnode "a_120_340#"')
    (tmp_path / "split_nodes.txt").write_text("\n".join(nodes) + "\n")
    split = rc.read_extraction(CASES / "ir_drop_network.spice", tmp_path / "split_nodes.txt")
    assert split.positions == network("ir_drop_network").positions


SWITCHED_CELL = """* extracted lnta_core with switched units
.subckt lnta_core rf rf_fb am_out gate_n gate_n_fb gate_p gate_p_fb out_n out_p seg_en_0 seg_en_1 vdd vss
X0 out_n gate_n net_5_0 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.15
X1 net_5_0 seg_en_0 vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15
X2 out_n gate_n net_5_3 vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35
X3 net_5_3 seg_en_0_b vdd vdd sky130_fd_pr__pfet_01v8 w=75 l=0.15
X4 seg_en_0_b seg_en_0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
X5 seg_en_0_b seg_en_0 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15
Cw0 out_n net_5_0 2f
Cw1 gate_n net_5_3 1f
Cw2 am_out seg_en_0_b 0.1f
Cw3 net_5_0 net_5_3 0.5f
Cw4 out_n vss 12f
.ends lnta_core
"""


def test_capacitors_to_inner_nets_go_to_their_switched_supply(tmp_path):
    signoff = tmp_path / "cells.spice"
    signoff.write_text(SWITCHED_CELL)
    assert ir_drop.signoff_capacitors(signoff) == [
        "Cw0 out_n vss 2f", "Cw1 gate_n vdd 1f", "Cw2 am_out vss 0.1f", "Cw3 vss vdd 0.5f", "Cw4 out_n vss 12f",
    ]


def test_capacitor_to_an_inner_net_with_no_switch_on_fails(tmp_path):
    signoff = tmp_path / "cells.spice"
    # with its footer gate on a signal net, the inner net has no supply in full gain
    signoff.write_text(SWITCHED_CELL.replace("X1 net_5_0 seg_en_0 vss", "X1 net_5_0 out_p vss"))
    with pytest.raises(MeasurementError, match="net_5_0"):
        ir_drop.signoff_capacitors(signoff)


def test_capacitor_to_a_shunt_load_goes_to_its_resistor_port(tmp_path):
    signoff = tmp_path / "cells.spice"
    load = ("X6 out_n load_n0_dn vss sky130_fd_pr__res_high_po_2p85 l=4\n"
            "X7 load_n0_dn seg_en_0_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15\n"
            "Cw5 load_n0_dn gate_n 0.3f\n.ends lnta_core")
    signoff.write_text(SWITCHED_CELL.replace(".ends lnta_core", load))
    assert ir_drop.signoff_capacitors(signoff)[-1] == "Cw5 out_n gate_n 0.3f"
    # with no resistor to a port, the inner net has nothing to follow
    signoff.write_text(SWITCHED_CELL.replace(".ends lnta_core", load.replace("X6 out_n", "X6 net_9")))
    with pytest.raises(MeasurementError, match="load_n0_dn"):
        ir_drop.signoff_capacitors(signoff)


# Extractions made once by make

def prebuilt_folder(root, style, layout, digest=None):
    folder = ir_drop.style_folder(style, root)
    folder.mkdir(parents=True)
    (folder / f"{ir_drop.FLAT_CELL}.spice").write_text((CASES / "ir_drop_network.spice").read_text())
    (folder / f"{ir_drop.FLAT_CELL}.res.ext").write_text((CASES / "ir_drop_network_nodes.txt").read_text())
    labels = "".join(f"ir_drop label {supply}\n" for supply, count in network("ir_drop_network").labels.items()
                     if supply in rc.SUPPLIES for _ in range(count))
    ports = "".join(f"ir_drop port {net} {index}\n" for index, net in enumerate(rc.BANKS, start=20))
    (folder / "extract_rc.log").write_text(f'{labels}{ports}Extraction style is now "{style}"\nir_drop extraction finished\n')
    (folder / ir_drop.STAMP).write_text((digest or ir_drop.layout_digest(layout)) + "\n")
    return folder


def test_prebuilt_extraction_of_the_same_layout_is_taken(tmp_path):
    layout = tmp_path / "core.gds"
    layout.write_bytes(b"drawn core")
    prebuilt_folder(tmp_path / "rc", "ngspice(hrhc)", layout)
    taken = ir_drop.prebuilt_network("ngspice(hrhc)", layout, tmp_path / "rc")
    assert len(taken.resistors) == len(network("ir_drop_network").resistors)
    assert ir_drop.prebuilt_network("ngspice(lrlc)", layout, tmp_path / "rc") is None


def test_prebuilt_extraction_of_another_layout_is_not_taken(tmp_path):
    layout = tmp_path / "core.gds"
    layout.write_bytes(b"drawn core")
    prebuilt_folder(tmp_path / "rc", "ngspice()", layout, digest="0" * 64)
    assert ir_drop.prebuilt_network("ngspice()", layout, tmp_path / "rc") is None


def test_prebuilt_extraction_in_another_style_fails(tmp_path):
    layout = tmp_path / "core.gds"
    layout.write_bytes(b"drawn core")
    folder = prebuilt_folder(tmp_path / "rc", "ngspice(hrhc)", layout)
    log = folder / "extract_rc.log"
    log.write_text(log.read_text().replace("ngspice(hrhc)", "ngspice(lrlc)"))
    with pytest.raises(MeasurementError, match="style ngspice\\(hrhc\\)"):
        ir_drop.prebuilt_network("ngspice(hrhc)", layout, tmp_path / "rc")


def test_style_folders():
    assert ir_drop.style_folder("ngspice()").name == "nominal"
    assert ir_drop.style_folder("ngspice(hrhc)").name == "hrhc"
