import os
from decimal import Decimal
from pathlib import Path

import pytest

from obt import platform_check as pc, template

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")


# our platform as the flow reads it

@pytest.fixture(scope="module")
def platform():
    return pc.read_platform(pdk_root=PDK_ROOT)


@pytest.fixture(scope="module")
def tech(platform):
    return pc.read_tech(platform["tech_lef"][0])


@pytest.fixture(scope="module")
def lefs(platform):
    return [pc.read_lef(path) for path in platform["cell_lefs"]]


@pytest.fixture(scope="module")
def tracks():
    return pc.read_tracks()


def test_platform_names_our_views_and_the_kit_tech_lef(platform):
    assert platform["tech_lef"] == [str(PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")]
    assert platform["cell_lefs"] == [str(ROOT / "views/lef/obt_site.lef"), str(ROOT / "views/lef/obt.lef")]
    assert platform["site"] == [template.SITE_NAME]
    assert platform["tap"] == ["TAP"]
    assert set(platform["libs"]) <= {str(pc.our_liberty(corner)) for corner in pc.CORNERS}


def test_site_and_macros_of_our_views(lefs):
    pc.check_site(lefs)
    pc.check_macros(lefs)


def test_our_lef_is_on_the_kit_grid(lefs, tech):
    assert (tech.dbu, tech.grid) == (1000, Decimal("0.005"))
    pc.check_grid(lefs, tech)


def test_tracks_follow_template_and_kit_rules(tracks, tech):
    assert tech.layers["Metal1"] == pc.Rule(Decimal("0.16"), Decimal("0.18"))
    assert all(tech.layers[layer] == pc.Rule(Decimal("0.20"), Decimal("0.21")) for layer in pc.TRACK_LAYERS[1:])
    pc.check_tracks(tracks, tech)


def test_rails_match_the_followpins_stripe():
    pc.check_rail_stripe(pc.read_pdn())


@pytest.mark.parametrize("corner", pc.CORNERS)
def test_our_liberty_matches_the_kit_corner(corner):
    pc.check_liberty(str(pc.our_liberty(corner)), pc.kit_liberty(corner, PDK_ROOT))


# fixtures

def tech_text(*layers, grid="0.005"):
    return f"UNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\nMANUFACTURINGGRID {grid} ;\n{''.join(layers)}END LIBRARY\n"


def layer_text(name, width="0.20", spacing="SPACING 0.21 ;"):
    return f"LAYER {name}\n  TYPE ROUTING ;\n  WIDTH {width} ;\n  {spacing}\nEND {name}\n"


KIT_LAYERS = [layer_text("Metal1", "0.16", "SPACING 0.18 ;")] + [layer_text(f"Metal{n}") for n in range(2, 6)]

SITE = "SITE ObtSite\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.48 BY 5.04 ;\nEND ObtSite\n"


def pin_text(name, use, rect):
    return (f"  PIN {name}\n    USE {use} ;\n    PORT\n      LAYER Metal1 ;\n        RECT {rect} ;\n"
            f"    END\n  END {name}\n")


def macro_text(name="INV_X1", kind="CORE", site="ObtSite", size="1.44 BY 5.04", a="0.095 2.205 0.525 2.415",
               vdd="0 4.8 1.44 5.28", vss="0 -0.24 1.44 0.24"):
    return (f"MACRO {name}\n  CLASS {kind} ;\n  ORIGIN 0 0 ;\n  SIZE {size} ;\n  SITE {site} ;\n"
            + pin_text("A", "SIGNAL", a) + pin_text("VDD", "POWER", vdd) + pin_text("VSS", "GROUND", vss)
            + f"END {name}\n")


def write(tmp_path, text, name="case.lef"):
    path = tmp_path / name
    path.write_text(text)
    return path


def read(tmp_path, *blocks):
    return [pc.read_lef(write(tmp_path, "".join(blocks) + "END LIBRARY\n"))]


def kit_tech(tmp_path, *layers):
    return pc.read_tech(write(tmp_path, tech_text(*(layers or KIT_LAYERS)), "tech.lef"))


# LEF reader

@pytest.mark.parametrize("text, message", [
    (macro_text().replace("RECT 0.095 2.205 0.525 2.415", "RECT 0.095 2.205 0.525"), "cannot read"),
    (macro_text(size="1.44 BY five"), "'five' is not a number"),
    (macro_text().replace("  SITE ObtSite ;\n", "  SITE ObtSite\n"), "has no ';'"),
    (macro_text().replace("END INV_X1\n", ""), "has no END"),
    (macro_text().replace("END INV_X1", "END INV_X2"), "does not close MACRO INV_X1"),
])
def test_garbled_lef_fails(tmp_path, text, message):
    with pytest.raises(pc.PlatformError, match=message):
        pc.check_macros(read(tmp_path, text))


@pytest.mark.parametrize("reader, name", [
    (pc.read_lef, "obt.lef"), (pc.read_tech, "sg13g2_tech.lef"), (pc.read_tracks, "make_tracks.tcl"),
    (pc.read_pdn, "pdn.tcl"), (pc.read_liberty, "obt_typ_1p20V_25C.lib"), (pc.read_platform, "platform.tcl"),
])
def test_missing_file_fails(tmp_path, reader, name):
    with pytest.raises(pc.PlatformError, match=f"{name}: file missing"):
        reader(tmp_path / name)


# site and macros

def test_fixture_site_and_macros_pass(tmp_path):
    lefs = read(tmp_path, SITE, macro_text(), macro_text("TAP", "CORE WELLTAP", size="0.48 BY 5.04"))
    pc.check_site(lefs)
    pc.check_macros(lefs)


@pytest.mark.parametrize("site, message", [
    (SITE.replace("0.48 BY", "0.485 BY"), "0.485 by 5.04"),
    (SITE.replace("BY 5.04", "BY 5.045"), "0.48 by 5.045"),
    (SITE.replace("SYMMETRY Y", "SYMMETRY X Y"), "not SYMMETRY Y"),
    (SITE.replace("CLASS CORE", "CLASS PAD"), "not CLASS CORE"),
    ("", "0 SITE ObtSite"),
])
def test_wrong_site_fails(tmp_path, site, message):
    with pytest.raises(pc.PlatformError, match=message):
        pc.check_site(read(tmp_path, site))


@pytest.mark.parametrize("macro, message", [
    (macro_text(size="1.445 BY 5.04"), "not a whole number"),
    (macro_text(size="1.44 BY 5.045"), "height 5.045"),
    (macro_text(site="CoreSite"), "SITE CoreSite"),
    (macro_text(kind="CORE WELLTAP"), "need CLASS CORE$"),
    (macro_text("TAP", size="0.48 BY 5.04"), "need CLASS CORE WELLTAP"),
])
def test_wrong_macro_fails(tmp_path, macro, message):
    with pytest.raises(pc.PlatformError, match=message):
        pc.check_macros(read(tmp_path, macro))


def test_lef_without_macros_fails(tmp_path):
    with pytest.raises(pc.PlatformError, match="no MACRO"):
        pc.check_macros(read(tmp_path, SITE))


# grid and units

def test_technology_lef_reading(tmp_path):
    tech = kit_tech(tmp_path)
    assert (tech.dbu, tech.grid) == (1000, Decimal("0.005"))
    assert tech.layers["Metal1"] == pc.Rule(Decimal("0.16"), Decimal("0.18"))


TABLE = "SPACINGTABLE PARALLELRUNLENGTH 0.00 1.00\n  WIDTH 0.00 {} {}\n  WIDTH 0.39 0.24 0.24 ;"


@pytest.mark.parametrize("spacing", [
    "SPACING 0.18 ;\n  " + TABLE.format("0.21", "0.21"),
    TABLE.format("0.21", "0.21") + "\n  SPACING 0.18 ;",
    TABLE.format("0.18", "0.21"),
    TABLE.format("0.21", "0.18"),
])
def test_spacing_is_the_greatest_for_a_minimum_wire(tmp_path, spacing):
    tech = kit_tech(tmp_path, layer_text("Metal2", spacing=spacing))
    assert tech.layers["Metal2"].spacing == Decimal("0.21")


@pytest.mark.parametrize("text, message", [
    (tech_text(*KIT_LAYERS).replace("MANUFACTURINGGRID 0.005 ;\n", ""), "0 MANUFACTURINGGRID"),
    (tech_text(*KIT_LAYERS, grid="five"), "'five' is not a number"),
    (tech_text(layer_text("Metal1", spacing="")), "has no SPACING"),
    (tech_text(*KIT_LAYERS).replace("DATABASE MICRONS 1000", "DATABASE 1000"), "cannot read"),
])
def test_garbled_technology_lef_fails(tmp_path, text, message):
    with pytest.raises(pc.PlatformError, match=message):
        pc.read_tech(write(tmp_path, text, "tech.lef"))


@pytest.mark.parametrize("a, message", [
    ("0.095 2.205 0.525 2.415", None),
    ("0.096 2.205 0.525 2.415", "RECT 0.096 is off the 0.005 um manufacturing grid"),
    ("0.095 2.205 0.5255 2.415", "RECT 0.5255 is finer than DATABASE MICRONS 1000"),
])
def test_lef_numbers_on_the_grid(tmp_path, a, message):
    lefs, tech = read(tmp_path, macro_text(a=a)), kit_tech(tmp_path)
    if message is None:
        pc.check_grid(lefs, tech)
    else:
        with pytest.raises(pc.PlatformError, match=message):
            pc.check_grid(lefs, tech)


def test_lef_database_units_other_than_the_kit_fail(tmp_path):
    lefs = read(tmp_path, "UNITS\n  DATABASE MICRONS 2000 ;\nEND UNITS\n", macro_text())
    with pytest.raises(pc.PlatformError, match="DATABASE MICRONS 2000"):
        pc.check_grid(lefs, kit_tech(tmp_path))


# tracks

def tracks_text(**changed):
    lines = []
    for layer in pc.TRACK_LAYERS:
        options = {"x_offset": "0.24", "x_pitch": "0.48", "y_offset": "0.21", "y_pitch": "0.42"}
        options.update(changed.get(layer, {}))
        lines.append(f"make_tracks {layer} " + " ".join(f"-{key} {value}" for key, value in options.items()))
    return "\n".join(lines) + "\n"


def test_loop_and_plain_tracks_read_alike(tmp_path):
    loop = ("# routing tracks\nforeach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {\n"
            "    make_tracks $layer -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42\n}\n")
    assert pc.read_tracks(write(tmp_path, loop, "a.tcl")) == pc.read_tracks(write(tmp_path, tracks_text(), "b.tcl"))


@pytest.mark.parametrize("metal1, message", [
    ("SPACING 0.26 ;", None),
    ("SPACING 0.265 ;", r"Metal1: -y_pitch 0.42 is tighter than WIDTH 0.16 \+ SPACING 0.265"),
])
def test_pitch_against_width_and_spacing(tmp_path, metal1, message):
    tech = kit_tech(tmp_path, layer_text("Metal1", "0.16", metal1), *KIT_LAYERS[1:])
    tracks = pc.read_tracks(write(tmp_path, tracks_text(), "tracks.tcl"))
    if message is None:
        pc.check_tracks(tracks, tech)
    else:
        with pytest.raises(pc.PlatformError, match=message):
            pc.check_tracks(tracks, tech)


@pytest.mark.parametrize("changed, message", [
    ({"Metal3": {"y_offset": "0.215"}}, "Metal3: -y_offset 0.215, the template's is 0.21"),
    ({"Metal2": {"x_offset": "0.2425"}}, "Metal2: -x_offset 0.2425 is off the 0.005 um manufacturing grid"),
    ({"Metal1": {"y_pitch": "0.425"}}, "Metal1: -y_pitch 0.425, the template's is 0.42"),
    ({"Metal4": {"x_pitch": "0.405"}}, r"Metal4: -x_pitch 0.405 is tighter than WIDTH 0.20 \+ SPACING 0.21"),
])
def test_tracks_off_the_template_fail(tmp_path, changed, message):
    tracks = pc.read_tracks(write(tmp_path, tracks_text(**changed), "tracks.tcl"))
    with pytest.raises(pc.PlatformError, match=message):
        pc.check_tracks(tracks, kit_tech(tmp_path))


@pytest.mark.parametrize("text, message", [
    (tracks_text().replace("make_tracks Metal5", "make_track Metal5"), "cannot read"),
    (tracks_text().replace(" -y_pitch 0.42\n", "\n", 1), "without -y_pitch"),
    (tracks_text().replace("-x_pitch 0.48", "-x_pitch {}", 1), "'{}' is not a number"),
    (tracks_text() + "make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42\n", "second"),
])
def test_garbled_tracks_fail(tmp_path, text, message):
    with pytest.raises(pc.PlatformError, match=message):
        pc.read_tracks(write(tmp_path, text, "tracks.tcl"))


def test_missing_layer_tracks_fail(tmp_path):
    text = "\n".join(line for line in tracks_text().splitlines() if "Metal5" not in line)
    tracks = pc.read_tracks(write(tmp_path, text, "tracks.tcl"))
    with pytest.raises(pc.PlatformError, match="Metal5: no tracks"):
        pc.check_tracks(tracks, kit_tech(tmp_path))


# supply rails

PDN = ("add_global_connection -net VDD -pin_pattern {^VDD$} -power\n"
       "add_pdn_stripe -grid grid -layer Metal1 -width 0.48 -followpins\n"
       "add_pdn_stripe -grid grid -layer Metal4 -width 1.2 -pitch 28.8 -offset 7.2\n")


def test_fixture_rails_pass(tmp_path):
    rail = pc.read_pdn(write(tmp_path, PDN, "pdn.tcl"))
    assert rail == ("Metal1", Decimal("0.48"))
    pc.check_rail_stripe(rail)


@pytest.mark.parametrize("changed, message", [
    (PDN.replace("-width 0.48", "-width 0.5"), "followpins rails are 0.5 um on Metal1"),
    (PDN.replace("-width 0.48", "-width 0.475"), "followpins rails are 0.475 um on Metal1"),
    (PDN.replace("-layer Metal1 -width 0.48", "-layer Metal2 -width 0.48"), "0.48 um on Metal2"),
])
def test_rail_other_than_the_template_fails(tmp_path, changed, message):
    with pytest.raises(pc.PlatformError, match=message):
        pc.check_rail_stripe(pc.read_pdn(write(tmp_path, changed, "pdn.tcl")))


@pytest.mark.parametrize("text, message", [
    (PDN.replace(" -followpins", ""), "0 -followpins stripes"),
    (PDN + "add_pdn_stripe -grid grid -layer Metal1 -width 0.48 -followpins\n", "2 -followpins stripes"),
    (PDN.replace("-layer Metal1 ", ""), "without -layer"),
    (PDN.replace("-width 0.48", "-width 0,48"), "'0,48' is not a number"),
])
def test_garbled_pdn_fails(tmp_path, text, message):
    with pytest.raises(pc.PlatformError, match=message):
        pc.read_pdn(write(tmp_path, text, "pdn.tcl"))


# Liberty units, corners and limits

KIT_UNITS = {"time_unit": '"1ns"', "voltage_unit": '"1V"', "current_unit": '"1uA"',
             "leakage_power_unit": '"1pW"', "pulling_resistance_unit": '"1kohm"'}
KIT_LIMITS = "  default_max_transition : 2.5074;\n  default_max_capacitance : 0.3;\n"


def liberty_text(name, load="1,pf", limits="", **changed):
    attributes = dict(KIT_UNITS, nom_process="1", nom_temperature="25", nom_voltage="1.2")
    attributes.update(changed)
    lines = [f"library ({name}) {{"] + ([f"  capacitive_load_unit ({load});"] if load else [])
    lines += [f"  {key} : {value};" for key, value in attributes.items() if value is not None]
    return "\n".join(lines) + "\n" + limits + "}\n"


def pins_text(*transitions):
    pins = "".join(f"    pin (Y{n}) {{\n      max_transition : {value};\n    }}\n" for n, value in enumerate(transitions))
    return f"  cell (INV_X1) {{\n{pins}  }}\n"


def compare(tmp_path, ours, kit=None):
    pc.check_liberty(write(tmp_path, ours, "ours.lib"),
                     write(tmp_path, kit or liberty_text("kit", limits=KIT_LIMITS), "kit.lib"))


def test_same_units_and_corner_pass(tmp_path):
    compare(tmp_path, liberty_text("ours", limits=KIT_LIMITS + pins_text("2.5074", "0.3")))


@pytest.mark.parametrize("changed, message", [
    ({"time_unit": '"1ps"'}, "time_unit 1ps, the kit's is 1ns"),
    ({"load": "1,ff"}, "capacitive_load_unit 1ff, the kit's is 1pf"),
    ({"voltage_unit": '"1mV"'}, "voltage_unit 1mV"),
    ({"current_unit": '"1mA"'}, "current_unit 1mA"),
    ({"leakage_power_unit": '"1nW"'}, "leakage_power_unit 1nW"),
    ({"pulling_resistance_unit": '"1ohm"'}, "pulling_resistance_unit 1ohm"),
    ({"nom_voltage": "1.32"}, "nom_voltage 1.32, the kit's is 1.2"),
    ({"nom_temperature": "-40"}, "nom_temperature -40, the kit's is 25"),
    ({"nom_process": "1.1"}, "nom_process 1.1"),
])
def test_unit_or_corner_other_than_the_kit_fails(tmp_path, changed, message):
    with pytest.raises(pc.PlatformError, match=message):
        compare(tmp_path, liberty_text("ours", **changed))


@pytest.mark.parametrize("transitions, bad", [
    (("25.074", "0.25074"), None),
    (("2.5074", "25.075"), "25.075"),
    (("25.075", "2.5074"), "25.075"),
    (("0.25073", "2.5074"), "0.25073"),
    (("2.5074", "0.25073"), "0.25073"),
    (("2507.4", "2.5074"), "2507.4"),
])
def test_limit_ten_times_off_the_kit_fails(tmp_path, transitions, bad):
    ours = liberty_text("ours", limits=pins_text(*transitions))
    if bad is None:
        compare(tmp_path, ours)
        return
    with pytest.raises(pc.PlatformError) as error:
        compare(tmp_path, ours)
    assert len(error.value.problems) == 1
    assert f"max_transition {bad} is more than 10 times off the kit's default_max_transition 2.5074" in str(error.value)


def test_default_limit_in_picoseconds_fails(tmp_path):
    ours = liberty_text("ours", time_unit='"1ps"', limits="  default_max_transition : 2.5074;\n")
    with pytest.raises(pc.PlatformError, match="default_max_transition 2.5074 is more than 10 times off"):
        compare(tmp_path, ours)


@pytest.mark.parametrize("ours, kit, message", [
    (liberty_text("ours", time_unit=None), None, "ours: no time_unit"),
    (liberty_text("ours", load=None), None, "ours: no capacitive_load_unit"),
    (liberty_text("ours", time_unit='"1 parsec"'), None, "cannot read time_unit"),
    (liberty_text("ours", nom_voltage="high"), None, "'high' is not a number"),
    (liberty_text("ours")[:-2], None, "ours.lib: line"),
    (liberty_text("ours", limits=pins_text("2.5")), liberty_text("kit"), "kit: no default_max_transition"),
])
def test_garbled_liberty_fails(tmp_path, ours, kit, message):
    with pytest.raises(pc.PlatformError, match=message):
        compare(tmp_path, ours, kit)


def test_corner_the_kit_lacks_fails():
    with pytest.raises(pc.PlatformError, match="file missing"):
        pc.check_liberty(pc.our_liberty("typ_1p20V_25C"), pc.kit_liberty("typ_1p20V_26C", PDK_ROOT))


def test_wrong_kit_fails(tmp_path):
    with pytest.raises(pc.PlatformError, match="file missing"):
        pc.check_liberty(pc.our_liberty("typ_1p20V_25C"), pc.kit_liberty("typ_1p20V_25C", tmp_path / "nokit"))


# platform.tcl

def test_platform_under_a_wrong_pdk_root_fails(tmp_path):
    platform = pc.read_platform(pdk_root=tmp_path / "nokit")
    with pytest.raises(pc.PlatformError, match="file missing"):
        pc.read_tech(platform["tech_lef"][0])
