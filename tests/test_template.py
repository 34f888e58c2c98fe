"""Slice template"""

import pytest

from axmel import template


def test_slice_width_is_whole_pitches():
    print("slice width", template.SLICE_WIDTH, "um")
    pitches = template.SLICE_WIDTH / template.WIDTH_PITCH
    assert abs(pitches - round(pitches)) < 1e-9
    assert abs(template.SLICE_HEIGHT / template.M1_PITCH - 36) < 1e-9


def test_slices_accepts_whole_quarters():
    assert template.slices(template.SLICE_WIDTH) == 1
    assert template.slices(template.TAP_WIDTH) == 0.25
    assert template.slices(2 * template.SLICE_WIDTH) == 2


def test_slices_refuses_just_past_a_quarter():
    with pytest.raises(ValueError):
        template.slices(template.TAP_WIDTH + 0.001)
    with pytest.raises(ValueError):
        template.slices(0.0)


def test_pin_tracks_stay_in_the_band():
    tracks = template.pin_tracks()
    print("tracks", tracks)
    assert tracks[0] - template.PIN_WIDTH / 2 >= template.PIN_BAND[0]
    assert tracks[-1] + template.PIN_WIDTH / 2 <= template.PIN_BAND[1]
    assert all(template.on_track(y) for y in tracks)
    # The next track past each end leaves the band
    assert tracks[0] - template.PIN_TRACK_PITCH - template.PIN_WIDTH / 2 < template.PIN_BAND[0]
    assert tracks[-1] + template.PIN_TRACK_PITCH + template.PIN_WIDTH / 2 > template.PIN_BAND[1]


def test_on_track_refuses_an_offset():
    assert template.on_track(0.21)
    assert not template.on_track(0.22)


def test_rails_do_not_overlap():
    rails = sorted([template.VSS_RAIL, template.VBN_RAIL, template.VRB_RAIL, template.VDD_RAIL])
    for (_, high), (low, _) in zip(rails, rails[1:]):
        assert low - high >= 0.21
