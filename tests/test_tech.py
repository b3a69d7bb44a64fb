# ---------------------------------------------------------------------------------------------
# test_tech.py: template numbers against hand calculations
# ---------------------------------------------------------------------------------------------
import shutil

import pytest

from omtix import tech


@pytest.fixture(scope="module")
def t():
    return tech.load()


def test_grid_is_the_hd_grid(t):
    assert t.site_nm == 460 and t.height_nm == 2720
    assert t.height_nm == 8 * t["grid"]["track_nm"]
    assert t.track_y_nm(3) == 1190          # the pin grid: y = (k + 0.5) * 0.34 um


def test_diffusion_break_by_hand(t):
    # A diffusion ends 85 (half a licon) + 60 (licon.5c) = 145 past its contact centre. Contacts
    # 1 edge apart leave 460 - 290 = 170 < 270 (difftap.3); 2 edges apart leave 920 - 290 = 630.
    # Gates of the two devices are then (c) and (c + 1 + 2): 3 columns apart.
    d = t.dist
    assert d.short_break_gap_nm == 170
    assert d.break_gap_nm == 630
    assert d.break_cols == 3


def test_vt_change_by_hand(t):
    # Neighbouring gates are 460 - 150 = 310 apart, under lvtn.3a / hvtp.4's 360 (touching
    # illegal); one empty column between gives 920 - 150 = 770 >= 360. The diffusions must part as
    # well, which takes a full break: 3 columns.
    d = t.dist
    assert 460 - 150 < 360 <= 920 - 150
    assert d.vt_change_cols == 3


def test_shared_contact_and_stack_by_hand(t):
    # A contact between gates one site apart keeps (460 - 150 - 170) / 2 = 70 >= 55 (licon.11, lvt).
    d = t.dist
    assert d.shared_contact_cols == 1 and d.stack_cols == 1


def test_first_and_last_gate_column_by_hand(t):
    # A gate in column 0 puts diffusion at -145; in column 1 at 460 - 145 = 315 >= 135 (DR-3).
    d = t.dist
    assert d.first_gate_col == 1
    assert d.last_gate_from_right == 2


def test_contact_heights_for_two_042_devices_by_hand(t):
    # N diffusion [235, 655]: a poly licon's bottom keeps 190 (licon.14), so its centre is at
    # least 655 + 190 + 85 = 930. P diffusion [2065, 2485]: its top keeps 110 (licon.9) + 125
    # (psdm.5a) = 235, so the centre is at most 2065 - 235 - 85 = 1745.
    assert t.contact_window(420, 420) == (930, 1745)
    assert t.levels(420, 420) == [1020, 1190, 1360, 1530, 1700]


def test_contact_heights_for_wide_devices_by_hand(t):
    # N 0.65 um: 235 + 650 + 190 + 85 = 1160. P 1.0 um: 2485 - 1000 - 235 - 85 = 1165. One
    # height is left (DR-17), and no level of the style lies in it.
    assert t.contact_window(650, 1000) == (1160, 1165)
    assert t.levels(650, 1000) == []
    # one row alone limits one side only
    assert t.contact_window(650, None)[0] == 1160
    assert t.contact_window(None, 1000)[1] == 1165


def test_level_gap_by_hand(t):
    # Pads are 270 tall (licon 170 + 2 x 50, licon.8) and keep 210 (poly.2): centres 480 apart,
    # which is 3 levels of 170 (510); 2 levels (340) leave 70.
    assert 2 * 170 < 270 + 210 <= 3 * 170
    assert t.dist.level_gap == 3


def test_uneven_levels_fail(tmp_path):
    text = tech.DEFAULT_TEMPLATE.read_text().replace("levels_nm = [1020, 1190, 1360, 1530, 1700]",
                                                     "levels_nm = [1020, 1190, 1360, 1530, 1710]")
    p = tmp_path / "t.toml"
    p.write_text(text)
    with pytest.raises(tech.TemplateError, match="evenly"):
        tech.load(p)


def test_kit_named_nokit_fails(tmp_path):
    text = tech.DEFAULT_TEMPLATE.read_text().replace('kit = "sky130A"', 'kit = "nokit"')
    p = tmp_path / "t.toml"
    p.write_text(text)
    with pytest.raises(tech.TemplateError, match="nokit"):
        tech.load(p)


def test_missing_and_garbled_template(tmp_path):
    with pytest.raises(tech.TemplateError, match="not found"):
        tech.load(tmp_path / "none.toml")
    p = tmp_path / "g.toml"
    p.write_text("[grid\nsite_nm = ")
    with pytest.raises(tech.TemplateError, match="not valid TOML"):
        tech.load(p)
    q = tmp_path / "i.toml"
    q.write_text('kit = "sky130A"\n[grid]\nsite_nm = 460\n')
    with pytest.raises(tech.TemplateError, match="lacks tables"):
        tech.load(q)


def test_pin_access_by_hand(t):
    # L1M1_PR's met1 pad is 290 x 230, a wire 140. A wire at the next half-column is
    # 230 - 70 - 145 = 15 from the pad (met1.2 is 140), at the one after 460 - 70 - 145 = 245,
    # and on the next track 340 - 70 - 115 = 155. An mcon one step away diagonally is 230 - 170 =
    # 60 and 340 - 170 = 170 from the landing's mcon (mcon.2 is 190); two half-columns out its
    # pad, widened to 320 by a join, is 460 - 160 - 145 = 155 from the landing's pad.
    a = t.access
    step = {(dh, dt) for dh in (-1, 0, 1) for dt in (-1, 0, 1)}
    assert a.li1_met1 == {(-1, 0), (0, 0), (1, 0)}
    assert a.li1_mcon == step
    # M1M2_PR's pad is 320 x 260: 340 - 70 - 130 = 140 from a wire on the next track holds,
    # and 340 - 115 - 130 = 95 from an mcon pad there fails.
    assert a.met1_met1 == {(-1, 0), (0, 0), (1, 0)}
    assert a.met1_mcon == step
    # the lowest track: 510 - 130 - 240 = 140 from the VGND rail
    assert a.li1_tracks == a.met1_tracks == set(t["met1"]["tracks"])


def _with_router(tmp_path, key, value):
    text = tech.DEFAULT_TEMPLATE.read_text()
    old = {"l1m1_pad_nm": "l1m1_pad_nm = [290, 230]", "m1m2_pad_nm": "m1m2_pad_nm = [320, 260]"}
    assert old[key] in text
    p = tmp_path / "t.toml"
    p.write_text(text.replace(old[key], f"{key} = {value}"))
    return tech.load(p)


def test_pin_access_limit_each_side(tmp_path):
    # A pad 500 wide leaves 460 - 70 - 250 = 140 to a wire two half-columns out; 510 leaves 135.
    assert (2, 0) not in _with_router(tmp_path, "l1m1_pad_nm", "[500, 230]").access.li1_met1
    assert (2, 0) in _with_router(tmp_path, "l1m1_pad_nm", "[510, 230]").access.li1_met1
    # An M1M2_PR pad 260 tall leaves the VGND rail 140 from track 1; 270 leaves 135.
    assert 1 in _with_router(tmp_path, "m1m2_pad_nm", "[320, 260]").access.met1_tracks
    assert 1 not in _with_router(tmp_path, "m1m2_pad_nm", "[320, 270]").access.met1_tracks


def test_pin_access_bad_router_values(tmp_path):
    for value in ("[290]", "[290, 0]", '"290 230"', "[290.5, 230]"):
        with pytest.raises(tech.TemplateError, match="l1m1_pad_nm"):
            _with_router(tmp_path, "l1m1_pad_nm", value)
    # a via so large that it is blocked at the edge of the searched span
    with pytest.raises(tech.TemplateError, match="blocked"):
        _with_router(tmp_path, "l1m1_pad_nm", "[2000, 230]")
    text = tech.DEFAULT_TEMPLATE.read_text()
    start = text.index("[router]")
    p = tmp_path / "n.toml"
    p.write_text(text[:start] + text[text.index("[device]"):])
    with pytest.raises(tech.TemplateError, match="router"):
        tech.load(p)
