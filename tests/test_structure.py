"""half_ratio (nudrel/netlist/structure.py) read from a netlist, schematic and extracted views
alike: an R+C view splits each net into subnodes joined by wiring resistors, and the two halves
must still be found through them."""
import math

from nudrel.netlist import spice, structure

# a driver cut down to its idea: half A always on, half B's gates from nets that `full` drives;
# in the R+C form every net reaches its devices through a wiring resistor (as extresist writes)
DEV = "sky130_fd_pr__{k}fet_g5v0d10v5 L=0.5 W={w}"
SCH = f""".subckt write_driver din full dl vcc vss
XA_n dl din vss vss {DEV.format(k='n', w=8)}
XA_p dl din vcc vcc {DEV.format(k='p', w=4)}
XE en full vss vss {DEV.format(k='n', w=1)}
XB_n dl en vss vss {DEV.format(k='n', w=8)}
XB_p dl en vcc vcc {DEV.format(k='p', w=4)}
.ends
"""
RC = f""".subckt write_driver din full dl vcc vss
R0 dl dl.n1 12.5
R1 dl.n1 dl.n2 3.1
R2 full full.t0 40
R3 en en.n4 7
XA_n dl.n1 din vss vss {DEV.format(k='n', w=8)}
XA_p dl.n1 din vcc vcc {DEV.format(k='p', w=4)}
XE en full.t0 vss vss {DEV.format(k='n', w=1)}
XB_n dl.n2 en.n4 vss vss {DEV.format(k='n', w=8)}
XB_p dl.n2 en.n4 vcc vcc {DEV.format(k='p', w=4)}
.ends
"""


def test_half_ratio_same_on_schematic_and_rc_forms(tmp_path):
    sch, rc = tmp_path / "sch.spice", tmp_path / "rc.spice"
    sch.write_text(SCH)
    rc.write_text(RC)
    assert structure.half_ratio(sch) == 1.0
    assert structure.half_ratio(rc) == 1.0
    # read without joining the subnodes (what the R+C sign-off view did before): no device on
    # dl at all, so nothing to compare
    fets = list(spice.flatten("write_driver", spice.read_subckts([rc])))
    assert structure.half_widths(fets) == (0.0, 0.0)


def test_half_b_sized_to_full_shows_on_the_rc_form(tmp_path):
    rc = tmp_path / "rc.spice"
    rc.write_text(RC.replace("XB_n dl.n2 en.n4 vss vss " + DEV.format(k='n', w=8),
                             "XB_n dl.n2 en.n4 vss vss " + DEV.format(k='n', w=16)))
    assert math.isclose(structure.half_ratio(rc), 12 / 20)


def test_wire_nets_names_each_group_by_its_net(tmp_path):
    rc = tmp_path / "rc.spice"
    rc.write_text(RC)
    root = spice.wire_nets("write_driver", spice.read_subckts([rc]))
    assert {root[n] for n in ("dl", "dl.n1", "dl.n2")} == {"dl"}
    assert root["full.t0"] == "full" and root["en.n4"] == "en"
