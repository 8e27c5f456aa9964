# ---------------------------------------------------------------------------
# test_devices.py   MOS size limits checked in one place
# ---------------------------------------------------------------------------

import dataclasses

import pytest

from nyara.devices import MosSize, check_mos
from nyara.primitives.diff_pair import diff_pair
from nyara.primitives.header_switch import header_switch
from nyara.primitives.mirror_row import mirror_row
from nyara.primitives.mos import mos

NOMINAL = dict(device="nfet_01v8_lvt", w=1.0, l=0.35, fingers=2, dummies=1, sd_columns=1,
               bus=0.4, ring_width=None, deep_nwell=False, well_ring=1.43)


def check(family="mos", **changes):
    return check_mos(**{**NOMINAL, **changes}, family=family)


def test_sizes_come_back_in_nm():
    size = check(w=0.42, l=0.35, fingers=4, dummies=0, sd_columns=4, bus=0.23, ring_width=0.17,
                 deep_nwell=True, well_ring=1.43)
    assert size == MosSize(device=size.device, w=420, l=350, fingers=4, dummies=0, sd_columns=4,
                           bus=230, ring_width=170, deep_nwell=True, well_ring=1430)
    assert size.device.name == "sky130_fd_pr__nfet_01v8_lvt"
    with pytest.raises(dataclasses.FrozenInstanceError):
        size.w = 500
    with pytest.raises(TypeError):
        MosSize(size.device, 420, 350, 4, 0, 4, 230, 170, True, 1430)


def test_own_tap_width_and_no_well_ring_without_deep_nwell():
    size = check("mos", device="nfet_03v3_nvt", l=0.5)
    assert (size.ring_width, size.well_ring) == (290, None)


# a step past each limit, with the parameter and the limit in the refusal

@pytest.mark.parametrize("family,changes,message", [
    ("mos", dict(w=0.415), r"finger width w = 0\.415 um is below the 0\.42 um minimum"),
    ("mos", dict(l=0.345), r"gate length l = 0\.345 um is below the 0\.35 um minimum"),
    ("mos", dict(device="nfet_03v3_nvt", l=0.905),
     r"gate length l = 0\.905 um is above the 0\.9 um maximum"),
    ("mos", dict(fingers=0), r"fingers = 0 must be a whole number of at least 1"),
    ("mos", dict(dummies=-1), r"dummies = -1 must be a whole number of at least 0"),
    ("mos", dict(sd_columns=0), r"sd_columns = 0 must be a whole number of at least 1"),
    ("mos", dict(sd_columns=5), r"sd_columns = 5 is above the 4 columns drawn"),
    ("mos", dict(bus=0.225), r"bus width = 0\.225 um is below the 0\.23 um strap width"),
    ("mos", dict(ring_width=0.165),
     r"ring width 0\.165 um is too narrow for a contact; the least is 0\.17 um"),
    ("mos", dict(deep_nwell=True, well_ring=1.425),
     r"n-well ring width 1\.425 um would not enclose its p-well.* 1\.43 um in all"),
    ("mos", dict(device="pfet_01v8_lvt", deep_nwell=True), r"deep_nwell .* n-channel device"),
    ("pair", dict(dummies=1), r"dummies = 1 a side is below the 2"),
    ("mirror", dict(dummies=1), r"dummies = 1 a side is below the 2"),
    ("pair", dict(device="nfet_03v3_nvt", l=0.5), r"nfet_03v3_nvt is not drawn as a pair"),
])
def test_step_past_each_limit_refused(family, changes, message):
    with pytest.raises(ValueError, match=message):
        check(family, **changes)


@pytest.mark.parametrize("family,changes", [
    ("mos", dict(w=0.42)), ("mos", dict(l=0.35)), ("mos", dict(device="nfet_03v3_nvt", l=0.9)),
    ("mos", dict(fingers=1)), ("mos", dict(dummies=0)), ("mos", dict(sd_columns=4)),
    ("mos", dict(bus=0.23)), ("mos", dict(ring_width=0.17)),
    ("mos", dict(deep_nwell=True, well_ring=1.43)), ("pair", dict(dummies=2)),
    ("mirror", dict(device="nfet_03v3_nvt", l=0.5, dummies=2)),
])
def test_each_limit_passes(family, changes):
    check(family, **changes)


@pytest.mark.parametrize("name,label,value", [
    ("w", "finger width w", 1.0025), ("l", "gate length l", 0.3525), ("bus", "bus width", 0.401),
    ("ring_width", "ring width", 0.171), ("well_ring", "n-well ring width", 1.432)])
def test_off_grid_refused(name, label, value):
    with pytest.raises(ValueError, match=f"{label} = {value} um is off the 5 nm grid"):
        check(**{name: value})


@pytest.mark.parametrize("changes,message", [
    (dict(w="1.0"), r"finger width w must be a number of microns, got '1\.0'"),
    (dict(l=None), r"gate length l must be a number of microns, got None"),
    (dict(fingers="4"), r"fingers = '4' must be a whole number of at least 1"),
    (dict(dummies=1.0), r"dummies = 1\.0 must be a whole number of at least 0"),
    (dict(sd_columns=True), r"sd_columns = True must be a whole number of at least 1"),
    (dict(device=None), r"device 'None' is not a Nyara MOS device"),
    (dict(deep_nwell="yes"), r"deep_nwell = 'yes' must be True or False"),
])
def test_garbled_input_refused(changes, message):
    with pytest.raises(ValueError, match=message):
        check(**changes)


@pytest.mark.parametrize("make", [mos, diff_pair, mirror_row, header_switch])
def test_every_family_refuses_the_same_way(make):
    with pytest.raises(ValueError, match=r"finger width w = 0\.415 um is below the 0\.42 um"):
        make(w=0.415)
    with pytest.raises(ValueError, match=r"gate length l = 0\.3525 um is off the 5 nm grid"):
        make(l=0.3525)
